Package ripple, first attempt: damping of the decoupling
========================================================

The decoupling (74.5 pF of short-channel MOS and MIM) was damped by 1.5 and by 6 ohm of met2
in place of 3 ohm, to move the VCM ripple of the package bench at ss_cold under 80 mV. Both
runs were made with ``signoff sim`` of the package bench at ss_cold on the extracted drawn
blocks, with lvds_decap from its schematic.

============ ============ ========== ============= ==============
Damping      VCM ripple   Eye        VDD - VSS     Ripple to 1 GHz
============ ============ ========== ============= ==============
1.5 ohm      96.6 mV      683.3 mV   42.6 mV       14.4 mV
3 ohm        95.9 mV      684.7 mV   38.9 mV       13.6 mV
6 ohm        94.7 mV      682.7 mV   46.3 mV       13.0 mV
============ ============ ========== ============= ==============

At tt, 6 ohm gave 80.4 mV of ripple against 81.7 mV with 3 ohm, and 63.4 mV on VDD - VSS.

Result: the ripple row stays unmet at ss_cold and tt. The damping moves the die's VDD - VSS
but not the ripple, because the ripple is a ring near 5 GHz in which VDD and VSS move together
against the board (about 180 mV peak-to-peak each at ss_cold). The outputs follow it through
the pads' capacitance on the die's ground. A capacitor between VDD and VSS carries no current
in that mode.
