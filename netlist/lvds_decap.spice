.subckt lvds_decap VDD VSS

* damping near the 5 ohm of the package loop against the decoupling: 24 squares of met2,
* 4.2 um wide for the edge current, about 3 ohm at tt. A poly resistor would add about
* 145 ohm per contact that the extracted netlist does not carry.
rdamp VDD MID sky130_fd_pr__res_generic_m2 w=4.2 l=101.5

* 2 rows of 8 devices of 5 fingers 44/2 um, one of them 6, gate on MID, channel and body
* on VSS, about 59 pF in inversion.
* l = 2 keeps the distributed channel near 11 ps on silicon, which the quasi-static model
* cannot show for longer fingers.
* Gate poly is 48.2 ohm/sq in the kit's extraction rules, so a 44 um finger is 22 squares,
* 1.06 kohm end to end and about 88 ohm fed from both ends. The 82 fingers in parallel add
* 1.08 ohm in series with the mos part on silicon, which the extracted netlist does not
* carry. This grows with the square of the finger width (60 fingers of 60 um would add 2 ohm).
xmos VSS MID VSS VSS sky130_fd_pr__nfet_01v8 w=3608 l=2 nf=82 ad=1046.32 as=1046.32 pd=7263.56 ps=7263.56

* mim over the mos rows, 12 plates of 25.1 x 28.4 um, 17 pF
xmim MID VSS sky130_fd_pr__cap_mim_m3_1 w=25.1 l=28.4 m=12

.ends lvds_decap
