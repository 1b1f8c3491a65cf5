VINT generator level at the run's temperature
* The generator runs from its own copy of the host bias and drives the VINT line with the
* column's pixels held off, so the figure is the DC level alone.
.include ../cells/vint_generator.spice

* SUPPLIES AND HOST BIAS
vpix VPIX 0 {vdd}
vrefin REFSOURCE 0 1.8
rrefin REFSOURCE REFIN 1k
ihost VPIX HOST 1u
xbias HOST IBUF IDAC IVINT IGAM VPIX 0 bias
rbuf IBUF VPIX 1k
rdac IDAC VPIX 1k
rgam IGAM VPIX 1k

* GENERATOR AND LINE
* The generator has its own VPIX source, so its power is read apart from the host bias.
vgenerator VGEN 0 {vdd}
xgenerator VINT VBE REFIN IVINT VGEN 0 vint_generator
cwire VINT 0 0.2p  $ estimated VINT line wire

.control
set num_threads=1
op
let vint_mv = v(vint) * 1e3
let power_uw = (v(vgen) * abs(i(vgenerator)) + 1.8 * abs(i(vrefin))) * 1e6
print vint_mv power_uw
.endc
.end
