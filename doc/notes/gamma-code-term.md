# Gamma reference's code term

The code term moves PIVOT, and with it every tap, by about -29 uV/K for each trim code above 14 (design note on the gamma span over temperature, attempt 3). Four failures met while building it, each found by a run.

## GLOW following T5 took the line start's kick into VBE

### Failure
The first cut fed the bottom amplifier's reference VBEP from a divider between VBE and T5, with capacitors in the resistors' ratio, so that GLOW followed T5 one for one. gamma_settle at fs_cold refused its own run: 2 us after the white line's start DATA was 3.6 mV from its tap, and the tap still moved 26 uV in the last microsecond of the line. gamma_stability at sf_hot read 56.3 deg against 60.

    signoff sim signoff/numpixcolumn.toml gamma_settle --corner fs_cold -j 1
    signoff sim signoff/numpixcolumn.toml gamma_loop --corner sf_hot -j 1

### Cause
With waveforms saved at every node of the reference, T5 swung from 1.644 to 1.802 V in the first 0.3 us of the white line, and the capacitive divider carried 0.366 of that onto VBEP and, through the 3.8 pF to VBE, 12 mV onto the PNP's node. The bottom loop then moved GLOW with it, and GLOW was still 3.6 mV off at 3 us. The same path closed a second loop around the top amplifier, from T5 through the bottom amplifier and back up the string, which cost the top loop about 6 degrees. PIVOT, at 242 kohm in that cut, also swung by 20 mV with the top pair's gate charge.

### Fix
VBEP divides VBE and PIVOT, not T5 (cells/gamma_reference.spice). PIVOT is T5's level at DC and lies outside the top loop, so the common shift holds and the line start's kick stays out of VBE. The pivot divider went back to res_high_po at 47 kohm, and the code term reaches it through 511 kohm. gamma_stability at sf_hot then read 66.7 deg with the top compensation as before, and gamma_settle at fs_cold 0.52 mV.

## The xhigh_po strips found kilovolt operating points

### Failure
The code network and VBEP's divider were first drawn in res_xhigh_po_0p35, 7.4 kohm a micron. gamma_loop at tt reported that the decoders did not pass tap 0 in its first case, with N at 2648 V and PIVOT at 1676 V after an operating point that ngspice called converged, and gamma_taps once printed 'Error: 1.9e224 out of range for ^' from the body of the largest leg. With the search started from the design levels (.nodeset in both cells) those benches found the intended point, but vint_level's 30 samples at ss_cold and 70 C read vint_offset 80.2 mV against 1.5 mV: sample 5 held VINT at 581 mV, with REFIN at -1.34 V and VP at -5.3 kV. Run by hand, without signoff's ngspice settings (ngbehavior=hsa among them), the same deck found 143 mV. With gmin at 1e-15 S, as the column benches have it, ss_cold held, and ff_hot and fs_cold read 57.7 and 71.7 mV instead.

    signoff sim signoff/numpixcolumn.toml vint_level --corner ss_cold -j 1

### Cause
The kit's res_xhigh_po model makes a strip's resistance grow with the square of its voltage, so far from the intended point a strip carries less current the more voltage it holds, and the circuit has other solutions at kilovolts. Which one a search finds depends on its path.

### Fix
Every strip of the code network and of VBEP's divider is res_high_po_0p35, whose model has no voltage term, 7.4 times as long for the same resistance: 55.9 mm of 0.35 um strip in all (cells/gamma_string.spice, cells/gamma_reference.spice). The .nodeset lines went with them. vint_offset then read 0.99 to 1.01 mV at the five corners, and every bench in the design note on the gamma span over temperature found the intended point.

## A capacitor on VP left VC a slow tail

### Failure
With 1 pF on VP, gamma_settle at tt and fs_cold refused their runs again: T0 still moved 29 to 35 uV in the last microsecond of the black line, against 20 uV.

