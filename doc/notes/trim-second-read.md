# Trim code picked from one read falls short

## Failure
With the window moved up by eight codes, the codes bench at tt picked code 11 from its read at the middle code, and the trimmed offset missed the table's by 12.5 mV (offset_shift_mv). Before the move it picked 17, one code from the middle, and missed by 1.4 mV. At ff_cold the first crossing run picked code 1, 15 codes from the middle, and missed by 40.6 mV.

    signoff sim signoff/numpixcolumn.toml codes --corner tt

## Cause
The trim reads codes 1 and 16 at one VREF code, fits the square law's offset through the two readings, and moves VREF by the distance to the target, taking the offset to follow VREF one for one. The pixel is in moderate inversion at code 1, so the two-point offset is not the law's own. Moving VREF moves both readings along the curve, and the fitted offset follows by only about 0.75 of a step for each code. A pick far from the middle code falls short by a quarter of the distance.

## Fix
The trim reads again at the code that it picked and picks again, for at most three reads, and stops when a read confirms its code (refined_code in trim/procedure.py). A code outside the window is read at the end code, so trim_needed is an extrapolation from there. At tt the trim then picked 9 and missed by 1.38 mV with the window eight codes up, and 10 with 1.40 mV in the final window. Each further read adds one 6 s run to the codes, black and tempco benches.
