.subckt lvds_rx_preamp VDD VSS DP DN OUTP OUTN VBN

* tail, 60 units of the VBN mirror (600 uA)
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8

* input pair, 160 um2 a side for 0.6 mV sigma at DP/DN. At 1.9 uA/um vgs is about 0.66 V at ss_cold with
* body effect, so at the 0.83 V floor TAIL sits near 0.13 V, above the tail's 0.08 V vdsat.
xm1 D1 DP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xm2 D2 DN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3

* source degeneration, about 100 ohm a side (gm*rs near 0.45) to flatten the gain over the corners
xrs1a S1 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22
xrs1b S1 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22
xrs1c S1 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22
xrs2a S2 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22
xrs2b S2 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22
xrs2c S2 TAIL VSS sky130_fd_pr__res_high_po_5p73 l=4.22

* cascodes, gate on VDD, hide the pair's drain capacitance from the outputs. Wider ones cost bandwidth,
* narrower ones push the pair into triode at 1.45 V of input common mode at ss_hot.
xc1 OUTN VDD D1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xc2 OUTP VDD D2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6

* loads, 1.60 and 1.38 kohm at tt for a preamp gain near 4.3, wide bodies for 0.2 % matching.
* OUTN carries the longer load (ratio 1.17), so that OUTP sits above OUTN at zero input and both
* thresholds sit below zero. The shift is divided by the preamp gain like the comparator's hysteresis.
xrl1 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=27
xrl2 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=23

* estimated wire load
cwd1 D1 VSS 3f
cwd2 D2 VSS 3f
cwp OUTP VSS 5f
cwn OUTN VSS 5f

.ends lvds_rx_preamp
