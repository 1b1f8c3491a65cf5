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
* The inputs sit at VBE, about 0.6 V, so the pair is PMOS with its well on TAIL. INN drives
* FIRST directly, because the follower below does not invert. Each gate is about 4 pF, and
* through TAIL it couples a kick on FB into VBE, which vint_reference holds with XCVBE.
XINN FIRST INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ gm/ID 19 at 0.25 uA (table), 3200 um2 for offset
XINP MIRROR INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 ad=46.4 as=46.4 pd=320.58 ps=320.58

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

* DOMINANT POLE
* RD's zero near 1 MHz returns the phase that the mirror and the output's local loop take
* at the outer loop's crossing.
XRD FIRST DOMINANT VSS sky130_fd_pr__res_high_po_0p35 l=107  $ 100 kohm
XCD DOMINANT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6      $ 2 pF, outer loop near 0.12 MHz, under the mirror's pole

* OUTPUT, FLIPPED VOLTAGE FOLLOWER
* XF follows FIRST at the pull-up's fixed current, and XS sinks whatever else reaches OUT:
* R2's 0.3 to 0.4 uA, the settle's current and the pixels' kicks. The local loop through X
* holds OUT at FIRST less one VGS, so a kick is taken up locally and the outer loop never
* integrates it, which a plain follower's 1/gm of 50 kohm would leave to the outer loop.
* A positive kick turns XS on harder; a negative one is pulled back by the pull-up's 1 uA.
XPA1 PULLA IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 X IBIAS PULLA VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB1 PULLB IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 X IBIAS PULLB VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF X FIRST OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 19 at 1 uA, L 2 (table)
XS OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID about 18 at 1.3 uA, L 2 (table), saturated with OUT at 0.1 V

* LOCAL LOOP COMPENSATION
* The Miller capacitor splits X from OUT, and RZ's zero near 0.8 MHz sits under the local
* loop's crossing (1.0 to 1.4 MHz). Without RZ the local loop rang at 2 MHz after the write's kick.
XRZ X XZERO VSS sky130_fd_pr__res_high_po_0p35 l=214  $ 200 kohm
XCX XZERO OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF

* OUTPUT CAPACITOR
* The row lines' edges reach VINT through the written row within their 10 ns, faster than
* either loop, and MCMP and MWR open partway through those edges. Only capacitance on OUT
* holds VINT there, and 2 pF let it move 0.3 to 0.8 mV between the two openings.
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5  $ 12 pF, under 0.14 mV at every corner and code

CTAIL TAIL VSS 10f  $ estimated wire load
CFIRST FIRST VSS 5f  $ estimated wire load
CMIRROR MIRROR VSS 5f  $ estimated wire load
CX X VSS 5f  $ estimated wire load
.ends vint_amplifier
