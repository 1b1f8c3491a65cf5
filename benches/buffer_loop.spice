column buffer loop gain in unity gain, into the data line and the sixteen pixels
* Row 0 sits in write and rows 1 to 15 emit, as in the settle bench. The VREF DAC shares
* the bias cell.
.include fixture.spice
.include rows_held.spice
.include ../cells/column_buffer_amplifier.spice

.include trim_typical.spice

* ROW 0 IN WRITE
Rsel0 sel0 vpix 2k
Rwr0 wr0 vpix 2k
Rpre0 pre0 0 2k
Rref0 ref0 0 2k
Rcmp0 cmp0 0 2k
Rem0 em0 0 2k

* DATA SOURCE
Vdata source 0 dc 1.4
Rdata source inp 1k

* AMPLIFIER, LOOP BROKEN AT ITS INVERTING INPUT
* Voltage and current are injected in turn at the break and combined (Middlebrook),
* so the loop keeps its DC point and both sides keep their own loading.
Xamplifier inp feedback data_near ibuf vpix 0 column_buffer_amplifier
Vinject feedback data_near dc 0 ac 1
Iinject 0 feedback dc 0 ac 0

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
let worst = 1000
let unity_worst = 0
let points = 0

foreach level 0.5 1.4 2.3
  alter vdata dc = $level

* VOLTAGE INJECTION
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 50 100 1g
  let voltage_ratio = -v(data_near) / v(feedback)
  set voltage_plot = $curplot

* CURRENT INJECTION
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 50 100 1g
  let through = -i(vinject)
  let current_ratio = -through / (1 + through)
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)

* CROSSOVER
* The margin is read at the first and the last 0 dB crossing, to catch a gain that comes back up.
  let unity_hz = -1
  let last_hz = -1
  let crossover_phase = 1000
  let last_phase = 1000
  meas ac unity_hz when gain_db=0 fall=1
  meas ac last_hz when gain_db=0 cross=last
  meas ac crossover_phase find phase_deg at=unity_hz
  meas ac last_phase find phase_deg at=last_hz
  if unity_hz gt 0 and last_hz gt 0 and crossover_phase lt 1000 and last_phase lt 1000
    let margin = 180 + crossover_phase
    if last_phase lt crossover_phase
      let margin = 180 + last_phase
    end
    let points = points + 1
    if margin lt worst
      let worst = margin
      let unity_worst = unity_hz
    end
  end
end

* A level whose crossover was not found fails the figure.
let phase_margin_deg = -1000
if points eq 3
  let phase_margin_deg = worst
end
let unity_mhz = unity_worst / 1e6
print unity_mhz
print phase_margin_deg
.endc

.end
