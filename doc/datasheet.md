# numpixcolumn datasheet

numpixcolumn is a hard-macro pixel column for an OLED-on-silicon micro-display driver in SKY130. It holds sixteen pixels on one data line, a two-stage Miller column buffer, a 5-bit trimmed VREF string with its follower, a VINT generator whose level falls with temperature, a gamma string with its reference amplifier and the column's code decoder, the bias mirrors, one 1.8 V to 5 V level shifter for each row line of the row being written and for each of the decoder's select lines, and a SystemVerilog sequencer that steps a row through reset, compensation, write and emission in a 7.7 us line. Each pixel samples its own driver's threshold onto a storage capacitor and couples the data step onto the gate through a second capacitor, so the driver's threshold mismatch cancels.

The pixel array is drawn (gdstk) and every figure that involves it comes from its extraction (capacitance only) unless the table says otherwise. The buffer, the VREF string, the VINT generator, the gamma reference and string, the code decoder, the bias and the level shifters are schematics with junction areas and estimated wire loads. The sequencer is RTL, and it has been taken through the kit's stock OpenROAD flow.

## Ports

| port | level | function |
|---|---|---|
| DIN | 0.5 to 2.3 V | analog data from the host, changed at each line start, used while SRC is low |
| CODE[4:0] | VDDL | data code, latched at line start: 0 is black, 1 to 16 the codes, 17 to 31 taken as 16 |
| SRC | VDDL | data source, latched at line start: low for DIN, high for the gamma tap that CODE selects |
| DATA | 0.5 to 2.3 V | buffered data line to the pixels |
| REFIN | 1.8 V through 1 kohm | host reference for the VREF string, the VINT generator and the gamma references |
| TRIM[4:0] | VDDL | VREF trim code from the trim procedure (trim/procedure.py) |
| IBIAS | 1 uA into the macro, flat with temperature | host bias current |
| VPIX | 4.5 to 5.5 V | pixel, buffer, follower and row line supply |
| VDDL | 1.62 to 1.98 V | logic, level shifter inputs and DAC switches |
| VINT | output, 0.30 V at 25 C falling 3.7 mV/K | anode reset level from the column's own generator, brought out for observation only |
| VCAT | -2.1 V | OLED cathode (off chip) |
| clk, rst_n, line_start | VDDL | sequencer clock (10 MHz), asynchronous reset and line start pulse |
| GTOP, T0 to T16 | outputs, 2.30 V and the table's levels at 25 C | top and taps of the gamma string, shared by up to eight columns' decoders. T5 holds still over temperature and the others move away from it by 0.28 %/K of their distance at tt |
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

The host writes the data table of benches/data_table.spice: black at 0.5 V, and codes 1 to 16 from 1.557 V in steps of 43.9 mV. The host trims VREF once for each part, by reading the currents of codes 1 and 16 and applying the code that trim/procedure.py returns (Temperature and the trim, below).

