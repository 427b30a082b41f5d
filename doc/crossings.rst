Crossings outside the signoff corners
=====================================

The five signoff corners pair slow transistors with low supply and fast ones with high supply,
and add both at 1.71 V and 105 C. The specification's ranges also allow the skewed transistor
corners, fast transistors cold at high supply, and passive corners against the transistor
corners. ``make crossings`` runs the whole-circuit benches at those points outside CI, from
``bench/crossings.toml``.

All figures below come from ``make crossings`` on this revision, with the whole circuit
simulated from the extracted macro (the loop-gain bench from the extracted blocks) and 2 pF of
trace unless stated.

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
     - 679.6
     - 679.9
     - 677.8
     - 674.4
     - 680.0
   * - VCM ripple, 1 Gb/s (mV)
     - 27.8
     - 27.0
     - 34.5
     - 25.6
     - 30.5
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase margin, 0 and 5 pF (deg)
     - 80.0, 75.1
     - 79.5, 74.0
     - 77.1, 70.7
     - 79.7, 74.9
     - 79.7, 74.3
   * - settling after enable (ns)
     - 289.8
     - 206.7
     - 214.9
     - 124.9
     - 296.3
   * - A and B crossing error, rising and falling DATA (VDD)
     - **−0.064, −0.060**
     - 0.024, 0.027
     - 0.047, 0.023
     - −0.016, −0.042
     - −0.043, −0.013
   * - skew at the equal dead-time level, rising and falling DATA (ps)
     - **−12.4, 11.7**
     - 4.6, −5.1
     - 6.3, −3.1
     - −3.0, 7.6
     - −9.0, 2.7
   * - common-mode step, rising and falling DATA (mV)
     - **22.9, 23.0**
     - **22.5, 22.8**
     - **18.5, 19.3**
     - **21.2, 22.3**
     - **17.7, 16.1**
   * - supply current added with an output at 0 V (mA)
     - 9.5 to 13.0
     - 9.9 to 14.0
     - 11.1 to 14.1
     - 10.9 to 14.5
     - 8.8 to 11.9
   * - current between the shorted outputs (mA)
     - 3.50
     - 3.50
     - 3.51
     - 3.51
     - 3.49
   * - output current with EN low, output at 0 V or VDD (µA)
     - 0.001
     - 0.008
     - 0.001
     - 0.89
     - 0.0003

Bold figures miss their row. The common-mode step misses its 15 mV row here as at the signoff
corners, for the cause that the design notes record. The A and B crossing misses its ±0.05 VDD
row at sf (−0.064 and −0.060 VDD), and the skew there its 10 ps row (−12.4 and 11.7 ps). Both
are listed in the pending list. Over the five points the crossing spans −0.064 to 0.047 VDD,
wider than the 0.1 VDD window, so no trim of the predriver's strengths alone fits all of them.
On the five blocks extracted apart, before the macro was drawn, the same points gave the same
misses within 0.001 VDD and 0.1 ps, so the macro's wiring of A and B moves neither.

The top-current limit holds the supply current added with an output at 0 V to 14.5 mA or less
at every point, against 24 mA. The passive points move vdiff and the common mode by
under 2 mV, because the only kit resistors and capacitors in the circuit are the divider's
res_high_po pair, the two Cc halves and the decoupling, and none of them sets a static level
but the divider's ratio.
