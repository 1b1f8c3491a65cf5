coupling from DATA to G and C of a held pixel
* Row 0 holds while DATA swings full scale, once with C held at VREF and G floating, once with
* G held at VPIX and C floating, so that each step reads one node's own coupling. Each node's
* capacitance comes from a known step through CCP in the same run: VREF moves C with G floating,
* then VPIX moves G with C floating. Each step is read against the drift of the microsecond before.
.include oled.spice
.include rows_held.spice
.include data_load.spice
.option gmin=1e-15 reltol=1e-5 vntol=1e-9

* CCP AS THE KIT DRAWS IT AT THIS CORNER
* A source holds the value in fF, so that the control block can read it.
.param ccp_w={13 + m3_dw*1e6 + tol_m3*1e6}
.param ccp_l={10.6 + m3_dw*1e6 + tol_m3*1e6}
Vccp ccp_ff 0 {1e15*(camimc*ccp_w*ccp_l + cpmimc*2*(ccp_w + ccp_l))}

* SUPPLIES
* VPIX drops to 2 V for the second half, low enough that MRG passes it to G at 4.5 V.
Vpix vpix_source 0 pwl(0 {vdd} 6.5u {vdd} 6.6u 2.0 9u 2.0 9.01u 2.2)
Rpix vpix_source vpix 1
Vint vint_source 0 0.2
Rint vint_source vint 100
Vcat cat 0 -2.1
Vvref vref_source 0 pwl(0 1.6 3u 1.6 3.01u 1.8)
Rvref vref_source vref 1k

* DATA, 0.5 V TO 2.3 V AND BACK THROUGH THE LINE
Vdata data_source 0 pwl(0 0.5 5u 0.5 5.01u 2.3 11u 2.3 11.01u 0.5)
Rdata data_source data_near 1k
Xline data_near data 0 data_load

* ARRAY
Xarray data vref vint vpix 0 anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ sel0 pre0 ref0 cmp0 wr0 em0 sel1 pre1 ref1 cmp1 wr1 em1 sel2 pre2 ref2 cmp2 wr2 em2 sel3 pre3 ref3 cmp3 wr3 em3
+ sel4 pre4 ref4 cmp4 wr4 em4 sel5 pre5 ref5 cmp5 wr5 em5 sel6 pre6 ref6 cmp6 wr6 em6 sel7 pre7 ref7 cmp7 wr7 em7
+ sel8 pre8 ref8 cmp8 wr8 em8 sel9 pre9 ref9 cmp9 wr9 em9 sel10 pre10 ref10 cmp10 wr10 em10 sel11 pre11 ref11 cmp11 wr11 em11
+ sel12 pre12 ref12 cmp12 wr12 em12 sel13 pre13 ref13 cmp13 wr13 em13 sel14 pre14 ref14 cmp14 wr14 em14 sel15 pre15 ref15 cmp15 wr15 em15 pixel_array

* ROW 0
* The anode stays on VINT and the driver off its supply, so only G and C float.
Vsel0 sel0_source 0 {vdd}
Vpre0 pre0_source 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0 7u 0 7.01u {vdd})
Vref0 ref0_source 0 pwl(0 {vdd} 7.5u {vdd} 7.51u 0)
Rsel0 sel0_source sel0 2k
Rpre0 pre0_source pre0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0 0 2k
Rwr0 wr0 0 2k
Rem0 em0 0 2k

* OLEDS
Xoled0 anode0 cat oled
Xoled1 anode1 cat oled
Xoled2 anode2 cat oled
Xoled3 anode3 cat oled
Xoled4 anode4 cat oled
Xoled5 anode5 cat oled
Xoled6 anode6 cat oled
Xoled7 anode7 cat oled
Xoled8 anode8 cat oled
Xoled9 anode9 cat oled
Xoled10 anode10 cat oled
Xoled11 anode11 cat oled
Xoled12 anode12 cat oled
Xoled13 anode13 cat oled
Xoled14 anode14 cat oled
Xoled15 anode15 cat oled

.control
set num_threads=1
save v(xarray.xrow0.g) v(xarray.xrow0.c) v(data) v(ccp_ff)
tran 2n 12u 0 20n
let g = v(xarray.xrow0.g)
let c = v(xarray.xrow0.c)
meas tran ccp find v(ccp_ff) at=1u

* C HELD, G FLOATS
* Each step is read from 0.1 us before its edge to 0.8 us after, less the drift of the 0.9 us
* before.
meas tran g_a find g at=2.0u
meas tran g_b find g at=2.9u
meas tran g_c find g at=3.8u
meas tran g_d find g at=4.9u
meas tran g_e find g at=5.8u
meas tran c_b find c at=2.9u
meas tran c_c find c at=3.8u
meas tran data_d find v(data) at=4.9u
meas tran data_e find v(data) at=5.8u
meas tran g_f find g at=4.0u

* G HELD, C FLOATS
meas tran gh_b find g at=8.9u
meas tran gh_c find g at=9.8u
meas tran ch_a find c at=8.0u
meas tran ch_b find c at=8.9u
meas tran ch_c find c at=9.8u
meas tran ch_d find c at=10.9u
meas tran ch_e find c at=11.8u
meas tran ch_f find c at=10.0u
meas tran datah_d find v(data) at=10.9u
meas tran datah_e find v(data) at=11.8u

* STEPS INTO FEMTOFARADS
let g_total_ff = ccp * (c_c - c_b) / ((g_c - g_b) - (g_b - g_a))
let g_ff = abs(g_total_ff * ((g_e - g_d) - (g_d - g_f)) / (data_e - data_d))
let c_total_ff = ccp * (gh_c - gh_b) / ((ch_c - ch_b) - (ch_b - ch_a))
let c_ff = abs(c_total_ff * ((ch_e - ch_d) - (ch_d - ch_f)) / (datah_e - datah_d))
let data_ff = g_ff
if c_ff > g_ff
  let data_ff = c_ff
end
print g_ff c_ff data_ff g_total_ff c_total_ff
.endc
