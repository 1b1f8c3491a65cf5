# Gamma span over temperature

The VINT generator holds mid-gray flat from 0 to 70 C, but the driver's scale still falls with temperature, so with a string that follows REFIN alone the law tilts about mid-gray. Through DIN at the 25 C trim code, code 1 rose +0.27 %/K at tt and code 16 fell -0.29 %/K, the two-point offset moved 1.0 to 1.6 mV/K, and the code that the trim returned depended on the temperature at which it was taken. We made the string's span follow temperature about mid-gray, and we read the result through CODE with the span bench.

## Design

The string runs from GLOW at T0 to GTOP, 9.04 uA through res_high_po_1p41 strips, and two amplifiers hold it.

- The top amplifier holds T5, mid-gray's tap, on PIVOT = 0.9692 REFIN from a res_high_po_0p35 divider. T5 does not move with temperature.
- The bottom amplifier holds SUM on VBE, and the network around SUM makes GLOW = 1.734 VBE - 0.369 REFIN, 0.500 V at 25 C and -3.45 mV/K at tt. VBE comes from a PNP of the reference's own, at the VINT generator's current density (note on the gamma reference on VBE).

Every tap then moves as GLOW does, scaled by its distance from T5, which is a span slope of +0.28 %/K about T5. The VBE weight was chosen so that codes 1 and 16 move -0.49 and +1.35 mV/K at tt. These are the slopes that hold their currents at the 25 C trim code, taken from a first cut with the pivot 29 mV below T5, where code 1 still rose 0.053 %/K and code 16 rose 0.004 %/K. Putting the pivot on T5 keeps mid-gray's tap flat, and mid-gray at the fixed trim code keeps what the generator gives it.

The VINT rows run with the reference and string attached. With the first cut, which read the generator's VBE at a gate, vint_headroom at tt read 133.5 mV against 132.5 mV without the reference, because the new networks draw 1.7 uA more from REFIN through the host's 1 kohm (vint_level bench at 70 C), and vint_stability at tt read 67.7 deg with and without it (vint_loop bench).

## Attempt 1, span set at tt

Runs: `signoff sim signoff/numpixcolumn.toml span --corner C -j 1`, one corner at a time, extracted array, schematic blocks, on the design with the reference's own PNP, the bottom loop's fixes and the VREF window three codes lower (notes on the gamma reference on VBE, on the bottom loop's ringing and on the trim window). The trim is read through CODE 1 and 16 at the corner's process and supply. The offset drift is the two-point offset from codes 1 and 16 at the 25 C trim code, taken between 0 and 70 C.

| corner | trim code needed at 0 / 25 / 70 C | code_law at 0 / 70 C | codes 1 / 5 / 16 (%/K) | offset drift (mV/K) |
|---|---|---|---|---|
| tt | 14 / 14 / 14 | 3.58 / 3.83% | +0.003 / -0.013 / -0.005 | -0.02 |
| ss_cold | 25 / 26 / 29 | 4.10 / 5.25% | +0.246 / +0.174 / +0.097 | -0.33 |
| ff_hot | 4 / 3 / 1 | 4.19 / 6.36% | -0.203 / -0.165 / -0.092 | +0.25 |
| fs_cold | 18 / 18 / 20 | 3.31 / 4.35% | +0.101 / +0.063 / +0.036 | -0.15 |
| sf_hot | 9 / 8 / 8 | 4.28 / 4.79% | -0.101 / -0.084 / -0.044 | +0.13 |

The first cut, which read the generator's VBE and sat three codes higher in the window, gave the same picture within 0.02 %/K and one code (ss_cold 22 / 24 / 26, ff_hot 1 / 0 / -2 with code_law 6.43% at 70 C).

At tt the whole law is flat and the trim returns the same code at every temperature. At the other corners every code moves the same way as mid-gray, and codes 1 and 16 now move no more than 1.6 times as much as mid-gray does, where they moved in opposite directions before. The trim still drifts by 4 codes at ss_cold, 3 at ff_hot and 2 at fs_cold from 0 to 70 C, and at ff_hot code_law reads 6.36% at 70 C.

The drift follows the code. Over the five corners it is close to -0.026 mV/K for each code above tt's. One code is 7.9 mV, so the offset's departure from typical grows about 0.34 %/K, which is its own value divided by the absolute temperature. Both the process and the pixel's MIM capacitors move that departure (note on the trim code against the res and cap corner), through the residual that the settle leaves on G.

## Attempt 2, a process-aware term from a copy of the driver

We read a pair of diode-connected copies of the driver, at the code 1 and code 16 currents (10 nA and 100 nA), at every process and at 0, 25 and 70 C (`signoff sim signoff/numpixcolumn.toml driver_copy --corner C --at temp=0,25,70`). The difference of their gate voltages takes the threshold out and leaves the overdrive step.

| corner's process | step at 25 C (mV) | slope (mV/K) |
|---|---|---|
| tt | 430.4 | 1.095 |
| ss | 458.5 | 1.153 |
| ff | 407.3 | 1.045 |
| fs | 432.2 | 1.108 |
| sf | 428.8 | 1.082 |

Between ss and ff the step's slope differs by 0.108 mV/K and its level by 51 mV. The drift above asks for 0.62 mV/K between ss_cold and ff_hot, so the term's weight would be near 6, and its slope at tt would have to be cancelled by a VBE term of three times the generator's weight. At 25 C the same weight moves the taps by about 300 mV between ss and ff. That would take ss_cold's code down by about 21 and ff_hot's up by about 17, and the copy cannot see the pixel's MIM capacitors, which move a corner's code by 10 to 13 (ss_cold_rclow needs 11 today and would need about -10). We did not build it.

What the drift follows is the trim's own code, so the next attempt takes the term from the code itself, for example a PIVOT that moves with temperature in proportion to the code less 11.

## Attempt 3, a coarse offset trim

Not built. Through CODE the crossings need codes -3 (ff_hot_low) to 31 (ss_hot_high), 35 codes against the 28 that keep two codes at each end (crossed corners note).
