lvds_rx termination, differential resistance INP to INN
.include ../netlist/lvds_rx.spice

* 350 mV across at 1.2 V of common mode, about what lvds_tx drives into it
vinp inp 0 1.375
vinn inn 0 1.025
xdut inp inn vtc 0 lvds_rx_termination

.control
op
let termination_ohm = (v(inp) - v(inn))/(-i(vinp))
print termination_ohm
quit
.endc
.end
