# Black at 70 C with the trim taken at 0 C

## Failure
The black_trim bench trims at the corner's own VPIX at 0 C and again at 70 C, then writes black into row 0 at 70 C at the row's VPIX and reads the OLED current after 600 us. The row black_trim_range holds the worse of the two at 50 pA. At ss_cold and fs_cold it fails at VPIX 5.5 V:

    signoff sim signoff/numpixcolumn.toml black_trim --corner CORNER -j 1 --at temp=70 --at vdd=4.5
    signoff sim signoff/numpixcolumn.toml black_trim --corner CORNER -j 1 --at temp=70 --at vdd=5.5

| corner | trim VPIX | code at 0 C (needed) | code at 70 C (needed) | black, VPIX 4.5 V, 0 C / 70 C trim | black, VPIX 5.5 V, 0 C / 70 C trim |
|---|---|---|---|---|---|
| tt | 5.0 V | 0 (-3) | 31 (33) | 38.57 / 7.91 pA | 44.33 / 8.96 pA |
| ss_cold | 4.5 V | 9 (9) | 31 (44) | 45.46 / 14.32 pA | 57.49 / 18.37 pA |
| ff_hot | 5.5 V | 0 (-10) | 22 (22) | 23.37 / 8.20 pA | 25.24 / 8.71 pA |
| fs_cold | 4.5 V | 1 (1) | 31 (37) | 45.42 / 9.49 pA | 55.52 / 11.69 pA |
| sf_hot | 5.5 V | 0 (-6) | 30 (30) | 29.76 / 8.99 pA | 32.53 / 9.41 pA |

All figures are on the extracted array with VINT from the host (0.2 V through 100 ohm). The 70 C trim never sets the worst case. The anode had settled in every run (drift_pa 0.03 pA or less over the last 20 us). Each run took 34 to 52 s on one core, two trims of one to three reads each and one 600 us black run for each distinct code.

## Cause
- The trim drifts with temperature (design note on the offset against temperature). A part trimmed at 0 C runs at 70 C some 35 codes below the code that 70 C needs (ss_cold 9 against 44), which leaves VREF about 0.27 V low and G higher at black.
- VPIX adds to it. At ss_cold with code 9, V(G,S) at the end of the write is 0.542 V at 5.5 V against 0.514 V at 4.5 V, because MRG precharges G to a higher level and the 4 us settle ends further from threshold. The driver is in subthreshold at black, so the 20 mV that is left at the end of emission is the 26% between 45.5 and 57.5 pA.

We took the black run of ss_cold (code 9, 70 C, VPIX 5.5 V) from the bench's run folder, saved row 0's G (xarray.xrow0_g), C and anode, and read them at each edge of the line end (plain ngspice on the run's deck, extracted array):

| interval | V(G,S) | change | anode |
|---|---|---|---|
| end of write (7.99 us) | 0.5421 V | | 0.2000 V |
| WR fall (8.09 us) | 0.5351 V | -7.0 mV | 0.2000 V |
| SEL fall (8.29 us) | 0.5254 V | -9.7 mV | 0.1554 V |
| EM rise, to 8.6 us | 0.5288 V | +3.4 mV | 0.2870 V |
| emission, to 10 us | 0.5524 V | +23.7 mV | 0.2725 V |
| emission, to 600 us | 0.6205 V | +68.1 mV | 0.1421 V |

The edges take V(G,S) down by 13 mV in all. The rise of about 92 mV comes during emission, as the anode falls from 0.287 V toward the OLED's voltage at black, which at tens of pA takes hundreds of microseconds. G follows the anode by only 0.37 of its fall (-53 mV against -145 mV). We take this to be the bootstrap at black. With the driver in subthreshold, its channel adds little to CST between G and S, while G keeps its coupling through CCP and its gate-to-bulk capacitance. At VPIX 4.5 V the same split holds (0.514 V at the end of write, 0.600 V at 600 us).

## Fix
The VINT generator, whose level falls 3.71 mV/K, takes most of the trim's drift away. With it, and the data table laid out again for its level, the trim at ss_cold picks code 16 at 0 C and needs 35 at 70 C, where it is held at 31, and black reads at most 32.60 pA (`signoff run signoff/numpixcolumn.toml`, row black_trim_range, extracted array):

| corner | VPIX 4.5 V | VPIX 5.5 V |
|---|---|---|
| tt | 21.51 pA | 25.29 pA |
| ss_cold | 24.97 pA | 32.60 pA |
| ff_hot | 15.25 pA | 16.54 pA |
| fs_cold | 23.77 pA | 29.83 pA |
| sf_hot | 18.46 pA | 20.40 pA |

The 0 C trim still sets the worst case, and VPIX 5.5 V still adds about 30% to it. No circuit change beyond the generator was needed, so the 90 mV that emission adds to V(G,S) at black was left as it is.
