power-up of the row lines with the sequencer held in reset, both supply orders
* Row 0's six level shifters are driven as in the row driver, through kit buffers on VDDL.
* rst_n is held low, so every sequencer output is low, and the buffers' inputs sit at VSS.
* Rows 1 to 15 have their lines tied to VSS. The host's VCAT, REFIN, DIN and IBIAS are
* present from the start, which is the worst case for light, because the cathode is already
* negative when the row lines come up.
.include oled.spice
.include data_load.spice
.include ../cells/vref_dac.spice
.include ../cells/column_buffer.spice
.include ../cells/vint_generator.spice
.include data_table.spice
.option gmin=1e-15

* SUPPLY RAMPS
* VPIX ramps in 100 us and VDDL in 40 us, each from 1 ohm. The first run brings VPIX up
* first, the second run VDDL first (alterparam below).
.param vpix_start=10u
.param vddl_start=160u
.param vpix_ramp=100u
.param vddl_ramp=40u
Vpix vpix_source 0 pwl(0 0 {vpix_start} 0 {vpix_start+vpix_ramp} {vdd})
Rpix vpix_source vpix 1
Vddl vddl_source 0 pwl(0 0 {vddl_start} 0 {vddl_start+vddl_ramp} {vlogic})
Rddl vddl_source vddl 1

* HOST LEVELS
Vcat cat 0 -2.1
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Vdin din_source 0 {vblack}
Rdin din_source din 1k
Ihost vpix ibias 1u

* ROW 0 DRIVE, SEQUENCER IN RESET
* The flip-flops' outputs are low in reset and stay near VSS while VDDL is absent.
xbufsel 0 0 0 vddl vddl bsel sky130_fd_sc_hd__buf_2
xbufpre 0 0 0 vddl vddl bpre sky130_fd_sc_hd__buf_2
xbufref 0 0 0 vddl vddl bref sky130_fd_sc_hd__buf_2
xbufcmp 0 0 0 vddl vddl bcmp sky130_fd_sc_hd__buf_2
xbufwr 0 0 0 vddl vddl bwr sky130_fd_sc_hd__buf_2
xbufem 0 0 0 vddl vddl bem sky130_fd_sc_hd__buf_2
xshiftsel bsel sel0 vddl vpix 0 level_shifter
xshiftpre bpre pre0 vddl vpix 0 level_shifter
xshiftref bref ref0 vddl vpix 0 level_shifter
xshiftcmp bcmp cmp0 vddl vpix 0 level_shifter
xshiftwr bwr wr0 vddl vpix 0 level_shifter
xshiftem bem em0 vddl vpix 0 level_shifter

* COLUMN
Xbias ibias ibuf idac ivint igam vpix 0 bias
Xgamma_reference gamma_pivot tap5 gamma_sum gamma_vp gamma_n gtop tap0 gamma_vc igam vpix 0 gamma_reference
Xgamma_string gtop gamma_pivot gamma_sum gamma_vp gamma_n gamma_vc refin trim4 trim3 trim2 trim1 trim0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vddl 0 gamma_string
Xvint vint vbe refin ivint vpix 0 vint_generator
Cwire_vint vint 0 0.2p  $ estimated VINT line wire
Xbuffer din data_near ibuf vpix 0 column_buffer
Xline data_near data 0 data_load
Xdac refin trim4 trim3 trim2 trim1 trim0 vref idac vpix vddl 0 vref_dac
Cwire_vref vref 0 1p  $ estimated VREF line wire

* TRIM AT THE TT CODE
Rtrim4 trim4 0 1k
Rtrim3 trim3 vddl 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 vddl 1k
Rtrim0 trim0 vddl 1k

* ARRAY
Xarray data vref vint vpix 0 anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ sel0 pre0 ref0 cmp0 wr0 em0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel_array

* ROW 0 WIRES
* Estimated 1 pF of row wire on every row line.
Cwire_sel0 sel0 0 1p
Cwire_pre0 pre0 0 1p
Cwire_ref0 ref0 0 1p
Cwire_cmp0 cmp0 0 1p
Cwire_wr0 wr0 0 1p
Cwire_em0 em0 0 1p

