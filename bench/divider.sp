lvds_divider share of the 100 ohm differential load in both data states
.include ../netlist/lvds_divider.spice
.param ctrace=2p

* bridge stand-in: 1.2 V common mode, 350 mV each way, 50 ohm a side, 100 ps edges
vdrivep drivep 0 pwl(0 1.55 20n 1.55 20.1n 0.85)
vdriven driven 0 pwl(0 0.85 20n 0.85 20.1n 1.55)
rdrivep drivep outp 50
rdriven driven outn 50

* pad plus trace on each side, 100 ohm across
cloadp outp 0 {1p+ctrace}
cloadn outn 0 {1p+ctrace}
vsenseload outp loadp 0
rload loadp outn 100

vsensep outp dividerp 0
vsensen outn dividern 0
xdut dividerp dividern vcms 0 lvds_divider

* vcms drives one OTA input gate, its source and drain near the OTA tail voltage
vota_tail ota_tail 0 0.6
xinput ota_tail vcms ota_tail 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

.tran 10p 40n

.control
save v(outp) v(outn) v(vcms) i(vsenseload) i(vsensep) i(vsensen)
run

* divider current against load current, settled in each state
let divider_current = (i(vsensep) - i(vsensen)) / 2
let load_share = 100 * divider_current / (divider_current + i(vsenseload))
let divider_resistance = (v(outp) - v(outn)) / divider_current
meas tran drop_high find load_share at=19n
meas tran drop_low find load_share at=39n
meas tran resistance_high find divider_resistance at=19n
meas tran vcms_high find v(vcms) at=19n
let differential_kohm = resistance_high / 1000
print differential_kohm vcms_high
echo "load_drop_pct = $&drop_high"
echo "load_drop_pct = $&drop_low"
quit
.endc
.end
