.subckt lvds_rx_output VDD VSS INP INN ENBUF DOUT

* differential to single ended. The comparator's low level is about VDD - 1 V, so pfets take its outputs.
* the INN side feeds an nfet mirror that pulls X down, the INP side pulls X up
xpa Y INN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb X INP VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmy Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx X Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* disable pull-ups, minimum size. With the tails off the comparator outputs and X would float,
* so they are held at VDD to keep xpa, xpb and the first inverter from conducting.
xup1 INP ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup2 INN ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupx X ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first inverter, near unit size; the strong nfet speeds the falling DOUT edge
xi1n XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xi1p XB X VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* enable gate, nand of XB and ENBUF, fanout about 4 to the last stage. The pfets are wide against the
* series nfets so that DOUT falls as fast as it rises, because the offset thresholds delay the falling input.
xna1 NA XB NM VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xna2 NM ENBUF VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xnp1 NA XB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnp2 NA ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output inverter, 5/9 um for fanout 4 into 50 fF, skewed toward the falling edge
xon DOUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xop DOUT NA VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* estimated wire load
cwx X VSS 3f
cwo DOUT VSS 5f

.ends lvds_rx_output
