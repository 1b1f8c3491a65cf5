.subckt data_load NEAR FAR VSS

* LINE, 3 PF AND 5 KOHM IN FOUR PI SECTIONS
* Estimated wire load of a panel column, drawn with kit devices.
XC0 NEAR VSS sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54  $ 375 fF
XR1 NEAR N1 VSS sky130_fd_pr__res_high_po_1p41 l=4.22   $ 1.25 kohm
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21    $ 750 fF
XR2 N1 N2 VSS sky130_fd_pr__res_high_po_1p41 l=4.22
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
XR3 N2 N3 VSS sky130_fd_pr__res_high_po_1p41 l=4.22
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
XR4 N3 FAR VSS sky130_fd_pr__res_high_po_1p41 l=4.22
XC4 FAR VSS sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

.ends data_load
