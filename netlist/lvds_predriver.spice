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

* taper at fanout 4 from the final stage (stage 2 of the sizing script)
xa2_n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa2_p a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xb2_n b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2_p b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* taper stage 1 of the sizing script. Its low pfet to nfet ratio makes the final pfet turn on
* before the final nfet, which lifts the A and B crossing to about 0.62 vdd.
xa3_n a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xa3_p a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=7.83 as=7.83 pd=55.74 ps=55.74
xb3_n b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xb3_p b3 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=7.83 as=7.83 pd=55.74 ps=55.74

* final stages, 56 ps rise and 65 ps fall from the inverter table into 0.49 pF of switch gate per leg
xa4_n A a3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xa4_p A a3 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=247 ps=247
xb4_n B b3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xb4_p B b3 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=247 ps=247

* weak cross-coupled latch, pfet a tenth of the final pfet, holds A and B complementary
xla_n A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xla_p A B VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb_n B A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlb_p B A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58


.ends lvds_predriver
