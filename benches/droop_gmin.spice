mid-gray droop with gmin ten times lower than the droop bench
* The droop figure must move by under 0.1% of mid-gray against the droop bench at 1e-16 S.
.include droop_hold.spice
.option gmin=1e-17
.end
