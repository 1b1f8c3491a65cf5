VINT generator loop gain with the pixel column on VINT
.include array_fixture.spice
.include rows_held.spice
.include data_load.spice
.include data_table.spice

* HOST BIAS, REFERENCE, VREF AND DATA
vrefin REFSOURCE 0 1.8
rrefin REFSOURCE REFIN 1k
ihost vpix HOST 1u
xbias HOST IBUF IDAC IVINT IGAM vpix 0 bias
rbuf IBUF vpix 1k
rdac IDAC vpix 1k
Vvref vref_source 0 1.6
Rvref vref_source vref 1k
Vdata data_source 0 {vmid}
Rdata data_source data_near 1k
Xline data_near data 0 data_load

* ROW 0 AT THE END OF THE SETTLE
Vsel0 sel0_source 0 {vdd}
Vref0 ref0_source 0 {vdd}
Vcmp0 cmp0_source 0 {vdd}
Rsel0 sel0_source sel0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0_source cmp0 2k
Rpre0 pre0 0 2k
Rwr0 wr0 0 2k
Rem0 em0 0 2k

* GENERATOR
* The loop is opened at the amplifier's inverting input, which only the parts of
* vint_generator expose, so its file is read here.
.include ../cells/vint_generator.spice
xreference VBE FB vint REFIN IVINT vpix 0 vint_reference
xamplifier VBE AMPN vint IVINT vpix 0 vint_amplifier
cwire vint 0 50f  $ estimated wire from the generator to the array

* GAMMA REFERENCE AND STRING
* The string's code network reads the trim's bits, at the typical code, on VDDL.
vddl VDDL 0 {vlogic}
.include trim_typical.spice
xgamma_reference PIVOT TAP5 SUM VP N GTOP TAP0 VC IGAM vpix 0 gamma_reference
xgamma_string GTOP PIVOT SUM VP N VC REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDDL 0 gamma_string

* LOOP BREAK
* Voltage and current injection at the inverting input, combined after both runs.
vprobe AMPN FB dc 0 ac 1
iinject 0 AMPN dc 0 ac 0

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
set cases = 0

* Two loads: row 0 selected at the end of its settle (1), then every row held (0)
foreach selected 1 0
  if $selected = 0
    alter vsel0 dc = 0
    alter vref0 dc = 0
    alter vcmp0 dc = 0
  end

  alter @vprobe[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(fb)/v(ampn)
  set voltage_plot = $curplot

  alter @vprobe[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 10 1g
  let ip = i(vprobe)
  let ti = ip/(1 - ip)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi

  let unity = -1
  let phase_at_unity = -1000
  meas ac unity when loop_mag=1 fall=1
  if unity > 0
    meas ac phase_at_unity find loop_phase at=$&unity
  end
  if phase_at_unity > -1000
    let margin = 180 + phase_at_unity
    let gain = db(loop_mag[0])
    let unity_mhz = unity/1e6
    echo "row 0 selected $selected: margin $&margin deg at $&unity_mhz MHz, low-frequency loop gain $&gain dB"
    if $cases = 0
      set worst_margin = $&margin
      set worst_unity = $&unity_mhz
      set lowest_gain = $&gain
    else
      if margin < $worst_margin
        set worst_margin = $&margin
        set worst_unity = $&unity_mhz
      end
      if gain < $lowest_gain
        set lowest_gain = $&gain
      end
    end
    let cases = $cases + 1
    set cases = $&cases
  else
    echo "error: loop gain has no unity crossing with row 0 selected at $selected"
  end
end

if $cases = 2
  echo "phase_margin_deg = $worst_margin"
  echo "unity_gain_mhz = $worst_unity"
  echo "loop_gain_db = $lowest_gain"
end
.endc
.end
