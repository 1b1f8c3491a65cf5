# numpixcolumn

numpixcolumn is a hard-macro pixel column for an OLED-on-silicon micro-display driver in SKY130. Sixteen pixels share one data line. Each pixel holds an NMOS driver whose threshold is sampled onto a gate-to-source storage capacitor by a diode-connected settle, and the data step is coupled onto the gate through a second capacitor, so the driver's threshold mismatch cancels. A two-stage Miller buffer drives the data line, a trimmed resistor string sets the coupling reference VREF, an on-chip generator sets the anode reset level VINT, which falls 3.72 mV/K so that a part trimmed once keeps its mid-gray current from 0 to 70 C, 1.8 V to 5 V level shifters drive the row lines, and a SystemVerilog sequencer steps each row through reset, compensation, write and emission in a 7.7 us line.

The column takes its data either as an analog level on DIN or as a 5-bit CODE. A gamma string makes black and the sixteen code levels on chip, and a 5 V decoder in the column picks the tap that CODE names. Three amplifiers hold the string. One keeps mid-gray's tap at a fixed fraction of REFIN, and another sets its bottom end from REFIN and the VBE of a PNP of its own, so that the span grows 0.28 %/K about mid-gray. The third, the code term, moves the whole string with temperature in proportion to the trim code's distance from 14, tt's code, because the offset that the trim removes grows with absolute temperature. The whole law, not only mid-gray, then keeps its currents over temperature, and a part needs the same trim code from 0 to 70 C. The sequencer latches CODE and SRC at each line start, and SRC chooses between DIN and the decoder at the buffer's input. The string and its reference are sized and benched for eight columns, and the macro holds one of them.

```
 REFIN, TRIM ─► gamma_reference, gamma_string ───► T0..T16 ┐
 DIN ──────────────────────────────────────────────────────┼─► code_decoder ─► column_buffer ─► DATA (3 pF, 5 kohm line)
 CODE[4:0], SRC ─► pixel_sequencer ─► level_shifter x6 ────┘   (SRC picks DIN or a tap)            │
                                                            ┌──────────────────────────────────────┴── ... ──┐
 REFIN ─► vref_dac (res_high_po string, ─► VREF (1 pF line) ─►  pixel 0   pixel 1   ...   pixel 15  (pixel_array, end dummies)
 TRIM[4:0]   TG tree, 5 V follower)                             ANODE[n] ─► OLED ─► VCAT
 IBIAS ─► bias ─► IBUF, IDAC, IVINT, IGAM
 REFIN, IVINT ─► vint_generator (PNP VBE x 1.886 less a REFIN share) ─► VINT ─► every pixel's MRS
 clk, rst_n, line_start ─► pixel_sequencer ─► level_shifter x6 ─► SEL PRE REF CMP WR EM
```

The design is a first cut at transistor level, built from kit devices. The pixel array is drawn in layout, passes DRC and LVS, and is simulated from its extraction wherever a bench holds it. A three-column tile of the drawn array is checked for DRC, LVS and the coupling of each column's DATA into its neighbours. The buffer, the VREF DAC, the VINT generator, the gamma reference and string, the code decoder, the bias cell and the level shifters are simulated on their schematics, with junction areas and estimated wire loads.

## Results

