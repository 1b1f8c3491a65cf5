# Level shifter contention is worst at ss, not fs

## Failure
The plan names fs at 0 C as the contention corner of the cross-coupled shifter. Sized for that point alone, the shifter would have carried less margin than intended at ss.

## Cause
fs gives the highest 5 V NMOS threshold (0.99 V against 0.92 V at ss and 0 C), but it also gives the lowest PMOS threshold, which helps the flip. Swept in ngspice, ss at VPIX 5.5 V and VDDL 1.62 V needs the largest pull-down ratio (1.6), and fs at the same supplies needs 1.37.

## Fix
The pull-downs are 3.3 times the loads' width, 2.07 times the ratio that the worst point needs. The level_shifter_flip row runs every corner at VPIX 4.5 and 5.5 V and VDDL 1.62 and 1.98 V, so both points are covered.
