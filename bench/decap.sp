lvds_decap capacitance and series resistance from its impedance
.include ../netlist/lvds_decap.spice

vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 lvds_decap

.ac dec 20 10meg 3g

.control
run
let impedance = -v(vdd) / i(vsup)
let decap_pf = -1e12 / (2 * pi * frequency * imag(impedance))
let esr_ohm = real(impedance)
meas ac decap_100m_pf find decap_pf at=100meg
meas ac decap_1g_pf find decap_pf at=1g
meas ac esr_100m_ohm find esr_ohm at=100meg
meas ac esr_1g_ohm find esr_ohm at=1g
echo "decap_pf = $&decap_100m_pf"
echo "decap_pf = $&decap_1g_pf"
echo "esr_ohm = $&esr_100m_ohm"
echo "esr_ohm = $&esr_1g_ohm"
quit
.endc
.end
