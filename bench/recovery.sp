lvds_tx recovery of the common mode after OUTP is released from 0 V
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 {vdd}

* outp held at 0 V through 0.1 ohm from 300 to 800 ns, data high
vhold hold 0 pwl(0 0 300n 0 301n 1 800n 1 801n 0)
vread outp held 0
bhold held 0 i = v(held)*(1e-9 + 10*v(hold))

.tran 0.2n 2000n 0 1n
.save v(outp) v(outn) v(hold)

.control
set filetype=binary
run
write recovery.raw v(outp) v(outn) v(hold)
quit
.endc
