VINT generator settling through the write window of three written rows
* Rows 0, 1 and 2 are written in successive lines at codes 0, 5 and 16, and rows 3 to 15
* emit. The figure is VINT's move from the instant MCMP opens to the instant MWR opens, the
* window in which the written row's source sits on VINT with its gate floating.
.include fixture.spice
.include ../cells/column_buffer.spice
.include data_table.spice
.option gmin=1e-15 klu reltol=3e-4 itl1=1000

.include trim_typical.spice

* BUFFER AND HOST DATA
* DIN moves with each line start: code 0, code 5, code 16
Vdin din_source 0 pwl(0 {vblack} 8.7u {vblack} 8.72u {vmid} 16.4u {vmid} 16.42u {vwhite})
Rdin din_source din 1k
Xbuffer din data_near ibuf vpix 0 column_buffer

* ROWS 0 TO 2, ONE LINE EACH
Vsel0 sel0_source 0 pwl(0 0 1.2e-06 0 1.21e-06 {vdd} 8.1e-06 {vdd} 8.11e-06 0)
Rsel0 sel0_source sel0 2k
Vpre0 pre0_source 0 pwl(0 0 1.2e-06 0 1.21e-06 {vdd} 1.7e-06 {vdd} 1.71e-06 0)
Rpre0 pre0_source pre0 2k
Vref0 ref0_source 0 pwl(0 0 1.2e-06 0 1.21e-06 {vdd} 5.8e-06 {vdd} 5.81e-06 0)
Rref0 ref0_source ref0 2k
Vcmp0 cmp0_source 0 pwl(0 0 1.8e-06 0 1.81e-06 {vdd} 5.8e-06 {vdd} 5.81e-06 0)
Rcmp0 cmp0_source cmp0 2k
Vwr0 wr0_source 0 pwl(0 0 6e-06 0 6.01e-06 {vdd} 8e-06 {vdd} 8.01e-06 0)
Rwr0 wr0_source wr0 2k
Vem0 em0_source 0 pwl(0 {vdd} 1e-06 {vdd} 1.01e-06 0 8.3e-06 0 8.31e-06 {vdd})
Rem0 em0_source em0 2k
Vsel1 sel1_source 0 pwl(0 0 8.9e-06 0 8.91e-06 {vdd} 1.58e-05 {vdd} 1.581e-05 0)
Rsel1 sel1_source sel1 2k
Vpre1 pre1_source 0 pwl(0 0 8.9e-06 0 8.91e-06 {vdd} 9.4e-06 {vdd} 9.41e-06 0)
Rpre1 pre1_source pre1 2k
Vref1 ref1_source 0 pwl(0 0 8.9e-06 0 8.91e-06 {vdd} 1.35e-05 {vdd} 1.351e-05 0)
Rref1 ref1_source ref1 2k
Vcmp1 cmp1_source 0 pwl(0 0 9.5e-06 0 9.51e-06 {vdd} 1.35e-05 {vdd} 1.351e-05 0)
Rcmp1 cmp1_source cmp1 2k
Vwr1 wr1_source 0 pwl(0 0 1.37e-05 0 1.371e-05 {vdd} 1.57e-05 {vdd} 1.571e-05 0)
Rwr1 wr1_source wr1 2k
Vem1 em1_source 0 pwl(0 {vdd} 8.7e-06 {vdd} 8.71e-06 0 1.6e-05 0 1.601e-05 {vdd})
Rem1 em1_source em1 2k
Vsel2 sel2_source 0 pwl(0 0 1.66e-05 0 1.661e-05 {vdd} 2.35e-05 {vdd} 2.351e-05 0)
Rsel2 sel2_source sel2 2k
Vpre2 pre2_source 0 pwl(0 0 1.66e-05 0 1.661e-05 {vdd} 1.71e-05 {vdd} 1.711e-05 0)
Rpre2 pre2_source pre2 2k
Vref2 ref2_source 0 pwl(0 0 1.66e-05 0 1.661e-05 {vdd} 2.12e-05 {vdd} 2.121e-05 0)
Rref2 ref2_source ref2 2k
Vcmp2 cmp2_source 0 pwl(0 0 1.72e-05 0 1.721e-05 {vdd} 2.12e-05 {vdd} 2.121e-05 0)
Rcmp2 cmp2_source cmp2 2k
Vwr2 wr2_source 0 pwl(0 0 2.14e-05 0 2.141e-05 {vdd} 2.34e-05 {vdd} 2.341e-05 0)
Rwr2 wr2_source wr2 2k
Vem2 em2_source 0 pwl(0 {vdd} 1.64e-05 {vdd} 1.641e-05 0 2.37e-05 0 2.371e-05 {vdd})
Rem2 em2_source em2 2k

