Crossings outside the signoff corners
=====================================

The five signoff corners pair slow transistors with low supply and fast ones with high supply,
and add both at 1.71 V and 105 C. The specification's ranges also allow the skewed transistor
corners, fast transistors cold at high supply, and passive corners against the transistor
corners. ``make crossings`` runs the whole-circuit benches at those points outside CI, from
``bench/crossings.toml``.

All figures below come from ``make crossings`` on this revision, with all five blocks simulated
from their extracted layouts and 2 pF of trace unless stated. The disabled bench was run again
alone at each point (``signoff sim bench/crossings.toml disabled --corner POINT``), because its
first run left the row unjudged for want of ``as_printed``. The figures are the same.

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
     - 1.200
     - 1.200
     - 1.199
   * - eye height, 1 Gb/s (mV)
     - 680.6
     - 680.8
     - 678.5
     - 675.2
     - 680.8
   * - VCM ripple, 1 Gb/s (mV)
     - 27.8
     - 27.2
     - 34.5
     - 25.8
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
     - 288.5
     - 205.5
     - 213.4
     - 124.6
     - 294.6
   * - A and B crossing error, rising and falling DATA (VDD)
     - **−0.065, −0.061**
     - 0.025, 0.027
     - 0.048, 0.024
     - −0.017, −0.043
     - −0.044, −0.013
   * - skew at the equal dead-time level, rising and falling DATA (ps)
     - **−12.4, 11.6**
     - 4.6, −5.0
     - 6.3, −3.1
     - −3.0, 7.7
     - −8.9, 2.6
   * - common-mode step, rising and falling DATA (mV)
     - **23.1, 23.3**
     - **22.8, 23.1**
     - **18.6, 19.5**
     - **21.5, 22.6**
     - **18.0, 16.4**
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
row at sf (−0.065 and −0.061 VDD), and the skew there its 10 ps row (−12.4 and 11.6 ps). Both
are listed in the pending list. Over the five points the crossing spans −0.065 to 0.048 VDD,
wider than the 0.1 VDD window, so no trim of the predriver's strengths alone fits all of them.
The predriver's enable headers and the re-trimmed stage before the final inverters brought fs
and ff, 1.98 V, −40 C into the window, where the previous revision missed them (0.051, 0.052
and 0.077, 0.051 VDD), and moved sf down from −0.029 and −0.027 VDD.

The top-current limit holds the supply current added with an output at 0 V to 14.5 mA or less
at every point, against 24 mA. The passive points move vdiff and the common mode by
under 2 mV, because the only kit resistors and capacitors in the circuit are the divider's
res_high_po pair and the two Cc halves.
