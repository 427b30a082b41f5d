Package ripple, third attempt: the bound of any decoupling
==========================================================

To find what decoupling between VDD and VSS can achieve at all, lvds_decap was replaced by an
ideal 1 nF in series with 0.1 ohm, and, for the other end, by nothing. The runs were made with
``signoff sim`` of the package bench at ss_cold on the extracted drawn blocks.

==================== ============ ========== ============= ==============
Decoupling           VCM ripple   Eye        VDD - VSS     Ripple to 1 GHz
==================== ============ ========== ============= ==============
none                 125.5 mV     674.8 mV   312.8 mV      23.4 mV
ideal 80 pF, 3 ohm   95.8 mV      684.4 mV   38.0 mV       13.5 mV
lvds_decap           95.9 mV      684.7 mV   38.9 mV       13.6 mV
ideal 1 nF, 0.1 ohm  99.3 mV      676.1 mV   6.6 mV        16.5 mV
==================== ============ ========== ============= ==============

Result: the ripple row stays unmet at ss_cold with any decoupling between VDD and VSS. The
drawn decoupling already does what an ideal 80 pF through 3 ohm does. The remaining 96 mV is
the die ringing against the package near 5 GHz with VDD and VSS in phase, excited at each
output edge, and only the predriver's peak current and the common-mode step per edge are
left to reduce it.
