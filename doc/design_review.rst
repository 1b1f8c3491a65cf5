Design review
=============

The plan was reviewed before any circuit existed, and a second review of the plan followed. Each finding below was worked as a failing case. The table gives our fix and the run that now covers it. Figures name their run and their view. Since the array was drawn, every bench that holds it simulates its extracted layout (capacitance only), while the buffer, the VREF DAC, the bias and the level shifters are still schematics.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The coupling node floated through reset when its reset switch shared the CMP line, so the previous frame's data moved the settled gate. Mid-gray after black read 6 to 12% above mid-gray after white.
     - MRC has its own row line REF, high from reset to the end of compensation.
     - column bench, row column_history (mid-gray after white against after black, at most 1%)
   * - R2
     - high
     - The settle ends 0.13 to 0.2 V above threshold, and the body effect raises the threshold in emission. Neither was in the first emission formula.
     - Both are systematic. The data table is laid out from the simulated pixel, and the trim removes the offset at each corner.
     - codes and black benches
   * - R3
     - high
     - With k of 0.45 to 0.5 and the trim window at 0.74 to 1.06 V, black at 70 C read 150 to 800 pA.
     - k is 0.68 on the schematic, a little less on the extracted array, and the window sits at 1.51 to 1.76 V at tt, with code 16 at 2.287 V. The design notes on black current and on the trim window give the runs.
     - black bench, row black_current at every corner
   * - R4
     - high
     - ngspice's default gmin drains the held gate and coupling node, and reads as tens of percent of droop.
     - Every bench that holds a floating node runs with gmin of 1e-15 S or less, and the droop bench at 1e-16 S. The droop_gmin bench repeats the droop run at 1e-17 S.
     - droop_gmin bench (`make droop-gmin`): 0.649% at 1e-17 S against 0.667% for the droop bench at 1e-16 S, tt and 70 C, extracted array. On the schematic with its estimated wire loads the pair read 1.396% and 1.415%, and 1.605% at 1e-15 S, which the design note on droop and gmin covers.
   * - R5
     - high
     - Four separate diffusions on G and C leak about 65 fA at 70 C, which is 4.9% droop.
     - MRG and MCMP share one diffusion on G, and MWR and MRC one on C (half the junction area on each device), in the schematic and in the drawn pixel. CST and the driver give about 140 fF on G.
     - droop bench, row droop: 0.53% (ss_cold) to 0.86% (sf_hot) at 70 C, extracted array (`signoff sim signoff/numpixcolumn.toml droop --corner CORNER --at temp=70`)
   * - R6
     - high
     - A trim solved from interior gray levels misses the best offset by 30 mV.
     - The trim reads codes 1 and 16.
     - codes bench, tests/test_trim.py
   * - R7
     - medium
     - A driver in moderate inversion and the anode's rise across the codes leave a code-law error near 6%.
     - Four 15 um segments, 0.42 um wide (gm/ID about 10 at 10 nA). The data table stays evenly spaced.
     - codes bench, row code_law
   * - R8
     - medium
     - A mismatch sample is one column, so the buffer and follower offsets count.
     - The mismatch bench holds the buffer, the VREF DAC and the array in every sample. Input pairs of 192 um2 (buffer) and 160 um2 (follower).
     - mismatch bench, row midgray_sigma
   * - R9
     - medium
     - The cross-coupled shifter needs its largest pull-down ratio at a corner that no run covered.
     - Five corners, and a shifter sized at twice the worst ratio found. The sweep put the worst point at ss with VPIX 5.5 V and VDDL 1.62 V, not at fs. The design note on the level shifter's worst corner gives the sweep.
     - levelshift bench, row level_shifter_flip
   * - R10
     - medium
     - DATA steps every line while other pixels hold, and 0.18 fF of coupling to G or C costs 3%.
     - The droop bench steps DATA full scale on every line. In the drawn pixel DATA has VSS met1 on both sides and VSS met2 over it, and C reaches its plate on met1 beyond the guard.
     - coupling bench, row data_coupling of signoff/pixel_array.toml: 0.0067 to 0.0071 fF over the five corners, extracted (`signoff run signoff/pixel_array.toml`)
   * - R11
     - medium
     - CI time on a 2-core machine and an unbounded droop transient.
     - The droop transient has an explicit largest step of 1 us. Every ngspice run uses one thread.
     - the CI log's times

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - medium
     - One 1 uA IBIAS feeds two blocks whose diode inputs would sit in parallel, so each gets about half, and the buffer-only benches hide it.
     - The bias cell takes the 1 uA into its own diode and mirrors 3 uA to the buffer and 1 uA to the follower, each output its own devices.
     - settle, buffer_loop, follower_loop and dac benches, each with the bias cell and both blocks connected
   * - C2
     - medium
     - Black is read at the default VREF code, while the trim lowers VREF at fast corners.
     - The black bench first trims at the corner's own temperature, then runs black at 70 C with that code.
     - black bench (prints trim_code and trim_needed)
   * - C3
     - medium
     - No run pairs VDDL 1.62 V with VPIX 5.5 V, where the shifter's contention is worst.
     - The level_shifter_flip row runs every corner at VPIX 4.5 and 5.5 V and VDDL 1.62 and 1.98 V, which covers fs at 0 C with 1.62 V and 5.5 V. Both output edges must complete within 50 ns, half of one guard cycle.
     - levelshift bench, row level_shifter_flip

