.subckt lvds_rx_bias VDD VSS IBIAS EN ENBUF VBN VB

* enable buffer
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ENBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p ENBUF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, five vbn units of 4/0.5 um for the 50 uA
xmd REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9

* cuts the reference from IBIAS while disabled. Its source sits 0.76 V up at ss_cold,
* where 10 um still drops only 52 mV, so IBIAS stays within 0.06 V of REF.
xmsw IBIAS ENBUF REF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* isolates the reference from tail gate kickback, 29 MHz with the 1 pF on VBN
xrvbn REF VBN VSS sky130_fd_pr__res_high_po_0p35 l=5
xcvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* while disabled the bench's 50 uA has nowhere else to go, so the clamp takes it to VSS with
* IBIAS at 20 to 30 mV, and VBN is held at VSS with no current
xclamp IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB divider switch, 47 to 64 ohm on, which the ratio counts. l = 0.25 because pfet_01v8 at
* l = 0.15 leaks about 80 nA/um at ff_hot, 6.5 uA for this width.
xmvb VBTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* 917 ohm units, two over nine: VB is 0.814 VDD unloaded with 1.4 to 1.8 kohm of Thevenin
* resistance, so the inputs' 12 uA at 0.3 V of common mode pull it down by 16 mV at most
xrt1 VBTOP t1 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrt2 t1 VB VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb1 VB b1 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb6 b5 b6 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb7 b6 b7 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb8 b7 b8 VSS sky130_fd_pr__res_high_po_5p73 l=14.9
xrb9 b8 VSS VSS sky130_fd_pr__res_high_po_5p73 l=14.9

* 5 pF, 7.5 ns with the Thevenin resistance, so VDD noise above 20 MHz and the inputs'
* common-mode steps through the divider caps barely reach VB
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4

.ends lvds_rx_bias
