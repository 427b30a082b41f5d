lvds_ota common-mode loop with a bridge stand-in
.include ../netlist/lvds_ota.spice
.param ctrace=2p

vdd vdd 0 {vdd}
venbuf_source enbuf_source 0 {vdd}
renbuf enbuf_source enbuf 50

vref_source vref_source 0 1.2
rref vref_source vref 50

* vbo reference at the tail's current density, 20 uA
ibo vdd vbo 20u
xmbo vbo vbo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ILIM reference from the pmos mirror as lvds_bias makes it, 50 uA into its diode
ipgate pgate 0 50u
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpl ilim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* lvds_bridge stand-in at its own sizes, held in the data-high state
xmpt bridge_top vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2800 l=0.5 nf=140 ad=812 as=812 pd=5681.2 ps=5681.2
xmp1 outp 0 bridge_top vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmp2 outn vdd bridge_top vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmn1 outp 0 bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmn2 outn vdd bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmnc bot vbnc tail 0 sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=70 ad=50.75 as=50.75 pd=390.6 ps=390.6
xmnt tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6

* tail bias as lvds_bias makes it, one reference unit of 50 uA
ibias vdd vbn 50u
xmc0 vbn vbnc reference 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmt0 reference vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibnc vdd vbnc 45u
xmbc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output load
rload outp outn 100
cpadp outp 0 1p
ctracep outp 0 {ctrace}
cpadn outn 0 1p
ctracen outn 0 {ctrace}

* lvds_divider stand-in, its two poly resistors
xrp outp vcms_divider 0 sky130_fd_pr__res_high_po_0p35 l=20
xrn outn vcms_divider 0 sky130_fd_pr__res_high_po_0p35 l=20

* loop broken at the ota input for voltage injection
vinject vcms vcms_divider dc 0 ac 1
xdut vdd 0 vcms vref vctrl outp outn vbo enbuf ilim lvds_ota

.control
save v(ilim) v(outp) v(outn) v(vctrl) v(vcms) v(vcms_divider) v(xdut.tail) v(xdut.mirror) v(bridge_top) v(vdd)
op

let vcm_v = (v(outp) + v(outn)) / 2
let vcm_error_mv = 1000 * (vcm_v - 1.2)
let vdiff_mv = 1000 * (v(outp) - v(outn))
let vctrl_v = v(vctrl)
let mirror_v = v(xdut.mirror)
let ota_tail_v = v(xdut.tail)
let top_margin_mv = 1000 * (v(vdd) - v(bridge_top) - abs(@m.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print vcm_v vcm_error_mv vdiff_mv vctrl_v mirror_v ota_tail_v top_margin_mv

ac dec 40 1 10g
let loop = -v(vcms_divider) / v(vcms)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let ota_db = db(v(vctrl) / v(vcms))
let gain_db = loop_db[0]
let ota_gain_db = ota_db[0]
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print gain_db ota_gain_db ugf_hz pm_deg
quit
.endc

.end
