.include ../cells/vref_dac.spice
.include data_load.spice
.include array_fixture.spice
.include host_vint.spice

* SUPPLIES OF THE COLUMN
Vddl vddl_source 0 {vlogic}
Rddl vddl_source vddl 1
Vrefin refin_source 0 1.8
Rrefin refin_source refin 1k
Ihost vpix ibias 1u

* BIAS AND DATA LINE
Xbias ibias ibuf idac ivint vpix 0 bias
Xline data_near data 0 data_load

* VREF
Xdac refin trim4 trim3 trim2 trim1 trim0 vref idac vpix vddl 0 vref_dac
Cwire_vref vref 0 1p  $ estimated VREF line wire

