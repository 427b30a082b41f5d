* lvds_tx top level

.include lvds_bias.spice
.include lvds_predriver.spice
.include lvds_bridge.spice
.include lvds_divider.spice
.include lvds_ota.spice
.include lvds_decap.spice

.subckt lvds_tx VDD VSS EN DATA VREF IBIAS OUTP OUTN
xbias VDD VSS IBIAS EN ENBUF VBN VBNC VBO ILIM lvds_bias
xpredriver VDD VSS DATA ENBUF A B lvds_predriver
xbridge VDD VSS VCTRL A B OUTP OUTN VBN VBNC ENBUF lvds_bridge
xdivider OUTP OUTN VCMS VSS lvds_divider
xota VDD VSS VCMS VREF VCTRL OUTP OUTN VBO ENBUF ILIM lvds_ota
xdecap VDD VSS lvds_decap
.ends lvds_tx
