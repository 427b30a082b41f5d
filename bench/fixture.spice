* supplies and references
vsup vdd 0 {vdd}
vrefsrc refsrc 0 1.2
rref refsrc vref 50
ibias vdd ibias 50u

* inputs through the source impedance
ren ensrc en 50
rdata datasrc data 50

xdut vdd 0 en data vref ibias outp outn lvds_tx

* pad plus trace on each side, 100 ohm across
cloadp outp 0 {1p+ctrace}
cloadn outn 0 {1p+ctrace}
rload outp outn 100
