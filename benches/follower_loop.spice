VREF follower loop gain in unity gain, VREF line load

* SUPPLIES AND REFERENCE
vpix VPIX 0 {vdd}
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

.include trim_typical.spice

* DIVIDER AND FOLLOWER
* The loop is opened between the follower's output and its inverting input, which only the
* parts of vref_dac expose, so its file is read here.
.include ../cells/vref_dac.spice
xdivider REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL VDDL 0 vref_divider
xfollower SEL FB VREF IDAC VPIX 0 vref_follower

* LOOP BREAK
* Voltage and current injection at the feedback wire, combined after both runs,
* so the DC path stays closed and the input gate keeps loading VREF.
vprobe FB VREF dc 0 ac 1
iinject 0 FB dc 0 ac 0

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
set cases = 0

* Two loads: the written row's C node switched onto VREF (1), then the line alone (0)
foreach refline 1 0
  if $refline = 0
    alter vrefline dc = 0
  end

  alter @vprobe[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(vref)/v(fb)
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
    echo "REF line $refline: margin $&margin deg at $&unity_mhz MHz, low-frequency loop gain $&gain dB"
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
    echo "error: loop gain has no unity crossing with the REF line at $refline"
  end
end

if $cases = 2
  echo "phase_margin_deg = $worst_margin"
  echo "unity_gain_mhz = $worst_unity"
  echo "loop_gain_db = $lowest_gain"
end
.endc
.end