The figures below come from `signoff run signoff/numpixcolumn.toml` as `make test` runs it in `bash .ci/run` on a fresh clone of commit bf83a7d, at the five locked corners (black and droop at 70 C), the worst corner shown, and the coupling rows from signoff/pixel_array.toml and signoff/pixel_tile.toml in the same run. All three configurations ended SIGNOFF PASS there (numpixcolumn: spec 50 of 50 in 3509 s, faults 8 of 8, lock), and the run took 5478 s (91 min) on 8 cores. The commits after bf83a7d change only documents, two plots, the text of signoff/pending, two comments in cells/gamma_string.spice, and the order of lines in the gamma_loop bench's control block. `bash .ci/run` on a fresh clone of 3a0727b, which holds them all, ended SIGNOFF PASS for all three configurations with every row's figure as below (spec 50 of 50 in 1889 s, faults 8 of 8, 46 min on 8 cores). Every bench that holds the pixel array simulates its extracted layout (capacitance only, view "extracted"). The buffer, the VREF DAC, the VINT generator, the gamma reference and string, the code decoder, the bias cell and the level shifters are still schematics, so a bench that holds only those is "schematic". signoff prints "on the schematic" for every row whose bench holds a schematic block. The datasheet (doc/datasheet.md) gives min, typical and max for each figure.

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| midgray_sigma, mid-gray relative sigma before trim, 30 samples, generator in each | at most 0.04 | 0.008414 | ff_hot | extracted |
| code_law, worst error against the square law after trim, at the trim's target offset, with the scale that makes the worst error least | at most 6% | 5.535% | ff_hot | extracted |
| code_first, code 1 after trim | 9 to 11 nA | 10.28 nA | tt | extracted |
| code_last, code 16 after trim | 90 to 110 nA | 103.8 nA | tt | extracted |
| black_current, black at 70 C with the corner's trim code | at most 50 pA | 25.24 pA | ss_cold temp=70 | extracted |
| black_trim_range, black at 70 C, trim at 0 C and at 70 C, run at VPIX 4.5 and 5.5 V | at most 50 pA | 32.67 pA | ss_cold temp=70 vdd=5.5 | extracted |
| midgray_tempco, mid-gray at the code trimmed at 25 C, over 0, 25 and 70 C | at most 0.2 %/K | 0.1771 %/K | ss_cold | extracted |
| droop, mid-gray over 8.3 ms at 70 C | at most 3% | 0.9994% | ff_hot temp=70 | extracted |
| buffer_settle, full-scale step to 1 mV | at most 2 us | 0.8953 us | fs_cold | extracted |
| static_power, OLED current excluded, gamma reference and string included | at most 0.5 mW | 0.3214 mW | tt | extracted |
| model_agreement, pixel model against the column on transistors, mid-gray | at most 3% | 1.444% | ff_hot | model against extracted |
| column_midgray_typical, whole column at tt | 22.5 to 27.5 nA | 23.71 nA | tt | extracted |
| column_midgray, whole column at the tt trim code | 12.5 to 50 nA | 16.41 to 30.31 nA | ff_hot, ss_cold | extracted |
| column_history, mid-gray after white against after black | at most 1% | 0.03435% | fs_cold | extracted |
| buffer_stability, phase margin | at least 60 deg | 70.81 deg | sf_hot | extracted |
| follower_stability, phase margin with the pixel array (its REF switches) and 1 pF of VREF line wire | at least 60 deg | 74.69 deg | ff_hot | schematic |
| vint_stability, generator phase margin with the array | at least 60 deg | 64.57 deg | sf_hot | extracted |
| vint_settle, VINT where MWR opens less VINT where MCMP opens, codes 0, 5 and 16 | at most 0.2 mV | 0.1334 mV | ff_hot | extracted |
| vint_headroom, VINT at 70 C | at least 64.5 mV | 121.7 mV | sf_hot temp=70 | schematic |
| vint_offset, VINT's sigma at 70 C, 30 samples | at most 1.5 mV | 1.008 mV | fs_cold temp=70 | schematic |
| logic_bench, sequencer against its step-table model on every cycle | at most 0 | 0 failures | RTL in Icarus | RTL |
| logic_reset, unknown outputs from the first clock edge after reset | at most 0 | 0 | RTL in Icarus | RTL |
| flow_route, routing violations of the stock OpenROAD flow (sky130hd) | at most 0 | 0 | routed | routed layout |
| flow_period, flow_derate | at most 100 ns, at least 5% | 100 ns, 5.000% | slow and fast | routed layout |
| flow setup slack, slow and fast (ss_100C_1v60, ff_n40C_1v95, 5% derate) | at least 0 | 77.64 ns, 79.05 ns | | routed layout, OpenRCX parasitics |
| flow hold slack, slow and fast | at least 0 | 0.538 ns, 0.142 ns | | routed layout, OpenRCX parasitics |
| uncompensated_sigma (stretch) | no limit | 0.08442 | ff_hot | extracted |
| compensation_gain (goal 5), uncompensated_sigma at tt over the worst midgray_sigma | | 9.61 | tt over ff_hot | extracted |
| current_noise (stretch), estimate from .noise, driver and VINT's two samples | at most 0.5% | 0.09064% | fs_cold | extracted |
| level_shifter_flip, worse edge into 1 pF | at most 50 ns | 5.106 ns | fs_cold vdd=5.5 vlogic=1.62 | schematic |
| powerup_row_line, highest row line while VPIX and VDDL ramp in either order, sequencer in reset | at most 0.2 V | 0.0034 V | ss_cold | extracted |
| powerup_dark, highest OLED current of row 0 during and after the ramps | at most 50 pA | 35.83 pA | sf_hot | extracted |
| sequencer_write_start, WR rise after line start | 49.9 to 50.2 cycles | 50.05 to 50.07 cycles | sf_hot, fs_cold | schematic |
| sequencer_overlap, switches sharing a node on together | at most 0 ns | 0 ns | tt | schematic |
| vref_step, largest trim step | at most 8 mV | 7.906 mV | ss_cold | schematic |
| vref_window, 32 steps | at least 250 mV | 252.6 mV | ff_hot | schematic |
| gamma_taps, worst gamma tap against the table, eight decoders and buffer inputs on the string | at most 1 mV | 0.04225 mV | tt | schematic |
| gamma_power, gamma reference and string | at most 80 uW | 76.68 uW | tt | schematic |
| gamma_settle, DATA against its tap 2 us after eight columns change between codes 0 and 16 | at most 1 mV | 0.5150 mV | fs_cold | extracted |
| gamma_stability, gamma reference phase margin with eight decoders on its worst tap | at least 60 deg | 66.75 deg | sf_hot | schematic |
| code_law_coded, sixteen codes through CODE after a trim through CODE, at the trim's target offset, with the scale that makes the worst error least | at most 6% | 5.149% | ff_hot | extracted |
| code_first_coded, CODE 1 after trim | 9 to 11 nA | 10.28 nA | tt | extracted |
| code_last_coded, CODE 16 after trim | 90 to 110 nA | 103.8 nA | tt | extracted |
| midgray_sigma_coded, mid-gray through CODE 5, 30 samples, gamma reference and string in each | at most 0.04 | 0.01203 | ff_hot | extracted |
| column_coded_midgray_typical, whole column at tt through CODE | 22.5 to 27.5 nA | 23.71 nA | tt | extracted |
| column_coded_history, through CODE, mid-gray after white against after black | at most 1% | 0.005946% | tt | extracted |
| code_law_cold, sixteen codes through CODE at 0 C, at the code trimmed at 25 C, at the trim's target offset, with the scale that makes the worst error least | at most 6% | 4.387% | sf_hot | extracted |
| code_law_hot, the same at 70 C | at most 6% | 5.149% | ff_hot | extracted |
| trim_spread, trim through CODE at 0 C against 70 C, codes as needed | at most 1 code | 1 code | ss_cold, fs_cold, sf_hot | extracted |
| midgray_tempco_coded, CODE 5 at the code trimmed at 25 C, over 0, 25 and 70 C | at most 0.2 %/K | 0.05780 %/K | ff_hot | extracted |
| code_tempco (stretch), worst of CODE 1, 5 and 16 at the code trimmed at 25 C | goal 0.2 %/K | 0.06430 %/K | ff_hot | extracted |
| model_code_agreement (stretch), pixel model against transistors, worst of the sixteen codes | at most 3% | 1.094% | ff_hot | model against extracted |
| data_coupling (signoff/pixel_array.toml), DATA to G and C of a held pixel | at most 0.03 fF | 0.0071 fF | ff_hot | extracted |
| neighbour_coupling (signoff/pixel_tile.toml), any column's DATA to another column's G or C | at most 0.03 fF | 0.0078 fF | ss_cold | extracted |

