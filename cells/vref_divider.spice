.subckt vref_divider REFIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL VDDL VSS

* STRING
* Every resistor is 1.41 um wide, so a corner's width bias moves the whole string alike.
* Each unit is four strips in parallel, because one strip's contact head alone gives
* steps of about 1.8% sigma. The offset resistor places the window and the unit sets the
* step. Refit the top to keep 10 uA.
* Strips of 3.17 kohm, four to a 792 ohm unit, an offset of 149.3 kohm and a top of 5.4 kohm
.param strip_length = 12.54
.param offset_length = 645.73
.param top_length = 22.07

XROFF VSS T0 VSS sky130_fd_pr__res_high_po_1p41 l={offset_length}
XRU0A T0 T1 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU0B T0 T1 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU0C T0 T1 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU0D T0 T1 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU1A T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU1B T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU1C T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU1D T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU2A T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU2B T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU2C T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU2D T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU3A T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU3B T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU3C T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU3D T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU4A T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU4B T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU4C T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU4D T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU5A T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU5B T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU5C T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU5D T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU6A T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU6B T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU6C T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU6D T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU7A T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU7B T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU7C T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU7D T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU8A T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU8B T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU8C T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU8D T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU9A T9 T10 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU9B T9 T10 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU9C T9 T10 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU9D T9 T10 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU10A T10 T11 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU10B T10 T11 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU10C T10 T11 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU10D T10 T11 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU11A T11 T12 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU11B T11 T12 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU11C T11 T12 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU11D T11 T12 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU12A T12 T13 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU12B T12 T13 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU12C T12 T13 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU12D T12 T13 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU13A T13 T14 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU13B T13 T14 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU13C T13 T14 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU13D T13 T14 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU14A T14 T15 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU14B T14 T15 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU14C T14 T15 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU14D T14 T15 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU15A T15 T16 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU15B T15 T16 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU15C T15 T16 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU15D T15 T16 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU16A T16 T17 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU16B T16 T17 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU16C T16 T17 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU16D T16 T17 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU17A T17 T18 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU17B T17 T18 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU17C T17 T18 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU17D T17 T18 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU18A T18 T19 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU18B T18 T19 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU18C T18 T19 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU18D T18 T19 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU19A T19 T20 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU19B T19 T20 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU19C T19 T20 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU19D T19 T20 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU20A T20 T21 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU20B T20 T21 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU20C T20 T21 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU20D T20 T21 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU21A T21 T22 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU21B T21 T22 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU21C T21 T22 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU21D T21 T22 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU22A T22 T23 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU22B T22 T23 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU22C T22 T23 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU22D T22 T23 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU23A T23 T24 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU23B T23 T24 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU23C T23 T24 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU23D T23 T24 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU24A T24 T25 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU24B T24 T25 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU24C T24 T25 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU24D T24 T25 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU25A T25 T26 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU25B T25 T26 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU25C T25 T26 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU25D T25 T26 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU26A T26 T27 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU26B T26 T27 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU26C T26 T27 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU26D T26 T27 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU27A T27 T28 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU27B T27 T28 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU27C T27 T28 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU27D T27 T28 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU28A T28 T29 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU28B T28 T29 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU28C T28 T29 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU28D T28 T29 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU29A T29 T30 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU29B T29 T30 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU29C T29 T30 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU29D T29 T30 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU30A T30 T31 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU30B T30 T31 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU30C T30 T31 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRU30D T30 T31 VSS sky130_fd_pr__res_high_po_1p41 l={strip_length}
XRTOP T31 REFIN VSS sky130_fd_pr__res_high_po_1p41 l={top_length}

* TRIM BUFFERS
XINV0A TRIM0 B0N VDDL VSS vref_inverter
XINV0B B0N B0 VDDL VSS vref_inverter
XINV1A TRIM1 B1N VDDL VSS vref_inverter
XINV1B B1N B1 VDDL VSS vref_inverter
XINV2A TRIM2 B2N VDDL VSS vref_inverter
XINV2B B2N B2 VDDL VSS vref_inverter
XINV3A TRIM3 B3N VDDL VSS vref_inverter
XINV3B B3N B3 VDDL VSS vref_inverter
XINV4A TRIM4 B4N VDDL VSS vref_inverter
XINV4B B4N B4 VDDL VSS vref_inverter

