gamma reference loop gains, string and eight columns' decoders and buffer inputs on the taps
* The eight decoders select the same code in each case: codes 4 and 5 hang their load on the
* taps beside FB, code 16 on the tap beside GTOP and code 0 on GLOW.
.include data_table.spice
.include data_load.spice
.include ../cells/column_buffer.spice
.csparam vdd={vdd}
.csparam vlogic={vlogic}

* SUPPLIES AND HOST LEVELS
Vpix vpix 0 {vdd}
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Vdin din_source 0 {vmid}
Rdin din_source din 1k

* TRIM
* The string's code network reads the trim's bits on VDDL. The top and bottom loops are read at
* the typical code, 15, and the code term's loop at 31 and 0, the ends of its feedback factor.
Vddl vddl 0 {vlogic}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vlogic}
Vtrim2 trim2 0 {vlogic}
Vtrim1 trim1 0 {vlogic}
Vtrim0 trim0 0 {vlogic}

* HOST BIAS
Ihost vpix ibias 1u
Xbias ibias ibuf idac ivint igam vpix 0 bias
Ridle_buf ibuf vpix 1k
Ridle_dac idac vpix 1k

* REFERENCE AND STRING, LOOPS BROKEN AT FB (TAP 5), AT SUM AND AT VC
* VC is broken at the code term's output, which carries both of its feedback paths: through N,
* and through PIVOT, T5 and GLOW back to VP. There the string's side takes the probe's +
* terminal, as the amplifiers' inputs do at FB and SUM.
* Voltage and current injection at each feedback wire, combined after both runs, so the
* DC paths stay closed and the input gates keep loading the string and its network.
.include ../cells/vint_generator.spice
Xvint vint vbe refin ivint vpix 0 vint_generator
Cwire_vint vint 0 0.2p  $ estimated VINT line wire
Xgamma_reference gamma_pivot amp_fb amp_sum gamma_vp gamma_n gtop tap0 amp_vc igam vpix 0 gamma_reference
Xgamma_string gtop gamma_pivot gamma_sum gamma_vp gamma_n gamma_vc refin trim4 trim3 trim2 trim1 trim0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vddl 0 gamma_string
Vprobe_top amp_fb tap5 dc 0 ac 0
Iinject_top 0 amp_fb dc 0 ac 0
Vprobe_bottom amp_sum gamma_sum dc 0 ac 0
Iinject_bottom 0 amp_sum dc 0 ac 0
Vprobe_code gamma_vc amp_vc dc 0 ac 0
Iinject_code 0 gamma_vc dc 0 ac 0

* SELECT LINES
Vcode4 code4_source 0 0
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
Vsrc src_source 0 {vdd}

* COLUMN 0
Rcode4_0 code4_source code4_0 2k
Rcode3_0 code3_source code3_0 2k
Rcode2_0 code2_source code2_0 2k
Rcode1_0 code1_source code1_0 2k
Rcode0_0 code0_source code0_0 2k
Rsrc_0 src_source src_0 2k
Xdecoder0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 din code4_0 code3_0 code2_0 code1_0 code0_0 src_0 in0 vpix 0 code_decoder
Ihost0 vpix ibias0 1u
Xbias0 ibias0 ibuf0 idac0 ivint0 igam0 vpix 0 bias
Ridle_dac0 idac0 vpix 1k
Ridle_vint0 ivint0 vpix 1k
Ridle_gam0 igam0 vpix 1k
Xbuffer0 in0 near0 ibuf0 vpix 0 column_buffer
Xline0 near0 data0 0 data_load

