VREF trim DAC, all 32 codes in one transient

* SUPPLIES AND REFERENCE
vpix VPIX 0 {vdd}
vpixdac VPIXDAC 0 {vdd}
vddl VDDL 0 {vlogic}
vrefin REFSOURCE 0 1.8
rrefin REFSOURCE REFIN 1k

* BIAS
ihost VPIX HOST 1u
xbias HOST IBUF IDAC IVINT IGAM VPIX 0 bias
ridle_gam IGAM VPIX 1k
* Column buffer on the other bias output, holding its line
.include ../cells/column_buffer.spice
.include data_load.spice
vbufferin BUFFERIN 0 1.4
xbuffer BUFFERIN DATANEAR IBUF VPIX 0 column_buffer
xline DATANEAR DATA 0 data_load

* TRIM COUNTER
* Every code is held 2 us, code 0 from the start to 3 us.
.param hold = 2u
.param start = 1u
.param edge = 10n
vtrim0 TRIMSOURCE0 0 pulse(0 {vlogic} {start + hold} {edge} {edge} {hold - edge} {2*hold})
vtrim1 TRIMSOURCE1 0 pulse(0 {vlogic} {start + 2*hold} {edge} {edge} {2*hold - edge} {4*hold})
vtrim2 TRIMSOURCE2 0 pulse(0 {vlogic} {start + 4*hold} {edge} {edge} {4*hold - edge} {8*hold})
vtrim3 TRIMSOURCE3 0 pulse(0 {vlogic} {start + 8*hold} {edge} {edge} {8*hold - edge} {16*hold})
vtrim4 TRIMSOURCE4 0 pulse(0 {vlogic} {start + 16*hold} {edge} {edge} {16*hold - edge} {32*hold})
rtrim0 TRIMSOURCE0 TRIM0 1k
rtrim1 TRIMSOURCE1 TRIM1 1k
rtrim2 TRIMSOURCE2 TRIM2 1k
rtrim3 TRIMSOURCE3 TRIM3 1k
rtrim4 TRIMSOURCE4 TRIM4 1k

* DEVICE UNDER TEST
.include ../cells/vref_dac.spice
xdut REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IDAC VPIXDAC VDDL 0 vref_dac

* VREF LINE
cwire VREF 0 1p  $ estimated wire load of the VREF line
vrefline REFLINE 0 {vdd}
rrefline REFLINE REFGATE 10k
xmrc VREF REFGATE CNODE 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccp CNODE 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xoff1 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff8 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff12 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15 VREF 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vref) v(vpixdac) i(vpixdac) v(refsource) i(vrefin)
tran 50n 66u

* LEVELS, 50 NS BEFORE EACH CODE CHANGE
* The control block cannot read start and hold, so they are repeated here.
let level = vector(32)
let missing = 0
let code = 0
while code < 32
  let sample_time = 1u + 2u*(code + 1) - 50n
  let reading = -1
  meas tran reading find v(vref) at=$&sample_time
  if reading < 0
    let missing = missing + 1
  end
  let level[code] = reading
  let code = code + 1
end

* POWER, OVER THE WHOLE SWEEP
let follower_power = -1
let string_power = -1
let follower_draw = -v(vpixdac)*i(vpixdac)
let string_draw = -v(refsource)*i(vrefin)
meas tran follower_power avg follower_draw from=1u to=65u
meas tran string_power avg string_draw from=1u to=65u

if missing = 0
  let step = level[1,31] - level[0,30]
  let step_mv = 1000*vecmax(abs(step))
  let min_step_mv = 1000*vecmin(abs(step))
  let window_mv = 1000*32*(level[31] - level[0])/31
  let bottom_v = level[0]
  let top_v = level[31]
  let mid_v = level[16]
  echo "step_mv = $&step_mv"
  echo "min_step_mv = $&min_step_mv"
  echo "window_mv = $&window_mv"
  echo "bottom_v = $&bottom_v"
  echo "top_v = $&top_v"
  echo "mid_v = $&mid_v"
else
  echo "error: $&missing of the 32 code levels were not measured"
end
if follower_power > 0
  let follower_uw = 1e6*follower_power
  echo "follower_uw = $&follower_uw"
end
if string_power > 0
  let string_uw = 1e6*string_power
  echo "string_uw = $&string_uw"
end
.endc
.end
