# Column bench took over 6 minutes

## Failure
The whole-column transient (sequencer in d_cosim, 100 us) had used 6.4 minutes of CPU and was still running.

## Cause
ngspice takes the smaller of tstep and (tstop - tstart)/50 as its largest step, so `tran 2n 100u` stepped at 2 ns throughout. The kit standard cells then cost about 20 points on each of the 2,000 clock edges, each with a full matrix load of the column.

## Fix
tstep of 20 ns, the KLU solver, and the four lines of the bench run back to back with 8 us of emission only after the two mid-gray lines (48 us in all). The run now takes about 5 minutes at tt.
