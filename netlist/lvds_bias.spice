.subckt lvds_bias VDD VSS IBIAS EN ENBUF VBN VBNC VBO ILIM

* enable buffer
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ENBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p ENBUF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, one unit of the bridge tail and its cascode
xmt0 REF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc0 IBIAS VBNC REF VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* isolates the reference from tail gate kickback, no dc current
xrvbn IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=5

* pmos mirror feed, one tail unit left without a cascode so that VBNC never
* depends on itself
xmnm PGATE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate, l = 1 diode at 50 uA/um puts the tail 0.13 V above vdsat at ss_cold
xmpb VBNC PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbc VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota tail gate, 20 uA into 2 um at l = 0.5
xmpo VBO PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbo VBO VBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference of the top-current limit, about 20 uA out of ILIM into lvds_ota; 3.6 um puts the
* replica's normal current (5.5 to 6 uA) at a third of it, with room for the replica's mismatch
xmpl ILIM PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* disable
xdnbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbc VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbo VBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupg PGATE ENBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lvds_bias