* LEVEL 0, TRIM0
XG0_0 T0 M0_0 B0N B0 VDDL VSS vref_tgate
XG0_1 T1 M0_0 B0 B0N VDDL VSS vref_tgate
XG0_2 T2 M0_1 B0N B0 VDDL VSS vref_tgate
XG0_3 T3 M0_1 B0 B0N VDDL VSS vref_tgate
XG0_4 T4 M0_2 B0N B0 VDDL VSS vref_tgate
XG0_5 T5 M0_2 B0 B0N VDDL VSS vref_tgate
XG0_6 T6 M0_3 B0N B0 VDDL VSS vref_tgate
XG0_7 T7 M0_3 B0 B0N VDDL VSS vref_tgate
XG0_8 T8 M0_4 B0N B0 VDDL VSS vref_tgate
XG0_9 T9 M0_4 B0 B0N VDDL VSS vref_tgate
XG0_10 T10 M0_5 B0N B0 VDDL VSS vref_tgate
XG0_11 T11 M0_5 B0 B0N VDDL VSS vref_tgate
XG0_12 T12 M0_6 B0N B0 VDDL VSS vref_tgate
XG0_13 T13 M0_6 B0 B0N VDDL VSS vref_tgate
XG0_14 T14 M0_7 B0N B0 VDDL VSS vref_tgate
XG0_15 T15 M0_7 B0 B0N VDDL VSS vref_tgate
XG0_16 T16 M0_8 B0N B0 VDDL VSS vref_tgate
XG0_17 T17 M0_8 B0 B0N VDDL VSS vref_tgate
XG0_18 T18 M0_9 B0N B0 VDDL VSS vref_tgate
XG0_19 T19 M0_9 B0 B0N VDDL VSS vref_tgate
XG0_20 T20 M0_10 B0N B0 VDDL VSS vref_tgate
XG0_21 T21 M0_10 B0 B0N VDDL VSS vref_tgate
XG0_22 T22 M0_11 B0N B0 VDDL VSS vref_tgate
XG0_23 T23 M0_11 B0 B0N VDDL VSS vref_tgate
XG0_24 T24 M0_12 B0N B0 VDDL VSS vref_tgate
XG0_25 T25 M0_12 B0 B0N VDDL VSS vref_tgate
XG0_26 T26 M0_13 B0N B0 VDDL VSS vref_tgate
XG0_27 T27 M0_13 B0 B0N VDDL VSS vref_tgate
XG0_28 T28 M0_14 B0N B0 VDDL VSS vref_tgate
XG0_29 T29 M0_14 B0 B0N VDDL VSS vref_tgate
XG0_30 T30 M0_15 B0N B0 VDDL VSS vref_tgate
XG0_31 T31 M0_15 B0 B0N VDDL VSS vref_tgate

* LEVEL 1, TRIM1
XG1_0 M0_0 M1_0 B1N B1 VDDL VSS vref_tgate
XG1_1 M0_1 M1_0 B1 B1N VDDL VSS vref_tgate
XG1_2 M0_2 M1_1 B1N B1 VDDL VSS vref_tgate
XG1_3 M0_3 M1_1 B1 B1N VDDL VSS vref_tgate
XG1_4 M0_4 M1_2 B1N B1 VDDL VSS vref_tgate
XG1_5 M0_5 M1_2 B1 B1N VDDL VSS vref_tgate
XG1_6 M0_6 M1_3 B1N B1 VDDL VSS vref_tgate
XG1_7 M0_7 M1_3 B1 B1N VDDL VSS vref_tgate
XG1_8 M0_8 M1_4 B1N B1 VDDL VSS vref_tgate
XG1_9 M0_9 M1_4 B1 B1N VDDL VSS vref_tgate
XG1_10 M0_10 M1_5 B1N B1 VDDL VSS vref_tgate
XG1_11 M0_11 M1_5 B1 B1N VDDL VSS vref_tgate
XG1_12 M0_12 M1_6 B1N B1 VDDL VSS vref_tgate
XG1_13 M0_13 M1_6 B1 B1N VDDL VSS vref_tgate
XG1_14 M0_14 M1_7 B1N B1 VDDL VSS vref_tgate
XG1_15 M0_15 M1_7 B1 B1N VDDL VSS vref_tgate

* LEVEL 2, TRIM2
XG2_0 M1_0 M2_0 B2N B2 VDDL VSS vref_tgate
XG2_1 M1_1 M2_0 B2 B2N VDDL VSS vref_tgate
XG2_2 M1_2 M2_1 B2N B2 VDDL VSS vref_tgate
XG2_3 M1_3 M2_1 B2 B2N VDDL VSS vref_tgate
XG2_4 M1_4 M2_2 B2N B2 VDDL VSS vref_tgate
XG2_5 M1_5 M2_2 B2 B2N VDDL VSS vref_tgate
XG2_6 M1_6 M2_3 B2N B2 VDDL VSS vref_tgate
XG2_7 M1_7 M2_3 B2 B2N VDDL VSS vref_tgate

* LEVEL 3, TRIM3
XG3_0 M2_0 M3_0 B3N B3 VDDL VSS vref_tgate
XG3_1 M2_1 M3_0 B3 B3N VDDL VSS vref_tgate
XG3_2 M2_2 M3_1 B3N B3 VDDL VSS vref_tgate
XG3_3 M2_3 M3_1 B3 B3N VDDL VSS vref_tgate

* LEVEL 4, TRIM4
XG4_0 M3_0 SEL B4N B4 VDDL VSS vref_tgate
XG4_1 M3_1 SEL B4 B4N VDDL VSS vref_tgate

CSEL SEL VSS 20f  $ estimated wire load

* TAP FILTER
* SEL sits behind 70 to 170 kohm of string and gates, and the follower's input gate couples
* its tail onto it. 1 pF holds SEL near AC ground, worth about 15 deg of phase margin.
XCSEL SEL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends vref_divider

.subckt vref_tgate A B NGATE PGATE VDDL VSS
XN A NGATE B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A PGATE B VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vref_tgate

.subckt vref_inverter A Y VDDL VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vref_inverter
