driver current noise at mid-gray, 1 Hz to 1 kHz
* .noise needs a DC point, and a held gate has none, so PRE0 holds G through MRG as a follower,
* set by a bisection to mid-gray. The OLED's own small-signal resistance turns the anode noise
* back into current. VINT's own noise, which the row samples at CMP fall and at WR fall, is
* added from the generator's output noise. ngspice has no periodic noise analysis, so this is
* an estimate.
.include array_fixture.spice
.include bias_fixture.spice
.include trim_typical.spice
Ridle_buf ibuf vpix 1k
Ridle_dac idac vpix 1k
.include rows_held.spice

* VREF AND DATA
Vvref vref_source 0 1.6
Rvref vref_source vref 1k
Vdata data_source 0 dc 1.8 ac 1
Rdata data_source data 1k

* ROW 0 IN EMISSION
Vpre0 pre0_source 0 3.3
Rpre0 pre0_source pre0 2k
Rsel0 sel0 0 2k
Rref0 ref0 0 2k
Rcmp0 cmp0 0 2k
Rwr0 wr0 0 2k
Rem0 em0 vpix 2k

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0

* MID-GRAY BY BISECTION
set low = 2.0
set high = 5.0
repeat 24
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vpre0 dc = $middle
  op
  if abs(i(vlight0)) gt 25e-9
    set high = $middle
  else
    set low = $middle
  end
end
alter vpre0 dc = $low
op
let current = abs(i(vlight0))
let anode = v(anode0)
set held = "$curplot"
let step = $low + 0.002
set step = $&step
alter vpre0 dc = $step
op
let oled_ohm = (v(anode0) - {$held}.anode) / (abs(i(vlight0)) - {$held}.current)
set oled_ohm = $&oled_ohm
let gate_gain = (abs(i(vlight0)) - {$held}.current) / {$held}.current / 0.002
set gate_gain = $&gate_gain
let current_held = {$held}.current
set current = $&current_held

* DRIVER AND SUPPLY SWITCH, 1 HZ TO 1 KHZ
alter vpre0 dc = $low
noise v(anode0) vdata dec 20 1 1k
let current_rms = onoise_total / $oled_ohm
let driver_pct = 100 * current_rms / $current
set driver_pct = $&driver_pct

* VINT, SAMPLED AT CMP FALL AND AT WR FALL
* The row keeps VINT's difference between the two samples on its gate. The generator's loop
* settles within the 2.2 us between them, so the two samples are taken as independent, and the
* gate is taken to follow the whole difference, which overstates the share that reaches V(G,S).
noise v(vint) vdata dec 20 1 100meg
let vint_uv = onoise_total * 1e6
let vint_pct = 100 * sqrt(2) * onoise_total * $gate_gain
let driver_pct = $driver_pct
let midgray_pct = sqrt(driver_pct ^ 2 + vint_pct ^ 2)
let midgray_na = $current * 1e9
let gate_gain_per_v = $gate_gain
print midgray_pct driver_pct vint_pct vint_uv gate_gain_per_v midgray_na
.endc
.end