With SRC high the column makes its own data levels. The gamma string is a chain of equal res_high_po strips from GLOW at T0 (black) through T1 to T16 (codes 1 to 16) to GTOP. Three amplifiers hold it. The top one keeps T5, mid-gray's tap, at PIVOT, 0.969 REFIN at 25 C, and sources the string's 9.04 uA at GTOP. The bottom one sinks that current at T0 and keeps it at GLOW = 2.771 VBEP - 1.365 REFIN, with VBEP = 0.634 VBE + 0.366 PIVOT and VBE from a PNP of the reference's own at 0.5 uA: 0.500 V at 25 C and -3.45 mV/K at tt, moving 1.01 times with PIVOT. Every tap is therefore fixed at 25 C by REFIN and VBE and moves over temperature in proportion to its distance from T5, a span that grows 0.28 %/K about mid-gray, so that codes 1 and 16 keep their currents as the driver's scale falls. The third, the code term, reads the trim's five bits (TRIM[4:0], the VREF DAC's) through legs that they switch, and moves PIVOT, and with it every tap, with temperature in proportion to the code's distance from 14: the taps fall above 14 and rise below, by 34 uV/K a code above and 26 uV/K a code below in an operating-point run at tt (design note on the gamma span over temperature), and do not move at 25 C. The offset that the trim removes grows with absolute temperature, so a part whose process puts its code far from tt's needs its levels to move that way, and the code it needs then stays put from 0 to 70 C. The taps are fitted to the table at 25 C at REFIN as the column loads it (1.7876 V at tt, with the VREF string, the VINT generator and the gamma networks drawing through the host's 1 kohm). The sequencer latches CODE and SRC on the clock edge that takes the line start, and a change of either mid-line does nothing. Codes 17 to 31 are latched as 16, and reset clears both to 0 (black, DIN). Six more level shifters carry the latched CODE and SRC to the decoder's select lines at VPIX. The decoder is a five-level tree of 5 V transmission gates, with a last gate that chooses DIN or the selected tap for the buffer's input. The trim reads codes 1 and 16 through CODE in the same way as through DIN. Because the coded levels follow temperature and the DIN table does not, the two paths pick the same code only near 25 C.

The string and its references serve up to eight columns. Each column adds one decoder and its buffer's input (about 0.4 pF) to the tap it selects, and the benches load the string with eight of them. When eight columns move from code 0 to code 16 together, their inputs pull T16 down by more than 1 V, and the top amplifier's 1 MHz loop brings it back. DATA is within 1 mV of its tap 2 us after the line start.

The VINT generator makes VINT = 1.886 VBE - 0.5275 REFIN from one PNP (pnp_05v5_W3p40L3p40 at 0.5 uA, fed from the bias's IVINT mirror of IBIAS) and a res_high_po divider. VINT is 0.301 V at 25 C at tt with REFIN unloaded and 0.306 V in the column, where the VREF string's 10 uA through REFIN's 1 kohm lowers REFIN by 10 mV, and it falls 3.71 mV/K. The slope assumes that IBIAS is flat with temperature; an IBIAS that rises 1000 ppm/K makes it 0.049 mV/K shallower. A flipped voltage follower drives VINT, so it sinks the precharge's charge and the settle's current of the written row without leaving the loop to integrate them.

## Electrical characteristics

Unless a row says otherwise, min and max are over the five corners and typ is at tt. Each figure comes from `signoff run signoff/numpixcolumn.toml` (or signoff/pixel_array.toml and signoff/pixel_tile.toml for the coupling), as `make test` runs it, on commit bf83a7d in a fresh clone (`bash .ci/run`), and the bench column names the bench. Figures in the text below that are not in this table, name no run and speak of the DIN path come from the earlier sign-off run at a14453b, before the gamma reference's code term, and were not taken again. Between the two runs the table's DIN rows moved a little, for example the whole column's mid-gray at tt from 23.65 to 23.71 nA, and midgray_sigma, whose draws changed with the new devices, from 0.0097 to 0.0073 at tt. "Extracted" is the extracted pixel array with schematic buffer, DAC, VINT generator, gamma reference and string, decoder, bias and level shifters, "schematic" a bench that holds no array.

| parameter | conditions | min | typ | max | limit | unit | bench | view |
|---|---|---|---|---|---|---|---|---|
| mid-gray current, whole column | code 5, trim code 15, sequencer and level shifters | 16.41 (ff_hot) | 23.71 | 30.31 (ss_cold) | 12.5 to 50, 22.5 to 27.5 at tt | nA | column | extracted |
| code 1 current | after trim | | 10.28 | | 9 to 11 | nA | codes | extracted |
| code 16 current | after trim | | 103.8 | | 90 to 110 | nA | codes | extracted |
| error against the square law | sixteen codes after trim, at the trim's target offset, with the scale that makes the worst error least | 2.726 (fs_cold) | 3.697 | 5.535 (ff_hot) | at most 6 | % | codes | extracted |
| mid-gray relative sigma | 30 mismatch samples, before trim, generator and gamma blocks in every sample | 0.006714 (ss_cold) | 0.007329 | 0.008414 (ff_hot) | at most 0.04 | | mismatch | extracted |
| mid-gray relative sigma without the compensation phase | 30 samples | 0.07418 (ss_cold) | 0.08087 | 0.08442 (ff_hot) | none | | mismatch | extracted |
| black current | 70 C, the corner's own trim code | 10.83 (ff_hot) | 17.30 | 25.24 (ss_cold) | at most 50 | pA | black | extracted |
| black current, trim at either end of the range | 70 C, trim at 0 or 70 C at the corner's VPIX, run at VPIX 4.5 and 5.5 V | 18.08 (ff_hot) | 24.24 | 32.67 (ss_cold) | at most 50 | pA | black_trim | extracted |
| mid-gray against temperature | code trimmed at 25 C, 0, 25 and 70 C, magnitude | 0.01470 (tt) | 0.01470 | 0.1771 (ss_cold) | at most 0.2 | %/K | tempco | extracted |
| droop | mid-gray over 8.3 ms, 70 C | 0.6002 (ss_cold) | 0.7669 | 0.9994 (ff_hot) | at most 3 | % | droop | extracted |
| current noise, estimate | mid-gray, driver 1 Hz to 1 kHz and VINT's two samples, from .noise | 0.06585 (sf_hot) | 0.08550 | 0.09064 (fs_cold) | at most 0.5 | % | noise | extracted |
| mid-gray after white against after black | whole column | 0.005947 (tt) | 0.005947 | 0.03435 (fs_cold) | at most 1 | % | column | extracted |
| buffer settling | full-scale step to 1 mV | 0.7157 (tt) | 0.7157 | 0.8953 (fs_cold) | at most 2 | us | settle | extracted |
| buffer phase margin | unity gain, with its load | 70.81 (sf_hot) | 80.25 | 88.30 (fs_cold) | at least 60 | deg | buffer_loop | extracted |
| VREF follower phase margin | unity gain, the pixel array (its REF switches, on schematic) and 1 pF of VREF line wire | 74.69 (ff_hot) | 75.67 | 76.39 (ss_cold) | at least 60 | deg | follower_loop | schematic |
| VINT at 70 C | no pixel load | 121.7 (sf_hot) | 133.8 | 142.7 (fs_cold) | at least 64.5 | mV | vint_level | schematic |
| VINT offset | sigma of 30 samples at 70 C | 0.9926 (sf_hot) | 1.003 | 1.008 (fs_cold) | at most 1.5 | mV | vint_level | schematic |
| VINT generator phase margin | row 0 at the end of its settle, and every row held | 64.57 (sf_hot) | 67.70 | 71.18 (fs_cold) | at least 60 | deg | vint_loop | extracted |
| VINT where the switches open | written row at codes 0, 5 and 16, VINT where MWR opens less VINT where MCMP opens | 0.07710 (ss_cold) | 0.1044 | 0.1334 (ff_hot) | at most 0.2 | mV | vint_settle | extracted |
| static power | OLED current excluded, gamma reference and string included | | 0.3214 | | at most 0.5 | mW | power | extracted |
| VREF trim step | largest of 31 | 7.894 (ff_hot) | 7.901 | 7.906 (ss_cold) | at most 8 | mV | dac | schematic |
| VREF trim window | 32 codes | 252.6 (ff_hot) | 252.8 | 253.0 (ss_cold) | at least 250 | mV | dac | schematic |
| level shifter, worse edge | 1 pF of row wire, VPIX 4.5 and 5.5 V, VDDL 1.62 and 1.98 V | 3.534 (tt) | 4.193 | 5.106 (fs_cold) | at most 50 | ns | levelshift | schematic |
| WR rise after line start | at the 5 V row line | 50.05 (sf_hot) | 50.06 | 50.07 (fs_cold) | 49.9 to 50.2 | cycles | rowdrive | schematic |
| overlap of switches that share a node | at the 5 V row lines | 0 | 0 | 0 | at most 0 | ns | rowdrive | schematic |
| row lines at power-up | VPIX and VDDL in either order, rst_n low | 1.890 (sf_hot) | 2.822 | 3.400 (ss_cold) | at most 200 | mV | powerup | extracted |
| OLED current at power-up | row 0, during and after the ramps | 0.04253 (fs_cold) | 0.7809 | 35.83 (sf_hot) | at most 50 | pA | powerup | extracted |
| DATA coupling to G and C | held pixel, full-scale DATA steps | 0.0067 (ss_cold) | 0.0068 | 0.0071 (ff_hot) | at most 0.03 | fF | coupling (pixel_array) | extracted |
| neighbour's DATA coupling to G and C | three columns tiled at the 15 um pitch | 0.0074 (sf_hot) | 0.0075 | 0.0078 (ss_cold) | at most 0.03 | fF | tile_coupling (pixel_tile) | extracted |
| pixel model against transistors | mid-gray | 0.5151 (fs_cold) | 0.6723 | 1.444 (ff_hot) | at most 3 | % | model | model against extracted |
| gamma tap error | worst of T0 to T16 against the table, eight decoders and buffer inputs on the string | | 0.04225 | | at most 1 | mV | gamma_taps | schematic |
| gamma reference and string power | from VPIX | | 76.68 | | at most 80 | uW | gamma_taps | schematic |
| DATA settling through CODE | eight columns from code 0 to 16 and back, DATA against its tap 2 us after the line start | 0.2591 (ff_hot) | 0.3208 | 0.5150 (fs_cold) | at most 1 | mV | gamma_settle | extracted |
| buffer input through CODE, 1 us after the line start | as above, against its tap | 26.83 (fs_cold) | 27.20 | 36.48 (sf_hot) | budget 1, unmet (signoff/pending) | mV | gamma_settle | extracted |
| gamma reference phase margin | eight decoders on the tap beside FB or on T16 | 66.75 (sf_hot) | 74.00 | 78.18 (fs_cold) | at least 60 | deg | gamma_loop | schematic |
| error against the square law through CODE | sixteen codes after a trim through CODE, at the trim's target offset, with the scale that makes the worst error least | 3.226 (fs_cold) | 3.700 | 5.149 (ff_hot) | at most 6 | % | codes_coded | extracted |
| CODE 1 current | after a trim through CODE | | 10.28 | | 9 to 11 | nA | codes_coded | extracted |
| CODE 16 current | after a trim through CODE | | 103.8 | | 90 to 110 | nA | codes_coded | extracted |
| mid-gray relative sigma through CODE 5 | 30 samples, gamma reference and string in every sample | 0.01038 (ss_cold) | 0.01099 | 0.01203 (ff_hot) | at most 0.04 | | mismatch_coded | extracted |
| mid-gray current, whole column through CODE | CODE 5 after CODE 16, trim code 15, at tt | | 23.71 | | 22.5 to 27.5 | nA | column_coded | extracted |
| mid-gray after white against after black through CODE | whole column at tt | | 0.005946 | | at most 1 | % | column_coded | extracted |
| error against the square law through CODE at 0 C | sixteen codes at the code trimmed through CODE at 25 C, at the trim's target offset, with the scale that makes the worst error least | 3.226 (fs_cold) | 3.478 | 4.387 (sf_hot) | at most 6 | % | span | extracted |
| error against the square law through CODE at 70 C | as above, at 70 C | 3.604 (ss_cold) | 3.823 | 5.149 (ff_hot) | at most 6 | % | span | extracted |
| trim through CODE at 0 C against 70 C | codes that the trim needs | 0 (tt) | 0 | 1 (ss_cold) | at most 1 | codes | span | extracted |
| CODE 5 against temperature | code trimmed through CODE at 25 C, 0, 25 and 70 C, magnitude | 0.01220 (fs_cold) | 0.01680 | 0.05780 (ff_hot) | at most 0.2 | %/K | span | extracted |
| CODE 1, 5 and 16 against temperature, worst | as above | 0.01680 (tt) | 0.01680 | 0.06430 (ff_hot) | goal 0.2 (stretch) | %/K | span | extracted |
| pixel model against transistors, worst code | all sixteen codes | 0.3655 (ss_cold) | 0.3811 | 1.094 (ff_hot) | at most 3 (stretch) | % | model | model against extracted |
| sequencer bench | failures over every cycle | | 0 | | at most 0 | | logic | RTL |
| sequencer reset test | unknown outputs | | 0 | | at most 0 | | logic | RTL |
| sequencer setup slack | slow (ss_100C_1v60), fast (ff_n40C_1v95), 5% derate, 100 ns | 77.64 (slow) | | 79.05 (fast) | at least 0 | ns | flow | routed |
| sequencer hold slack | as above | 0.142 (fast) | | 0.538 (slow) | at least 0 | ns | flow | routed |
| routing violations | stock OpenROAD flow, sky130hd | | 0 | | at most 0 | | flow | routed |
| area | pixel 15 um by 17.3 um, 18 places | | 4671 | | none | um2 | pixel_array | layout |

With the pixel array alone on VREF, without the line wire, the margin falls below 60 deg.

With an offset fitted again through codes 1 and 16, the error against the square law reads 2.70 (fs_cold), 3.48 and 5.24% (ff_hot). The generator takes 14.66 uW at tt and 25 C, REFIN's share included (`signoff sim signoff/numpixcolumn.toml vint_level --corner tt --samples 0 --at temp=25`), and 16.2 to 16.4 uW at 70 C over the corners in the sign-off run at a14453b.

Through DIN the trim picks codes 14 (tt), 19 (ss_cold), 12 (ff_hot), 12 (fs_cold) and 19 (sf_hot), each at the corner's own temperature (codes bench in the sign-off run), and every bench that does not trim runs at code 15, which the trim picked at tt when the VREF window moved.

## Curves

Current against code at the five corners, at trim code 11. The lines are the pixel model, with its parameters from block runs at each corner, and the points are the extracted array written through the buffer and DAC (`make model-records`, model against the extracted array).

![current against code](current_vs_code.png)

Current against CODE at the five corners, written through the gamma string and the decoder, each corner trimmed through CODE at its own temperature (`make coded-curves`, which runs `signoff sim signoff/numpixcolumn.toml codes_coded_curve --corner CORNER`, extracted array). Through CODE the trim picks codes 14 (tt), 26 (ss_cold), 3 (ff_hot), 18 (fs_cold) and 8 (sf_hot), within a code of the codes it picks at 25 C, because the coded levels follow temperature and the trim code.

![current against CODE](current_vs_code_coded.png)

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

Every parameter comes from block runs that the model bench (`python3 -m benches.model_bench`) makes at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Row 0 of the extracted array is written through the column's own buffer and DAC at codes 1 and 16 in the column bench's own deck, with its OLED in place and the VINT generator carrying the row, and in emission the cathode is stepped by -0.2 to +0.2 V. Its gate's steps give VGS_comp, k, q_write, q_emit, s and the bootstrap loss against the anode as measured, and the same run gives VREF during the compensation, VINT just before CMP and SEL fall, and DATA during the write, from which the data level of every code follows. The driver's I-V in place, with its gate held by a source and its anode at 0.2 to 1.0 V, gives the driver law, and the bench OLED's I-V gives its law. The model never sees the current that it is held against, a separate run of the column at mid-gray (code 5, trim code 11) with the OLED in place.

| corner | VINT before SEL falls (V) | VREF in the compensation (V) | k | VGS_comp (V) | bootstrap loss | driver fit, worst (%) | anode (V) | model (nA) | transistors (nA) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3071 | 1.6061 | 0.656 | 1.181 | 0.159 | 2.35 | 0.596 | 23.15 | 22.99 | 0.67 |
| ss_cold | 0.4044 | 1.6074 | 0.666 | 1.298 | 0.148 | 2.70 | 0.660 | 30.13 | 29.97 | 0.55 |
| ff_hot | 0.1298 | 1.6044 | 0.637 | 1.030 | 0.172 | 3.28 | 0.482 | 16.17 | 15.94 | 1.44 |
| fs_cold | 0.4049 | 1.6076 | 0.666 | 1.310 | 0.148 | 2.97 | 0.654 | 26.96 | 26.82 | 0.52 |
| sf_hot | 0.1272 | 1.6041 | 0.637 | 1.018 | 0.173 | 3.23 | 0.490 | 18.37 | 18.17 | 1.09 |

These are the model bench's figures (row model_agreement, at most 3%) in the sign-off run. The driver fit's worst point lies at 0.5 nA. Over the emission range it is within 0.5%. The model reads 0.52 to 1.44% high against the column, and its worst code against the codes run on the transistors reads 0.37 to 1.09% (stretch row model_code_agreement). At the hot corners the per-code error is a hump in the middle codes, because the gate's step at EM rise is taken at codes 1 and 16 and interpolated between them (design note on the model's gate steps with the generator).

`make model-records` runs the model per code at each corner (`signoff sim signoff/numpixcolumn.toml model_records --corner CORNER`, parameters from the extracted array) and writes every figure to doc/model_records.md. The transistor points there are the extracted array with all sixteen rows written through the buffer and DAC at trim code 11. Square-law error is each code's current against a (VDATA - V0)^2 through codes 1 and 16, which is what the trim leaves. Droop is taken with the parameters found again at 70 C and the gate's drift from a 1.1 ms hold of row 0 at codes 1, 5 and 16 with its anode held at its emission level, interpolated between them.

| corner | model against transistors, worst code (%) | square-law error, worst code (%) | droop at 70 C, code 5 (%) | droop at 70 C, worst code (%) | noise 1 Hz to 1 kHz, code 5 (%) | sampled kT/C, code 5 (%) |
|---|---|---|---|---|---|---|
| tt | 0.57 | 3.60 | 0.862 | 1.079 | 0.0077 | 0.155 |
| ss_cold | 0.73 | 2.15 | 0.681 | 0.849 | 0.0070 | 0.131 |
| ff_hot | 1.25 | 5.70 | 1.121 | 1.365 | 0.0090 | 0.180 |
| fs_cold | 0.59 | 3.11 | 0.744 | 0.939 | 0.0072 | 0.144 |
| sf_hot | 1.09 | 4.17 | 1.109 | 1.363 | 0.0085 | 0.167 |

The records were taken with the gate steps from the column's own deck, before the VREF window moved, at trim code 11, which gives the VREF that code 14 gives now. Its droop at mid-gray is 12 to 14% above the droop bench's on the transistors (0.767% at tt, 1.000% at sf_hot). Its drift is taken from the first 1.1 ms of a hold with the anode held by a source and carried over the whole frame. Where the difference arises was not traced further. The model's band noise holds the gate with an ideal source, and the noise bench, which holds it through the precharge switch as a follower, reads 0.060% for the driver at tt. Both are estimates. The sampled kT/C is frozen for a frame and changes from one frame to the next, so it appears as temporal noise at the frame rate. It leaves out VINT's own sampled noise, which the noise bench adds (0.099% at tt). The gate's capacitance from a 1 fC step in the hold is 141 fF at tt (131 to 152 fF over the corners).

## Mismatch budget

The compensated mid-gray sigma is set by the column, not by the pixel. We ran the model bench on the 30 mismatch samples at tt (`signoff sim signoff/numpixcolumn.toml model --corner tt --samples 30`, from `make datasheet-plots`), so that each sample gives the model's parameters together with VREF during the compensation, DATA during the write and VINT at CMP fall, all from one draw. The model then carries each sample's column levels (VREF and DATA) alone, with the samples' mean pixel, and each sample's pixel alone, with the mean column levels. VINT is set by the column's own generator, but it acts through the compensation, so its offset falls in the pixel's part here.

| part | spread | mid-gray relative sigma |
|---|---|---|
| column: VREF (1.59 mV) and DATA (1.40 mV), DATA - VREF 2.25 mV, times k = 0.656 | 1.47 mV at G | 0.0095 |
| pixel after compensation: driver, switches, capacitors, and VINT (0.93 mV) | | 0.0028 |
| both, model | | 0.0099 |
| both, transistor runs of the same samples | | 0.0104 |

The two parts are uncorrelated (correlation -0.01). At mid-gray the current moves by d ln(I)/dV(G) = 6.48 /V. VGS_comp spreads by 1.95 mV from one sample to the next, but it follows the driver's own threshold, and the pixel's whole part of the current's spread is 0.28%, up from 0.17% with the host's fixed VINT. The budget was taken before the gamma blocks joined every sample and has not been taken again. The mismatch bench's own figure at tt is now 0.0092 from its own 30 samples (row midgray_sigma), and the worst corner reads 0.0098 at fs_cold. The column's offsets come from the buffer's and the VREF follower's input pairs, so a larger input pair in either is the lever if the figure must fall. Without the compensation phase the same pixels spread by 0.0835 at tt, set by the precharge switch's threshold (README, What sets the mismatch figures).

## Temperature and the trim

With VINT held at a fixed level, the mid-gray current at a fixed trim code rose 1.03 %/K at tt from 0 to 70 C. The settle ends further above threshold as mobility falls with temperature, and the OLED's -2 mV/K lowers the anode and with it the body term in emission. The generator's VINT falls 3.71 mV/K and cancels most of this. Trimmed at 25 C at the corner's own process and supply and then run at 0, 25 and 70 C, mid-gray moves by the following (tempco bench, extracted, row midgray_tempco, at most 0.2 %/K):

| corner | 0 C (nA) | 25 C (nA) | 70 C (nA) | slope (%/K) | trim code at 25 C |
|---|---|---|---|---|---|
| tt | 24.16 | 23.94 | 23.93 | -0.012 | 14 |
| ss_cold | 20.88 | 21.88 | 23.56 | +0.174 | 26 |
| ff_hot | 26.54 | 25.31 | 23.53 | -0.168 | 3 |
| fs_cold | 24.33 | 24.75 | 25.43 | +0.063 | 18 |
| sf_hot | 23.23 | 22.78 | 21.96 | -0.080 | 9 |

The slow corners still rise and the fast ones fall by about the same amount, which is why the slope was set at -3.72 mV/K (design note on the VINT level and slope). These are the tempco bench's runs in the sign-off run (the VREF window three codes lower than before, so that ff_hot's trim at 25 C is no longer held at 0).

