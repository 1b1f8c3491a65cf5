# VINT generator in the write window

## Failure
The vint_settle bench writes rows 0, 1 and 2 at codes 0, 5 and 16 in successive lines and reads VINT where CMP and WR start to fall. With the common-source output of the first cut, VINT moved 2.42 mV at code 0, 2.57 mV at code 5 and 2.31 mV at code 16 against 0.2 mV (`signoff sim signoff/numpixcolumn.toml vint_settle --corner tt`, extracted array, generator on its schematic).

## Cause
The precharge pushes about 0.3 pC into VINT, the settle's current stops at CMP fall and the write adds up to 55 fC, while a 1 uA common-source stage has only its slow loop to answer with. A plain NMOS follower inside the loop was tried next. It takes a kick up through its 1/gm, but the outer loop still integrates the error for as long as the kick lasts, and it hands that back as a tail of about Q f_u / gm_f that decays only at the outer loop's rate. At 1 to 2 uA in the follower this read 0.19 to 0.76 mV at tt, and where the tail was short enough the phase margin fell to 48 to 52 deg, because the mirror's pole near 180 kHz lies close to the crossing.

## Fix
The output is a flipped voltage follower. XF follows FIRST at the pull-up's fixed 1 uA, and XS sinks the rest of what reaches VINT. The local loop through X keeps the output impedance under 1 ohm at DC (ff_hot, an operating point with 45 nA added into VINT in a copy of the vint_level deck), so a kick never reaches the outer loop as a lasting error. The steps that it took:
- With a 4 pF capacitor from X to VSS the local loop rang at about 1 MHz. A 1 pF Miller capacitor from X to VINT without a resistor rang at 2 MHz, and 2 to 3 pF with no output capacitor let the write's kick drive XS out of its linear range (1.2 to 1.6 mV).
- The Miller capacitor of 1 pF with 200 kohm in series and 2 pF on VINT read 0.16 to 0.20 mV, with 60.7 deg at ff_hot and sf_hot.
- XS widened to 20 um and a 100 kohm resistor in series with the 1.5 pF dominant-pole capacitor, whose zero returns the phase that the mirror takes. A 300 kohm resistor gave 77 deg but passed the kick to FIRST (0.27 mV).

| corner | vint_settle, mV | between edge midpoints, mV | phase margin, deg | crossing, MHz |
|---|---|---|---|---|
| tt | 0.089 | 0.645 | 70.0 | 0.145 |
| ss_cold | 0.086 | 0.494 | 72.9 | 0.148 |
| ff_hot | 0.085 | 0.611 | 66.7 | 0.135 |
| fs_cold | 0.089 | 0.498 | 73.4 | 0.149 |
| sf_hot | 0.079 | 0.604 | 66.5 | 0.133 |

The figures come from `signoff sim signoff/numpixcolumn.toml vint_settle --corner CORNER` and `... vint_loop --corner CORNER`, on the extracted array with the generator, buffer and bias on their schematics.

With the larger input pair, XCVBE and the 2 pF dominant-pole capacitor (design note on the VINT generator offset), vint_settle reads 0.085 to 0.101 mV and the move between edge midpoints 0.38 to 0.44 mV at the five corners, from the same commands.

VINT is read where each falling edge starts, at 90% of the row line's swing. Within the 10 ns edge the switches' own charge reaches VINT through the row (CMP and REF together pull VINT down about 1.3 mV on 4 pF, WR about 0.6 mV), faster than any generator can act. Read at the edges' midpoints the move is 0.49 to 0.65 mV, which the bench prints as vint_settle_mid_edge_mv. Only capacitance on VINT reduces that part.

## Bench notes
The bench's operating point failed at reltol 1e-4 and fell back to a transient one with VINT at 0.69 V, which then drifted for 13 us. It runs at reltol 3e-4 with itl1 = 1000, and it fails when VINT moves more than 10 uV between 0.1 and 0.9 us, before the first line.
