coupling from each column's DATA to the held pixels of the other columns in a three-column tile
* Row 0 of every column holds while each column's DATA swings full scale in turn, once with C
* held at VREF and G floating, once with G held at VPIX and C floating. Each node's capacitance
* comes from a known step through CCP in the same run, as in the single-column coupling bench.
* Each step is read against the drift of the microsecond before.
.include oled.spice
.include rows_held.spice
.include data_load.spice
.option gmin=1e-15 reltol=1e-5 vntol=1e-9

* CCP AS THE KIT DRAWS IT AT THIS CORNER
.param ccp_w={13 + m3_dw*1e6 + tol_m3*1e6}
.param ccp_l={10.6 + m3_dw*1e6 + tol_m3*1e6}
Vccp ccp_ff 0 {1e15*(camimc*ccp_w*ccp_l + cpmimc*2*(ccp_w + ccp_l))}

* SUPPLIES
* VPIX drops to 2 V for the second half, low enough that MRG passes it to G at 4.5 V.
Vpix vpix_source 0 pwl(0 {vdd} 9.5u {vdd} 9.6u 2.0 12u 2.0 12.01u 2.2)
Rpix vpix_source vpix 1
Vint vint_source 0 0.2
Vcat cat 0 -2.1
Vvref vref_source 0 pwl(0 1.6 3u 1.6 3.01u 1.8)
Rint_left vint_source vint_left 100
Rvref_left vref_source vref_left 1k
Rint_middle vint_source vint_middle 100
Rvref_middle vref_source vref_middle 1k
Rint_right vint_source vint_right 100
Rvref_right vref_source vref_right 1k

* DATA, 0.5 V TO 2.3 V AND BACK THROUGH THE LINE, ONE COLUMN AT A TIME
Vdata_left data_source_left 0 pwl(0 0.5 5u 0.5 5.01u 2.3 14u 2.3 14.01u 0.5)
Rdata_left data_source_left data_near_left 1k
Xline_left data_near_left data_left 0 data_load
Vdata_middle data_source_middle 0 pwl(0 0.5 6.5u 0.5 6.51u 2.3 15.5u 2.3 15.51u 0.5)
Rdata_middle data_source_middle data_near_middle 1k
Xline_middle data_near_middle data_middle 0 data_load
Vdata_right data_source_right 0 pwl(0 0.5 8u 0.5 8.01u 2.3 17u 2.3 17.01u 0.5)
Rdata_right data_source_right data_near_right 1k
Xline_right data_near_right data_right 0 data_load

* TILE
Xtile data_left vref_left vint_left vpix anode0_left anode1_left anode2_left anode3_left anode4_left
+ anode5_left anode6_left anode7_left anode8_left anode9_left anode10_left anode11_left anode12_left
+ anode13_left anode14_left anode15_left data_middle vref_middle vint_middle vpix anode0_middle
+ anode1_middle anode2_middle anode3_middle anode4_middle anode5_middle anode6_middle anode7_middle
+ anode8_middle anode9_middle anode10_middle anode11_middle anode12_middle anode13_middle
+ anode14_middle anode15_middle data_right vref_right vint_right vpix anode0_right anode1_right
+ anode2_right anode3_right anode4_right anode5_right anode6_right anode7_right anode8_right
+ anode9_right anode10_right anode11_right anode12_right anode13_right anode14_right anode15_right 0
+ sel0 pre0 ref0 cmp0 wr0 em0 sel1 pre1 ref1 cmp1 wr1 em1 sel2 pre2 ref2 cmp2 wr2 em2 sel3 pre3 ref3
+ cmp3 wr3 em3 sel4 pre4 ref4 cmp4 wr4 em4 sel5 pre5 ref5 cmp5 wr5 em5 sel6 pre6 ref6 cmp6 wr6 em6
+ sel7 pre7 ref7 cmp7 wr7 em7 sel8 pre8 ref8 cmp8 wr8 em8 sel9 pre9 ref9 cmp9 wr9 em9 sel10 pre10
+ ref10 cmp10 wr10 em10 sel11 pre11 ref11 cmp11 wr11 em11 sel12 pre12 ref12 cmp12 wr12 em12 sel13
+ pre13 ref13 cmp13 wr13 em13 sel14 pre14 ref14 cmp14 wr14 em14 sel15 pre15 ref15 cmp15 wr15 em15
+ pixel_tile

* ROW 0
* The anodes stay on VINT and the drivers off their supply, so only G and C float.
Vsel0 sel0_source 0 {vdd}
Vpre0 pre0_source 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0 10u 0 10.01u {vdd})
Vref0 ref0_source 0 pwl(0 {vdd} 10.5u {vdd} 10.51u 0)
Rsel0 sel0_source sel0 2k
Rpre0 pre0_source pre0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0 0 2k
Rwr0 wr0 0 2k
Rem0 em0 0 2k

