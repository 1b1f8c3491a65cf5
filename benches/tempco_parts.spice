offset against temperature, split into compensation residual and body term
* Row 0 is written mid-gray once, as in the mismatch bench. V(G,S) and the anode are read at the
* end of compensation and in emission. Diode-connected copies of the driver stack, their source
* made to follow the anode, give the gate voltage at 10, 25 and 100 nA at each anode level.
.include fixture.spice
.include ../cells/column_buffer.spice
.include rows_held.spice
.include data_table.spice
.param vpre_level={vdd}
.option gmin=1e-15 klu

* TRIM AT THE MIDDLE CODE
Vtrim4 trim4_source 0 {vlogic}
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* BUFFER AND HOST DATA
Vdin din_source 0 {vmid}
Rdin din_source din 1k
Xbuffer din data_near ibuf vpix 0 column_buffer

* ROW 0
Vsel0 sel0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 9.1u {vdd} 9.11u 0)
Vpre0 pre0_source 0 pwl(0 0 2.2u 0 2.21u {vpre_level} 2.7u {vpre_level} 2.71u 0)
Vref0 ref0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 6.8u {vdd} 6.81u 0)
Vcmp0 cmp0_source 0 pwl(0 0 2.8u 0 2.81u {vdd} 6.8u {vdd} 6.81u 0)
Vwr0 wr0_source 0 pwl(0 0 7u 0 7.01u {vdd} 9u {vdd} 9.01u 0)
Vem0 em0_source 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 9.3u 0 9.31u {vdd})
Rsel0 sel0_source sel0 2k
Rpre0 pre0_source pre0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0_source cmp0 2k
Rwr0 wr0_source wr0 2k
Rem0 em0_source em0 2k

* DRIVER STACK COPIES
* The follower is part of the measurement only and loads nothing of the column.
Estack stack_source 0 anode0 0 1
Istack10 vpix stack10_gate 10n
XSTACK10A stack10_gate stack10_gate stack10_1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.252 as=0.21 pd=2.04 ps=1.84
XSTACK10B stack10_1 stack10_gate stack10_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK10C stack10_2 stack10_gate stack10_3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK10D stack10_3 stack10_gate stack_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.252 pd=1.84 ps=2.04
Istack25 vpix stack25_gate 25n
XSTACK25A stack25_gate stack25_gate stack25_1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.252 as=0.21 pd=2.04 ps=1.84
XSTACK25B stack25_1 stack25_gate stack25_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK25C stack25_2 stack25_gate stack25_3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK25D stack25_3 stack25_gate stack_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.252 pd=1.84 ps=2.04
Istack100 vpix stack100_gate 100n
XSTACK100A stack100_gate stack100_gate stack100_1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.252 as=0.21 pd=2.04 ps=1.84
XSTACK100B stack100_1 stack100_gate stack100_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK100C stack100_2 stack100_gate stack100_3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSTACK100D stack100_3 stack100_gate stack_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.252 pd=1.84 ps=2.04

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save i(vlight0) v(anode0) v(xarray.xrow0.g) v(stack10_gate) v(stack25_gate) v(stack100_gate)
tran 50n 24u
meas tran gate_comp find v(xarray.xrow0.g) at=6.75u
meas tran anode_comp find v(anode0) at=6.75u
meas tran comp10 find v(stack10_gate) at=6.75u
meas tran comp25 find v(stack25_gate) at=6.75u
meas tran comp100 find v(stack100_gate) at=6.75u
meas tran gate_em avg v(xarray.xrow0.g) from=22u to=24u
meas tran anode_em avg v(anode0) from=22u to=24u
meas tran em25 avg v(stack25_gate) from=22u to=24u
meas tran light avg i(vlight0) from=22u to=24u
let vgs_comp_v = gate_comp - anode_comp
let anode_comp_v = anode_comp
let vgs_em_v = gate_em - anode_em
let anode_em_v = anode_em
let midgray_na = abs(light) * 1e9
let threshold_comp_v = comp25 - anode_comp
let threshold_em_v = em25 - anode_em
let residual_mv = (vgs_comp_v - threshold_comp_v) * 1e3
let body_mv = (threshold_em_v - threshold_comp_v) * 1e3
let beta_ua = ((sqrt(100e-9) - sqrt(10e-9)) / (comp100 - comp10)) ^ 2 * 1e6
print vgs_comp_v anode_comp_v vgs_em_v anode_em_v midgray_na threshold_comp_v threshold_em_v residual_mv body_mv beta_ua
.endc
.end
