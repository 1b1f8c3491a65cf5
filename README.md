# numpixcolumn

numpixcolumn is a hard-macro pixel column for an OLED-on-silicon micro-display driver in SKY130. Sixteen pixels share one data line. Each pixel holds an NMOS driver whose threshold is sampled onto a gate-to-source storage capacitor by a diode-connected settle, and the data step is coupled onto the gate through a second capacitor, so the driver's threshold mismatch cancels. A two-stage Miller buffer drives the data line, a trimmed resistor string sets the coupling reference VREF, 1.8 V to 5 V level shifters drive the row lines, and a SystemVerilog sequencer steps each row through reset, compensation, write and emission in a 7.7 us line.

```
 DIN ──► column_buffer ──► DATA (3 pF, 5 kohm line) ──┬──────────┬── ... ──┐
                                               ┌──────┴─────┐ ┌──┴────┐
 REFIN ─► vref_dac (res_high_po string, ──► VREF ─►│  pixel 0   │ │pixel 1│ ... pixel 15
 TRIM[4:0]   TG tree, 5 V follower)            └──────┬─────┘ └───────┘  (pixel_array,
 IBIAS ─► bias ─► IBUF, IDAC                          ANODE[n] ─► OLED ─► VCAT   end dummies)
 clk, rst_n, line_start ─► pixel_sequencer ─► level_shifter x6 ─► SEL PRE REF CMP WR EM
```

The design is a first cut at transistor level. Every analog block is drawn from kit devices and simulated on its schematic, with junction areas and estimated wire loads. The pixel array is drawn in layout, and the rest is not yet.

## Results

Every figure below comes from the `signoff run signoff/numpixcolumn.toml` that `bash .ci/run` made on a fresh clone on 2026-12-19, on the schematic at all five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot), the worst corner shown. No layout is drawn yet, so no figure is extracted. The run ended SIGNOFF OPEN, with every failure on the pending list, after 16 minutes on 8 cores.

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| midgray_sigma, mid-gray relative sigma before trim, 30 samples | at most 0.04 | 0.0118 | fs_cold | schematic |
| code_law, worst error against the square law after trim | at most 6% | 4.33% | ff_hot | schematic |
| code_first, code 1 after trim | 9 to 11 nA | 10.33 nA | tt | schematic |
| code_last, code 16 after trim | 90 to 110 nA | 101.8 nA | tt | schematic |
| black_current, black at 70 C with the corner's trim code | at most 50 pA | 36.8 pA | ss_cold at 70 C | schematic |
| droop, mid-gray over 8.3 ms at 70 C | at most 3% | 1.80% | ff_hot at 70 C | schematic |
| buffer_settle, full-scale step to 1 mV | at most 2 us | 0.90 us | fs_cold | schematic |
| static_power, OLED current excluded | at most 0.5 mW | 0.228 mW | tt | schematic |
| model_agreement | at most 3% | not built | | pending |
| column_midgray_typical, whole column at tt | 22.5 to 27.5 nA | 24.62 nA | tt | schematic |
| column_midgray, whole column, untrimmed | 12.5 to 50 nA | 22.2 to 30.1 nA | fs_cold, sf_hot | schematic |
| buffer_stability, phase margin | at least 60 deg | 71.5 deg | sf_hot | schematic |
| follower_stability, phase margin | at least 60 deg | 74.7 deg | ff_hot | schematic |
| logic_bench, logic_reset, flow_* | | not built | | pending |
| uncompensated_sigma (stretch) | no limit | 0.0957 at tt, up to 0.206 | sf_hot | schematic |
| compensation_gain (stretch, goal 5), the two rows' figures above in ratio | | 8.1 | | schematic |
| current_noise (stretch), estimate from .noise | at most 0.5% | 0.065% | fs_cold | schematic |
| column_history, mid-gray after white against after black | at most 1% | 0.021% | fs_cold | schematic |
| level_shifter_flip, worse edge into 1 pF | at most 50 ns | 4.1 ns | sf_hot, 4.5 V, 1.62 V | schematic |
| sequencer_write_start, WR rise after line start | 49.9 to 50.2 cycles | 50.07 | fs_cold | schematic |
| sequencer_overlap, switches sharing a node on together | at most 0 ns | 0 ns | every corner | schematic |
| vref_step, largest trim step | at most 8 mV | 7.91 mV | ss_cold | schematic |
| vref_window, 32 steps | at least 250 mV | 252.6 mV | ff_hot | schematic |

The trim codes that the codes bench picked were 16 at tt and ss_cold, 10 at fs_cold, 25 at ff_hot and 30 at sf_hot, of 0 to 31. The droop_gmin run (`make droop-gmin`, tt at 70 C, run by hand) read 1.396% at gmin 1e-17 S against 1.415% for the droop bench at 1e-16 S.

## Layout

