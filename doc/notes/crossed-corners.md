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
| ss_hot_high | ss | 70 C | 5.5 V | 1.98 V | high |
| fs_hot_high | fs | 70 C | 5.5 V | 1.98 V | high |

The first four keep the supply and res/cap of their process's locked corner. No block is worse with the other choice in a way that the remaining three crossings miss: the level shifter's row sweeps both supplies at every corner anyway, ff_hot_low gives the amplifiers fast devices at the low supply, and ss_cold_rclow and ff_hot_rchigh swap the passives against the transistors. ss_hot_high and fs_hot_high were added later for black, which is highest at the slow and leaky processes with VPIX at 5.5 V, and have not been run yet. The figures below are of the first seven.

## Benches
Each crossing runs codes (trimmed at its own temperature), levelshift, settle, buffer_loop, follower_loop, black (trimmed at its own temperature, run at 70 C), black_trim (trimmed at 0 C and at 70 C at the crossing's own VPIX, run at 70 C and VPIX 4.5 and 5.5 V, not run yet) and mismatch (30 samples, at code 10 with the open-line levels that `make open-line OPEN_CONFIG=sweeps/crossed.toml OPEN_CORNERS=...` found for each crossing). Droop stays out because droop and black already run at 70 C at every locked corner. The black bench finds a crossing's own temperature in the crossings' configuration once the project's has none.

## Results

    make crossed CROSSED_JOBS=5

The figures are those of the final design, MRS at 1 um included.

| crossing | trim_needed | code | code_law % | codes 1 / 5 / 16 (nA) | black at 70 C (pA) | settle (us) | buffer PM (deg) | follower PM (deg) | shifter, worst (ns) | mid-gray mean (nA) | midgray sigma/mean | uncompensated sigma/mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 44 | 31 | 2.10 | 13.37 / 26.42 / 92.72 | 14.3 | 0.827 | 81.6 | 75.8 | 5.15 | 44.7 | 0.0074 | 0.0659 |
| fs_hot | 37 | 31 | 3.08 | 10.72 / 22.81 / 89.66 | 9.5 | 0.842 | 82.9 | 75.7 | 5.33 | 40.7 | 0.0081 | 0.0726 |
| ff_cold | -10 | 0 | 6.55 | 6.70 / 18.63 / 103.39 | 25.2 | 0.663 | 77.1 | 75.4 | 3.64 | 12.4 | 0.0147 | 0.1444 |
| sf_cold | -6 | 0 | 5.13 | 8.13 / 20.80 / 103.32 | 32.5 | 0.685 | 75.8 | 75.6 | 3.86 | 14.4 | 0.0135 | 0.1326 |
| ff_hot_low | 20 | 20 | 4.62 | 8.29 / 18.74 / 82.52 | 8.9 | 0.749 | 71.5 | 74.7 | 4.08 | 26.0 | 0.0095 | 0.0912 |
| ss_cold_rclow | -2 | 0 | 3.40 | 9.11 / 22.15 / 99.17 | 44.6 | 0.718 | 73.9 | 75.5 | 4.50 | 15.7 | 0.0127 | 0.1223 |
| ff_hot_rchigh | 34 | 31 | 4.01 | 10.36 / 22.68 / 94.76 | 8.2 | 0.855 | 85.3 | 75.8 | 4.22 | 41.8 | 0.0080 | 0.0760 |
| limit | | 0 to 31 | at most 6 | 10 / 25 / 100 at tt only | at most 50 | at most 2 | at least 60 | at least 60 | at most 50 | | at most 0.04 | none |

The mid-gray mean is that of the mismatch bench's 30 samples, untrimmed at code 10, so it moves with the offset's temperature slope. No crossing runs the whole column.

## Failures

- The trim window runs out at six of the seven crossings. Process and temperature add at a crossing, and the needed codes span from -10 (ff_cold) to 44 (ss_hot), 55 codes against the window's 32. The trim holds such a code to the end code, so the offset is left up to 99 mV off the table's (ss_hot). The cause and the three attempts to cut it are in the note on the offset against temperature, and the window's place in the note on the trim window. These crossings stay open in signoff/pending.
- code_law misses at ff_cold: 6.55% against 6%. The trim stops at code 0 with the offset 80 mV above the table's, so code 1 sits at 6.7 nA, lower on the curve, where the square law fits worse. It follows from the window and is listed with it.
- In the first pass, on the schematic, the trim's single read fell short far from the middle code (ff_cold picked code 1 and missed the target by 40.6 mV). The trim now reads again at each code it picks (see the note on the trim's second read).

