lvds_tx control-voltage kick and common-mode step at one data edge of each direction
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})

.tran 10p 250n 0 20p

.control
save v(outp) v(outn) v(xdut.vctrl)
run
set filetype=binary
write kick.raw v(outp) v(outn) v(xdut.vctrl)
let vcm = (v(outp) + v(outn))/2
let vctrl = v(xdut.vctrl)

* falling data edge at 200 ns
meas tran vctrl_fall_before find vctrl at=199n
meas tran vctrl_fall_max max vctrl from=199n to=215n
meas tran vctrl_fall_min min vctrl from=199n to=215n
meas tran vcm_fall_before find vcm at=199n
meas tran vcm_fall_max max vcm from=199n to=215n
meas tran vcm_fall_min min vcm from=199n to=215n

* rising data edge at 230 ns
meas tran vctrl_rise_before find vctrl at=229n
meas tran vctrl_rise_max max vctrl from=229n to=245n
meas tran vctrl_rise_min min vctrl from=229n to=245n
meas tran vcm_rise_before find vcm at=229n
meas tran vcm_rise_max max vcm from=229n to=245n
meas tran vcm_rise_min min vcm from=229n to=245n

let vctrl_kick_mv = 1000*max(max(vctrl_fall_max - vctrl_fall_before, vctrl_fall_before - vctrl_fall_min), max(vctrl_rise_max - vctrl_rise_before, vctrl_rise_before - vctrl_rise_min))
let vcm_step_fall_mv = 1000*max(vcm_fall_max - vcm_fall_before, vcm_fall_before - vcm_fall_min)
let vcm_step_rise_mv = 1000*max(vcm_rise_max - vcm_rise_before, vcm_rise_before - vcm_rise_min)
print vctrl_kick_mv vcm_step_fall_mv vcm_step_rise_mv
quit
.endc
