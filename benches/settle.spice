column buffer settling of a full-scale step into the data line and the sixteen pixels
* Row 0 sits in write, so its coupling node hangs on the line, and rows 1 to 15 emit. The
* VREF DAC shares the bias cell, so the buffer gets its share of the host current.
.include fixture.spice
.include rows_held.spice
.include ../cells/column_buffer.spice

.include trim_typical.spice

* ROW 0 IN WRITE
Rsel0 sel0 vpix 2k
Rwr0 wr0 vpix 2k
Rpre0 pre0 0 2k
Rref0 ref0 0 2k
Rcmp0 cmp0 0 2k
Rem0 em0 0 2k

* BUFFER AND STEP
Vdata source 0 pulse(0.5 2.3 2u 20n 20n 4u 20u)
Rdata source inp 1k
Xbuffer inp data_near ibuf vpix 0 column_buffer

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save v(inp) v(data)
tran 1n 10u 0 2n

* STEP EDGES
let rise_mid = -1
let fall_mid = -1
meas tran rise_mid when v(inp)=1.4 rise=1
meas tran fall_mid when v(inp)=1.4 fall=1

* FINAL VALUES
let high_final = -1
let low_final = -1
let high_early = -1
let low_early = -1
meas tran high_final find v(data) at=5.99u
meas tran low_final find v(data) at=9.99u
meas tran high_early find v(data) at=5.5u
meas tran low_early find v(data) at=9.5u

* BAND EXITS
let high_error = abs(v(data) - high_final)
let low_error = abs(v(data) - low_final)
let high_exit = -1
let low_exit = -1
meas tran high_exit when high_error=1m cross=last from=2u to=5.99u
meas tran low_exit when low_error=1m cross=last from=6u to=9.99u

* VERDICT
* A step that misses its level or still drifts in the last 0.5 us reads as 100 us.
let time_us = 100
let rise_time = -1
let fall_time = -1
let ran = rise_mid gt 0 and fall_mid gt 0 and high_exit gt 0 and low_exit gt 0 and high_final gt 0 and low_final gt 0
let reached = abs(high_final - 2.3) lt 20m and abs(low_final - 0.5) lt 20m
let steady = abs(high_final - high_early) lt 0.2m and abs(low_final - low_early) lt 0.2m
if ran and reached and steady
  let rise_time = high_exit - rise_mid
  let fall_time = low_exit - fall_mid
  let time_us = 1e6 * rise_time
  if fall_time gt rise_time
    let time_us = 1e6 * fall_time
  end
end
print rise_time fall_time
print time_us
set wr_singlescale
set wr_vecnames
wrdata settle_waves v(inp) v(data)
.endc

.end
