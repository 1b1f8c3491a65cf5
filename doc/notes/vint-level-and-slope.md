# VINT level and slope

## Failure
At a fixed trim code the mid-gray current rose 1.03 %/K at tt with VINT held at 0.2 V (note on the offset against temperature). A VINT falling 2.8 mV/K cut the slope by 78%, but that figure came from tt alone, and the generator's level and slope had to be chosen before it was designed.

## Runs
We replaced the host VINT with a bench source on a scratch copy of the column fixture, a B-source into the old 100 ohm host resistor that moved VINT by vint_shift at 25 C and by vint_tc per kelvin, and ran the tempco bench (trim at 25 C at the corner's process and supply, then 0, 25 and 70 C) and the codes bench (trim at the corner's own temperature) at each corner, extracted array, the data table as laid out for 0.2 V:

    signoff sim signoff/numpixcolumn.toml tempco --corner CORNER --at vint_shift=0.1 --at vint_tc=-0.0037
    signoff sim signoff/numpixcolumn.toml codes --corner CORNER --at vint_shift=0.1 --at vint_tc=-0.0037

| corner | mid-gray 0 / 25 / 70 C (nA) | slope (%/K) | two-point offset slope (mV/K) | trim code at 25 C | trim code at its own temperature |
|---|---|---|---|---|---|
| tt | 24.65 / 24.35 / 24.32 | -0.017 | -1.29 | 18 | 18 |
| ss_cold | 21.07 / 22.01 / 23.73 | +0.173 | -1.63 | 30 | 23 |
| ff_hot | 26.52 / 25.30 / 23.62 | -0.162 | -1.03 | 8 | 16 |
| fs_cold | 24.50 / 24.79 / 25.55 | +0.061 | -1.43 | 22 | 16 |
| sf_hot | 23.36 / 22.74 / 22.15 | -0.074 | -1.17 | 14 | 24 |

With V0 at 0.25 V the codes bench picked 14, 20, 12, 13 and 19 at the corners' own temperatures, four codes lower and with the same spread.

## Choice
- The slope is -3.7 mV/K. The slow corners still rise and the fast ones fall, by about the same amount either side, so a steeper or shallower slope helps one end and breaks the other. At -3.7 mV/K the five corners lie within -0.16 to +0.17 %/K of the 0.2 %/K limit.
- V0 is 0.30 V. A lower V0 only moves the trim codes, while VINT at 70 C must stay above 60 mV with a 3-sigma offset at every corner (0.30 V gives about 130 mV nominal).
- The two-point offset still falls 1.0 to 1.6 mV/K. The current at a fixed code stays flat because the driver's scale falls with temperature while the offset falls, so the trim code that a part needs still moves by 0.2 to 0.3 codes per kelvin. The generator halves the span of codes that the corners and crossings need, from 55 codes to 41 (trim window note), and does not remove it.

## Fix
The generator (cells/vint_reference.spice and cells/vint_amplifier.spice) makes VINT = a VBE - b REFIN with a = 1.886 and b = 0.5275. VINT reads 392.1, 301.0 and 132.5 mV at 0, 25 and 70 C at tt with REFIN unloaded (`signoff sim signoff/numpixcolumn.toml vint_level --corner tt --samples 0 --at temp=T`, schematic), -3.71 mV/K. The first cut had a = 1.86 (-3.67 mV/K), and the tempco bench then read +0.191 %/K at ss_cold against -0.162 %/K at ff_hot, so the gain was raised until the two ends sat alike.

In the column VINT sits 5 mV higher than in the generator's own bench, because the VREF string's 10 uA through REFIN's 1 kohm lowers REFIN by 10 mV, and b carries that to VINT. The model bench reads VINT with the string in place for that reason.

The data table was moved 71 mV down (vcode1 1.628 V to 1.557 V), so that the trim window lies in the middle of the codes that the corners and crossings need (note on the trim window against temperature). The final tempco figures, from `signoff run signoff/numpixcolumn.toml` (row midgray_tempco, extracted array):

| corner | mid-gray 0 / 25 / 70 C (nA) | slope (%/K) | two-point offset slope (mV/K) |
|---|---|---|---|
| tt | 24.02 / 23.82 / 23.74 | -0.015 | -1.29 |
| ss_cold | 20.81 / 21.72 / 23.51 | +0.179 | -1.63 |
| ff_hot | 26.34 / 25.09 / 23.30 | -0.172 | -1.00 |
| fs_cold | 24.26 / 24.58 / 25.37 | +0.066 | -1.45 |
| sf_hot | 23.05 / 22.55 / 21.81 | -0.078 | -1.15 |
