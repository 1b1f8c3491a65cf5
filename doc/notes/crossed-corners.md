# Crossed corners

The locked corners pair slow with cold and fast with hot. The specification allows every process at 0 C and 70 C, VPIX from 4.5 V to 5.5 V and VDDL from 1.62 V to 1.98 V, so we run the short benches once at seven crossings of those ranges. sweeps/crossed.toml includes the project configuration and adds the crossings as corners. CI never runs it, and the locked corners and limits are untouched.

`make crossed` runs each bench at each crossing on its own, three at a time, each in its own run folder, and collects every figure into build/crossed/table.md with the logs in build/crossed/logs/. One run is

    signoff sim sweeps/crossed.toml BENCH --corner CROSSING -j 1 --out build/crossed/runs/BENCH/CROSSING

Every figure here is from the schematic. No layout is drawn yet.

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
Each crossing runs codes (trimmed at its own temperature), levelshift, settle, buffer_loop, follower_loop, black (trimmed at its own temperature, run at 70 C) and mismatch (30 samples). Droop stays out because droop and black already run at 70 C at every locked corner. The mismatch runs came last and used the mismatch bench as last changed in the commit "Pending list, results, droop gmin at 1e-16 S, faster mismatch and trim benches" (blob 5262fc8), with its uncompensated line at PRE 3.0 V and data 0.82 V. The black bench finds a crossing's own temperature in the crossings' configuration once the project's has none.

## Results
The figures below are from the final string (window moved up by seven codes) and the trim with its second read. The level shifter ran on the previous string, which it does not contain.

| crossing | trim_needed | code | code_law % | codes 1 / 5 / 16 (nA) | black at 70 C (pA) | settle (us) | buffer PM (deg) | follower PM (deg) | shifter, worst (ns) | midgray sigma/mean | uncompensated sigma/mean |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 43 | 31 | 2.2781 | 12.544 / 24.75 / 87.326 | 12.453 | 0.83568 | 81.919 | 75.479 | 4.3798 | 0.0080 | 0.1063 |
| fs_hot | 36 | 31 | 3.3208 | 9.9701 / 21.212 / 84.115 | 8.1414 | 0.8525 | 83.21 | 75.388 | 4.2326 | 0.0088 | 0.1338 |
| ff_cold | -9 | 0 | 6.4264 | 6.6745 / 18.32 / 100.26 | 23.751 | 0.63975 | 77.493 | 75.063 | 3.3761 | 0.0162 | 0.1142 |
| sf_cold | -5 | 0 | 4.9736 | 8.0932 / 20.484 / 100.31 | 31.82 | 0.67575 | 76.251 | 75.268 | 3.6199 | 0.0150 | 0.0889 |
| ff_hot_low | 20 | 20 | 4.8465 | 7.8343 / 17.672 / 78.337 | 11.153 | 0.74506 | 71.928 | 74.49 | 3.7865 | 0.0101 | 0.0701 |
| ss_cold_rclow | -2 | 0 | 3.5475 | 9.006 / 21.586 / 96.031 | 40.105 | 0.7125 | 74.341 | 75.139 | 3.8928 | 0.0142 | 0.1970 |
| ff_hot_rchigh | 33 | 31 | 4.1689 | 9.6619 / 21.15 / 88.974 | 10.732 | 0.86846 | 85.625 | 75.435 | 3.7865 | 0.0086 | 0.0713 |
| limit | | 0 to 31 | at most 6 | 10 / 25 / 100 at tt only | at most 50 | at most 2 | at least 60 | at least 60 | at most 50 | at most 0.04 | none |

Every other figure that the benches printed is in the table at the end.

## Failures

- The trim window runs out at six of the seven crossings. Process and temperature add at a crossing, and the needed codes span from -9 (ff_cold) to 43 (ss_hot), 52 codes against the window's 32. The trim holds such a code to the end code, so the offset is left up to 93 mV off the table's. The cause and the attempts to cut it are in the offset against temperature note, and the window's placement in the trim window note. These crossings stay open.
- code_law misses at ff_cold: 6.43% against 6%. The trim stops at code 0 with the offset 72 mV above the table's, so code 1 sits at 6.7 nA, lower on the curve, where the square law fits worse. It follows from the window above and is listed with it.
- In the first pass, the trim's single read fell short far from the middle code (ff_cold picked code 1 and missed the target by 40.6 mV). The trim now reads again at each code it picks (see the note on the trim's second read).

The first pass, with one read and the previous string, needed codes 46 (ss_hot), 38 (fs_hot), 1 (ff_cold), 5 (sf_cold), 23 (ff_hot_low), 8 (ss_cold_rclow) and 35 (ff_hot_rchigh). The res and cap corner alone moves the ss trim by 11 codes (ss_cold 9 against ss_cold_rclow -2), which we have not split further.

The mismatch crossings first ran while the string changed under them (ss_hot and fs_hot on the previous string, the rest on a string eight codes up). Those read 0.0076 to 0.0163 for midgray sigma/mean, within 0.001 of the final runs above, and were replaced.

## All figures
Copied from build/crossed/table.md after the final runs. The levelshift figures come from the first pass.

