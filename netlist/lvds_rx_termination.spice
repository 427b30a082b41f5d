.subckt lvds_rx_termination INP INN VTC VSS

* halves, 45 ohm each at tt (48.2 ohm/sq). The kit's model has no head resistance, so the
* contact heads add about 4 ohm on silicon that no simulation shows. 30 um carries the 3.5 mA
* at 0.12 mA/um, about 40 uA in each of the 88 licons of a head's first row.
xrp INP VTC sky130_fd_pr__res_generic_po w=30 l=27.96
xrn INN VTC sky130_fd_pr__res_generic_po w=30 l=27.96

* common mode, 5 pF against the halves in parallel puts the corner at 1.4 GHz
xctc VTC VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4

.ends lvds_rx_termination
