# Gamma reference's bottom loop ringing

## Failure
With the span that follows temperature, gamma_settle at fs_cold refused its own run: T16 still moved 2 mV in the last microsecond of the white line. The waveforms showed GLOW at T0 in a relaxation oscillation near 2 MHz, between 0.34 and 0.78 V, for the whole line. gamma_loop at fs_cold read the bottom loop's margin as 9 deg at 7.4 MHz with the eight decoders on T0, against 107 deg at tt.

    signoff sim signoff/numpixcolumn.toml gamma_settle --corner fs_cold -j 1
    signoff sim signoff/numpixcolumn.toml gamma_loop --corner fs_cold -j 1

## Cause
The bottom amplifier's Miller capacitor had 150 kohm in series, copied from the top amplifier. Above the zero, near 1 MHz, the first stage sees that resistor as its load, so its gain stays at gm RZ, about 1.5, and with the feedback factor of 0.58 the loop gain flattens near one. The eight decoders and buffer inputs on T0 add a resonance that lifts it over one again at 7 MHz, where the phase has run out. The output stage sinks the string's current but has no pull-up of its own, so the oscillation grows into a sawtooth.

## Fix
30 kohm in series with the Miller capacitor (cells/gamma_reference.spice). The first stage's gain above the crossing is then about 0.3, and the bottom loop reads 80 deg at 0.81 MHz with the decoders on T0 at fs_cold.