| bench | corner | at | figures | rows missed |
|---|---|---|---|---|
| codes | ss_hot | - | trim_needed 43, trim_code 31, offset_shift_mv 93.137, law_error_pct 2.2781, first_na 12.544, mid_na 24.75, last_na 87.326 |  |
| codes | fs_hot | - | trim_needed 36, trim_code 31, offset_shift_mv 39.417, law_error_pct 3.3208, first_na 9.9701, mid_na 21.212, last_na 84.115 |  |
| codes | ff_cold | - | trim_needed -9, trim_code 0, offset_shift_mv 72.283, law_error_pct 6.4264, first_na 6.6745, mid_na 18.32, last_na 100.26 | code_law 6.4264 % (at most 6) at ff_cold |
| codes | sf_cold | - | trim_needed -5, trim_code 0, offset_shift_mv 41.406, law_error_pct 4.9736, first_na 8.0932, mid_na 20.484, last_na 100.31 |  |
| codes | ff_hot_low | - | trim_needed 20, trim_code 20, offset_shift_mv 0.016, law_error_pct 4.8465, first_na 7.8343, mid_na 17.672, last_na 78.337 |  |
| codes | ss_cold_rclow | - | trim_needed -2, trim_code 0, offset_shift_mv 13.267, law_error_pct 3.5475, first_na 9.006, mid_na 21.586, last_na 96.031 |  |
| codes | ff_hot_rchigh | - | trim_needed 33, trim_code 31, offset_shift_mv 18.286, law_error_pct 4.1689, first_na 9.6619, mid_na 21.15, last_na 88.974 |  |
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
| settle | ss_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50006, high_early 2.3, low_early 0.50006, high_exit 2.8459e-06, low_exit 6.8631e-06, rise_time 8.3568e-07, fall_time 8.3304e-07, time_us 0.83568 |  |
| settle | fs_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50008, high_early 2.3, low_early 0.50008, high_exit 2.8627e-06, low_exit 6.8771e-06, rise_time 8.525e-07, fall_time 8.471e-07, time_us 0.8525 |  |
| settle | ff_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.6499e-06, low_exit 6.5711e-06, rise_time 6.3975e-07, fall_time 5.411e-07, time_us 0.63975 |  |
| settle | sf_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50001, high_early 2.3, low_early 0.50001, high_exit 2.6859e-06, low_exit 6.6161e-06, rise_time 6.7575e-07, fall_time 5.8607e-07, time_us 0.67575 |  |
| settle | ff_hot_low | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.7552e-06, low_exit 6.6986e-06, rise_time 7.4505e-07, fall_time 6.6855e-07, time_us 0.74506 |  |
| settle | ss_cold_rclow | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50004, high_early 2.3, low_early 0.50004, high_exit 2.7227e-06, low_exit 6.6626e-06, rise_time 7.125e-07, fall_time 6.3254e-07, time_us 0.7125 |  |
| settle | ff_hot_rchigh | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50003, high_early 2.3, low_early 0.50003, high_exit 2.8786e-06, low_exit 6.8759e-06, rise_time 8.6846e-07, fall_time 8.4582e-07, time_us 0.86846 |  |
| buffer_loop | ss_hot | - | unity_hz 2.6772e+06..2.7149e+06, last_hz 2.6772e+06..2.7149e+06, crossover_phase -98.081..-97.799, last_phase -98.081..-97.799, unity_mhz 2.6895, phase_margin_deg 81.919 |  |
| buffer_loop | fs_hot | - | unity_hz 2.7588e+06..2.7984e+06, last_hz 2.7588e+06..2.7984e+06, crossover_phase -96.79..-96.482, last_phase -96.79..-96.482, unity_mhz 2.7641, phase_margin_deg 83.21 |  |
| buffer_loop | ff_cold | - | unity_hz 4.0002e+06..4.0505e+06, last_hz 4.0002e+06..4.0505e+06, crossover_phase -102.51..-102.37, last_phase -102.51..-102.37, unity_mhz 4.0002, phase_margin_deg 77.493 |  |
| buffer_loop | sf_cold | - | unity_hz 3.8799e+06..3.926e+06, last_hz 3.8799e+06..3.926e+06, crossover_phase -103.75..-103.62, last_phase -103.75..-103.62, unity_mhz 3.8799, phase_margin_deg 76.251 |  |
| buffer_loop | ff_hot_low | - | unity_hz 3.2128e+06..3.2528e+06, last_hz 3.2128e+06..3.2528e+06, crossover_phase -108.07..-107.9, last_phase -108.07..-107.9, unity_mhz 3.2223, phase_margin_deg 71.928 |  |
| buffer_loop | ss_cold_rclow | - | unity_hz 3.7191e+06..3.7701e+06, last_hz 3.7191e+06..3.7701e+06, crossover_phase -105.66..-105.48, last_phase -105.66..-105.48, unity_mhz 3.7578, phase_margin_deg 74.341 |  |
| buffer_loop | ff_hot_rchigh | - | unity_hz 2.9301e+06..2.9684e+06, last_hz 2.9301e+06..2.9684e+06, crossover_phase -94.375..-94.221, last_phase -94.375..-94.221, unity_mhz 2.9301, phase_margin_deg 85.625 |  |
| follower_loop | ss_hot | - | unity 4.9548e+06..5.6311e+06, phase_at_unity -104.52..-102.98, phase_margin_deg 75.479, unity_gain_mhz 5.6311, loop_gain_db 50.533 |  |
| follower_loop | fs_hot | - | unity 5.059e+06..5.753e+06, phase_at_unity -104.61..-103.06, phase_margin_deg 75.388, unity_gain_mhz 5.753, loop_gain_db 50.206 |  |
| follower_loop | ff_cold | - | unity 6.0413e+06..6.6652e+06, phase_at_unity -104.94..-103.9, phase_margin_deg 75.063, unity_gain_mhz 6.6652, loop_gain_db 51.378 |  |
| follower_loop | sf_cold | - | unity 5.8665e+06..6.4791e+06, phase_at_unity -104.73..-103.74, phase_margin_deg 75.268, unity_gain_mhz 6.4791, loop_gain_db 51.584 |  |
| follower_loop | ff_hot_low | - | unity 5.2205e+06..5.758e+06, phase_at_unity -105.51..-104.34, phase_margin_deg 74.49, unity_gain_mhz 5.758, loop_gain_db 50.35 |  |
| follower_loop | ss_cold_rclow | - | unity 5.786e+06..6.385e+06, phase_at_unity -104.86..-103.78, phase_margin_deg 75.139, unity_gain_mhz 6.385, loop_gain_db 51.511 |  |
| follower_loop | ff_hot_rchigh | - | unity 5.1657e+06..5.8725e+06, phase_at_unity -104.56..-103.14, phase_margin_deg 75.435, unity_gain_mhz 5.8725, loop_gain_db 50.3 |  |
| black | ss_hot | temp=70 | trim_needed 43, trim_code 31, current_pa 12.453, drift_pa 0.0146 |  |
| black | fs_hot | temp=70 | trim_needed 36, trim_code 31, current_pa 8.1414, drift_pa 0.0285 |  |
| black | ff_cold | temp=70 | trim_needed -9, trim_code 0, current_pa 23.751, drift_pa 0.0028 |  |
| black | sf_cold | temp=70 | trim_needed -5, trim_code 0, current_pa 31.82, drift_pa 0.0019 |  |
| black | ff_hot_low | temp=70 | trim_needed 20, trim_code 20, current_pa 11.153, drift_pa 0.0016 |  |
| black | ss_cold_rclow | temp=70 | trim_needed -2, trim_code 0, current_pa 40.105, drift_pa 0.0037 |  |
| black | ff_hot_rchigh | temp=70 | trim_needed 33, trim_code 31, current_pa 10.732, drift_pa 0.0005 |  |
| mismatch | ss_hot | mismatch | compensated 3.679e-08..3.8222e-08(sigma 2.98e-10), open 1.3493e-08..2.0351e-08(sigma 1.84e-09), midgray_na 36.79..38.222(sigma 0.298), uncompensated_na 13.493..20.351(sigma 1.84) |  |
| mismatch | fs_hot | mismatch | compensated 3.2807e-08..3.4168e-08(sigma 2.93e-10), open 6.6581e-09..1.117e-08(sigma 1.22e-09), midgray_na 32.807..34.168(sigma 0.293), uncompensated_na 6.6581..11.17(sigma 1.22) |  |
| mismatch | ff_cold | mismatch | compensated 8.8071e-09..9.4631e-09(sigma 1.47e-10), open 2.6901e-08..4.1992e-08(sigma 4.03e-09), midgray_na 8.8071..9.4631(sigma 0.147), uncompensated_na 26.901..41.992(sigma 4.03) |  |
| mismatch | sf_cold | mismatch | compensated 1.045e-08..1.1162e-08(sigma 1.61e-10), open 4.6647e-08..6.5876e-08(sigma 5.11e-09), midgray_na 10.45..11.162(sigma 0.161), uncompensated_na 46.647..65.876(sigma 5.11) |  |
| mismatch | ff_hot_low | mismatch | compensated 2.0297e-08..2.1216e-08(sigma 2.1e-10), open 5.9817e-08..7.8424e-08(sigma 4.93e-09), midgray_na 20.297..21.216(sigma 0.21), uncompensated_na 59.817..78.424(sigma 4.93) |  |
| mismatch | ss_cold_rclow | mismatch | compensated 1.1602e-08..1.2313e-08(sigma 1.69e-10), open 2.555e-09..5.5368e-09(sigma 8.14e-10), midgray_na 11.602..12.313(sigma 0.169), uncompensated_na 2.555..5.5368(sigma 0.814) |  |
| mismatch | ff_hot_rchigh | mismatch | compensated 3.368e-08..3.4972e-08(sigma 2.96e-10), open 5.5775e-08..7.338e-08(sigma 4.69e-09), midgray_na 33.68..34.972(sigma 0.296), uncompensated_na 55.775..73.38(sigma 4.69) |  |
