# Line starts refused on the last cycle of a line

## Failure
The logic bench started lines every 77 cycles, as a 120 Hz frame of 1080 lines needs. The sequencer ignored every second start, so the row that should have been written next stayed in emission and was skipped. The bench counted 1030 mismatches on the first RTL (`signoff sim signoff/numpixcolumn.toml logic --corner tt`, Icarus).

## Cause
A start was taken only while busy was low. Busy is registered and falls on the edge that ends the line, so a start sampled on that same edge was refused. Lines could therefore follow each other only every 78 cycles, and 1080 lines of 7.8 us take 8.42 ms against the 8.33 ms frame.

## Fix
The sequencer also takes a start in the last cycle of a line, so the next line begins on the edge that ends the present one and busy stays high between them. A start at any earlier cycle is still ignored. The column and row driver benches start their lines 78 and 80 cycles apart, so they see no change, and the rowdrive bench still reads WR rising 50.06 cycles after the line start at tt.