* ROWS 3 TO 15 IN EMISSION
Rhold_sel3 sel3 0 2k
Rhold_pre3 pre3 0 2k
Rhold_ref3 ref3 0 2k
Rhold_cmp3 cmp3 0 2k
Rhold_wr3 wr3 0 2k
Rhold_em3 em3 vpix 2k
Rhold_sel4 sel4 0 2k
Rhold_pre4 pre4 0 2k
Rhold_ref4 ref4 0 2k
Rhold_cmp4 cmp4 0 2k
Rhold_wr4 wr4 0 2k
Rhold_em4 em4 vpix 2k
Rhold_sel5 sel5 0 2k
Rhold_pre5 pre5 0 2k
Rhold_ref5 ref5 0 2k
Rhold_cmp5 cmp5 0 2k
Rhold_wr5 wr5 0 2k
Rhold_em5 em5 vpix 2k
Rhold_sel6 sel6 0 2k
Rhold_pre6 pre6 0 2k
Rhold_ref6 ref6 0 2k
Rhold_cmp6 cmp6 0 2k
Rhold_wr6 wr6 0 2k
Rhold_em6 em6 vpix 2k
Rhold_sel7 sel7 0 2k
Rhold_pre7 pre7 0 2k
Rhold_ref7 ref7 0 2k
Rhold_cmp7 cmp7 0 2k
Rhold_wr7 wr7 0 2k
Rhold_em7 em7 vpix 2k
Rhold_sel8 sel8 0 2k
Rhold_pre8 pre8 0 2k
Rhold_ref8 ref8 0 2k
Rhold_cmp8 cmp8 0 2k
Rhold_wr8 wr8 0 2k
Rhold_em8 em8 vpix 2k
Rhold_sel9 sel9 0 2k
Rhold_pre9 pre9 0 2k
Rhold_ref9 ref9 0 2k
Rhold_cmp9 cmp9 0 2k
Rhold_wr9 wr9 0 2k
Rhold_em9 em9 vpix 2k
Rhold_sel10 sel10 0 2k
Rhold_pre10 pre10 0 2k
Rhold_ref10 ref10 0 2k
Rhold_cmp10 cmp10 0 2k
Rhold_wr10 wr10 0 2k
Rhold_em10 em10 vpix 2k
Rhold_sel11 sel11 0 2k
Rhold_pre11 pre11 0 2k
Rhold_ref11 ref11 0 2k
Rhold_cmp11 cmp11 0 2k
Rhold_wr11 wr11 0 2k
Rhold_em11 em11 vpix 2k
Rhold_sel12 sel12 0 2k
Rhold_pre12 pre12 0 2k
Rhold_ref12 ref12 0 2k
Rhold_cmp12 cmp12 0 2k
Rhold_wr12 wr12 0 2k
Rhold_em12 em12 vpix 2k
Rhold_sel13 sel13 0 2k
Rhold_pre13 pre13 0 2k
Rhold_ref13 ref13 0 2k
Rhold_cmp13 cmp13 0 2k
Rhold_wr13 wr13 0 2k
Rhold_em13 em13 vpix 2k
Rhold_sel14 sel14 0 2k
Rhold_pre14 pre14 0 2k
Rhold_ref14 ref14 0 2k
Rhold_cmp14 cmp14 0 2k
Rhold_wr14 wr14 0 2k
Rhold_em14 em14 vpix 2k
Rhold_sel15 sel15 0 2k
Rhold_pre15 pre15 0 2k
Rhold_ref15 ref15 0 2k
Rhold_cmp15 cmp15 0 2k
Rhold_wr15 wr15 0 2k
Rhold_em15 em15 vpix 2k

