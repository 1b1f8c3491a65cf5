# numpixcolumn datasheet

numpixcolumn is a hard-macro pixel column for an OLED-on-silicon micro-display driver in SKY130. It holds sixteen pixels on one data line, a two-stage Miller column buffer, a 5-bit trimmed VREF string with its follower, the bias mirrors, one 1.8 V to 5 V level shifter for each row line of the row being written, and a SystemVerilog sequencer that steps a row through reset, compensation, write and emission in a 7.7 us line. Each pixel samples its own driver's threshold onto a storage capacitor and couples the data step onto the gate through a second capacitor, so the driver's threshold mismatch cancels.

The pixel array is drawn (gdstk) and every figure that involves it comes from its extraction (capacitance only) unless the table says otherwise. The buffer, the VREF string, the bias and the level shifters are schematics with junction areas and estimated wire loads. The sequencer is RTL, and it has been taken through the kit's stock OpenROAD flow.

## Ports

| port | level | function |
|---|---|---|
| DIN | 0.5 to 2.3 V | data from the host, changed at each line start |
| DATA | 0.5 to 2.3 V | buffered data line to the pixels |
| REFIN | 1.8 V through 1 kohm | host reference for the VREF string and the VINT generator |
| TRIM[4:0] | VDDL | VREF trim code from the trim procedure (trim/procedure.py) |
| IBIAS | 1 uA into the macro, flat with temperature | host bias current |
| VPIX | 4.5 to 5.5 V | pixel, buffer, follower and row line supply |
| VDDL | 1.62 to 1.98 V | logic, level shifter inputs and DAC switches |
| VINT | output, 0.30 V at 25 C falling 3.7 mV/K | anode reset level from the column's own generator, brought out for observation only |
| VCAT | -2.1 V | OLED cathode (off chip) |
| clk, rst_n, line_start | VDDL | sequencer clock (10 MHz), asynchronous reset and line start pulse |
| ANODE[15:0] | | one OLED anode a row |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VPIX | 4.5 | 5.0 | 5.5 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| ambient temperature | 0 | 25 | 70 | C |
| IBIAS | | 1 | | uA |
| clock | | 10 | | MHz |
| line (77 clock cycles) | | 7.7 | | us |
| frame (1080 lines at 120 Hz) | | 8.3 | | ms |

The corners are tt (5.0 V, 1.8 V, 25 C, typical resistors and capacitors), ss_cold and fs_cold (4.5 V, 1.62 V, 0 C, resistors and capacitors high), and ff_hot and sf_hot (5.5 V, 1.98 V, 70 C, resistors and capacitors low). The benches reach both ends of the temperature range at each corner where a row asks for it (black and droop run at 70 C).

## Operation

A line starts on line_start. The sequencer raises SEL, PRE and REF at cycle 2, so the anode goes to VINT, the coupling node C to VREF and the gate G is precharged. CMP then connects the driver as a diode from cycle 8 to 48, and G settles towards the threshold with the supply path off. WR connects C to DATA from cycle 50 to 70, which moves G by k (VDATA - VREF), and EM starts emission at cycle 73. The sequencer takes a new line start in the last cycle of a line, so lines can follow every 77 cycles. Every row-line edge is a registered output, and no two switches that share a node are on together.

The host writes the data table of benches/data_table.spice: black at 0.5 V, and codes 1 to 16 from 1.628 V in steps of 43.9 mV. The host trims VREF for each part at its operating temperature, by reading the currents of codes 1 and 16 and applying the code that trim/procedure.py returns.

## Electrical characteristics

Unless a row says otherwise, min and max are over the five corners and typ is at tt. Each figure comes from `signoff run signoff/numpixcolumn.toml` (or signoff/pixel_array.toml and signoff/pixel_tile.toml for the coupling), as `make test` runs it, and the run column names the bench. "Extracted" is the extracted pixel array with schematic buffer, DAC, bias and level shifters, "schematic" a bench that holds no array.

