.subckt gamma_reference PIVOT FB SUM VP N GTOP GLOW VC IBIAS VPIX VSS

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

* BOTTOM, REFERENCE
* The bottom amplifier's reference VBEP is 0.634 VBE + 0.366 PIVOT. Through the low end
* network's gain of 2.771, GLOW then moves 1.01 times with PIVOT, and so with T5, so that
* the code term moves every tap alike, and 1.76 times with VBE, which sets the span's slope.
* PIVOT and not T5, so that the taps' kick at a line start stays out of VBE and GLOW. The
* capacitors divide as the resistors do, so that a kick on the pair's gate goes to PIVOT and
* VBE and not into a slow tail.
XRV1 VBE VBEP VSS sky130_fd_pr__res_high_po_0p35 l=3675.9  $ 3.66 Mohm, 0.1 uA from PIVOT into the PNP
XRV2 VBEP PIVOT VSS sky130_fd_pr__res_high_po_0p35 l=6374.4  $ 6.34 Mohm
XCV1 VBEP VBE sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6  $ 3.8 pF
XCV2 VBEP PIVOT sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2  $ 2.2 pF

* BOTTOM, INPUT PAIR
* The bottom amplifier holds SUM, the low end's weighted node, on VBEP, so GLOW comes out as a
* weighted sum of VBE, PIVOT and REFIN. PMOS, because VBEP sits at 1.06 V.
XLTAIL LTAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, a copy of XDIODE
XLINP LFIRST VBEP LTAIL LTAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 640 um2, because GLOW takes 2.77 times its offset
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

* CODE TERM
* The offset that the trim removes grows with absolute temperature, so a part that needs a code
* far from tt's needs it to move with temperature. The third amplifier drives VC so as to hold N
* on VP; the string's code network around them makes VC move 0.1 of GLOW's slope for each
* trim code away from 14, and PIVOT follows VC by 0.084.

* CODE TERM, AMPLIFIER
* PMOS pair, as VP sits at 0.5 V. The feedback factor through N is 1/3.5 to 1/9.5, so the
* pair's offset reaches VC up to 9.5 times, and PIVOT 0.084 of that, the same at every tap,
* which the trim takes out.
XCTAIL CTAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.25 uA, a quarter of XDIODE
XCINP CFIRST VP CTAIL CTAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 80 um2
XCINN CMIRROR N CTAIL CTAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMD CMIRROR CMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMO CFIRST CMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUP VC IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1.25 uA, VC's loads take at most 0.9 uA
XCOUT VC CFIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRZ CFIRST CZERO VSS sky130_fd_pr__res_high_po_0p35 l=27  $ 30 kohm
XCCC CZERO VC sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7  $ 4 pF, a slow loop, so that a line start's kick hardly moves VC

CVC VC VSS 10f  $ estimated wire load
CVBEP VBEP VSS 5f  $ estimated wire load
.ends gamma_reference
