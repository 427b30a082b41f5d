Common-mode step, first attempt: 300 um PMOS switches, 2000 um top source
==========================================================================

The PMOS switches were narrowed from 500 to 300 um (l = 0.15 um) to cut their channel charge,
with the top source left at 2000/0.35 um. The kick bench on the schematic netlists gave a
common-mode step of 21.4 to 30.8 mV at one data edge over the signoff corners, against the
15 mV row, and the dc bench left only 53 mV of top-source saturation margin at ff, 1.71 V,
105 C, because the narrower switches drop more of the headroom.

Result: both step rows unmet. The switches' channel charge, W L Cox (V_SG - abs(V_tp)), still
sets the step, and a narrower switch needs more of the top source's headroom at the same
current.