* COLUMN 1
Rcode4_1 code4_source code4_1 2k
Rcode3_1 code3_source code3_1 2k
Rcode2_1 code2_source code2_1 2k
Rcode1_1 code1_source code1_1 2k
Rcode0_1 code0_source code0_1 2k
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
Rcode3_2 code3_source code3_2 2k
Rcode2_2 code2_source code2_2 2k
Rcode1_2 code1_source code1_2 2k
Rcode0_2 code0_source code0_2 2k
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
Rcode3_3 code3_source code3_3 2k
Rcode2_3 code2_source code2_3 2k
Rcode1_3 code1_source code1_3 2k
Rcode0_3 code0_source code0_3 2k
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
Rcode3_4 code3_source code3_4 2k
Rcode2_4 code2_source code2_4 2k
Rcode1_4 code1_source code1_4 2k
Rcode0_4 code0_source code0_4 2k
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
Rcode3_5 code3_source code3_5 2k
Rcode2_5 code2_source code2_5 2k
Rcode1_5 code1_source code1_5 2k
Rcode0_5 code0_source code0_5 2k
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
Rcode3_6 code3_source code3_6 2k
Rcode2_6 code2_source code2_6 2k
Rcode1_6 code1_source code1_6 2k
Rcode0_6 code0_source code0_6 2k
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
Rcode3_7 code3_source code3_7 2k
Rcode2_7 code2_source code2_7 2k
Rcode1_7 code1_source code1_7 2k
Rcode0_7 code0_source code0_7 2k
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
set cases = 0

* Cases: the top and bottom loops with the decoders on codes 0, 4, 5 and 16 at trim code 15,
* then the code term's loop with the decoders on code 0 at trim codes 31 and 0 (cases 131, 100).
foreach case 0 4 5 16 131 100
  if $case >= 100
    let trim_number = $case - 100
    set trim = $&trim_number
    set code = 0
    set loops = 3
  else
    set code = $case
    set trim = 15
    set loops = ( 1 2 )
  end
  let bit = 0
  while bit < 5
    let level = vdd*(floor($code/2^bit) % 2)
    set level = $&level
    let trim_level = vlogic*(floor($trim/2^bit) % 2)
    set trim_level = $&trim_level
    set bit = $&bit
    alter vcode$bit dc = $level
    alter vtrim$bit dc = $trim_level
    let bit = bit + 1
  end

  * The decoders must pass the intended tap, or the case does not count.
  op
  let passed = abs(v(in0) - v(tap$code)) lt 1m and abs(v(in7) - v(tap$code)) lt 1m
  if passed = 0
    echo "error: the decoders do not pass tap $code"
    continue
  end

  foreach loop_index $loops
    if $loop_index = 1
      set side = top
      set amp = amp_fb
      set wire = tap5
      alter @vprobe_top[acmag] = 1
    end
    if $loop_index = 2
      set side = bottom
      set amp = amp_sum
      set wire = gamma_sum
      alter @vprobe_bottom[acmag] = 1
    end
    if $loop_index = 3
      set side = code
      set amp = gamma_vc
      set wire = amp_vc
      alter @vprobe_code[acmag] = 1
    end
    ac dec 40 10 1g
    let tv = -v($wire)/v($amp)
    set voltage_plot = $curplot
    if $loop_index = 1
      alter @vprobe_top[acmag] = 0
      alter @iinject_top[acmag] = 1
      ac dec 40 10 1g
      let ip = i(vprobe_top)
      alter @iinject_top[acmag] = 0
    end
    if $loop_index = 2
      alter @vprobe_bottom[acmag] = 0
      alter @iinject_bottom[acmag] = 1
      ac dec 40 10 1g
      let ip = i(vprobe_bottom)
      alter @iinject_bottom[acmag] = 0
    end
    if $loop_index = 3
      alter @vprobe_code[acmag] = 0
      alter @iinject_code[acmag] = 1
      ac dec 40 10 1g
      let ip = i(vprobe_code)
      alter @iinject_code[acmag] = 0
    end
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
      echo "$side loop, code $code, trim $trim: margin $&margin deg at $&unity_mhz MHz, low-frequency loop gain $&gain dB"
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
      echo "error: the $side loop gain has no unity crossing with the decoders on code $code at trim $trim"
    end
  end
end

if $cases = 10
  echo "phase_margin_deg = $worst_margin"
  echo "unity_gain_mhz = $worst_unity"
  echo "loop_gain_db = $lowest_gain"
end
.endc
.end
