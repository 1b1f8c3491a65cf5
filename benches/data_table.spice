* DATA LEVELS AT DATA
* Codes 1 to 16 are evenly spaced so that at tt, with the trimmed VREF, the current of the
* extracted array runs from about 10 to 100 nA and code 5 gives mid-gray (25 nA). The table
* sits 71 mV (nine trim codes) below the one laid out for a fixed 0.2 V VINT, because the
* generator's VINT of 0.3 V at 25 C raises the offset, and this places the trim window in the
* middle of the codes that the corners and their crossings need. Code 0 is black at the bottom
* of the buffer range.
.param vblack=0.5
.param vcode1=1.557
.param vstep=0.0439
.param vmid={vcode1+4*vstep}
.param vwhite={vcode1+15*vstep}
