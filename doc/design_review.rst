Design review
=============

The plan of lvds_tx was reviewed against the specification before any design work, and the
first circuit was reviewed again before layout, by working concrete cases through it at the
worst corner. Each row below gives the failing case, its severity, the fix or the reason for
none, and the run that covers it. Unless a row says otherwise, the results are from
``signoff run signoff/lvds_tx.toml`` on this revision at the five corners (tt, ss_cold,
ss_hot, ff_hot and ff_hot_low), with the whole circuit simulated from the extracted macro. Rows
R19 to R22 were closed on the five separately extracted blocks before the macro was drawn, and
their figures were taken again from the macro's run. The receiver's faults (R23 to R28) are
answered by its first circuit, on the schematic, in ``signoff run signoff/lvds_rx.toml`` on
this revision at the same five corners, with lvds_tx extracted in the link. Those of the
low-swing mode (R29, R31 to R36) have no circuit yet and stand in the pending list.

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
     - prbs ``vcm_ripple``: 25.3 to 29.8 mV over the five corners. kick ``vctrl_kick``: 6.3 to 8.2 mV at one data edge. stab with 0 and 5 pF:
       72.0 degrees or more (ff_hot, 5 pF).
   * - R2
     - MPT in triode. At ss_cold its output conductance turns each TOP fall into extra top
       current and a 30 to 70 mV common-mode step per edge.
     - serious
     - MPT saturated at every corner with V_SD − V_dsat of 50 mV or more.
     - dc ``mpt_saturation``: 71.3 mV at ff_hot_low, 73.1 mV at ss_hot, 128.9 mV at ss_cold.
   * - R3
     - MPT of 140 µm pfet_01v8 carries about 0.2 mA at ss_cold against a 3.7 mA tail, so the
       OTA rails and VCM collapses.
     - serious
     - MPT is pfet_01v8_lvt, now 2800/0.5 µm. The planned 0.4 to 0.6 mm at L = 0.35 µm met
       either the saturation margin when hot or the VCTRL range at ff_hot, never both (design
       notes).
     - dc ``vctrl_range_high`` 125.4 mV (ff_hot), ``vctrl_range_low`` 450.4 mV (ss_cold). ``vcm_static``
       1.1985 to 1.1997 V, ``vcm_static_mismatch`` 1.1900 to 1.2081 V.
   * - R4
     - The VCTRL pull-up gated by ENB conducts while enabled and holds VCTRL at VDD, and
       VCTRL floats while disabled.
     - serious
     - The pull-up gate is ENBUF, a buffered EN from lvds_bias.
     - enable ``vctrl_disabled``: under 0.001 mV from VDD at every corner. ``idle_current``:
       32.3 µA at ff_hot, most of it the TOP pull-down of R20, and 0.07 µA at tt.
   * - R5
     - Switches sized to a 0.25 pF gate budget leave BOT at 0.45 to 0.6 V at ss_cold, below
       what the tail and cascode need.
     - serious
     - Switches sized first at ss_cold: MN 200/0.15 µm, MP first 500/0.15 µm and now
       250/0.15 µm (R13). The final predriver stages are sized for the switch gates and
       the drawn wiring.
     - dc ``bot_headroom`` 0.717 V and ``tail_saturation`` 130.9 mV at ss_cold. ``supply_power``
       8.27 mW at tt. Crossing bench: switch-gate edges of 50.3 to 90.5 ps over the five corners, 20 to 80 %.
   * - R6
     - The NMOS switch is no cascode at tt and ff_hot. BOT exceeds the low output level, so MN
       is in triode and BOT exchanges about 0.1 pC with the outputs at each edge.
     - minor
     - Accepted and budgeted. The step runs of R13 showed the NMOS side to carry about a fifth
       of the PMOS switches' channel charge.
     - prbs ``vcm_ripple`` at ff_hot: 26.8 mV against 80 mV.
   * - R7
     - A fixed crossing target of 0.65 VDD leaves a 20 to 40 mV step at ss_cold, because the
       equal dead-time point moves with the corner.
     - minor
     - The crossing is set by the stage before the final inverters and the latch. The target of
       each corner is taken from replica switch fingers biased at the probed TOP, BOT and
       outputs (R14).
     - crossing ``crossing_rising_data`` −0.042 to −0.017 VDD, ``crossing_falling_data`` −0.043 to −0.001 VDD, against ±0.05 VDD at the five corners.
   * - R8
     - The A and B paths differ by one inversion, so the skew moves in opposite directions for
       rising and falling data.
     - minor
     - A transmission gate that is always on stands in for the missing inversion.
     - crossing ``skew_rising_data`` −8.8 to −3.1 ps, ``skew_falling_data`` 0.2 to 7.8 ps, at the equal
       dead-time level.
   * - R9
     - Power counted at twice the real switching rate, with too small a gate load.
     - minor
     - Recomputed with the real gate load.
     - prbs ``supply_power`` 8.27 mW at tt.
   * - R10
     - Rows that the specification sets on extracted layouts can pass on the hand-written
       schematics. A layout that adds unequal capacitance to A and B would raise the ripple
       while LVS still matches and prbs still simulates the schematic.
     - serious
     - The whole-circuit benches run on the extracted macro, and the stab bench on the
       extracted blocks. The drawn blocks' schematics hold no estimated wire loads.
     - Every row above and below comes from the extracted macro or blocks. The predriver's drawn wiring
       moved the crossing, as the design notes record.
   * - R11
     - The top source was sized cold, but its headroom is worst at ss, 1.71 V and 105 C,
       where the hole mobility is lower.
     - serious
     - MP and MPT sized for ss at 1.71 V at both −40 and 105 C. That point is now the locked
       corner ss_hot, so its own rows were dropped.
     - ``mpt_saturation`` at ss_hot: 73.1 mV.
   * - R12
     - The cross-coupled latch did no work: deleting it moved the crossing by 0.004 VDD and the
       skew by 0.5 ps at tt.
     - serious
     - The latch is sized to pull the slower gate through the crossing, so that it sets the
       crossing and aligns the A and B edges.
     - ``make latch-effect`` (extracted, five corners), recorded in Predriver latch: the latch
       lowers the crossing by 0.013 to 0.025 VDD, the worst skew is 6.0 ps with it and 9.8 ps
       without, and the ripple is 0.9 to 1.9 mV lower at four corners.
   * - R13
     - The common mode jumped about +30 mV at every data edge, always upward, and more when
       hot, with the cause unknown.
     - serious
     - Found by runs to be the channel charge of the PMOS switches (design notes). MP went from
       500 to 250 µm and MPT from 2000 to 2800 µm to keep its margin. Own rows
       ``vcm_step_rising_data`` and ``vcm_step_falling_data`` at every corner.
     - kick: 17.9 to 23.8 mV (rising) and 16.4 to 24.1 mV (falling) against 15 mV, unmet after three recorded
       attempts and listed in the pending list. The PRBS7 ripple at ff_hot_low fell from
       54.1 mV on the first circuit to 29.7 mV.
   * - R14
     - The dc and crossing benches read device parameters of drawn blocks, which extraction
       renumbers.
     - serious
     - dc and crossing take headroom and thresholds from net voltages and from replica kit
       devices in the bench, one finger of each probed device biased by copies of its nets.
     - Every locked and own row prints a figure on the extracted macro at every corner in
       this run. On the schematic at tt the replica switch fingers give the same crossing
       target as the bridge's own devices (within 0.0005 VDD at every corner).
   * - R15
     - Extraction is capacitance only, so a thin strap on VDD or TOP could take the top
       source's margin while every extracted row still passes.
     - serious
     - The output-current nets of the bridge are drawn for under 10 mV at 3.7 mA, fed from
       both ends, and ``make layout`` prints each drop from the drawn geometry. The macro
       joins lvds_bias's VSS bus to the bridge's tail source bus along its whole width, and
       its own straps are drawn and printed in the same way.
     - Printed drops in the bridge: VDD 0.57, TOP 1.75, OUTP and OUTN 1.25, BOT 1.18, TAIL 0.65 and VSS 0.54 mV. In the macro: VDD 2.98, VSS 2.32, OUTP and OUTN 3.18 mV. ``mpt_saturation_drawn`` (margin less the macro's VDD strap and the bridge's VDD and TOP drops):
       67.8 mV at ss_hot and 66.0 mV at ff_hot_low.
   * - R16
     - ss 1.71 V 105 C and ff 1.71 V 105 C were not signoff corners.
     - serious
     - Both are locked corners now (ss_hot and ff_hot_low), with the mismatch row at each.
     - This run, five corners, 30 mismatch samples at each.
   * - R17
     - Voltage injection at VCMS, driven from about 10 kΩ into about 60 fF, reads the phase
       margin a few degrees high.
     - minor
     - stab by Tian's method at the same point, with the voltage-injection margin printed
       beside it.
     - stab at tt with 5 pF: 74.6 degrees by Tian's method against 78.0 degrees by voltage injection alone, so injection alone reads 3.4 degrees high. vref_step at tt (``signoff sim signoff/lvds_tx.toml vref_step --at ctrace=5e-12``, extracted): no overshoot and a 17.7 ns rise, as a loop with 75 degrees of margin should give. Over the five corners the margin is 72.0 to 82.6 degrees.
   * - R18
     - The kick row ran only at tt and ss_cold.
     - minor
     - kick runs at every corner.
     - ``vctrl_kick`` 6.3 to 8.2 mV at one data edge.
   * - R19
     - An output held at 0 V collapses the common mode, the amplifier pulls VCTRL to about
       13 mV and the top source turns fully on: 25 to 56 mA more supply current over the
       corners against 24 mA for an LVDS driver, on output-current nets drawn for 3.7 mA.
     - serious
     - A 2.8/0.5 µm pfet_01v8_lvt replica of the top source in lvds_ota, with its gate on
       VCTRL, is mirrored onto ILIM against a 20 µA reference from lvds_bias. The excess
       pulls VCTRL up through 12 pull-up fingers, which limits the top current near 10 mA.
     - short ``short_circuit_current``: 8.77 to 14.51 mA added with either output at 0 V,
       ``short_circuit_differential``: 3.49 to 3.51 mA between the shorted outputs.
       recovery ``short_recovery``, OUTP held at 0 V with data high and released: 38.6 to
       62.6 ns. ``make crossings``: 14.5 mA or less at the five points outside the signoff
       corners. dc ``limit_replica_ratio``: 0.27 to 0.33 over the corners and 0.38 or less in
       the 30 mismatch samples at each. stab, enable, kick and the mismatch row were rerun with
       the limit drawn, and all stay met.
   * - R20
     - With EN low and an output held at 0 V, the lvt top source leaks through the PMOS
       switch that is on, 72 µA at ff_hot. The outputs are not high-impedance when hot.
     - serious
     - The predriver forces A and B high while EN is low, so both PMOS switches are off. With
       that alone the off switches still leaked 16.3 µA at ff_hot, because TOP floats near
       VDD. A weak pfet in lvds_bridge, on only while EN is low, pulls TOP down, which
       reverse-biases the off switches.
     - disabled ``disabled_output_current``: 1.97 µA at ff_hot_low, 0.89 µA at ff_hot and
       0.05 µA or less at the other corners, against 10 µA. enable ``idle_current``: 32.3 µA or less.
   * - R21
     - A clamp that sets a floor on VCTRL cannot serve: the floor sits too close to the normal
       VCTRL, and an nfet follower would need its gate above VDD. With the gate at VDD the
       short-circuit current stays 27 to 45 mA.
     - serious
     - The limit compares the replica's current with a reference current instead of clamping
       a voltage (R19).
     - short ``short_supply_steady``: 0.014 mA peak-to-peak or less over the last 150 ns of
       each short, so the limit settles without ringing (0.013 mA at most in this run).
   * - R22
     - Forcing A and B high in the final stages would make each latch nfet pull against the
       final pfet that holds the other leg high, 1.07 to 1.83 mA a leg while disabled.
     - serious
     - The forcing is done in the stage before the final inverters (72 µm headers and
       clamps), and the latch nfets share a 6 µm footer that ENBUF turns off.
     - enable ``idle_current``: 32.3 µA or less with the TOP pull-down of R20. crossing on the drawn predriver: crossing
       error −0.043 to −0.001 VDD and skew −8.75 to 7.80 ps, all met at the five corners.
       ``make crossings``: met at four of the five points outside them, missed at sf (−0.064
       VDD, −12.4 ps), which the pending list holds.
   * - R23
     - A complementary nfet and pfet input pair leaves a dead band. At ss_cold the two gate
       drives and tail saturation voltages exceed 1.71 V, so the pfet pair works only below
       0.28 V and the nfet pair only above 0.98 V.
     - serious
     - A compensated divider to VB (0.81 VDD) halves the signal and maps 0.3 to 1.5 V onto
       0.84 to 1.56 V at one nfet_01v8_lvt pair of 160/1 µm.
     - threshold, 0.3 to 1.5 V of common mode in 0.1 V steps in one deck: VIT+ −19.4 to
       −13.7 mV, VIT− −66.8 to −42.0 mV at every step and corner, met.
   * - R24
     - Where both pairs of a complementary stage conduct, the gain doubles and the thresholds
       and hysteresis scale with it.
     - serious
     - One pair behind the ratio-set divider, with about 100 Ω of source degeneration, so that
       the divider and preamp gain stays at 1.7 to 2.5 over the corners.
     - threshold ``hysteresis``: 26.0 to 53.0 mV at every step and corner, met. In 30
       fixed-seed mismatch samples at each corner the hysteresis holds (22.0 to 59.4 mV), and
       VIT+ (up to −7.9 mV), VIT− (down to −75.3 mV at ss_hot) and the offset's sigma (2.53 to
       2.98 mV) miss, which the pending list holds.
   * - R25
     - res_generic_po rises about 0.09 %/K. Sized for 100 Ω at tt the termination would read
       119 Ω at ss_hot, where lvds_tx then swings about 416 mV and its top-source margin falls.
     - serious
     - The termination is 90.0 Ω at tt. The kit's res_generic_po spans 42.1 to 55.6 Ω per
       square, wider than the plan assumed, so 90 to 112 Ω cannot hold at all five corners
       with it.
     - termination ``termination``: 84.4 (ff_hot, ff_hot_low) to 111.7 Ω (ss_hot), missed at
       the two ff corners and pending. link ``link_vdiff``: 294.6 to 388.5 mV and
       ``link_mpt_saturation``: 59.5 mV or more, both met at the five corners.
   * - R26
     - The thresholds below zero (centre near −31 mV) shift the two output edges apart on the
       lvds_tx edges, which a bench source with 100 ps edges understates.
     - minor
     - A link row on DOUT pulse-width distortion, 80 ps.
     - link ``pulse_distortion``: 24.1 to 63.2 ps at four corners, 88.8 ps at ss_hot, which the
       pending list holds. 0 bit errors at the five corners.
   * - R27
     - Open inputs have no dc path, so ngspice would set their common mode by gmin and the
       fail-safe run would test the simulator.
     - minor
     - The input divider to VB defines the common mode of open inputs. The fail-safe bench
       refuses to judge DOUT while the inputs' common mode still moves.
     - failsafe, from a 10 µs transient: DOUT at VDD with open inputs, shorted inputs and a
       disabled lvds_tx at the five corners, met.
   * - R28
     - A threshold deck for each common mode would make 13 decks at five corners with
       mismatch.
     - minor
     - The common mode is stepped within one deck, a run of 8 to 9 s.
     - The receiver's configuration, 30 samples at each corner included, took 5 min 55 s on 8
       cores, and the link 94 to 97 s a corner. The CI time is in the README.
   * - R30
     - The kit's MOS models are quasi-static, so a MOS decoupling capacitor of long fingers
       simulates with a few ohms of series resistance where silicon gives hundreds, and 40 pF
       of decoupling leaves 101 to 142 mV on each rail with the package.
     - serious
     - lvds_decap: 82 nfet_01v8 fingers of 44/2 µm and twelve cap_mim_m3_1 plates above them,
       76 to 80 pF in all, in series with 3 Ω of met2 drawn as a kit resistor, so that the
       extracted netlist carries the damping. Placed in the macro beside the predriver.
     - ``signoff run signoff/lvds_decap.toml``: 76.0 to 80.2 pF and 2.76 to 3.17 Ω at 100 MHz
       and 1 GHz on the extracted block, SIGNOFF PASS. package ``package_die_supply``:
       37.9 to 63.9 mV peak-to-peak of VDD − VSS on the die, against 100 mV, on the extracted
       macro.
   * - R37
     - Inside the extracted macro VCMS is an inner net, so the stab bench cannot inject there,
       and probes such as v(xdut.xbridge.top) exist only if the subcells keep the schematic's
       instance names.
     - minor
     - The macro places its blocks under the instance names of lvds_tx.spice and labels the
       top-level inner nets. The stab bench instantiates the extracted blocks with the top
       level's wiring, and the VREF step on the extracted macro cross-checks the margin.
     - ``tests/test_probes.py``: every net that a bench probes exists in the netlist that it
       simulates, the extracted macro included. vref_step ``vref_step_overshoot``: 0.04 % or
       less with 0 and 5 pF, against 13 %. stab ``loop_phase_margin``: 72.0 to 82.6 degrees.
   * - R38
     - With 1 nH and 0.2 Ω on each of VDD and VSS and an ideal 80 pF on the die, the VCM
       ripple was 77.9 to 85.9 mV, and 91.1 mV at ss_cold with the pads on the die's ground,
       against 80 mV. The die's VDD and VSS ring together against the board at 5 to 6 GHz.
     - serious
     - Damped decoupling (R30), and a package bench with each pad's 1 pF on the die's ground
       and the trace on the board's, printing the rails beside the ripple. Damping of 1.5 and
       6 Ω, twice the capacitance and an ideal 1 nF were tried at ss_cold and left the ripple
       at 94.7 to 99.3 mV, because decoupling between VDD and VSS carries no current in the
       mode in which the two rails move together.
     - package, extracted macro: ripple 52.7 (ff_hot), 76.4 (ff_hot_low), 82.7 (tt), 93.6 (ss_hot)
       and 98.2 mV (ss_cold), 13.6 to 20.6 mV below 1 GHz, eye 679.3 mV or more, no bit errors,
       VDD − VSS 37.9 to 63.9 mV. The ripple row stands in the pending list with its figure
       and three attempt records.
