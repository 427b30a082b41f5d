.subckt lvds_decap VDD VSS

* damping near the 5 ohm of the package loop against the decoupling: 24 squares of met2,
* 4.2 um wide for the edge current, about 3 ohm at tt. A poly resistor would add about
* 145 ohm per contact that the extracted netlist does not carry.
rdamp VDD MID sky130_fd_pr__res_generic_m2 w=4.2 l=101.5

* 10 rows of 47 fingers 7.6/2 um, gate on MID, channel and body on VSS, 57 pF in inversion.
* l = 2 keeps each finger's distributed channel near 90 ohm and 11 ps on silicon, which the
* quasi-static model cannot show for longer fingers
xmos VSS MID VSS VSS sky130_fd_pr__nfet_01v8 w=3572 l=2 nf=470 ad=1035.88 as=1035.88 pd=7416.6 ps=7416.6

* mim over the mos rows, 12 plates of 25.1 x 28.4 um, 17 pF
xmim MID VSS sky130_fd_pr__cap_mim_m3_1 w=25.1 l=28.4 m=12

.ends lvds_decap
