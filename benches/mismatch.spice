mid-gray spread of one column, with and without compensation
* One sample is one column: buffer, VREF DAC and array draw their own mismatch. Row 0 is
* written mid-gray twice in the same run. The second line leaves out compensation: PRE is
* driven to vpre_open so that the gate is set by the precharge follower alone, and DIN moves
* to vdata_open. benches.mismatch_bench runs this deck and sets both levels from the corner's
* entry in open_line_levels.toml, where the open line carries the compensated line's current.
.include fixture.spice
.include ../cells/column_buffer.spice
.include rows_held.spice
.include data_table.spice
.option gmin=1e-15 klu

.include trim_typical.spice

* BUFFER AND HOST DATA
* DIN moves at the start of the second line, with a 20 ns edge
Vdin din_source 0 pwl(0 {vmid} 26u {vmid} 26.02u {vdata_open})
Rdin din_source din 1k
Xbuffer din data_near ibuf vpix 0 column_buffer

* ROW 0
* Line one from 2 us, compensated. Line two from 26 us, no compensation phase.
Vsel0 sel0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 9.1u {vdd} 9.11u 0 26.2u 0 26.21u {vdd} 33.1u {vdd} 33.11u 0)
Vpre0 pre0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 2.7u {vdd} 2.71u 0 26.2u 0 26.21u {vpre_open} 26.7u {vpre_open} 26.71u 0)
Vref0 ref0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 6.8u {vdd} 6.81u 0 26.2u 0 26.21u {vdd} 30.8u {vdd} 30.81u 0)
Vcmp0 cmp0_source 0 pwl(0 0 2.8u 0 2.81u {vdd} 6.8u {vdd} 6.81u 0)
Vwr0 wr0_source 0 pwl(0 0 7u 0 7.01u {vdd} 9u {vdd} 9.01u 0 31u 0 31.01u {vdd} 33u {vdd} 33.01u 0)
Vem0 em0_source 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 9.3u 0 9.31u {vdd} 26u {vdd} 26.01u 0 33.3u 0 33.31u {vdd})
Rsel0 sel0_source sel0 2k
Rpre0 pre0_source pre0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0_source cmp0 2k
Rwr0 wr0_source wr0 2k
Rem0 em0_source em0 2k

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save i(vlight0) v(vint)
tran 50n 48u
* VINT at CMP fall, held against the VINT that the open-line levels were found at
meas tran vint_v find v(vint) at=6.8u
meas tran compensated avg i(vlight0) from=22u to=24u
meas tran open avg i(vlight0) from=46u to=48u
let midgray_na = abs(compensated) * 1e9
let uncompensated_na = abs(open) * 1e9
print midgray_na uncompensated_na vint_v
.endc
.end
