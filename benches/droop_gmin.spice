mid-gray droop with gmin ten times lower
* The droop figure must move by under 0.1% of mid-gray against the droop bench's gmin of 1e-15 S.
.include droop_hold.spice
.option gmin=1e-16
.end
