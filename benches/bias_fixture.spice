.include ../cells/vint_generator.spice

* SUPPLIES OF THE COLUMN
Vddl vddl_source 0 {vlogic}
Rddl vddl_source vddl 1
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Ihost vpix ibias 1u

* BIAS AND VINT
Xbias ibias ibuf idac ivint vpix 0 bias
Xvint vint refin ivint vpix 0 vint_generator
Cwire_vint vint 0 0.2p  $ estimated VINT line wire
