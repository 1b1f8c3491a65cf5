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

## Attempt 3, a term taken from the trim code

### With an ideal source

First we checked that such a term would do. Two behavioural sources in a scratch copy of the bias fixture, not committed, moved PIVOT by delta = -26.5 uV/K x (code - 14) x (T - 25 C) and the bottom amplifier's VBE by delta / 1.734, so that every tap moved by delta. Runs: `signoff sim signoff/numpixcolumn.toml span --corner C -j 1` at the five corners.

| corner | trim code needed at 0 / 25 / 70 C | code_law at 0 / 70 C | codes 1 / 5 / 16 (%/K) |
|---|---|---|---|
| tt | 14 / 14 / 14 | 3.52 / 3.83% | +0.003 / -0.013 / -0.004 |
| ss_cold | 26 / 26 / 27 | 3.24 / 4.23% | +0.077 / +0.048 / +0.029 |
| ff_hot | 3 / 3 / 2 | 4.45 / 5.22% | -0.056 / -0.052 / -0.030 |
| fs_cold | 18 / 18 / 19 | 3.16 / 4.02% | +0.045 / +0.021 / +0.012 |
| sf_hot | 8 / 8 / 8 | 3.94 / 4.20% | -0.021 / -0.023 / -0.011 |

Every row held, and the slopes left kept the sign of attempt 1's, so the term could be a little stronger than 26.5 uV/K a code.

### Built

The reference has a third amplifier, the code term, and the string a code network around it (cells/gamma_reference.spice, cells/gamma_string.spice).

- The code term holds N on VP. VP = 0.1427 REFIN + 0.49 GLOW, and N sits among VC (3 Mohm), VSS (1.217 Mohm) and 31 - code units of 15.3 Mohm to GLOW, which the trim's bits switch (a leg is on while its bit is low). At 25 C GLOW and VP are both 0.500 V, so the legs carry nothing and VC is 1.733 V at every code. Over temperature VC moves 0.1 of GLOW's slope for each code away from 14, and not at all at 14, where VP's GLOW weight cancels the 17 legs then on.
- PIVOT takes 0.084 of VC through 511 kohm, with 10 pF in the middle of that leg, which is about -29 uV/K a code on T5.
- The bottom amplifier's reference is VBEP = 0.634 VBE + 0.366 PIVOT instead of VBE, and the low end network's gain is 2.771, so GLOW = 2.771 VBEP - 1.365 REFIN moves 1.01 times with PIVOT and 1.76 times with VBE, which keeps the span's slope at tt at -3.45 mV/K on GLOW. Every tap therefore moves by the same amount as T5, which is the ideal source's shift, and the span's slope at tt is as before.
- All of it adds 8.1 uW (gamma_power 76.7 uW at tt in `signoff sim signoff/numpixcolumn.toml gamma_taps --corner tt`, against 68.6 uW in the sign-off run at a14453b) and, by hand from the networks' levels, about 0.5 uA on REFIN.

The term is not quite linear in the code: a scratch operating-point run at tt gave -25.6 uV/K a code from 14 down to 0 and -34.2 uV/K a code from 14 up to 31, because VC's move reaches VP again through GLOW.

Runs: `signoff sim signoff/numpixcolumn.toml span --corner C -j 1` at the five corners, on the design as committed but for two things: the code term's Miller capacitor (0.5 pF then, 4 pF now), which moves no DC level, and the code network's strips, then res_xhigh_po and now res_high_po of the same resistance (design note on the gamma reference's code term). The same bench at ss_cold on the design as committed read the same codes, 3.69 / 3.60% and 0.0325 %/K.

| corner | trim code needed at 0 / 25 / 70 C | code_law at 0 / 70 C | codes 1 / 5 / 16 (%/K) |
|---|---|---|---|
| tt | 14 / 14 / 14 | 3.48 / 3.82% | -0.004 / -0.018 / -0.008 |
| ss_cold | 26 / 27 / 27 | 3.69 / 3.60% | +0.032 / +0.012 / +0.010 |
| ff_hot | 3 / 3 / 3 | 4.26 / 5.15% | -0.066 / -0.059 / -0.034 |
| fs_cold | 18 / 18 / 19 | 3.23 / 3.97% | +0.032 / +0.011 / +0.006 |
| sf_hot | 9 / 9 / 8 | 4.39 / 4.86% | -0.027 / -0.028 / -0.014 |

trim_spread holds at every corner (at most one code), code_law_hot reads at most 5.15% (ff_hot), and code_tempco, the stretch row, reads at most 0.066 %/K. The failures met while building the term, and their fixes, are in the design note on the gamma reference's code term.
