.subckt lvds_bridge VDD VSS VCTRL A B OUTP OUTN VBN VBNC

* top source, l = 0.5 because at l = 0.35 no width keeps both 50 mV of saturation
* at 1.71 V 105 C and VCTRL 100 mV below vdd - 0.2 V at ff_hot
xmpt TOP VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2000 l=0.5 nf=100 ad=580 as=580 pd=4058 ps=4058

* pmos switches, 50 mV drop at 3.7 mA at ss_cold
xmp1 OUTP A TOP VDD sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=50 ad=145 as=145 pd=1029 ps=1029
xmp2 OUTN B TOP VDD sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=50 ad=145 as=145 pd=1029 ps=1029

* nmos switches, hold BOT at 0.65 V or more at ss_cold
xmn1 OUTP A BOT VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmn2 OUTN B BOT VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

* tail cascode, 70 units of 2.5 um at 20 uA/um, vdsat 0.1 V at ss_cold
xmnc BOT VBNC TAIL VSS sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=70 ad=50.75 as=50.75 pd=390.6 ps=390.6

* tail, 70 units of 5 um at 10 uA/um, the reference unit in lvds_bias
xmnt TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6

.ends lvds_bridge
