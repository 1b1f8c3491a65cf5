.subckt gamma_string GTOP PIVOT SUM VP N VC REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VDDL VSS

* STRIPS
* Every strip is 1.41 um wide, as in vref_divider, so a corner's width bias moves the
* whole string alike. A unit strip drops one code step, 43.9 mV. Unlike
* vref_divider's short strips, one 20 um strip makes a unit, because its contact head adds
* only 0.2% of spread against the body's 0.7%. Black to code 1 is not a whole number of
* steps, so one part strip of fitted length makes up the rest, fitted with the contact head's
* voltage coefficient. Refit it if the unit changes.
* Unit strips of 20 um and 4.86 kohm, 9.04 uA down the string from GTOP to GLOW at T0

* BLACK TO CODE 1, 23 UNITS AND A PART
XRL1 T0 L1 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL8 L7 L8 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL9 L8 L9 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL10 L9 L10 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL11 L10 L11 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL12 L11 L12 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL13 L12 L13 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL14 L13 L14 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL15 L14 L15 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL16 L15 L16 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL17 L16 L17 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL18 L17 L18 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL19 L18 L19 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL20 L19 L20 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL21 L20 L21 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL22 L21 L22 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRL23 L22 L23 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRLP L23 T1 VSS sky130_fd_pr__res_high_po_1p41 l=21.645

* CODES 1 TO 6
* T5, mid-gray, is the pivot that the top amplifier holds flat over temperature, while GLOW
* moves the rest of the string about it.
XRC1 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC2 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC3 T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC4 T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC5 T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC6 T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l=20

* CODES 7 TO 16
XRC7 T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC8 T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC9 T9 T10 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC10 T10 T11 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC11 T11 T12 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC12 T12 T13 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC13 T13 T14 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC14 T14 T15 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRC15 T15 T16 VSS sky130_fd_pr__res_high_po_1p41 l=20

* FEEDBACK LEAD
* CLEAD carries GTOP onto T5 above the loop's crossing, so that the buffers' inputs on the
* taps beside T5 do not lag the feedback.
XCLEAD T5 GTOP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7  $ 3 pF

* TOP, 2 UNITS
* GTOP sits two steps above code 16 (2.303 V at 25 C), so that the eight buffer
* inputs on code 16 hang behind 9.7 kohm of string and not on the amplifier's output.
XRT1 T16 H1 VSS sky130_fd_pr__res_high_po_1p41 l=20
XRT2 H1 GTOP VSS sky130_fd_pr__res_high_po_1p41 l=20

* PIVOT DIVIDER
* PIVOT = 0.9692 REFIN puts mid-gray's tap on the table at the column's REFIN of 1.7876 V,
* which every load on the host's 1 kohm pulls down. Refit XRP1 if REFIN's loads change.
* XRP1 is shorter than the ratio alone asks by the 0.106 uA that the reference's VBEP divider
* takes from PIVOT. 47 kohm seen from PIVOT keeps the top pair's gate kick short.
XRP1 REFIN PIVOT VSS sky130_fd_pr__res_high_po_0p35 l=47.45
XRP2 PIVOT VSS VSS sky130_fd_pr__res_high_po_0p35 l=1700

