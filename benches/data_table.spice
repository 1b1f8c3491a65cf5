* DATA LEVELS AT DATA
* Codes 1 to 16 are evenly spaced so that at tt, with the trimmed VREF, the current of the
* extracted array runs from about 10 to 100 nA and code 5 gives mid-gray (25 nA). Code 0 is
* black at the bottom of the buffer range.
.param vblack=0.5
.param vcode1=1.628
.param vstep=0.0439
.param vmid={vcode1+4*vstep}
.param vwhite={vcode1+15*vstep}
