# Trim window against temperature

## Failure
The first black bench trimmed at 70 C, and the trim needed code 35 at tt, outside the 32 codes. Later, with the four-segment driver, the crossed corners needed codes 1 (ff_cold) to 46 (ss_hot) of 0 to 31 from a single read (see the crossed corners note).

## Cause
The compensated current rises with temperature, 1.03 %/K at a fixed code at tt. The settle's residual grows as mobility falls, and the OLED's -2 mV/K lowers the anode and the body term (see the offset against temperature note). The two-point offset that the trim reads falls by 3.0 mV/K, about 17 codes from 25 C to 70 C. The locked corners pair slow with cold and fast with hot, so process and temperature partly cancel there, while a crossing adds them.

## Fix
The trim is a production step at the part's own temperature, so the black bench trims at the corner's own temperature and then runs black at 70 C. The trim holds a code outside the window to the end code and prints the code it needed (trim_needed), and it reads again at each code it picks (see the note on the trim's second read).

The offset's slope could not be cut within the pixel, so the window was moved up by seven codes to centre the five locked corners. The offset resistor went from 147.7 kohm to 153.3 kohm and the top resistor from 6.7 kohm to 1.42 kohm, which keeps the string's 10 uA and its step. The column bench runs at code 10, the code that the trim picks at tt.

| | before | after |
|---|---|---|
| window at tt (code 0 to 31) | 1.474 V to 1.719 V | 1.5296 V to 1.7744 V |
| largest step, worst corner | 7.91 mV (ss_cold) | 7.907 mV (fs_cold) |
| window, least | 252.6 mV (ff_hot) | 252.55 mV (ff_hot, sf_hot) |
| codes picked at tt, ss_cold, ff_hot, fs_cold, sf_hot | 17, 16, 25, 10, 30 (one read) | 10, 9, 22, 2, 29 |

The "before" codes come from the codes bench with one read on the previous string, the "after" codes from the codes bench with the second read on the new string, each run one corner at a time on the schematic:

    signoff sim signoff/numpixcolumn.toml codes --corner CORNER
    signoff sim signoff/numpixcolumn.toml dac --corner CORNER

The locked corners keep two codes of margin at each end. Four crossings still need a code outside the window, and they stand on the pending list:

| crossing | trim_needed | code used | offset left | code_law |
|---|---|---|---|---|
| ss_hot (ss, 70 C) | 43 | 31 | 93.1 mV | 2.28% |
| fs_hot (fs, 70 C) | 36 | 31 | 39.4 mV | 3.32% |
| ff_hot_rchigh (ff, 70 C, res and cap high) | 33 | 31 | 18.3 mV | 4.17% |
| ff_cold (ff, 0 C) | -9 | 0 | 72.3 mV | 6.43%, over the 6% limit |
| sf_cold (sf, 0 C) | -5 | 0 | 41.4 mV | 4.97% |
| ss_cold_rclow (ss, 0 C, res and cap low) | -2 | 0 | 13.3 mV | 3.55% |

The needed codes span 52, against a window of 32 that the 8 mV step and the 250 mV window fix. At ff_cold the clamped offset leaves code 1 at 6.7 nA and the law's error over its limit. A VINT that falls 2.8 mV/K would cut the slope by 78% (attempt 3 of the offset note), which would bring the crossings inside the window, but VINT is a host level.
