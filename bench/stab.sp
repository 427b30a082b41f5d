lvds_tx common-mode loop gain by Tian's method at the OTA input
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

* lvds_tx wiring, with the injection sources between the divider and the ota
xbias vdd 0 ibias en enbuf vbn vbnc vbo ilim lvds_bias
xpredriver vdd 0 data enbuf a b lvds_predriver
xbridge vdd 0 vctrl a b outp outn vbn vbnc enbuf lvds_bridge
xdivider outp outn vcms 0 lvds_divider
vinject vcmsota vcms dc 0 ac 1
iinject 0 vcms dc 0 ac 0
xota vdd 0 vcmsota vref vctrl outp outn vbo enbuf ilim lvds_ota
xdecap vdd 0 lvds_decap

cloadp outp 0 {1p+ctrace}
cloadn outn 0 {1p+ctrace}
rload outp outn 100

.control
* each data state: a voltage-injection run, then a current-injection run
foreach state 1 0
  if $state = 0
    alter vdatasrc dc=0
  end
  op
  let vdiff_state_mv = 1000*(v(outp) - v(outn))
  print vdiff_state_mv
  alter @vinject[acmag]=1
  alter @iinject[acmag]=0
  ac dec 40 1 10g
  let voltage_ratio = -v(vcms)/v(vcmsota)
  set voltage_plot = $curplot
  alter @vinject[acmag]=0
  alter @iinject[acmag]=1
  ac dec 40 1 10g
  let voltage_ratio = {$voltage_plot}.voltage_ratio

  * current into the ota side through vinject, and the return current from the divider
  let forward = -i(vinject)
  let current_ratio = (1 - forward)/forward
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  if $state = 1
    wrdata loop_high.txt loop_db loop_deg
  else
    wrdata loop_low.txt loop_db loop_deg
  end
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_deg at=$&ugf
  let pm = 180 + phase
  let loop_low_db = loop_db[0]

  * voltage injection alone, for comparison
  let voltage_db = db(voltage_ratio)
  let voltage_deg = 180/pi*cph(voltage_ratio)
  meas ac ugf_voltage when voltage_db=0 fall=1
  meas ac phase_voltage find voltage_deg at=$&ugf_voltage
  let pm_voltage_only = 180 + phase_voltage
  print pm ugf pm_voltage_only
  if $state = 1
    set pm_high = "$&pm"
    set ugf_high = "$&ugf"
    set gain_high = "$&loop_low_db"
  else
    set pm_low = "$&pm"
    set ugf_low = "$&ugf"
    set gain_low = "$&loop_low_db"
  end
end

* the worse data state
let pm_high = $pm_high
let pm_low = $pm_low
let ugf_high = $ugf_high
let ugf_low = $ugf_low
let gain_high = $gain_high
let gain_low = $gain_low
let pm_deg = pm_high
let ugf_hz = ugf_high
let loop_gain_db = gain_high
if pm_low < pm_high
  let pm_deg = pm_low
  let ugf_hz = ugf_low
  let loop_gain_db = gain_low
end
print pm_deg ugf_hz loop_gain_db
quit
.endc
