.subckt bias IBIAS IBUF IDAC IVINT IGAM VPIX VSS

* HOST DIODE
XD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 6.4 at 1 uA (table), 64 um2 so that its threshold spread moves the copies by 0.7%

* FOLLOWER OUTPUT
* IDAC sinks 1 uA.
XDAC1 IDAC IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VINT GENERATOR OUTPUT
* IVINT sinks 1 uA. Two strings of two host-diode copies in series halve the copy's own
* threshold spread, because 1% of PNP current moves VINT by about 0.5 mV.
XVINT1A IVINT IBIAS VINTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVINT1B VINTA IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVINT2A IVINT IBIAS VINTB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVINT2B VINTB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GAMMA REFERENCE OUTPUT
* IGAM sinks 1 uA.
XGAM1 IGAM IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFER OUTPUT, 3 UNITS
* IBUF sinks 3 uA.
XBUF1 IBUF IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBUF2 IBUF IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBUF3 IBUF IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