Review of the first column
--------------------------

The first column was read against the kit's layout rules and its crossed corners before the array was drawn. Figures below name their run. The array is simulated from its extracted layout (capacitance only) wherever a bench holds it, and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - high
     - The offset of the square law moves about 3 mV/K of data at a fixed trim code, so the locked corners, which pair slow with cold and fast with hot, used most of the 32 codes, and a crossing of process against temperature needs a code outside them.
     - The drift was split into the settle's residual (64%, from mobility) and the body term under the OLED's -2 mV/K (36%). Three attempts to cut it are recorded in the design note on the offset against temperature. None fits the pixel and its host levels, so none is committed. The trim now reads again at the code it picks, the window was placed on the five locked corners of the extracted array (codes 1 to 30), and the crossings that still need a code outside it are listed in signoff/pending with their figures.
     - `make crossed` (design note on crossed corners), codes and black benches, row midgray_tempco (1.03 %/K at tt on the schematic, design note on the trim window)
   * - R13
     - medium
     - The uncompensated line was set by the precharge switch as a follower at a fixed PRE level, so it sat far from mid-gray away from tt, and its spread measured the switch more than the driver.
     - PRE of the open line is found for each corner on a nominal run (`make open-line`) and read from a generated table. The README and the design note on the uncompensated line say what sets each figure.
     - mismatch bench, rows midgray_sigma and uncompensated_sigma: the open line's 30-sample mean lies within 1.2% of the compensated mean at every locked corner, extracted array (1.13% at ss_cold in the sign-off run after MRS was lengthened)
   * - R14
     - high
     - Three 20 um driver segments and a 14 um wide CCP can't be drawn at a 15 um pitch.
     - Four 15 um segments laid along the column, CCP 13 um by 10.6 um, CST 10 um by 3.4 um, the same k, hold capacitance and driver length. The pixel is 15 um by 17.3 um.
     - DRC and LVS of pixel_array (`signoff run signoff/pixel_array.toml`), every row that holds the array on the extracted netlist
   * - R15
     - medium
     - `make demo` ran its plot without installing the Python packages.
     - One Makefile step installs requirements.txt (gdstk included) once, and demo, tables, pytest and test depend on it. .ci/run calls it.
     - `bash .ci/run` on a fresh clone
   * - R17
     - high
     - Under a layout fault only nets labelled in the top cell can be probed, so a coupling row that probes G and C inside a pixel would void rather than fail.
     - Row 0's G and C carry text labels (G0, C0) on metal in the top cell, and the coupling bench reads them there.
     - `signoff run signoff/pixel_array.toml --only faults`: tests/faults/data_guard.patch reads 0.264 to 0.266 fF against 0.03 fF and fails the row data_coupling

Review of the model, the logic and the power-up
-----------------------------------------------

