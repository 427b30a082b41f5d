lvds_tx common-mode loop gain by voltage injection at the OTA input
.include ../netlist/lvds_tx.spice
.param ctrace=2p

vsup vdd 0 {vdd}
vrefsrc refsrc 0 1.2
rref refsrc vref 50
ibias vdd ibias 50u
vensrc ensrc 0 {vdd}
ren ensrc en 50
vdatasrc datasrc 0 {vdd}
rdata datasrc data 50

* lvds_tx wiring, with the injection source between the divider and the ota
xbias vdd 0 ibias en enbuf vbn vbnc vbo lvds_bias
xpredriver vdd 0 data a b lvds_predriver
xbridge vdd 0 vctrl a b outp outn vbn vbnc lvds_bridge
xdivider outp outn vcms 0 lvds_divider
vinject vcmsota vcms dc 0 ac 1
xota vdd 0 vcmsota vref vctrl outp outn vbo enbuf lvds_ota

cloadp outp 0 {1p+ctrace}
cloadn outn 0 {1p+ctrace}
rload outp outn 100

.control
op
let state_high_mv = 1000*(v(outp) - v(outn))
print state_high_mv
ac dec 40 1k 10g
let loop = -v(vcms)/v(vcmsota)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_high when loop_db=0 fall=1
meas ac phase_high find loop_deg at=$&ugf_high
let pm_high = 180 + phase_high
meas ac gain_high find loop_db at=1k

alter vdatasrc dc=0
op
let state_low_mv = 1000*(v(outp) - v(outn))
print state_low_mv
ac dec 40 1k 10g
let loop = -v(vcms)/v(vcmsota)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_low when loop_db=0 fall=1
meas ac phase_low find loop_deg at=$&ugf_low
let pm_low = 180 + phase_low
meas ac gain_low find loop_db at=1k

* the worse data state
let pm_high = ac1.pm_high
let ugf_high = ac1.ugf_high
if pm_high < pm_low
  let pm_deg = pm_high
  let ugf_hz = ugf_high
else
  let pm_deg = pm_low
  let ugf_hz = ugf_low
end
print pm_high pm_low pm_deg ugf_hz
quit
.endc
