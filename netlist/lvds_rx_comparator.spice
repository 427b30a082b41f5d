.subckt lvds_rx_comparator VDD VSS INP INN OUTP OUTN VBN

* tail, 30 units of the VBN mirror (300 uA)
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4

* input pair, 5 um2 a side; a larger pair loads the preamp through its miller capacitance
xm1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* diode loads, three 2 um fingers
xd1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
xd2 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* cross-coupled loads, five 2.2 um fingers. The 11/6 ratio to the diodes sets the hysteresis, 26 to 53 mV
* at the input over the corners, where 5/3 left ff_hot at 17 mV. Keep l = 0.15: at l = 0.25 and this
* density the loop barely latches, and the hysteresis loses its corner tracking.
xx1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=3.19 as=3.19 pd=24.9 ps=24.9
xx2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=3.19 as=3.19 pd=24.9 ps=24.9

* estimated wire load
cwp OUTP VSS 5f
cwn OUTN VSS 5f

.ends lvds_rx_comparator
