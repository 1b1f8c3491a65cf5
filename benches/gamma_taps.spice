gamma taps against the data table, with eight columns' decoders and buffer inputs on the string
* Column k selects code 2k, so the decoders sit on every other tap. The reference has its own
* VPIX source, so that its power and the string's are read apart from the columns.
.include data_table.spice
.include data_load.spice
.include ../cells/column_buffer.spice
.include ../cells/vref_dac.spice
.include ../cells/vint_generator.spice
.include trim_typical.spice
.csparam vblack={vblack}
.csparam vcode1={vcode1}
.csparam vstep={vstep}

* SUPPLIES AND HOST LEVELS
Vpix vpix 0 {vdd}
Vgamma vgamma 0 {vdd}
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Vdin din_source 0 {vmid}
Rdin din_source din 1k

* GAMMA REFERENCE AND STRING
Ihost vpix ibias 1u
Xbias ibias ibuf idac ivint igam vpix 0 bias
Ridle_buf ibuf vpix 1k

* REFIN'S OTHER LOADS
* The column's VREF string and VINT generator pull REFIN about 10 mV down through the host's
* 1 kohm, and every tap follows REFIN, so both are in place, the DAC at the typical trim code.
Vddl vddl 0 {vlogic}
Xdac refin trim4 trim3 trim2 trim1 trim0 vref idac vpix vddl 0 vref_dac
Cwire_vref vref 0 1p  $ estimated VREF line wire
Xvint vint vbe refin ivint vpix 0 vint_generator
Cwire_vint vint 0 0.2p  $ estimated VINT line wire
Xgamma_reference gamma_pivot tap5 gamma_sum gamma_vp gamma_n gtop tap0 gamma_vc igam vgamma 0 gamma_reference
Xgamma_string gtop gamma_pivot gamma_sum gamma_vp gamma_n gamma_vc refin trim4 trim3 trim2 trim1 trim0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vddl 0 gamma_string

* COLUMN 0, CODE 0
Rcode4_0 code4_0 0 2k
Rcode3_0 code3_0 0 2k
Rcode2_0 code2_0 0 2k
Rcode1_0 code1_0 0 2k
Rcode0_0 code0_0 0 2k
Rsrc_0 src_0 vpix 2k
Xdecoder0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_0 code3_0 code2_0 code1_0 code0_0 src_0 in0 vpix 0 code_decoder
Ihost0 vpix ibias0 1u
Xbias0 ibias0 ibuf0 idac0 ivint0 igam0 vpix 0 bias
Ridle_dac0 idac0 vpix 1k
Ridle_vint0 ivint0 vpix 1k
Ridle_gam0 igam0 vpix 1k
Xbuffer0 in0 near0 ibuf0 vpix 0 column_buffer
Xline0 near0 data0 0 data_load

* COLUMN 1, CODE 2
Rcode4_1 code4_1 0 2k
Rcode3_1 code3_1 0 2k
Rcode2_1 code2_1 0 2k
Rcode1_1 code1_1 vpix 2k
Rcode0_1 code0_1 0 2k
Rsrc_1 src_1 vpix 2k
Xdecoder1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_1 code3_1 code2_1 code1_1 code0_1 src_1 in1 vpix 0 code_decoder
Ihost1 vpix ibias1 1u
Xbias1 ibias1 ibuf1 idac1 ivint1 igam1 vpix 0 bias
Ridle_dac1 idac1 vpix 1k
Ridle_vint1 ivint1 vpix 1k
Ridle_gam1 igam1 vpix 1k
Xbuffer1 in1 near1 ibuf1 vpix 0 column_buffer
Xline1 near1 data1 0 data_load

* COLUMN 2, CODE 4
Rcode4_2 code4_2 0 2k
Rcode3_2 code3_2 0 2k
Rcode2_2 code2_2 vpix 2k
Rcode1_2 code1_2 0 2k
Rcode0_2 code0_2 0 2k
Rsrc_2 src_2 vpix 2k
Xdecoder2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_2 code3_2 code2_2 code1_2 code0_2 src_2 in2 vpix 0 code_decoder
Ihost2 vpix ibias2 1u
Xbias2 ibias2 ibuf2 idac2 ivint2 igam2 vpix 0 bias
Ridle_dac2 idac2 vpix 1k
Ridle_vint2 ivint2 vpix 1k
Ridle_gam2 igam2 vpix 1k
Xbuffer2 in2 near2 ibuf2 vpix 0 column_buffer
Xline2 near2 data2 0 data_load

* COLUMN 3, CODE 6
Rcode4_3 code4_3 0 2k
Rcode3_3 code3_3 0 2k
Rcode2_3 code2_3 vpix 2k
Rcode1_3 code1_3 vpix 2k
Rcode0_3 code0_3 0 2k
Rsrc_3 src_3 vpix 2k
Xdecoder3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_3 code3_3 code2_3 code1_3 code0_3 src_3 in3 vpix 0 code_decoder
Ihost3 vpix ibias3 1u
Xbias3 ibias3 ibuf3 idac3 ivint3 igam3 vpix 0 bias
Ridle_dac3 idac3 vpix 1k
Ridle_vint3 ivint3 vpix 1k
Ridle_gam3 igam3 vpix 1k
Xbuffer3 in3 near3 ibuf3 vpix 0 column_buffer
Xline3 near3 data3 0 data_load