layout/pixel_array.py draws pixel_array with gdstk (`make layout` writes build/gds/pixel_array.gds, and `make layout-plot` writes doc/pixel_array.png). One pixel cell is placed eighteen times up the column, sixteen rows and an end dummy at each end, all in the same orientation. The dummies' row lines and anodes are tied to VSS in the top cell.

![pixel and column](doc/pixel_array.png)

| item | size |
|---|---|
| pixel | 15 um wide (the column pitch) by 17.3 um |
| pixel_array | 15 um by 311.4 um, 4671 um2 |

The height is set by the two MIM capacitors stacked up the pixel. Their bottom plates keep capm.2b's 1.2 um from each other and from the next row, and C's plate carries a tab for its via2, which may not lie under capm. The four driver segments lie side by side under the capacitors, joined in pairs by diffusion beyond their gates. The switches sit in one line at the top of the pixel, with their gates running down to the six row lines on met2. DATA, VREF, VINT, VPIX and VSS run up the column on met1. DATA has VSS met1 on both sides and VSS met2 over it, so its coupling to G and C stays in the aF range (design note on the DATA shield).

`signoff run signoff/pixel_array.toml` (kind analog, extracted with capacitance only) ended SIGNOFF PASS:

| check | result |
|---|---|
| drc | no error in the kit's KLayout deck or in Magic's full rules |
| lvs | netgen matches cells/pixel_array.spice uniquely |
| data_coupling, DATA to G and to C of a held pixel (at most 0.03 fF) | 0.0067 to 0.0071 fF over the five corners, all from C, extracted |
| faults | tests/faults/data_guard.patch (the guards beside DATA left out) reads 0.264 to 0.266 fF and fails the row |

The coupling bench reads 0.0017 fF at tt on the schematic (`signoff sim signoff/pixel_array.toml coupling --corner tt --schematic`), which is its noise floor.

The models configuration simulates the extracted array too (the layout key of pixel_array in signoff/numpixcolumn.toml). At tt, with the schematic's figures for comparison:

| run | schematic | extracted |
|---|---|---|
| `signoff sim signoff/numpixcolumn.toml mismatch --corner tt --samples 0`, mid-gray | 27.85 nA in 11 s | 21.54 nA in 14 s |
| `signoff sim signoff/numpixcolumn.toml droop --corner tt --at temp=70`, droop | 0.737% (from 37.4 nA) in 55 s | 0.686% (from 31.5 nA) in 88 s |

The extraction puts 6.6 fF of wiring on G and 8.8 fF on C in each pixel, more than the 2 fF and 6 fF that the schematic used to estimate, so k and the mid-gray current fall.

## Use

Two commands do all of the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make demo` | builds the gm/ID tables and the RTL, runs the whole column at tt (sequencer in d_cosim, level shifters, buffer, VREF DAC, array and OLEDs) and writes doc/column_tt.png |
| `make test` | builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints the pending list |
| `make crossed` | runs the short benches and the mismatch bench at the crossed corners of sweeps/crossed.toml, outside CI, into build/crossed/ (about 40 minutes on three cores) |

`bash .ci/run` installs the Python packages in requirements.txt and calls `make test`.

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with d_cosim, and Icarus Verilog 13.
- The sky130A PDK under PDK_ROOT.
- Python 3.11 with numpy, matplotlib, pytest and gdstk.

## Ports

| port | level | function |
|---|---|---|
| DIN | 0.5 to 2.3 V | data from the host, changed at each line start |
| DATA | 0.5 to 2.3 V | buffered data line to the pixels |
| REFIN | 1.8 V through 1 kohm | host reference for the VREF string |
| TRIM[4:0] | VDDL | VREF trim code, 16 is the middle of the window |
| IBIAS | 1 uA into the macro | host bias current |
| VPIX | 4.5 to 5.5 V | pixel, buffer, follower and row line supply |
| VDDL | 1.62 to 1.98 V | logic, level shifter inputs and DAC switches |
| VINT | 0.2 V through 100 ohm | anode reset level |
| VCAT | -2.1 V | OLED cathode (off chip) |
| clk, rst_n, line_start | VDDL | sequencer clock (10 MHz), asynchronous reset and line start pulse |
| ANODE[15:0] | | one OLED anode a row |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: pixel, pixel_array, column_buffer_amplifier (and its unity-gain wrapper column_buffer), vref_divider and vref_follower (and their wrapper vref_dac), level_shifter, bias |
| rtl/ | pixel_sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, the OLED model and the shared fixture |
| model/ | gm/ID table builder, trim procedure, code law, the command benches that need the trim, and the crossed-corner runner |
| signoff/ | the configuration, the locked limits and the pending list |
| sweeps/ | configurations that CI never runs: the crossed corners |
| tests/ | pytest cases, planted faults in tests/faults/ |
| layout/ | the gdstk script that draws pixel_array, and its plot |
| doc/ | design review, design notes and plots |

## Sizing

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt in ngspice over L, VGS, VDS and VSB into build/gmid/. The device comments in cells/ give the gm/ID and current density taken from these tables.
