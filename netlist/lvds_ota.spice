.subckt lvds_ota VDD VSS VCMS VREF VCTRL OUTP OUTN VBO ENBUF ILIM

* tail, same L and current density as the VBO reference: 20 uA
xmt tail VBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/id 14 to 18 at 10 uA (gm1 140 to 180 uS), w*l = 16 for 1.2 mV pair offset sigma
xm1 mirror VCMS tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm2 VCTRL VREF tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* lvt mirror, so the diode node stays above the pair's saturation edge at ss_cold
* w=8 l=0.5 keeps the mirror pole above 300 MHz at every corner
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm4 VCTRL mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* pull-up while disabled, minimum size to keep VCTRL load small
xmpu VCTRL ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller halves to the outputs, 0.7 pF each, for gm1/(2 pi 1.4 pF) of 16 to 21 MHz
* the loop crosses lower (9 to 15 MHz) because the top source's own output resistance holds its gain near 7
xccp VCTRL OUTP sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xccn VCTRL OUTN sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

* top current limit
* replica, 1/1000 of the 2800/0.5 um top source: 5.5 to 6.2 uA in normal operation, a third of ILIM
xmr SENSE VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* replica current copied onto ILIM, l = 1 so that ILIM's higher drain voltage adds little, SENSE pole near 600 MHz
xmnd SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnm ILIM SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the copy's excess over the ILIM reference enters this diode, which holds ILIM at low impedance
* (pole 60 to 80 MHz, four times the limit loop's crossing)
xmpx ILIM ILIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of VCTRL, 12 fingers of the diode: 1.7 uA of excess balances the ota's 20 uA tail
xmpy VCTRL ILIM VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96
.ends lvds_ota
