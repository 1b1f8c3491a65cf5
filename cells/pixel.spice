.subckt pixel DATA VREF VINT VPIX VSS SEL PRE REF CMP WR EM ANODE

* DRIVER
* Four 15 um segments, 0.42 um wide, laid along the column: gm/ID about 10 /V at 10 nA and VSB 0.6 V
* from the nfet_g5v0d10v5 table (27 nA/um at L 60 um), so the current stays in moderate inversion
* across the codes and the body term stays small. 15 um keeps every segment in the kit's longest bin.
XMDRV1 D G DRV1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.126 as=0.297 pd=1.44 ps=2.04
XMDRV2 DRV1 G DRV2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XMDRV3 DRV2 G DRV3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XMDRV4 DRV3 G ANODE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.126 pd=2.04 ps=1.44

* SWITCHES
* Minimum devices. MRG and MCMP share one diffusion on G, MWR and MRC one on C, because each
* diffusion on a floating node leaks about 16 fA at 70 C, so each pair carries half the area.
XMCMP D CMP G VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
XMRG VPIX PRE G VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMEM VPIX EM D VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.126 pd=0.71 ps=1.44
XMRS ANODE SEL VINT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.126 as=0.126 pd=1.44 ps=1.44  ; long, to cut its leakage into an idle anode at 70 C
XMWR DATA WR C VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71
XMRC VREF REF C VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.0609 pd=1.44 ps=0.71

* CAPACITORS
* CST (72 fF) and the driver gate (48 fF at mid-gray, from .ac) hold G with 120 fF. CCP (283 fF)
* sets k = CCP / (CCP + CST + Cg) at 0.68, which black at 70 C needs. Top plates on G. CCP is 13 um
* across the 15 um pitch, so that the bottom plates of neighbouring columns keep capm.2b's 1.2 um.
XCST G ANODE sky130_fd_pr__cap_mim_m3_1 w=10 l=3.4
XCCP G C sky130_fd_pr__cap_mim_m3_1 w=13 l=10.6

.ends pixel
