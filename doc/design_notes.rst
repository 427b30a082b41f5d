Design notes
============

Each entry is a failure met while designing lvds_tx, with its cause and the fix that was kept.
Figures are from the schematic with estimated wire loads.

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
   A first A-path inverter of 1/2.5 um made A 10 ps late, and 2/5 um made it 15 ps early. The
   1.2/3 um inverter leaves -0.4 to 5.3 ps of path mismatch over the corners and crossings.

Skew at VDD/2 against a crossing above mid-swing
   The predriver's first skew figure compared the VDD/2 instants of A and B and read 15 to
   26 ps. With the crossing held near 0.6 VDD and 40 ps edges, that offset is geometry, not
   skew. The crossing bench now measures the skew at the corner's equal dead-time level, which
   is what sets the dead times, and reads 7 ps or less at the three corners.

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
