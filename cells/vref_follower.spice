.subckt vref_follower INP INN OUT IBIAS VPIX VSS

* BIAS MIRROR, 1 UA IN, 8 UA TAIL
XDIODE IBIAS IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 5.5 at 1 uA, L 4 (table)
XTAIL TAIL IBIAS VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The pair's well is tied to TAIL, so its threshold does not grow with the 2.5 V of
* source-to-well that a VPIX well would give, and the tail keeps its headroom at 4.5 V.
XINP D1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ gm/ID 12 at 4 uA, L 4 (table)
XINN OUT INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ gm/ID 12 at 4 uA, L 4 (table)

* MIRROR LOAD
XLOAD1 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 4 at 4 uA, L 8 (table)
XLOAD2 OUT D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 4 at 4 uA, L 8 (table)

CTAIL TAIL VSS 10f  $ estimated wire load
CD1 D1 VSS 5f  $ estimated wire load
.ends vref_follower
