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

The design is a first cut at transistor level. Every analog block is drawn from kit devices and simulated on its schematic, with junction areas and estimated wire loads. No block is drawn in layout yet.

## Results

Figures come from `signoff run signoff/numpixcolumn.toml` on the schematic (no extraction yet) unless the table says otherwise. A row's limit is the specification's. Rows that are not met are listed in signoff/pending with their figures.

RESULTS_TABLE

## Use

Two commands do all of the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make demo` | builds the gm/ID tables and the RTL, runs the whole column at tt (sequencer in d_cosim, level shifters, buffer, VREF DAC, array and OLEDs) and writes doc/column_tt.png |
| `make test` | builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints the pending list |

`bash .ci/run` installs the Python packages in requirements.txt and calls `make test`.

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with d_cosim, and Icarus Verilog 13.
- The sky130A PDK under PDK_ROOT.
- Python 3.11 with numpy, matplotlib and pytest.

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
| model/ | gm/ID table builder, trim procedure, code law, and the command benches that need the trim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, planted faults in tests/faults/ |
| doc/ | design review, design notes and plots |

## Sizing

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt in ngspice over L, VGS, VDS and VSB into build/gmid/. The device comments in cells/ give the gm/ID and current density taken from these tables.
