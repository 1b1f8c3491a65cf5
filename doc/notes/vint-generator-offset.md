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
- An input pair of w=160 l=20 alone read 1.22 mV at tt, but the phase margin fell to 56.4 deg at sf_hot (0.114 MHz) and vint_settle rose to 0.28 mV there with the zero resistor at 150 kohm.
- The w=160 l=20 pair was kept once its gate was compensated for. Each gate is about 4 pF (table), and through TAIL it carried the precharge's and the write's kicks from FB into VBE, where the PNP alone holds the node. A 5 pF capacitor on VBE (XCVBE) stops that, CFB grew to 4 pF for the doubled gate on FB, and the dominant-pole capacitor grew to 2 pF, which moves the outer loop's crossing down to 0.11 to 0.13 MHz, further below the mirror's pole. The phase-margin note has the loop's figures.

| corner | vint_offset, mV | vint_headroom, mV | vint_stability, deg | vint_settle, mV |
|---|---|---|---|---|
| tt | 1.022 | 132.5 | 68.2 | 0.098 |
| ss_cold | 1.015 | 140.8 | 71.2 | 0.085 |
| ff_hot | 1.028 | 122.9 | 65.1 | 0.098 |
| fs_cold | 1.014 | 141.5 | 71.7 | 0.087 |
| sf_hot | 1.046 | 120.2 | 64.9 | 0.101 |

These come from `signoff sim signoff/numpixcolumn.toml vint_level --corner CORNER -j 2 --at temp=70` (30 samples), `... vint_loop --corner CORNER` and `... vint_settle --corner CORNER`, with the generator and bias on their schematics. The pair on its own had read 1.22 mV at tt. Part of the further drop is XCVBE changing every sample's draw, so we take the offset sigma to be nearer 1.2 mV than 1.0 mV.

VINT at tt on the schematic reads 392.1, 301.0 and 132.5 mV at 0, 25 and 70 C (`signoff sim signoff/numpixcolumn.toml vint_level --corner tt --samples 0 --at temp=T`), a slope of -3.71 mV/K. The generator takes 14.7 uW at tt and 25 C, and static_power reads 0.240 mW at tt (`... power --corner tt`).
