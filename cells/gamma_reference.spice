.subckt gamma_reference PIVOT FB SUM GTOP GLOW IBIAS VPIX VSS

* BIAS, 1 UA IN
XDIODE IBIAS IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 5.5 at 1 uA, L 8 (table)
XCOPY NBIAS IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDIODE NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 6.4 at 1 uA (table), the bias cell's host diode
XTAIL TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP, INPUT PAIR
* The top amplifier holds FB, the string's pivot, on PIVOT. FB drives the mirror's diode side,
* so that a rise of FB lifts FIRST and turns the output down.
XINP FIRST PIVOT TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ gm/ID 18 at 0.5 uA and VSB 0.7 V, L 8 (table), 320 um2, since T16 takes 1.39 times its offset
XINN MIRROR FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TOP, MIRROR LOAD
XLD MIRROR MIRROR VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 4.7 at 0.5 uA, L 20 (table), low gm/ID for offset
XLO FIRST MIRROR VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP, OUTPUT
* XOUT sources the string's 9 uA at the mirror's VSG of 1.40 V, so FIRST rests where the
* mirror's diode sits and the systematic offset stays small.
XOUT GTOP FIRST VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID 4.8 at 9 uA, L 2 (table)

* TOP, COMPENSATION
* The crossing sits near 1 MHz, so that the loop takes back the taps' kick at a line start
* well inside the line. RZ puts the zero under the crossing.
XRZ FIRST ZERO VSS sky130_fd_pr__res_high_po_0p35 l=134  $ 150 kohm
XCC ZERO GTOP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF

CTAIL TAIL VSS 10f  $ estimated wire load
CFIRST FIRST VSS 5f  $ estimated wire load
CMIRROR MIRROR VSS 5f  $ estimated wire load
CGTOP GTOP VSS 20f  $ estimated wire load

* PNP AND ITS FEED
* The reference has its own PNP at the VINT generator's 0.5 uA, so no kick of ours reaches
* VINT and none of VINT's reaches the taps. XCVBE holds VBE against the pair's gate charge.
XFEED VBE IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of XDIODE, 0.5 uA
XQ VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XCVBE VBE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* BOTTOM, INPUT PAIR
* The bottom amplifier holds SUM, the low end's weighted node, on VBE, so GLOW comes out as a
* weighted sum of VBE and REFIN. PMOS, because VBE sits at 0.67 V.
XLTAIL LTAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, a copy of XDIODE
XLINP LFIRST VBE LTAIL LTAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 640 um2, because GLOW takes 1.73 times its offset
XLINN LMIRROR SUM LTAIL LTAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58

* BOTTOM, MIRROR LOAD
XLMD LMIRROR LMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for offset
XLMO LFIRST LMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM, OUTPUT
* XLOUT sinks the string's 9 uA and the network's 0.3 uA at 20 times the mirror's density, so
* LFIRST rests near the mirror's diode. GLOW falls to about 0.35 V at 70 C.
XLOUT GLOW LFIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOTTOM, COMPENSATION
XLRZ LFIRST LZERO VSS sky130_fd_pr__res_high_po_0p35 l=27  $ 30 kohm, so that the first stage alone has a gain well under one above the crossing
XLCC LZERO GLOW sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF

CLTAIL LTAIL VSS 10f  $ estimated wire load
CLFIRST LFIRST VSS 5f  $ estimated wire load
CLMIRROR LMIRROR VSS 5f  $ estimated wire load
CGLOW GLOW VSS 20f  $ estimated wire load
CVBE VBE VSS 5f  $ estimated wire load
.ends gamma_reference
