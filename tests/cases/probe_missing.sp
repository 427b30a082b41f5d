probes of one net that lvds_tx has and two that it lacks
.include ../../netlist/lvds_tx.spice
.include ../../bench/fixture.spice

.param ctrace=2p
.control
op
print v(xdut.vctrl) v(xdut.xbridge.nowhere) v(xdut.outp)
.endc
.end
