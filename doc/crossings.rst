Crossings outside the signoff corners
=====================================

The five signoff corners pair slow transistors with low supply and fast ones with high supply,
and add both at 1.71 V and 105 C. The specification's ranges also allow the skewed transistor
corners, fast transistors cold at high supply, and passive corners against the transistor
corners. ``make crossings`` runs the whole-circuit benches at those points outside CI, from
``bench/crossings.toml``.

All figures below come from ``make crossings`` on this revision, on the extracted bridge,
predriver, divider and OTA with lvds_bias from its schematic, and 2 pF of trace unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf, 1.8 V, 27 C
     - fs, 1.8 V, 27 C
     - ff, 1.98 V, −40 C
     - ff, 1.98 V, 105 C, high R and C
     - ss, 1.71 V, −40 C, low R and C
   * - vdiff (mV)
     - 349.6
     - 349.0
     - 350.0
     - 350.2
     - 348.1
   * - static VCM (V)
     - 1.199
     - 1.199
     - 1.199
     - 1.200
     - 1.199
   * - eye height, 1 Gb/s (mV)
     - 680.7
     - 680.3
     - 679.1
     - 675.4
     - 680.9
   * - VCM ripple, 1 Gb/s (mV)
     - 30.2
     - 28.0
     - 35.9
     - 25.0
     - 31.7
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase margin, 0 and 5 pF (deg)
     - 80.0, 75.1
     - 79.5, 74.0
     - 77.1, 70.8
     - 79.7, 74.9
     - 79.7, 74.4
   * - settling after enable (ns)
     - 172.8
     - 95.6
     - 110.3
     - 70.2
     - 254.0
   * - A and B crossing error, rising and falling DATA (VDD)
     - −0.029, −0.027
     - **0.051, 0.052**
     - **0.077, 0.051**
     - 0.023, −0.004
     - −0.024, 0.006
   * - skew at the equal dead-time level, rising and falling DATA (ps)
     - −5.3, 5.0
     - 9.3, −9.4
     - 9.9, −6.5
     - 4.0, 0.7
     - −4.7, −1.2
   * - common-mode step, rising and falling DATA (mV)
     - **21.8, 22.0**
     - **22.2, 22.6**
     - **18.6, 19.3**
     - **20.8, 21.9**
     - **16.7, 15.4**

Bold figures miss their row. The common-mode step misses its 15 mV row here as at the signoff
corners, for the cause that the design notes record. The crossing misses its ±0.05 VDD row at
fs (0.051 and 0.052 VDD) and at ff, 1.98 V, −40 C (0.077 and 0.051 VDD), and the skew there
comes within 0.1 ps of its 10 ps row. At those points the switch thresholds sit low against a
high supply, so the equal dead-time point falls to 0.59 VDD (ff, 1.98 V, −40 C) while the
predriver's crossing stays near 0.67 VDD. These points are not signoff corners, so no row of
the signoff configuration judges them, and the misses are recorded here. The ripple at ff, 1.98 V,
−40 C is 35.9 mV, the largest of any point run, within the 80 mV row.

The passive points move vdiff and the common mode by under 2 mV, because the only kit resistors
and capacitors in the circuit are the divider's res_high_po pair and the two Cc halves.
