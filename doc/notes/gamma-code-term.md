# Gamma reference's code term

The code term moves PIVOT, and with it every tap, by about -29 uV/K for each trim code above 14 (design note on the gamma span over temperature, attempt 3). Four failures met while building it, each found by a run.

## GLOW following T5 took the line start's kick into VBE

### Failure
The first cut fed the bottom amplifier's reference VBEP from a divider between VBE and T5, with capacitors in the resistors' ratio, so that GLOW followed T5 one for one. gamma_settle at fs_cold refused its own run: 2 us after the white line's start DATA was 3.6 mV from its tap, and the tap still moved 26 uV in the last microsecond of the line. gamma_stability at sf_hot read 56.3 deg against 60.

    signoff sim signoff/numpixcolumn.toml gamma_settle --corner fs_cold -j 1
    signoff sim signoff/numpixcolumn.toml gamma_loop --corner sf_hot -j 1

### Cause
With waveforms saved at every node of the reference, T5 swung from 1.644 to 1.802 V in the first 0.3 us of the white line, and the capacitive divider carried 0.366 of that onto VBEP and, through the 3.8 pF to VBE, 12 mV onto the PNP's node. The bottom loop then moved GLOW with it, and GLOW was still 3.6 mV off at 3 us. The same path closed a second loop around the top amplifier, from T5 through the bottom amplifier and back up the string, which cost the top loop about 6 degrees. PIVOT, at 242 kohm in that cut, also swung by 20 mV with the top pair's gate charge.

### Fix
VBEP divides VBE and PIVOT, not T5 (cells/gamma_reference.spice). PIVOT is T5's level at DC and lies outside the top loop, so the common shift holds and the line start's kick stays out of VBE. The pivot divider went back to res_high_po at 47 kohm, and the code term reaches it through 511 kohm. gamma_stability at sf_hot then read 66.7 deg with the top compensation as before, and gamma_settle at fs_cold 0.52 mV.

## The xhigh_po strips found kilovolt operating points

### Failure
gamma_loop at tt reported that the decoders did not pass tap 0 in its first case, with N at 2648 V and PIVOT at 1676 V after an operating point that ngspice called converged. gamma_taps once printed 'Error: 1.9e224 out of range for ^' from the body of the largest leg, and did not print it when run again.

### Cause
The kit's res_xhigh_po model makes a strip's resistance grow with the square of its voltage. A search that starts at zero on nodes held only through megohms can wander to kilovolts, where the strips carry almost no current and a second solution exists.

### Fix
The string's code network and the reference's VBEP start from their design levels (.nodeset in cells/gamma_string.spice and cells/gamma_reference.spice). Every bench that holds the gamma blocks then found the intended point in the runs named in the design note.

## A capacitor on VP left VC a slow tail

### Failure
With 1 pF on VP, gamma_settle at tt and fs_cold refused their runs again: T0 still moved 29 to 35 uV in the last microsecond of the black line, against 20 uV.

### Cause
GLOW's kick at the line start reached N at once through the legs, and VP 1 us late through its capacitor, so the code term moved VC by a few millivolts and brought it back at its own slow crossing. PIVOT took 0.084 of that.

### Fix
No capacitor on VP, so that the kick reaches both inputs alike, a 10 pF capacitor in the middle of the leg from VC to PIVOT, and a slow code term: its Miller capacitor is 4 pF (cells/gamma_string.spice, cells/gamma_reference.spice). With 0.5 pF instead, T0 still moved 26 uV (tt) and 36 uV (fs_cold) in the last microsecond, and VC, with waveforms saved at ss_cold, rose 5.3 mV at the black line's start and took several microseconds to come back. With 4 pF, on copies of those runs, T0 moved 0.7, 6.0 and 7.4 uV in the last microsecond at tt, ss_cold and fs_cold, and 2 us after each line start DATA was within 0.34, 0.47 and 0.52 mV of its tap.

## The code term's loop read at N was not its loop

### Failure
Broken at N, the code term's loop read 16.8 dB of gain, flat from 0.1 Hz to 10 kHz, while a 1 mV step at N moved the amplifier's input by 1.7 uV, a loop gain near 600.

### Cause
VC has two feedback paths: through N, and through PIVOT, T5, GLOW and VP back to the other input. A break at N leaves the second path closed, so the reading mixes the amplifier with a positive loop of its own.

### Fix
benches/gamma_loop.spice breaks the code term at VC, which carries both paths, with the string's side on the probe's + terminal. There it reads 48 to 56 dB at low frequency at tt, crossing at 46 to 101 kHz with more than 80 degrees.