| parameter | conditions | min | typ | max | limit | unit | bench | view |
|---|---|---|---|---|---|---|---|---|
| mid-gray current, whole column | code 5, trim code 10, sequencer and level shifters | 22.12 (fs_cold) | 24.38 | 29.96 (sf_hot) | 12.5 to 50, 22.5 to 27.5 at tt | nA | column | extracted |
| code 1 current | after trim | | 10.16 | | 9 to 11 | nA | codes | extracted |
| code 16 current | after trim | | 103.6 | | 90 to 110 | nA | codes | extracted |
| error against the square law | sixteen codes after trim, at the trim's target offset | 2.69 (fs_cold) | 3.92 | 5.31 (ff_hot) | at most 6 | % | codes | extracted |
| mid-gray relative sigma | 30 mismatch samples, before trim | 0.0085 (sf_hot) | 0.0119 | 0.0132 (fs_cold) | at most 0.04 | | mismatch | extracted |
| mid-gray relative sigma without the compensation phase | 30 samples | 0.0833 (sf_hot) | 0.1014 | 0.1123 (fs_cold) | none | | mismatch | extracted |
| black current | 70 C, the corner's own trim code | 8.71 (ff_hot) | 24.99 | 45.46 (ss_cold) | at most 50 | pA | black | extracted |
| black current, trim at either end of the range | 70 C, trim at 0 or 70 C at the corner's VPIX, run at VPIX 4.5 and 5.5 V | 25.24 (ff_hot) | 44.33 | 57.49 (ss_cold) | at most 50 | pA | black_trim | extracted |
| droop | mid-gray over 8.3 ms, 70 C | 0.532 (ss_cold) | 0.666 | 0.856 (sf_hot) | at most 3 | % | droop | extracted |
| current noise, estimate | mid-gray, 1 Hz to 1 kHz, from .noise | 0.044 (sf_hot) | 0.060 | 0.065 (fs_cold) | at most 0.5 | % | noise | extracted |
| mid-gray against temperature | fixed code, 0, 25 and 70 C | | 1.03 | | none | %/K | tempco | extracted |
| mid-gray after white against after black | whole column | 0.0025 (fs_cold) | 0.0055 | 0.0067 (ff_hot) | at most 1 | % | column | extracted |
| buffer settling | full-scale step to 1 mV | 0.708 (tt) | 0.708 | 0.894 (fs_cold) | at most 2 | us | settle | extracted |
| buffer phase margin | unity gain, with its load | 71.0 (sf_hot) | 80.4 | 88.4 (fs_cold) | at least 60 | deg | buffer_loop | extracted |
| VREF follower phase margin | unity gain, with its load | 74.7 (ff_hot) | 75.7 | 76.5 (ss_cold) | at least 60 | deg | follower_loop | schematic |
| static power | OLED current excluded | | 0.228 | | at most 0.5 | mW | power | extracted |
| VREF trim step | largest of 31 | 7.894 (ff_hot) | 7.901 | 7.907 (fs_cold) | at most 8 | mV | dac | schematic |
| VREF trim window | 32 codes | 252.6 (ff_hot) | 252.8 | 253.0 (ss_cold) | at least 250 | mV | dac | schematic |
| level shifter, worse edge | 1 pF of row wire, VPIX 4.5 and 5.5 V, VDDL 1.62 and 1.98 V | 3.53 (tt) | 4.19 | 5.11 (fs_cold) | at most 50 | ns | levelshift | schematic |
| WR rise after line start | at the 5 V row line | 50.05 (sf_hot) | 50.06 | 50.07 (fs_cold) | 49.9 to 50.2 | cycles | rowdrive | schematic |
| overlap of switches that share a node | at the 5 V row lines | 0 | 0 | 0 | at most 0 | ns | rowdrive | schematic |
| row lines at power-up | VPIX and VDDL in either order, rst_n low | 1.9 (sf_hot) | 2.8 | 3.4 (ss_cold) | at most 200 | mV | powerup | extracted |
| OLED current at power-up | row 0, during and after the ramps | 0.04 (fs_cold) | 0.76 | 36.5 (sf_hot) | at most 50 | pA | powerup | extracted |
| DATA coupling to G and C | held pixel, full-scale DATA steps | 0.0067 (ss_cold) | 0.0068 | 0.0071 (ff_hot) | at most 0.03 | fF | coupling (pixel_array) | extracted |
| neighbour's DATA coupling to G and C | three columns tiled at the 15 um pitch | 0.0074 (sf_hot) | 0.0075 | 0.0078 (ss_cold) | at most 0.03 | fF | tile_coupling (pixel_tile) | extracted |
| pixel model against transistors | mid-gray | 0.20 (ss_cold) | 0.23 | 0.31 (ff_hot) | at most 3 | % | model | model against extracted |
| sequencer bench | failures over every cycle | | 0 | | at most 0 | | logic | RTL |
| sequencer reset test | unknown outputs | | 0 | | at most 0 | | logic | RTL |
| sequencer setup slack | slow (ss_100C_1v60), fast (ff_n40C_1v95), 5% derate, 100 ns | 77.92 (slow) | | 79.13 (fast) | at least 0 | ns | flow | routed |
| sequencer hold slack | as above | 0.197 (fast) | | 0.643 (slow) | at least 0 | ns | flow | routed |
| routing violations | stock OpenROAD flow, sky130hd | | 0 | | at most 0 | | flow | routed |
| area | pixel 15 um by 17.3 um, 18 places | | 4671 | | none | um2 | pixel_array | layout |

