# Pixel model with the generator carrying the row

## Failure
When the VINT generator joined the column, model_agreement went from 0.20 to 0.31% to 0.35 to 1.67%, and the model read code 1 2.5 to 3.3% low at every corner (model records). The bench as it then stood read 1.03% at tt, 1.42% at ss_cold, 0.35% at ff_hot, 1.67% at fs_cold and 0.81% at sf_hot (`signoff sim signoff/numpixcolumn.toml model --corner CORNER`).

## Cause
The model's gate steps came from a run in which a bench source held row 0's anode at the generator's VINT until emission. That source took the charge of the precharge and the settle's current, so neither the generator nor MRS carried the row. In the column they do. The written row's anode starts from the operating point near 4 mV, and the reset pulls it up to VINT while PRE lifts G to VPIX. At tt VINT falls to 0.269 V and rings to 0.314 V within the reset, and early in the compensation the settle's current holds the source up to 6 mV above VINT across MRS (0.1 mV at its end). The compensation therefore starts from another point and ends elsewhere:

| tt, first line after the operating point | V(G,S) after compensation, V | anode 2 us after SEL rises, V | VINT then, V |
|---|---|---|---|
| column (column_midgray's deck) | 1.18124 | 0.31031 | 0.30463 |
| anode held at VINT (the bench as it stood) | 1.17786 | 0.30633 | 0.30633 |

The model took the lower V(G,S), 3.4 mV short of the column's. A copy of the new run with VINT held by a bench source at 0.30624 V, so that MRS carries the row but the generator does not, ends the compensation at 1.17989 V. About 2.0 mV therefore comes from MRS and the anode's own start, and 1.4 mV from the generator's swing. In the model at tt, 3.4 mV less V(G,S) takes 2.8% from code 1, 2.1% from code 5 and 1.1% from code 16, which is the code-1 miss of the Pixel model records.

## Fix
The gate-step run is now the column bench's own deck, the one that column_midgray and the codes run use, with row 0 written once for each data level (codes 1 and 16) from the same operating point. The OLED stays in place and the generator carries the row through MRS. In emission the bench moves the cathode by 0, -0.2, -0.1, +0.1 and +0.2 V in turn, the anode follows through the OLED, and the bootstrap's slope is fitted against the anode as measured. The anode spans 0.39 to 0.71 V at code 1 and 0.50 to 0.86 V at code 16 at tt.

VINT is read just before CMP falls and just before SEL falls. The model takes the second as the source level of its emission equations, and the residual is printed against the threshold at the first. At tt they read 0.30601 and 0.30656 V, and V(G,S) after compensation reads 1.18122 V, within 0.02 mV of the column's.

The bench also runs the codes bench (all sixteen rows, one code each) and prints each code's error beside the worst magnitude, which the stretch row model_code_agreement holds to 3%.

## Results
From `signoff sim signoff/numpixcolumn.toml model --corner CORNER`, on the extracted array with the blocks on their schematics. The figures before are the bench as it stood for model_agreement, and the model records for the worst code.

| corner | model_agreement before, % | after, % | worst code before, % | after, % |
|---|---|---|---|---|
| tt | 1.03 | 0.78 | 2.88 (code 1) | 0.57 (code 16) |
| ss_cold | 1.42 | 0.40 | 2.47 (code 1) | 0.73 (code 8) |
| ff_hot | 0.35 | 1.25 | 2.82 (code 1) | 1.25 (code 7) |
| fs_cold | 1.67 | 0.46 | 3.30 (code 1) | 0.59 (code 9) |
| sf_hot | 0.81 | 1.15 | 3.25 (code 1) | 1.09 (code 8) |

## What remains
At the hot corners the per-code error is now a hump that peaks in the middle codes (+1.25% at code 7 at ff_hot, +1.09% at code 8 at sf_hot) and falls to -0.3% at code 1 and +0.5% at code 16. This is why model_agreement rose at ff_hot and sf_hot, where the old run's low V(G,S) had partly offset it. The gate's step at EM rise is taken at codes 1 and 16 and interpolated linearly in the written overdrive. At tt and mid-gray the model's V(G,S) at the write lies within 0.2 mV of the column's and its V(G,S) in emission 1.1 mV above, so the error is in that step. At 70 C the hump is worth about 2 mV at G, a figure from the model's slope that was not run on its own. A third written level, or the drain's level at the write as a term of its own, would take it.

The transistor figures themselves differ by the row and its history. column_midgray writes row 0 in the first line, and the codes run writes code 5 in row 4 after four other lines. At tt the two read 23.665 and 23.81 nA, 0.6% apart, so neither figure can be read finer than that.
