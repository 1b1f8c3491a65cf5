gamma string settling of eight columns switching together from code 0 to 16 and back
* Column 0 is the whole column of the fixture, with row 0 in write and rows 1 to 15 emitting.
* Columns 1 to 7 each hold a decoder, a buffer with its own bias cell and host current, and
* a data line. Every decoder's CODE4 switches at each line start, CODE3 to CODE0 stay low.
.include fixture.spice
.include rows_held.spice
.include data_table.spice
.include ../cells/column_buffer.spice
.csparam vblack={vblack}
.csparam vwhite={vwhite}

.include trim_typical.spice

* ROW 0 IN WRITE
Rsel0 sel0 vpix 2k
Rwr0 wr0 vpix 2k
Rpre0 pre0 0 2k
Rref0 ref0 0 2k
Rcmp0 cmp0 0 2k
Rem0 em0 0 2k

* LINE STARTS
* Code 16 from 1 us, code 0 again from 7 us.
.param start = 1u
.param hold = 6u
.param edge = 10n
Vcode4 code4_source 0 pulse(0 {vdd} {start} {edge} {edge} {hold - edge} {4*hold})
Vcode_low code_low_source 0 0
Vsrc src_source 0 {vdd}
Vdin din_source 0 {vmid}
Rdin din_source din 1k

* COLUMN 0
Rcode4_0 code4_source code4_0 2k
Rcode3_0 code_low_source code3_0 2k
Rcode2_0 code_low_source code2_0 2k
Rcode1_0 code_low_source code1_0 2k
Rcode0_0 code_low_source code0_0 2k
Rsrc_0 src_source src_0 2k
Xdecoder0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_0 code3_0 code2_0 code1_0 code0_0 src_0 in0 vpix 0 code_decoder
Xbuffer0 in0 data_near ibuf vpix 0 column_buffer

* COLUMN 1
Rcode4_1 code4_source code4_1 2k
Rcode3_1 code_low_source code3_1 2k
Rcode2_1 code_low_source code2_1 2k
Rcode1_1 code_low_source code1_1 2k
Rcode0_1 code_low_source code0_1 2k
Rsrc_1 src_source src_1 2k
Xdecoder1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_1 code3_1 code2_1 code1_1 code0_1 src_1 in1 vpix 0 code_decoder
Ihost1 vpix ibias1 1u
Xbias1 ibias1 ibuf1 idac1 ivint1 igam1 vpix 0 bias
Ridle_dac1 idac1 vpix 1k
Ridle_vint1 ivint1 vpix 1k
Ridle_gam1 igam1 vpix 1k
Xbuffer1 in1 near1 ibuf1 vpix 0 column_buffer
Xline1 near1 data1 0 data_load

* COLUMN 2
Rcode4_2 code4_source code4_2 2k
Rcode3_2 code_low_source code3_2 2k
Rcode2_2 code_low_source code2_2 2k
Rcode1_2 code_low_source code1_2 2k
Rcode0_2 code_low_source code0_2 2k
Rsrc_2 src_source src_2 2k
Xdecoder2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_2 code3_2 code2_2 code1_2 code0_2 src_2 in2 vpix 0 code_decoder
Ihost2 vpix ibias2 1u
Xbias2 ibias2 ibuf2 idac2 ivint2 igam2 vpix 0 bias
Ridle_dac2 idac2 vpix 1k
Ridle_vint2 ivint2 vpix 1k
Ridle_gam2 igam2 vpix 1k
Xbuffer2 in2 near2 ibuf2 vpix 0 column_buffer
Xline2 near2 data2 0 data_load

* COLUMN 3
Rcode4_3 code4_source code4_3 2k
Rcode3_3 code_low_source code3_3 2k
Rcode2_3 code_low_source code2_3 2k
Rcode1_3 code_low_source code1_3 2k
Rcode0_3 code_low_source code0_3 2k
Rsrc_3 src_source src_3 2k
Xdecoder3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_3 code3_3 code2_3 code1_3 code0_3 src_3 in3 vpix 0 code_decoder
Ihost3 vpix ibias3 1u
Xbias3 ibias3 ibuf3 idac3 ivint3 igam3 vpix 0 bias
Ridle_dac3 idac3 vpix 1k
Ridle_vint3 ivint3 vpix 1k
Ridle_gam3 igam3 vpix 1k
Xbuffer3 in3 near3 ibuf3 vpix 0 column_buffer
Xline3 near3 data3 0 data_load

* COLUMN 4
Rcode4_4 code4_source code4_4 2k
Rcode3_4 code_low_source code3_4 2k
Rcode2_4 code_low_source code2_4 2k
Rcode1_4 code_low_source code1_4 2k
Rcode0_4 code_low_source code0_4 2k
Rsrc_4 src_source src_4 2k
Xdecoder4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_4 code3_4 code2_4 code1_4 code0_4 src_4 in4 vpix 0 code_decoder
Ihost4 vpix ibias4 1u
Xbias4 ibias4 ibuf4 idac4 ivint4 igam4 vpix 0 bias
Ridle_dac4 idac4 vpix 1k
Ridle_vint4 ivint4 vpix 1k
Ridle_gam4 igam4 vpix 1k
Xbuffer4 in4 near4 ibuf4 vpix 0 column_buffer
Xline4 near4 data4 0 data_load

