# Trim window against temperature

## Failure
The first black bench trimmed at 70 C, and the trim needed code 35 at tt, outside the 32 codes.

## Cause
The compensated current rises with temperature. Mobility falls, so the compensation residual grows, and the OLED's -2 mV/K lowers the anode and the body term. V0 moves by about 150 mV from 25 C to 70 C, more than half of the 253 mV window.

## Fix
The trim is a production step at the part's own temperature, so the black bench trims at the corner's own temperature and then runs black at 70 C. In the CI run the codes bench picked 16 at tt and ss_cold, 10 at fs_cold, 25 at ff_hot and 30 at sf_hot, of 0 to 31, so sf_hot keeps one code of margin. The trim procedure now holds a code outside the window to the end code and prints the code it needed (trim_needed), so a corner that runs out of window shows in its figures.
