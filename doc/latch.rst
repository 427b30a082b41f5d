Predriver latch
===============

The predriver's final inverters drive A and B, the switch gates of the two bridge legs, and a
cross-coupled latch sits between the two gate nets. Its nfets are an eighth of the final nfet
(3 um) and its pfets twice that (6 um). The latch holds each gate until the other has moved,
so neither edge runs ahead of the other, and its nfet-heavy pair pulls the crossing down
against stage -1, whose long pfet lifts it. Stage -1 and the latch together set the crossing at
the middle of the window in which all four switches are off.

``make latch-effect`` shows what the latch does. It copies the project, applies
``bench/no_latch.patch`` to the copy, which leaves the four latch devices out of the predriver
layout while their wiring stays drawn, redraws the predriver of both the product and the copy,
and runs the crossing, kick and prbs benches on the extracted blocks at the five corners (only
lvds_bias from its schematic). It fails if a figure is missing or if a run did not use the
extracted blocks.

Results
-------

The table is from ``make latch-effect`` on this revision. The product's figures equal those of
``signoff run signoff/lvds_tx.toml`` on the same revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - With the latch
     - Without the latch
   * - crossing error, rising DATA (VDD)
     - ±0.05
     - −0.023 to 0.023
     - −0.006 to 0.041
   * - crossing error, falling DATA (VDD)
     - ±0.05
     - −0.005 to 0.025
     - 0.008 to 0.041
   * - skew at the equal dead-time level, rising DATA (ps)
     - ±10
     - −4.4 to 3.9
     - −1.2 to 7.2
   * - skew at the equal dead-time level, falling DATA (ps)
     - ±10
     - −6.0 to 0.9
     - −9.8 to −1.4
   * - common-mode step, rising DATA (mV)
     - 15
     - 17.0 to 23.0
     - 16.3 to 22.6
   * - common-mode step, falling DATA (mV)
     - 15
     - 15.7 to 23.5
     - 15.1 to 22.8
   * - VCM ripple, PRBS7 at 1 Gb/s (mV)
     - 80
     - 25.0 to 31.1
     - 26.9 to 32.2
   * - eye height, PRBS7 at 1 Gb/s (mV)
     - 400
     - 677.6 to 681.7
     - 677.9 to 681.9

Without the latch the crossing sits 0.013 to 0.025 VDD higher at every corner and the worst
skew grows from 6.0 to 9.8 ps (falling DATA at ss_hot), 0.2 ps inside its limit. The latch
lowers the ripple by 0.9 to 1.9 mV at four corners and raises it by 0.4 mV at ff_hot_low. It
raises the common-mode step by 0.4 to 1.1 mV, because the step grows as the crossing comes down
to the equal dead-time point. The step is set by the PMOS switches' channel charge, as the
design notes record, and misses its 15 mV row with or without the latch. The eye moves by
0.3 mV or less.
