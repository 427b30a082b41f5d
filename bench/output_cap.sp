lvds_tx capacitance at each output pin, data high, 100 ohm across and no pad or trace
.include ../netlist/lvds_tx.spice
vsup vdd 0 {vdd}
vrefsrc refsrc 0 1.2
rref refsrc vref 50
ibias vdd ibias 50u
vensrc ensrc 0 {vdd}
ren ensrc en 50
vdatasrc datasrc 0 {vdd}
rdata datasrc data 50
xdut vdd 0 en data vref ibias outp outn lvds_tx
rload outp outn 100
idiff outn outp dc 0 ac 1

.control
op
ac dec 20 10meg 2g

* differential admittance less the load, so cd is half the capacitance of one side
let yd = 1/(v(outp) - v(outn)) - 0.01
let cd = imag(yd)/(2*pi*frequency)
meas ac cd_edge find cd at=500meg
let cside_pf = 2e12*cd_edge
print cside_pf
quit
.endc
