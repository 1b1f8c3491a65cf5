# Offset against temperature

## Failure
At a fixed trim code the mid-gray current at tt rises with temperature by about 1 %/K. The tempco bench, which trims at 25 C and then runs codes 1, 5 and 16 at 0, 25 and 70 C, prints 1.027 %/K (17.23, 22.80 and 33.57 nA) and a two-point offset that falls by 3.00 mV/K, so a part trimmed at 25 C would need about 17 codes more at 70 C:

    signoff sim signoff/numpixcolumn.toml tempco --corner tt

At the crossed corners the process and temperature shifts add, and the trim needs codes 1 (ff_cold) to 46 (ss_hot) of the 32 in the window, read once on the previous string (see the crossed corners note).

## Cause
We split the drift with the tempco_parts bench, on the schematic at tt:

    signoff sim signoff/numpixcolumn.toml tempco_parts --corner tt --at temp=0,25,70

The bench writes row 0 mid-gray at the middle code and reads V(G,S) at the end of compensation and the anode in emission. Diode-connected copies of the four-segment driver, with their source following the anode, give the gate voltage at 10, 25 and 100 nA at both anode levels. The compensation residual is the settled V(G,S) less the copy's V(G,S) at 25 nA at the compensation anode, and the body term is the copy's V(G,S) at 25 nA at the emission anode less that at the compensation anode.

| figure | 0 C | 25 C | 70 C | slope |
|---|---|---|---|---|
| V(G,S) at the end of compensation | 1.1926 V | 1.1946 V | 1.2009 V | +0.12 mV/K |
| driver V(G,S) at 25 nA, source at the compensation anode (0.200 V) | 1.1859 V | 1.1701 V | 1.1407 V | -0.65 mV/K |
| compensation residual | 6.7 mV | 24.5 mV | 60.2 mV | +0.77 mV/K |
| anode in emission | 0.636 V | 0.599 V | 0.531 V | -1.5 mV/K |
| body term at 25 nA | 142.9 mV | 132.5 mV | 112.9 mV | -0.43 mV/K |
| driver scale beta, 10 to 100 nA | 0.297 uA/V2 | 0.260 uA/V2 | 0.209 uA/V2 | |
| mid-gray current, middle code | 18.56 nA | 24.33 nA | 35.46 nA | 0.995 %/K |

The gate drive that emission needs beyond the sampled V(G,S) is the body term less the residual, and it falls by 1.20 mV/K. Divided by k (0.68) that is 1.76 mV/K of data at 25 nA. The two-point offset that the trim reads moves by more (3.0 mV/K). It is a fit through codes 1 and 16, and lower on the curve the driver's gate voltage falls faster with temperature (0.96 mV/K at 10 nA against 0.65 mV/K at 25 nA in the same runs). Slopes are least-squares fits over the three temperatures (`tempco` and `slope` in benches/column_bench.py).

- Mobility sets the larger part, through the residual (64%). The diode settle stops at nearly the same V(G,S) at every temperature, while the driver's gate voltage at a fixed current falls by 0.65 mV/K. After a fixed 4 us the settle ends where the driver's current equals the gate capacitance's discharge, about 2C²/(beta t²) for a square law, and beta falls by 30% from 0 C to 70 C, so the hot pixel ends compensation at a higher current.
- The body term sets the rest (36%). The OLED's -2 mV/K lowers the anode in emission by 1.5 mV/K (less than 2 because the current rises), and the driver's threshold at the emission source voltage falls with it, while the compensation sampled it at the fixed VINT.

The residual depends only on the gate capacitance, beta and the compensation time, which are held (k, the hold capacitance, the 60 um driver and the 40-cycle compensation), so a cut has to come from the levels around the pixel.

## Attempts
Each is the same bench with one level changed, on the schematic at tt.

| attempt | command | mid-gray 0 / 25 / 70 C | current slope | body / residual / net at the gate |
|---|---|---|---|---|
| as drawn | `--at temp=0,25,70` | 18.56 / 24.33 / 35.46 nA | 0.995 %/K | -0.43 / +0.77 / -1.20 mV/K |
| 1, precharge level 3.0 V | `--at temp=0,25,70 --at vpre_level=3.0` | 12.17 / 16.16 / 23.93 nA | 1.043 %/K | -0.45 / +0.42 / -0.87 mV/K |
| 2, VINT at 0.6 V | `--at temp=0,25,70 --at vint_shift=0.4` | 49.91 / 56.50 / 68.20 nA | 0.462 %/K | -0.48 / +0.68 / -1.16 mV/K |
| 3, VINT falling 2.8 mV/K from 0.2 V at 25 C | `--at temp=0,25,70 --at vint_tc=-0.0028` | 23.08 / 24.33 / 26.81 nA | 0.220 %/K | +0.49 / +0.89 / -0.40 mV/K |

- Attempt 1 starts the settle from a lower gate, so it ends closer to its start and depends less on beta. It cuts the net drift by 27% but leaves the gate 38 mV below the 25 nA level after compensation, which means the settle no longer finishes and the threshold mismatch passes through. It also needs a third row-line level. Not adopted.
- Attempt 2 moves the compensation source voltage to the emission anode. The body term shrinks to a few millivolts but its slope stays, because the anode still moves in emission, and the current doubles at the same code. The lower current slope in % is only the higher current. Not adopted.
- Attempt 3 lets VINT follow the OLED and the settle's residual together. It cuts the current slope by 78%. VINT is a host level (0.2 V through 100 ohm), so this needs a change of the port's specification or an on-chip VINT generator with a -2.8 mV/K slope that can sink the compensation current (about 200 nA peak) at 0.07 V to 0.27 V. Neither exists, so nothing is committed and it stands as the open item.

A VREF string that rises with temperature was considered and not run. With REFIN fixed, the string's slope is REFIN r (1 - r) times the difference of the two resistor coefficients, where r (0.89) is the tap's fraction. The kit's largest difference to res_high_po (0.51e-3/K) among the resistors usable at 150 kohm is diffusion's 1.4e-3/K, which gives 0.16 mV/K against the 1.76 mV/K needed.

## Fix
Attempt 3 is now built. VINT comes from an on-chip generator that falls 3.71 mV/K (cells/vint_reference.spice, cells/vint_amplifier.spice, design note on the VINT level and slope), and the host's VINT is gone. The tempco bench reads 0.015 %/K at tt and 0.179 %/K at worst (ss_cold), and the two-point offset still falls 1.0 to 1.6 mV/K (`signoff run signoff/numpixcolumn.toml`, row midgray_tempco, extracted array). The bench source that attempts 2 and 3 used was removed from the tempco_parts bench with the host VINT.

With the array drawn and extracted, the tempco bench (`signoff sim signoff/numpixcolumn.toml tempco --corner tt`) reads 17.98, 23.79 and 35.00 nA at 0, 25 and 70 C at code 10, 1.03 %/K, and a two-point offset slope of -3.12 mV/K.
