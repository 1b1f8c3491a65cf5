Row driver timing over two lines at the 5 V row lines

.include row_driver.spice

* SUPPLIES
vvpix vpix 0 {vdd}
vvddl vddl 0 {vlogic}

* HOST LOGIC
vclock clock_src 0 pulse(0 {vlogic} 50n 2n 2n 48n 100n)
rclock clock_src clk 1k
vreset reset_src 0 pwl(0 0 150n 0 152n {vlogic})
rreset reset_src rst_n 1k
* Line start changes half a period away from the sampling clock edge
vstart start_src 0 pulse(0 {vlogic} 300n 2n 2n 98n 8u)
rstart start_src line_start 1k

rsrc src 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
xdriver clk rst_n line_start src code4 code3 code2 code1 code0 sel pre ref cmp wr em busy lsrc lcode4 lcode3 lcode2 lcode1 lcode0 vddl vpix 0 row_driver
Cwire_lsrc lsrc 0 20f  $ estimated wire load
Cwire_lcode4 lcode4 0 20f  $ estimated wire load
Cwire_lcode3 lcode3 0 20f  $ estimated wire load
Cwire_lcode2 lcode2 0 20f  $ estimated wire load
Cwire_lcode1 lcode1 0 20f  $ estimated wire load
Cwire_lcode0 lcode0 0 20f  $ estimated wire load

* ROW LINE LOADS
* Each line carries 1 pF of row wire (estimated wire load) and one pixel switch gate,
* taken at the largest switch size (W 1 um, L 1 um).
csel sel 0 1p
cpre pre 0 1p
cref ref 0 1p
ccmp cmp 0 1p
cwr wr 0 1p
cem em 0 1p
xgatesel 0 sel 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatepre 0 pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateref 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatecmp 0 cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatewr 0 wr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateem 0 em 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbusy busy 0 10f  ; estimated wire load, host input

.save v(clk) v(line_start) v(sel) v(pre) v(ref) v(cmp) v(wr) v(em) v(busy) v(vpix) v(vddl)

.control
set num_threads=1
tran 1n 16.5u

let period = 100n
let half_logic = v(vddl)[0] / 2
let half_row = v(vpix)[0] / 2
let on_row = 0.1 * v(vpix)[0]

* LINE STARTS
* A line starts at the first clock edge that samples LINE_START high.
let t_start1 = -1
let t_start2 = -1
let t_line1 = -1
let t_line2 = -1
meas tran t_start1 when v(line_start)=$&half_logic rise=1
meas tran t_start2 when v(line_start)=$&half_logic rise=2
meas tran t_line1 when v(clk)=$&half_logic rise=1 td=$&t_start1
meas tran t_line2 when v(clk)=$&half_logic rise=1 td=$&t_start2

* ROW LINE EDGES, FIRST LINE
let t_sel_on = -1
let t_sel_off = -1
let t_pre_on = -1
let t_pre_off = -1
let t_ref_on = -1
let t_ref_off = -1
let t_cmp_on = -1
let t_cmp_off = -1
let t_wr_on = -1
let t_wr_off = -1
let t_em_on = -1
let t_busy_on = -1
let t_busy_off = -1
meas tran t_sel_on when v(sel)=$&half_row rise=1
meas tran t_sel_off when v(sel)=$&half_row fall=1
meas tran t_pre_on when v(pre)=$&half_row rise=1
meas tran t_pre_off when v(pre)=$&half_row fall=1
meas tran t_ref_on when v(ref)=$&half_row rise=1
meas tran t_ref_off when v(ref)=$&half_row fall=1
meas tran t_cmp_on when v(cmp)=$&half_row rise=1
meas tran t_cmp_off when v(cmp)=$&half_row fall=1
meas tran t_wr_on when v(wr)=$&half_row rise=1
meas tran t_wr_off when v(wr)=$&half_row fall=1
meas tran t_em_on when v(em)=$&half_row rise=1
meas tran t_busy_on when v(busy)=$&half_logic rise=1
meas tran t_busy_off when v(busy)=$&half_logic fall=1

* SECOND LINE
let t_wr_on2 = -1
let t_em_off2 = -1
let t_em_on2 = -1
meas tran t_wr_on2 when v(wr)=$&half_row rise=2
meas tran t_em_off2 when v(em)=$&half_row fall=1
meas tran t_em_on2 when v(em)=$&half_row rise=2

* OVERLAPS
* A line counts as on above 10% of VPIX, which is below any switch threshold.
let pre_on = v(pre) gt on_row
let ref_on = v(ref) gt on_row
let cmp_on = v(cmp) gt on_row
let wr_on = v(wr) gt on_row
let em_on = v(em) gt on_row
let sel_on = v(sel) gt on_row
let together = pre_on * cmp_on + ref_on * wr_on + cmp_on * wr_on + em_on * sel_on + em_on * cmp_on + em_on * pre_on
let overlap = -1
meas tran overlap integ together from=0 to=16.5u

let missing = (t_start1 lt 0) + (t_start2 lt 0) + (t_line1 lt 0) + (t_line2 lt 0)
let missing = missing + (t_sel_on lt 0) + (t_sel_off lt 0) + (t_pre_on lt 0) + (t_pre_off lt 0)
let missing = missing + (t_ref_on lt 0) + (t_ref_off lt 0) + (t_cmp_on lt 0) + (t_cmp_off lt 0)
let missing = missing + (t_wr_on lt 0) + (t_wr_off lt 0) + (t_em_on lt 0) + (t_busy_on lt 0)
let missing = missing + (t_busy_off lt 0) + (t_wr_on2 lt 0) + (t_em_off2 lt 0) + (t_em_on2 lt 0)
let missing = missing + (overlap lt 0)
if missing > 0
  echo "error: a row line edge was not found"
else
  let wr_start_cycles = (t_wr_on - t_line1) / period
  let second_wr_start_cycles = (t_wr_on2 - t_line2) / period
  let sel_start_cycles = (t_sel_on - t_line1) / period
  let sel_cycles = (t_sel_off - t_sel_on) / period
  let pre_cycles = (t_pre_off - t_pre_on) / period
  let ref_cycles = (t_ref_off - t_ref_on) / period
  let cmp_cycles = (t_cmp_off - t_cmp_on) / period
  let wr_cycles = (t_wr_off - t_wr_on) / period
  let em_start_cycles = (t_em_on - t_line1) / period
  let em_off_cycles = (t_em_on2 - t_em_off2) / period
  let busy_cycles = (t_busy_off - t_busy_on) / period
  let overlap_ns = overlap * 1e9
  echo "wr_start_cycles = $&wr_start_cycles"
  echo "second_wr_start_cycles = $&second_wr_start_cycles"
  echo "sel_start_cycles = $&sel_start_cycles"
  echo "sel_cycles = $&sel_cycles"
  echo "pre_cycles = $&pre_cycles"
  echo "ref_cycles = $&ref_cycles"
  echo "cmp_cycles = $&cmp_cycles"
  echo "wr_cycles = $&wr_cycles"
  echo "em_start_cycles = $&em_start_cycles"
  echo "em_off_cycles = $&em_off_cycles"
  echo "busy_cycles = $&busy_cycles"
  echo "overlap_ns = $&overlap_ns"
end
.endc

.end
