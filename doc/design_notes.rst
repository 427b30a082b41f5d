Design notes
============

Each entry is a failure met while designing lvds_tx and lvds_rx, with its cause and the fix that
was kept. Figures are from the schematic unless an entry says extracted.

Circuits
--------

Top source at L = 0.35 um
   At 1200/0.35 um the pfet_01v8_lvt top source kept 66 mV of saturation margin at ss, 1.71 V and
   105 C, but VCTRL at ff_hot then sat only 79 mV below VDD - 0.2 V. No width met both, because the
   lvt device's V_dsat rises steeply when hot. At L = 0.5 um the threshold is higher and a
   2000/0.5 um device meets both (82 mV of margin at ss 1.71 V 105 C, VCTRL 164 mV inside the
   OTA's range at ff_hot). Its gate is about 4 pF, twice the first estimate, and the loop was rechecked
   with it (phase margin 73.7 degrees or more).

VBO current density 12 % low
   The first feed of the VBO diode was a 2.5 um device, which falls in another width bin of the
   kit's model than the 5 um reference, so VBO came out at 8.8 uA/um. The feed is now a whole
   5 um tail unit with the pmos mirror re-ratioed, giving 9.4 to 10.3 uA/um.

Cascode bias with an all-off state
   A VBNC branch fed from its own cascode would have had a stable state with no current. The
   pmos mirror that feeds VBNC and VBO is driven from an uncascoded tail unit, so VBNC depends
   on IBIAS alone.

OTA mirror of pfet_01v8
   At ss_cold a pfet_01v8 diode needs about 1.29 V, which puts the mirror node near 0.42 V,
   below the pair's tail node, so the diode-side input device would be in triode. The mirror is
   pfet_01v8_lvt, and the input pair was widened to 16/1 um to keep the offset from the lvt
   mirror's larger mismatch small.

Loop crossing below gm1/(2 pi Cc)
   With 1.8 pF of Cc the loop crossed at about 0.77 of gm1/(2 pi Cc) and at 7.3 MHz at ss 105 C,
   because the top source's gain into the output common mode is only about 7. Cc was cut to
   1.4 pF (two 0.7 pF halves).

Predriver crossing set by the wrong stage
   Skewing the final inverter ratio and strengthening the latch moved the A and B crossing by
   only about 0.01 VDD. The pfet to nfet ratio of the stage before the final one moves it
   steeply (2.55 gives 0.57 VDD, 1.7 gives 0.72 VDD at tt), so that ratio sets the crossing and
   must be kept in layout.

Predriver path mismatch
   A first A-path inverter of 1/2.5 um made A 10 ps late, and 2/5 um made it 15 ps early. On
   the drawn predriver the transmission gate's delay grew most at ss_cold, and with a 1/2.5 um
   gate the A to B path difference spread over 7 ps across the corners. A 1.5/3.75 um gate with
   a 1.65/4.1 um first A inverter brings the spread to 5.3 ps.

Skew at VDD/2 against a crossing above mid-swing
   The predriver's first skew figure compared the VDD/2 instants of A and B and read 15 to
   26 ps. With the crossing held near 0.6 VDD and 40 ps edges, that offset is geometry, not
   skew. The crossing bench now measures the skew at the corner's equal dead-time level, which
   is what sets the dead times, and reads 7 ps or less at the three corners.

Latch that did no work
   With the first latch (1.5 um nfet, 12 um pfet) deleted, the crossing moved by 0.004 VDD and
   the skew by 0.5 ps at tt, so it neither set the crossing nor aligned the edges. The latch is
   now an eighth of the final nfet with a pfet twice that (3 and 6 um). It holds each gate until
   the other has moved, and its nfet-heavy pair pulls the crossing down against stage -1. The
   comparison run with the latch removed is recorded in Predriver latch (``make latch-effect``).

Crossing at ff, 1.71 V, 105 C
   With the 250 um switches the equal dead-time point rises from 0.64 VDD at ff_hot to
   0.72 VDD at ff_hot_low, and no width or ratio of short devices in stage -1, the final stage
   or the latch (nor low- or high-threshold devices) moved the crossing with it. The gap stayed
   near 0.07 VDD. A stage -1 pfet at L = 0.35 um fixed it. A long pfet loses more drive at
   1.71 V than a short one (0.38 against 0.44 of an L = 0.15 um device at ff_hot), which
   lifts the crossing where the target rises. On the schematic the crossing error is then
   within 0.03 VDD and the skew within 5 ps at the five corners.

Crossing moved by the drawn predriver
   The predriver that was centred on its schematic missed on the extracted blocks: at tt the
   rising-data crossing error went from 0.022 to 0.069 VDD and the skew from 3.5 to 13.1 ps.
   Adding the extracted devices alone to the schematic changed nothing, and adding the
   extracted capacitances did. Most of it was the wiring on the inner nodes (27.5 fF on a3 and
   on b3, 13.3 fF on a2 and on b2, 5.8 to 6.0 fF on a1 and b1, 10.9 fF on datab), which slows
   stage -2 into the long stage -1 pfet. The A and B wiring was balanced (47.4 and 47.9 fF in
   the predriver). The layout now starts every device at its column's inner side with the gate
   bar there, draws metal2 only as short jumpers and uses fingers of at most 4.5 um, which cut
   a3 and b3 to 22.3 fF, a2 and b2 to 9.4 fF and A and B to 30.5 fF. Most of what remains on
   a3 and b3 belongs to the final pfet's own gate contacts. The stage -1 pfet (44.5 um), the
   first A inverter and the B-path transmission gate were then trimmed in crossing runs on the
   extracted blocks. The schematic now reads 0.055 VDD low at ss_cold on rising data, because it
   has none of the drawn devices' fringe capacitance, and the extracted blocks are what the
   rows judge.

Model bins and finger width
   Splitting the 5.2 um stage -2 pfet into two 2.6 um fingers lowered the crossing at ff_hot by
   0.08 VDD on the schematic, because the kit's models are binned by finger width and the two
   fingers fall in the next bin. The stage -2 pfet, the input pfet and the latch pfets stay
   single fingers, contacted at both ends.

Crossing at fast, cold, high supply
   At ff, 1.98 V, -40 C the equal dead-time point falls to 0.59 VDD while the predriver's
   crossing stays near 0.67 VDD, so the rising-data crossing error is 0.077 VDD. At fs it is
   0.051 VDD (extracted, ``make crossings``). Neither point is a signoff corner, and the figures
   are kept in Crossings outside the signoff corners.

   The predriver with the enable headers (see Stage -1 headers and the crossing) first read
   0.085 VDD at ff, 1.98 V, -40 C and 0.057 VDD at fs with a 52 um stage -1 pfet, and 0.060 and
   0.035 VDD at 54 um. At 55 um both points are met: 0.048 and 0.024 VDD with 6.3 and -3.1 ps
   of skew at ff, 1.98 V, -40 C, and 0.025 and 0.027 VDD with 4.6 and -5.1 ps at fs, rising and
   falling DATA. These come from the crossing bench of ``bench/crossings.toml`` alone, on the
   extracted predriver, bridge, divider and OTA with lvds_bias from its schematic. The other
   benches of ``make crossings`` were not rerun. The width leaves little margin at either point
   or at the signoff corners, where the crossing error reaches -0.043 VDD at ss_cold and
   -0.044 VDD at ff_hot.

Crossing at sf after the re-trim
   With the 55 um stage -1 pfet the whole ``make crossings`` run, on all five extracted blocks,
   met fs and ff, 1.98 V, -40 C but missed at sf: -0.065 and -0.061 VDD of crossing error and
   -12.4 and 11.6 ps of skew, rising and falling DATA, where the previous revision read -0.029
   and -0.027 VDD. Over the five points the crossing now spans -0.065 to 0.048 VDD, wider than
   the 0.1 VDD window, so the stage -1 width alone cannot meet all of them, and the earlier
   width (0.077 VDD at ff, 1.98 V, -40 C) spanned 0.106 VDD. No change was made in this
   revision. The sf rows are listed in the pending list with these figures.

Stage -1 headers and the crossing
   Forcing A and B high while EN is low needs stage -1 to pull its output low and to cut its
   pull-up. The pull-up is cut by a pfet header in series with the stage -1 pfet, and the
   header's drop takes drive from the weak pfet that sets the crossing. With the 44.5 um pfet
   the crossing error at tt rose from -0.009 VDD without a header to 0.069, 0.104, 0.188 and
   0.284 VDD with 96, 64, 32 and 16 um headers (schematic). The headers are 72 um, which fits
   in the row above the stage -1 pfet, and the stage -1 pfet was widened in crossing runs on the
   extracted blocks. At 52 um the crossing error spanned -0.011 to 0.036 VDD and the skew -7.9
   to 4.0 ps over the five corners, at 54 um -0.033 to 0.010 VDD and -5.4 to 5.9 ps, and at
   55 um -0.044 to -0.001 VDD and -8.7 to 7.8 ps. The 55 um pfet was kept because it also meets
   the crossing outside the signoff corners.

Output current while disabled
   With EN low and an output held at 0 V, the lvt top source leaks through the conducting PMOS
   switch: 72.3 uA at ff_hot and 63.3 uA at ff_hot_low (disabled bench, extracted, predriver
   before the enable headers). With A and B forced high both switches are off, and the current
   fell to 16.3 uA at ff_hot and 12.8 uA at ff_hot_low, against the 10 uA of the
   disabled_output_current row. The top source's leakage then lifts TOP to 1.92 V at ff_hot,
   so each 250 um switch sees -0.06 V of gate drive with 1.92 V across it and leaks 8.2 uA (one
   switch alone in ngspice at ff, 105 C). The 100 ohm load joins both outputs, so both switches
   feed the held output. The predriver cannot take the switch gates above VDD, so the row
   still missed at ff_hot and ff_hot_low. The other corners read 0.18 uA or less, and an
   output held at VDD drew 0.006 uA or less at every corner.

   TOP is now pulled down while EN is low by a 4/2 um pfet_01v8 from TOP to VSS with its gate
   on ENBUF, which turns it off while the driver is enabled. Its current falls with TOP, so it
   draws only what the top source leaks. That is about 30 uA at ff_hot and 23 uA at ff_hot_low,
   where TOP settles at 1.70 and 1.56 V, and about 1 uA or less at the other corners, where TOP
   falls to 0.98 to 1.14 V. The size was chosen in copies of the disabled and enable decks with
   the pull-down's width changed in the extracted bridge netlist, at l = 2 um. I_OZ is the
   largest of the four held cases, and the supply current is the idle_current figure.

   =========  ===========  ===============  =============  =============
   Pull-down  I_OZ ff_hot  I_OZ ff_hot_low  Supply ff_hot  Settle ff_hot
   =========  ===========  ===============  =============  =============
   none       16.3 uA      12.8 uA          2.3 uA         65 ns
   1/2 um     7.6 uA       8.3 uA           17.7 uA        70 ns
   2/2 um     3.0 uA       5.5 uA           25.5 uA        76 ns
   3/2 um     1.04 uA      3.4 uA           29.5 uA        91 ns
   4/2 um     0.89 uA      1.97 uA          32.3 uA        116 ns
   6/2 um     1.13 uA      0.72 uA          35.6 uA        152 ns
   8/2 um     1.31 uA      0.82 uA          37.7 uA        175 ns
   =========  ===========  ===============  =============  =============

   The current into an output held at VDD grows with the width and sets I_OZ at ff_hot from
   4 um on, because TOP sits lower and the switches, with gate and source at VDD, leak across
   the larger voltage. 4/2 um leaves I_OZ five times under its limit at the worst corner and the supply
   current 18 uA under its own. On the extracted blocks (``signoff sim signoff/lvds_tx.toml
   disabled enable dc --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low --samples 0``) I_OZ is
   1.97 uA at ff_hot_low, 0.89 uA at ff_hot and 0.046 uA or less at the other corners, the
   supply current while disabled 32.3 uA at ff_hot, and the top-source margins 71.3 mV and,
   less the drawn drops, 69.0 mV at ff_hot_low, as on the previous revision.

   The enable settling grew, from 145 to 244 ns at tt and from 143 to 290 ns at ss_hot, and at
   ss_cold, the slowest corner, from 318 to 326 ns, against 1000 ns. Without the pull-down the
   outputs rested near 1.57 V at tt while disabled, and when the tail pulled them down at enable
   the Miller capacitors took VCTRL from 1.79 to 1.34 V with them. With TOP pulled down the
   outputs rest near 0.3 V, VCTRL falls only to about 1.66 V, and the OTA slews the rest. With
   the pull-down off while enabled, PRBS7 at tt and ff_hot_low is unchanged against the
   previous revision (``signoff sim signoff/lvds_tx.toml prbs --corner tt,ff_hot_low
   --samples 0``, extracted): eye 680.44 against 680.46 mV at tt, ripple 27.72 against
   27.69 mV at tt and 29.60 against 29.56 mV at ff_hot_low.

Common-mode step at each data edge
   Every data edge lifted the common mode for about 0.5 ns, always upward: 34 mV at tt and
   48 mV at ff, 1.71 V, 105 C with 500 um PMOS switches. Copies of the kick bench at tt, each
   changing one thing, located the cause. Ideal top and tail current sources left 33 to
   40 mV, so neither the top source's output conductance nor the loop makes it. Ideal
   complementary gate ramps of 30 to 500 ps, at skews from -150 to +30 ps, left 31 to 45 mV,
   so neither the crossing level nor the predriver makes it. Zero junction area on the top
   source or on either switch pair moved it by under 2 mV. Adding 1 to 3 pF at BOT or 1 pF at
   TOP raised it, and NMOS switches 2.5 times wider left it unchanged. Integrating the four
   switch drain currents over the edge showed 245 fC more charge entering the outputs through
   the PMOS switches than the top source delivered, while the NMOS side balanced within 5 fC.
   TOP fell 0.15 V below its static level as that charge left it.

   The step follows the PMOS switches' channel charge, W L Cox (V_SG - abs(V_tp)): 35, 26, 20
   and 15 mV at 500, 350, 250 and 150 um, and 9 mV with the gate low level raised to 0.4 V
   (ideal ramps). The NMOS switches hold about a fifth of that charge. For a given static drop
   the channel charge of a triode switch is set by L squared over the mobility, so an hvt
   switch at the same drop (750 um) was worse, at 40 mV. The PMOS switches are now 250 um and
   the top source 2800 um, the narrowest at L = 0.5 um that keeps 50 mV of saturation margin at
   ff, 1.71 V, 105 C with the larger switch drop. The step is 21.8 to 27.7 mV over tt, ss_hot
   and ff_hot_low, and the PRBS7 ripple at ff_hot_low fell from 54.1 to 35.0 mV. The scratch
   decks of these runs are not kept.

   The 15 mV step rows were tried three times: PMOS 300 um with the 2000 um top source (21.4
   to 30.8 mV, but only 53 mV of top-source margin), PMOS 300 um with a 2600 um top source
   (23.2 to 30.5 mV), and PMOS 250 um with a 2800 um top source (21.5 to 27.3 mV). Narrower
   switches run out of top-source headroom. A switch-gate low level near 0.4 V, which a
   reduced-swing final stage would give, is the remaining lever.

Transition time at 1.5 Gb/s
   The own stretch row of 200 ps on the 20 to 80 % transition time at 1.5 Gb/s is missed at
   every corner: 249.6 to 276.3 ps, slowest at ff_hot (extracted blocks, ``signoff sim
   signoff/lvds_tx.toml prbs dc --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low``). The load sets
   most of it. The 100 ohm termination across two pins of 1 pF pad and 2 pF trace each is a
   differential time constant of 150 ps, which alone gives 208 ps from 20 to 80 % for an ideal
   current step. The same edges give 249.6 to 276.2 ps at 1 Gb/s against the 300 ps row. No
   change was made, and the stretch row stays printed.

Supply current with an output held at 0 V
   With an output held at 0 V the common mode collapses, the OTA pulls VCTRL to about 13 mV and
   the top source turns fully on, which on the drawn core added 25 to 56 mA of supply current
   over the corners. The top current is now limited. A 2.8/0.5 um pfet_01v8_lvt replica in
   lvds_ota has its gate on VCTRL and its source on VDD, and an nfet mirror copies its current
   onto ILIM, against a 20 uA reference that lvds_bias sources into ILIM. The excess enters a
   1 um pfet diode, and 12 fingers of it pull VCTRL up. The excess that balances the OTA's 20 uA
   tail is 1.7 uA, so the limit sits about 8 % above the reference. On the extracted blocks the
   added supply current is 8.8 to 14.5 mA over the five corners and the current between shorted
   outputs 3.49 to 3.51 mA (``signoff sim signoff/lvds_tx.toml short --corner C --samples 0``).
   A loop-gain run of the limit, on copies of the extracted netlists with the pull-up gates
   broken out through a large inductor and OUTP tied to VSS through 0.1 ohm, gave 67.6 to 74.0
   degrees of phase margin at 12.6 to 19.4 MHz at tt, ss_cold and ff_hot in both data states.
   The limit adds 8.9 fF of device capacitance to VCTRL, 0.17 % of the top-source gate
   (ac run at tt on the extracted lvds_ota with and without the limit's devices). These two
   scratch decks are not kept.

Replica ratio near its limit at ss_cold
   The replica's drain sits near 0.7 V while the top source works at about 0.3 V of V_SD, which
   raises the replica's current by 1.3 to 1.4 times, and its single 2.8 um finger falls in a
   narrower model bin than the top source's 20 um fingers, which adds about 1.26 times more.
   With a 2.8/1 um reference (15.4 uA) the replica carried 0.39 of it at tt, and with 3.2/1 um
   0.376 at ss_cold and 0.468 in the worst of 30 mismatch samples (schematic,
   ``signoff sim signoff/lvds_tx.toml dc --corner ss_cold --samples 30 --schematic``). The
   reference is now 3.6/1 um, about 20 uA, and the ratio is 0.27 to 0.33 over the corners and
   0.225 to 0.384 over the mismatch samples on the extracted blocks. The limit rose with it, and
   12 pull-up fingers in place of 8 cut the excess it needs from 2.5 to 1.7 uA.

Benches
-------

Every analysis ran twice
   In batch mode ngspice runs the netlist's analyses again after a .control section that does
   not end in quit, and the second pass overwrote .meas results with failures. Every control
   section now ends with quit.

Loop-gain results lost between data states
   The second ac analysis opens a new plot, so vectors made with let after the first one were
   gone. The stab bench reads them back from the first plot (ac1).

Expressions in .meas
   ngspice rejects a bare expression of node voltages in .meas find, and a measure used as the
   at= value of another .meas is an undefined parameter. The benches use par() or named
   measures combined with param=, or meas in the control section with $& substitution.

Loop gain by Tian's method
   The current-injection ac run opens a new plot, so the voltage ratio of the first run was
   lost. The stab bench names the first plot in a variable and reads its vector back with
   ``{$voltage_plot}.voltage_ratio``.

Step ceiling of the kick bench
   A 5 ps ceiling made the kick bench the slowest one on the extracted bridge. A 20 ps ceiling
   gives the control-voltage kick and both common-mode steps within 0.2 mV of it at tt, in less
   than half the time. The prbs bench likewise moved from a 5 ps to a 10 ps ceiling: on the
   extracted bridge (then drawn with 500 um switches), OTA and divider at tt the eye moved by 0.01 mV and the ripple by 0.11 mV
   (677.11 against 677.10 mV, 41.43 against 41.32 mV), and the run took 67 s instead of 110 s.

Latch comparison on the schematic
   The first latch comparison ran on the schematic with the latch deleted from the netlist. With
   the predriver trimmed on its extracted layout, removing the latch there moved the schematic's
   crossing towards its own centre, and the run read the skew as better without the latch
   (worst 9.6 ps with it, 7.4 ps without). The comparison now draws the predriver without the
   latch devices and runs both variants on the extracted blocks. The first script also took the
   non-zero exit of ``signoff sim`` on a missed row for a failed run. It now judges each run by
   its values and by the run's note that only lvds_bias came from a schematic.

Noise analysis without an AC input
   The first .noise run of the whole circuit aborted with "Too many iterations without
   convergence" after its operating point, with the warning that its input source had no AC
   value. The noise bench gives DATA's source ``ac 1``, and the run then converges at every
   corner.

String test in the disabled bench
   The first disabled bench chose the held output with ``if $output = outp`` in its control
   section. ngspice evaluated outp as a vector and the run failed with "vector outp is not
   available". The bench now loops over numbered cases.

Control measures in the kick bench
   The kick bench's .meas lines used par() expressions. Once the deck gained a control section
   that writes the waveform for the model, those measures looked for internal vectors that
   .save had dropped and failed. The measures now run in the control section on let vectors.

Output edges paired by count alone
   The first switching measurement counted output zero crossings from the DATA edge after the
   longest run and checked only that each paired crossing went the same way as its DATA edge.
   A synthetic PRBS7 waveform with one short glitch through zero inside a run passed that
   check, because the glitch adds two crossings and the directions still alternate, and it
   printed a delay and a jitter. The measurement now also refuses output crossings that spread
   over a bit or more against the bit grid, and any crossing between the last judged edge and
   the end of the judged bits, so an extra or missing edge fails the run.

Short ripple read as a unit error
   At one corner signoff read the short bench's ripple of 0.006 to 0.013 mA against its 0.5 mA
   limit as a figure without its unit prefix and left the row unmeasured. The figure is right,
   because a settled limit moves by a few microamperes, so the bench lists it in as_printed.

Out-of-reach entries as plain text
   The two common-mode step rows first listed their three attempts as sentences in
   ``out_of_reach``. signoff reads each entry as the path of an attempt record, found no such
   file and raised an error on both rows, so the run failed. Each attempt is now a short record
   under ``doc/attempts/``, and the rows name those files.

Disabled output current read as a unit error
   With the TOP pull-down in place the disabled bench prints under 0.01 uA at most corners and
   points, and signoff left the row unmeasured at every point of ``make crossings``, taking the
   figure for one without its unit prefix. The nanoampere leakage is the real figure, so both
   configurations list ``ioz_ua`` in the bench's ``as_printed``.

Faults run alone
   ``signoff run signoff/lvds_tx.toml --only faults`` first needs a clean run of every row, and
   at -j 3 that reference run did not finish within signoff's 60-minute time-out, so the faults
   group ended in an error. The faults are judged in the whole run, where the clean rows are
   already at hand (94 s for the three faults in ``make test``).

Layout
------

Via1 enclosure in the bridge
   The first bridge layout had 816 Magic DRC errors, all via1 enclosure on the 0.23 um m1
   stripes of the device fingers. The stripes were widened to 0.26 um.

Guard-ring corners in the OTA
   With contacts and metal1 on all four sides of each OTA guard ring, the contacts of two sides
   collided at the corners (mcon.2). The rings carry metal1 and contacts on two sides only.

MIM capacitor spacing
   The two Cc halves of the OTA were first placed closer than the kit's cap_mim_m3_1 spacing
   rule allows. They are now side by side, mirrored, at a legal spacing.

Units in the layout scripts
   Setting ``units microns`` at the start of a script changed how the kit's device generators
   read their parameters, and the devices came out wrong. The scripts keep Magic's default
   units and give every coordinate with an explicit ``um``.

Integer division in the bias layout
   The first lvds_bias script halved widths and lengths with ``$w / 2``, which Tcl evaluates as
   integer division when w is a whole number, so devices of w = 1 or l = 1 sat 0.5 um off their
   computed places (89 Magic DRC errors). The script divides by 2.0.

Gate pads below the metal1 area rule
   The unused gate contact pad of each l = 0.15 um device in lvds_bias was 0.29 by 0.23 um,
   below the 0.083 um2 minimum metal1 area (met1.6). The script widens that pad to 0.4 um.

Generated cells with the same name
   The predriver with its latch footer had over 200 DRC errors in the final nfets and the footer. Magic
   names a generated device cell by a short hash of its parameters, and the 6/2 um footer and
   the 24/6 um final nfet hashed to the same name, so the footer was drawn into the final
   nfet's cell. The layout script now computes the name before it generates a device and, where
   the name is taken, spells the width with more digits.

Gate pads of the limit's nfet mirror
   The first source strap of the limit's two-finger nfet mirror ran on metal1 between its two
   bottom gate pads, 0.02 um from each (16 Magic met1.2 errors), because the pads of an
   l = 1 um finger span the whole gate length. The source now rises on metal2 to the ring, and
   the two top pads are joined on metal1 and take SENSE.

Wells of the limit's pfets
   The replica's n-well sat 0.9 um from the OTA pull-up's well (nwell.2a and hvi.5). One n-well
   rectangle now covers the replica, the ILIM pfets and the gap up to the pull-up's well.

Macro and package
-----------------

Placement of the OTA
   The first floorplan put the OTA and its Miller capacitors on the bridge's axis above the top
   source, so that both Miller wires were straight and equal by symmetry. That column made the
   macro 33,000 to 38,000 um2 against the 30,000 um2 row. The OTA is now turned by 90 degrees
   beside the top-source rows, and the two Miller wires are drawn to the same length (87.1 um
   of 1.6 um metal5 each) by a detour on the shorter one.

VCTRL beside the Miller plates
   VCTRL first dropped to metal3 in the 2 um gap between the OTA's two MIM plates, within
   1.34 um of them (capm.11). The drop now sits 1.54 um into the wiring channel, and the left
   VDD strap was narrowed by 0.6 um to make room.

Metal rules of the macro's wiring
   Stacked via landings of 0.38 to 0.46 um on metal3 were under its minimum area (met3.6) and
   are now 0.52 um squares. The OTA's VDD via sat 0.28 um from the ENBUF band (met3.2), so the
   VDD link moved to the OTA's edge. lvds_bias's metal2 abutting the bridge's rail formed a
   3.5 um wide strip with the wide-metal spacing of met2.3a to its neighbours, so the bias now
   sits 0.3 um lower and joins the tail source bus on metal3 alone.

Via2 under the decoupling's MIM plates
   The first decoupling stacked its VSS vias under the MIM plates, and the kit forbids via2
   under a plate (2,960 capm.8 errors). The MID and VSS metal2 straps now interleave over the
   MOS rows, and VSS rises to metal3 only between the plate rows and under the VSS strap. The
   MID metal3 island that joins the damping resistor to the plates first sat 0.35 um from the
   plates' metal3 (capm.2b, capm.11, met3 wide spacing) and was moved clear.

Decoupling fingers and simulation time
   The first decoupling had 470 fingers of 7.6/2 um, and Magic extracts each finger as its own
   transistor, so the whole circuit went from 588 to 1058 transistors and the transistor PRBS7
   at tt from about 80 to 198 s (``signoff sim signoff/lvds_tx.toml model --corner tt``). The
   decoupling is now 82 fingers of 44/2 um, 670 transistors in all, and the same run took 74.5 s
   (prbs bench). A finger's width adds poly gate resistance, about 88 ohm seen from both ends of
   a 44 um finger at 48.2 ohm per square, 1.1 ohm for the 82 in parallel (hand estimate, not in
   the extracted netlist), against the 3 ohm of damping. The channel length stays 2 um.

Latch-up spacing of wide decoupling fingers
   A first redraw as one 40-finger device a row put the middle of each 44 um finger about 23 um
   from the guard ring above and below it, over the 15 um of LU.2 (54 Magic errors). Each row is
   now eight devices of five or six fingers with rings on all four sides. Rings shared between
   neighbours then put the generator's top and bottom ring contacts 0.18 um apart at the shared
   corners (ct.2, mcon.2, met1.2), which a 95 % contact cover of the rings removed.

Damping resistor of poly
   A wide res_generic_po for the 3 ohm damping would have carried about 145 ohm per contact,
   which the extracted netlist does not hold, so the bench would have shown a damping that
   silicon does not have. The damping is 24 squares of met2, 4.2 um wide, as
   sky130_fd_pr__res_generic_m2.

Package ripple with the pads on the die's ground
   With the package in series with VDD and VSS, the VCM ripple at the load missed 80 mV at tt,
   ss_cold and ss_hot (81.7, 95.9 and 94.4 mV with the decoupling from its schematic), while
   VDD - VSS on the die moved only 39 to 65 mV. The die's VDD and VSS ring together against the
   board near 5 GHz, by about 70 mV after each output edge, and the outputs follow through the
   pads on the die's ground. A capacitor between VDD and VSS carries no current in that mode.
   Damping of 1.5 and 6 ohm, twice the capacitance, and an ideal 1 nF left the ripple at
   94.7 to 99.3 mV at ss_cold (three attempt records cited by the pending row). Below 1 GHz the
   ripple is 13.6 to 20.5 mV. The row stays pending with its best figure.

A and B detour as the macro's fault
   A detour of B alone was the first planted fault considered for the macro's wiring. In a
   capacitance-only extraction a detour adds only load: the macro's 73 um of A and B wiring moved
   the gate edges by 0.9 ps and the skew by under 0.05 ps, and taking the skew past 10 ps would
   need about 50 fF, some 600 um of metal2 on B alone. The planted fault is instead a sign slip
   that sends the OUTN Miller wire into the OUTP strap (``miller_wire_wrong_output``).

Faults that merge nets in the macro
   With the Miller slip planted, the dc bench of the whole-circuit configuration stopped on an
   operating-point error, because a short in the drawn macro loses the names of the leaves'
   inner nets (xbias_pgate, xbridge_top) that the bench probes. The macro's own configuration
   therefore carries the fault, judged by its VCM row on a bench that probes only the outputs
   (1.024 and 1.364 V at tt on a patched copy against 1.125 to 1.275 V).

Top-level schematic fault
   The fault that swaps the OTA's inputs in netlist/lvds_tx.spice was caught by vcm_static while
   the benches simulated the schematic top level. Once the extracted macro stands for it, that
   patch changes nothing that is simulated. Swapping the OTA's VCMS and VREF labels in its layout
   instead shorted VDD to VREF through the macro's wiring, and swapping its gate vias left the
   gates open, because the pair's gate pads lie on one side only. The fault now runs in the
   macro's configuration, where LVS finds the patched schematic unlike the drawn macro.

Model
-----

One exponential per edge for the common mode
   The first common-mode model put one spike of the single-edge step on each data edge,
   decaying with tau_O, with the two-pole loop around it. At tt on the extracted blocks it gave
   23.3 mV of ripple against 29.5 mV from the transistors, because the edge's excursion holds a
   first bump and a dip while the switch gates cross, ahead of the main spike. The model now
   takes the whole charge waveform of the single-edge run, 2 ns at 10 ps, with a tail of tau_O
   after it, and gives 27.8 against 29.2 mV (``signoff sim signoff/lvds_tx.toml model --corner tt``).

Sampled output pole
   The first differential model filtered the ramped source with a sampled one-pole kernel,
   which moves each edge by one time step. At tau_O = T/4 that changed the residual one bit
   later by 6 % and the single-pole test's eye by about 5 mV. Each edge is now the closed-form
   response of a ramp through the pole, sampled on the eye measurement's T/96 grid, and the test
   matches the closed-form eye within 0.5 mV.

Tail fault with an odd finger count
   The first form of the circuit fault that halves the swing gave the tail 35 fingers. The
   bridge's row procedure needs an even finger count when it adds dummies, so no GDS was
   written. The fault gives the tail the cascode's 175 um in 70 fingers instead. On a patched
   copy the bridge draws and passes LVS (``signoff run signoff/lvds_bridge.toml --only lvs``),
   and at tt on the extracted blocks the dc bench reads 160 mV of vdiff while the model's PRBS15 eye falls from 677 to
   310 mV (``signoff sim signoff/lvds_tx.toml dc model --corner tt``).

Receiver
--------

Termination spread of res_generic_po
   The termination was sized with res_generic_po at 44 to 53.5 ohm per square over the resistor
   corners. The kit's model reads 42.1 to 55.6 ohm per square (``sw_rp1``), so with the
   temperature coefficient the five corners span 1.32 to 1 against the 1.24 that 90 to 112 ohm
   allows. The halves are 45 ohm at tt (90.0 ohm in all), which holds ss_hot at 111.7 ohm for
   the transmitter's top-source margin and leaves ff_hot and ff_hot_low at 84.4 ohm. The row is
   pending. n-diffusion (res_generic_nd, 120 ohm per square within 10 %) spans 1.23 to 1 and
   read 90.8 to 111.5 ohm for 20/7.6 um halves in a trial run, but its contact heads, which
   the model leaves out, have a wider spread than the body.

Divider compensated for a small preamp
   The input divider was first compensated for about 40 fF of preamp input on DP and DN. The
   preamp's 160/1 um pair presents about 0.75 pF a side, and the divider's high-frequency ratio
   fell to 0.22 to 0.26 against 0.5 at dc. The bottom leg's capacitors were removed, since the
   pair's gate serves as that capacitor, and the top capacitors grew to about 0.8 pF in
   series. The ratio is now 0.44 to 0.56 from 0.1 to 1 GHz over the corners and common modes,
   with 0.36 to 0.45 pF at each input.

Divider's own poly
   The first divider used 2.85/82 um units with one capacitor a leg, and its ratio dipped to
   0.41 at 100 MHz, because each leg's poly (about 100 fF) loaded the tap and the inner nodes.
   The units are now 1.41 um wide with two capacitors on the input-side leg, each across two
   units.

Divider offset at the ends of the common-mode range
   With 60 kohm legs the divider alone gave 1.5 mV sigma of offset at 0.3 V of common mode,
   because its offset is abs(VIN - VB) times the legs' mismatch. The legs are 120 kohm with
   twice the area, 0.7 to 1.3 mV sigma, which also halves the load on VB.

Leakage of the VB switch
   The VB divider's pfet_01v8 switch of 80/0.15 um leaked 6.6 uA with EN low at ff_hot, about
   80 nA/um at that length. At L = 0.25 um and 100 um it leaks 0.19 uA with the enable buffer.

IBIAS cut switch in saturation
   A 4 um switch between IBIAS and the reference diode saturated at ss_cold, where its source
   sits 0.76 V up, and IBIAS rose to 1.55 V. The switch is 10 um and drops 52 mV.

Preamp pair for the offset
   The planned 50/0.15 um nfet_01v8_lvt pair gives 2.8 mV sigma at DP and DN, 5.6 mV at the
   input after the divider. The pair is 160/1 um, which raised its input capacitance (see the
   divider entry above).

Preamp gain over the corners
   Without degeneration the preamp's gain spread 1.69 to 1 over the corners, highest at
   ss_cold where gm per unit current and the resistors both read high. About 100 ohm of
   res_high_po in each source brought the divider and preamp gain to 1.72 to 2.49.

Preamp bandwidth with the large pair
   The pair's drain capacitance on the outputs held the bandwidth to 1.1 GHz at ss_cold.
   nfet_01v8_lvt cascodes with their gates on VDD hide it. At 24 um the cascodes pushed the
   pair into triode at 1.45 V of DP common mode at ss_hot, so they are 48 um.

Comparator loads at L = 0.5 um
   With pfet loads of L = 0.5 um at a ratio of 1.5 the comparator did not latch, because
   channel-length modulation kept the effective ratio below one, and the output stage's trip
   point faked the hysteresis. The loads went to L = 0.15 um at a ratio of 5/3.

Hysteresis at the ff corners
   With the 5/3 load ratio the threshold bench read 17.0 to 19.8 mV of hysteresis at ff_hot and
   ff_hot_low and 19.0 mV at ss_cold, against 20 mV, and the planted fault that removes the
   hysteresis could catch nothing while the row failed. The hysteresis follows the pfet corner,
   because the effective ratio depends on the loads' output conductance at L = 0.15 um, and at
   ss_hot it is 1.5 to 1.9 times that at ff_hot. The cross-coupled loads are 11 um against 6 um
   of diodes (11/6), which gives 26.0 to 53.0 mV over the corners, with VIT- at -66.8 mV or
   higher at ss_hot (``signoff sim signoff/lvds_rx.toml threshold``). 12/6 put ss_hot at 65.9 mV.

Offset built into the comparator
   A current imbalance on one comparator output moved only VIT- and widened the hysteresis,
   because the extra current shifts both trip ratios. The offset is a 1.17 ratio of the
   preamp's loads, which the preamp's gain divides as it divides the hysteresis. Degenerating
   the comparator so that its hysteresis tracked the preamp's gain raised the centre's sigma
   to 3.1 mV and was dropped.

Output stage on nfet inputs
   An nfet-pair differential to single-ended stage could not pull its output low, because the
   comparator's outputs sit near VDD and held that stage's tail at about 1 V. A pfet-input
   stage into an nfet mirror replaced it.

Falling edge delayed by the offset thresholds
   tPHL ran 80 ps longer than tPLH at tt, because the thresholds below zero and the preamp's
   output offset lengthen the falling edge. The NAND and the output inverter are skewed toward
   the falling edge, which gives 5.6 to 11.5 ps of skew at tt and 37 to 43 ps at ss_cold. At
   ss_hot and ff_hot it stays at 50.4 to 69.9 ps against 50 ps, listed in the pending list.

Receiver benches
----------------

Hand runs without signoff's start-up file
   A threshold deck run by hand showed a latched comparator (VIT- at -125 mV and DOUT never
   rising again) that signoff did not see, because the kit's models are read differently
   without ``set ngbehavior=hsa``. Hand runs use the start-up lines of sizing/kit.py or
   ``signoff sim``.

Threshold quantised by the time step
   With a 2 ns maximum step the ramp moved 0.5 mV between the points around the DOUT edge, and
   the hysteresis was biased by about 1 mV. The threshold deck runs at 0.5 ns, which agrees
   with 0.125 ns within 0.2 mV.

Start-up before the first ramp
   At ss_cold the receiver takes about 110 ns to start after EN, and the first ramp began at
   100 ns, so the post script found DOUT low at its start and printed nothing. Each common-mode
   step now holds 300 ns before its ramp.

Fail-safe inputs still moving
   With EN low before the run VB sits at VSS, and the 120 kohm divider legs then charge the
   5 pF centre tap, the pads and the transmitter slowly, so the idle inputs still moved 85 mV
   in the last 500 ns of a 3 us run. The fail-safe bench runs 10 us, and its post script
   refuses to judge DOUT while the inputs' common mode still moves.

Offset row on a centre below zero
   signoff's 3sigma statistic is the mean plus or minus three sigma, which the thresholds'
   centre at about -31 mV by design would fail. Each run prints one centre averaged over the
   common-mode steps, and the offset row judges its sigma over the samples against 2 mV.