Every other row holds at every crossing, with black at 44.6 pA (ss_cold_rclow) against 50 pA the closest.

## Earlier passes
Before the array was drawn, the same runs on the schematic, with one trim read and the first string, needed codes 46 (ss_hot), 38 (fs_hot), 1 (ff_cold), 5 (sf_cold), 23 (ff_hot_low), 8 (ss_cold_rclow) and 35 (ff_hot_rchigh). With the second read and the window moved up by seven codes, the schematic needed 43, 36, -9, -5, 20, -2 and 33, and code_law at ff_cold read 6.43%. The mismatch bench then still drove its open line at a fixed PRE of 3.0 V and ran at the middle code, and read 0.0080 to 0.0162 for midgray sigma/mean. The res and cap corner alone moves the ss trim by 11 codes (ss_cold 9 against ss_cold_rclow -2), which we have not split further.

## All figures
Copied from build/crossed/table.md after the final run.

| bench | corner | at | figures | rows missed |
|---|---|---|---|---|
| codes | ss_hot | - | trim_needed 44, trim_code 31, offset_shift_mv 98.666, law_error_pct 2.0991, first_na 13.373, mid_na 26.424, last_na 92.722 |  |
| codes | fs_hot | - | trim_needed 37, trim_code 31, offset_shift_mv 43.436, law_error_pct 3.0774, first_na 10.717, mid_na 22.814, last_na 89.658 |  |
| codes | ff_cold | - | trim_needed -10, trim_code 0, offset_shift_mv 79.778, law_error_pct 6.5547, first_na 6.695, mid_na 18.629, last_na 103.39 | code_law 6.5547 % (at most 6) at ff_cold |
| codes | sf_cold | - | trim_needed -6, trim_code 0, offset_shift_mv 47.827, law_error_pct 5.1342, first_na 8.1289, mid_na 20.802, last_na 103.32 |  |
| codes | ff_hot_low | - | trim_needed 20, trim_code 20, offset_shift_mv 1.003, law_error_pct 4.6216, first_na 8.2888, mid_na 18.738, last_na 82.517 |  |
| codes | ss_cold_rclow | - | trim_needed -2, trim_code 0, offset_shift_mv 18.086, law_error_pct 3.3991, first_na 9.1136, mid_na 22.153, last_na 99.174 |  |
| codes | ff_hot_rchigh | - | trim_needed 34, trim_code 31, offset_shift_mv 20.849, law_error_pct 4.0052, first_na 10.364, mid_na 22.676, last_na 94.757 |  |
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
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5797e-08, t_in_fall 5.5176e-07, t_out_fall 5.5601e-07, i_high -1.122e-11, i_low -1.5498e-11, rise_ns 4.3414, fall_ns 4.2522, delay_ns 4.3414, static_na 0.015498 |  |
| levelshift | ss_cold_rclow | vdd=4.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4955e-08, t_in_fall 5.5149e-07, t_out_fall 5.552e-07, i_high -1.4153e-11, i_low -1.4634e-11, rise_ns 3.7395, fall_ns 3.7108, delay_ns 3.7395, static_na 0.014634 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.62 | t_in_rise 5.1456e-08, t_out_rise 5.5802e-08, t_in_fall 5.5176e-07, t_out_fall 5.5626e-07, i_high -1.8522e-11, i_low -4.6033e-11, rise_ns 4.3463, fall_ns 4.502, delay_ns 4.502, static_na 0.046033 |  |
| levelshift | ss_cold_rclow | vdd=5.5 vlogic=1.98 | t_in_rise 5.1216e-08, t_out_rise 5.4651e-08, t_in_fall 5.5149e-07, t_out_fall 5.5501e-07, i_high -1.868e-11, i_low -4.5931e-11, rise_ns 3.4353, fall_ns 3.5149, delay_ns 3.5149, static_na 0.045931 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5407e-08, t_in_fall 5.5139e-07, t_out_fall 5.5561e-07, i_high -4.6644e-10, i_low -2.4242e-10, rise_ns 4.2093, fall_ns 4.2223, delay_ns 4.2223, static_na 0.46644 |  |
| levelshift | ff_hot_rchigh | vdd=4.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4913e-08, t_in_fall 5.513e-07, t_out_fall 5.552e-07, i_high -4.6647e-10, i_low -2.4238e-10, rise_ns 3.8318, fall_ns 3.8994, delay_ns 3.8994, static_na 0.46647 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.62 | t_in_rise 5.1198e-08, t_out_rise 5.5254e-08, t_in_fall 5.5139e-07, t_out_fall 5.5558e-07, i_high -6.9332e-10, i_low -4.0869e-10, rise_ns 4.0561, fall_ns 4.1914, delay_ns 4.1914, static_na 0.69332 |  |
| levelshift | ff_hot_rchigh | vdd=5.5 vlogic=1.98 | t_in_rise 5.1082e-08, t_out_rise 5.4616e-08, t_in_fall 5.513e-07, t_out_fall 5.55e-07, i_high -6.9345e-10, i_low -4.0853e-10, rise_ns 3.5346, fall_ns 3.6946, delay_ns 3.6946, static_na 0.69345 |  |
| settle | ss_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50006, high_early 2.3, low_early 0.50006, high_exit 2.8355e-06, low_exit 6.8571e-06, rise_time 8.2533e-07, fall_time 8.271e-07, time_us 0.8271 |  |
| settle | fs_hot | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50008, high_early 2.3, low_early 0.50008, high_exit 2.8486e-06, low_exit 6.8724e-06, rise_time 8.384e-07, fall_time 8.4242e-07, time_us 0.84242 |  |
| settle | ff_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.673e-06, low_exit 6.5882e-06, rise_time 6.628e-07, fall_time 5.5814e-07, time_us 0.6628 |  |
| settle | sf_cold | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50001, high_early 2.3, low_early 0.50001, high_exit 2.6952e-06, low_exit 6.6265e-06, rise_time 6.8506e-07, fall_time 5.9644e-07, time_us 0.68506 |  |
| settle | ff_hot_low | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50002, high_early 2.3, low_early 0.50002, high_exit 2.7594e-06, low_exit 6.7019e-06, rise_time 7.4918e-07, fall_time 6.7186e-07, time_us 0.74918 |  |
| settle | ss_cold_rclow | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50004, high_early 2.3, low_early 0.50004, high_exit 2.7277e-06, low_exit 6.6674e-06, rise_time 7.1755e-07, fall_time 6.3737e-07, time_us 0.71755 |  |
| settle | ff_hot_rchigh | - | rise_mid 2.0102e-06, fall_mid 6.03e-06, high_final 2.3, low_final 0.50003, high_early 2.3, low_early 0.50003, high_exit 2.8656e-06, low_exit 6.8724e-06, rise_time 8.5545e-07, fall_time 8.424e-07, time_us 0.85545 |  |
| buffer_loop | ss_hot | - | unity_hz 2.6612e+06..2.6986e+06, last_hz 2.6612e+06..2.6986e+06, crossover_phase -98.404..-98.128, last_phase -98.404..-98.128, unity_mhz 2.6736, phase_margin_deg 81.596 |  |
| buffer_loop | fs_hot | - | unity_hz 2.7417e+06..2.7805e+06, last_hz 2.7417e+06..2.7805e+06, crossover_phase -97.112..-96.809, last_phase -97.112..-96.809, unity_mhz 2.747, phase_margin_deg 82.888 |  |
| buffer_loop | ff_cold | - | unity_hz 3.9731e+06..4.0227e+06, last_hz 3.9731e+06..4.0227e+06, crossover_phase -102.92..-102.78, last_phase -102.92..-102.78, unity_mhz 3.9731, phase_margin_deg 77.077 |  |
| buffer_loop | sf_cold | - | unity_hz 3.8549e+06..3.9008e+06, last_hz 3.8549e+06..3.9008e+06, crossover_phase -104.16..-104.03, last_phase -104.16..-104.03, unity_mhz 3.8549, phase_margin_deg 75.837 |  |
| buffer_loop | ff_hot_low | - | unity_hz 3.1935e+06..3.2332e+06, last_hz 3.1935e+06..3.2332e+06, crossover_phase -108.48..-108.31, last_phase -108.48..-108.31, unity_mhz 3.2032, phase_margin_deg 71.519 |  |
| buffer_loop | ss_cold_rclow | - | unity_hz 3.6966e+06..3.7473e+06, last_hz 3.6966e+06..3.7473e+06, crossover_phase -106.06..-105.89, last_phase -106.06..-105.89, unity_mhz 3.7353, phase_margin_deg 73.942 |  |
| buffer_loop | ff_hot_rchigh | - | unity_hz 2.9096e+06..2.9477e+06, last_hz 2.9096e+06..2.9477e+06, crossover_phase -94.706..-94.551, last_phase -94.706..-94.551, unity_mhz 2.9096, phase_margin_deg 85.294 |  |
| follower_loop | ss_hot | - | unity 4.926e+06..5.6037e+06, phase_at_unity -104.2..-102.69, phase_margin_deg 75.801, unity_gain_mhz 5.6037, loop_gain_db 50.417 |  |
| follower_loop | fs_hot | - | unity 5.0228e+06..5.7189e+06, phase_at_unity -104.28..-102.77, phase_margin_deg 75.72, unity_gain_mhz 5.7189, loop_gain_db 50.097 |  |
| follower_loop | ff_cold | - | unity 5.9865e+06..6.614e+06, phase_at_unity -104.63..-103.64, phase_margin_deg 75.368, unity_gain_mhz 6.614, loop_gain_db 51.282 |  |
| follower_loop | sf_cold | - | unity 5.8211e+06..6.4326e+06, phase_at_unity -104.39..-103.44, phase_margin_deg 75.607, unity_gain_mhz 6.4326, loop_gain_db 51.482 |  |
| follower_loop | ff_hot_low | - | unity 5.1724e+06..5.7057e+06, phase_at_unity -105.27..-104.16, phase_margin_deg 74.734, unity_gain_mhz 5.7057, loop_gain_db 50.242 |  |
| follower_loop | ss_cold_rclow | - | unity 5.7386e+06..6.3359e+06, phase_at_unity -104.54..-103.51, phase_margin_deg 75.458, unity_gain_mhz 6.3359, loop_gain_db 51.411 |  |
| follower_loop | ff_hot_rchigh | - | unity 5.1307e+06..5.8397e+06, phase_at_unity -104.23..-102.84, phase_margin_deg 75.771, unity_gain_mhz 5.8397, loop_gain_db 50.19 |  |
| black | ss_hot | temp=70 | trim_needed 44, trim_code 31, current_pa 14.318, drift_pa 0.0199 |  |
| black | fs_hot | temp=70 | trim_needed 37, trim_code 31, current_pa 9.4874, drift_pa 0.0368 |  |
| black | ff_cold | temp=70 | trim_needed -10, trim_code 0, current_pa 25.242, drift_pa 0.0036 |  |
| black | sf_cold | temp=70 | trim_needed -6, trim_code 0, current_pa 32.529, drift_pa 0.0015 |  |
| black | ff_hot_low | temp=70 | trim_needed 20, trim_code 20, current_pa 8.8696, drift_pa 0.0221 |  |
| black | ss_cold_rclow | temp=70 | trim_needed -2, trim_code 0, current_pa 44.582, drift_pa 0.002 |  |
| black | ff_hot_rchigh | temp=70 | trim_needed 34, trim_code 31, current_pa 8.1929, drift_pa 0.0328 |  |
| mismatch | ss_hot | mismatch | midgray_na 44.279..45.816(sigma 0.329), uncompensated_na 38.652..49.914(sigma 2.93), open_pre_v 3.1833 |  |
| mismatch | fs_hot | mismatch | midgray_na 40.163..41.684(sigma 0.329), uncompensated_na 34.538..45.74(sigma 2.93), open_pre_v 3.2537 |  |
| mismatch | ff_cold | mismatch | midgray_na 12.149..12.948(sigma 0.182), uncompensated_na 8.9691..15.735(sigma 1.78), open_pre_v 2.815 |  |
| mismatch | sf_cold | mismatch | midgray_na 14.067..14.9(sigma 0.194), uncompensated_na 10.636..17.82(sigma 1.89), open_pre_v 2.7252 |  |
| mismatch | ff_hot_low | mismatch | midgray_na 25.638..26.701(sigma 0.246), uncompensated_na 21.312..30.339(sigma 2.36), open_pre_v 2.7255 |  |
| mismatch | ss_cold_rclow | mismatch | midgray_na 15.478..16.347(sigma 0.201), uncompensated_na 11.864..19.104(sigma 1.9), open_pre_v 3.1312 |  |
| mismatch | ff_hot_rchigh | mismatch | midgray_na 41.369..42.804(sigma 0.336), uncompensated_na 35.346..47.471(sigma 3.16), open_pre_v 2.8453 |  |