The pixel model, the sequencer's bench and flow, and the column's power-up were worked through with concrete cases. Figures below name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R18
     - medium
     - CCP drawn short (8 um in place of 10.6 um, in the schematic and the layout alike, so LVS still matches) lowers k from 0.656 to 0.592 at tt. Every code's current falls with k squared, code 16 reads 80.25 nA against 90 nA after trim, and the model moves with it (k 0.656 to 0.592, mid-gray 23.58 nA to 15.28 nA, against 15.31 nA on the transistors, the model's error 0.23% in both).
     - None needed in the design. The case is the second circuit fault, tests/faults/coupling_capacitor_short.patch, built with `make layout`, and it is caught by the code_last row. The model bench reads k from the gate's step on the extracted array, so a slip in the drawn CCP reaches the model.
     - `[[fault]]` with fails = "spec:code_last"; `signoff sim signoff/numpixcolumn.toml codes --corner tt` and `model --corner tt` on a patched copy
   * - R19
     - high
     - Lines started every 77 cycles, as a 120 Hz frame of 1080 lines needs, lost every second start, because a start on the edge that ends a line was refused while busy was still high.
     - The sequencer also takes a start in the last cycle of a line (design note on line starts refused on the last cycle).
     - logic bench, row logic_bench (back-to-back lines at 77 cycles)
   * - R16
     - high
     - With VPIX up before VDDL, both pull-downs of each cross-coupled level shifter are off, so the pair can come up either way. With the sequencer in reset, row 0's six lines sat at 1.7 to 3.1 V at tt and at 5.06 V at ff_hot until VDDL arrived, and the OLED current peaked at 254.6 pA at ff_hot when they fell. Once the lines stayed low, the idle pixel itself still read 55.7 pA at sf_hot, from leakage into its floating anode as VPIX rose.
     - A 10.6 fF MIM capacitor from X to VPIX and one from Y to VSS set the pair with its row line low while VDDL is absent, and MRS is 1 um long (schematic and layout) to cut its leakage into the idle anode. The worst shifter edge grows from 3.89 to 4.82 ns (ss_cold). The design note on the level shifter at power-up gives the runs and the changes that were tried and dropped.
     - powerup bench, rows powerup_row_line (at most 0.2 V) and powerup_dark (at most 50 pA), at the five corners; levelshift bench, row level_shifter_flip

Review of the signed-off column, and of the generator that follows it
---------------------------------------------------------------------