* OLEDS
Xoled0_left anode0_left cat oled
Xoled1_left anode1_left cat oled
Xoled2_left anode2_left cat oled
Xoled3_left anode3_left cat oled
Xoled4_left anode4_left cat oled
Xoled5_left anode5_left cat oled
Xoled6_left anode6_left cat oled
Xoled7_left anode7_left cat oled
Xoled8_left anode8_left cat oled
Xoled9_left anode9_left cat oled
Xoled10_left anode10_left cat oled
Xoled11_left anode11_left cat oled
Xoled12_left anode12_left cat oled
Xoled13_left anode13_left cat oled
Xoled14_left anode14_left cat oled
Xoled15_left anode15_left cat oled
Xoled0_middle anode0_middle cat oled
Xoled1_middle anode1_middle cat oled
Xoled2_middle anode2_middle cat oled
Xoled3_middle anode3_middle cat oled
Xoled4_middle anode4_middle cat oled
Xoled5_middle anode5_middle cat oled
Xoled6_middle anode6_middle cat oled
Xoled7_middle anode7_middle cat oled
Xoled8_middle anode8_middle cat oled
Xoled9_middle anode9_middle cat oled
Xoled10_middle anode10_middle cat oled
Xoled11_middle anode11_middle cat oled
Xoled12_middle anode12_middle cat oled
Xoled13_middle anode13_middle cat oled
Xoled14_middle anode14_middle cat oled
Xoled15_middle anode15_middle cat oled
Xoled0_right anode0_right cat oled
Xoled1_right anode1_right cat oled
Xoled2_right anode2_right cat oled
Xoled3_right anode3_right cat oled
Xoled4_right anode4_right cat oled
Xoled5_right anode5_right cat oled
Xoled6_right anode6_right cat oled
Xoled7_right anode7_right cat oled
Xoled8_right anode8_right cat oled
Xoled9_right anode9_right cat oled
Xoled10_right anode10_right cat oled
Xoled11_right anode11_right cat oled
Xoled12_right anode12_right cat oled
Xoled13_right anode13_right cat oled
Xoled14_right anode14_right cat oled
Xoled15_right anode15_right cat oled

.control
set num_threads=1
save v(xtile.xleft.xrow0.g) v(xtile.xleft.xrow0.c) v(xtile.xmiddle.xrow0.g) v(xtile.xmiddle.xrow0.c) v(xtile.xright.xrow0.g) v(xtile.xright.xrow0.c) v(data_left) v(data_middle) v(data_right) v(ccp_ff)
tran 2n 18u 0 20n
let g_left = v(xtile.xleft.xrow0.g)
let c_left = v(xtile.xleft.xrow0.c)
let g_middle = v(xtile.xmiddle.xrow0.g)
let c_middle = v(xtile.xmiddle.xrow0.c)
let g_right = v(xtile.xright.xrow0.g)
let c_right = v(xtile.xright.xrow0.c)
meas tran ccp find v(ccp_ff) at=1u

* C HELD, G FLOATS
* The VREF step at 3 us gives each G's own capacitance. Each DATA step is read from 0.1 us
* before its edge to 0.8 us after, less the drift of the 0.9 us before.
meas tran g_left_a find g_left at=2u
meas tran g_left_b find g_left at=2.9u
meas tran g_left_c find g_left at=3.8u
meas tran c_left_b find c_left at=2.9u
meas tran c_left_c find c_left at=3.8u
meas tran g_middle_a find g_middle at=2u
meas tran g_middle_b find g_middle at=2.9u
meas tran g_middle_c find g_middle at=3.8u
meas tran c_middle_b find c_middle at=2.9u
meas tran c_middle_c find c_middle at=3.8u
meas tran g_right_a find g_right at=2u
meas tran g_right_b find g_right at=2.9u
meas tran g_right_c find g_right at=3.8u
meas tran c_right_b find c_right at=2.9u
meas tran c_right_c find c_right at=3.8u
meas tran g_left_left_f find g_left at=4u
meas tran g_left_left_d find g_left at=4.9u
meas tran g_left_left_e find g_left at=5.8u
meas tran g_middle_left_f find g_middle at=4u
meas tran g_middle_left_d find g_middle at=4.9u
meas tran g_middle_left_e find g_middle at=5.8u
meas tran g_right_left_f find g_right at=4u
meas tran g_right_left_d find g_right at=4.9u
meas tran g_right_left_e find g_right at=5.8u
meas tran data_left_up_d find v(data_left) at=4.9u
meas tran data_left_up_e find v(data_left) at=5.8u
meas tran g_left_middle_f find g_left at=5.5u
meas tran g_left_middle_d find g_left at=6.4u
meas tran g_left_middle_e find g_left at=7.3u
meas tran g_middle_middle_f find g_middle at=5.5u
meas tran g_middle_middle_d find g_middle at=6.4u
meas tran g_middle_middle_e find g_middle at=7.3u
meas tran g_right_middle_f find g_right at=5.5u
meas tran g_right_middle_d find g_right at=6.4u
meas tran g_right_middle_e find g_right at=7.3u
meas tran data_middle_up_d find v(data_middle) at=6.4u
meas tran data_middle_up_e find v(data_middle) at=7.3u
meas tran g_left_right_f find g_left at=7u
meas tran g_left_right_d find g_left at=7.9u
meas tran g_left_right_e find g_left at=8.8u
meas tran g_middle_right_f find g_middle at=7u
meas tran g_middle_right_d find g_middle at=7.9u
meas tran g_middle_right_e find g_middle at=8.8u
meas tran g_right_right_f find g_right at=7u
meas tran g_right_right_d find g_right at=7.9u
meas tran g_right_right_e find g_right at=8.8u
meas tran data_right_up_d find v(data_right) at=7.9u
meas tran data_right_up_e find v(data_right) at=8.8u