* SWITCH THRESHOLD REPLICAS
* One minimum switch per source level, 0 to 3 V in 0.25 V steps, each diode-connected at
* 100 nA times W/L. Their gate-to-source voltages are the switches' constant-current
* threshold against source voltage, at the corner's own process and temperature.
Vthreshold_source0 threshold_source0 0 0
Ithreshold0 0 threshold_gate0 84n
Xthreshold0 threshold_gate0 threshold_gate0 threshold_source0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source1 threshold_source1 0 0.25
Ithreshold1 0 threshold_gate1 84n
Xthreshold1 threshold_gate1 threshold_gate1 threshold_source1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source2 threshold_source2 0 0.5
Ithreshold2 0 threshold_gate2 84n
Xthreshold2 threshold_gate2 threshold_gate2 threshold_source2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source3 threshold_source3 0 0.75
Ithreshold3 0 threshold_gate3 84n
Xthreshold3 threshold_gate3 threshold_gate3 threshold_source3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source4 threshold_source4 0 1
Ithreshold4 0 threshold_gate4 84n
Xthreshold4 threshold_gate4 threshold_gate4 threshold_source4 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source5 threshold_source5 0 1.25
Ithreshold5 0 threshold_gate5 84n
Xthreshold5 threshold_gate5 threshold_gate5 threshold_source5 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source6 threshold_source6 0 1.5
Ithreshold6 0 threshold_gate6 84n
Xthreshold6 threshold_gate6 threshold_gate6 threshold_source6 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source7 threshold_source7 0 1.75
Ithreshold7 0 threshold_gate7 84n
Xthreshold7 threshold_gate7 threshold_gate7 threshold_source7 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source8 threshold_source8 0 2
Ithreshold8 0 threshold_gate8 84n
Xthreshold8 threshold_gate8 threshold_gate8 threshold_source8 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source9 threshold_source9 0 2.25
Ithreshold9 0 threshold_gate9 84n
Xthreshold9 threshold_gate9 threshold_gate9 threshold_source9 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source10 threshold_source10 0 2.5
Ithreshold10 0 threshold_gate10 84n
Xthreshold10 threshold_gate10 threshold_gate10 threshold_source10 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source11 threshold_source11 0 2.75
Ithreshold11 0 threshold_gate11 84n
Xthreshold11 threshold_gate11 threshold_gate11 threshold_source11 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
Vthreshold_source12 threshold_source12 0 3
Ithreshold12 0 threshold_gate12 84n
Xthreshold12 threshold_gate12 threshold_gate12 threshold_source12 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save v(vint) v(cmp0) v(cmp1) v(cmp2) v(wr0) v(wr1) v(wr2)
+ v(xarray.xrow0.g) v(xarray.xrow1.g) v(xarray.xrow2.g) v(xarray.xrow0.c) v(xarray.xrow1.c) v(xarray.xrow2.c)
+ v(threshold_gate0) v(threshold_source0) v(threshold_gate1) v(threshold_source1) v(threshold_gate2) v(threshold_source2) v(threshold_gate3) v(threshold_source3) v(threshold_gate4) v(threshold_source4) v(threshold_gate5) v(threshold_source5) v(threshold_gate6) v(threshold_source6) v(threshold_gate7) v(threshold_source7) v(threshold_gate8) v(threshold_source8) v(threshold_gate9) v(threshold_source9) v(threshold_gate10) v(threshold_source10) v(threshold_gate11) v(threshold_source11) v(threshold_gate12) v(threshold_source12)
tran 5n 23.6u 0 20n

* REST BEFORE THE FIRST LINE
* An operating point that failed over to a transient one leaves VINT still moving here.
let rest_early = -1
let rest_late = -1
meas tran rest_early find v(vint) at=0.1u
meas tran rest_late find v(vint) at=0.9u
let rest_mv = abs(rest_late - rest_early) * 1e3

