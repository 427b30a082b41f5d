Common-mode step, third attempt: 250 um PMOS switches, 2800 um top source
=========================================================================

The PMOS switches are 250 um and the top source 2800/0.5 um, the narrowest switches that keep
50 mV of top-source saturation margin at ff, 1.71 V, 105 C at l = 0.5 um. This is the design
that stands. The kick bench gave 21.5 to 27.3 mV on the schematic netlists and, with all five
blocks drawn, 16.2 to 23.7 mV on the extracted blocks over the five signoff corners
(``signoff run signoff/lvds_tx.toml``), against the 15 mV row.

Result: both step rows unmet. For a given static drop the channel charge of a triode switch is
set by L squared over the mobility, so neither a narrower switch (headroom) nor an hvt switch
(40 mV at 750 um) helps. A switch-gate low level near 0.4 V, which a reduced-swing final stage
would give, is the remaining lever (9 mV with ideal ramps).
