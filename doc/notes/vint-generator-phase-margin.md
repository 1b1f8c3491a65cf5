# VINT generator phase margin

## Failure
The first cut of vint_amplifier, with a 0.5 pF Miller capacitor and 100 kohm in series, read 40 deg at 0.41 MHz at tt (`signoff sim signoff/numpixcolumn.toml vint_loop --corner tt`, schematic). The loop gain fell at about 26 dB a decade from 100 kHz.

## Cause
The NMOS mirror is four w=4 l=20 devices in series a side, sized for offset, and its 1.3 pF of gate at 0.25 uA puts a pole near 180 kHz. The input pair's gate on FB adds a second pole behind the megohm divider, which CFB only partly cancels. A shorter mirror moved the pole up but lost margin (26 deg), so the mirror was not the only lag.

## Fix
A larger nulling resistor puts a left-half-plane zero under the unity-gain frequency. A 600 kohm resistor gave 73 deg at tt but -48 deg at ss_cold, because gm1 RZ neared one, so the loop gain stayed near 0 dB up to 3.8 MHz and crossed there. 1 pF with 200 kohm gave 57 deg at ff_hot and sf_hot. With 1 pF and 300 kohm, the margin is 63.0 to 78.0 deg at the five corners, at 0.22 to 0.29 MHz.

The unity-gain frequency was then too low for the write window, and the output stage was replaced by a flipped voltage follower (design note on the VINT generator in the write window). With the new output the dominant pole is a 1.5 pF capacitor on FIRST in series with 100 kohm, and the margin is 66.5 to 73.4 deg at 0.133 to 0.149 MHz at the five corners (`signoff sim signoff/numpixcolumn.toml vint_loop --corner CORNER`, schematic).

The input pair was later doubled to w=160 l=20 for offset. With nothing else changed the margin fell to 56 to 57 deg at ff_hot and sf_hot, and a larger CFB alone only raised the crossing (4 pF gave 57.4 deg at 0.142 MHz at sf_hot, 6 pF gave 54.5 deg at 0.159 MHz). The dominant-pole capacitor at 2 pF, CFB at 4 pF and a 5 pF capacitor on VBE give 64.9 to 71.7 deg at 0.114 to 0.128 MHz at the five corners (`signoff sim signoff/numpixcolumn.toml vint_loop --corner CORNER`, schematic). The fault that leaves out the dominant-pole capacitor reads -73.0 deg at 4.99 MHz at tt.
