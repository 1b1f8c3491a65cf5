# A neighbour's DATA reached the driver's gate poly

## Failure
Three columns tiled at the 15 um pitch (pixel_tile) and extracted with `signoff extract signoff/pixel_tile.toml pixel_tile` put 27.1 aF on every row's G from the DATA of the column to its right. That is 90% of the 0.03 fF that data_coupling allows a column's own DATA, and four times the own DATA's 6.9 aF on C. The single-column array never sees it, because the neighbour is not drawn there.

## Cause
The driver's gate poly ended 0.14 um short of the right edge, and the next column's DATA runs on met1 0.85 um past that edge. The VSS met1 line between them is on DATA's own layer, so it does not stop Magic's fringe from DATA's edge down to the field poly, which Magic counts up to 8 um away. The field poly between the four driver segments adds to it, so the coupling falls only slowly with distance.

## Attempts
Each figure is DATA of the right-hand column to G of the middle one, from the same extraction.
- A VSS li strip under the VSS met1 line, from the cell's left edge to 0.71 um: 23.3 aF. Magic shields the fringe only where the poly itself is covered, and the strip lies beside the poly, not over it.
- The driver, the switches on G and VPIX moved left together by 0.5, 1.0, 1.5 and 2.0 um: 18.0, 12.7, 9.6 and 7.6 aF. At 3 um the anode contact passes the via stack of CST's bottom plate and LVS fails.

## Fix
The driver, the CMP, PRE and EM switches and the VPIX line sit 2 um further left, so the gate poly ends 2.14 um short of the right edge. The li strip was left out, because with the driver moved it took only another 13% off (6.6 aF). The pixel keeps its 15 um by 17.3 um, its capacitors and its driver. G gains 0.46 fF of wiring (7.08 fF against 6.62 fF) from the longer met2 run to its via stack, 0.1% of its 436 fF.

The extraction then gives 7.6 aF from the neighbour's DATA to G and nothing to C, and the tile's coupling bench (`signoff sim signoff/pixel_tile.toml tile_coupling --corner tt`, extracted) reads 7.5 aF. `signoff run signoff/pixel_tile.toml` reads 7.4 to 7.8 aF over the five corners, and `signoff run signoff/pixel_array.toml` still reads 6.7 to 7.1 aF from the column's own DATA.

Note that the first drawing's 27.1 aF already met the 0.03 fF row, so the row alone would not catch a return to it. No planted fault guards the tile yet: a driver drawn right to the cell edge reads 30.6 aF in the extraction, too close to the limit to fail at every corner.
