.subckt vint_reference VBE FB VINT REFIN IBIAS VPIX VSS

* PNP AND ITS FEED
* One mirror string of vint_amplifier's bias, 0.5 uA: VBE 0.665 V at 25 C and -1.99 mV/K (tt).
* The slope assumes an IBIAS flat with temperature, as the benches' host source is. An IBIAS
* rising 1000 ppm/K makes the slope 0.049 mV/K shallower (1.89 VT per unit of tempco).
XFA1 FEEDA IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFA2 VBE IBIAS FEEDA VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40

* VBE HOLD
* The input pair's gates couple VINT's kicks from FB through TAIL into VBE, which has only the
* PNP's 50 kohm to answer. Without XCVBE the precharge's kick on VINT was several times larger.
XCVBE VBE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* DIVIDER
* VINT = VBE (1 + R2/RA + R2/RB) - REFIN R2/RA, so the total gain sets the slope and R2/RA
* then sets V0. To move the slope, change all three lengths; to move V0 alone, change RA's
* and RB's so that 1/RA + 1/RB stays put. All three are 0.35 um wide so that ratios track,
* and long enough that their mismatch gives about 0.6 mV at VINT. The gain is 1.886 for
* -3.72 mV/K, which balances the slow corners' rise against the fast corners' fall of mid-gray.
.param ra_length = 2389
.param rb_length = 3521
.param r2_length = 1260
XRA REFIN FB VSS sky130_fd_pr__res_high_po_0p35 l={ra_length}
XRB FB VSS VSS sky130_fd_pr__res_high_po_0p35 l={rb_length}
XR2 FB VINT VSS sky130_fd_pr__res_high_po_0p35 l={r2_length}

* FEEDBACK ZERO
* The input pair's gate on FB and the megohm divider form a pole near 100 kHz. CFB across
* R2 cancels it.
XCFB VINT FB sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7  $ 4 pF, for the pair's 4 pF gate

CVBE VBE VSS 5f  $ estimated wire load
CFB FB VSS 10f  $ estimated wire load
.ends vint_reference