* OLEDS
Xoled0 anode0 cathode0 oled
Vlight0 cathode0 cat 0
Xoled1 anode1 cathode1 oled
Vlight1 cathode1 cat 0
Xoled2 anode2 cathode2 oled
Vlight2 cathode2 cat 0
Xoled3 anode3 cathode3 oled
Vlight3 cathode3 cat 0
Xoled4 anode4 cathode4 oled
Vlight4 cathode4 cat 0
Xoled5 anode5 cathode5 oled
Vlight5 cathode5 cat 0
Xoled6 anode6 cathode6 oled
Vlight6 cathode6 cat 0
Xoled7 anode7 cathode7 oled
Vlight7 cathode7 cat 0
Xoled8 anode8 cathode8 oled
Vlight8 cathode8 cat 0
Xoled9 anode9 cathode9 oled
Vlight9 cathode9 cat 0
Xoled10 anode10 cathode10 oled
Vlight10 cathode10 cat 0
Xoled11 anode11 cathode11 oled
Vlight11 cathode11 cat 0
Xoled12 anode12 cathode12 oled
Vlight12 cathode12 cat 0
Xoled13 anode13 cathode13 oled
Vlight13 cathode13 cat 0
Xoled14 anode14 cathode14 oled
Vlight14 cathode14 cat 0
Xoled15 anode15 cathode15 oled
Vlight15 cathode15 cat 0

.control
set num_threads=1
save v(vpix) v(vddl) v(sel0) v(pre0) v(ref0) v(cmp0) v(wr0) v(em0) @d.xoled0.dlight[id]

* VPIX FIRST
tran 20n 300u 0 200n

let lines = abs(v(sel0))
let lines = lines + (abs(v(pre0)) - lines) * (abs(v(pre0)) gt lines)
let lines = lines + (abs(v(ref0)) - lines) * (abs(v(ref0)) gt lines)
let lines = lines + (abs(v(cmp0)) - lines) * (abs(v(cmp0)) gt lines)
let lines = lines + (abs(v(wr0)) - lines) * (abs(v(wr0)) gt lines)
let lines = lines + (abs(v(em0)) - lines) * (abs(v(em0)) gt lines)
let last = length(time) - 1
let vpix_first_supplies = (v(vpix)[last] gt 4.4) * (v(vddl)[last] gt 1.6)
let vpix_first_row_v = vecmax(lines)
let vpix_first_row_end_v = lines[last]
let vpix_first_oled_pa = vecmax(abs(@d.xoled0.dlight[id])) * 1e12
let vpix_first_oled_end_pa = abs(@d.xoled0.dlight[id][last]) * 1e12

* VDDL FIRST
alterparam vddl_start=10u
alterparam vpix_start=100u
reset
save v(vpix) v(vddl) v(sel0) v(pre0) v(ref0) v(cmp0) v(wr0) v(em0) @d.xoled0.dlight[id]
tran 20n 300u 0 200n

let lines = abs(v(sel0))
let lines = lines + (abs(v(pre0)) - lines) * (abs(v(pre0)) gt lines)
let lines = lines + (abs(v(ref0)) - lines) * (abs(v(ref0)) gt lines)
let lines = lines + (abs(v(cmp0)) - lines) * (abs(v(cmp0)) gt lines)
let lines = lines + (abs(v(wr0)) - lines) * (abs(v(wr0)) gt lines)
let lines = lines + (abs(v(em0)) - lines) * (abs(v(em0)) gt lines)
let last = length(time) - 1
let vddl_first_supplies = (v(vpix)[last] gt 4.4) * (v(vddl)[last] gt 1.6)
let vddl_first_row_v = vecmax(lines)
let vddl_first_row_end_v = lines[last]
let vddl_first_oled_pa = vecmax(abs(@d.xoled0.dlight[id])) * 1e12
let vddl_first_oled_end_pa = abs(@d.xoled0.dlight[id][last]) * 1e12

* FIGURES
if tran1.vpix_first_supplies = 0 or vddl_first_supplies = 0
  echo "error: a supply did not reach its level"
else
  let vpix_first_row_v = tran1.vpix_first_row_v
  let vpix_first_row_end_v = tran1.vpix_first_row_end_v
  let vpix_first_oled_pa = tran1.vpix_first_oled_pa
  let vpix_first_oled_end_pa = tran1.vpix_first_oled_end_pa
  let row_line_max_v = vpix_first_row_v
  if vddl_first_row_v > row_line_max_v
    let row_line_max_v = vddl_first_row_v
  end
  let oled_max_pa = vpix_first_oled_pa
  if vddl_first_oled_pa > oled_max_pa
    let oled_max_pa = vddl_first_oled_pa
  end
  echo "vpix_first_row_v = $&vpix_first_row_v"
  echo "vpix_first_row_end_v = $&vpix_first_row_end_v"
  echo "vpix_first_oled_pa = $&vpix_first_oled_pa"
  echo "vpix_first_oled_end_pa = $&vpix_first_oled_end_pa"
  echo "vddl_first_row_v = $&vddl_first_row_v"
  echo "vddl_first_row_end_v = $&vddl_first_row_end_v"
  echo "vddl_first_oled_pa = $&vddl_first_oled_pa"
  echo "vddl_first_oled_end_pa = $&vddl_first_oled_end_pa"
  echo "row_line_max_v = $&row_line_max_v"
  echo "oled_max_pa = $&oled_max_pa"
end
.endc

.end