Two rows come from `signoff sim signoff/numpixcolumn.toml BENCH --corner CORNER -j 1` at each corner rather than from the sign-off run: the error against the square law (codes), and black with the trim at either end of the range (black_trim, with `--at temp=70 --at vdd=4.5` and `--at vdd=5.5`). With an offset fitted again through codes 1 and 16, the error against the square law reads 2.65 (fs_cold), 3.48 and 5.17% (sf_hot).

The trim picks codes 10 (tt), 9 (ss_cold), 22 (ff_hot), 1 (fs_cold) and 30 (sf_hot), and every bench that does not trim runs at code 10.

## Curves

Current against code at the five corners, at trim code 10. The lines are the pixel model, with its parameters from block runs at each corner, and the points are the extracted array written through the buffer and DAC (`make model-records`, model against the extracted array).

![current against code](current_vs_code.png)

The mid-gray current of the 30 mismatch samples at tt, compensated and with the compensation phase left out (`make datasheet-plots`, which runs `signoff sim signoff/numpixcolumn.toml mismatch --corner tt`, extracted).

![mid-gray spread](midgray_spread.png)

Mid-gray over one 8.3 ms hold at 70 C while DATA swings full scale for the other rows (`make datasheet-plots`, the droop bench at tt and 70 C, extracted).

![droop over the hold](droop_hold.png)

The column buffer's full-scale step into the data line and the sixteen pixels (`make datasheet-plots`, the settle bench at tt, extracted).

![buffer step](buffer_step.png)

The drawn pixel and the column (`make layout-plot`).

![layout](pixel_array.png)

## Pixel model

model/pixel.py is a behavioural model of the compensated pixel. The driver follows an EKV-style law from weak to strong inversion, with the body term at the anode's own voltage and a mobility term,

    VT(VS) = VT0 + gamma (sqrt(phi + VS) - sqrt(phi)),   n = m (1 + gamma / (2 sqrt(phi + VS)))
    Veff = 2 n Ut ln(1 + exp((VGS - VT(VS)) / (2 n Ut))),   I = beta Veff^2 / (2 n (1 + theta Veff))

The gate-source voltage in emission is what the compensation left, moved by the write, by the supply switch's edge and by the anode's rise, and the OLED's own law sets the anode:

    VGS = VGS_comp + k (VDATA - VREF) + q_write + q_emit + s Veff(VGS_write, VINT) - loss (VA - VINT)
    VA = VCAT + I Rs + n_oled Ut ln(1 + I / Is)

The term s Veff is the channel charge that the gate takes back when the supply switch pinches the drain end off. With it the gate's step at that edge is 50 mV at code 1 and 104 mV at code 16 at tt (the model bench's block run, extrapolated to VINT), so a constant step would miss by several percent. Droop is the gate's drift over the hold carried through the same operating point. Noise is an estimate, as ngspice has no periodic noise analysis: the driver's current noise from 1 Hz to 1 kHz from .noise with the gate held and the OLED in place, and the kT/C that each of the gate's two samplings leaves on it.

