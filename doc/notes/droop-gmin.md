# Droop still moved with gmin at 1e-15 S

## Failure
The droop bench read 1.605% at tt and 70 C with gmin at 1e-15 S, and 1.415% with 1e-16 S. The figure moved by 0.19% of mid-gray for a tenfold change, against the 0.1% that shows gmin no longer matters.

## Cause
ngspice puts gmin across every junction. At 1e-15 S and about 1.5 V on the held gate and coupling node, each junction draws a few fA, which is comparable with the kit's junction leakage at 70 C.

## Fix
The droop bench runs at 1e-16 S. The droop_gmin bench (`make droop-gmin`) repeats it at 1e-17 S and read 1.396%, 0.019% away (tt, 70 C, schematic). With the extracted array the pair reads 0.667% at 1e-16 S and 0.649% at 1e-17 S, 0.018% apart (`signoff sim signoff/numpixcolumn.toml droop --corner tt --at temp=70` and `make droop-gmin`).
