whole column writing mid-gray after a white and after a black line
* The sequencer runs in d_cosim and drives row 0 and the decoder's select lines through kit
* buffers and level shifters. Row 0 is written from DIN, through the decoder with SRC low,
* white, mid-gray, black and mid-gray, with 8 us of emission after each mid-gray line for the
* anode to settle.
.include fixture.spice
.include ../cells/column_buffer.spice
.include rows_held.spice
.include row_driver.spice
.include data_table.spice
* KLU loses its time step at the first clock edges once the VINT generator is in the deck, so
* the column runs on the default sparse solver.
.option gmin=1e-15

.include trim_typical.spice

* HOST LOGIC
Vclock clock_source 0 pulse(0 {vlogic} 50n 2n 2n 48n 100n)
Rclock clock_source clk 1k
Vreset reset_source 0 pwl(0 0 150n 0 152n {vlogic})
Rreset reset_source rst_n 1k
Vstart start_source 0 pwl(0 0 0.3u 0 0.302u {vlogic} 0.4u {vlogic} 0.402u 0 8.1u 0 8.102u {vlogic} 8.2u {vlogic} 8.202u 0
+ 24.1u 0 24.102u {vlogic} 24.2u {vlogic} 24.202u 0 31.9u 0 31.902u {vlogic} 32u {vlogic} 32.002u 0)
Rstart start_source line_start 1k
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
* DIN moves with each line start: white, mid-gray, black, mid-gray
Vdin din_source 0 pwl(0 {vwhite} 8.1u {vwhite} 8.12u {vmid} 24.1u {vmid} 24.12u {vblack} 31.9u {vblack} 31.92u {vmid})
Rdin din_source din 1k
* The sequencer holds SRC low, so the decoder passes DIN
Xdecoder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ din lcode4 lcode3 lcode2 lcode1 lcode0 lsrc buffer_in vpix 0 code_decoder
Xbuffer buffer_in data_near ibuf vpix 0 column_buffer

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save i(vlight0) v(din) v(data) v(vref) v(sel0) v(cmp0) v(wr0) v(em0) v(xarray.xrow0.g) v(anode0)
tran 20n 48u
meas tran after_white avg i(vlight0) from=22u to=24u
meas tran after_black avg i(vlight0) from=46u to=48u
let midgray_na = abs(after_white) * 1e9
let history_pct = 100 * abs(after_white - after_black) / abs(after_white)
print midgray_na history_pct
set wr_singlescale
set wr_vecnames
wrdata column_waves v(din) v(data) v(vref) v(sel0) v(cmp0) v(wr0) v(em0) v(xarray.xrow0.g) v(anode0) i(vlight0)
.endc
.end
