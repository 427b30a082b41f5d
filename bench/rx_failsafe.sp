lvds_rx output with open, shorted and idle inputs
.include ../netlist/lvds_tx.spice
.include ../netlist/lvds_rx.spice
.param trelease=300n tstop=10u

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 50n 0 50.1n {vdd})

* open: driven to about -200 mV of VID until trelease, then left open, so DOUT
* must come back high from a low output
ibiasopen vdd ibiasopen 50u
xopen vdd 0 en openp openn ibiasopen doutopen lvds_rx
cdoutopen doutopen 0 50f
vdrivep drivep 0 1.0
vdriven driven 0 1.4
vrelease release 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
sopenp drivep openp release 0 relay
sopenn driven openn release 0 relay
.model relay sw vt=0.9 vh=0.1 ron=50 roff=1e12

* shorted: INP and INN tied together and to nothing else
ibiasshort vdd ibiasshort 50u
xshort vdd 0 en short short ibiasshort doutshort lvds_rx
cdoutshort doutshort 0 50f

* idle: a disabled lvds_tx through its pads, data held low
vrefsrc refsrc 0 1.2
rref refsrc vref 50
itxbias vdd txbias 50u
xtx vdd 0 0 0 vref txbias txp txn lvds_tx
cpadtxp txp 0 1p
cpadtxn txn 0 1p
cpadrxp txp 0 1p
cpadrxn txn 0 1p
ibiasidle vdd ibiasidle 50u
xidle vdd 0 en txp txn ibiasidle doutidle lvds_rx
cdoutidle doutidle 0 50f

.meas tran release_time param='trelease'
.tran 1n {tstop} 0 10n

.control
set filetype=binary
save v(vdd) v(openp) v(openn) v(doutopen) v(short) v(doutshort) v(txp) v(txn) v(doutidle)
run
write rx_failsafe.raw v(vdd) v(openp) v(openn) v(doutopen) v(short) v(doutshort) v(txp) v(txn) v(doutidle)
quit
.endc
