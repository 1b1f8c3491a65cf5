# Crossed corners

The locked corners pair slow with cold and fast with hot. The specification allows every process at 0 C and 70 C, VPIX from 4.5 V to 5.5 V and VDDL from 1.62 V to 1.98 V, so we run the short benches once at seven crossings of those ranges. sweeps/crossed.toml includes the project configuration and adds the crossings as corners. CI never runs it, and the locked corners and limits are untouched.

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

The first four keep the supply and res/cap of their process's locked corner. No block is worse with the other choice in a way that the remaining three crossings miss: the level shifter's row sweeps both supplies at every corner anyway, ff_hot_low gives the amplifiers fast devices at the low supply, and the last two swap the passives against the transistors.

## Benches
Each crossing runs codes (trimmed at its own temperature), levelshift, settle, buffer_loop, follower_loop, black (trimmed at its own temperature, run at 70 C) and mismatch (30 samples, at code 10 with the open-line levels that `make open-line OPEN_CONFIG=sweeps/crossed.toml OPEN_CORNERS=...` found for each crossing). Droop stays out because droop and black already run at 70 C at every locked corner. The black bench finds a crossing's own temperature in the crossings' configuration once the project's has none.

## Results

    make crossed CROSSED_JOBS=5

| crossing | trim_needed | code | code_law % | codes 1 / 5 / 16 (nA) | black at 70 C (pA) | settle (us) | buffer PM (deg) | follower PM (deg) | shifter, worst (ns) | mid-gray mean (nA) | midgray sigma/mean | uncompensated sigma/mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 43 | 31 | 2.11 | 13.32 / 26.34 / 92.58 | 14.4 | 0.827 | 81.6 | 75.8 | 4.38 | 44.6 | 0.0075 | 0.0661 |
| fs_hot | 37 | 31 | 3.10 | 10.68 / 22.74 / 89.52 | 9.5 | 0.842 | 82.9 | 75.7 | 4.23 | 40.6 | 0.0081 | 0.0726 |
| ff_cold | -10 | 0 | 6.56 | 6.68 / 18.60 / 103.30 | 26.2 | 0.663 | 77.1 | 75.4 | 3.38 | 12.4 | 0.0147 | 0.1444 |
| sf_cold | -6 | 0 | 5.14 | 8.11 / 20.77 / 103.22 | 34.8 | 0.685 | 75.8 | 75.6 | 3.62 | 14.3 | 0.0135 | 0.1327 |
| ff_hot_low | 20 | 20 | 4.64 | 8.26 / 18.69 / 82.40 | 11.8 | 0.749 | 71.5 | 74.7 | 3.79 | 25.9 | 0.0095 | 0.0913 |
| ss_cold_rclow | -2 | 0 | 3.41 | 9.09 / 22.12 / 99.10 | 44.4 | 0.718 | 73.9 | 75.5 | 3.89 | 15.7 | 0.0128 | 0.1225 |
| ff_hot_rchigh | 34 | 31 | 4.02 | 10.32 / 22.60 / 94.59 | 11.3 | 0.855 | 85.3 | 75.8 | 3.79 | 41.7 | 0.0080 | 0.0761 |
| limit | | 0 to 31 | at most 6 | 10 / 25 / 100 at tt only | at most 50 | at most 2 | at least 60 | at least 60 | at most 50 | | at most 0.04 | none |

The mid-gray mean is that of the mismatch bench's 30 samples, untrimmed at code 10, so it moves with the offset's temperature slope. No crossing runs the whole column.

## Failures

- The trim window runs out at six of the seven crossings. Process and temperature add at a crossing, and the needed codes span from -10 (ff_cold) to 43 (ss_hot), 54 codes against the window's 32. The trim holds such a code to the end code, so the offset is left up to 98 mV off the table's (ss_hot). The cause and the three attempts to cut it are in the note on the offset against temperature, and the window's place in the note on the trim window. These crossings stay open in signoff/pending.
- code_law misses at ff_cold: 6.56% against 6%. The trim stops at code 0 with the offset 80 mV above the table's, so code 1 sits at 6.7 nA, lower on the curve, where the square law fits worse. It follows from the window and is listed with it.
- In the first pass, on the schematic, the trim's single read fell short far from the middle code (ff_cold picked code 1 and missed the target by 40.6 mV). The trim now reads again at each code it picks (see the note on the trim's second read).

