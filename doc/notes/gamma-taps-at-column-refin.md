# Gamma taps fitted at the column's REFIN

## Failure
The first string was fitted in the gamma_taps bench with REFIN at 1.8 V behind the host's 1 kohm and nothing else on it, and read 0.025 mV against the table there. In the column the same taps sat 0.6% low. Code 5's tap read 1.7225 V against 1.7326 V in the coded mismatch deck at tt, and code 16's 2.2026 V against 2.2155 V, so the gamma_taps row judged a condition that the macro never sees (12.9 mV once the bench loaded REFIN as the column does).

## Cause
The VREF string and the VINT generator's divider draw about 10 uA from REFIN, so the column's REFIN sits at 1.7895 V at tt. Every tap is a fixed multiple of REFIN, so every tap fell by the same 0.58%.

## Fix
The gamma_taps bench now carries the VREF DAC at the typical trim code and the VINT generator on REFIN, and the two part strips around FB were fitted again (5.06 and 13.72 um, from 10.145 and 8.645 um), so that FB sits at the column's REFIN. The worst tap reads 0.045 mV at tt (`signoff sim signoff/numpixcolumn.toml gamma_taps --corner tt`, schematic), and code 5's tap reads 1.7303 to 1.7347 V over the 30 coded mismatch samples at tt. A host with another source resistance on REFIN moves every tap by the same fraction.
