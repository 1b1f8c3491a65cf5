# Gamma taps kicked at the line start

## Failure
The first cut of gamma_reference, with a 3 pF Miller capacitor and 50 kohm in series (crossing at 0.36 MHz, 76 deg), read 2.42 mV against 1 mV in gamma_settle at tt (`signoff sim signoff/numpixcolumn.toml gamma_settle --corner tt`, schematic). DATA followed its buffer's input to 0.05 mV, so the error was the tap's.

## Cause
When the eight decoders move from code 0 to code 16, the eight buffer inputs draw about 2.6 pC from T16 in 0.2 us, at up to 158 uA. The decoder tree is only 11 to 16.5 kohm at every tap and corner, so the tap's own 9.4 kohm sets the kick, and T16 falls from 2.2 to 0.95 V. The string below T16 carries the kick to FB, which fell 0.43 V, far outside the input pair's linear range. The pair's 1 uA tail then charged the Miller capacitor in one direction for the length of the kick. Most of the charge returns to the tap within 0.5 us, as the buffers' input pairs come back into balance (0.6 pC net), but by then GTOP had overshot to 2.40 V. It came back with the loop's 0.45 us time constant, and was still 2.4 mV high 2 us after the line start.

## Fix
The loop was made fast enough to take the kick back well inside the line, rather than slow enough to ignore it. The Miller capacitor is 1 pF, which puts the crossing near 1 MHz. With 50 kohm in series the margin fell to 42 deg. The phase went both to the second stage and to the feedback, because eight buffer inputs on the tap beside FB lag it by 24 deg at 1 MHz. A 150 kohm nulling resistor gave 62.7 deg at tt and 60.5 deg at sf_hot. A 2 pF MIM capacitor from GTOP to FB in the string, across the upper part of the divider, gives the rest. In a reduced deck without the pixel array, 5 pF there gave more margin but a slower settle (0.57 mV at tt), so 2 pF was kept.

The margin is now 65.8 to 81.5 deg at 0.91 to 0.99 MHz over the five corners, lowest at sf_hot, and gamma_settle reads 0.032 to 0.087 mV, highest at fs_cold (`signoff sim signoff/numpixcolumn.toml BENCH --corner CORNER`, schematic).
