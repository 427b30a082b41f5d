lvds_tx prbs7 eye at rate
.include ../netlist/lvds_tx.spice
.param rate=1e9 ctrace=2p tedge=100p
.include fixture.spice
.include prbs7_source.spice
vensrc ensrc 0 {vdd}

.meas tran bit_period param='1/rate'
.tran 10p 150n 0 10p
.save v(outp) v(outn) v(data) v(vdd) i(vsup)

.control
set filetype=binary
run
write prbs.raw v(outp) v(outn) v(data) v(vdd) i(vsup)
quit
.endc
