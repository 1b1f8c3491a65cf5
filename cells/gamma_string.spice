.subckt gamma_string GTOP PIVOT SUM REFIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VSS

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
XRP1 REFIN PIVOT VSS sky130_fd_pr__res_high_po_0p35 l=53.0
XRP2 PIVOT VSS VSS sky130_fd_pr__res_high_po_0p35 l=1700

* LOW END NETWORK
* The bottom amplifier holds SUM on VBE, so GLOW = VBE (1 + RA/RB + RA/RG) - REFIN RA/RB,
* 1.734 VBE - 0.369 REFIN, 0.500 V and -3.45 mV/K at tt. The VBE weight sets the span's
* slope, +0.28 %/K about T5, which holds codes 1 and 16 flat against the driver's falling
* scale at tt. RA/RB then sets the level. All three are 0.35 um wide, so that ratios track.
XRA T0 SUM VSS sky130_fd_pr__res_high_po_0p35 l=444
XRB REFIN SUM VSS sky130_fd_pr__res_high_po_0p35 l=1202.6
XRG SUM VSS VSS sky130_fd_pr__res_high_po_0p35 l=1217.1
XCFF T0 SUM sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4  $ 1.3 pF, RA CFF = (RA|RB|RG)(CFF + 0.95 pF of the pair's gate), so no slow doublet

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
