# Row lines came up high when VPIX rose before VDDL

## Failure
The powerup bench ramps VPIX in 100 us and VDDL in 40 us, each from 1 ohm, in both orders. The sequencer is held in reset, row 0 is driven through its kit buffers and six level shifters, and the extracted array carries its OLEDs. With VPIX first, the row lines of row 0 came up high at two corners and stayed there until VDDL arrived:

| corner | row lines, VPIX first | OLED current, VPIX first | OLED current, VDDL first |
|---|---|---|---|
| tt | 1.7 to 3.14 V | 26.8 pA | 1.42 pA |
| ff_hot | 5.06 V | 254.6 pA | 34.0 pA |
| ss_cold | 4.5 mV | 0.11 pA | 0.11 pA |
| fs_cold | 4.1 mV | 0.06 pA | 0.06 pA |
| sf_hot | 2.6 mV | 54.8 pA | 55.7 pA |

With VDDL first the lines stayed below 3.8 mV at every corner. While the lines are high, SEL holds the anode at VINT, so the OLED stays nearly dark. The peak comes when VDDL arrives and the six lines fall in whatever order the simulation picks, with G left precharged. A rerun of the same tt deck outside signoff put that peak at 3.39 nA, so the failing figure is not a stable number.

## Cause
While VDDL is absent, IN and INB both sit at VSS, so neither pull-down of the cross-coupled pair is on and only the two loads set the pair as VPIX ramps. X carries the gates of the row line driver, about 15 fF against 3 fF on Y, so it charges more slowly and Y wins. X is then held by leakage alone. At tt it floated to about VPIX/2, which left the output stage in its linear region and the lines at 1.7 to 3.1 V. At ff_hot it stayed low and the lines went to VPIX.

## Fix
A 10.6 fF MIM capacitor from X to VPIX and another from Y to VSS divide the ramp before either load conducts. At ff_hot X sits at 0.67 of VPIX and Y at 0.09 of VPIX while VPIX is below 0.6 V, so loadA turns on while loadB is still off, and the pair settles with X high and the row line low. The margin is hundreds of millivolts of gate drive against about 19 mV of load threshold mismatch. The pull-down ratio and the static current are unchanged. The worst edge of the level shifter grows from 3.89 ns to 4.82 ns (ss_cold, VPIX 5.5 V, VDDL 1.62 V, against 50 ns).

After the change the row lines stay at 3.4 mV or less at the five corners in both orders, and the OLED current of the driven row is what the pixel draws with its lines at VSS (powerup bench, `signoff sim signoff/numpixcolumn.toml powerup --corner CORNER`, extracted array, level shifters on their schematic):

| corner | row lines, worse order | OLED current, worse order |
|---|---|---|
| tt | 2.8 mV | 1.42 pA |
| ff_hot | 2.0 mV | 34.0 pA |
| ss_cold | 3.4 mV | 0.11 pA |
| fs_cold | 3.2 mV | 0.06 pA |
| sf_hot | 1.9 mV | 55.7 pA |

Thirty mismatch samples (`--samples 30`) kept the lines at 2.1 mV or less at ff_hot and 2.9 mV or less at tt, with the OLED current at 29.3 to 38.0 pA and 1.21 to 1.72 pA. The lines also stayed at 3.2 mV or less with VPIX ramps of 10 us and 1 ms at tt and ff_hot, and of 10 ms at ff_hot (the same deck with the ramp edited, run in ngspice outside signoff), so leakage at 70 C does not undo the division on a slow ramp.

Two other changes were tried first and dropped:
- loadB at half the width of loadA mended tt and not ff_hot (lines at 5.10 V, OLED peak 226 nA).
- That change with an NMOS keeper from Y to VSS, gated by X, held at all five corners, but one of 30 mismatch samples at ff_hot still put 1.27 V on the lines, and the shifter no longer flipped at VPIX 5.5 V and VDDL 1.62 V (tt and ss_cold), because the keeper held Y low against the narrow loadB.

## The idle pixel's own current
At sf_hot the OLED current of the unwritten pixel still reached 55.7 pA with every row line at VSS, before and after the change above, against 50 pA. The anode is left floating, and the current peaks at the end of the VPIX ramp (54.8 pA at 110 us with VPIX first) and then relaxes towards 27 to 33 pA. Leakage into the anode lifts it from 0.06 V to 0.14 V as VPIX comes up, and with VCAT at -2.1 V the OLED conducts there. The anode is fed by the off reset switch MRS from VINT, and by the off supply switch from VPIX through the driver.

Three changes were run at sf_hot on the schematic (`signoff sim signoff/numpixcolumn.toml powerup --corner sf_hot --schematic` on scratch copies, 40.8 pA before):
- MEM 1 um long read 40.0 pA, so the supply path is not the one that counts.
- SEL held high through reset, so that MRS pins the anode to VINT, read 152 pA, because 0.2 V is above where the idle anode rests.
- MRS 1 um long read 25.6 pA.

MRS is now 1 um long in the schematic and in the layout (`make layout`, LVS and DRC clean). On the extracted array the powerup bench reads 36.5 pA at sf_hot and 21.0 pA at ff_hot. The codes bench at tt, fs_cold and sf_hot gave the same trim codes as before (10, 1 and 30), and code_law at tt and sf_hot within 0.03% of its earlier figures (3.48% and 5.17%).

A 1 ms VPIX ramp was also run on the extracted array before the change (the deck edited, outside signoff), and read 32.1 pA at sf_hot, so a slower host ramp lowers the peak as well. The bench keeps the 100 us ramp.