* LOW END NETWORK
* The bottom amplifier holds SUM on VBEP = 0.634 VBE + 0.366 PIVOT, so GLOW = VBEP (1 + RA/RB +
* RA/RG) - REFIN RA/RB = 2.771 VBEP - 1.365 REFIN: PIVOT with a weight of 1.01, and 1.757 VBE,
* 0.500 V and -3.45 mV/K at tt. The VBE weight sets the span's slope, +0.28 %/K about T5,
* which holds codes 1 and 16 flat against the driver's falling scale at tt. RA/RB then sets
* the level. All three are 0.35 um wide, so that ratios track.
XRA T0 SUM VSS sky130_fd_pr__res_high_po_0p35 l=889.5  $ 886 kohm
XRB REFIN SUM VSS sky130_fd_pr__res_high_po_0p35 l=651.36  $ 649 kohm
XRG SUM VSS VSS sky130_fd_pr__res_high_po_0p35 l=2193.0  $ 2.18 Mohm
XCFF T0 SUM sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3  $ 0.55 pF, RA CFF = (RA|RB|RG)(CFF + 0.95 pF of the pair's gate), so no slow doublet

* CODE NETWORK
* The offset that the trim removes grows with absolute temperature, so a part that needs a code
* far from tt's needs it to move with temperature. The reference's code term holds N on VP, so
* VC = VP (1 + RN1/RN0) + (VP - GLOW) GON RN1, with VP a weighted sum of REFIN and T0 and GON
* the legs that the trim's bits leave on. At 25 C, where T0 is VP, the legs carry nothing and
* VC is 1.733 V at any code; PIVOT, and with it every tap, then moves -29 uV/K for each code
* above 14, and not at all at code 14.

* CODE NETWORK, REFERENCE DIVIDER
* VP = 0.1427 REFIN + 0.49 GLOW, 0.5 V at 25 C. Its T0 weight cancels, at code 14, the slope
* that the 17 legs then on give VC. No capacitor on VP: GLOW's kick at a line start then
* reaches VP and N alike, and VC hardly moves.
XRPR REFIN VP VSS sky130_fd_pr__res_high_po_0p35 l=7041.6  $ 7.01 Mohm
XRPG VP T0 VSS sky130_fd_pr__res_high_po_0p35 l=2052.3  $ 2.04 Mohm
XRP0 VP VSS VSS sky130_fd_pr__res_high_po_0p35 l=2734.4  $ 2.72 Mohm

* CODE NETWORK, FEEDBACK AND LEGS
* N is held on VP. RN1/RN0 = 2.466 puts VC on PIVOT at 25 C, so RCP carries nothing then.
* A leg is on while its bit is low: 31 - code units of 15.3 Mohm to GLOW, 0.196 of RN1's
* conductance a unit, so that VC moves 0.1 of GLOW's slope for each code.
XRN1 VC N VSS sky130_fd_pr__res_high_po_0p35 l=3016.1  $ 3 Mohm
XRN0 N VSS VSS sky130_fd_pr__res_high_po_0p35 l=1222.0  $ 1.217 Mohm
XRLEG0 N LEG0 VSS sky130_fd_pr__res_high_po_0p35 l=15374.3  $ 15.3 Mohm, one unit
XRLEG1 N LEG1 VSS sky130_fd_pr__res_high_po_0p35 l=7686.6  $ two units
XRLEG2 N LEG2 VSS sky130_fd_pr__res_high_po_0p35 l=3843.4  $ four units
XRLEG3 N LEG3 VSS sky130_fd_pr__res_high_po_0p35 l=1921.1  $ eight units
XRLEG4 N LEG4 VSS sky130_fd_pr__res_high_po_0p35 l=960.3  $ sixteen units
XSW0 LEG0 TRIMB0 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  $ under 10 kohm on, against 0.96 Mohm in the largest leg
XSW1 LEG1 TRIMB1 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XSW2 LEG2 TRIMB2 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XSW3 LEG3 TRIMB3 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XSW4 LEG4 TRIMB4 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XIP0 TRIMB0 TRIM0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 TRIMB1 TRIM1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 TRIMB2 TRIM2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP3 TRIMB3 TRIM3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP4 TRIMB4 TRIM4 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* CODE NETWORK, TO PIVOT
* PIVOT moves 0.084 of VC: with VC's 0.1 of GLOW's -3.45 mV/K a code, 29 uV/K a code. The
* same strips as the pivot divider's, so that the weight holds over temperature. XCPF holds
* the leg's middle for 1.5 us, so that what VC still moves at a line start hardly reaches
* PIVOT.
XRCP1 VC PF VSS sky130_fd_pr__res_high_po_0p35 l=255.8  $ 256 kohm
XRCP2 PF PIVOT VSS sky130_fd_pr__res_high_po_0p35 l=255.8  $ 256 kohm
XCPF PF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5  $ 10 pF

CN N VSS 5f  $ estimated wire load
CVP VP VSS 5f  $ estimated wire load

* TAP LINES
* Estimated wire load of each tap's line across the eight columns' decoders.
CT0 T0 VSS 30f
CT1 T1 VSS 30f
CT2 T2 VSS 30f
CT3 T3 VSS 30f
CT4 T4 VSS 30f
CT5 T5 VSS 30f
CT6 T6 VSS 30f
CT7 T7 VSS 30f
CT8 T8 VSS 30f
CT9 T9 VSS 30f
CT10 T10 VSS 30f
CT11 T11 VSS 30f
CT12 T12 VSS 30f
CT13 T13 VSS 30f
CT14 T14 VSS 30f
CT15 T15 VSS 30f
CT16 T16 VSS 30f
CSUM SUM VSS 5f  $ estimated wire load
CPIVOT PIVOT VSS 5f  $ estimated wire load

.ends gamma_string
