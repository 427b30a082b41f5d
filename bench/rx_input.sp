lvds_rx input capacitance, and supply current and DOUT while disabled
.include ../netlist/lvds_rx.spice

* enabled, driven differentially about 1.2 V with VID = +200 mV, for the ac run
vsup vdd 0 {vdd}
ibias vdd ibias 50u
vinp inp 0 dc 1.3 ac 0.5
vinn inn 0 dc 1.1 ac 0.5 180
xdut vdd 0 vdd inp inn ibias dout lvds_rx
cdout dout 0 50f

* disabled, inputs driven through 50 ohm and inputs open, each on its own supply
vsupdriven vdddriven 0 {vdd}
ibiasdriven vdddriven ibiasdriven 50u
vsrcp srcp 0 1.4
vsrcn srcn 0 1.0
rsrcp srcp drivenp 50
rsrcn srcn drivenn 50
xdriven vdddriven 0 0 drivenp drivenn ibiasdriven doutdriven lvds_rx
cdoutdriven doutdriven 0 50f
vsupopen vddopen 0 {vdd}
ibiasopen vddopen ibiasopen 50u
xopen vddopen 0 0 openp openn ibiasopen doutopen lvds_rx
cdoutopen doutopen 0 50f

.control
* Im(Y)/omega of each input at 500 MHz, which leaves out the termination's resistance
ac lin 1 500meg 500meg
let omega = 2*pi*real(frequency)
let input_cap_pf = 1e12*imag(-i(vinp)/v(inp))/omega
print input_cap_pf
let input_cap_pf = 1e12*imag(-i(vinn)/v(inn))/omega
print input_cap_pf

* the bench's own 50 uA into IBIAS is left out
save i(vsupdriven) i(vsupopen) v(vdd) v(doutdriven) v(doutopen)
tran 1n 1u 0 5n
meas tran supply avg v(vdd) from=0.8u to=1u
meas tran isup_driven avg i(vsupdriven) from=0.8u to=1u
meas tran isup_open avg i(vsupopen) from=0.8u to=1u
meas tran dout_driven avg v(doutdriven) from=0.8u to=1u
meas tran dout_open avg v(doutopen) from=0.8u to=1u
let en_low_current_ua = -1e6*isup_driven - 50
print en_low_current_ua
let en_low_current_ua = -1e6*isup_open - 50
print en_low_current_ua
let dout_en_low_frac = dout_driven/supply
print dout_en_low_frac
let dout_en_low_frac = dout_open/supply
print dout_en_low_frac
quit
.endc
