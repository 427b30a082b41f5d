Common-mode step, second attempt: 300 um PMOS switches, 2600 um top source
==========================================================================

The top source was widened to 2600 um to give back the saturation margin that the 300 um
switches took in the first attempt. The kick bench on the schematic netlists gave a
common-mode step of 23.2 to 30.5 mV at one data edge over the signoff corners, against the
15 mV row. The wider top source adds capacitance at TOP, which held the step up.

Result: both step rows unmet.