Every parameter comes from block runs that the model bench (`python3 -m benches.model_bench`) makes at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Row 0 of the extracted array is written through the column's own buffer and DAC at codes 1 and 16, with its anode held by a source. Its gate's steps give VGS_comp, k, q_write, q_emit, s and the bootstrap loss, and the same run gives VREF during the compensation and DATA during the write, from which the data level of every code follows. The driver's I-V in place, with its gate held by a source and its anode at 0.2 to 1.0 V, gives the driver law, and the bench OLED's I-V gives its law. The model never sees the current that it is held against, a separate run of the column at mid-gray (code 5, trim code 10) with the OLED in place.

| corner | VREF in the compensation (V) | k | VGS_comp (V) | bootstrap loss | driver fit, worst (%) | anode (V) | model (nA) | transistors (nA) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.5924 | 0.656 | 1.143 | 0.158 | 2.35 | 0.597 | 23.58 | 23.64 | 0.23 |
| ss_cold | 1.5934 | 0.666 | 1.234 | 0.148 | 2.70 | 0.651 | 24.98 | 25.03 | 0.20 |
| ff_hot | 1.5911 | 0.639 | 1.052 | 0.169 | 3.28 | 0.513 | 26.56 | 26.48 | 0.31 |
| fs_cold | 1.5936 | 0.666 | 1.244 | 0.147 | 2.97 | 0.643 | 21.63 | 21.68 | 0.23 |
| sf_hot | 1.5909 | 0.638 | 1.040 | 0.170 | 3.24 | 0.519 | 29.26 | 29.18 | 0.28 |

These are the model bench's figures in the sign-off run (row model_agreement, at most 3%). The driver fit's worst point lies at 0.5 nA. Over the emission range it is within 0.5%.

`make model-records` runs the model per code at each corner (`signoff sim signoff/numpixcolumn.toml model_records --corner CORNER`, parameters from the extracted array) and writes every figure to doc/model_records.md. The transistor points there are the extracted array with all sixteen rows written through the buffer and DAC at trim code 10. Square-law error is each code's current against a (VDATA - V0)^2 through codes 1 and 16, which is what the trim leaves. Droop is taken with the parameters found again at 70 C and the gate's drift from a 1.1 ms hold of row 0 at codes 1, 5 and 16 with its anode held at its emission level, interpolated between them.

| corner | model against transistors, worst code (%) | square-law error, worst code (%) | droop at 70 C, code 5 (%) | droop at 70 C, worst code (%) | noise 1 Hz to 1 kHz, code 5 (%) | sampled kT/C, code 5 (%) |
|---|---|---|---|---|---|---|
| tt | 1.98 | 3.64 | 0.757 | 0.948 | 0.0077 | 0.157 |
| ss_cold | 1.75 | 3.02 | 0.602 | 0.745 | 0.0077 | 0.144 |
| ff_hot | 2.06 | 3.01 | 0.965 | 1.209 | 0.0072 | 0.155 |
| fs_cold | 2.17 | 4.55 | 0.657 | 0.822 | 0.0081 | 0.160 |
| sf_hot | 1.68 | 2.21 | 0.959 | 1.189 | 0.0069 | 0.144 |

The model's worst code is code 1, where it reads 1.7 to 2.2% low. Its droop at mid-gray is 12 to 14% above the droop bench's on the transistors (0.666% at tt, 0.856% at sf_hot), Its drift is taken from the first 1.1 ms of a hold with the anode held by a source and carried over the whole frame. Where the difference arises was not traced further. The model's band noise holds the gate with an ideal source, and the noise bench, which holds it through the precharge switch as a follower, reads 0.060% at tt. Both are estimates. The sampled kT/C is frozen for a frame and changes from one frame to the next, so it appears as temporal noise at the frame rate. The gate's capacitance from a 1 fC step in the hold is 140 fF at tt (130 to 151 fF over the corners).

## Mismatch budget

The compensated mid-gray sigma is set by the column, not by the pixel. We ran the model bench on the 30 mismatch samples at tt (`signoff sim signoff/numpixcolumn.toml model --corner tt --samples 30`, from `make datasheet-plots`), so that each sample gives the model's parameters together with VREF during the compensation and DATA during the write, all from one draw. The model then carries each sample's column levels alone, with the samples' mean pixel, and each sample's pixel alone, with the mean column levels.

