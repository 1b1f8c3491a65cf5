.include ../cells/vref_dac.spice
.include data_load.spice
.include array_fixture.spice
.include bias_fixture.spice

* DATA LINE
Xline data_near data 0 data_load

* VREF
Xdac refin trim4 trim3 trim2 trim1 trim0 vref idac vpix vddl 0 vref_dac
Cwire_vref vref 0 1p  $ estimated VREF line wire

