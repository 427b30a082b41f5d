.subckt lvds_predriver VDD VSS DATA A B

* input inverter, 2/5 um, 11.5 fF on the 50 ohm source at tt on the drawn block
xin_n datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first A stage, taper stage 3 of the sizing script, trimmed with the transmission gate in
* extracted crossing runs until the A and B paths match to within 3 ps at every corner
xa1_n a1 datab VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xa1_p a1 datab VDD VDD sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78

* B path transmission gate, always on, stands in for the missing inversion. Its delay grows
* most at ss_cold, so it is kept wide enough to be a small part of the path: at 1/2.5 um the
* A to B path difference spread over 7 ps across the corners, at 1.5/3.75 um over 5.3 ps.
xtg_n b1 VDD datab VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtg_p b1 VSS datab VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08

* taper stage 2 of the sizing script. The pfet stays one 5.2 um finger, because two 2.6 um
* fingers fall in the kit's next model bin, which lowered the ff_hot crossing by 0.08 vdd.
xa2_n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xa2_p a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xb2_n b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xb2_p b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* taper stage 1 of the sizing script. Its weak pfet turns the final pfet on ahead of the final
* nfet, which lifts the A and B crossing. At l = 0.35 it has the drive of a 17 um pfet at l = 0.15
* and loses more of it at 1.71 V than a short one, so the crossing rises with the target from
* ff_hot to ff_hot_low. The width was trimmed in crossing runs on the extracted blocks at the
* five corners (1 um moves the crossing by about 0.015 vdd).
xa3_n a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
xa3_p a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=44.5 l=0.35 nf=10 ad=12.9 as=12.9 pd=94.8 ps=94.8
xb3_n b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
xb3_p b3 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=44.5 l=0.35 nf=10 ad=12.9 as=12.9 pd=94.8 ps=94.8

* final stages, 56 ps rise and 65 ps fall from the inverter table into 0.36 pF of switch gate per leg
xa4_n A a3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xa4_p A a3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=20 ad=26.1 as=26.1 pd=191.6 ps=191.6
xb4_n B b3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xb4_p B b3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=20 ad=26.1 as=26.1 pd=191.6 ps=191.6

* cross-coupled latch, nfet an eighth of the final nfet and pfet twice the nfet. Each gate is
* held until the other has moved, so neither edge runs ahead, and the nfet-heavy pair pulls the
* crossing 0.013 to 0.025 vdd down against stage 1. Without it the skew reaches 9.8 ps (drawn).
xla_n A B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xla_p A B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb_n B A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlb_p B A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends lvds_predriver
