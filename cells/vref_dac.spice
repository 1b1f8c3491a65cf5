.subckt vref_dac REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS VPIX VDDL VSS
XDIVIDER REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL VDDL VSS vref_divider
XFOLLOWER SEL VREF VREF IBIAS VPIX VSS vref_follower
.ends vref_dac
