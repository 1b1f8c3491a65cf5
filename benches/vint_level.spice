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

* GENERATOR AND LINE
* The generator has its own VPIX source, so its power is read apart from the host bias. REFIN's
* power is that of the generator's divider and the gamma string's networks together.
vgenerator VGEN 0 {vdd}
xgenerator VINT VBE REFIN IVINT VGEN 0 vint_generator
cwire VINT 0 0.2p  $ estimated VINT line wire

* GAMMA REFERENCE AND STRING
* The string's code network reads the trim's bits, at the typical code, on VDDL.
vddl VDDL 0 {vlogic}
.include trim_typical.spice
xgamma_reference PIVOT TAP5 SUM VP N GTOP TAP0 VC IGAM VPIX 0 gamma_reference
xgamma_string GTOP PIVOT SUM VP N VC REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDDL 0 gamma_string

.control
set num_threads=1
op
let vint_mv = v(vint) * 1e3
let power_uw = v(vgen) * abs(i(vgenerator)) * 1e6
let refin_uw = 1.8 * abs(i(vrefin)) * 1e6
print vint_mv power_uw refin_uw
.endc
.end
