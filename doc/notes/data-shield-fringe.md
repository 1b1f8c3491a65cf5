# DATA reached C around its met2 shield

## Failure
The first drawn array had DATA on met1 under a 1.45 um wide VSS met2 shield, and C left its switch on li. `signoff extract signoff/pixel_array.toml pixel_array` gave 0.162 fF from DATA to C in every row, five times the 0.03 fF limit. DATA to G was nil.

## Cause
Magic extracts fringe from a met1 edge to met3 up to 8 um away, and the shield covered only the first 0.4 to 0.75 um beside DATA. The rest of the field reached the CCP bottom plate (C) over the whole 10.9 um of plate in each pixel. Single-pixel extractions with parts taken out split the figure: about 0.13 fF from the plate and, with the guards below in place, 0.017 fF from C's li run down beside DATA and 0.013 fF from DATA's li stub next to C's contact.

## Fix
- VSS met1 guards on both sides of DATA at 0.14 um, tied to the shield at every pixel. The VSS line is the left guard.
- C runs down to its plate on met1, where the right guard stands between it and DATA.
- A VSS li strip over the WR gate, between the DATA and C contacts.

The same extraction then gave 6.9 aF from DATA to C and nothing to G. The coupling bench (`signoff run signoff/pixel_array.toml`, extracted) reads 6.7 to 7.1 aF over the five corners. The planted fault tests/faults/data_guard.patch takes the guards out again and reads 0.264 to 0.266 fF.
