# Trim code against the res and cap corner

The trim code depends on the res and cap corner as well as on process and temperature. Through DIN on the extracted array, ss at 4.5 V and 0 C picks code 16 with res and cap high and 6 with both low, and ff at 5.5 V and 70 C picks 22 and 8. We split this by runs. The pixel's two MIM capacitors carry the whole of the cap part, through the residual that the 4 us settle leaves on G. The res part is at most two codes and comes from the PNP of the VINT generator. Both are the kit's process spread, and no block holds a resistor or capacitor whose change would remove them.

## Runs

### Whole corners

Each figure is from the codes bench (trim read through codes 1 and 16 on rows 0 and 1, up to three reads, at the corner's own temperature), run one corner at a time on the design as committed:

    signoff sim signoff/numpixcolumn.toml codes --corner ss_cold -j 1 --out build/scratch/codes_ss_cold
    signoff sim sweeps/crossed.toml codes --corner ss_cold_rclow -j 1 --out build/scratch/codes_ss_cold_rclow

The four single swaps ran from a scratch configuration that includes sweeps/crossed.toml and adds four corners, each a copy of ss_cold or ff_hot_rchigh (process, VPIX, VDDL and temperature) with res and cap set apart.

| process, VPIX, temperature | res | cap | corner | trim_needed | trim_code |
|---|---|---|---|---|---|
| ss, 4.5 V, 0 C | high | high | ss_cold | 16 | 16 |
| ss, 4.5 V, 0 C | low | low | ss_cold_rclow | 6 | 6 |
| ss, 4.5 V, 0 C | high | low | scratch swap | 6 | 6 |
| ss, 4.5 V, 0 C | low | high | scratch swap | 16 | 16 |
| ff, 5.5 V, 70 C | low | low | ff_hot | 8 | 8 |
| ff, 5.5 V, 70 C | high | high | ff_hot_rchigh | 22 | 22 |
| ff, 5.5 V, 70 C | high | low | scratch swap | 10 | 10 |
| ff, 5.5 V, 70 C | low | high | scratch swap | 21 | 21 |

Cap alone moves the code by 10 at ss and by 12 to 13 at ff. Res alone moves it by 0 at ss and by 1 to 2 at ff.

### Block by block

For the split we took the trim deck that the codes bench wrote at ss_cold and at ff_hot (the two reads at one VREF code, with the bench's netlist of the extracted array and the schematic blocks) and ran it again in ngspice with three kinds of change, one run for each row below:
- The kit's res and cap parameter files chosen apart, as in the swaps above.
- The MIM capacitors of one block replaced by a plain capacitor of ca (w + dw)(l + dw), with ca and dw of the other cap corner (2.23 fF/um2 and 0.245 um at cap high, 1.78 fF/um2 and 0.055 um at cap low). The pixel's CST (10 by 3.4 um) and CCP (13 by 10.6 um) were replaced in every row of the array, together or one at a time. "Every other MIM" is the VINT generator's five, the VREF divider's tap filter, the buffer's compensation capacitor and the gamma reference's and string's.
- The PNP's saturation current moved to the other res corner alone, by taking the kit's p+ diffusion sheet parameter (sw_rdp, 166 ohm/sq at res low and 228 at res high), on which the kit's PNP model divides its saturation current, from the other corner's file.

The trim was then repeated with the trim procedure's own refined read (up to three reads, from code 16). At the eight whole corners these runs pick the same codes as the bench. Each run also reads VINT, VREF and G of row 0 at CMP fall, and the write step at G of row 1 over DATA less VREF (k as the pixel sees it). The offset is the two-point offset at code 16.

| process, VPIX, temperature | res | cap | held at the other corner | trim_needed | offset at code 16 (mV) | G less VINT at CMP fall (mV) | k | VINT at CMP fall (mV) | VREF at CMP fall (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 4.5 V, 0 C | high | high | none | 16 | 1251.9 | 1334.7 | 0.627 | 404.1 | 1640.4 |
| ss, 4.5 V, 0 C | low | low | none | 6 | 1311.5 | 1271.0 | 0.598 | 391.9 | 1637.4 |
| ss, 4.5 V, 0 C | high | low | none | 6 | 1310.0 | 1273.3 | 0.597 | 404.6 | 1640.6 |
| ss, 4.5 V, 0 C | low | high | none | 16 | 1255.1 | 1331.0 | 0.628 | 391.3 | 1637.3 |
| ss, 4.5 V, 0 C | high | high | pixel CST and CCP at cap low | 6 | 1308.6 | 1275.4 | 0.599 | 403.0 | 1640.6 |
| ss, 4.5 V, 0 C | high | high | pixel CST at cap low | 11 | 1285.9 | 1322.4 | 0.659 | 402.8 | 1640.5 |
| ss, 4.5 V, 0 C | high | high | pixel CCP at cap low | 13 | 1271.9 | 1287.4 | 0.564 | 405.5 | 1640.7 |
| ss, 4.5 V, 0 C | high | high | every other MIM at cap low | 16 | 1250.4 | 1336.0 | 0.628 | 403.6 | 1640.5 |
| ss, 4.5 V, 0 C | low | low | pixel CST and CCP at cap high | 16 | 1254.5 | 1331.0 | 0.628 | 391.9 | 1637.2 |
| ss, 4.5 V, 0 C | high | high | PNP at res low | 15 | 1258.0 | 1331.0 | 0.627 | 390.0 | 1640.4 |
| ss, 4.5 V, 0 C | low | low | PNP at res high | 7 | 1305.3 | 1274.9 | 0.598 | 405.8 | 1637.4 |
| ff, 5.5 V, 70 C | high | high | none | 22 | 1216.6 | 1160.1 | 0.617 | 146.2 | 1640.8 |
| ff, 5.5 V, 70 C | low | low | none | 8 | 1290.3 | 1077.0 | 0.589 | 128.9 | 1637.9 |
| ff, 5.5 V, 70 C | high | low | none | 10 | 1284.1 | 1082.2 | 0.588 | 146.8 | 1641.0 |
| ff, 5.5 V, 70 C | low | high | none | 21 | 1222.7 | 1155.4 | 0.619 | 128.5 | 1637.7 |
| ff, 5.5 V, 70 C | high | high | pixel CST and CCP at cap low | 10 | 1284.4 | 1083.8 | 0.588 | 144.3 | 1640.9 |
| ff, 5.5 V, 70 C | high | high | pixel CST at cap low | 16 | 1255.6 | 1144.2 | 0.648 | 146.0 | 1640.8 |
| ff, 5.5 V, 70 C | high | high | pixel CCP at cap low | 18 | 1243.8 | 1100.7 | 0.556 | 144.8 | 1641.0 |
| ff, 5.5 V, 70 C | high | high | every other MIM at cap low | 22 | 1215.0 | 1160.4 | 0.618 | 147.0 | 1640.8 |
| ff, 5.5 V, 70 C | low | low | pixel CST and CCP at cap high | 21 | 1222.6 | 1155.2 | 0.619 | 128.9 | 1637.7 |
| ff, 5.5 V, 70 C | high | high | PNP at res low | 21 | 1224.9 | 1157.3 | 0.619 | 125.6 | 1640.7 |
| ff, 5.5 V, 70 C | low | low | PNP at res high | 10 | 1282.4 | 1083.2 | 0.589 | 146.5 | 1637.9 |
| ff, 5.5 V, 70 C | high | low | PNP at res low, pixel CST and CCP at cap high | 21 | 1223.9 | 1155.8 | 0.618 | 127.8 | 1640.6 |

Swapping the pixel's two capacitors alone reproduces the whole cap part at both corners, and every other MIM moves the code by none. Swapping the PNP alone reproduces the res part at ff (one and two codes) and moves the code by one at ss, where REFIN takes it back (below). With the PNP at res low and the pixel at cap high, ff at res high and cap low picks 21, the code of res low and cap high.

## Cause

### The settle residual in the pixel
During CMP the diode-connected driver discharges G from its precharge level (3.2 V at ss, 4.35 V at ff) towards VINT plus its threshold, and the 4 us window ends before it gets there. The remainder is a strong-inversion tail, which falls as Vov = 2 C / (beta t), so it scales with the capacitance on G itself rather than with its logarithm. That capacitance is CST, CCP, the driver's gate and the wiring, about 459 fF at cap high and 364 fF at cap low, and 85 to 88% of it is MIM. The threshold does not move with the cap corner, so the difference in G less VINT at CMP fall is the residual's:
- At ss the pixel's capacitors move it by 59 mV (CST alone 12 mV for 21 fF, CCP alone 47 mV for 73 fF). That is 0.57 to 0.65 mV per fF, or a residual of 0.26 to 0.30 V that scales with C, at cap high.
- At ff and 70 C they move it by 76 mV.

A weak-inversion tail, n VT ln(1.26), would have moved by about 8 mV, or one code.

We write the offset as VREF less X/k, with k from the write step, so that X holds the residual as it stands in emission. X moves by 45 mV at ss and 52 mV at ff, which over k moves the offset by 73 and 87 mV. k is higher at cap high (0.627 against 0.599 at ss), because the driver's gate and the wiring on G do not grow with the MIM, and that takes back 16 to 19 mV. The net shift of the two-point offset at code 16 is 57 to 58 mV at ss and 68 mV at ff, and since the offset follows VREF by about 0.75 of a step per code (note on the trim's second read), the trim needs 10 and 12 codes more at cap high. CST alone moves the code by 5 at ss and 6 at ff, because its smaller residual and its higher k both raise the offset. CCP alone moves it by 3 and 4, because its lower k takes back most of what its residual gives. Together they move it by more than the sum of the two.

### The PNP and REFIN
The kit divides the PNP's saturation current by the p+ diffusion sheet parameter of the res corner, so VBE moves 7.5 mV at 0 C and 9.4 mV at 70 C between res low and high, and VINT before the first line moves 1.886 times as much, 14 to 18 mV. The offset moves by about -0.45 mV per mV of VINT, 6 to 8 mV, or one code. The rest of the res corner moves VREF by 3.1 mV the other way, because the string's current through the testbench's 1 kohm REFIN source falls at res high. At ss the two cancel. At ff one or two codes remain (8 against 10, 21 against 22). The VREF string and the VINT generator's divider are ratios of equal-width strips. With the PNP held, the rest of the res corner moves VINT by 1.5 mV, which is REFIN's 3.1 mV through the generator's REFIN share.

## What it means for the trim window
- The pixel's MIM spread moves the code by 10 codes at ss and 0 C and 12 to 13 at ff and 70 C, with cap high needing the higher code, about 5 to 7 codes each side of the middle. This is process. No block has a resistor or capacitor that can be changed to remove it. The only levers are the pixel's C/beta and the 4 us of CMP, because the residual falls as 1/t.
- Slow process and cap high both raise the code, and fast process and cap low both lower it. The locked corners and the crossings pair them this way, so the crossings' span of -3 (ff_cold) to 38 (ss_hot_high), taken before the gamma blocks joined the column benches, already holds the cap part at its worst (note on crossed corners). ss_cold_rclow (6), ff_hot_rchigh (22) and the four single swaps all lie inside that span, so the swaps were not added to the crossings.
- The res part is two codes at most and needs no margin of its own.
