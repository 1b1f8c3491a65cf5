Level shifter delay and static current into one row line

* SUPPLIES
vvpix vpix 0 {vdd}
vvddl vddl 0 {vlogic}

* LOGIC SOURCE
vsrc src 0 pulse(0 {vlogic} 50n 2n 2n 498n 1u)
rsrc src a 1k
xbuf a 0 0 vddl vddl lsin sky130_fd_sc_hd__buf_2

* SHIFTER AND ROW LOAD
xdut lsin row vddl vpix 0 level_shifter
crow row 0 1p  ; estimated wire load, one row line
* Pixel switch gate, taken at the largest switch size (W 1 um, L 1 um)
xswitch 0 row 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(lsin) v(row) v(vddl) v(vpix) i(vvpix)

.control
set num_threads=1
tran 0.1n 1.05u

* EDGE DELAYS
let half = v(vddl)[0] / 2
let top = 0.9 * v(vpix)[0]
let bottom = 0.1 * v(vpix)[0]
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
meas tran t_in_rise when v(lsin)=$&half rise=1
meas tran t_out_rise when v(row)=$&top rise=1 td=$&t_in_rise
meas tran t_in_fall when v(lsin)=$&half fall=1
meas tran t_out_fall when v(row)=$&bottom fall=1 td=$&t_in_fall

* SETTLED SUPPLY CURRENT
let i_high = 1e3
let i_low = 1e3
meas tran i_high avg i(vvpix) from=400n to=540n
meas tran i_low avg i(vvpix) from=900n to=1040n

if t_in_rise < 0 or t_out_rise < 0 or t_in_fall < 0 or t_out_fall < 0
  echo "error: an output edge did not complete"
else
  let rise_ns = (t_out_rise - t_in_rise) * 1e9
  let fall_ns = (t_out_fall - t_in_fall) * 1e9
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
end
if abs(i_high) > 1 or abs(i_low) > 1
  echo "error: a supply current measure failed"
else
  let static_na = abs(i_high) * 1e9
  if abs(i_low) > abs(i_high)
    let static_na = abs(i_low) * 1e9
  end
  echo "static_na = $&static_na"
end
.endc

.end