Every other row holds at every crossing, with black at 44.4 pA (ss_cold_rclow) against 50 pA the closest.

## Earlier passes
Before the array was drawn, the same runs on the schematic, with one trim read and the first string, needed codes 46 (ss_hot), 38 (fs_hot), 1 (ff_cold), 5 (sf_cold), 23 (ff_hot_low), 8 (ss_cold_rclow) and 35 (ff_hot_rchigh). With the second read and the window moved up by seven codes, the schematic needed 43, 36, -9, -5, 20, -2 and 33, and code_law at ff_cold read 6.43%. The mismatch bench then still drove its open line at a fixed PRE of 3.0 V and ran at the middle code, and read 0.0080 to 0.0162 for midgray sigma/mean. The res and cap corner alone moves the ss trim by 11 codes (ss_cold 9 against ss_cold_rclow -2), which we have not split further.

## All figures
Copied from build/crossed/table.md after the final run.

| bench | corner | at | figures | rows missed |
|---|---|---|---|---|
| codes | ss_hot | - | trim_needed 43, trim_code 31, offset_shift_mv 97.87, law_error_pct 2.108, first_na 13.319, mid_na 26.345, last_na 92.575 |  |
| codes | fs_hot | - | trim_needed 37, trim_code 31, offset_shift_mv 42.819, law_error_pct 3.1003, first_na 10.676, mid_na 22.744, last_na 89.524 |  |
| codes | ff_cold | - | trim_needed -10, trim_code 0, offset_shift_mv 79.966, law_error_pct 6.5637, first_na 6.6806, mid_na 18.599, last_na 103.3 | code_law 6.5637 % (at most 6) at ff_cold |
| codes | sf_cold | - | trim_needed -6, trim_code 0, offset_shift_mv 48.091, law_error_pct 5.1418, first_na 8.1091, mid_na 20.765, last_na 103.22 |  |
| codes | ff_hot_low | - | trim_needed 20, trim_code 20, offset_shift_mv 0.607, law_error_pct 4.6389, first_na 8.2626, mid_na 18.69, last_na 82.401 |  |
| codes | ss_cold_rclow | - | trim_needed -2, trim_code 0, offset_shift_mv 18.394, law_error_pct 3.4106, first_na 9.0934, mid_na 22.117, last_na 99.104 |  |
| codes | ff_hot_rchigh | - | trim_needed 34, trim_code 31, offset_shift_mv 20.178, law_error_pct 4.0166, first_na 10.317, mid_na 22.601, last_na 94.588 |  |
| levelshift | ss_hot | vdd=4.5 vlogic=1.62 | t_in_rise 5.1406e-08, t_out_rise 5.5786e-08, t_in_fall 5.5162e-07, t_out_fall 5.5581e-07, i_high -7.6532e-11, i_low -4.8748e-11, rise_ns 4.3798, fall_ns 4.1898, delay_ns 4.3798, static_na 0.076533 |  |
| levelshift | ss_hot | vdd=4.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.5283e-08, t_in_fall 5.5141e-07, t_out_fall 5.5534e-07, i_high -7.9265e-11, i_low -4.6864e-11, rise_ns 4.0743, fall_ns 3.9275, delay_ns 4.0743, static_na 0.079265 |  |
| levelshift | ss_hot | vdd=5.5 vlogic=1.62 | t_in_rise 5.1407e-08, t_out_rise 5.543e-08, t_in_fall 5.5162e-07, t_out_fall 5.5577e-07, i_high -1.0974e-10, i_low -9.4765e-11, rise_ns 4.0237, fall_ns 4.1516, delay_ns 4.1516, static_na 0.10974 |  |
| levelshift | ss_hot | vdd=5.5 vlogic=1.98 | t_in_rise 5.1209e-08, t_out_rise 5.4834e-08, t_in_fall 5.5141e-07, t_out_fall 5.5506e-07, i_high -1.148e-10, i_low -9.4749e-11, rise_ns 3.6254, fall_ns 3.6472, delay_ns 3.6472, static_na 0.1148 |  |
| levelshift | fs_hot | vdd=4.5 vlogic=1.62 | t_in_rise 5.1415e-08, t_out_rise 5.5535e-08, t_in_fall 5.5138e-07, t_out_fall 5.5561e-07, i_high -4.3111e-11, i_low -4.1575e-11, rise_ns 4.1205, fall_ns 4.2232, delay_ns 4.2232, static_na 0.043111 |  |
| levelshift | fs_hot | vdd=4.5 vlogic=1.98 | t_in_rise 5.1238e-08, t_out_rise 5.5023e-08, t_in_fall 5.5125e-07, t_out_fall 5.5513e-07, i_high -4.9268e-11, i_low -4.1587e-11, rise_ns 3.7841, fall_ns 3.8818, delay_ns 3.8818, static_na 0.049268 |  |
| levelshift | fs_hot | vdd=5.5 vlogic=1.62 | t_in_rise 5.1415e-08, t_out_rise 5.5259e-08, t_in_fall 5.5138e-07, t_out_fall 5.5562e-07, i_high -6.6e-11, i_low -9.4587e-11, rise_ns 3.8441, fall_ns 4.2326, delay_ns 4.2326, static_na 0.094588 |  |
| levelshift | fs_hot | vdd=5.5 vlogic=1.98 | t_in_rise 5.1239e-08, t_out_rise 5.4664e-08, t_in_fall 5.5125e-07, t_out_fall 5.5487e-07, i_high -7.1457e-11, i_low -9.7039e-11, rise_ns 3.4256, fall_ns 3.6175, delay_ns 3.6175, static_na 0.097039 |  |
| levelshift | ff_cold | vdd=4.5 vlogic=1.62 | t_in_rise 5.122e-08, t_out_rise 5.4596e-08, t_in_fall 5.5148e-07, t_out_fall 5.5469e-07, i_high -2.0154e-11, i_low -2.0006e-11, rise_ns 3.3761, fall_ns 3.2094, delay_ns 3.3761, static_na 0.020154 |  |
| levelshift | ff_cold | vdd=4.5 vlogic=1.98 | t_in_rise 5.1071e-08, t_out_rise 5.4275e-08, t_in_fall 5.5132e-07, t_out_fall 5.5441e-07, i_high -2.0153e-11, i_low -1.8033e-11, rise_ns 3.2033, fall_ns 3.0873, delay_ns 3.2033, static_na 0.020153 |  |
| levelshift | ff_cold | vdd=5.5 vlogic=1.62 | t_in_rise 5.122e-08, t_out_rise 5.4318e-08, t_in_fall 5.5148e-07, t_out_fall 5.5463e-07, i_high -2.7818e-11, i_low -7.0724e-11, rise_ns 3.0986, fall_ns 3.1435, delay_ns 3.1435, static_na 0.070724 |  |
| levelshift | ff_cold | vdd=5.5 vlogic=1.98 | t_in_rise 5.1071e-08, t_out_rise 5.3957e-08, t_in_fall 5.5132e-07, t_out_fall 5.5422e-07, i_high -2.7818e-11, i_low -7.2541e-11, rise_ns 2.886, fall_ns 2.9027, delay_ns 2.9027, static_na 0.072541 |  |
| levelshift | sf_cold | vdd=4.5 vlogic=1.62 | t_in_rise 5.12e-08, t_out_rise 5.4819e-08, t_in_fall 5.5173e-07, t_out_fall 5.5501e-07, i_high -3.2116e-11, i_low -2.3495e-11, rise_ns 3.6199, fall_ns 3.2832, delay_ns 3.6199, static_na 0.032116 |  |
| levelshift | sf_cold | vdd=4.5 vlogic=1.98 | t_in_rise 5.1029e-08, t_out_rise 5.4505e-08, t_in_fall 5.515e-07, t_out_fall 5.5463e-07, i_high -3.2116e-11, i_low -2.3759e-11, rise_ns 3.476, fall_ns 3.1292, delay_ns 3.476, static_na 0.032116 |  |
| levelshift | sf_cold | vdd=5.5 vlogic=1.62 | t_in_rise 5.12e-08, t_out_rise 5.4464e-08, t_in_fall 5.5173e-07, t_out_fall 5.5491e-07, i_high -4.5781e-11, i_low -7.149e-11, rise_ns 3.2648, fall_ns 3.1828, delay_ns 3.2648, static_na 0.07149 |  |
| levelshift | sf_cold | vdd=5.5 vlogic=1.98 | t_in_rise 5.1029e-08, t_out_rise 5.4109e-08, t_in_fall 5.515e-07, t_out_fall 5.5443e-07, i_high -4.5781e-11, i_low -6.8919e-11, rise_ns 3.0798, fall_ns 2.935, delay_ns 3.0798, static_na 0.068919 |  |
| levelshift | ff_hot_low | vdd=4.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.4985e-08, t_in_fall 5.5139e-07, t_out_fall 5.5504e-07, i_high -4.6641e-10, i_low -2.4247e-10, rise_ns 3.7865, fall_ns 3.6509, delay_ns 3.7865, static_na 0.46641 |  |
| levelshift | ff_hot_low | vdd=4.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4711e-08, t_in_fall 5.513e-07, t_out_fall 5.5482e-07, i_high -4.6647e-10, i_low -2.424e-10, rise_ns 3.6294, fall_ns 3.519, delay_ns 3.6294, static_na 0.46647 |  |
| levelshift | ff_hot_low | vdd=5.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.464e-08, t_in_fall 5.5139e-07, t_out_fall 5.5491e-07, i_high -6.9336e-10, i_low -4.0942e-10, rise_ns 3.442, fall_ns 3.5248, delay_ns 3.5248, static_na 0.69336 |  |
| levelshift | ff_hot_low | vdd=5.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4334e-08, t_in_fall 5.513e-07, t_out_fall 5.5459e-07, i_high -6.9345e-10, i_low -4.0819e-10, rise_ns 3.252, fall_ns 3.2873, delay_ns 3.2873, static_na 0.69345 |  |
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5349e-08, t_in_fall 5.5176e-07, t_out_fall 5.5548e-07, i_high -1.2108e-11, i_low -1.5294e-11, rise_ns 3.8928, fall_ns 3.7243, delay_ns 3.8928, static_na 0.015294 |  |
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4801e-08, t_in_fall 5.5149e-07, t_out_fall 5.5491e-07, i_high -1.4152e-11, i_low -1.5524e-11, rise_ns 3.5855, fall_ns 3.4132, delay_ns 3.5855, static_na 0.015524 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5083e-08, t_in_fall 5.5176e-07, t_out_fall 5.5557e-07, i_high -1.2316e-11, i_low -4.6173e-11, rise_ns 3.6269, fall_ns 3.8054, delay_ns 3.8054, static_na 0.046173 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4428e-08, t_in_fall 5.5149e-07, t_out_fall 5.5468e-07, i_high -1.8753e-11, i_low -4.7175e-11, rise_ns 3.2125, fall_ns 3.1904, delay_ns 3.2125, static_na 0.047175 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.4985e-08, t_in_fall 5.5139e-07, t_out_fall 5.5504e-07, i_high -4.6641e-10, i_low -2.4247e-10, rise_ns 3.7865, fall_ns 3.6509, delay_ns 3.7865, static_na 0.46641 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4711e-08, t_in_fall 5.513e-07, t_out_fall 5.5482e-07, i_high -4.6647e-10, i_low -2.424e-10, rise_ns 3.6294, fall_ns 3.519, delay_ns 3.6294, static_na 0.46647 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.464e-08, t_in_fall 5.5139e-07, t_out_fall 5.5491e-07, i_high -6.9336e-10, i_low -4.0942e-10, rise_ns 3.442, fall_ns 3.5248, delay_ns 3.5248, static_na 0.69336 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4334e-08, t_in_fall 5.513e-07, t_out_fall 5.5459e-07, i_high -6.9345e-10, i_low -4.0819e-10, rise_ns 3.252, fall_ns 3.2873, delay_ns 3.2873, static_na 0.69345 |  |
| settle | ss_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50006, high_early 2.3, low_early 0.50006, high_exit 2.8355e-06, low_exit 6.8572e-06, rise_time 8.2532e-07, fall_time 8.2712e-07, time_us 0.82712 |  |
| settle | fs_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50008, high_early 2.3, low_early 0.50008, high_exit 2.8486e-06, low_exit 6.8725e-06, rise_time 8.3843e-07, fall_time 8.4244e-07, time_us 0.84244 |  |
| settle | ff_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.673e-06, low_exit 6.5881e-06, rise_time 6.6281e-07, fall_time 5.5812e-07, time_us 0.66281 |  |
| settle | sf_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50001, high_early 2.3, low_early 0.50001, high_exit 2.6952e-06, low_exit 6.6264e-06, rise_time 6.85e-07, fall_time 5.9642e-07, time_us 0.685 |  |
| settle | ff_hot_low | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.7593e-06, low_exit 6.7019e-06, rise_time 7.4914e-07, fall_time 6.7185e-07, time_us 0.74914 |  |
| settle | ss_cold_rclow | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50004, high_early 2.3, low_early 0.50004, high_exit 2.7278e-06, low_exit 6.6674e-06, rise_time 7.1759e-07, fall_time 6.3736e-07, time_us 0.71759 |  |
| settle | ff_hot_rchigh | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50003, high_early 2.3, low_early 0.50003, high_exit 2.8656e-06, low_exit 6.8724e-06, rise_time 8.5546e-07, fall_time 8.4241e-07, time_us 0.85546 |  |
| buffer_loop | ss_hot | - | unity_hz 2.6613e+06..2.6987e+06, last_hz 2.6613e+06..2.6987e+06, crossover_phase -98.406..-98.129, last_phase -98.406..-98.129, unity_mhz 2.6737, phase_margin_deg 81.594 |  |
| buffer_loop | fs_hot | - | unity_hz 2.7417e+06..2.7805e+06, last_hz 2.7417e+06..2.7805e+06, crossover_phase -97.114..-96.81, last_phase -97.114..-96.81, unity_mhz 2.747, phase_margin_deg 82.886 |  |
| buffer_loop | ff_cold | - | unity_hz 3.9731e+06..4.0227e+06, last_hz 3.9731e+06..4.0227e+06, crossover_phase -102.92..-102.78, last_phase -102.92..-102.78, unity_mhz 3.9731, phase_margin_deg 77.077 |  |
| buffer_loop | sf_cold | - | unity_hz 3.8549e+06..3.9008e+06, last_hz 3.8549e+06..3.9008e+06, crossover_phase -104.16..-104.03, last_phase -104.16..-104.03, unity_mhz 3.8549, phase_margin_deg 75.836 |  |
| buffer_loop | ff_hot_low | - | unity_hz 3.1935e+06..3.2333e+06, last_hz 3.1935e+06..3.2333e+06, crossover_phase -108.48..-108.31, last_phase -108.48..-108.31, unity_mhz 3.2032, phase_margin_deg 71.519 |  |
| buffer_loop | ss_cold_rclow | - | unity_hz 3.6966e+06..3.7473e+06, last_hz 3.6966e+06..3.7473e+06, crossover_phase -106.06..-105.89, last_phase -106.06..-105.89, unity_mhz 3.7353, phase_margin_deg 73.941 |  |
| buffer_loop | ff_hot_rchigh | - | unity_hz 2.9097e+06..2.9478e+06, last_hz 2.9097e+06..2.9478e+06, crossover_phase -94.707..-94.552, last_phase -94.707..-94.552, unity_mhz 2.9097, phase_margin_deg 85.293 |  |
| follower_loop | ss_hot | - | unity 4.926e+06..5.6037e+06, phase_at_unity -104.2..-102.69, phase_margin_deg 75.801, unity_gain_mhz 5.6037, loop_gain_db 50.417 |  |
| follower_loop | fs_hot | - | unity 5.0228e+06..5.7189e+06, phase_at_unity -104.28..-102.77, phase_margin_deg 75.72, unity_gain_mhz 5.7189, loop_gain_db 50.097 |  |
| follower_loop | ff_cold | - | unity 5.9865e+06..6.614e+06, phase_at_unity -104.63..-103.64, phase_margin_deg 75.368, unity_gain_mhz 6.614, loop_gain_db 51.282 |  |
| follower_loop | sf_cold | - | unity 5.8211e+06..6.4326e+06, phase_at_unity -104.39..-103.44, phase_margin_deg 75.607, unity_gain_mhz 6.4326, loop_gain_db 51.482 |  |
| follower_loop | ff_hot_low | - | unity 5.1724e+06..5.7057e+06, phase_at_unity -105.27..-104.16, phase_margin_deg 74.734, unity_gain_mhz 5.7057, loop_gain_db 50.242 |  |
| follower_loop | ss_cold_rclow | - | unity 5.7386e+06..6.3359e+06, phase_at_unity -104.54..-103.51, phase_margin_deg 75.458, unity_gain_mhz 6.3359, loop_gain_db 51.411 |  |
| follower_loop | ff_hot_rchigh | - | unity 5.1307e+06..5.8397e+06, phase_at_unity -104.23..-102.84, phase_margin_deg 75.771, unity_gain_mhz 5.8397, loop_gain_db 50.19 |  |
| black | ss_hot | temp=70 | trim_needed 43, trim_code 31, current_pa 14.407, drift_pa 0.0191 |  |
| black | fs_hot | temp=70 | trim_needed 37, trim_code 31, current_pa 9.5158, drift_pa 0.0364 |  |
| black | ff_cold | temp=70 | trim_needed -10, trim_code 0, current_pa 26.218, drift_pa 0.0027 |  |
| black | sf_cold | temp=70 | trim_needed -6, trim_code 0, current_pa 34.849, drift_pa 0.001 |  |
| black | ff_hot_low | temp=70 | trim_needed 20, trim_code 20, current_pa 11.814, drift_pa 0.0041 |  |
| black | ss_cold_rclow | temp=70 | trim_needed -2, trim_code 0, current_pa 44.357, drift_pa 0.002 |  |
| black | ff_hot_rchigh | temp=70 | trim_needed 34, trim_code 31, current_pa 11.307, drift_pa 0.0069 |  |
| mismatch | ss_hot | mismatch | midgray_na 44.121..45.595(sigma 0.334), uncompensated_na 38.393..49.605(sigma 2.92), open_pre_v 3.1816 |  |
| mismatch | fs_hot | mismatch | midgray_na 40.068..41.584(sigma 0.328), uncompensated_na 34.453..45.638(sigma 2.92), open_pre_v 3.2531 |  |
| mismatch | ff_cold | mismatch | midgray_na 12.127..12.925(sigma 0.182), uncompensated_na 8.9481..15.701(sigma 1.77), open_pre_v 2.8146 |  |
| mismatch | sf_cold | mismatch | midgray_na 14.037..14.87(sigma 0.194), uncompensated_na 10.608..17.786(sigma 1.88), open_pre_v 2.7248 |  |
| mismatch | ff_hot_low | mismatch | midgray_na 25.583..26.645(sigma 0.246), uncompensated_na 21.266..30.293(sigma 2.36), open_pre_v 2.7251 |  |
| mismatch | ss_cold_rclow | mismatch | midgray_na 15.445..16.313(sigma 0.2), uncompensated_na 11.834..19.064(sigma 1.89), open_pre_v 3.1308 |  |
| mismatch | ff_hot_rchigh | mismatch | midgray_na 41.258..42.692(sigma 0.336), uncompensated_na 35.249..47.351(sigma 3.15), open_pre_v 2.8447 |  |
