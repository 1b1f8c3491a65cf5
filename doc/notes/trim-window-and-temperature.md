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

The "before" window and steps are those of the last full sign-off run on the previous string, and its codes come from the codes bench with one read on that string. The "after" figures come from the codes and dac benches with the second read on the new string, each run one corner at a time on the schematic:

    signoff sim signoff/numpixcolumn.toml codes --corner CORNER
    signoff sim signoff/numpixcolumn.toml dac --corner CORNER

At the locked corners, after the change, one corner a run:

| corner | code | offset left | code_law | codes 1 / 5 / 16 | black at 70 C |
|---|---|---|---|---|---|
| tt | 10 | 1.40 mV | 3.62% | 9.83 / 22.80 / 98.94 nA | 22.4 pA |
| ss_cold | 9 | 0.51 mV | 2.93% | 10.58 / 24.83 / 106.07 nA | 40.2 pA |
| ff_hot | 22 | 1.37 mV | 5.18% | 7.84 / 17.52 / 77.93 nA | 11.1 pA |
| fs_cold | 2 | 3.67 mV | 2.97% | 11.71 / 27.70 / 119.19 nA | 38.3 pA |
| sf_hot | 29 | 2.72 mV | 5.12% | 7.10 / 15.82 / 70.09 nA | 16.2 pA |

    signoff sim signoff/numpixcolumn.toml black --corner CORNER
    signoff sim signoff/numpixcolumn.toml column --corner tt

The whole column at tt read 23.54 nA at code 10 (column_midgray_typical, 22.5 to 27.5 nA) and 0.0047% between mid-gray after white and after black. With the trim now on its target, code_law at ff_hot and sf_hot reads 5.2% and 5.1%, where the single read, which left the offset 22 mV and 34 mV off, read 4.4% and 4.1%. The benches that run at the middle code (mismatch, settle, buffer_loop, follower_loop) now sit six codes above the tt trim: the mismatch bench's mid-gray at tt reads 18.6 to 19.6 nA over its 30 samples, with sigma/mean 0.0116.

The locked corners keep two codes of margin at each end. Six crossings still need a code outside the window, and they stay open:

| crossing | trim_needed | code used | offset left | code_law |
|---|---|---|---|---|
| ss_hot (ss, 70 C) | 43 | 31 | 93.1 mV | 2.28% |
| fs_hot (fs, 70 C) | 36 | 31 | 39.4 mV | 3.32% |
| ff_hot_rchigh (ff, 70 C, res and cap high) | 33 | 31 | 18.3 mV | 4.17% |
| ff_cold (ff, 0 C) | -9 | 0 | 72.3 mV | 6.43%, over the 6% limit |
| sf_cold (sf, 0 C) | -5 | 0 | 41.4 mV | 4.97% |
| ss_cold_rclow (ss, 0 C, res and cap low) | -2 | 0 | 13.3 mV | 3.55% |

The needed codes span 52, against a window of 32 that the 8 mV step and the 250 mV window fix. At ff_cold the clamped offset leaves code 1 at 6.7 nA and the law's error over its limit. A VINT that falls 2.8 mV/K would cut the slope by 78% (attempt 3 of the offset note), which would bring the crossings inside the window, but VINT is a host level.
