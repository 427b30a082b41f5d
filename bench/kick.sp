lvds_tx control-voltage kick and common-mode step at one data edge of each direction
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})

* falling data edge at 200 ns
.meas tran vctrl_fall_before find v(xdut.vctrl) at=199n
.meas tran vctrl_fall_max max v(xdut.vctrl) from=199n to=215n
.meas tran vctrl_fall_min min v(xdut.vctrl) from=199n to=215n
.meas tran vcm_fall_before find par('(v(outp)+v(outn))/2') at=199n
.meas tran vcm_fall_max max par('(v(outp)+v(outn))/2') from=199n to=215n
.meas tran vcm_fall_min min par('(v(outp)+v(outn))/2') from=199n to=215n

* rising data edge at 230 ns
.meas tran vctrl_rise_before find v(xdut.vctrl) at=229n
.meas tran vctrl_rise_max max v(xdut.vctrl) from=229n to=245n
.meas tran vctrl_rise_min min v(xdut.vctrl) from=229n to=245n
.meas tran vcm_rise_before find par('(v(outp)+v(outn))/2') at=229n
.meas tran vcm_rise_max max par('(v(outp)+v(outn))/2') from=229n to=245n
.meas tran vcm_rise_min min par('(v(outp)+v(outn))/2') from=229n to=245n

.meas tran vctrl_kick_mv param='1000*max(max(vctrl_fall_max - vctrl_fall_before, vctrl_fall_before - vctrl_fall_min), max(vctrl_rise_max - vctrl_rise_before, vctrl_rise_before - vctrl_rise_min))'
.meas tran vcm_step_fall_mv param='1000*max(vcm_fall_max - vcm_fall_before, vcm_fall_before - vcm_fall_min)'
.meas tran vcm_step_rise_mv param='1000*max(vcm_rise_max - vcm_rise_before, vcm_rise_before - vcm_rise_min)'

.tran 10p 250n 0 20p
.save v(outp) v(outn) v(xdut.vctrl)