![mid-gray against temperature](midgray_temperature.png)

Mid-gray against temperature at the code trimmed at 25 C, with the generator (solid) and with VINT held at the generator's own 25 C level (dashed), at each corner (`make temperature-curves`, extracted array). From 0 to 70 C mid-gray spans 1.1% of its 25 C value at tt and 12.4% at worst (ss_cold) with the generator, and 67 to 78% with VINT held. The held curves are a comparison only, with a bench source in place of the generator.

Through CODE the gamma string's span grows 0.28 %/K about mid-gray's tap, and the code term moves the whole string with temperature in proportion to the trim code's distance from 14, so the whole law, not only mid-gray, holds its currents over temperature at every corner, and the code that the trim needs stays put. The span bench trims through CODE at 25 C at the corner's process and supply, runs the sixteen codes at that code at 0 and 70 C, and trims again at 0 and 70 C (span bench in the sign-off run, extracted array, schematic gamma blocks):

| corner | trim code needed at 0 / 25 / 70 C | error against the square law at 0 / 70 C (%) | codes 1 / 5 / 16 (%/K) |
|---|---|---|---|
| tt | 14 / 14 / 14 | 3.48 / 3.82 | -0.003 / -0.017 / -0.007 |
| ss_cold | 26 / 27 / 27 | 3.69 / 3.60 | +0.033 / +0.013 / +0.011 |
| ff_hot | 3 / 3 / 3 | 4.26 / 5.15 | -0.064 / -0.058 / -0.032 |
| fs_cold | 18 / 18 / 19 | 3.23 / 3.97 | +0.033 / +0.012 / +0.007 |
| sf_hot | 9 / 9 / 8 | 4.39 / 4.86 | -0.026 / -0.027 / -0.013 |