The nine planted faults are caught in the same run: tests/faults/buffer_compensation.patch fails buffer_stability, tests/faults/coupling_capacitor_short.patch (CCP drawn short, built with `make layout`) fails code_last, tests/faults/write_before_compare_ends.patch fails logic_bench, tests/faults/code_every_cycle.patch (CODE loaded on every cycle rather than at line start) fails logic_bench, tests/faults/vint_compensation.patch (the VINT amplifier's dominant-pole capacitor left out) fails vint_stability, tests/faults/gamma_tap_swap.patch (taps 9 and 10 of the gamma string swapped) fails gamma_taps, tests/faults/gamma_low_end_swap.patch (RA and RB of the string's low end network swapped, so that GLOW sits about 350 mV high) fails gamma_taps, tests/faults/gamma_code_term_compensation.patch (the code term's Miller capacitor left out) fails gamma_stability, and tests/faults/data_guard.patch fails data_coupling in signoff/pixel_array.toml. On patched copies before the run, gamma_low_end_swap read 346.6 mV and gamma_tap_swap 43.9 mV on gamma_taps at tt, and gamma_code_term_compensation -20.3 deg on gamma_stability at tt (`signoff sim signoff/numpixcolumn.toml gamma_taps --corner tt`, and gamma_loop). The three-column tile has no planted fault (design note on a neighbour's DATA).

