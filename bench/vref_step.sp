lvds_tx common-mode response to a 10 mV step of VREF
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 {vdd}

.tran 0.1n 1.6u 0 0.2n
.control
* the fixture's reference steps by 10 mV
alter vrefsrc pwl = [ 0 1.2 1u 1.2 1.0001u 1.21 ]
save v(outp) v(outn)
run
let vcm = (v(outp) + v(outn))/2
meas tran vcm_before find vcm at=0.99u
meas tran vcm_peak max vcm from=1u to=1.6u
meas tran vcm_after find vcm at=1.59u
let overshoot_pct = 100*(vcm_peak - vcm_after)/(vcm_after - vcm_before)

* 10 to 90 % rise, whose single-pole bandwidth is compared with the loop's crossover
let level10 = vcm_before + 0.1*(vcm_after - vcm_before)
let level90 = vcm_before + 0.9*(vcm_after - vcm_before)
meas tran rise_s trig vcm val=$&level10 rise=1 targ vcm val=$&level90 rise=1
let rise_ns = 1e9*rise_s
let bandwidth_hz = 0.35/rise_s
print overshoot_pct rise_ns bandwidth_hz
quit
.endc
