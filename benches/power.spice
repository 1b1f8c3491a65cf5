static power of the idle column
* Clock stopped, no line running, row 0 driven by its idle sequencer and level shifters and
* rows 1 to 15 held in emission. Power is taken from every host rail, less the OLED current
* that VPIX passes to the cathode.
.include fixture.spice
.include ../cells/column_buffer.spice
.include rows_held.spice
.include row_driver.spice
.include data_table.spice
.option gmin=1e-15

.include trim_typical.spice

* HOST LOGIC, IDLE
Rclock clk 0 1k
Vreset reset_source 0 pwl(0 0 150n 0 152n {vlogic})
Rreset reset_source rst_n 1k
Rstart line_start 0 1k
Cwire_busy busy 0 10f  $ estimated host wire
Rsrc src 0 1k
Rcode4 code4 0 1k
Rcode3 code3 0 1k
Rcode2 code2 0 1k
Rcode1 code1 0 1k
Rcode0 code0 0 1k
Xdriver clk rst_n line_start src code4 code3 code2 code1 code0 sel0 pre0 ref0 cmp0 wr0 em0 busy lsrc lcode4 lcode3 lcode2 lcode1 lcode0 vddl vpix 0 row_driver
Cwire_lsrc lsrc 0 20f  $ estimated wire load
Cwire_lcode4 lcode4 0 20f  $ estimated wire load
Cwire_lcode3 lcode3 0 20f  $ estimated wire load
Cwire_lcode2 lcode2 0 20f  $ estimated wire load
Cwire_lcode1 lcode1 0 20f  $ estimated wire load
Cwire_lcode0 lcode0 0 20f  $ estimated wire load

* DECODER, BUFFER AND HOST DATA
Vdin din_source 0 {vmid}
Rdin din_source din 1k
* The sequencer holds SRC low, so the decoder passes DIN
Xdecoder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ din lcode4 lcode3 lcode2 lcode1 lcode0 lsrc buffer_in vpix 0 code_decoder
Xbuffer buffer_in data_near ibuf vpix 0 column_buffer

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save v(vpix_source) v(vddl_source) i(vpix) i(vddl) i(vrefin) i(vlight0) i(vlight1) i(vlight2) i(vlight3) i(vlight4) i(vlight5) i(vlight6) i(vlight7) i(vlight8) i(vlight9) i(vlight10) i(vlight11) i(vlight12) i(vlight13) i(vlight14) i(vlight15)
tran 10n 20u
let oled = abs(i(vlight0) + i(vlight1) + i(vlight2) + i(vlight3) + i(vlight4) + i(vlight5) + i(vlight6) + i(vlight7) + i(vlight8) + i(vlight9) + i(vlight10) + i(vlight11) + i(vlight12) + i(vlight13) + i(vlight14) + i(vlight15))
let rails = v(vpix_source) * (abs(i(vpix)) - oled) + v(vddl_source) * abs(i(vddl)) + 1.8 * abs(i(vrefin))
meas tran static_w avg rails from=15u to=20u
meas tran vpix_a avg i(vpix) from=15u to=20u
let static_mw = static_w * 1e3
let vpix_ua = abs(vpix_a) * 1e6
print static_mw vpix_ua
.endc
.end