VINT is made on chip, as VINT = 1.886 VBE - 0.5275 REFIN from one PNP and a res_high_po divider, 0.301 V at 25 C at tt and falling 3.71 mV/K, so a part trimmed once keeps its mid-gray current within 0.18 %/K from 0 to 70 C at every corner, where the host's fixed VINT gave 1.03 %/K at tt. Through DIN the trim picks codes 14 at tt, 19 at ss_cold, 12 at ff_hot, 12 at fs_cold and 19 at sf_hot, each at the corner's own temperature (codes bench of the sign-off run begun at the design as committed), and every bench that does not trim runs at code 15, which the trim picked at tt when the VREF window moved three codes down. The data table sits 71 mV below the one laid out for the host's VINT (design notes on the VINT level and slope and on the trim window). The droop_gmin run (`make droop-gmin`, tt at 70 C) read 0.649% at gmin 1e-17 S against 0.667% for the droop bench at 1e-16 S, before MRS was lengthened and before the generator.

The logic bench (`signoff sim signoff/numpixcolumn.toml logic --corner tt`) compiles the sequencer in Icarus with two testbenches. One compares every output on every cycle with a model built from the line's step table, over random line intervals, starts while busy, back-to-back lines and resets mid-line, and holds the latched CODE and SRC to the model too, with 72 checks of known answers (a change mid-line ignored, all 32 codes with 17 to 31 taken as 16, and reset mid-line clearing both). The other counts unknown outputs from power-on with rst_n low. The flow bench (`make flow`, about 1.5 minutes) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a 5% derate in the SDC, then times the routed design one corner at a time and reads the derate back from the timer.

### On-chip data levels

