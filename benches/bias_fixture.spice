.include ../cells/vint_generator.spice

* SUPPLIES OF THE COLUMN
Vddl vddl_source 0 {vlogic}
Rddl vddl_source vddl 1
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Ihost vpix ibias 1u

* BIAS AND VINT
Xbias ibias ibuf idac ivint igam vpix 0 bias
Xvint vint vbe refin ivint vpix 0 vint_generator
Cwire_vint vint 0 0.2p  $ estimated VINT line wire

* GAMMA REFERENCE AND STRING
Xgamma_reference gamma_pivot tap5 gamma_sum gamma_vp gamma_n gtop tap0 gamma_vc igam vpix 0 gamma_reference
Xgamma_string gtop gamma_pivot gamma_sum gamma_vp gamma_n gamma_vc refin trim4 trim3 trim2 trim1 trim0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vddl 0 gamma_string
