# Uncompensated line far from mid-gray away from tt

## Failure
The mismatch bench writes row 0 mid-gray twice in one run, the second time with the compensation phase left out, and uncompensated_sigma is that line's spread. With PRE fixed at 3.0 V and DIN at 0.82 V, the nominal open line read 26.0 nA at tt but 4.6 nA at ss_cold, 1.3 nA at fs_cold, 87 nA at ff_hot and 111 nA at sf_hot, against 22 to 30 nA on the compensated line (`signoff sim signoff/numpixcolumn.toml mismatch --corner C --samples 0`, schematic). At the cold corners the spread was therefore taken in subthreshold, and at the hot ones at three to four times mid-gray, so compensation_gain compared two different operating points.

## Cause
Without the settle, G is set by MRG as a source follower from VPIX during the 0.5 us PRE pulse. The follower ends in its subthreshold tail, so G sits one MRG gate-source voltage below PRE and moves with that threshold, with temperature and with the body effect. The driver then sees its own threshold against that level. None of this cancels, so at a fixed PRE the open current moves over two decades across the corners, while the compensated line holds within 35%.

## Fix
PRE of the open line is set for each corner from a nominal run, and DIN stays at 0.82 V.
- `make open-line` runs the open_line bench (`python3 -m benches.mismatch_bench search`) with `--samples 0` at each corner. A secant on ln(current) moves PRE until the open line carries the compensated line's nominal current within 1%, in two to five runs. The search refuses a header with device mismatch switched on.
- The levels go into benches/open_line_levels.toml, which says that it is generated. `make open-line OPEN_CONFIG=... OPEN_CORNERS="ss_hot"` adds or refreshes a corner by name and keeps the others.
- The mismatch bench is now a command bench (`python3 -m benches.mismatch_bench measure`). It reads the corner's entry and fails where the corner is missing or was found at another process, supply or temperature, so a run at `--at temp=70` can't reuse the 25 C levels.
- PRE is held at 2.5 V or more. At sf_hot (PRE 2.62 V) a nominal run of the search deck with G saved showed the follower raising G from 1.78 V to 1.88 V during PRE, so the follower still sets the gate rather than the previous line.
- DIN was tried first as the searched level with PRE at 3.0 V. At ff_hot DIN reached the buffer's lower end (0.5 V) with the open line still at 36 nA, so PRE was chosen.

The levels were found again once the array was drawn, with the extracted array and every bench at code 10, the tt trim code (`make open-line`, nominal runs):

| corner | PRE (V) |
|---|---|
| tt | 2.9973 |
| ss_cold | 3.2443 |
| ff_hot | 2.7135 |
| fs_cold | 3.3258 |
| sf_hot | 2.6314 |

The 30-sample figures at these levels, from `signoff sim signoff/numpixcolumn.toml mismatch --corner C`, extracted array:

| corner | compensated mean (nA) | open mean (nA) | open against compensated | midgray_sigma | uncompensated_sigma | ratio |
|---|---|---|---|---|---|---|
| tt | 24.34 | 24.09 | -1.0% | 0.0107 | 0.1015 | 9.5 |
| ss_cold | 25.77 | 25.48 | -1.1% | 0.0113 | 0.1010 | 9.0 |
| ff_hot | 27.17 | 27.18 | 0.0% | 0.0092 | 0.0902 | 9.8 |
| fs_cold | 22.33 | 22.10 | -1.0% | 0.0121 | 0.1124 | 9.3 |
| sf_hot | 29.93 | 29.71 | -0.7% | 0.0085 | 0.0834 | 9.8 |

On the schematic with its estimated wire loads, before the array was drawn, the same bench read 0.0088 to 0.0124 for midgray_sigma and 0.0947 to 0.1270 for uncompensated_sigma, ratios 10.2 to 10.9. The means are over the same 30 samples. The compensated line is unchanged, yet its figure differs from the earlier deck bench's (1.18% at fs_cold, now 1.24%), so the command bench draws other numbers from the same seeds. We have not traced why. Both lie within the 13% scatter of a 30-sample sigma.

## What sets the two figures
Both figures are d ln(I)/dV(G) times a gate-voltage spread. The gate-voltage spreads below are from the kit's coefficients (nfet_g5v0d10v5 vth0 8.2 mV um, pfet_g5v0d10v5 12 mV um, cap_mim_m3_1 0.47% um, res_high_po 2.06% um on the sheet resistance) and the cells' areas. Pair offsets add the load pair's offset scaled by the gm/ID ratio in the device comments.

| source | device | sigma | at G |
|---|---|---|---|
| precharge follower | MRG, 0.42 by 0.5 um | 17.9 mV | 17.9 mV on the open line, 0.4 mV or less after the settle |
| driver | four 0.42 by 15 um segments, 25.2 um2 | 1.63 mV | 1.63 mV on the open line, cancelled by the settle |
| column buffer | input pair 192 um2, mirror 64 um2 | 1.44 mV | times k = 0.68 |
| VREF follower | input pair 160 um2, mirror 24 um2 | 1.56 mV | times k |
| VREF string near the middle code | offset, 31 units, top | 0.23 mV | times k |
| coupling ratio k | CCP 138 um2, CST 34 um2 | 0.019% of k | 0.1 mV on the open line's 0.53 V step, less on the compensated one |
| charge injection of MCMP and MWR | 0.21 um2 each | | under 0.05 mV |

The three column terms give 1.45 mV at G, and they are the same on both lines. The settle leaves a fraction of the precharge error that falls as the square of the overdrive ratio (about 0.15 V at the end against 1 V or more at the start), so MRG costs 0.4 mV or less on the compensated line. The compensated line is therefore about 1.5 mV at G, and the open line about 18.0 mV, which gives a compensation gain near 12 whatever the slope.

Dividing each corner's uncompensated figure on the schematic by 18.0 mV gave d ln(I)/dV(G) of 5.3 /V (sf_hot) to 7.0 /V (fs_cold), 6.4 /V at tt. The nominal search agreed at tt: ln(I) moved 5.4 /V with PRE, and G follows PRE at about 0.87 V/V (probed at ff_hot), which is 6.2 /V at G. With that slope, 1.5 mV at G predicts a compensated sigma of 0.96% at tt, 0.96% at ss_cold, 0.86% at ff_hot, 1.06% at fs_cold and 0.79% at sf_hot, 5 to 15% under the figures measured on either netlist. The gap is about one standard error of a 30-sample sigma, so the pixel's residual is not resolved by this row.
