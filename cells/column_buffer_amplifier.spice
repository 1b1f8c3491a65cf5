.subckt column_buffer_amplifier INP INN OUT IBIAS VPIX VSS

* BIAS DIODE
XBD IBIAS IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 9 at 3 uA, L 4 (table)

* TAIL, 2 UNITS
XT1 TAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT2 TAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
* The pair has its own n-well tied to TAIL. With the well at VPIX the body effect
* would push TAIL into the tail devices at a 2.3 V input and 4.5 V supply.
XINN MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ gm/ID 13.4 at 3.3 uA, L 4 (table), 192 um2 for offset
XINP FIRST INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* MIRROR LOAD
XLD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 7 at 3.3 uA, L 8 (table), low gm/ID for offset
XLO FIRST MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE, 7 UNITS
* Each unit runs at the mirror's current density, so FIRST rests at the MIRROR voltage
* and the systematic offset stays under 0.1 mV.
XS1 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 7.4 at 3 uA, L 4 (table)
XS2 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS7 OUT FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT LOAD, 7 UNITS
XP1 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP4 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP5 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP6 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP7 OUT IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPENSATION
* RZ is about three times 1/gm of the second stage. The zero then sits in the left half
* plane near 6 MHz and adds 14 deg at ff_hot against a 10 kohm resistor.
XRZ FIRST ZERO VSS sky130_fd_pr__res_high_po_0p35 l=18.5  $ 20 kohm
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5     $ 2 pF

.ends column_buffer_amplifier
