# Crossed corners

The locked corners pair slow with cold and fast with hot. The specification allows every process at 0 C and 70 C, VPIX from 4.5 V to 5.5 V and VDDL from 1.62 V to 1.98 V, so we run the short benches once at nine crossings of those ranges. sweeps/crossed.toml includes the project configuration and adds the crossings as corners. CI never runs it, and the locked corners and limits are untouched.

`make crossed` runs each bench at each crossing on its own, three at a time, each in its own run folder, and collects every figure into build/crossed/table.md with the logs in build/crossed/logs/. One run is

    signoff sim sweeps/crossed.toml BENCH --corner CROSSING -j 1 --out build/crossed/runs/BENCH/CROSSING

The final figures below are from the extracted array (capacitance only), with the buffer, the VREF DAC and the level shifters on their schematics, and from the design as committed: the window placed on the extracted array and every untrimmed bench at code 10, the tt trim code.

## Corners

| crossing | process | temperature | VPIX | VDDL | res and cap |
|---|---|---|---|---|---|
| ss_hot | ss | 70 C | 4.5 V | 1.62 V | high |
| fs_hot | fs | 70 C | 4.5 V | 1.62 V | high |
| ff_cold | ff | 0 C | 5.5 V | 1.98 V | low |
| sf_cold | sf | 0 C | 5.5 V | 1.98 V | low |
| ff_hot_low | ff | 70 C | 4.5 V | 1.62 V | low |
| ss_cold_rclow | ss | 0 C | 4.5 V | 1.62 V | low |
| ff_hot_rchigh | ff | 70 C | 5.5 V | 1.98 V | high |
| ss_hot_high | ss | 70 C | 5.5 V | 1.98 V | high |
| fs_hot_high | fs | 70 C | 5.5 V | 1.98 V | high |

The first four keep the supply and res/cap of their process's locked corner. No block is worse with the other choice in a way that the remaining three crossings miss: the level shifter's row sweeps both supplies at every corner anyway, ff_hot_low gives the amplifiers fast devices at the low supply, and ss_cold_rclow and ff_hot_rchigh swap the passives against the transistors. ss_hot_high and fs_hot_high were added later for black, which is highest at the slow and leaky processes with VPIX at 5.5 V.

