mid-gray spread of one column written through CODE 5
* One sample is one column with its shared blocks: the gamma reference and string, buffer,
* VREF DAC, VINT generator, bias and array each draw their own mismatch. Row 0 is written
* through its decoder at CODE 5 with the compensation phase, as in the mismatch deck's first line.
.include fixture.spice
.include ../cells/column_buffer.spice
.include rows_held.spice
.option gmin=1e-15 klu

.include trim_typical.spice

* SELECT LINES AT CODE 5
Vsrc src_source 0 {vdd}
Rsrc src_source src 2k
Vcode0 code0_source 0 {vdd}
Rcode0 code0_source code0 2k
Rcode1 code1 0 2k
Vcode2 code2_source 0 {vdd}
Rcode2 code2_source code2 2k
Rcode3 code3 0 2k
Rcode4 code4 0 2k

* DECODER AND BUFFER
Rdin din 0 1k
Xdecoder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ din code4 code3 code2 code1 code0 src buffer_in vpix 0 code_decoder
Xbuffer buffer_in data_near ibuf vpix 0 column_buffer

* ROW 0, ONE COMPENSATED LINE FROM 2 US
Vsel0 sel0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 9.1u {vdd} 9.11u 0)
Vpre0 pre0_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 2.7u {vdd} 2.71u 0)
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

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save i(vlight0) v(tap1) v(tap5) v(tap16)
tran 50n 24u
meas tran tap1_v avg v(tap1) from=22u to=24u
meas tran tap5_v avg v(tap5) from=22u to=24u
meas tran tap16_v avg v(tap16) from=22u to=24u
meas tran compensated avg i(vlight0) from=22u to=24u
let midgray_na = abs(compensated) * 1e9
* The ends' levels in mV, whose spread over the samples is the references' offset
let code1_mv = tap1_v * 1e3
let code16_mv = tap16_v * 1e3
print midgray_na tap5_v code1_mv code16_mv
.endc
.end
