# VINT generator offset

## Failure
With the flipped-follower output in place, vint_offset read 1.64 to 1.65 mV at the five corners against 1.5 mV (`signoff sim signoff/numpixcolumn.toml vint_level --corner CORNER -j 2`, 30 samples at 70 C, schematic). The first cut had read 1.486 to 1.498 mV.

## Cause
A sensitivity run at tt and 70 C (a 1 mV source in series with each gate, one at a time) puts the MOS share at 0.99 mV once the host diode is enlarged:

| device | dVINT/dVth | threshold sigma, mV | at VINT, mV |
|---|---|---|---|
| input pair XINN, XINP | 1.84 each | 0.30 | 0.55 each |
| host diode XD (w=4 l=16) | 0.33 | 1.02 | 0.34 |
| mirror stacks, both sides | 0.09 to 0.26 | 0.92 | 0.42 together |
| PNP feed XFA2 | 0.12 | 1.34 | 0.17 |
| IVINT copies | 0.11 each | 1.02 | 0.16 together |

By hand the divider adds about 0.6 mV (RA and R2 at 0.45 and 0.43 mV). The PNP's saturation-current mismatch adds about 0.1 mV. Together these give about 1.2 mV, below the 30-sample figures. Moving from the first cut to the new output changes the list of devices, so each sample draws differently, and a 30-sample sigma is itself uncertain by about 13%.

## Fix, and what remains
- The host diode XD and every copy of it in bias were enlarged from w=2 l=8 to w=4 l=16 (same W/L, the IBUF, IDAC and IVINT ratios kept). vint_offset now reads 1.476 to 1.497 mV at the five corners. The buffer and VREF rows still hold at tt: buffer_stability 80.2 deg, follower_stability 75.7 deg, buffer_settle 0.716 us, vref_step 7.901 mV, vref_window 252.8 mV.
- The divider at 0.69 um wide and twice as long (same resistances, four times the area) read 1.42 mV at tt. It was not kept, because the gain is within the sample's own spread and the divider grows to about 10000 um2.
- An input pair of w=160 l=20 read 1.22 mV at tt, but the phase margin fell to 56.4 deg at sf_hot (0.114 MHz) and vint_settle rose to 0.28 mV there with the zero resistor at 150 kohm. It was not kept. The larger gate and well on FB and TAIL are the next thing to compensate for.