![codes 1, 5 and 16 against temperature through CODE](span_temperature.png)

Codes 1, 5 and 16 through CODE against temperature at the code trimmed at 25 C at each corner (`make span-curves`, extracted array). Each curve has three points, at 0, 25 and 70 C. At tt they bend rather than tilt, by about 1% at 0 C, and away from tt every code moves with mid-gray. A host that drives DIN must scale its levels about mid-gray with temperature as the string does, by 0.28 %/K of their distance from mid-gray's level, and shift them with the part's trim code as the code term does.

The trim is a production step that may be taken once, at any temperature from 0 to 70 C, with VPIX at the part's own supply. The host reads the currents of codes 1 and 16, trim/procedure.py solves the square law for its offset and returns the code that moves the offset onto the table's, and the trim reads again at the code it picked, at most three reads in all. Through DIN the two-point offset still moves 1.0 to 1.6 mV/K, because the driver's scale falls with temperature while its mid-gray current stays put, so the code that the trim returns through DIN depends on the temperature at which it is taken; at the corners' own temperatures it picks codes 12 to 19. Through CODE it returns the same code, or one code apart, from 0 to 70 C. Black stays below 50 pA at 70 C whether the trim was taken at 0 C or at 70 C and whether the part then runs at 4.5 V or 5.5 V (row black_trim_range). The data table sits 71 mV below the one laid out for the host's fixed 0.2 V VINT, which puts the 32-code window in the middle of the codes that the corners and the crossings need. A code outside the window is held at the end code, and the procedure reports the code that it needed.

