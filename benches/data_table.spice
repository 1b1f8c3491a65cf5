* DATA LEVELS AT DATA
* Codes 1 to 16 are evenly spaced so that at tt, with the middle VREF code, the current runs
* from about 10 to 100 nA and code 5 gives mid-gray (25 nA). Code 0 is black at the bottom
* of the buffer range.
.param vblack=0.5
.param vcode1=1.615
.param vstep=0.042
.param vmid={vcode1+4*vstep}
.param vwhite={vcode1+15*vstep}
