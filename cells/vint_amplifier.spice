.subckt vint_amplifier INP INN OUT IBIAS VPIX VSS

* BIAS DIODE, 1 UA IN
* Every PMOS mirror device is a string of two w=4 l=20 devices, 0.5 uA a string, at gm/ID
* about 3.5 (table), so that the PNP's share in vint_reference follows IBIAS to 0.4%.
XDA1 DIODEA IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDA2 IBIAS IBIAS DIODEA VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB1 DIODEB IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB2 IBIAS IBIAS DIODEB VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL, 0.5 UA
XT1 TAILA IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 TAIL IBIAS TAILA VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* The inputs sit at VBE, about 0.6 V, so the pair is PMOS with its well on TAIL.
XINN MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ gm/ID 17 at 0.25 uA (table), 1600 um2 for offset
XINP FIRST INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* MIRROR LOAD
* Four w=4 l=20 devices in series a side put the mirror at gm/ID about 6, so its threshold
* spread reaches the input at a third of its size.
XLD1 MIRROR MIRROR LD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2 LD1 MIRROR LD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD3 LD2 MIRROR LD3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD4 LD3 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLO1 FIRST MIRROR LO1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLO2 LO1 MIRROR LO2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLO3 LO2 MIRROR LO3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLO4 LO3 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* The sink runs near weak inversion so that it saturates at about 0.1 V and keeps its gain
* with VINT at 60 mV. FIRST then rests below MIRROR, a systematic offset of about 1 mV at the
* input that the divider's ratios absorb.
XS OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID about 15 at 1.3 uA, L 2 (table)
XPA1 PULLA IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 OUT IBIAS PULLA VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB1 PULLB IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 OUT IBIAS PULLB VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* RZ puts the zero near 0.5 MHz, where it cancels the lag of the mirror's pole and of the
* gate capacitance on FB. At 100 kohm the margin is 40 deg at tt, and at 600 kohm
* gm1 RZ nears one, so the loop gain flattens above 1 MHz and ss_cold rings.
XRZ FIRST ZERO VSS sky130_fd_pr__res_high_po_0p35 l=321  $ 300 kohm
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4     $ 1 pF

CTAIL TAIL VSS 10f  $ estimated wire load
CFIRST FIRST VSS 5f  $ estimated wire load
CMIRROR MIRROR VSS 5f  $ estimated wire load
.ends vint_amplifier
