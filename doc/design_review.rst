Design review
=============

The plan of lvds_tx was reviewed against the specification before any design work, by
working concrete cases through it at the worst corner. Each row below gives the failing case,
its severity, the fix or the reason for none, and the run that covers it. The results are from
``signoff run signoff/lvds_tx.toml`` on the schematic netlists with estimated wire loads, plus
the crossing runs named in the row. No block is drawn yet, so no result is from an extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Cc from VCTRL to TOP. TOP falls up to 0.35 V at each data edge and about 0.9 of that
       reaches VCTRL, so the top source delivers several mA extra and VCM rises about 60 mV
       per edge. At ss_cold VCTRL is kicked below the OTA's range.
     - serious
     - Cc is two equal cap_mim_m3_1 halves (0.7 pF each) from VCTRL to OUTP and to OUTN.
     - prbs ``vcm_ripple``: 31.2 to 48.1 mV over the three corners. kick: VCTRL moves 14.6 mV
       (tt) and 12.7 mV (ss_cold) at one data edge. stab with 0 and 5 pF: 73.7 degrees or more.
   * - R2
     - MPT in triode. At ss_cold its output conductance turns each TOP fall into extra top
       current and a 30 to 70 mV common-mode step per edge.
     - serious
     - MPT saturated at every corner with V_SD − V_dsat of 50 mV or more.
     - dc ``mpt_saturation``: 150 mV at ss_cold, 82 mV at ss 1.71 V 105 C.
   * - R3
     - MPT of 140 µm pfet_01v8 carries about 0.2 mA at ss_cold against a 3.7 mA tail, so the
       OTA rails and VCM collapses.
     - serious
     - MPT is pfet_01v8_lvt. It became 2000/0.5 µm rather than the planned 0.4 to 0.6 mm at
       L = 0.35 µm, because no width at 0.35 µm met both the saturation margin when hot and
       the VCTRL range at ff_hot (design notes).
     - dc ``vctrl_range_high`` 164 mV (ff_hot), ``vctrl_range_low`` 425 mV (ss_cold).
       ``vcm_static`` 1.1979 to 1.1981 V, ``vcm_static_mismatch`` 1.1921 to 1.2040 V.
   * - R4
     - The VCTRL pull-up gated by ENB conducts while enabled and holds VCTRL at VDD, and
       VCTRL floats while disabled.
     - serious
     - The pull-up gate is ENBUF, a buffered EN from lvds_bias.
     - enable ``vctrl_disabled``: under 0.001 mV from VDD at every corner. ``idle_current``:
       15.7 µA at ff_hot, 0.02 µA at tt. ``vcm_static`` met.
   * - R5
     - Switches sized to a 0.25 pF gate budget leave BOT at 0.45 to 0.6 V at ss_cold, below
       what the tail and cascode need.
     - serious
     - Switches sized first at ss_cold: MP 500/0.15 µm, MN 200/0.15 µm, final predriver
       stages sized for about 0.5 pF per leg.
     - dc ``bot_headroom`` 0.718 V and ``tail_saturation`` 134 mV at ss_cold.
       ``supply_power`` 8.41 mW at tt. Crossing bench (whole circuit): switch-gate edges of
       48.5 to 58.4 ps (tt), 59.0 to 61.1 ps (ss_cold) and 44.8 to 59.0 ps (ff_hot), 20 to
       80 %.
   * - R6
     - The NMOS switch is no cascode at tt and ff_hot. BOT exceeds the low output level, so MN
       is in triode and BOT exchanges about 0.1 pC with the outputs at each edge.
     - minor
     - Accepted and budgeted.
     - prbs ``vcm_ripple`` at ff_hot: 48.1 mV against 80 mV.
   * - R7
     - A fixed crossing target of 0.65 VDD leaves a 20 to 40 mV step at ss_cold, because the
       equal dead-time point moves with the corner.
     - minor
     - The crossing is set by the ratio of the stage before the final inverters. The target
       of each corner is taken from the switch thresholds with body effect at the moment.
     - crossing bench, targets 0.615 (tt), 0.577 (ss_cold) and 0.630 (ff_hot) VDD. Crossing
       error 0.043 VDD at most. At ff, 1.71 V and 105 C the error is 0.099 VDD, which is
       listed as unmet in the pending list.
   * - R8
     - The A and B paths differ by one inversion, so the skew moves in opposite directions for
       rising and falling data.
     - minor
     - A transmission gate that is always on stands in for the missing inversion.
     - crossing bench, skew at the equal dead-time level: −3.7 to 7.0 ps at the three corners.
       At ff, 1.71 V and 105 C it is −12.3 and 20.9 ps, listed as unmet.
   * - R9
     - Power counted at twice the real switching rate, with too small a gate load.
     - minor
     - Recomputed with the real gate load.
     - prbs ``supply_power`` 8.41 mW at tt.
   * - R10
     - Rows that the specification sets on extracted layouts can pass on the hand-written
       schematics. A layout that adds unequal capacitance to A and B would raise the ripple
       while LVS still matches and prbs still simulates the schematic.
     - serious
     - The dc, prbs, stab, enable and model benches must run on the extracted bridge,
       predriver, divider and OTA, with only the bias as schematic, and fail on a missing or
       stale extraction.
     - Not built yet: no block is drawn. The rule stands in the pending list, and every
       figure above is marked as schematic.
   * - R11
     - The top source was sized cold, but its headroom is worst at ss, 1.71 V and 105 C,
       where the hole mobility is lower. The signoff corners omit that crossing.
     - serious
     - MP and MPT sized for ss at 1.71 V at both −40 and 105 C. Rows for dc and prbs at
       ss, 1.71 V, 105 C are kept in the configuration.
     - ss 1.71 V 105 C: ``mpt_saturation_slow_hot`` 82 mV, ``vcm_static_slow_hot``
       1.1976 V, ``vdiff_slow_hot`` 352 mV, eye 682 mV, ripple 45.8 mV, no bit errors.
