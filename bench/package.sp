lvds_tx prbs7 at 1 Gb/s with VDD and VSS through a wire-bonded package
.include ../netlist/lvds_tx.spice
.param rate=1e9 ctrace=2p tedge=100p
.include prbs7_source.spice

* board supply, then 1 nH and 0.2 ohm to each of the die's rails
vsup supply 0 {vdd}
lpkgvdd supply bondvdd 1n
rpkgvdd bondvdd vdd 0.2
lpkgvss vss bondvss 1n
rpkgvss bondvss 0 0.2

* sources on the die's own supply and ground, as on silicon
vrefsrc refsrc vss 1.2
rref refsrc vref 50
ibias vdd ibias 50u
vensrc ensrc vss {vdd}
ren ensrc en 50
* the generated PRBS7 source is tied to node 0, so it is copied onto the die's ground
edata datadie vss datasrc 0 1
rdata datadie data 50

xdut vdd vss en data vref ibias outp outn lvds_tx

* pad on the die's ground, trace on the board's, 100 ohm across
cpadp outp vss 1p
cpadn outn vss 1p
ctracep outp 0 {ctrace}
ctracen outn 0 {ctrace}
rload outp outn 100

.meas tran bit_period param='1/rate'
.tran 10p 150n 0 10p
.save v(outp) v(outn) v(data) v(vdd) v(vss) i(vsup)

.control
set filetype=binary
run
write package.raw v(outp) v(outn) v(data) v(vdd) v(vss) i(vsup)
quit
.endc
