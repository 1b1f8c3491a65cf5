.subckt level_shifter IN OUT VDDL VPIX VSS

* INPUT INVERTER
xinvp INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CROSS-COUPLED PAIR
* The pull-downs have 3.3 times the width of the loads at equal length. ss_cold needs 1.5 to flip,
* and the worst point (ss, 0 C, VPIX 5.5 V, VDDL 1.62 V) needs 1.6.
xpulla X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xpullb Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xloada X Y VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadb Y X VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* POWER-UP STATE
* While VDDL is absent both pull-downs are off, and the loads alone would set the pair. These two
* capacitors hold X at about 2/3 of VPIX and Y below 1/10 while VPIX ramps, before either load
* conducts, so loadA wins by far more than its mismatch and the row line starts low.
xcapx X VPIX sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  ; 10.6 fF against about 15 fF already on X
xcapy Y VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  ; 10.6 fF against about 3 fF already on Y

* ROW LINE DRIVER
xdrvp OUT X VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 1 pF edge in about 4 ns
xdrvn OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
