mid-gray droop over one 8.3 ms frame hold
* Row 0 is written mid-gray, then holds while DATA steps full scale on every line, as it does
* when the other rows of the panel are written. VREF and DATA come from bench sources through
* the line's own impedance, because the buffer and DAC don't bear on the hold and would slow
* an 8.3 ms run by an order of magnitude.
.include droop_hold.spice
.option gmin=1e-16
.end