* G HELD, C FLOATS
* The VPIX step at 12 us gives each C's own capacitance.
meas tran gh_left_b find g_left at=11.9u
meas tran gh_left_c find g_left at=12.8u
meas tran ch_left_a find c_left at=11u
meas tran ch_left_b find c_left at=11.9u
meas tran ch_left_c find c_left at=12.8u
meas tran gh_middle_b find g_middle at=11.9u
meas tran gh_middle_c find g_middle at=12.8u
meas tran ch_middle_a find c_middle at=11u
meas tran ch_middle_b find c_middle at=11.9u
meas tran ch_middle_c find c_middle at=12.8u
meas tran gh_right_b find g_right at=11.9u
meas tran gh_right_c find g_right at=12.8u
meas tran ch_right_a find c_right at=11u
meas tran ch_right_b find c_right at=11.9u
meas tran ch_right_c find c_right at=12.8u
meas tran ch_left_left_f find c_left at=13u
meas tran ch_left_left_d find c_left at=13.9u
meas tran ch_left_left_e find c_left at=14.8u
meas tran ch_middle_left_f find c_middle at=13u
meas tran ch_middle_left_d find c_middle at=13.9u
meas tran ch_middle_left_e find c_middle at=14.8u
meas tran ch_right_left_f find c_right at=13u
meas tran ch_right_left_d find c_right at=13.9u
meas tran ch_right_left_e find c_right at=14.8u
meas tran data_left_down_d find v(data_left) at=13.9u
meas tran data_left_down_e find v(data_left) at=14.8u
meas tran ch_left_middle_f find c_left at=14.5u
meas tran ch_left_middle_d find c_left at=15.4u
meas tran ch_left_middle_e find c_left at=16.3u
meas tran ch_middle_middle_f find c_middle at=14.5u
meas tran ch_middle_middle_d find c_middle at=15.4u
meas tran ch_middle_middle_e find c_middle at=16.3u
meas tran ch_right_middle_f find c_right at=14.5u
meas tran ch_right_middle_d find c_right at=15.4u
meas tran ch_right_middle_e find c_right at=16.3u
meas tran data_middle_down_d find v(data_middle) at=15.4u
meas tran data_middle_down_e find v(data_middle) at=16.3u
meas tran ch_left_right_f find c_left at=16u
meas tran ch_left_right_d find c_left at=16.9u
meas tran ch_left_right_e find c_left at=17.8u
meas tran ch_middle_right_f find c_middle at=16u
meas tran ch_middle_right_d find c_middle at=16.9u
meas tran ch_middle_right_e find c_middle at=17.8u
meas tran ch_right_right_f find c_right at=16u
meas tran ch_right_right_d find c_right at=16.9u
meas tran ch_right_right_e find c_right at=17.8u
meas tran data_right_down_d find v(data_right) at=16.9u
meas tran data_right_down_e find v(data_right) at=17.8u

