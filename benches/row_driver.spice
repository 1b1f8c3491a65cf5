.subckt row_driver CLK RST_N LINE_START SRC CODE4 CODE3 CODE2 CODE1 CODE0 SEL PRE REF CMP WR EM BUSY LSRC LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 VDDL VPIX VSS

* INPUT BUFFERS
xinclk CLK VSS VSS VDDL VDDL clk_in sky130_fd_sc_hd__buf_2
xinrst RST_N VSS VSS VDDL VDDL rst_n_in sky130_fd_sc_hd__buf_2
xinstart LINE_START VSS VSS VDDL VDDL start_in sky130_fd_sc_hd__buf_2
xinsrc SRC VSS VSS VDDL VDDL src_in sky130_fd_sc_hd__buf_2
xincode4 CODE4 VSS VSS VDDL VDDL code4_in sky130_fd_sc_hd__buf_2
xincode3 CODE3 VSS VSS VDDL VDDL code3_in sky130_fd_sc_hd__buf_2
xincode2 CODE2 VSS VSS VDDL VDDL code2_in sky130_fd_sc_hd__buf_2
xincode1 CODE1 VSS VSS VDDL VDDL code1_in sky130_fd_sc_hd__buf_2
xincode0 CODE0 VSS VSS VDDL VDDL code0_in sky130_fd_sc_hd__buf_2

* SEQUENCER
* The bridge thresholds are equal. A band between them gives X, and 0 to X to 1 would clock the RTL twice.
abridge_in [%vd(clk_in VSS) %vd(rst_n_in VSS) %vd(start_in VSS) %vd(src_in VSS) %vd(code4_in VSS)
+ %vd(code3_in VSS) %vd(code2_in VSS) %vd(code1_in VSS) %vd(code0_in VSS)]
+ [dclk drst_n dstart dsrc dcode4 dcode3 dcode2 dcode1 dcode0] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
asequencer [dclk drst_n dstart dsrc dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dsel dpre dref dcmp dwr dem dbusy dlinesrc dlinecode4 dlinecode3 dlinecode2 dlinecode1 dlinecode0] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pixel_sequencer.vvp"]
abridge_out [dsel dpre dref dcmp dwr dem dbusy dlinesrc dlinecode4 dlinecode3 dlinecode2 dlinecode1 dlinecode0]
+ [lsel lpre lref lcmp lwr lem lbusy llinesrc llinecode4 llinecode3 llinecode2 llinecode1 llinecode0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=3n t_fall=3n

* OUTPUT BUFFERS
xbufsel lsel VSS VSS VDDL VDDL bsel sky130_fd_sc_hd__buf_2
xbufpre lpre VSS VSS VDDL VDDL bpre sky130_fd_sc_hd__buf_2
xbufref lref VSS VSS VDDL VDDL bref sky130_fd_sc_hd__buf_2
xbufcmp lcmp VSS VSS VDDL VDDL bcmp sky130_fd_sc_hd__buf_2
xbufwr lwr VSS VSS VDDL VDDL bwr sky130_fd_sc_hd__buf_2
xbufem lem VSS VSS VDDL VDDL bem sky130_fd_sc_hd__buf_2
xbufbusy lbusy VSS VSS VDDL VDDL BUSY sky130_fd_sc_hd__buf_2
xbufsrc llinesrc VSS VSS VDDL VDDL blinesrc sky130_fd_sc_hd__buf_2
xbufcode4 llinecode4 VSS VSS VDDL VDDL blinecode4 sky130_fd_sc_hd__buf_2
xbufcode3 llinecode3 VSS VSS VDDL VDDL blinecode3 sky130_fd_sc_hd__buf_2
xbufcode2 llinecode2 VSS VSS VDDL VDDL blinecode2 sky130_fd_sc_hd__buf_2
xbufcode1 llinecode1 VSS VSS VDDL VDDL blinecode1 sky130_fd_sc_hd__buf_2
xbufcode0 llinecode0 VSS VSS VDDL VDDL blinecode0 sky130_fd_sc_hd__buf_2

* LEVEL SHIFTERS
xshiftsel bsel SEL VDDL VPIX VSS level_shifter
xshiftpre bpre PRE VDDL VPIX VSS level_shifter
xshiftref bref REF VDDL VPIX VSS level_shifter
xshiftcmp bcmp CMP VDDL VPIX VSS level_shifter
xshiftwr bwr WR VDDL VPIX VSS level_shifter
xshiftem bem EM VDDL VPIX VSS level_shifter
xshiftsrc blinesrc LSRC VDDL VPIX VSS level_shifter
xshiftcode4 blinecode4 LCODE4 VDDL VPIX VSS level_shifter
xshiftcode3 blinecode3 LCODE3 VDDL VPIX VSS level_shifter
xshiftcode2 blinecode2 LCODE2 VDDL VPIX VSS level_shifter
xshiftcode1 blinecode1 LCODE1 VDDL VPIX VSS level_shifter
xshiftcode0 blinecode0 LCODE0 VDDL VPIX VSS level_shifter

.ends
