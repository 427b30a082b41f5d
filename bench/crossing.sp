lvds_tx switch-gate crossing against the equal dead-time point
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pulse(0 {vdd} 20n 100p 100p 0.9n 2n)

* one finger of each bridge switch, biased by copies of the probed nets. With DATA low the
* next switches to turn on are MP1 (drain OUTP) and MN2 (drain OUTN); gate on source keeps
* them off, and the threshold does not depend on the gate.
etop rtop 0 xdut.xbridge.top 0 1
ebot rbot 0 xdut.xbridge.bot 0 1
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
xrmp routp rtop rtop vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrmn routn rbot rbot 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.tran 1p 27n 0 2p

.control
save v(vdd) v(xdut.a) v(xdut.b) v(xdut.xbridge.top) v(xdut.xbridge.bot) v(data)
save @m.xrmp.msky130_fd_pr__pfet_01v8[vth] @m.xrmn.msky130_fd_pr__nfet_01v8[vth]
run

* all four switches are off between bot + vtn and top - |vtp|, with the body effect of the moment
let gate_diff = v(xdut.a) - v(xdut.b)
let middle = (v(xdut.xbridge.top) - abs(@m.xrmp.msky130_fd_pr__pfet_01v8[vth]) + v(xdut.xbridge.bot) + @m.xrmn.msky130_fd_pr__nfet_01v8[vth])/2
meas tran target_v find middle at=25.9n
meas tran supply_v find v(vdd) at=25.9n
let target_frac = target_v/supply_v

* third rising and third falling data edge
meas tran t_rise when gate_diff=0 fall=3
meas tran t_fall when gate_diff=0 rise=3
meas tran cross_rise_v find v(xdut.a) at=$&t_rise
meas tran cross_fall_v find v(xdut.a) at=$&t_fall
let cross_rise_error = (cross_rise_v - target_v)/supply_v
let cross_fall_error = (cross_fall_v - target_v)/supply_v

* time between a and b passing the target, for each edge direction
meas tran a_down when v(xdut.a)=$&target_v fall=3
meas tran b_up when v(xdut.b)=$&target_v rise=3
meas tran a_up when v(xdut.a)=$&target_v rise=3
meas tran b_down when v(xdut.b)=$&target_v fall=3
let skew_rise_ps = 1e12*(a_down - b_up)
let skew_fall_ps = 1e12*(a_up - b_down)
print target_frac cross_rise_error cross_fall_error skew_rise_ps skew_fall_ps

* switch-gate edges, 20 to 80 percent
let low_level = 0.2*supply_v
let high_level = 0.8*supply_v
meas tran a_fall_s trig v(xdut.a) val=$&high_level fall=3 targ v(xdut.a) val=$&low_level fall=3
meas tran a_rise_s trig v(xdut.a) val=$&low_level rise=3 targ v(xdut.a) val=$&high_level rise=3
meas tran b_fall_s trig v(xdut.b) val=$&high_level fall=3 targ v(xdut.b) val=$&low_level fall=3
meas tran b_rise_s trig v(xdut.b) val=$&low_level rise=3 targ v(xdut.b) val=$&high_level rise=3
let gate_edge_min_ps = 1e12*min(min(a_fall_s, a_rise_s), min(b_fall_s, b_rise_s))
let gate_edge_max_ps = 1e12*max(max(a_fall_s, a_rise_s), max(b_fall_s, b_rise_s))
let gate_edge_mean_ps = 0.25e12*(a_fall_s + a_rise_s + b_fall_s + b_rise_s)
print gate_edge_min_ps gate_edge_max_ps gate_edge_mean_ps

* DATA at the pin to the switch-gate crossing, third edge of each direction
let half_supply = supply_v/2
meas tran data_rise when v(data)=$&half_supply rise=3
meas tran data_fall when v(data)=$&half_supply fall=3
let delay_rise_ps = 1e12*(t_rise - data_rise)
let delay_fall_ps = 1e12*(t_fall - data_fall)
print delay_rise_ps delay_fall_ps
quit
.endc