* STEPS INTO FEMTOFARADS
let g_left_total_ff = ccp * (c_left_c - c_left_b) / ((g_left_c - g_left_b) - (g_left_b - g_left_a))
let c_left_total_ff = ccp * (gh_left_c - gh_left_b) / ((ch_left_c - ch_left_b) - (ch_left_b - ch_left_a))
let g_middle_total_ff = ccp * (c_middle_c - c_middle_b) / ((g_middle_c - g_middle_b) - (g_middle_b - g_middle_a))
let c_middle_total_ff = ccp * (gh_middle_c - gh_middle_b) / ((ch_middle_c - ch_middle_b) - (ch_middle_b - ch_middle_a))
let g_right_total_ff = ccp * (c_right_c - c_right_b) / ((g_right_c - g_right_b) - (g_right_b - g_right_a))
let c_right_total_ff = ccp * (gh_right_c - gh_right_b) / ((ch_right_c - ch_right_b) - (ch_right_b - ch_right_a))
let g_middle_from_left_ff = abs(g_middle_total_ff * ((g_middle_left_e - g_middle_left_d) - (g_middle_left_d - g_middle_left_f)) / (data_left_up_e - data_left_up_d))
let c_middle_from_left_ff = abs(c_middle_total_ff * ((ch_middle_left_e - ch_middle_left_d) - (ch_middle_left_d - ch_middle_left_f)) / (data_left_down_e - data_left_down_d))
let g_right_from_left_ff = abs(g_right_total_ff * ((g_right_left_e - g_right_left_d) - (g_right_left_d - g_right_left_f)) / (data_left_up_e - data_left_up_d))
let c_right_from_left_ff = abs(c_right_total_ff * ((ch_right_left_e - ch_right_left_d) - (ch_right_left_d - ch_right_left_f)) / (data_left_down_e - data_left_down_d))
let g_left_from_middle_ff = abs(g_left_total_ff * ((g_left_middle_e - g_left_middle_d) - (g_left_middle_d - g_left_middle_f)) / (data_middle_up_e - data_middle_up_d))
let c_left_from_middle_ff = abs(c_left_total_ff * ((ch_left_middle_e - ch_left_middle_d) - (ch_left_middle_d - ch_left_middle_f)) / (data_middle_down_e - data_middle_down_d))
let g_right_from_middle_ff = abs(g_right_total_ff * ((g_right_middle_e - g_right_middle_d) - (g_right_middle_d - g_right_middle_f)) / (data_middle_up_e - data_middle_up_d))
let c_right_from_middle_ff = abs(c_right_total_ff * ((ch_right_middle_e - ch_right_middle_d) - (ch_right_middle_d - ch_right_middle_f)) / (data_middle_down_e - data_middle_down_d))
let g_left_from_right_ff = abs(g_left_total_ff * ((g_left_right_e - g_left_right_d) - (g_left_right_d - g_left_right_f)) / (data_right_up_e - data_right_up_d))
let c_left_from_right_ff = abs(c_left_total_ff * ((ch_left_right_e - ch_left_right_d) - (ch_left_right_d - ch_left_right_f)) / (data_right_down_e - data_right_down_d))
let g_middle_from_right_ff = abs(g_middle_total_ff * ((g_middle_right_e - g_middle_right_d) - (g_middle_right_d - g_middle_right_f)) / (data_right_up_e - data_right_up_d))
let c_middle_from_right_ff = abs(c_middle_total_ff * ((ch_middle_right_e - ch_middle_right_d) - (ch_middle_right_d - ch_middle_right_f)) / (data_right_down_e - data_right_down_d))

* LARGEST
let neighbour_ff = 0
if g_middle_from_left_ff > neighbour_ff
  let neighbour_ff = g_middle_from_left_ff
end
if c_middle_from_left_ff > neighbour_ff
  let neighbour_ff = c_middle_from_left_ff
end
if g_right_from_left_ff > neighbour_ff
  let neighbour_ff = g_right_from_left_ff
end
if c_right_from_left_ff > neighbour_ff
  let neighbour_ff = c_right_from_left_ff
end
if g_left_from_middle_ff > neighbour_ff
  let neighbour_ff = g_left_from_middle_ff
end
if c_left_from_middle_ff > neighbour_ff
  let neighbour_ff = c_left_from_middle_ff
end
if g_right_from_middle_ff > neighbour_ff
  let neighbour_ff = g_right_from_middle_ff
end
if c_right_from_middle_ff > neighbour_ff
  let neighbour_ff = c_right_from_middle_ff
end
if g_left_from_right_ff > neighbour_ff
  let neighbour_ff = g_left_from_right_ff
end
if c_left_from_right_ff > neighbour_ff
  let neighbour_ff = c_left_from_right_ff
end
if g_middle_from_right_ff > neighbour_ff
  let neighbour_ff = g_middle_from_right_ff
end
if c_middle_from_right_ff > neighbour_ff
  let neighbour_ff = c_middle_from_right_ff
end
print g_middle_from_left_ff c_middle_from_left_ff g_right_from_left_ff c_right_from_left_ff g_left_from_middle_ff c_left_from_middle_ff
print g_right_from_middle_ff c_right_from_middle_ff g_left_from_right_ff c_left_from_right_ff g_middle_from_right_ff c_middle_from_right_ff
print neighbour_ff g_left_total_ff c_left_total_ff g_middle_total_ff c_middle_total_ff g_right_total_ff c_right_total_ff
.endc