With both configurations signed off, the column's tt waveforms were read, a fresh clone ran CI, short benches were run on the netlists, a three-column tile of the drawn array was extracted, and the plan's step to an on-chip VINT generator was worked through by hand. Every figure below comes from `signoff run signoff/numpixcolumn.toml` on the design as committed (extracted pixel array, schematic buffer, DAC, bias, generator, gamma reference and string, decoder and level shifters), unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R20
     - high
     - Black at ss with VPIX 5.5 V, trimmed at 0 C and run at 70 C, read 57.49 pA at ss_cold and 55.52 pA at fs_cold against 50 pA with the host's fixed VINT (design note on black with the trim taken at 0 C). The black row trimmed at the corner's own temperature, so the cold corners judged only the 0 C trim and no corner paired ss or fs with 5.5 V.
     - The VINT generator takes most of the trim's drift away, so the code that a 0 C trim leaves at 70 C is 16 codes from the 70 C code at ss rather than 35. A project row holds black at 70 C with the trim taken at 0 C and at 70 C at the corner's own VPIX, run at VPIX 4.5 and 5.5 V. The crossings add ss and fs at 70 C with VPIX 5.5 V. The datasheet states where the trim may be taken.
     - black_trim bench, row black_trim_range: 15.2 to 32.6 pA, worst at ss_cold with VPIX 5.5 V; black_current 10.9 to 25.0 pA; `make crossed` (crossed corners note)
   * - R21
     - medium
     - code_law fitted its offset again from the final codes 1 and 16, so the offset that the trim set was never judged (5.170% against 5.225% at sf_hot).
     - code_law is taken against the trim's target offset, and the refitted figure (law_error_refit_pct) is printed beside it. The law's tests hold cases where the two differ.
     - codes bench, row code_law: 2.73 to 5.48% (sf_hot), refitted 2.73 to 5.20%; tests/test_codes.py and tests/test_column_bench.py
   * - R22
     - medium
     - In a three-column tile at the 15 um pitch, the right-hand column's DATA put 0.0271 fF on every row's G, because the driver's gate poly ended 0.14 um from the cell edge.
     - The driver, its switches and the VPIX line moved 2 um left, so the gate poly ends 2.14 um from the edge. layout/pixel_tile.py draws three arrays at the pitch with row lines and VSS joined across the seams, and signoff/pixel_tile.toml runs DRC, LVS and extraction with one row. No planted fault guards the row, because the old drawing, at 0.027 fF, would not fail it (design note on a neighbour's DATA).
     - `signoff run signoff/pixel_tile.toml`, row neighbour_coupling: 0.0074 to 0.0078 fF against 0.03 fF; `signoff run signoff/pixel_array.toml`, row data_coupling: 0.0067 to 0.0071 fF
   * - R23
     - high
     - A VINT built as VBE less a multiple of delta-VBE needs a gain of about 9, which puts 14 mV of the amplifier's offset on VINT and 4.4% on mid-gray at fs_cold.
     - VINT = a VBE - b REFIN with a = 1.886 and the REFIN share from one res_high_po divider (cells/vint_reference.spice). The input pair is 3200 um2 a side, and the host diode and its copies in bias are w=4 l=16. VINT's noise, sampled at CMP fall and at WR fall, is added to the current noise estimate.
     - vint_level bench, row vint_offset: 1.014 to 1.046 mV sigma at 70 C over 30 samples (at most 1.5 mV); mismatch bench with the generator in every sample, row midgray_sigma 0.0089 to 0.0105; noise bench, current_noise 0.075 to 0.146%, of which VINT's share is the larger
   * - R24
     - high
     - A VINT of 0.2 V at 25 C falling 3.7 mV/K sits at 34 mV at 70 C, below 0 V at 3 sigma of a realistic offset, where the sink rails.
     - PNP sensing (pnp_05v5_W3p40L3p40 at 0.5 uA), V0 of 0.301 V at tt (0.306 V in the column, where the VREF string's current lowers REFIN), the data table laid out again 71 mV lower. The output is a flipped voltage follower whose sink keeps working at 60 mV.
     - vint_level bench, row vint_headroom: VINT at 70 C 120.2 (sf_hot) to 141.5 mV (fs_cold) against 64.5 mV, which is 60 mV plus three times the 1.5 mV offset budget
   * - R25
     - medium
     - The written row pushes 0.26 to 0.39 pC into VINT at the precharge, still carries 27 to 45 nA into it when CMP falls, and kicks S by +55 to -52 fC in the write while G floats. A generator with 2 pF and a 1.3 us time constant would still be 5.8 mV off at WR fall.
     - The flipped follower takes each kick up locally, so the 0.13 MHz outer loop never integrates it, and 2 pF on VINT and 5 pF on VBE hold the kicks in the follower's linear range. The row reads VINT where each falling edge starts. Read at the edges' midpoints the move is 0.38 to 0.44 mV, because the switches' own charge kicks VINT within their 10 ns edges, a step that is the same on every line (design note on the generator's write window).
     - vint_settle bench, row vint_settle: 0.085 to 0.101 mV against 0.2 mV at codes 0, 5 and 16; vint_loop bench, row vint_stability: 64.9 to 71.7 deg; tests/faults/vint_compensation.patch (the dominant-pole capacitor left out) reads -52.4 to -81.7 deg and fails vint_stability at every corner
   * - R26
     - medium
     - The open-line levels were found at a fixed 0.2 V VINT. With the generator, VINT runs from 0.40 V at 0 C to 0.13 V at 70 C, so a stale table would put the open line far from the compensated one. The gamma reference's offset is never sampled while the bench keeps DIN.
     - The table stores the VINT that each entry was found at, and the mismatch bench refuses an entry more than 7.5 mV (5 sigma of a sample's own offset) from the VINT of its run. `make open-line` found the levels again with the generator at the five corners and the nine crossings. Where PRE at its 2.5 V floor still leaves the open line above the compensated one (sf_hot), the search steps DIN down to 0.6 V. A second mismatch deck writes row 0 through CODE 5, with the gamma reference and string, the decoder, the buffer, the VREF DAC, the VINT generator, the bias and the array drawing their own mismatch in every sample. The reference's offset reaches the taps affinely (code 5's tap spreads by 0.96 to 1.00 mV sigma over the corners).
     - mismatch bench, rows midgray_sigma (0.0085 to 0.0098) and uncompensated_sigma; mismatch_coded bench, row midgray_sigma_coded: 0.0075 (sf_hot) to 0.0081 (fs_cold) against 0.04 over 30 samples at each corner; tests/test_open_line.py and tests/test_mismatch_bench.py
   * - R27
     - medium
     - The shared blocks were sized for one column, and a 12 uA gamma string holds 1 mV within 1 us for only five to eight columns.
     - The string carries 9.04 uA through 255 kohm, so no tap sits behind more than 9.7 kohm, and each column's decoder adds 11 to 16.5 kohm. Eight buffer inputs moving from code 0 to 16 pull T16 down by more than 1 V, so the reference's loop was made fast (crossing near 1 MHz, 150 kohm in series with its 1 pF Miller capacitor, 2 pF from GTOP to FB) rather than slow (design note on the gamma taps' kick at the line start). The gamma benches load the taps with eight decoders and eight buffer inputs, and column 0 of the settle bench is the whole column with the extracted array. The VINT generator, VREF DAC and bias serve one column each. The buffer's input reaches 1 mV of its tap 1.31 to 1.62 us after the line start, not within the plan's 1 us, and this stands in signoff/pending as gamma_input_1us.
     - gamma_settle bench, row gamma_settle: DATA 0.031 (ff_hot) to 0.099 mV (fs_cold) from its tap 2 us after the line start, against 1 mV; gamma_loop bench, row gamma_stability: 66.0 (sf_hot) to 81.7 deg (fs_cold); gamma_taps bench, rows gamma_taps 0.045 mV and gamma_power 60.5 uW at tt; tests/faults/gamma_tap_swap.patch (T9 and T10 swapped) fails gamma_taps
   * - R28
     - medium
     - `make demo`, the README's first command, failed on a fresh clone, because the column bench simulates the extracted array and demo built only the RTL and the packages.
     - demo depends on the layout, and .ci/run runs `make demo` on its fresh clone before `make test`.
     - `bash .ci/run` on a fresh clone

Review of the column with its VINT generator
--------------------------------------------

The generator's cells and its settle bench were read at every corner, codes 1 and 16 were read against temperature, and the plan's steps for the gamma string were worked through by hand. Figures below name their run. The array is simulated from its extraction and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R29
     - medium
     - vint_settle read VINT at 90% of each falling edge, while the switches open near half swing or lower, where VINT had moved 0.28 to 0.40 mV from CMP to WR. Read where each switch opens, the first design read up to 0.79 mV (ff_hot, code 16).
     - The bench finds where MCMP and MWR open from diode-connected copies of the switch at the pixel's own G and C, and reads VINT there. The kick that moves VINT comes from the written row's own CMP and REF edges, faster than either loop, so the VINT amplifier's output capacitor went from 2 pF to 12 pF (design note on the generator at the switches' openings). The gamma reference has a PNP of its own, because its pair's gate charge on the generator's VBE put 1.4 mV on VINT (design note on the gamma reference on VBE).
     - vint_settle bench, row vint_settle at codes 0, 5 and 16: 0.134 mV at ff_hot with the gamma reference attached (`signoff sim signoff/numpixcolumn.toml vint_settle --corner ff_hot`); vint_loop bench, row vint_stability
   * - R30
     - high
     - At the 25 C trim code, code 1 rose +0.27 %/K at tt and code 16 fell -0.29 %/K, so the law tilted about mid-gray and the trim's code depended on its temperature.
     - The gamma string's span grows 0.28 %/K about mid-gray's tap. The top amplifier holds T5 on 0.969 REFIN, and the bottom one holds T0 at 2.771 VBEP - 1.365 REFIN with VBEP = 0.634 VBE + 0.366 PIVOT, VBE from a PNP of the reference's own (design note on the gamma span over temperature). That left the trim drifting 2 to 4 codes at ss_cold, ff_hot and fs_cold, in proportion to the code that the part needs at 25 C. A third amplifier, the code term, now moves PIVOT, and GLOW with it, by about -29 uV/K for each trim code above 14, from legs that the trim's bits switch (attempt 3 in that note, and the design note on the gamma reference's code term). In the sign-off run at bf83a7d the trim needs at most one code more or less from 0 to 70 C at every corner, code_law at 0 and 70 C at the 25 C code reads 3.23 to 5.15%, and codes 1, 5 and 16 move at most 0.064 %/K; trim_spread and code_law_hot have left signoff/pending.
     - span bench, rows code_law_cold, code_law_hot, trim_spread, midgray_tempco_coded and code_tempco (stretch); driver_copy deck; `make crossed` (crossed corners note)
   * - R31
     - medium
     - The res and cap corner alone moved the trim by 10 codes at ss and 14 at ff, and nothing explained it.
     - Split by runs (design note on the trim code against the res and cap corner). The pixel's CST and CCP carry the whole cap part, through the residual that the 4 us settle leaves on G, which scales with the MIM capacitance on G. The res part is at most two codes, from the PNP's saturation current, which the kit ties to the p+ sheet resistance. Neither lies in a block that can be changed, so the window was placed on them, three codes lower, for the coded path (note on the trim window).
     - codes bench at the locked corners and the crossings, and the note's block-by-block reruns of the trim deck
   * - R32
     - medium
     - model_agreement rose to 1.67% with the generator, and the model missed code 1 by 2.5 to 3.3%, because its gate steps came from a run in which a bench source held the anode until emission.
     - The gate steps now come from the column's own deck, with the generator carrying the written row, and VINT is read just before CMP and SEL fall (design note on the model's gate steps with the generator). V(G,S) after compensation matches the column within 0.02 mV at tt. The model's worst code is printed as the stretch row model_code_agreement.
     - model bench, rows model_agreement 0.40 to 1.25% and model_code_agreement 0.57 to 1.25% (`signoff sim signoff/numpixcolumn.toml model --corner C`, run before the VREF window moved); doc/model_records.md
   * - R34
     - high
     - A resistive sum into the generator's VBE would draw about 0.4 uA from its 51 kohm and move VINT by 30 mV, while the generator's own rows, run without the reference, still passed.
     - A first cut took the generator's VBE at the gate of the bottom amplifier's PMOS pair, and its gate charge then moved VINT by 1.4 mV in the write window at ff_hot (vint_settle), so the gamma reference now has a PNP of its own and shares no node with the generator but REFIN. vint_level, vint_loop, vint_settle and the tempco bench run with the gamma reference and string attached.
     - vint_settle bench with the reference attached (design note on the gamma reference on VBE); vint_level, vint_loop and tempco benches with the reference attached
   * - R35
     - high
     - Weights that null tt leave the offset moving at ss and ff, and the trim through CODE would need more codes than the window holds.
     - The pivot sits on mid-gray's tap, so mid-gray keeps what the generator gives it. The drift at the other corners followed the code that the part needs at 25 C, about 0.0265 mV/K a code, because the offset's departure from typical grows with absolute temperature. A driver copy could not carry that term without hundreds of millivolts of process spread on the taps at 25 C, and was not built. The term is taken from the trim code itself: the code term moves every tap by about -29 uV/K a code above 14, which an ideal source of -26.5 uV/K a code showed to be enough at the five corners before it was built. Through CODE with the code term every crossing needs a code inside the window, 0 (ff_hot_low at 70 C) to 31 (ss_hot_high), against -1 to 33 before it, and code_law reads 3.60 to 4.39% at the crossings' own temperatures; the trim still drifts 2 codes at ff_hot_low, which stands in signoff/pending as crossed_trim_spread (crossed corners note; runs on the design with the code term before its strips became res_high_po and its Miller capacitor 4 pF, neither of which moves a DC level).
     - span bench at the five corners, rows trim_spread and code_law_hot; `python3 -m sweeps.crossed --benches codes_coded,span` (crossed corners note); signoff/pending item crossed_trim_spread
   * - R39
     - low
     - The follower's margin rests on 1 pF of estimated VREF line wire. With the pixel array alone on VREF it falls below 60 deg.
     - Datasheet and README name it.
     - follower_loop, 74.69 deg at ff_hot (sign-off run at bf83a7d)