* COLUMN 5
Rcode4_5 code4_source code4_5 2k
Rcode3_5 code_low_source code3_5 2k
Rcode2_5 code_low_source code2_5 2k
Rcode1_5 code_low_source code1_5 2k
Rcode0_5 code_low_source code0_5 2k
Rsrc_5 src_source src_5 2k
Xdecoder5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_5 code3_5 code2_5 code1_5 code0_5 src_5 in5 vpix 0 code_decoder
Ihost5 vpix ibias5 1u
Xbias5 ibias5 ibuf5 idac5 ivint5 igam5 vpix 0 bias
Ridle_dac5 idac5 vpix 1k
Ridle_vint5 ivint5 vpix 1k
Ridle_gam5 igam5 vpix 1k
Xbuffer5 in5 near5 ibuf5 vpix 0 column_buffer
Xline5 near5 data5 0 data_load

* COLUMN 6
Rcode4_6 code4_source code4_6 2k
Rcode3_6 code_low_source code3_6 2k
Rcode2_6 code_low_source code2_6 2k
Rcode1_6 code_low_source code1_6 2k
Rcode0_6 code_low_source code0_6 2k
Rsrc_6 src_source src_6 2k
Xdecoder6 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_6 code3_6 code2_6 code1_6 code0_6 src_6 in6 vpix 0 code_decoder
Ihost6 vpix ibias6 1u
Xbias6 ibias6 ibuf6 idac6 ivint6 igam6 vpix 0 bias
Ridle_dac6 idac6 vpix 1k
Ridle_vint6 ivint6 vpix 1k
Ridle_gam6 igam6 vpix 1k
Xbuffer6 in6 near6 ibuf6 vpix 0 column_buffer
Xline6 near6 data6 0 data_load

* COLUMN 7
Rcode4_7 code4_source code4_7 2k
Rcode3_7 code_low_source code3_7 2k
Rcode2_7 code_low_source code2_7 2k
Rcode1_7 code_low_source code1_7 2k
Rcode0_7 code_low_source code0_7 2k
Rsrc_7 src_source src_7 2k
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
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save v(data) v(tap0) v(tap16) v(in0) v(gtop)
tran 1n 13u 0 2n

* READINGS
* The control block cannot read start and hold, so they are repeated here.
let rise_start = 1u
let fall_start = 7u
let white_data = -1
let black_data = -1
let white_tap = -1
let black_tap = -1
let white_tap_early = -1
let black_tap_early = -1
let white_end = -1
let black_end = -1
let white_input = -1
let black_input = -1
meas tran white_data find v(data) at=3u
meas tran black_data find v(data) at=9u
meas tran white_tap find v(tap16) at=6.95u
meas tran black_tap find v(tap0) at=12.95u
meas tran white_tap_early find v(tap16) at=5.95u
meas tran black_tap_early find v(tap0) at=11.95u
meas tran white_end find v(data) at=6.95u
meas tran white_input find v(in0) at=2u
meas tran black_input find v(in0) at=8u
meas tran black_end find v(data) at=12.95u

* VERDICT
* Each tap is read at the end of its line, and must have held still for the last 1 us. The
* taps move away from the table with temperature by design (black by -155 mV at 70 C), so the
* check against the table only tells a regulating reference from one stuck near a rail.
let ran = white_data gt 0 and black_data gt 0 and white_tap gt 0 and black_tap gt 0 and white_end gt 0 and black_end gt 0 and white_input gt 0 and black_input gt 0
let settled = abs(white_tap - white_tap_early) lt 20u and abs(black_tap - black_tap_early) lt 20u
let near_table = abs(white_tap - vwhite) lt 200m and abs(black_tap - vblack) lt 200m
if ran and settled and near_table
  let white_error_mv = 1000*abs(white_data - white_tap)
  let black_error_mv = 1000*abs(black_data - black_tap)
  let settle_error_mv = white_error_mv
  if black_error_mv gt settle_error_mv
    let settle_error_mv = black_error_mv
  end
  * the decoded level at the buffer's input 1 us after each line start
  let input_error_mv = 1000*abs(white_input - white_tap)
  if 1000*abs(black_input - black_tap) gt input_error_mv
    let input_error_mv = 1000*abs(black_input - black_tap)
  end
  let white_end_mv = 1000*(white_end - white_tap)
  let black_end_mv = 1000*(black_end - black_tap)
  print white_error_mv black_error_mv white_end_mv black_end_mv
  print settle_error_mv input_error_mv
else
  echo "error: a reading is missing, a tap still moves or a tap is far from the table"
  print white_tap black_tap white_tap_early black_tap_early
end
set wr_singlescale
set wr_vecnames
wrdata gamma_settle_waves v(in0) v(data) v(tap0) v(tap16) v(gtop)
.endc

.end
