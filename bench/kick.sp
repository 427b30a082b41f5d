lvds_tx control-voltage kick at one data edge
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

.meas tran vctrl_before find v(xdut.vctrl) at=199n
.meas tran vctrl_max max v(xdut.vctrl) from=199n to=215n
.meas tran vctrl_min min v(xdut.vctrl) from=199n to=215n
.meas tran vctrl_kick_mv param='1000*max(vctrl_max - vctrl_before, vctrl_before - vctrl_min)'
.meas tran vcm_before find par('(v(outp)+v(outn))/2') at=199n
.meas tran vcm_max max par('(v(outp)+v(outn))/2') from=199n to=215n
.meas tran vcm_min min par('(v(outp)+v(outn))/2') from=199n to=215n
.meas tran vcm_step_mv param='1000*max(vcm_max - vcm_before, vcm_before - vcm_min)'

.tran 2p 230n 0 5p
