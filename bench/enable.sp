lvds_tx enable from the disabled state
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 pwl(0 0 50n 0 50.1n {vdd})
vdatasrc datasrc 0 {vdd}

* idle figures leave out the bench's own 50 uA into IBIAS
.meas tran isup_disabled avg i(vsup) from=30n to=45n
.meas tran idle_ua param='-isup_disabled*1e6 - 50'
.meas tran vctrl_off find v(xdut.vctrl) at=45n
.meas tran vctrl_disabled_mv param='1000*(vdd - vctrl_off)'

.tran 0.2n 1.3u 0 1n
.save v(outp) v(outn) v(en) v(vdd) v(xdut.vctrl) i(vsup)

.control
set filetype=binary
run
write enable.raw v(outp) v(outn) v(en)
quit
.endc
