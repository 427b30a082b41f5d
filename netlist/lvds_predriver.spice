.subckt lvds_predriver VDD VSS DATA ENBUF A B

* enable complement, 1/2 um as in the enable buffer of lvds_bias, switches only with EN
xen_n enb ENBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p enb ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* five corners (1 um moves the crossing by about 0.012 vdd with the header in). The header in
* series takes part of its drive, so it is 55 um where 44.5 um served without one.
xa3_n a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
xa3_p a3 a2 va3 VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=15.95 as=15.95 pd=115.8 ps=115.8
xb3_n b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
xb3_p b3 b2 vb3 VDD sky130_fd_pr__pfet_01v8 w=55 l=0.35 nf=10 ad=15.95 as=15.95 pd=115.8 ps=115.8

* headers of taper stage 1, off while disabled. 72 um in 12 fingers of 6 um is what fits over the
* stage's pfet. The crossing rose by 0.28, 0.19, 0.10 and 0.07 vdd at tt with 16, 32, 64 and 96 um
* headers on the 44.5 um pfet (schematic), so the header is made as wide as the row allows.
xa3_h va3 enb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96
xb3_h vb3 enb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96

* clamps that hold a3 and b3 low while disabled, so A and B are high and the bridge's PMOS
* switches are off. They only hold against leakage with the header off, so 0.5 um keeps a3 light.
xa3_c a3 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3_c b3 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* final stages, 56 ps rise and 65 ps fall from the inverter table into 0.36 pF of switch gate per leg
xa4_n A a3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xa4_p A a3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=20 ad=26.1 as=26.1 pd=191.6 ps=191.6
xb4_n B b3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xb4_p B b3 VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=20 ad=26.1 as=26.1 pd=191.6 ps=191.6

* cross-coupled latch, nfet an eighth of the final nfet and pfet twice the nfet. Each gate is
* held until the other has moved, so neither edge runs ahead, and the nfet-heavy pair pulls the
* crossing 0.013 to 0.025 vdd down against stage 1. Without it the skew reaches 9.8 ps (drawn).
xla_n A B foot VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xla_p A B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb_n B A foot VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlb_p B A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch footer, off while disabled, where A and B are both high and each latch nfet would pull
* against a final pfet. Two 3 um fingers as in the latch nfets; 12 um moved the crossing by only
* 0.003 vdd at tt (schematic).
xfoot foot ENBUF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

.ends lvds_predriver
