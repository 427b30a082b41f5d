Crossings outside the signoff corners
=====================================

The signoff corners pair slow transistors with cold and low supply, and fast ones with hot and
high supply. The specification's ranges also allow slow and hot at low supply, fast and hot at
low supply, and passive corners against the transistor corners. ``make crossings`` runs the
whole-circuit benches at those points outside CI. The slow and hot point is also kept as rows
of ``signoff/lvds_tx.toml``, so CI runs it too.

All figures below come from ``make crossings`` on the schematic netlists with estimated wire
loads (2 pF of trace unless stated). The passive points are the corners of
``bench/passives.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, 105 C
     - ff, 1.71 V, 105 C
     - ff, 1.98 V, 105 C, high R and C
     - ss, 1.71 V, −40 C, low R and C
   * - vdiff (mV)
     - 352.5
     - 345.7
     - 346.6
     - 352.9
   * - static VCM (V)
     - 1.1976
     - 1.1968
     - 1.1979
     - 1.1980
   * - MPT saturation margin (mV)
     - 82.4
     - 77.0
     - 358.0
     - 150.4
   * - VCTRL inside the OTA's range, high and low side (mV)
     - 388.0, 547.0
     - 185.8, 698.8
     - 164.2, 986.7
     - 687.7, 425.3
   * - eye height, 1 Gb/s (mV)
     - 681.7
     - 670.4
     - 665.4
     - 687.9
   * - VCM ripple, 1 Gb/s (mV)
     - 45.8
     - 54.1
     - 47.4
     - 31.5
   * - bit errors
     - 0
     - 0
     - 0
     - 0
   * - phase margin, 0 and 5 pF (deg)
     - 85.4, 81.4
     - 84.1, 78.5
     - 83.3, 77.9
     - 83.6, 77.6
   * - settling after enable (ns)
     - 117.1
     - 79.4
     - 62.0
     - 186.8
   * - A and B crossing error, rising and falling DATA (VDD)
     - −0.029, −0.037
     - **−0.059, −0.099**
     - not run
     - not run
   * - skew at the equal dead-time level, rising and falling DATA (ps)
     - −6.3, 8.1
     - **−12.3, 20.9**
     - not run
     - not run

Every figure meets its row but the crossing and skew at ff, 1.71 V and 105 C, which are
listed as unmet in ``signoff/pending``. There the equal dead-time point rises to 0.689 VDD,
because the switch thresholds are low while the supply is low, and the predriver's crossing
does not follow it. The ripple that the misplaced crossing causes is 54.1 mV, within the
80 mV limit. A crossing that tracks the switch thresholds would need a replica of them in the
predriver, which the present design does not have.

The switch-gate crossing was not run at the passive points, because the predriver holds no
resistor or capacitor of the kit.
