VINT generator settling through the write window of three written rows
* Rows 0, 1 and 2 are written in successive lines at codes 0, 5 and 16, and rows 3 to 15
* emit. The figure is VINT's move from CMP fall to WR fall, the window in which the
* written row's source sits on VINT with its gate floating.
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

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save v(vint) v(vpix) v(cmp0) v(cmp1) v(cmp2) v(wr0) v(wr1) v(wr2)
tran 5n 23.6u 0 20n

* EDGE TIMES
* VINT is read where each falling edge starts, at 90% of the row line's swing. The switches'
* own feedthrough arrives within the 10 ns edge, faster than any generator can act, so it is
* printed apart, from VINT at half the swing.
let vpix_level = -1
meas tran vpix_level find v(vpix) at=0.5u
let start_level = 0.9 * vpix_level
let half_level = 0.5 * vpix_level

* REST BEFORE THE FIRST LINE
* An operating point that failed over to a transient one leaves VINT still moving here.
let rest_early = -1
let rest_late = -1
meas tran rest_early find v(vint) at=0.1u
meas tran rest_late find v(vint) at=0.9u
let rest_mv = abs(rest_late - rest_early) * 1e3
echo "VINT moved $&rest_mv mV before the first line"

* VINT AT CMP FALL AND WR FALL, EACH CODE
set worst = -1
set worst_edge = -1
set measured = 0
foreach row 0 1 2
  let cmp_fall = -1
  let wr_fall = -1
  let cmp_half = -1
  let wr_half = -1
  let vint_cmp = -1
  let vint_wr = -1
  let vint_cmp_half = -1
  let vint_wr_half = -1
  meas tran cmp_fall when v(cmp$row)=$&start_level fall=1
  meas tran wr_fall when v(wr$row)=$&start_level fall=1
  meas tran cmp_half when v(cmp$row)=$&half_level fall=1
  meas tran wr_half when v(wr$row)=$&half_level fall=1
  if cmp_fall > 0 and wr_fall > cmp_fall and cmp_half > 0 and wr_half > cmp_half
    meas tran vint_cmp find v(vint) at=$&cmp_fall
    meas tran vint_wr find v(vint) at=$&wr_fall
    meas tran vint_cmp_half find v(vint) at=$&cmp_half
    meas tran vint_wr_half find v(vint) at=$&wr_half
  end
  if vint_cmp > 0 and vint_wr > 0 and vint_cmp_half > 0 and vint_wr_half > 0
    let move_mv = abs(vint_wr - vint_cmp) * 1e3
    let edge_mv = abs(vint_wr_half - vint_cmp_half) * 1e3
    let vint_cmp_mv = vint_cmp * 1e3
    echo "row $row: VINT $&vint_cmp_mv mV at CMP fall, moved $&move_mv mV by WR fall, $&edge_mv mV between the edges' midpoints"
    set move_row$row = $&move_mv
    if $worst < 0
      set worst = $&move_mv
      set worst_edge = $&edge_mv
    else
      if move_mv > $worst
        set worst = $&move_mv
      end
      if edge_mv > $worst_edge
        set worst_edge = $&edge_mv
      end
    end
    let measured = $measured + 1
    set measured = $&measured
  else
    echo "error: row $row has no CMP or WR fall, or no VINT there"
  end
end

if rest_mv > 0.01 or rest_early < 0 or rest_late < 0
  echo "error: VINT was not at rest before the first line"
  set measured = 0
end

if $measured = 3
  echo "vint_settle_code0_mv = $move_row0"
  echo "vint_settle_code5_mv = $move_row1"
  echo "vint_settle_code16_mv = $move_row2"
  echo "vint_settle_mid_edge_mv = $worst_edge"
  echo "vint_settle_mv = $worst"
end
set wr_singlescale
set wr_vecnames
wrdata vint_settle_waves v(vint) v(cmp0) v(cmp1) v(cmp2) v(wr0) v(wr1) v(wr2)
.endc
.end
