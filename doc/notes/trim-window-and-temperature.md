# Trim window against temperature

## Failure
The first black bench trimmed at 70 C, and the trim needed code 35 at tt, outside the 32 codes. Later, with the four-segment driver, the crossed corners needed codes 1 (ff_cold) to 46 (ss_hot) of 0 to 31 from a single read (see the crossed corners note).

## Cause
The compensated current rises with temperature, 1.03 %/K at a fixed code at tt. The settle's residual grows as mobility falls, and the OLED's -2 mV/K lowers the anode and the body term (see the offset against temperature note). The two-point offset that the trim reads falls by 3.0 mV/K, about 17 codes from 25 C to 70 C. The locked corners pair slow with cold and fast with hot, so process and temperature partly cancel there, while a crossing adds them.

## Fix
The trim is a production step at the part's own temperature, so the black bench trims at the corner's own temperature and then runs black at 70 C. The trim holds a code outside the window to the end code and prints the code it needed (trim_needed), and it reads again at each code it picks (see the note on the trim's second read).

The offset's slope could not be cut within the pixel, so the window was placed on the five locked corners in two steps, each keeping the string's 10 uA and its step.

- On the schematic, with its estimated wire loads, the window moved up by seven codes: the offset resistor went from 147.7 kohm to 153.3 kohm and the top resistor from 6.7 kohm to 1.42 kohm. The corners then picked 10 (tt), 9 (ss_cold), 22 (ff_hot), 2 (fs_cold) and 29 (sf_hot).
- Once the array was drawn, the extraction put 6.6 fF of wiring on G, which lowered k and the current scale, so code 1 fell to 9.42 nA at tt and fs_cold needed code -1. The data table's step went from 42 mV to 43.9 mV and code 1 from 1.615 V to 1.628 V, which restores the 10 to 100 nA range and keeps the table's offset at 1.324 V. The window then moved down by two codes: the offset resistor is 151.7 kohm and the top 3.0 kohm.

Every bench that does not trim runs at code 10, the code that the trim picks at tt (benches/trim_typical.spice).

| | first string | final string |
|---|---|---|
| window at tt (code 0 to 31) | 1.474 V to 1.719 V | 1.5138 V to 1.7587 V |
| largest step, worst corner | 7.91 mV (ss_cold) | 7.907 mV (fs_cold) |
| window, least | 252.6 mV (ff_hot) | 252.56 mV (ff_hot) |
| codes picked at tt, ss_cold, ff_hot, fs_cold, sf_hot | 17, 16, 25, 10, 30 (one read, schematic) | 10, 9, 22, 1, 30 (extracted array) |

The first string's figures are those of the last full sign-off run before the array was drawn. The final figures come from the codes and dac benches with the second read, each run one corner at a time, with the extracted array:

    signoff sim signoff/numpixcolumn.toml codes --corner CORNER
    signoff sim signoff/numpixcolumn.toml dac --corner CORNER
    signoff sim signoff/numpixcolumn.toml black --corner CORNER --at temp=70

| corner | code | offset left | code_law | codes 1 / 5 / 16 | black at 70 C |
|---|---|---|---|---|---|
| tt | 10 | 4.54 mV | 3.49% | 10.13 / 23.74 / 103.42 nA | 25.2 pA |
| ss_cold | 9 | 3.05 mV | 2.77% | 10.97 / 26.00 / 111.25 nA | 45.2 pA |
| ff_hot | 22 | 1.61 mV | 5.07% | 8.23 / 18.42 / 81.74 nA | 11.7 pA |
| fs_cold | 1 | 0.84 mV | 2.68% | 12.65 / 29.86 / 126.97 nA | 45.1 pA |
| sf_hot | 30 | 1.06 mV | 5.19% | 7.21 / 16.19 / 72.42 nA | 16.4 pA |

The whole column at tt read 24.35 nA at code 10 (`signoff sim signoff/numpixcolumn.toml column --corner tt`, column_midgray_typical at 22.5 to 27.5 nA). The locked corners keep one code of margin at each end, because the extracted array needs 30 of the 32 codes where the schematic needed 28. Black at ss_cold and fs_cold now reads 45 pA against 50 pA, because the lower k leaves less gate drive below the offset at the black level.

Six crossings still need a code outside the window, and they stay open (`make crossed`, extracted array, final design with MRS at 1 um):

| crossing | trim_needed | code used | offset left | code_law |
|---|---|---|---|---|
| ss_hot (ss, 70 C) | 44 | 31 | 98.7 mV | 2.10% |
| fs_hot (fs, 70 C) | 37 | 31 | 43.4 mV | 3.08% |
| ff_hot_rchigh (ff, 70 C, res and cap high) | 34 | 31 | 20.8 mV | 4.01% |
| ff_cold (ff, 0 C) | -10 | 0 | 79.8 mV | 6.55%, over the 6% limit |
| sf_cold (sf, 0 C) | -6 | 0 | 47.8 mV | 5.13% |
| ss_cold_rclow (ss, 0 C, res and cap low) | -2 | 0 | 18.1 mV | 3.40% |

The needed codes span 55, against a window of 32 that the 8 mV step and the 250 mV window fix. At ff_cold the clamped offset leaves code 1 at 6.7 nA and the law's error over its limit. A VINT that falls 2.8 mV/K would cut the slope by 78% (attempt 3 of the offset note), which would bring the crossings inside the window, but VINT is a host level.

## With the VINT generator
The generator (note on the VINT level and slope) holds mid-gray flat with temperature at a fixed code, but the two-point offset still falls 1.0 to 1.6 mV/K, so the code that the trim needs still rises with temperature by 0.2 to 0.3 codes per kelvin. With the first cut of the generator and the data table as it stood, the generator's higher VINT (0.30 V at 25 C against 0.2 V) raised the codes: the codes bench picked 17 at tt, and the corners and crossings needed 2 to 42 (`signoff sim signoff/numpixcolumn.toml codes --corner CORNER` and the same on sweeps/crossed.toml, one at a time). We moved the data table down by seven codes, and by two more once the generator's bias and output stage were final, 71 mV in all, keeping its 43.9 mV step, so that code 1 is at 1.557 V, white at 2.216 V and the table's offset at 1.252 V. The corners then pick codes 11 (tt), 16 (ss_cold), 8 (ff_hot), 9 (fs_cold) and 16 (sf_hot) at their own temperatures (`signoff run signoff/numpixcolumn.toml`, codes bench, extracted array), and every bench that does not trim runs at code 11. The crossings need -3 to 38 (note on crossed corners), 42 codes against the window's 32, and the window's middle sits two codes below theirs, so three crossings are still held at an end code.

Black with the trim taken at 0 C and run at 70 C is no longer set by the window. At ss_cold the 0 C trim picks code 16 where 70 C needs 35, and black reads 32.6 pA at VPIX 5.5 V (note on black with the trim taken at 0 C).


## With the span that follows temperature
Once the gamma string's span followed temperature (note on the gamma span over temperature), the code that the trim needs through CODE hardly moves with the temperature at which it is taken, so the coded path needs about the codes that DIN needs at 25 C: 24 at ss, 16 at fs, 11 at tt, 5 at sf and 0 at ff, at the corners' process and supply. With the residual drift, ff_hot's trim at 70 C needed -1 and was held at 0, where code_law through CODE read 5.86%. We moved the window three codes down by taking three 792 ohm units off the VREF string's offset resistor and putting them on its top (offset 149.3 kohm, top 5.4 kohm, 10 uA kept). Code c+3 now gives the VREF that code c gave before, within 0.1 mV at tt (dac bench, bottom 1.4902 V against 1.5138 V, step 7.901 mV and window 252.8 mV unchanged). ff_hot through CODE then trims at 2 and reads 5.27%, and the codes bench picks 15 at tt, so every bench that does not trim runs at code 15 (benches/trim_typical.spice).

    signoff sim signoff/numpixcolumn.toml dac --corner tt -j 1
    signoff sim signoff/numpixcolumn.toml codes_coded --corner ff_hot -j 1

The locked corners through CODE then need codes from about 2 to 29 over 0 to 70 C, two codes clear of each end. The crossings through CODE needed -3 to 31 before the move, 35 codes, so one of them stays outside the window whichever way it is placed.
