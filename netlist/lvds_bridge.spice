.subckt lvds_bridge VDD VSS VCTRL A B OUTP OUTN VBN VBNC ENBUF

* top source, l = 0.5 because at l = 0.35 no width keeps both 50 mV of saturation
* at 1.71 V 105 C and VCTRL 100 mV below vdd - 0.2 V at ff_hot; 2800 um (not 2000) wins back
* the headroom that the narrower pmos switches take
xmpt TOP VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2800 l=0.5 nf=140 ad=812 as=812 pd=5681.2 ps=5681.2

* pull-down of TOP while EN is low, off with ENBUF at VDD. Without it the top source's leakage
* lifts TOP to 1.92 V at ff_hot, where the off pmos switches leak 16 uA into an output held at 0 V.
* 4/2 um sinks about 30 uA there (width sweep at l = 2 on the extracted blocks): 3/2 um leaves
* 3.4 uA at ff_hot_low, and 6/2 um raises the disabled supply current at ff_hot from 32 to 36 uA
xmpd VSS ENBUF TOP VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos switches, 250 um: their channel charge sets the common-mode step at each data edge
* (500 um gave 34 mV at tt), so they are as narrow as the top source headroom allows
xmp1 OUTP A TOP VDD sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmp2 OUTN B TOP VDD sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5

* nmos switches, hold BOT at 0.65 V or more at ss_cold
xmn1 OUTP A BOT VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmn2 OUTN B BOT VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

* tail cascode, 70 units of 2.5 um at 20 uA/um, vdsat 0.1 V at ss_cold
xmnc BOT VBNC TAIL VSS sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=70 ad=50.75 as=50.75 pd=390.6 ps=390.6

* tail, 70 units of 5 um at 10 uA/um, the reference unit in lvds_bias
xmnt TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6

.ends lvds_bridge