## Benches
Each crossing runs codes (trimmed at its own temperature), levelshift, settle, buffer_loop, follower_loop, black (trimmed at its own temperature, run at 70 C), black_trim (trimmed at 0 C and at 70 C at the crossing's own VPIX, run at 70 C and VPIX 4.5 and 5.5 V) and mismatch (30 samples, at code 11 with the open-line levels that `make open-line OPEN_CONFIG=sweeps/crossed.toml OPEN_CORNERS=...` found for each crossing). Droop stays out because droop and black already run at 70 C at every locked corner. The black bench finds a crossing's own temperature in the crossings' configuration once the project's has none.

## Results through DIN

    make crossed CROSSED_JOBS=5

The figures below were taken through DIN, before the gamma blocks joined the column benches, with VINT from the generator and the data table laid out for it. A host that drives DIN keeps these figures. The law's error is taken against the trim's target offset, with the refitted figure in brackets.

| crossing | trim_needed | code | code_law % | codes 1 / 5 / 16 (nA) | black at 70 C (pA) | black, trim at 0 or 70 C, worst (pA) | settle (us) | buffer PM (deg) | follower PM (deg) | shifter, worst (ns) | mid-gray mean (nA) | midgray sigma/mean | uncompensated sigma/mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 35 | 31 | 7.34 (3.48) | 8.53 / 18.57 / 75.71 | 11.1 | 32.6 | 0.830 | 81.5 | 75.8 | 5.15 | 32.5 | 0.0082 | 0.0615 |
| fs_hot | 27 | 27 | 4.63 (4.44) | 7.71 / 17.61 / 77.72 | 9.1 | 29.8 | 0.846 | 82.7 | 75.7 | 5.33 | 28.5 | 0.0085 | 0.0683 |
| ff_cold | -3 | 0 | 7.95 (4.31) | 10.74 / 26.30 / 122.41 | 16.5 | 16.5 | 0.683 | 76.8 | 75.3 | 3.64 | 17.5 | 0.0121 | 0.1072 |
| sf_cold | 1 | 1 | 3.74 (3.56) | 11.76 / 27.32 / 118.45 | 20.4 | 20.4 | 0.698 | 75.6 | 75.6 | 3.86 | 19.5 | 0.0110 | 0.0986 |
| ff_hot_low | 6 | 6 | 5.07 (4.82) | 8.05 / 18.27 / 81.35 | 11.3 | 16.5 | 0.754 | 71.4 | 74.7 | 4.08 | 15.7 | 0.0103 | 0.0886 |
| ss_cold_rclow | 6 | 6 | 3.47 (3.09) | 10.17 / 23.97 / 103.36 | 23.3 | 27.4 | 0.724 | 73.8 | 75.4 | 4.50 | 20.4 | 0.0108 | 0.0917 |
| ff_hot_rchigh | 22 | 22 | 4.87 (4.63) | 8.96 / 20.20 / 88.76 | 9.5 | 20.5 | 0.865 | 84.9 | 75.8 | 4.22 | 28.7 | 0.0083 | 0.0716 |
| ss_hot_high | 38 | 31 | 11.30 (3.12) | 10.30 / 21.42 / 82.39 | 14.5 | 26.3 | 0.821 | 82.1 | 75.8 | 5.15 | 36.8 | 0.0071 | 0.0588 |
| fs_hot_high | 30 | 30 | 4.78 (4.39) | 8.04 / 18.17 / 79.26 | 9.7 | 25.5 | 0.834 | 83.4 | 75.7 | 5.33 | 32.1 | 0.0078 | 0.0656 |
| limit | | 0 to 31 | at most 6 | 10 / 25 / 100 at tt only | at most 50 | at most 50 | at most 2 | at least 60 | at least 60 | at most 50 | | at most 0.04 | none |

The mid-gray mean is that of the mismatch bench's 30 samples, untrimmed at code 11. No crossing runs the whole column.

## Results through CODE

    python3 -m sweeps.crossed --benches codes_coded,span --jobs 3

Each crossing also runs the codes through CODE (trim through CODE 1 and 16 at the crossing's own temperature) and the span bench (trim through CODE at 25 C at the crossing's process and supply, the sixteen codes at that code at 0 and 70 C, and the trim again at 0 and 70 C). A crossing that differs from a locked corner only in temperature gives that corner's span figures, because the span bench sets its own temperatures. code_law is against the trim's target offset, with the figure against an offset fitted again in brackets. Both runs are on the extracted array with the gamma blocks on their schematics.

With the gamma reference's code term, which moves every tap with temperature in proportion to the trim code less 14 (design note on the gamma span over temperature, attempt 3), on the design as committed but for the code term's Miller capacitor (0.5 pF then, 4 pF now), which moves no DC level, and for the code network's strips, then res_xhigh_po and now res_high_po of the same resistance:

| crossing | trim needed at its own temperature | code_law there % | trim needed at 0 / 25 / 70 C | code_law at 0 / 70 C, at the 25 C code % | codes 1 / 5 / 16 (%/K) |
|---|---|---|---|---|---|
| ss_hot | 27 | 3.60 (3.55) | 26 / 27 / 27 | 3.69 / 3.60 | +0.032 / +0.012 / +0.010 |
| fs_hot | 19 | 3.61 (3.53) | 18 / 18 / 19 | 3.23 / 3.97 | +0.032 / +0.011 / +0.006 |
| ff_cold | 3 | 4.26 (4.06) | 3 / 3 / 3 | 4.26 / 5.15 | -0.066 / -0.059 / -0.034 |
| sf_cold | 9 | 4.39 (4.01) | 9 / 9 / 8 | 4.39 / 4.86 | -0.027 / -0.028 / -0.014 |
| ff_hot_low | 0 | 4.05 (3.78) | 2 / 1 / 0 | 3.38 / 4.81 | -0.098 / -0.089 / -0.049 |
| ss_cold_rclow | 14 | 3.58 (3.45) | 14 / 14 / 14 | 3.58 / 4.38 | -0.038 / -0.040 / -0.018 |
| ff_hot_rchigh | 16 | 4.38 (3.97) | 15 / 15 / 16 | 3.75 / 4.01 | +0.015 / +0.002 / -0.000 |
| ss_hot_high | 31 | 3.98 (3.83) | 30 / 31 / 31 | 3.76 / 3.98 | +0.041 / +0.012 / +0.010 |
| fs_hot_high | 22 | 3.92 (3.61) | 22 / 22 / 22 | 3.38 / 3.92 | +0.036 / +0.006 / +0.004 |

Every crossing now needs a code inside the window, from 0 (ff_hot_low at 70 C) to 31 (ss_hot_high at 25 and 70 C), code_law through CODE reads 3.60 to 4.39% at the crossings' own temperatures, and 3.23 to 5.15% at 0 and 70 C at the 25 C code. The trim drifts by at most one code from 0 to 70 C at every crossing but ff_hot_low, which needs 2, 1 and 0. The code term moves the taps 26 uV/K a code below code 14 and 34 uV/K a code above, and ff_hot_low, at 4.5 V and 13 codes below 14, needs more than that. This stands in signoff/pending as crossed_trim_spread.

Before the code term, with the span set at tt alone and the VREF window already three codes lower:

| crossing | trim needed at its own temperature | code_law there % | trim needed at 0 / 25 / 70 C | code_law at 0 / 70 C, at the 25 C code % | codes 1 / 5 / 16 (%/K) |
|---|---|---|---|---|---|
| ss_hot | 29 | 3.67 (3.51) | 25 / 26 / 29 | 4.10 / 5.25 | +0.246 / +0.174 / +0.097 |
| fs_hot | 20 | 3.70 (3.55) | 18 / 18 / 20 | 3.35 / 4.35 | +0.101 / +0.063 / +0.035 |
| ff_cold | 4 | 4.53 (4.11) | 4 / 3 / 1 | 4.19 / 6.36 | -0.203 / -0.165 / -0.092 |
| sf_cold | 9 | 4.21 (3.97) | 9 / 8 / 8 | 4.28 / 4.79 | -0.101 / -0.084 / -0.044 |
| ff_hot_low | -1 | 5.66 (4.13) | 2 / 1 / -1 | 3.77 / 6.32 | -0.260 / -0.213 / -0.119 |
| ss_cold_rclow | 14 | 3.75 (3.47) | 14 / 14 / 13 | 3.75 / 4.47 | -0.030 / -0.035 / -0.014 |
| ff_hot_rchigh | 16 | 4.11 (3.91) | 15 / 15 / 16 | 3.76 / 4.15 | +0.037 / +0.018 / +0.008 |
| ss_hot_high | 33 | 5.53 (3.36) | 28 / 30 / 33 | 4.68 / 6.14 | +0.333 / +0.234 / +0.129 |
| fs_hot_high | 24 | 3.75 (3.68) | 21 / 22 / 24 | 4.28 / 4.60 | +0.169 / +0.112 / +0.059 |

There ff_hot_low needed -1 at 70 C and ss_hot_high 33, 35 codes over 0 to 70 C, and the drift from 0 to 70 C followed the code that the part needs at 25 C: 5 codes at ss_hot_high (30 at 25 C), 3 at ff_hot_low (1), and at most one code at the two crossings with res and cap swapped (14 and 15), whose process and passives pull against each other. code_law at 70 C with the 25 C code missed at ff_cold (6.36%), ff_hot_low (6.32%) and ss_hot_high (6.14%).

## Failures through DIN

- The trim window runs out at three of the nine crossings: ff_cold needs code -3, ss_hot 35 and ss_hot_high 38. The generator narrowed the span of needed codes from 55 to 42 (-10 to 44 with the host's VINT, -3 to 38 now), but the window holds 32. Process still spreads the code by about 20 at one temperature, and the two-point offset still moves 1.0 to 1.6 mV/K, because the generator holds mid-gray flat while the driver's scale falls with temperature (note on the VINT level and slope). These crossings stay open in signoff/pending.
- code_law misses at the same three crossings, where the trim is held at an end code and the offset is left 27 to 56 mV off the table's: 7.95% (ff_cold), 7.34% (ss_hot) and 11.30% (ss_hot_high) against 6%. Against a refitted offset they read 3.12 to 4.31%.
- The first pass with the generator could not run black_trim at fs_hot_high. Its trim at fs, 0 C and VPIX 5.5 V hit an operating point that failed, and the transient fallback left VINT at 0.1 mV, which the bench's check of VINT refused. The fallback now runs long enough for the generator to settle (note on the operating point and the generator's start).

Every other row holds at every crossing. Black with the trim at either end of the range reads at most 32.6 pA (ss_hot at 5.5 V, which is ss_cold's trim at 70 C).

## Earlier passes
Through CODE, before the VREF window moved three codes down and before the gamma reference's own PNP and loop fixes, the crossings needed -3 (ff_hot_low) to 31 (ss_hot_high) at their own temperatures, code_law read 8.31% at ff_hot_low with the trim held at 0, and over 0 to 70 C the needed codes spanned -3 to 31.
With the host's fixed 0.2 V VINT, on the extracted array, seven crossings needed codes 44 (ss_hot), 37 (fs_hot), -10 (ff_cold), -6 (sf_cold), 20 (ff_hot_low), -2 (ss_cold_rclow) and 34 (ff_hot_rchigh), and code_law at ff_cold read 6.55% with the offset fitted again. Taken against the trim's target offset, the same runs and the two crossings at 5.5 V read 6.72 to 22.07% at seven crossings. Before the array was drawn, the same runs on the schematic, with one trim read and the first string, needed codes 46 (ss_hot), 38 (fs_hot), 1 (ff_cold), 5 (sf_cold), 23 (ff_hot_low), 8 (ss_cold_rclow) and 35 (ff_hot_rchigh). The res and cap corner alone moves the ss trim by 10 codes (ss_cold 16 against ss_cold_rclow 6 with the generator), which the note on the trim code against the res and cap corner splits by runs.

## All figures
Copied from build/crossed/table.md after the final run through DIN. The runs through CODE are summed up above, and their logs are in build/crossed/logs/ after `make crossed`.

| bench | corner | at | figures | rows missed |
|---|---|---|---|---|
| codes | ss_hot | - | trim_needed 35, trim_code 31, offset_shift_mv 28.028, law_error_pct 7.3364, law_error_refit_pct 3.477, first_na 8.5255, mid_na 18.568, last_na 75.712 | code_law 7.3364 % (at most 6) at ss_hot |
| codes | fs_hot | - | trim_needed 27, trim_code 27, offset_shift_mv 1.846, law_error_pct 4.6346, law_error_refit_pct 4.4417, first_na 7.7077, mid_na 17.608, last_na 77.721 |  |
| codes | ff_cold | - | trim_needed -3, trim_code 0, offset_shift_mv 27.44, law_error_pct 7.9493, law_error_refit_pct 4.3107, first_na 10.738, mid_na 26.304, last_na 122.41 | code_law 7.9493 % (at most 6) at ff_cold |
| codes | sf_cold | - | trim_needed 1, trim_code 1, offset_shift_mv 1.698, law_error_pct 3.7374, law_error_refit_pct 3.5598, first_na 11.755, mid_na 27.322, last_na 118.45 |  |
| codes | ff_hot_low | - | trim_needed 6, trim_code 6, offset_shift_mv 2.392, law_error_pct 5.0669, law_error_refit_pct 4.8167, first_na 8.048, mid_na 18.272, last_na 81.354 |  |
| codes | ss_hot_high | - | trim_needed 38, trim_code 31, offset_shift_mv 55.798, law_error_pct 11.299, law_error_refit_pct 3.1153, first_na 10.305, mid_na 21.419, last_na 82.387 | code_law 11.2988 % (at most 6) at ss_hot_high |
| codes | fs_hot_high | - | trim_needed 30, trim_code 30, offset_shift_mv 3.284, law_error_pct 4.7821, law_error_refit_pct 4.3921, first_na 8.0425, mid_na 18.166, last_na 79.256 |  |
| codes | ss_cold_rclow | - | trim_needed 6, trim_code 6, offset_shift_mv 3.641, law_error_pct 3.4744, law_error_refit_pct 3.0924, first_na 10.167, mid_na 23.966, last_na 103.36 |  |
| codes | ff_hot_rchigh | - | trim_needed 22, trim_code 22, offset_shift_mv 2.034, law_error_pct 4.8682, law_error_refit_pct 4.6258, first_na 8.9572, mid_na 20.198, last_na 88.761 |  |
| levelshift | ss_hot | vdd=4.5 vlogic=1.62 | t_in_rise 5.1406e-08, t_out_rise 5.6388e-08, t_in_fall 5.5162e-07, t_out_fall 5.5661e-07, i_high -7.7987e-11, i_low -4.6854e-11, rise_ns 4.9819, fall_ns 4.9909, delay_ns 4.9909, static_na 0.077987 |  |
| levelshift | ss_hot | vdd=4.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.5532e-08, t_in_fall 5.5141e-07, t_out_fall 5.5582e-07, i_high -7.9023e-11, i_low -4.689e-11, rise_ns 4.3234, fall_ns 4.4134, delay_ns 4.4134, static_na 0.079023 |  |
| levelshift | ss_hot | vdd=5.5 vlogic=1.62 | t_in_rise 5.1406e-08, t_out_rise 5.6361e-08, t_in_fall 5.5162e-07, t_out_fall 5.5677e-07, i_high -1.1429e-10, i_low -9.3482e-11, rise_ns 4.9544, fall_ns 5.146, delay_ns 5.146, static_na 0.11429 |  |
| levelshift | ss_hot | vdd=5.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.5192e-08, t_in_fall 5.5141e-07, t_out_fall 5.5558e-07, i_high -1.1344e-10, i_low -9.4185e-11, rise_ns 3.9838, fall_ns 4.1737, delay_ns 4.1737, static_na 0.11344 |  |
| levelshift | fs_hot | vdd=4.5 vlogic=1.62 | t_in_rise 5.1414e-08, t_out_rise 5.6275e-08, t_in_fall 5.5138e-07, t_out_fall 5.5648e-07, i_high -4.8467e-11, i_low -4.1573e-11, rise_ns 4.8602, fall_ns 5.0971, delay_ns 5.0971, static_na 0.048467 |  |
| levelshift | fs_hot | vdd=4.5 vlogic=1.98 | t_in_rise 5.1238e-08, t_out_rise 5.5298e-08, t_in_fall 5.5125e-07, t_out_fall 5.5561e-07, i_high -4.8441e-11, i_low -4.1594e-11, rise_ns 4.0595, fall_ns 4.3586, delay_ns 4.3586, static_na 0.048441 |  |
| levelshift | fs_hot | vdd=5.5 vlogic=1.62 | t_in_rise 5.1415e-08, t_out_rise 5.6355e-08, t_in_fall 5.5138e-07, t_out_fall 5.5671e-07, i_high -6.9896e-11, i_low -9.7017e-11, rise_ns 4.9409, fall_ns 5.3303, delay_ns 5.3303, static_na 0.097017 |  |
| levelshift | fs_hot | vdd=5.5 vlogic=1.98 | t_in_rise 5.1238e-08, t_out_rise 5.5062e-08, t_in_fall 5.5125e-07, t_out_fall 5.554e-07, i_high -7.1241e-11, i_low -9.7031e-11, rise_ns 3.8238, fall_ns 4.1522, delay_ns 4.1522, static_na 0.097032 |  |
| levelshift | ff_cold | vdd=4.5 vlogic=1.62 | t_in_rise 5.1219e-08, t_out_rise 5.4857e-08, t_in_fall 5.5148e-07, t_out_fall 5.5506e-07, i_high -1.9513e-11, i_low -1.8921e-11, rise_ns 3.6378, fall_ns 3.5777, delay_ns 3.6378, static_na 0.019513 |  |
| levelshift | ff_cold | vdd=4.5 vlogic=1.98 | t_in_rise 5.1071e-08, t_out_rise 5.4401e-08, t_in_fall 5.5132e-07, t_out_fall 5.5464e-07, i_high -2.0154e-11, i_low -1.8607e-11, rise_ns 3.3296, fall_ns 3.3207, delay_ns 3.3296, static_na 0.020154 |  |
| levelshift | ff_cold | vdd=5.5 vlogic=1.62 | t_in_rise 5.122e-08, t_out_rise 5.4719e-08, t_in_fall 5.5148e-07, t_out_fall 5.5507e-07, i_high -2.4222e-11, i_low -7.1136e-11, rise_ns 3.4999, fall_ns 3.5817, delay_ns 3.5817, static_na 0.071136 |  |
| levelshift | ff_cold | vdd=5.5 vlogic=1.98 | t_in_rise 5.1071e-08, t_out_rise 5.4137e-08, t_in_fall 5.5132e-07, t_out_fall 5.5448e-07, i_high -2.7818e-11, i_low -7.3359e-11, rise_ns 3.066, fall_ns 3.157, delay_ns 3.157, static_na 0.073359 |  |
| levelshift | sf_cold | vdd=4.5 vlogic=1.62 | t_in_rise 5.1199e-08, t_out_rise 5.5055e-08, t_in_fall 5.5173e-07, t_out_fall 5.5536e-07, i_high -3.2112e-11, i_low -2.5403e-11, rise_ns 3.8558, fall_ns 3.6316, delay_ns 3.8558, static_na 0.032112 |  |
| levelshift | sf_cold | vdd=4.5 vlogic=1.98 | t_in_rise 5.1029e-08, t_out_rise 5.4617e-08, t_in_fall 5.515e-07, t_out_fall 5.5487e-07, i_high -3.2116e-11, i_low -2.4088e-11, rise_ns 3.588, fall_ns 3.3727, delay_ns 3.588, static_na 0.032116 |  |
| levelshift | sf_cold | vdd=5.5 vlogic=1.62 | t_in_rise 5.1199e-08, t_out_rise 5.4827e-08, t_in_fall 5.5173e-07, t_out_fall 5.5532e-07, i_high -4.5484e-11, i_low -6.7961e-11, rise_ns 3.6275, fall_ns 3.5897, delay_ns 3.6275, static_na 0.067961 |  |
| levelshift | sf_cold | vdd=5.5 vlogic=1.98 | t_in_rise 5.1029e-08, t_out_rise 5.4266e-08, t_in_fall 5.515e-07, t_out_fall 5.5469e-07, i_high -4.578e-11, i_low -7.0634e-11, rise_ns 3.2375, fall_ns 3.19, delay_ns 3.2375, static_na 0.070635 |  |
| levelshift | ff_hot_low | vdd=4.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5278e-08, t_in_fall 5.5139e-07, t_out_fall 5.5543e-07, i_high -4.6643e-10, i_low -2.4257e-10, rise_ns 4.0799, fall_ns 4.0436, delay_ns 4.0799, static_na 0.46643 |  |
| levelshift | ff_hot_low | vdd=4.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4852e-08, t_in_fall 5.513e-07, t_out_fall 5.5508e-07, i_high -4.6647e-10, i_low -2.4252e-10, rise_ns 3.7704, fall_ns 3.7784, delay_ns 3.7784, static_na 0.46647 |  |
| levelshift | ff_hot_low | vdd=5.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5068e-08, t_in_fall 5.5139e-07, t_out_fall 5.5537e-07, i_high -6.9045e-10, i_low -4.0848e-10, rise_ns 3.8695, fall_ns 3.9845, delay_ns 3.9845, static_na 0.69045 |  |
| levelshift | ff_hot_low | vdd=5.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4532e-08, t_in_fall 5.513e-07, t_out_fall 5.5487e-07, i_high -6.9345e-10, i_low -4.0821e-10, rise_ns 3.4501, fall_ns 3.5662, delay_ns 3.5662, static_na 0.69345 |  |
| levelshift | ss_hot_high | vdd=4.5 vlogic=1.62 | t_in_rise 5.1406e-08, t_out_rise 5.6388e-08, t_in_fall 5.5162e-07, t_out_fall 5.5661e-07, i_high -7.7987e-11, i_low -4.6854e-11, rise_ns 4.9819, fall_ns 4.9909, delay_ns 4.9909, static_na 0.077987 |  |
| levelshift | ss_hot_high | vdd=4.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.5532e-08, t_in_fall 5.5141e-07, t_out_fall 5.5582e-07, i_high -7.9023e-11, i_low -4.689e-11, rise_ns 4.3234, fall_ns 4.4134, delay_ns 4.4134, static_na 0.079023 |  |
| levelshift | ss_hot_high | vdd=5.5 vlogic=1.62 | t_in_rise 5.1406e-08, t_out_rise 5.6361e-08, t_in_fall 5.5162e-07, t_out_fall 5.5677e-07, i_high -1.1429e-10, i_low -9.3482e-11, rise_ns 4.9544, fall_ns 5.146, delay_ns 5.146, static_na 0.11429 |  |
| levelshift | ss_hot_high | vdd=5.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.5192e-08, t_in_fall 5.5141e-07, t_out_fall 5.5558e-07, i_high -1.1344e-10, i_low -9.4185e-11, rise_ns 3.9838, fall_ns 4.1737, delay_ns 4.1737, static_na 0.11344 |  |
| levelshift | fs_hot_high | vdd=4.5 vlogic=1.62 | t_in_rise 5.1414e-08, t_out_rise 5.6275e-08, t_in_fall 5.5138e-07, t_out_fall 5.5648e-07, i_high -4.8467e-11, i_low -4.1573e-11, rise_ns 4.8602, fall_ns 5.0971, delay_ns 5.0971, static_na 0.048467 |  |
| levelshift | fs_hot_high | vdd=4.5 vlogic=1.98 | t_in_rise 5.1238e-08, t_out_rise 5.5298e-08, t_in_fall 5.5125e-07, t_out_fall 5.5561e-07, i_high -4.8441e-11, i_low -4.1594e-11, rise_ns 4.0595, fall_ns 4.3586, delay_ns 4.3586, static_na 0.048441 |  |
| levelshift | fs_hot_high | vdd=5.5 vlogic=1.62 | t_in_rise 5.1415e-08, t_out_rise 5.6355e-08, t_in_fall 5.5138e-07, t_out_fall 5.5671e-07, i_high -6.9896e-11, i_low -9.7017e-11, rise_ns 4.9409, fall_ns 5.3303, delay_ns 5.3303, static_na 0.097017 |  |
| levelshift | fs_hot_high | vdd=5.5 vlogic=1.98 | t_in_rise 5.1238e-08, t_out_rise 5.5062e-08, t_in_fall 5.5125e-07, t_out_fall 5.554e-07, i_high -7.1241e-11, i_low -9.7031e-11, rise_ns 3.8238, fall_ns 4.1522, delay_ns 4.1522, static_na 0.097032 |  |
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5797e-08, t_in_fall 5.5176e-07, t_out_fall 5.5601e-07, i_high -1.122e-11, i_low -1.5498e-11, rise_ns 4.3414, fall_ns 4.2522, delay_ns 4.3414, static_na 0.015498 |  |
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4955e-08, t_in_fall 5.5149e-07, t_out_fall 5.552e-07, i_high -1.4153e-11, i_low -1.4634e-11, rise_ns 3.7395, fall_ns 3.7108, delay_ns 3.7395, static_na 0.014634 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5802e-08, t_in_fall 5.5176e-07, t_out_fall 5.5626e-07, i_high -1.8522e-11, i_low -4.6033e-11, rise_ns 4.3463, fall_ns 4.502, delay_ns 4.502, static_na 0.046033 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4651e-08, t_in_fall 5.5149e-07, t_out_fall 5.5501e-07, i_high -1.868e-11, i_low -4.5931e-11, rise_ns 3.4353, fall_ns 3.5149, delay_ns 3.5149, static_na 0.045931 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5407e-08, t_in_fall 5.5139e-07, t_out_fall 5.5561e-07, i_high -4.6644e-10, i_low -2.4242e-10, rise_ns 4.2093, fall_ns 4.2223, delay_ns 4.2223, static_na 0.46644 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4913e-08, t_in_fall 5.513e-07, t_out_fall 5.552e-07, i_high -4.6647e-10, i_low -2.4238e-10, rise_ns 3.8318, fall_ns 3.8994, delay_ns 3.8994, static_na 0.46647 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5254e-08, t_in_fall 5.5139e-07, t_out_fall 5.5558e-07, i_high -6.9332e-10, i_low -4.0869e-10, rise_ns 4.0561, fall_ns 4.1914, delay_ns 4.1914, static_na 0.69332 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4616e-08, t_in_fall 5.513e-07, t_out_fall 5.55e-07, i_high -6.9345e-10, i_low -4.0853e-10, rise_ns 3.5346, fall_ns 3.6946, delay_ns 3.6946, static_na 0.69345 |  |
| settle | ss_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50005, high_early 2.3, low_early 0.50006, high_exit 2.8393e-06, low_exit 6.8605e-06, rise_time 8.2916e-07, fall_time 8.3042e-07, time_us 0.83042 |  |
| settle | fs_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50008, high_early 2.3, low_early 0.50008, high_exit 2.8505e-06, low_exit 6.8765e-06, rise_time 8.4035e-07, fall_time 8.4649e-07, time_us 0.84649 |  |
| settle | ff_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.6929e-06, low_exit 6.6111e-06, rise_time 6.8267e-07, fall_time 5.8108e-07, time_us 0.68267 |  |
| settle | sf_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50001, high_early 2.3, low_early 0.50001, high_exit 2.7085e-06, low_exit 6.6415e-06, rise_time 6.9828e-07, fall_time 6.1144e-07, time_us 0.69828 |  |
| settle | ff_hot_low | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.7646e-06, low_exit 6.7083e-06, rise_time 7.5444e-07, fall_time 6.7824e-07, time_us 0.75444 |  |
| settle | ss_hot_high | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50006, high_early 2.3, low_early 0.50006, high_exit 2.8238e-06, low_exit 6.8509e-06, rise_time 8.1366e-07, fall_time 8.2084e-07, time_us 0.82084 |  |
| settle | fs_hot_high | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50009, high_early 2.3, low_early 0.50009, high_exit 2.8351e-06, low_exit 6.8641e-06, rise_time 8.2491e-07, fall_time 8.3411e-07, time_us 0.83411 |  |
| settle | ss_cold_rclow | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50004, high_early 2.3, low_early 0.50004, high_exit 2.7337e-06, low_exit 6.6728e-06, rise_time 7.235e-07, fall_time 6.428e-07, time_us 0.7235 |  |
| settle | ff_hot_rchigh | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50003, high_early 2.3, low_early 0.50003, high_exit 2.875e-06, low_exit 6.8844e-06, rise_time 8.6483e-07, fall_time 8.5434e-07, time_us 0.86483 |  |
| buffer_loop | ss_hot | - | unity_hz 2.6397e+06..2.6773e+06, last_hz 2.6397e+06..2.6773e+06, crossover_phase -98.528..-98.257, last_phase -98.528..-98.257, unity_mhz 2.6531, phase_margin_deg 81.472 |  |
| buffer_loop | fs_hot | - | unity_hz 2.7176e+06..2.7554e+06, last_hz 2.7176e+06..2.7554e+06, crossover_phase -97.251..-96.951, last_phase -97.251..-96.951, unity_mhz 2.724, phase_margin_deg 82.749 |  |
| buffer_loop | ff_cold | - | unity_hz 3.8991e+06..3.9474e+06, last_hz 3.8991e+06..3.9474e+06, crossover_phase -103.22..-103.06, last_phase -103.22..-103.06, unity_mhz 3.8991, phase_margin_deg 76.781 |  |
| buffer_loop | sf_cold | - | unity_hz 3.7926e+06..3.8385e+06, last_hz 3.7926e+06..3.8385e+06, crossover_phase -104.41..-104.27, last_phase -104.41..-104.27, unity_mhz 3.7926, phase_margin_deg 75.59 |  |
| buffer_loop | ff_hot_low | - | unity_hz 3.1674e+06..3.2073e+06, last_hz 3.1674e+06..3.2073e+06, crossover_phase -108.59..-108.42, last_phase -108.59..-108.42, unity_mhz 3.1783, phase_margin_deg 71.414 |  |
| buffer_loop | ss_hot_high | - | unity_hz 2.7134e+06..2.7453e+06, last_hz 2.7134e+06..2.7453e+06, crossover_phase -97.887..-97.747, last_phase -97.887..-97.747, unity_mhz 2.7134, phase_margin_deg 82.113 |  |
| buffer_loop | fs_hot_high | - | unity_hz 2.7995e+06..2.8343e+06, last_hz 2.7995e+06..2.8343e+06, crossover_phase -96.555..-96.405, last_phase -96.555..-96.405, unity_mhz 2.7995, phase_margin_deg 83.445 |  |
| buffer_loop | ss_cold_rclow | - | unity_hz 3.6723e+06..3.7231e+06, last_hz 3.6723e+06..3.7231e+06, crossover_phase -106.15..-105.98, last_phase -106.15..-105.98, unity_mhz 3.7118, phase_margin_deg 73.85 |  |
| buffer_loop | ff_hot_rchigh | - | unity_hz 2.8421e+06..2.8787e+06, last_hz 2.8421e+06..2.8787e+06, crossover_phase -95.09..-94.929, last_phase -95.09..-94.929, unity_mhz 2.8421, phase_margin_deg 84.91 |  |
| follower_loop | ss_hot | - | unity 4.9048e+06..5.5797e+06, phase_at_unity -104.23..-102.72, phase_margin_deg 75.769, unity_gain_mhz 5.5797, loop_gain_db 50.445 |  |
| follower_loop | fs_hot | - | unity 4.9994e+06..5.6906e+06, phase_at_unity -104.31..-102.79, phase_margin_deg 75.692, unity_gain_mhz 5.6906, loop_gain_db 50.125 |  |
| follower_loop | ff_cold | - | unity 5.9222e+06..6.5438e+06, phase_at_unity -104.66..-103.66, phase_margin_deg 75.341, unity_gain_mhz 6.5438, loop_gain_db 51.325 |  |
| follower_loop | sf_cold | - | unity 5.7666e+06..6.3697e+06, phase_at_unity -104.42..-103.47, phase_margin_deg 75.577, unity_gain_mhz 6.3697, loop_gain_db 51.522 |  |
| follower_loop | ff_hot_low | - | unity 5.1489e+06..5.6785e+06, phase_at_unity -105.29..-104.18, phase_margin_deg 74.714, unity_gain_mhz 5.6785, loop_gain_db 50.27 |  |
| follower_loop | ss_hot_high | - | unity 4.9642e+06..5.6497e+06, phase_at_unity -104.2..-102.77, phase_margin_deg 75.801, unity_gain_mhz 5.6497, loop_gain_db 50.409 |  |
| follower_loop | fs_hot_high | - | unity 5.0719e+06..5.7735e+06, phase_at_unity -104.31..-102.88, phase_margin_deg 75.688, unity_gain_mhz 5.7735, loop_gain_db 50.087 |  |
| follower_loop | ss_cold_rclow | - | unity 5.718e+06..6.3117e+06, phase_at_unity -104.57..-103.54, phase_margin_deg 75.425, unity_gain_mhz 6.3117, loop_gain_db 51.435 |  |
| follower_loop | ff_hot_rchigh | - | unity 5.0656e+06..5.7671e+06, phase_at_unity -104.25..-102.86, phase_margin_deg 75.751, unity_gain_mhz 5.7671, loop_gain_db 50.238 |  |
| black | ss_hot | temp=70 | trim_needed 35, trim_code 31, current_pa 11.084, drift_pa 0.0262 |  |
| black | fs_hot | temp=70 | trim_needed 27, trim_code 27, current_pa 9.1464, drift_pa 0.0347 |  |
| black | ff_cold | temp=70 | trim_needed -3, trim_code 0, current_pa 16.542, drift_pa 0.0079 |  |
| black | sf_cold | temp=70 | trim_needed 1, trim_code 1, current_pa 20.401, drift_pa 0.0036 |  |
| black | ff_hot_low | temp=70 | trim_needed 6, trim_code 6, current_pa 11.314, drift_pa 0.013 |  |
| black | ss_hot_high | temp=70 | trim_needed 38, trim_code 31, current_pa 14.46, drift_pa 0.0181 |  |
| black | fs_hot_high | temp=70 | trim_needed 30, trim_code 30, current_pa 9.6823, drift_pa 0.0332 |  |
| black | ss_cold_rclow | temp=70 | trim_needed 6, trim_code 6, current_pa 23.279, drift_pa 0.0045 |  |
| black | ff_hot_rchigh | temp=70 | trim_needed 22, trim_code 22, current_pa 9.4538, drift_pa 0.0244 |  |
| black_trim | ss_hot | temp=70 vdd=4.5 | trim_needed_0c 16, trim_needed_70c 35, trim_vpix_v 4.5, trim_code_0c 16, current_pa_trim_0c 24.968, trim_code_70c 31, current_pa_trim_70c 11.084, current_pa 24.968, drift_pa 0.0262 |  |
| black_trim | ss_hot | temp=70 vdd=5.5 | trim_needed_0c 16, trim_needed_70c 35, trim_vpix_v 4.5, trim_code_0c 16, current_pa_trim_0c 32.604, trim_code_70c 31, current_pa_trim_70c 14.467, current_pa 32.604, drift_pa 0.0181 |  |
| black_trim | fs_hot | temp=70 vdd=4.5 | trim_needed_0c 9, trim_needed_70c 27, trim_vpix_v 4.5, trim_code_0c 9, current_pa_trim_0c 23.771, trim_code_70c 27, current_pa_trim_70c 9.1464, current_pa 23.771, drift_pa 0.0347 |  |
| black_trim | fs_hot | temp=70 vdd=5.5 | trim_needed_0c 9, trim_needed_70c 27, trim_vpix_v 4.5, trim_code_0c 9, current_pa_trim_0c 29.825, trim_code_70c 27, current_pa_trim_70c 11.423, current_pa 29.825, drift_pa 0.0262 |  |
| black_trim | ff_cold | temp=70 vdd=4.5 | trim_needed_0c -3, trim_needed_70c 8, trim_vpix_v 5.5, trim_code_0c 0, current_pa_trim_0c 15.247, trim_code_70c 8, current_pa_trim_70c 10.316, current_pa 15.247, drift_pa 0.0145 |  |
| black_trim | ff_cold | temp=70 vdd=5.5 | trim_needed_0c -3, trim_needed_70c 8, trim_vpix_v 5.5, trim_code_0c 0, current_pa_trim_0c 16.542, trim_code_70c 8, current_pa_trim_70c 11.131, current_pa 16.542, drift_pa 0.0142 |  |
| black_trim | sf_cold | temp=70 vdd=4.5 | trim_needed_0c 1, trim_needed_70c 16, trim_vpix_v 5.5, trim_code_0c 1, current_pa_trim_0c 18.457, trim_code_70c 16, current_pa_trim_70c 10.174, current_pa 18.457, drift_pa 0.0054 |  |
| black_trim | sf_cold | temp=70 vdd=5.5 | trim_needed_0c 1, trim_needed_70c 16, trim_vpix_v 5.5, trim_code_0c 1, current_pa_trim_0c 20.401, trim_code_70c 16, current_pa_trim_70c 10.901, current_pa 20.401, drift_pa 0.0058 |  |
| black_trim | ff_hot_low | temp=70 vdd=4.5 | trim_needed_0c -5, trim_needed_70c 6, trim_vpix_v 4.5, trim_code_0c 0, current_pa_trim_0c 15.244, trim_code_70c 6, current_pa_trim_70c 11.314, current_pa 15.244, drift_pa 0.013 |  |
| black_trim | ff_hot_low | temp=70 vdd=5.5 | trim_needed_0c -5, trim_needed_70c 6, trim_vpix_v 4.5, trim_code_0c 0, current_pa_trim_0c 16.537, trim_code_70c 6, current_pa_trim_70c 12.226, current_pa 16.537, drift_pa 0.0126 |  |
| black_trim | ss_hot_high | temp=70 vdd=4.5 | trim_needed_0c 20, trim_needed_70c 38, trim_vpix_v 5.5, trim_code_0c 20, current_pa_trim_0c 20.133, trim_code_70c 31, current_pa_trim_70c 11.081, current_pa 20.133, drift_pa 0.0262 |  |
| black_trim | ss_hot_high | temp=70 vdd=5.5 | trim_needed_0c 20, trim_needed_70c 38, trim_vpix_v 5.5, trim_code_0c 20, current_pa_trim_0c 26.286, trim_code_70c 31, current_pa_trim_70c 14.46, current_pa 26.286, drift_pa 0.0181 |  |
| black_trim | fs_hot_high | temp=70 vdd=4.5 | trim_needed_0c 12, trim_needed_70c 30, trim_vpix_v 5.5, trim_code_0c 12, current_pa_trim_0c 20.329, trim_code_70c 30, current_pa_trim_70c 7.8379, current_pa 20.329, drift_pa 0.0428 |  |
| black_trim | fs_hot_high | temp=70 vdd=5.5 | trim_needed_0c 12, trim_needed_70c 30, trim_vpix_v 5.5, trim_code_0c 12, current_pa_trim_0c 25.488, trim_code_70c 30, current_pa_trim_70c 9.6823, current_pa 25.488, drift_pa 0.0332 |  |
| black_trim | ss_cold_rclow | temp=70 vdd=4.5 | trim_needed_0c 6, trim_needed_70c 21, trim_vpix_v 4.5, trim_code_0c 6, current_pa_trim_0c 23.279, trim_code_70c 21, current_pa_trim_70c 10.711, current_pa 23.279, drift_pa 0.0203 |  |
| black_trim | ss_cold_rclow | temp=70 vdd=5.5 | trim_needed_0c 6, trim_needed_70c 21, trim_vpix_v 4.5, trim_code_0c 6, current_pa_trim_0c 27.379, trim_code_70c 21, current_pa_trim_70c 12.59, current_pa 27.379, drift_pa 0.0171 |  |
| black_trim | ff_hot_rchigh | temp=70 vdd=4.5 | trim_needed_0c 7, trim_needed_70c 22, trim_vpix_v 5.5, trim_code_0c 7, current_pa_trim_0c 17.649, trim_code_70c 22, current_pa_trim_70c 8.4284, current_pa 17.649, drift_pa 0.027 |  |
| black_trim | ff_hot_rchigh | temp=70 vdd=5.5 | trim_needed_0c 7, trim_needed_70c 22, trim_vpix_v 5.5, trim_code_0c 7, current_pa_trim_0c 20.46, trim_code_70c 22, current_pa_trim_70c 9.4538, current_pa 20.46, drift_pa 0.0244 |  |
| mismatch | ss_hot | mismatch | midgray_na 32.037..33.317(sigma 0.266), uncompensated_na 28.584..36.661(sigma 1.98), open_pre_v 3.0446, vint_v 0.14276..0.14731(sigma 0.000969) |  |
| mismatch | fs_hot | mismatch | midgray_na 28.071..29.186(sigma 0.243), uncompensated_na 24.727..32.595(sigma 1.92), open_pre_v 3.1159, vint_v 0.14345..0.14799(sigma 0.000971) |  |
| mismatch | ff_cold | mismatch | midgray_na 17.133..18.131(sigma 0.212), uncompensated_na 14.131..21.75(sigma 1.86), open_pre_v 3.0518, vint_v 0.38824..0.39237(sigma 0.00091) |  |
| mismatch | sf_cold | mismatch | midgray_na 19.071..20.073(sigma 0.214), uncompensated_na 16..23.771(sigma 1.9), open_pre_v 2.9583, vint_v 0.38517..0.38941(sigma 0.000902) |  |
| mismatch | ff_hot_low | mismatch | midgray_na 15.403..16.17(sigma 0.162), uncompensated_na 13.091..18.705(sigma 1.37), open_pre_v 2.5602, vint_v 0.1256..0.13019(sigma 0.000971) |  |
| mismatch | ss_hot_high | mismatch | midgray_na 36.303..37.527(sigma 0.261), uncompensated_na 32.521..41.233(sigma 2.14), open_pre_v 3.0532, vint_v 0.14346..0.14798(sigma 0.000963) |  |
| mismatch | fs_hot_high | mismatch | midgray_na 31.633..32.809(sigma 0.251), uncompensated_na 27.989..36.466(sigma 2.08), open_pre_v 3.1195, vint_v 0.14419..0.1487(sigma 0.000966) |  |
| mismatch | ss_cold_rclow | mismatch | midgray_na 20..21.051(sigma 0.22), uncompensated_na 16.897..24.452(sigma 1.85), open_pre_v 3.3662, vint_v 0.38892..0.39304(sigma 0.000914) |  |
| mismatch | ff_hot_rchigh | mismatch | midgray_na 28.25..29.373(sigma 0.239), uncompensated_na 25.025..33.396(sigma 2.05), open_pre_v 2.7071, vint_v 0.14212..0.14667(sigma 0.000963) |  |