The gamma string holds 9.04 uA through 200 kohm of res_high_po_1p41 strips, 40 units of 20 um (one 43.9 mV step each) and one part strip of fitted length between black and code 1. Its top amplifier holds T5, mid-gray's tap, on PIVOT, 0.969 REFIN from a res_high_po divider, and sources the string's current at GTOP, two steps above code 16. Its bottom amplifier sinks the current at T0 and holds black there at GLOW = 2.771 VBEP - 1.365 REFIN, through a res_high_po network whose middle node it keeps on VBEP = 0.634 VBE + 0.366 PIVOT: 0.500 V at 25 C, moving 1.01 times with PIVOT and 1.76 times with VBE. VBE comes from a PNP of the reference's own at the VINT generator's 0.5 uA, because the generator's VBE, even at a gate, let the two blocks kick each other (design note on the gamma reference on VBE). Each tap moves with GLOW in proportion to its distance from T5, which makes the span grow 0.28 %/K about mid-gray and codes 1 and 16 move -0.49 and +1.35 mV/K at tt. The code term, a third amplifier, drives VC so that N, which sits among legs to GLOW that the trim's bits switch, stays on VP, a weighted sum of REFIN and GLOW. At 25 C the legs carry nothing, and over temperature PIVOT, and with it every tap, moves about -29 uV/K for each trim code above 14 (design notes on the gamma span over temperature and on the gamma reference's code term). The top and bottom amplifiers are two-stage Miller designs crossing near 0.9 and 0.4 MHz, the top one with a 3 pF lead capacitor from GTOP to T5, and the code term crosses at tens of kHz, so that a line start hardly moves it. The taps are fitted at 25 C at REFIN as the column loads it (1.787 V at tt), and each lies within 0.042 mV of the table there (gamma_taps, at most 1 mV).

Each column's decoder is a five-level tree of 5 V transmission gates (NMOS w=1, PMOS w=2, l=0.5) with 11 to 16.5 kohm from any tap to its output, and a sixth gate chooses DIN or the tap. Its select lines come from six level shifters on the sequencer's latched CODE and SRC. Codes 17 to 31 are latched as 16, and a CODE4 that reached the tree high would select T16 whatever the lower bits.

The trim reads codes 1 and 16 through CODE. At the corners' own temperatures it picks codes 14 (tt), 26 (ss_cold), 3 (ff_hot), 18 (fs_cold) and 8 (sf_hot) (`make coded-curves`), within a code of what it picks at 25 C, because the coded levels follow temperature and the trim code as the part needs. Through CODE the sixteen codes read 3.23% (fs_cold) to 5.15% (ff_hot) against the square law at the trim's target offset, and code 1 and code 16 read 10.28 and 103.8 nA at tt (codes_coded bench in the sign-off run). When eight columns move from code 0 to code 16 together, their inputs pull T16 down by more than 1 V. DATA is then within 0.52 mV of its tap 2 us after the line start at every corner (gamma_settle), but the buffer's input is still 26.8 to 36.5 mV from its tap 1 us after the line start. The architecture's budget asks for 1 us, and this stands in signoff/pending as gamma_input_1us (design note on the gamma taps' kick at the line start).

### The whole law over temperature

The span bench trims through CODE at 25 C at each corner's process and supply, runs the sixteen codes at that code at 0 and 70 C, and trims again at 0 and 70 C. With the span set at tt alone, the code that the trim needed drifted from 0 to 70 C by 4 codes at ss_cold, 3 at ff_hot and 2 at fs_cold, in proportion to the code that the part needs at 25 C, because the offset that the trim removes departs from typical in proportion to absolute temperature. The code term takes that term from the trim code itself (design note on the gamma span over temperature, attempt 3). In the sign-off run the trim needs the same code at 0, 25 and 70 C at tt and ff_hot and codes one apart at ss_cold, fs_cold and sf_hot (trim_spread, at most one code), the sixteen codes at the 25 C code read 3.23 to 4.39% at 0 C and 3.60 to 5.15% at 70 C (code_law_cold and code_law_hot, at most 6%), mid-gray through CODE moves at most 0.058 %/K (ff_hot) and codes 1, 5 and 16 at most 0.064 %/K (code_tempco, goal 0.2 %/K). A host that drives DIN must scale its levels about mid-gray with temperature as the string does, and shift them with the part's trim code as the code term does.

### Crossed corners

`make crossed` runs the short benches at nine crossings of the specification's ranges that the locked corners leave out (sweeps/crossed.toml, never run in CI), on the extracted array, with VINT from the generator. The design note on crossed corners holds every figure. Through CODE, with the gamma reference's code term (run on the design as committed but for the code term's Miller capacitor, which moves no DC level), every crossing needs a trim code inside the window, from 0 (ff_hot_low at 70 C) to 31 (ss_hot_high), and code_law reads 3.60 to 4.39% at the crossings' own temperatures and 3.23 to 5.15% at 0 and 70 C at the 25 C code. The trim drifts by at most one code from 0 to 70 C at every crossing but ff_hot_low (ff at 4.5 V, res and cap low), which needs codes 2, 1 and 0; that stands in signoff/pending as crossed_trim_spread, and the 32 codes needed leave no two-code margin at the window's ends, which stands there as crossed_trim_margin. Before the code term the crossings needed -1 to 33 over 0 to 70 C and code_law at 70 C read up to 6.36%.

Through DIN, taken before the gamma blocks joined the column benches and not run again since, every row other than the trim holds at every crossing, with midgray_sigma at 0.0121 at worst (ff_cold), black at 23.3 pA (ss_cold_rclow), black with the trim at either end of the range at 32.6 pA (ss_hot), settle at 0.865 us, the level shifter at 5.33 ns and both phase margins above 71 deg. There the needed codes run from -3 (ff_cold) to 38 (ss_hot_high), three crossings are held at an end code, and code_law reads 7.34 to 11.30% at those three (3.12 to 4.31% refitted).

### What sets the mismatch figures

The mismatch bench writes row 0 mid-gray twice in each sample, once compensated and once with the compensation phase left out. The open line's PRE level comes from a per-corner table that `make open-line` finds on nominal runs, so both lines carry the same nominal current, and the open line's 30-sample mean lies within 1.6% of the compensated mean at every locked corner (1.53% at sf_hot, the sign-off run). Where PRE at its 2.5 V floor still leaves the open line above the compensated one, the search lowers the open line's DIN from 0.82 V to 0.6 V (sf_hot). Each entry also holds the VINT it was found at, read at CMP fall of the compensated line, and the bench refuses an entry whose VINT lies more than 7.5 mV from its own run's. That is 5 sigma of the 1.5 mV that a sample's own VINT offset may reach, and far less than the tens of mV that VINT moves when its source or its temperature law changes.

Both figures are the driver's d ln(I)/dV(G), 5.3 to 7.0 /V, times a spread of the gate voltage. The spreads come from the kit's coefficients (nfet_g5v0d10v5 vth0 8.2 mV um, pfet_g5v0d10v5 12 mV um, cap_mim_m3_1 0.47% um, res_high_po 2.06% um).
- midgray_sigma is set by the column. The buffer's offset (1.44 mV, 192 um2 input pair), the VREF follower's (1.56 mV, 160 um2 pair) and the string's (0.23 mV) reach G through k. The settle cancels the driver's own 1.63 mV and leaves 0.4 mV or less of the precharge switch's threshold. The VINT generator's offset (1.02 mV at 70 C, row vint_offset) reaches the current through the compensation. The model bench's 30 samples at tt put 1.47 mV at G from the column (VREF 1.59 mV, DATA 1.40 mV) and 0.28% from the pixel and VINT after compensation, 0.99% in all, against 1.04% for the same samples on the transistors (mismatch budget in the datasheet, taken before the gamma blocks joined every sample and not taken again since). The mismatch bench's own 30 samples read 0.733% at tt in the sign-off run at bf83a7d, where the code term's devices in every sample changed the draws again (0.92% at a14453b, and 0.98% before the gamma blocks joined every sample). Written through CODE 5 the same column reads 1.04 to 1.20% over the corners in the sign-off run, with the gamma references spreading code 5's tap by 1.77 to 1.79 mV, most of it the code term's offset, which moves every tap of every column alike (design note on the gamma reference's code term). Before the code term, tap 5 spread by 0.85 to 0.89 mV and explained only part of the extra spread against DIN (correlation 0.36 in a run before the reference's own PNP); the rest was not traced.
- uncompensated_sigma is set by the precharge switch MRG (0.42 by 0.5 um), whose 17.9 mV threshold sigma reaches G through the follower. The driver's 1.63 mV and the column's 1.45 mV add about 18.0 mV at G in all.
- The ratio of the two is therefore near 12 by hand and 8.0 to 9.0 measured corner by corner. It compares the precharge switch with the column's amplifiers. The driver's own threshold, if left uncancelled, would give only 1.63 mV against the column's 1.45 mV.

## Layout

layout/pixel_array.py draws pixel_array with gdstk (`make layout` writes build/gds/pixel_array.gds, and `make layout-plot` writes doc/pixel_array.png). One pixel cell is placed eighteen times up the column, sixteen rows and an end dummy at each end, all in the same orientation. The dummies' row lines and anodes are tied to VSS in the top cell. layout/pixel_tile.py places three such columns side by side at the 15 um pitch, in the same orientation, as pixel_tile (build/gds/pixel_tile.gds), so that a column's coupling to its neighbours can be checked.

![pixel and column](doc/pixel_array.png)

| item | size |
|---|---|
| pixel | 15 um wide (the column pitch) by 17.3 um |
| pixel_array | 15 um by 311.4 um, 4671 um2 |
| pixel_tile | 45 um by 311.4 um, 14013 um2 |

The height is set by the two MIM capacitors stacked up the pixel. Their bottom plates keep capm.2b's 1.2 um from each other and from the next row, and C's plate carries a tab for its via2, which may not lie under capm. The four driver segments lie side by side under the capacitors, joined in pairs by diffusion beyond their gates, and their gate poly ends 2.14 um short of the right edge. The next column's DATA runs 0.85 um past that edge, and the first drawing, with the poly 0.14 um from the edge, took 27 aF onto G from it (design note on the neighbour's DATA). The switches sit in one line at the top of the pixel, with their gates running down to the six row lines on met2. DATA, VREF, VINT, VPIX and VSS run up the column on met1. DATA has VSS met1 on both sides and VSS met2 over it, so its coupling to G and C stays in the aF range (design note on the DATA shield).

`signoff run signoff/pixel_array.toml` (kind analog, extracted with capacitance only) ended SIGNOFF PASS:

| check | result |
|---|---|
| drc | no error in the kit's KLayout deck or in Magic's full rules |
| lvs | netgen matches cells/pixel_array.spice uniquely |
| data_coupling, DATA to G and to C of a held pixel (at most 0.03 fF) | 0.0067 to 0.0071 fF over the five corners, all from C, extracted |
| faults | tests/faults/data_guard.patch (the guards beside DATA left out) reads 0.264 to 0.266 fF and fails the row |

The coupling bench reads 0.0017 fF at tt on the schematic (`signoff sim signoff/pixel_array.toml coupling --corner tt --schematic`), which is its noise floor.

`signoff run signoff/pixel_tile.toml` (kind analog, extracted with capacitance only) ended SIGNOFF PASS:

| check | result |
|---|---|
| drc | no error in the kit's KLayout deck or in Magic's full rules, at the seams too |
| lvs | netgen matches cells/pixel_tile.spice uniquely |
| neighbour_coupling, the largest coupling from any column's DATA to another column's G or C of a holding pixel (at most 0.03 fF) | 0.0074 to 0.0078 fF over the five corners, all to G from the DATA of the column to its right, extracted. DATA to another column's C reads 0.4 aF or less |

The tile's ports are the row lines and VSS, which it shares, and each column's DATA, VREF, VINT, VPIX and ANODE0 to ANODE15 with the suffix _LEFT, _MIDDLE or _RIGHT. The end dummies' row lines join VSS across the seams. Row 0's G and C in each column carry text labels in the top cell (G0_MIDDLE, C0_MIDDLE and so on). The tile coupling bench holds row 0 of every column and steps each column's DATA in turn, first with G floating and then with C floating. It prints the six couplings to G and the six to C between different columns, and their largest as neighbour_ff. On the schematic, where the columns share no capacitance, it reads 0 fF at tt (`signoff sim signoff/pixel_tile.toml tile_coupling --corner tt --schematic`).

The models configuration simulates the extracted array too (the layout key of pixel_array in signoff/numpixcolumn.toml), so every row above that holds the array is judged on it. The extraction puts 7.1 fF of wiring on G, 8.8 fF on C and 5.8 fF on the anode of each pixel (6.6, 8.8 and 5.9 fF before the driver moved away from the edge), against the 2, 6 and 3 fF that the schematic used to estimate. k and the current scale fell by about 6%, so the data table's step and the trim window were laid out again from the extracted array (design note on the trim window).

## Use

Two commands do all of the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make demo` | builds the RTL and the layout, runs the whole column at tt from DIN (sequencer in d_cosim, level shifters, decoder, buffer, VREF DAC, VINT generator, gamma reference and string, extracted array and OLEDs) and writes doc/column_tt.png |
| `make test` | builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints the pending list |

Both install the Python packages in requirements.txt first (one Makefile step, build/python.stamp). `bash .ci/run` checks the tools, then runs `make demo` and `make test` on its fresh clone. Other targets:

| command | what it does |
|---|---|
| `make layout` | writes build/gds/pixel_array.gds and build/gds/pixel_tile.gds from layout/pixel_array.py and layout/pixel_tile.py |
| `make layout-plot` | draws doc/pixel_array.png from the GDS |
| `make open-line` | finds the mismatch bench's open-line PRE level at each corner on nominal runs, into benches/open_line_levels.toml (`OPEN_CONFIG=sweeps/crossed.toml OPEN_CORNERS="..."` for the crossings) |
| `make crossed` | runs the short benches, the codes and span benches through CODE and the mismatch bench at the crossed corners of sweeps/crossed.toml, outside CI, into build/crossed/ (the two coded benches take about 30 minutes with `CROSSED_JOBS=3`) |
| `make droop-gmin` | repeats the droop bench at gmin 1e-17 S |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow (about 1.5 minutes) and prints the seven flow figures |
| `make model-records` | runs the pixel model's per-code records at the five corners into build/model/ (about 6 minutes with `RECORD_JOBS=3`) and writes doc/model_records.md |
| `make temperature-curves` | runs mid-gray against temperature at the code trimmed at 25 C at the five corners, with the generator and with VINT held at its 25 C level, into build/temperature/, and draws doc/midgray_temperature.png |
| `make span-curves` | runs the span bench at the five corners into build/span/ and draws codes 1, 5 and 16 through CODE against temperature, doc/span_temperature.png |
| `make coded-curves` | runs the codes through CODE at the five corners, each trimmed through CODE at its own temperature, into build/coded/ (about 4 minutes with `TEMPERATURE_JOBS=2`), and draws doc/current_vs_code_coded.png |
| `make datasheet-plots` | runs the settle, droop, mismatch and 30-sample model benches at tt into build/datasheet/ and draws the datasheet's curves into doc/ from them and from the model records |

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with d_cosim, and Icarus Verilog 13.
- OpenROAD-flow-scripts under FLOW_HOME with its OpenROAD and Yosys (read_slang built in), for the flow bench.
- The sky130A PDK under PDK_ROOT.
- Python 3.11 with numpy, matplotlib, pytest and gdstk.

## Ports

The ports, operating conditions and electrical characteristics are in the datasheet, doc/datasheet.md.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: pixel, pixel_array, column_buffer_amplifier (and its unity-gain wrapper column_buffer), vref_divider and vref_follower (and their wrapper vref_dac), vint_reference and vint_amplifier (and their wrapper vint_generator), gamma_reference, gamma_string, code_decoder, level_shifter, bias, and pixel_tile (three pixel_array columns) |
| rtl/ | pixel_sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD flow configuration, SDC, post-CTS repair, one-corner timing script and its runner |
| benches/ | ngspice testbenches, the OLED model and the shared fixtures (the array, and the bias with the VINT generator and the gamma reference and string), and the command benches in Python (codes from DIN and through CODE, black, black_trim, tempco, tempco_curve, mismatch with its open-line search, model) with the code law they measure |
| model/ | the behavioural pixel model |
| trim/ | the VREF trim procedure that picks a code from two measured gray levels |
| signoff/ | the configuration, the locked limits and the pending list |
| sweeps/ | configurations that CI never runs (the crossed corners) and their runner |
| sizing/ | the gm/ID table builder |
| plots/ | scripts that draw the plots in doc/ |
| tests/ | pytest cases, planted faults in tests/faults/ |
| layout/ | the gdstk scripts that draw pixel_array and the three-column pixel_tile, and the plot |
| doc/ | datasheet, design review, design notes, the model's records and plots |

## Sizing

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt in ngspice over L, VGS, VDS and VSB into build/gmid/. The device comments in cells/ give the gm/ID and current density taken from these tables.
