* lvds_rx top level

.include lvds_rx_bias.spice
.include lvds_rx_termination.spice
.include lvds_rx_divider.spice
.include lvds_rx_preamp.spice
.include lvds_rx_comparator.spice
.include lvds_rx_output.spice

.subckt lvds_rx VDD VSS EN INP INN IBIAS DOUT
xbias VDD VSS IBIAS EN ENBUF VBN VB lvds_rx_bias
xtermination INP INN VTC VSS lvds_rx_termination
xdivider INP INN VB DP DN VSS lvds_rx_divider
xpreamp VDD VSS DP DN PP PN VBN lvds_rx_preamp
xcomparator VDD VSS PP PN CP CN VBN lvds_rx_comparator
xoutput VDD VSS CP CN ENBUF DOUT lvds_rx_output
.ends lvds_rx