* COLUMN 4, CODE 8
Rcode4_4 code4_4 0 2k
Rcode3_4 code3_4 vpix 2k
Rcode2_4 code2_4 0 2k
Rcode1_4 code1_4 0 2k
Rcode0_4 code0_4 0 2k
Rsrc_4 src_4 vpix 2k
Xdecoder4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_4 code3_4 code2_4 code1_4 code0_4 src_4 in4 vpix 0 code_decoder
Ihost4 vpix ibias4 1u
Xbias4 ibias4 ibuf4 idac4 ivint4 igam4 vpix 0 bias
Ridle_dac4 idac4 vpix 1k
Ridle_vint4 ivint4 vpix 1k
Ridle_gam4 igam4 vpix 1k
Xbuffer4 in4 near4 ibuf4 vpix 0 column_buffer
Xline4 near4 data4 0 data_load

* COLUMN 5, CODE 10
Rcode4_5 code4_5 0 2k
Rcode3_5 code3_5 vpix 2k
Rcode2_5 code2_5 0 2k
Rcode1_5 code1_5 vpix 2k
Rcode0_5 code0_5 0 2k
Rsrc_5 src_5 vpix 2k
Xdecoder5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_5 code3_5 code2_5 code1_5 code0_5 src_5 in5 vpix 0 code_decoder
Ihost5 vpix ibias5 1u
Xbias5 ibias5 ibuf5 idac5 ivint5 igam5 vpix 0 bias
Ridle_dac5 idac5 vpix 1k
Ridle_vint5 ivint5 vpix 1k
Ridle_gam5 igam5 vpix 1k
Xbuffer5 in5 near5 ibuf5 vpix 0 column_buffer
Xline5 near5 data5 0 data_load

* COLUMN 6, CODE 12
Rcode4_6 code4_6 0 2k
Rcode3_6 code3_6 vpix 2k
Rcode2_6 code2_6 vpix 2k
Rcode1_6 code1_6 0 2k
Rcode0_6 code0_6 0 2k
Rsrc_6 src_6 vpix 2k
Xdecoder6 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_6 code3_6 code2_6 code1_6 code0_6 src_6 in6 vpix 0 code_decoder
Ihost6 vpix ibias6 1u
Xbias6 ibias6 ibuf6 idac6 ivint6 igam6 vpix 0 bias
Ridle_dac6 idac6 vpix 1k
Ridle_vint6 ivint6 vpix 1k
Ridle_gam6 igam6 vpix 1k
Xbuffer6 in6 near6 ibuf6 vpix 0 column_buffer
Xline6 near6 data6 0 data_load

* COLUMN 7, CODE 14
Rcode4_7 code4_7 0 2k
Rcode3_7 code3_7 vpix 2k
Rcode2_7 code2_7 vpix 2k
Rcode1_7 code1_7 vpix 2k
Rcode0_7 code0_7 0 2k
Rsrc_7 src_7 vpix 2k
Xdecoder7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_7 code3_7 code2_7 code1_7 code0_7 src_7 in7 vpix 0 code_decoder
Ihost7 vpix ibias7 1u
Xbias7 ibias7 ibuf7 idac7 ivint7 igam7 vpix 0 bias
Ridle_dac7 idac7 vpix 1k
Ridle_vint7 ivint7 vpix 1k
Ridle_gam7 igam7 vpix 1k
Xbuffer7 in7 near7 ibuf7 vpix 0 column_buffer
Xline7 near7 data7 0 data_load

.control
set num_threads=1
op

* TAP ERRORS AGAINST THE TABLE
let error = vector(17)
let error[0] = v(tap0) - vblack
let error[1] = v(tap1) - (vcode1 + 0*vstep)
let error[2] = v(tap2) - (vcode1 + 1*vstep)
let error[3] = v(tap3) - (vcode1 + 2*vstep)
let error[4] = v(tap4) - (vcode1 + 3*vstep)
let error[5] = v(tap5) - (vcode1 + 4*vstep)
let error[6] = v(tap6) - (vcode1 + 5*vstep)
let error[7] = v(tap7) - (vcode1 + 6*vstep)
let error[8] = v(tap8) - (vcode1 + 7*vstep)
let error[9] = v(tap9) - (vcode1 + 8*vstep)
let error[10] = v(tap10) - (vcode1 + 9*vstep)
let error[11] = v(tap11) - (vcode1 + 10*vstep)
let error[12] = v(tap12) - (vcode1 + 11*vstep)
let error[13] = v(tap13) - (vcode1 + 12*vstep)
let error[14] = v(tap14) - (vcode1 + 13*vstep)
let error[15] = v(tap15) - (vcode1 + 14*vstep)
let error[16] = v(tap16) - (vcode1 + 15*vstep)
let error_mv = 1000*vecmax(abs(error))
let worst_tap = 0
let tap = 0
while tap < 17
  if abs(error[tap]) = vecmax(abs(error))
    let worst_tap = tap
  end
  let tap = tap + 1
end
let gtop_v = v(gtop)
let fb_v = v(tap5)
let refin_v = v(refin)
let pivot_v = v(gamma_pivot)
let glow_v = v(tap0)
let vbe_v = v(xgamma_reference.vbe)
let sum_v = v(gamma_sum)
let power_uw = 1e6*v(vgamma)*abs(i(vgamma))

* A reference that has not come up leaves every tap near VSS or VPIX.
if gtop_v > 2 and gtop_v < 2.6
  print error_mv worst_tap power_uw gtop_v fb_v refin_v pivot_v glow_v vbe_v sum_v
  print error
else
  echo "error: GTOP at $&gtop_v V, the reference is not regulating"
end
.endc
.end
