# VINT where the pixel's switches open

## Failure
The vint_settle bench read VINT where CMP and WR start to fall, at 90% of the row line's swing. A written row's charge is fixed later in those edges, when MCMP opens (CMP falls through G plus the switch's threshold) and when MWR opens (WR falls through C plus the threshold). Read there, VINT moved 0.31 to 0.79 mV from one opening to the other at the five corners against the row's 0.2 mV, where the old reading gave 0.098 mV at tt.

The bench now reads VINT at those two instants for each of rows 0, 1 and 2 (codes 0, 5 and 16). The threshold comes from thirteen minimum switches in the bench (nfet_g5v0d10v5 w=0.42 l=0.5), each diode-connected at 100 nA times W/L with its source held at 0 to 3 V in 0.25 V steps, and is interpolated at the source voltage that the pixel's G or C has at each instant. Half of the line's swing is not where the switches open. MCMP opens with CMP at 1.91 to 2.94 V (G at 1.17 to 1.74 V), and MWR with WR at 1.10 V (code 0, sf_hot) to 3.49 V (code 16, fs_cold). Only MCMP at tt opens near half swing (2.50 V).

| corner | code 0, mV | code 5, mV | code 16, mV |
|---|---|---|---|
| tt | 0.191 | 0.476 | 0.566 |
| ss_cold | 0.064 | 0.266 | 0.313 |
| ff_hot | 0.409 | 0.673 | 0.792 |
| fs_cold | 0.072 | 0.263 | 0.309 |
| sf_hot | 0.418 | 0.681 | 0.781 |

## Cause
CMP and REF of the written row fall together, and their charge reaches VINT through the row's own pixel (MCMP into G and D, MRC into C, and from there through CST and the driver to the anode, which MRS holds on VINT) within the 10 ns edge. Neither the outer loop (0.12 MHz) nor the follower's local loop (1 to 4 MHz) acts on that time scale, so only the capacitance on VINT, about 4 pF with the 2 pF output capacitor, limits the step. At ff_hot, code 16, a copy of the bench that also read VINT where each edge starts (98% of the swing) showed the parts:
- VINT fell 1.26 mV from the start of the CMP edge to the instant MCMP opened. The switch's threshold is lowest at the hot corners, so it opens late in the edge and most of the step has already arrived.
- VINT fell 0.36 mV from the start of the WR edge to the instant MWR opened. MWR opens earlier in the edge at the high codes, so this part is smallest at code 16 and does not cancel the first.
- The outer loop's slow recovery from the precharge and from the write's step moved VINT by -0.10 mV between the two edges.

Both fast parts scale with 1/C on VINT. The slow part does not.

## Fix
XCO in vint_amplifier grew from 2 pF to 12 pF (cap_mim_m3_1, w=l=77.5 um, 6000 um2). At ff_hot, code 16, the CMP edge's part fell to 0.34 mV and the WR edge's part to 0.10 mV. vint_settle now reads at most 0.134 mV (ff_hot, code 16). The generator's MIM grows by about 5000 um2 with it.

| corner | code 0, mV | code 5, mV | code 16, mV | vint_stability, deg | crossing, MHz |
|---|---|---|---|---|---|
| tt | 0.035 | 0.065 | 0.104 | 67.7 | 0.126 |
| ss_cold | 0.077 | 0.031 | 0.068 | 70.7 | 0.129 |
| ff_hot | 0.008 | 0.087 | 0.134 | 64.8 | 0.116 |
| fs_cold | 0.079 | 0.030 | 0.066 | 71.2 | 0.130 |
| sf_hot | 0.005 | 0.091 | 0.132 | 64.6 | 0.115 |

Before the change, vint_stability read 68.2, 71.2, 65.1, 71.7 and 64.9 deg at the same corners. After the change vint_offset reads 1.00 to 1.01 mV and vint_headroom 120.2 to 141.5 mV at 70 C at the five corners, and the generator takes 14.78 uW at tt and 70 C. midgray_tempco reads 0.0102 %/K at tt (trim code 11) and 0.176 %/K at ss_cold (trim code 23), its worst corner in the last sign-off run. The planted fault that leaves out the dominant-pole capacitor still fails vint_stability (-60.0 deg at tt).

The larger output capacitor lowers the OUT pole of the follower's local loop below the RZ and CX zero. A copy of the vint_loop deck broken at the gate of XS instead of at the amplifier's input (a scratch check, not a bench of the configuration) read the local loop at 16 to 39 deg before the change (lowest at ss_cold and fs_cold, at 4 MHz) and at 41.7 to 42.6 deg after it, at 1.0 to 1.4 MHz. That explains the ringing after the write's step described in the design note on the VINT generator in the write window. With CX at 2 pF as well, the local loop reached 50 to 55 deg, but the outer loop fell to 62.6 deg at sf_hot and the slower recovery raised code 0 to 0.21 mV at ff_hot and sf_hot, so CX stays at 1 pF.

## Runs
- vint_settle: `signoff sim signoff/numpixcolumn.toml vint_settle --corner CORNER -j 1`, extracted array with the generator, buffer and bias on their schematics, before and after the change.
- vint_stability: `signoff sim signoff/numpixcolumn.toml vint_loop --corner CORNER -j 1`, schematic.
- midgray_tempco: `signoff sim signoff/numpixcolumn.toml tempco --corner CORNER -j 1` at tt and ss_cold only, extracted array.
- vint_offset and vint_headroom: `signoff sim signoff/numpixcolumn.toml vint_level --corner CORNER --at temp=70 --samples 30`, schematic.
