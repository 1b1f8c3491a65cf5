# Sequencer counted at twice the clock rate in d_cosim

## Failure
Under d_cosim every phase of the line came out half as long as in Icarus alone.

## Cause
The adc_bridge had a band between in_low and in_high that gives X. Both 0 to X and X to 1 are positive edges in the RTL, so each clock edge was seen twice.

## Fix
in_low and in_high are both set to half of VDDL in benches/row_driver.spice.
