lvds_tx with an output held at 0 V and with the outputs shorted together
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}

* data high, low from 1.3 us, high again from 3.3 us
vdatasrc datasrc 0 pwl(0 {vdd} 1300n {vdd} 1300.1n 0 3300n 0 3300.1n {vdd})

* each short is 0 V through 0.1 ohm, switched in over 1 ns by its control source
* outp held: 500 to 900 ns (data high), 1700 to 2100 ns (data low)
* outn held: 2500 to 2900 ns (data low), 3300 to 3700 ns (data high)
* outputs together: 4100 to 4500 ns (data high)
vholdp holdp 0 pwl(0 0 500n 0 501n 1 900n 1 901n 0 1700n 0 1701n 1 2100n 1 2101n 0)
vholdn holdn 0 pwl(0 0 2500n 0 2501n 1 2900n 1 2901n 0 3300n 0 3301n 1 3700n 1 3701n 0)
vholdd holdd 0 pwl(0 0 4100n 0 4101n 1 4500n 1 4501n 0)
vreadp outp heldp 0
vreadn outn heldn 0
vreadd outp heldd 0
bholdp heldp 0 i = v(heldp)*(1e-9 + 10*v(holdp))
bholdn heldn 0 i = v(heldn)*(1e-9 + 10*v(holdn))
bholdd heldd outn i = v(heldd, outn)*(1e-9 + 10*v(holdd))

.tran 0.2n 4600n 0 1n

.control
save i(vsup) i(vreadp) i(vreadn) i(vreadd) v(outp) v(outn) v(xdut.vctrl)
run

* normal supply current in each data state
meas tran normal_high avg i(vsup) from=400n to=500n
meas tran normal_low avg i(vsup) from=1600n to=1700n

* supply current over the last 150 ns of each short
meas tran held_p_high avg i(vsup) from=750n to=900n
meas tran held_p_low avg i(vsup) from=1950n to=2100n
meas tran held_n_low avg i(vsup) from=2750n to=2900n
meas tran held_n_high avg i(vsup) from=3550n to=3700n
meas tran together avg i(vsup) from=4350n to=4500n
meas tran ripple_p_high pp i(vsup) from=750n to=900n
meas tran ripple_p_low pp i(vsup) from=1950n to=2100n
meas tran ripple_n_low pp i(vsup) from=2750n to=2900n
meas tran ripple_n_high pp i(vsup) from=3550n to=3700n
meas tran ripple_together pp i(vsup) from=4350n to=4500n
meas tran between avg i(vreadd) from=4350n to=4500n
meas tran vctrl_held find v(xdut.vctrl) at=900n

* vsup delivers negative current
foreach case held_p_high held_n_high
  let short_added_ma = 1000*(normal_high - $case)
  print short_added_ma
end
foreach case held_p_low held_n_low
  let short_added_ma = 1000*(normal_low - $case)
  print short_added_ma
end
let short_between_ma = 1000*abs(between)
print short_between_ma
foreach case ripple_p_high ripple_p_low ripple_n_low ripple_n_high ripple_together
  let short_ripple_ma = 1000*$case
  print short_ripple_ma
end
let normal_ma = -1000*normal_high
let vctrl_held_v = vctrl_held
print normal_ma vctrl_held_v
quit
.endc