| part | spread at G | mid-gray relative sigma |
|---|---|---|
| column: VREF (1.89 mV) and DATA (1.33 mV), DATA - VREF 2.50 mV, times k = 0.656 | 1.64 mV | 0.0106 |
| pixel after compensation: driver, switches and capacitors | | 0.0017 |
| both, model | | 0.0107 |
| both, transistor runs of the same samples | | 0.0107 |

The two parts are uncorrelated (correlation -0.03). At mid-gray the current moves by d ln(I)/dV(G) = 6.46 /V. VGS_comp spreads by 2.05 mV from one sample to the next, but it follows the driver's own threshold, and the pixel's whole part of the current's spread is 0.17%. The mismatch bench's own figure at tt is 0.0119 from its own 30 samples (row midgray_sigma), and the worst corner reads 0.0132 at fs_cold. The column's offsets come from the buffer's and the VREF follower's input pairs, so a larger input pair in either is the lever if the figure must fall. Without the compensation phase the same pixels spread by 0.1014 at tt, set by the precharge switch's threshold (README, What sets the mismatch figures).

## Temperature and the trim

At a fixed trim code the mid-gray current rises 1.03 %/K at tt over 0 to 70 C (tempco bench, extracted, row midgray_tempco). The settle ends further above threshold as mobility falls with temperature, and the OLED's -2 mV/K lowers the anode and with it the body term in emission. The two-point offset that the trim reads moves by about 3 mV/K of data, which is about 17 trim codes from 25 C to 70 C.

The trim is therefore a production step taken at the part's own operating temperature. The host reads the currents of codes 1 and 16, trim/procedure.py solves the square law for its offset and returns the code that moves the offset onto the table's, and the trim reads again at the code it picked, at most three reads in all. The 32-code window covers the five corners with one code to spare at each end (codes 1 to 30). A part that runs over a wide temperature range should be trimmed again as its temperature moves, or the host should move its data table with temperature. A code outside the window is held at the end code, and the procedure reports the code that it needed.

## Power-up

VPIX and VDDL may come up in either order. While VDDL is absent, each level shifter's cross-coupled pair is set by two 10.6 fF capacitors (X to VPIX, Y to VSS), so every row line starts low. With rst_n held low through the ramps (VPIX in 100 us and VDDL in 40 us, in both orders), the row lines of the written row stay at 3.4 mV or less and its OLED current at 36.5 pA or less at every corner (powerup bench, rows powerup_row_line and powerup_dark). The idle pixel's own current comes from leakage into its floating anode as VPIX rises. MRS is 1 um long to keep it below the black level at 70 C. The host should hold rst_n low until both supplies are up and release it in step with clk, because the sequencer has no reset synchroniser.

## Unmet and pending items

Every row of the specification is met at the five locked corners. signoff/pending holds two items of the project's own, from nine crossings of the specification's ranges that the locked corners leave out (`make crossed`, sweeps/crossed.toml, extracted array, outside CI):
- crossed_trim: the trim needs codes outside 0 to 31 at six crossings (ss_hot 44, fs_hot 37, ff_hot_rchigh 34, ss_cold_rclow -2, sf_cold -6, ff_cold -10). The trim holds them at the end code, with the offset left 18 to 99 mV off.
- crossed_code_law: code_law, now taken against the trim's target offset, reads 6.72% (ff_hot_rchigh) to 22.07% (ss_hot_high) at seven crossings where the trim is held at an end code (`signoff sim sweeps/crossed.toml codes --corner CROSSING -j 1`). Against an offset fitted again it reads 1.84 to 6.55%. Every other row holds at every crossing that `make crossed` ran.

The project row black_trim_range also fails. With the trim taken at 0 C at the corner's own VPIX and the part run at 70 C and VPIX 5.5 V, black reads 57.49 pA at ss_cold and 55.52 pA at fs_cold against 50 pA (design note on black with the trim taken at 0 C).

The design note on the offset against temperature records three attempts to cut the offset's slope. The one that works needs VINT, a host level, to fall 2.8 mV/K.
