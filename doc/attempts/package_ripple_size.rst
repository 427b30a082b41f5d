Package ripple, second attempt: twice the decoupling
====================================================

The decoupling was doubled to 149 pF (940 MOS fingers of 7.6/2 um and 24 MIM plates of
25.1 x 28.4 um), damped by 3 and by 1.5 ohm of met2. The area would have grown to about
0.022 mm2. Both runs were made with ``signoff sim`` of the package bench at ss_cold on the
extracted drawn blocks, with lvds_decap from its schematic.

============ ============ ========== ============= ==============
Damping      VCM ripple   Eye        VDD - VSS     Ripple to 1 GHz
============ ============ ========== ============= ==============
3 ohm        96.8 mV      681.1 mV   28.3 mV       13.3 mV
1.5 ohm      98.1 mV      678.9 mV   25.2 mV       14.7 mV
============ ============ ========== ============= ==============

Result: the ripple row stays unmet at ss_cold. Twice the capacitance cut VDD - VSS from 38.9
to 25 to 28 mV and left the ripple where it was, for the reason given in the first attempt.
