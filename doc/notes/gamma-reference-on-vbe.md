# Gamma reference on VBE

## Failure
The first cut of the gamma string's bottom amplifier took the VINT generator's VBE at the gate of its PMOS input pair, so that the generator's PNP carried no current of ours. With that gate on VBE, vint_settle at ff_hot read 1.18, 0.91 and 1.40 mV at codes 0, 5 and 16 against 0.2 mV. With the same gate moved to a bench source and VBE left alone, the same bench read 0.015, 0.109 and 0.132 mV.

    signoff sim signoff/numpixcolumn.toml vint_settle --corner ff_hot -j 1

We then put 1 Mohm and 2 pF between VBE and the gate. vint_settle at ff_hot read 0.033, 0.112 and 0.134 mV, but gamma_settle at fs_cold refused its own run: T16 still moved 0.52 mV in the last microsecond of the line, and DATA ended 3.4 mV from it.

## Cause
The pair is 640 um2 a side, so its gate holds about 1 pF of channel charge that moves with its tail. The tail follows SUM, and SUM follows GLOW through the 2.4 pF feed-forward capacitor of the string's low end network. Every kick on the string pushed charge into VBE, which has only the PNP's 50 kohm and 5 pF to answer, and VINT follows VBE with a gain of 1.886. The filter kept that charge off VBE, but it also turned the generator's own kick on VBE at the precharge into a 2 us tail on GLOW, which every tap follows.

## Fix
The reference has a PNP of its own (pnp_05v5_W3p40L3p40 at 0.5 uA from a half copy of its bias diode, with 5 pF on VBE), and the VINT generator's VBE is no longer shared (cells/gamma_reference.spice). The low end network was refitted to the new VBE (0.669 V at tt) so that GLOW is 0.500 V at 25 C. The PNP and its feed add 2.5 uW.

R34 warned of a resistive sum that would load the generator's VBE. A gate on it carries the same hazard at a higher frequency, and the vint_settle and gamma_settle benches, which run with both blocks in place, caught it.
