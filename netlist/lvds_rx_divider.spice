.subckt lvds_rx_divider INP INN VB DP DN VSS

* legs of four 30 kohm units, 120 kohm, so an input at 0.3 V draws 6 uA at most. 1.41 um
* gives a leg 0.08 % of mismatch, about 1 mV at the input at 0.3 V of common mode.
xrpt1 INP pt1 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpt2 pt1 pt2 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpt3 pt2 pt3 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpt4 pt3 DP VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpb1 DP pb1 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpb2 pb1 pb2 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpb3 pb2 pb3 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrpb4 pb3 VB VSS sky130_fd_pr__res_high_po_1p41 l=129.05

* two caps on the input-side leg, each across two units, so the leg's own poly hangs on short
* sections. The preamp pair's gate, about 0.75 pF a side at 0.5 GHz, serves as the bottom
* leg's capacitor. 0.8 pF in series on top holds the ratio at 0.44 to 0.56 from 0.1 to 1 GHz
* over the corners, with 0.36 to 0.45 pF at each input.
xcpt1 pt2 INP sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcpt2 DP pt2 sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6

* same legs for INN
xrnt1 INN nt1 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnt2 nt1 nt2 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnt3 nt2 nt3 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnt4 nt3 DN VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnb1 DN nb1 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnb2 nb1 nb2 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnb3 nb2 nb3 VSS sky130_fd_pr__res_high_po_1p41 l=129.05
xrnb4 nb3 VB VSS sky130_fd_pr__res_high_po_1p41 l=129.05

* same caps for INN
xcnt1 nt2 INN sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcnt2 DN nt2 sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6

.ends lvds_rx_divider
