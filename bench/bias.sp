lvds_bias tail unit current after enable
.include ../netlist/lvds_bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
vensrc ensrc 0 pwl(0 0 100n 0 100.1n {vdd})
ren ensrc en 50

xdut vdd 0 ibias en enbuf vbn vbnc vbo ilim lvds_bias

* one unit of the bridge tail and its cascode, drain held at the tail's working level
vdrain drain 0 0.85
xmc drain vbnc tail 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmt tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ILIM held where the limit in lvds_ota holds it while it acts
vilim ilim 0 0.75

.tran 1n 2u

.control
save i(vdrain) i(vilim) v(vbn) v(vbnc) v(tail)
run
meas tran drain_current avg i(vdrain) from=1.8u to=2u
meas tran drain_early avg i(vdrain) from=1.3u to=1.5u
meas tran ilim_current avg i(vilim) from=1.8u to=2u
let unit_ua = -1e6 * drain_current
let drift_ua = 1e6 * (drain_current - drain_early)
meas tran vbn_v find v(vbn) at=2u
meas tran vbnc_v find v(vbnc) at=2u
meas tran tail_v find v(tail) at=2u
let limit_reference_ua = 1e6 * ilim_current
print drift_ua limit_reference_ua
echo "unit_current_ua = $&unit_ua"
quit
.endc
.end
