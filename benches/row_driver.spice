.subckt row_driver CLK RST_N LINE_START SEL PRE REF CMP WR EM BUSY VDDL VPIX VSS

* INPUT BUFFERS
xinclk CLK VSS VSS VDDL VDDL clk_in sky130_fd_sc_hd__buf_2
xinrst RST_N VSS VSS VDDL VDDL rst_n_in sky130_fd_sc_hd__buf_2
xinstart LINE_START VSS VSS VDDL VDDL start_in sky130_fd_sc_hd__buf_2

* SEQUENCER
* The bridge thresholds are equal. A band between them gives X, and 0 to X to 1 would clock the RTL twice.
abridge_in [%vd(clk_in VSS) %vd(rst_n_in VSS) %vd(start_in VSS)] [dclk drst_n dstart] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
asequencer [dclk drst_n dstart] [dsel dpre dref dcmp dwr dem dbusy] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pixel_sequencer.vvp"]
abridge_out [dsel dpre dref dcmp dwr dem dbusy] [lsel lpre lref lcmp lwr lem lbusy] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=3n t_fall=3n

* OUTPUT BUFFERS
xbufsel lsel VSS VSS VDDL VDDL bsel sky130_fd_sc_hd__buf_2
xbufpre lpre VSS VSS VDDL VDDL bpre sky130_fd_sc_hd__buf_2
xbufref lref VSS VSS VDDL VDDL bref sky130_fd_sc_hd__buf_2
xbufcmp lcmp VSS VSS VDDL VDDL bcmp sky130_fd_sc_hd__buf_2
xbufwr lwr VSS VSS VDDL VDDL bwr sky130_fd_sc_hd__buf_2
xbufem lem VSS VSS VDDL VDDL bem sky130_fd_sc_hd__buf_2
xbufbusy lbusy VSS VSS VDDL VDDL BUSY sky130_fd_sc_hd__buf_2

* LEVEL SHIFTERS
xshiftsel bsel SEL VDDL VPIX VSS level_shifter
xshiftpre bpre PRE VDDL VPIX VSS level_shifter
xshiftref bref REF VDDL VPIX VSS level_shifter
xshiftcmp bcmp CMP VDDL VPIX VSS level_shifter
xshiftwr bwr WR VDDL VPIX VSS level_shifter
xshiftem bem EM VDDL VPIX VSS level_shifter

.ends
