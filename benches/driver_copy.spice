diode-connected copies of the pixel driver at code 1 and code 16 currents
* Two copies of the driver's four segments, each diode-connected, one at 10 nA and one at
* 100 nA. The difference of their gate voltages is the driver's overdrive step between the
* ends of the code range, with the threshold taken out.

* COPY AT CODE 1
Ilow 0 glow 10n
XL1 glow glow l1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.126 as=0.297 pd=1.44 ps=2.04
XL2 l1 glow l2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XL3 l2 glow l3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XL4 l3 glow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.126 pd=2.04 ps=1.44

* COPY AT CODE 16
Ihigh 0 ghigh 100n
XH1 ghigh ghigh h1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.126 as=0.297 pd=1.44 ps=2.04
XH2 h1 ghigh h2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XH3 h2 ghigh h3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.297 pd=2.04 ps=2.04
XH4 h3 ghigh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.297 as=0.126 pd=2.04 ps=1.44

.control
set num_threads=1
op
let vgs_low_mv = v(glow) * 1e3
let vgs_high_mv = v(ghigh) * 1e3
let step_mv = (v(ghigh) - v(glow)) * 1e3
print vgs_low_mv vgs_high_mv step_mv
.endc
.end
