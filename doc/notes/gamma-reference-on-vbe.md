# Gamma reference on the generator's VBE

## Failure
The gamma string's bottom amplifier takes the VINT generator's VBE at the gate of its PMOS input pair, so that the generator's PNP carries no current of ours. With that gate on VBE directly, vint_settle at ff_hot read 1.18, 0.91 and 1.40 mV at codes 0, 5 and 16 against 0.2 mV. With the same gate moved to a bench source and VBE left alone, the same bench read 0.015, 0.109 and 0.132 mV.

    signoff sim signoff/numpixcolumn.toml vint_settle --corner ff_hot -j 1

## Cause
The pair is 640 um2 a side, so its gate holds about 1 pF of channel charge that moves with its tail. The tail follows SUM, and SUM follows GLOW through the 2.4 pF feed-forward capacitor of the string's low end network. Every kick on the string during the line therefore pushed charge into VBE, which has only the PNP's 50 kohm and 5 pF to answer, and VINT follows VBE with a gain of 1.886.

## Fix
The gate now reaches VBE through 1 Mohm of res_high_po_0p35 with 2 pF of MIM to VSS (cells/gamma_reference.spice). No DC current flows, so VBE and the span's slope are unchanged, and the gate's charge moves the 2 pF rather than VBE. vint_settle at ff_hot reads 0.033, 0.112 and 0.134 mV again.

R34 warned of a resistive sum that would load VBE. The gate charge is the same hazard at a higher frequency, and the vint_settle bench, which runs with the reference attached, caught it.