## Power-up

VPIX and VDDL may come up in either order. While VDDL is absent, each level shifter's cross-coupled pair is set by two 10.6 fF capacitors (X to VPIX, Y to VSS), so every row line starts low. With rst_n held low through the ramps (VPIX in 100 us and VDDL in 40 us, in both orders), the row lines of the written row stay at 3.4 mV or less and its OLED current at 36.5 pA or less at every corner (powerup bench, rows powerup_row_line and powerup_dark). The idle pixel's own current comes from leakage into its floating anode as VPIX rises. MRS is 1 um long to keep it below the black level at 70 C. The host should hold rst_n low until both supplies are up and release it in step with clk, because the sequencer has no reset synchroniser.

## Unmet and pending items

Every row of the specification is met at the five locked corners. signoff/pending holds four items of the project's own. The first is the decoded level's timing at the buffer's input:
- gamma_input_1us: when eight columns move from code 0 to code 16 together, the buffer's input is still 26.8 (fs_cold) to 36.5 mV (sf_hot) from its tap 1 us after the line start, against the plan's 1 us (gamma_settle bench). DATA is within 0.52 mV of its tap 2 us after the line start at every corner, which the gamma_settle row holds.

The second is the references' share of the coded path's mismatch:
- gamma_end_offset: the gamma references' offsets spread code 16's tap by 2.43 to 2.46 mV sigma and code 1's by 2.15 to 2.16 mV over 30 samples at each corner (mismatch_coded bench), against the architecture's 2 mV for either end. Most of it is the code term's offset, which moves every tap of every column alike and which the trim removes with the VREF follower's own (design note on the gamma reference's code term).

The last two come from nine crossings of the specification's ranges that the locked corners leave out (`make crossed`, sweeps/crossed.toml, extracted array, outside CI, through CODE, on the design with the code term but for its Miller capacitor, which moves no DC level):
- crossed_trim_spread: at ff_hot_low (ff at 4.5 V, res and cap low) the trim through CODE needs codes 2, 1 and 0 at 0, 25 and 70 C, 2 codes apart against trim_spread's one. Every other crossing drifts by at most one code, every crossing needs a code inside 0 to 31, and code_law through CODE reads 3.60 to 4.39% at the crossings' own temperatures.
- crossed_trim_margin: over 0 to 70 C the crossings need codes 0 to 31, all inside the window but 32 codes, against the 28 that keep two codes free at each end. The coarse offset trim of the string's ends that would give that margin has not been built.

