.subckt lvds_divider OUTP OUTN VCMS VSS
* 19 to 24 kohm each over the corners, so the 100 ohm differential load drops 0.26 % at most
xrp OUTP VCMS VSS sky130_fd_pr__res_high_po_0p35 l=20
xrn OUTN VCMS VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends lvds_divider
