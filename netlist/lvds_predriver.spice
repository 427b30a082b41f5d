.subckt lvds_predriver VDD VSS DATA A B

* input inverter, 2/5 um loads the 50 ohm source with under 10 fF
xin_n datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first A stage, taper stage 3 of the sizing script, trimmed in simulation until the A and B
* paths match to within 5 ps on both edges at every corner
xa1_n a1 datab VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xa1_p a1 datab VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* B path transmission gate, always on, stands in for the missing inversion
xtg_n b1 VDD datab VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_p b1 VSS datab VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* taper stage 2 of the sizing script
xa2_n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xa2_p a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xb2_n b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xb2_p b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* taper stage 1 of the sizing script. Its weak pfet turns the final pfet on ahead of the final
* nfet, which lifts the A and B crossing. At l = 0.35 it has the drive of a 17 um pfet at l = 0.15
* and loses more of it at 1.71 V than a short one, so the crossing rises with the target from
* ff_hot to ff_hot_low. The width was trimmed in crossing runs at the five corners (1 um moves
* the crossing by about 0.016 vdd).
xa3_n a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xa3_p a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=43 l=0.35 nf=5 ad=12.47 as=12.47 pd=88.9 ps=88.9
xb3_n b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xb3_p b3 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=43 l=0.35 nf=5 ad=12.47 as=12.47 pd=88.9 ps=88.9

* final stages, 56 ps rise and 65 ps fall from the inverter table into 0.36 pF of switch gate per leg
xa4_n A a3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xa4_p A a3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=26.1 as=26.1 pd=185.2 ps=185.2
xb4_n B b3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xb4_p B b3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=26.1 as=26.1 pd=185.2 ps=185.2

* cross-coupled latch, nfet an eighth of the final nfet and pfet twice the nfet. Each gate is
* held until the other has moved, so neither edge runs ahead, and the nfet-heavy pair pulls the
* crossing about 0.02 vdd down against stage 1. Without it the skew reaches 9 ps.
xla_n A B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xla_p A B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb_n B A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlb_p B A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends lvds_predriver