* THRESHOLD AGAINST SOURCE VOLTAGE
* Piecewise linear through the replicas, flat beyond the table's ends. A segment's share is
* the source voltage clamped to the segment, written with abs because nutmeg has no
* elementwise max or min.
let step_v = 0.25
let table_top = 3
let threshold_v = vector(13)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let threshold_now = v(threshold_gate$k) - v(threshold_source$k)
  let threshold_v[$k] = threshold_now[0]
end
let threshold_low = threshold_v[0]
let threshold_middle = threshold_v[6]
let threshold_high = threshold_v[12]
echo "switch threshold at 0, 1.5 and 3 V of source: $&threshold_low, $&threshold_middle, $&threshold_high V"

* VINT WHERE MCMP AND MWR OPEN, EACH CODE
* VINT is read where CMP falls through G plus the threshold and WR through C plus the threshold.
let g0 = v(xarray.xrow0.g)
let g1 = v(xarray.xrow1.g)
let g2 = v(xarray.xrow2.g)
let c0 = v(xarray.xrow0.c)
let c1 = v(xarray.xrow1.c)
let c2 = v(xarray.xrow2.c)
set measured = 0
set worst = -1
foreach row 0 1 2
  let g = g$row
  let c = c$row
  let g_threshold = threshold_v[0] + 0 * g
  let c_threshold = threshold_v[0] + 0 * c
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    let next = $k + 1
    let slope = (threshold_v[$&next] - threshold_v[$k]) / step_v
    let low = $k * step_v
    let g_threshold = g_threshold + slope * (abs(g - low) - abs(g - low - step_v) + step_v) / 2
    let c_threshold = c_threshold + slope * (abs(c - low) - abs(c - low - step_v) + step_v) / 2
  end
  let cmp_drive = v(cmp$row) - g - g_threshold
  let wr_drive = v(wr$row) - c - c_threshold

  let cmp_open = -1
  let wr_open = -1
  let g_open = -1
  let c_open = -1
  let vint_cmp = -1
  let vint_wr = -1
  let cmp_level = -1
  let wr_level = -1
  meas tran cmp_open when cmp_drive=0 fall=last
  meas tran wr_open when wr_drive=0 fall=last
  if cmp_open > 0 and wr_open > cmp_open
    meas tran g_open find g at=$&cmp_open
    meas tran c_open find c at=$&wr_open
    meas tran vint_cmp find v(vint) at=$&cmp_open
    meas tran vint_wr find v(vint) at=$&wr_open
    meas tran cmp_level find v(cmp$row) at=$&cmp_open
    meas tran wr_level find v(wr$row) at=$&wr_open
  end
  if vint_cmp > 0 and vint_wr > 0 and g_open > 0 and g_open < table_top and c_open > 0 and c_open < table_top
    let move_mv = abs(vint_wr - vint_cmp) * 1e3
    let vint_cmp_mv = vint_cmp * 1e3
    echo "row $row: MCMP opens at CMP $&cmp_level V with G at $&g_open V, MWR at WR $&wr_level V with C at $&c_open V"
    echo "row $row: VINT $&vint_cmp_mv mV where MCMP opens, moved $&move_mv mV where MWR opens"
    set move_row$row = $&move_mv
    if $worst < 0
      set worst = $&move_mv
    else
      if move_mv > $worst
        set worst = $&move_mv
      end
    end
    let measured = $measured + 1
    set measured = $&measured
  else
    echo "error: row $row has no opening of MCMP or MWR, a source outside the threshold table, or no VINT there"
  end
end

if rest_mv > 0.01 or rest_early < 0 or rest_late < 0
  echo "error: VINT moved $&rest_mv mV before the first line"
  set measured = 0
end

if $measured = 3
  echo "vint_settle_code0_mv = $move_row0"
  echo "vint_settle_code5_mv = $move_row1"
  echo "vint_settle_code16_mv = $move_row2"
  echo "vint_settle_mv = $worst"
end
.endc
.end
