lvds_tx to lvds_rx link, PRBS7 at rate
.include ../netlist/lvds_tx.spice
.include ../netlist/lvds_rx.spice
.param rate=1e9 ctrace=2p tedge=100p
.include prbs7_source.spice

vsup vdd 0 {vdd}
vensrc ensrc 0 {vdd}

* transmitter as in the prbs bench
vrefsrc refsrc 0 1.2
rref refsrc vref 50
itxbias vdd txbias 50u
ren ensrc en 50
rdata datasrc data 50
xtx vdd 0 en data vref txbias outp outn lvds_tx

* pad and trace at the transmitter, pad at the receiver, lumped on one node a side
cpadtxp outp 0 1p
cpadtxn outn 0 1p
ctracep outp 0 {ctrace}
ctracen outn 0 {ctrace}
cpadrxp outp 0 1p
cpadrxn outn 0 1p

* receiver with its own termination
ibias vdd ibias 50u
xrx vdd 0 ensrc outp outn ibias dout lvds_rx
cdout dout 0 50f

* replica of one finger of the top source MPT, biased by copies of the probed nets as in the
* dc bench, because the extracted macro's devices are renumbered and have no vdsat to ask for
evdd rvdd 0 vdd 0 1
evctrl rvctrl 0 xtx.vctrl 0 1
etop rtop 0 xtx.xbridge.top 0 1
xrmpt rtop rvctrl rvdd rvdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.meas tran bit_period param='1/rate'
.tran 10p 150n 0 10p

.control
set filetype=binary
save v(data) v(outp) v(outn) v(dout) v(vdd) v(xtx.xbridge.top) @m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
run
let mpt_sat = v(vdd) - v(xtx.xbridge.top) - abs(@m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
write link.raw v(data) v(outp) v(outn) v(dout) v(vdd) mpt_sat
quit
.endc
