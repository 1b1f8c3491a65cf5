.subckt code_decoder T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 DIN CODE4 CODE3 CODE2 CODE1 CODE0 SRC OUT VPIX VSS

* SELECT COMPLEMENTS
XINV0 CODE0 CODE0N VPIX VSS decoder_inverter
XINV1 CODE1 CODE1N VPIX VSS decoder_inverter
XINV2 CODE2 CODE2N VPIX VSS decoder_inverter
XINV3 CODE3 CODE3N VPIX VSS decoder_inverter
XINV4 CODE4 CODE4N VPIX VSS decoder_inverter
XINVS SRC SRCN VPIX VSS decoder_inverter

* LEVEL 0, CODE0
XG0_0 T0 M0_0 CODE0N CODE0 VPIX VSS decoder_switch
XG0_1 T1 M0_0 CODE0 CODE0N VPIX VSS decoder_switch
XG0_2 T2 M0_1 CODE0N CODE0 VPIX VSS decoder_switch
XG0_3 T3 M0_1 CODE0 CODE0N VPIX VSS decoder_switch
XG0_4 T4 M0_2 CODE0N CODE0 VPIX VSS decoder_switch
XG0_5 T5 M0_2 CODE0 CODE0N VPIX VSS decoder_switch
XG0_6 T6 M0_3 CODE0N CODE0 VPIX VSS decoder_switch
XG0_7 T7 M0_3 CODE0 CODE0N VPIX VSS decoder_switch
XG0_8 T8 M0_4 CODE0N CODE0 VPIX VSS decoder_switch
XG0_9 T9 M0_4 CODE0 CODE0N VPIX VSS decoder_switch
XG0_10 T10 M0_5 CODE0N CODE0 VPIX VSS decoder_switch
XG0_11 T11 M0_5 CODE0 CODE0N VPIX VSS decoder_switch
XG0_12 T12 M0_6 CODE0N CODE0 VPIX VSS decoder_switch
XG0_13 T13 M0_6 CODE0 CODE0N VPIX VSS decoder_switch
XG0_14 T14 M0_7 CODE0N CODE0 VPIX VSS decoder_switch
XG0_15 T15 M0_7 CODE0 CODE0N VPIX VSS decoder_switch

* LEVEL 1, CODE1
XG1_0 M0_0 M1_0 CODE1N CODE1 VPIX VSS decoder_switch
XG1_1 M0_1 M1_0 CODE1 CODE1N VPIX VSS decoder_switch
XG1_2 M0_2 M1_1 CODE1N CODE1 VPIX VSS decoder_switch
XG1_3 M0_3 M1_1 CODE1 CODE1N VPIX VSS decoder_switch
XG1_4 M0_4 M1_2 CODE1N CODE1 VPIX VSS decoder_switch
XG1_5 M0_5 M1_2 CODE1 CODE1N VPIX VSS decoder_switch
XG1_6 M0_6 M1_3 CODE1N CODE1 VPIX VSS decoder_switch
XG1_7 M0_7 M1_3 CODE1 CODE1N VPIX VSS decoder_switch

* LEVEL 2, CODE2
XG2_0 M1_0 M2_0 CODE2N CODE2 VPIX VSS decoder_switch
XG2_1 M1_1 M2_0 CODE2 CODE2N VPIX VSS decoder_switch
XG2_2 M1_2 M2_1 CODE2N CODE2 VPIX VSS decoder_switch
XG2_3 M1_3 M2_1 CODE2 CODE2N VPIX VSS decoder_switch

* LEVEL 3, CODE3
XG3_0 M2_0 M3_0 CODE3N CODE3 VPIX VSS decoder_switch
XG3_1 M2_1 M3_0 CODE3 CODE3N VPIX VSS decoder_switch

* LEVEL 4, CODE4
* Code 16 is the only code with CODE4 high that reaches this tree, because the sequencer
* saturates 17 to 31. Should one arrive, it still selects T16, whatever the lower bits.
XG4_0 M3_0 LEVEL CODE4N CODE4 VPIX VSS decoder_switch
XG4_1 T16 LEVEL CODE4 CODE4N VPIX VSS decoder_switch

* SOURCE, SRC HIGH FOR THE TAPS
XGDIN DIN OUT SRCN SRC VPIX VSS decoder_switch
XGTAP LEVEL OUT SRC SRCN VPIX VSS decoder_switch

CLEVEL LEVEL VSS 5f  $ estimated wire load
COUT OUT VSS 10f  $ estimated wire load
.ends code_decoder

* Taps run from 0.5 to 2.22 V. The NMOS carries the low taps and the PMOS the high ones,
* and with VPIX at 4.5 V both still conduct at mid-gray.
.subckt decoder_switch A B NGATE PGATE VPIX VSS
XN A NGATE B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP A PGATE B VPIX sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends decoder_switch

.subckt decoder_inverter A Y VPIX VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends decoder_inverter
