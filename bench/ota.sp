lvds_ota common-mode loop with a bridge stand-in

.include ../netlist/lvds_divider.spice
.include ../netlist/lvds_ota.spice

.param ctrace=2p

vdd vdd 0 {vdd}
venbuf enbuf 0 {vdd}

vref_source vref_source 0 1.2
rref vref_source vref 50

* vbo reference, same device family as lvds_bias
ibo vdd vbo 50u
xmbo vbo vbo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stand-in for lvds_bridge, held in the data-high state
* top source and switches are kit devices of the bridge's size, the tail is an ideal 3.5 mA sink
xmpt bridge_top vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2000 l=0.5 nf=100 ad=580 as=580 pd=4058 ps=4058
xmp1 outp 0 bridge_top vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=50 ad=145 as=145 pd=1029 ps=1029
xmp2 outn vdd bridge_top vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=50 ad=145 as=145 pd=1029 ps=1029
xmn1 outp 0 bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xmn2 outn vdd bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
itail bot 0 3.5m

* output load
rload outp outn 100
cpadp outp 0 1p
ctracep outp 0 {ctrace}
cpadn outn 0 1p
ctracen outn 0 {ctrace}

* divider, current sensed on the outp side
vsense outp outp_divider 0
xdivider outp_divider outn vcms_divider 0 lvds_divider

* loop broken at the ota input for voltage injection
vinject vcms vcms_divider dc 0 ac 1
xota vdd 0 vcms vref vctrl outp outn vbo enbuf lvds_ota

.control
save v(outp) v(outn) v(vctrl) v(vcms) v(vcms_divider) v(outp_divider) v(xota.tail) v(xota.mirror) v(bridge_top) i(vsense) v(vdd)
op

let vcm_v = (v(outp) + v(outn)) / 2
let vcm_error_mv = 1000 * (vcm_v - 1.2)
let vdiff_mv = 1000 * (v(outp) - v(outn))
let vctrl_v = v(vctrl)
let vdsat_out_p = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_out_n = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let vctrl_hi_margin_mv = 1000 * (v(vdd) - v(vctrl) - vdsat_out_p)
let vctrl_lo_margin_mv = 1000 * (v(vctrl) - v(xota.tail) - vdsat_out_n)
let diode_margin_mv = 1000 * (v(xota.mirror) - v(xota.tail) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let divider_kohm = (v(outp_divider) - v(vcms_divider)) / i(vsense) / 1000
let gm1_us = 1e6 * @m.xota.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_mirror_us = 1e6 * @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_top_ms = 1e3 * @m.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm]
let top_current_ma = 1e3 * abs(@m.xmpt.msky130_fd_pr__pfet_01v8_lvt[id])
let mirror_farad = @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[cgg] + abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[cdd]) + abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[cdd]) + 5e-15
let mirror_pole_hz = gm_mirror_us * 1e-6 / (2 * pi * mirror_farad)
let top_margin_mv = 1000 * (v(vdd) - v(bridge_top) - abs(@m.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))

* pelgrom estimate for the pair (16/1) and mirror (8/0.5) with the kit vth coefficients
let sigma_pair = sqrt(2) * 3.356e-3 / sqrt(16 * 1)
let sigma_mirror = sqrt(2) * 10.89e-3 / sqrt(8 * 0.5)
let offset_3sigma_mv = 3000 * sqrt(sigma_pair^2 + (sigma_mirror * gm_mirror_us / gm1_us)^2)

print vcm_v vcm_error_mv vdiff_mv vctrl_v vctrl_hi_margin_mv vctrl_lo_margin_mv diode_margin_mv
print divider_kohm gm1_us gm_mirror_us gm_top_ms top_current_ma top_margin_mv offset_3sigma_mv mirror_pole_hz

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