### Cause
GLOW's kick at the line start reached N at once through the legs, and VP 1 us late through its capacitor, so the code term moved VC by a few millivolts and brought it back at its own slow crossing. PIVOT took 0.084 of that.

### Fix
No capacitor on VP, so that the kick reaches both inputs alike, a 10 pF capacitor in the middle of the leg from VC to PIVOT, and a slow code term: its Miller capacitor is 4 pF (cells/gamma_string.spice, cells/gamma_reference.spice). With 0.5 pF instead, T0 still moved 26 uV (tt) and 36 uV (fs_cold) in the last microsecond, and VC, with waveforms saved at ss_cold, rose 5.3 mV at the black line's start and took several microseconds to come back. With 4 pF, on copies of those runs, T0 moved 0.7, 6.0 and 7.4 uV in the last microsecond at tt, ss_cold and fs_cold, and 2 us after each line start DATA was within 0.34, 0.47 and 0.52 mV of its tap.

## The code term's loop read at N was not its loop

### Failure
Broken at N, the code term's loop read 16.8 dB of gain, flat from 0.1 Hz to 10 kHz, while a 1 mV step at N moved the amplifier's input by 1.7 uV, a loop gain near 600.

### Cause
VC has two feedback paths: through N, and through PIVOT, T5, GLOW and VP back to the other input. A break at N leaves the second path closed, so the reading mixes the amplifier with a positive loop of its own.

### Fix
benches/gamma_loop.spice breaks the code term at VC, which carries both paths, with the string's side on the probe's + terminal. There, with the Miller capacitor at 4 pF, it crosses at 7.8 to 22.8 kHz with 78.1 to 86.7 degrees over the five corners and trim codes 31 and 0 (`signoff sim signoff/numpixcolumn.toml gamma_loop --corner C -j 1`), where the top and bottom loops read 66.7 to 90.2 and 90.2 to 95.0 degrees.

## The code term's offset spreads the taps

Not a failure of a row, but the references' share of the coded path's mismatch grew with the code term (signoff/pending, gamma_end_offset). In the sign-off run at bf83a7d (mismatch_coded bench, 30 samples at each corner, tap levels and code 1 and 16 levels that each sample prints), taps 1, 5 and 16 spread by 2.15 to 2.16, 1.77 to 1.79 and 2.43 to 2.46 mV sigma, where the design before the code term read 0.86 to 0.94, 0.85 to 0.89 and 2.11 to 2.15 mV. With the code network still in res_xhigh_po, `signoff sim signoff/numpixcolumn.toml mismatch_coded --corner tt` had read 2.6, 1.97 and 2.83 mV. midgray_sigma_coded reads 0.0104 to 0.0120 against 0.04.

A scratch operating-point run of the gamma blocks alone with the kit's mismatch (tt_mm, 30 draws, not committed), on the res_xhigh_po network, split it. Its seed was set in the control block, after the draws, so the draws were not fixed and the two sets below differ. VC spreads by 22 mV, because the code term's 80 um2 pair and 8 um2 mirror reach VC through a noise gain of 3.5 to 9.5, and PIVOT takes 0.084 of that, 1.84 mV of tap 5's 2.02 mV. GLOW spreads by 6.9 mV, as the bottom pair's offset now reaches it 2.77 times. With the code term's pair at 640 um2 and its mirror at 32 um2 a side, 30 other draws gave 1.32, 1.24 and 2.54 mV at taps 1, 5 and 16 and 12.7 mV on VC. That was not built; code 16's tap needs GLOW's own spread lowered as well. The shift that the code term's offset gives is the same at every tap and in every column, and the trim takes it out with the VREF follower's own.

In these scratch runs a few draws found operating points at kilovolts or below ground, as in the failure above, with ngspice's default gmin and once also with gmin at 1e-15 S and a transient operating point first, as the column benches run. The figures above come from a second pass of 30 draws each, in which every draw found the intended point. The mismatch_coded bench's own run found the intended point in all 30 samples.
