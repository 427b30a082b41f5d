lvds_rx PRBS7 from a bench source at rate, vid and vcm
.include ../netlist/lvds_rx.spice
.param rate=1e9 tedge=100p vid=0.2 vcm=1.2
.include prbs7_source.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
ven en 0 {vdd}
xdut vdd 0 en inp inn ibias dout lvds_rx
cdout dout 0 50f

* the open-circuit swing is twice vid, so VID at the pins is vid into 100 ohm
vcmp cmp 0 {vcm-vid}
vcmn cmn 0 {vcm+vid}
esrcp srcp cmp datasrc 0 {2*vid/vdd}
esrcn srcn cmn datasrc 0 {-2*vid/vdd}
rsrcp srcp inp 50
rsrcn srcn inn 50

.meas tran bit_period param='1/rate'
.tran 10p 150n 0 10p

.control
set filetype=binary
save v(inp) v(inn) v(dout) v(vdd) i(vsup)
run
write rx_prbs.raw v(inp) v(inn) v(dout) v(vdd) i(vsup)
quit
.endc
