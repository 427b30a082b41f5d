lvds_tx datasheet
=================

lvds_tx is a 1 Gb/s LVDS transmitter for the pixel-data port of an image sensor, built from the
SKY130 1.8 V devices. A current-steering H-bridge between a PMOS top source and a cascoded NMOS
tail drives 3.5 mA through the 100 Ω receiver termination, so the differential swing is about
350 mV. A common-mode loop holds the output common mode at the 1.200 V reference without trim
from 1.71 to 1.98 V and from −40 to 105 °C, and stays stable from a bare pad to 5 pF of trace
on each side. A predriver with a weak cross-coupled latch makes the two switch-gate signals
cross in the middle of the window in which all four switches are off, which keeps the
common-mode step at each data edge small.

lvds_tx is delivered as one drawn macro with its own decoupling, and every transistor figure of
the characteristics and curves is from the extracted macro (capacitance only).

Block diagram
-------------

::

   DATA ──► lvds_predriver ──A,B──► lvds_bridge ──► OUTP, OUTN ──► 100 Ω ║ (1 pF + trace) per side
                                     ▲ VCTRL          │
             VREF ──► lvds_ota ──────┘◄── Cc/2 ×2 ────┘ (from OUTP and OUTN)
                        ▲ VCMS ◄──── lvds_divider ◄──── OUTP, OUTN
   IBIAS, EN ─► lvds_bias ──► VBN, VBNC (bridge tail), VBO and ILIM (OTA), ENBUF (all)

=============== ===========================================================================
Block           Function
=============== ===========================================================================
lvds_predriver  complementary inverter chain with a weak cross-coupled latch, drives A and B,
                and forces both high while EN is low
lvds_bridge     four switches between a 2800/0.5 µm PMOS top source and a 70-unit cascoded
                tail, with a weak pull-down of TOP while EN is low
lvds_divider    two res_high_po resistors that sense the output common mode at VCMS
lvds_ota        five-transistor NMOS-input amplifier, drives VCTRL, Miller-compensated by two
                cap_mim_m3_1 halves from OUTP and OUTN, with the top-current limit
lvds_bias       50 µA reference unit of the tail, cascode and OTA bias, the limit's 20 µA
                reference and the enable buffer
lvds_decap      76 to 80 pF of MOS and MIM capacitance between VDD and VSS through 3 Ω of
                met2
=============== ===========================================================================

Pins
----

======== ========= ========================================================================
Pin      Direction Description
======== ========= ========================================================================
VDD      supply    1.71 to 1.98 V
VSS      supply    ground
EN       input     high enables the driver; low turns the tail and OTA off, pulls VCTRL to
                   VDD and forces the switches off, which leaves the outputs high-impedance
DATA     input     CMOS data up to 1 Gb/s; high puts OUTP above OUTN
VREF     input     1.200 V common-mode reference
IBIAS    input     50 µA bias current into the pin, from a source to VDD
OUTP     output    positive LVDS output
OUTN     output    negative LVDS output
======== ========= ========================================================================

Operating conditions
--------------------

======================================= ================ =====
Condition                               Range            Unit
======================================= ================ =====
Supply VDD                              1.71 to 1.98     V
Temperature                             −40 to 105       °C
VREF, from a source of 50 Ω or less     1.200            V
IBIAS                                   50               µA
Differential load                       100              Ω
Pad capacitance, each side              1                pF
Trace capacitance, each side            0 to 5 (2 nom.)  pF
Data rate                               up to 1          Gb/s
======================================= ================ =====

The characteristics are judged at five corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V,
−40 °C), ss_hot (ss, 1.71 V, 105 °C), ff_hot (ff, 1.98 V, 105 °C) and ff_hot_low (ff, 1.71 V,
105 °C). Resistors and capacitors are at their high corner with ss and at their low corner
with ff.

.. include:: characteristics.rst

The tables above are written by ``make datasheet`` from the signoff run of
``signoff/lvds_tx.toml`` on this revision, taken from the run that ``.ci/run`` made on a clean
clone. Min and max are over the five corners, and for the mismatch row also over its 30
fixed-seed samples at each corner. Typ is the tt value, the mean where a bench prints one value
for each data state. Each row names its bench. The source is extracted where the transistors
of the drawn macro were simulated from its extraction, and model where the figure comes from
the model of errors and noise, whose parameters are themselves taken from extracted block runs
at the same corner. The common-mode step at one edge misses its 15 mV
design target at every corner. The three attempts to meet it are recorded in the design notes
and in the attempt records that the row cites. The transition time at 1.5 Gb/s misses its 200 ps
stretch target at every corner, because the 100 Ω termination across 3 pF a side alone takes
about 208 ps from 20 to 80 %. The switching and fault tables come from the same run, each row
from the bench that it names.

Curves
------

.. figure:: eye.png

   Differential eye, PRBS7 at 1 Gb/s with 2 pF of trace, folded over two bits at the sampling
   phase, at tt and at the corner of the smallest eye (prbs bench of the signoff run,
   extracted).

.. figure:: common_mode.png

   Output common mode over the judged PRBS7 period at tt, each about its own mean: the
   transistors (prbs bench of the signoff run, extracted) and the model with its parameters
   from the model bench of the same run.

.. figure:: loop.png

   Common-mode loop gain and phase by Tian's method at tt with 0 and 5 pF of trace, in both
   data states (stab bench of the signoff run, extracted).

.. figure:: enable.png

   Output common mode after EN rises at 50 ns, at tt and at the corner of the slowest settling
   (enable bench of the signoff run, extracted).

.. figure:: supply_temperature.png

   Static differential output and common mode against supply at 27 °C and against
   temperature at 1.8 V, tt process, mean of the two data states (dc bench swept by
   ``make datasheet``, extracted).

.. figure:: layout.png

   The six drawn blocks of the macro (``make layout-plot``).

Model of errors and noise
-------------------------

The model (``lvds_tx/model.py``) predicts the differential eye and the common-mode ripple of
any bit stream, and runs PRBS15 in seconds where no transistor run in CI can. The model bench
(``python3 -m lvds_tx.model_bench``, run by signoff at every corner) simulates the blocks in
the decks below through signoff's models and extracted netlists, writes the parameters to
``model_parameters.json`` in its run folder, runs the transistor PRBS7 at the same corner, and
prints both.

==================================== ================ ==========================================
Parameter                            Symbol           Run
==================================== ================ ==========================================
Bridge current in each data state    I_B1, I_B0       bridge (lvds_bridge with lvds_bias)
PMOS and NMOS switch drops           V_DP, V_DN       bridge
Divider resistance                   R_D              divider
Extracted capacitance at each pin    C_X              output_cap (ac on the whole circuit)
Switch-gate edge, 20 to 80 %         t_G              crossing
A to B skew, rising and falling      delta_r, delta_f crossing
DATA to switch-gate crossing         t_Dr, t_Df       crossing
Charge on the outputs after an edge  q_E(t)           kick (one edge of each direction)
Loop gain, unity-gain frequency, PM  A_0, f_U, PM     stab, 2 pF trace
Amplifier gain and balanced output   A_OTA, V_M       ota (lvds_ota with a bridge stand-in)
Top-source gate voltage              V_CTRL           bridge
Output noise, 600 kHz to 1 GHz       sigma_V          noise (.noise, data high)
Slope of VOUTP − VOUTN at zero       S                kick
==================================== ================ ==========================================

Differential output. The bridge is fed by a current source at each end, so the on-switch drops
set TOP and BOT but not the swing. Each data state settles at

   V_S = I_B · R_P,  R_P = R_L · R_D / (R_L + R_D).

Each data edge k is a step from −V_S0 to V_S1 or back, centred at t_k = k·T + t_D, ramped over
the steering time t_S = t_G + abs(delta) and shaped by the output pole

   tau_O = R_P · C_O / 2,  C_O = C_PAD + C_TRACE + C_X,

so that after the ramp the response is 1 − (2 tau_O / t_S) sinh(t_S / 2 tau_O) e^(−t/tau_O).
The edges are superposed over the bit stream, and the eye is measured on that waveform by the
same code as the transistor runs.

Common mode. Each edge puts the charge q_E(t) of the single-edge run on the two outputs, which
moves the common mode by d(t) = q_E(t) / 2 C_O, with a tail of tau_O after the 2 ns that the run
records. The loop is the two-pole system

   L(s) = A_0 / ((1 + s/omega_1)(1 + s/omega_2)),

with omega_1 and omega_2 chosen so that the magnitude of L is 1 at 2π f_U with a phase of PM − 180°. The output
sees d(t) / (1 + L), the disturbance less the loop's answer h_T ⊗ d, where h_T is the impulse
response of L / (1 + L).

Static common mode. The loop must null the mismatch between the top source at the amplifier's
balanced output V_M and the tail, which takes the gate to V_CTRL, so

   V_CM = V_REF + (V_CTRL − V_M) / A_OTA.

The amplifier's random offset is not in this figure. The spread that it causes is the mismatch
row of the characteristics table, from the transistors.

Random jitter. The figure is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. It is sigma_T = sigma_V / S, the
differential output noise in the data-high state integrated from 600 kHz (the clock-recovery
corner of rate/1667) to 1 GHz (the receiver's bandwidth taken as the bit rate), divided by the
slope of VOUTP − VOUTN at its zero crossing. sigma_V holds all the output noise, including
that of the top source and tail, which changes the swing of both levels alike rather than
the crossing, so the estimate errs high. The predriver's timing noise during its own edges is
not in it, because .noise sees the circuit only at its operating point.

Agreement. The locked row holds the model's PRBS7 eye within 20 mV of the transistors at tt,
and the project's own rows hold it within 20 mV at the other four corners and the ripple
within 5 mV at all five. The table above gives the error at every corner. The model's figures
follow the circuit: with the planted fault that narrows the tail (a patched copy, at tt), the
dc bench read 160 mV of vdiff and the model's PRBS15 eye fell from 677 to 310 mV, while the
model stayed within 1.9 mV of the transistors.

Run time. ``make model-time`` runs the model bench alone at tt and prints the time of the
transistor PRBS7 run against the model's PRBS15, both from that one run. In the model bench
of the signoff run at tt on this revision the transistor PRBS7 (147 bits with its lead-in,
extracted macro) took 101.6 s in ngspice and the model's PRBS15 (32787 bits) took 5.58 s, a
ratio of 18 for 223 times as many bits. Both ran beside the other benches of the run on
8 cores.
``make model-time`` was not rerun on this revision.

Output faults and the disabled state
------------------------------------

An output held at 0 V pulls the common mode down, and the loop would answer by turning the top
source fully on. A 2.8/0.5 µm replica of the top source in lvds_ota, with its gate on VCTRL,
carries about 1/1000 of the top current. An nfet mirror compares that current with a 20 µA
reference from lvds_bias, and the excess pulls VCTRL up, which holds the top current near
10 mA for as long as the fault lasts. In normal operation the replica carries about a third of
the reference, so the limit stays off. The short bench holds each output at 0 V through
0.1 Ω in each data state and then shorts the outputs together. The recovery bench holds OUTP,
the high output (data high), at 0 V, releases it and times the common mode's return. Their rows
are in the fault table above. Recovery from a short of the low output takes longer, because the
top source at its limit keeps the free output high through the load until the short is
released. No bench of the project runs that case, so no figure is given for it.

While EN is low the predriver holds both switch gates high, so both PMOS switches are off, and
a 4/2 µm pfet in lvds_bridge pulls TOP down against the leakage of the lvt top source, to
1.70 V at ff_hot and 1.11 V at tt, which reverse-biases the off switches (disabled bench of the
signoff run, extracted). That pull-down is most of the 32 µA of disabled supply current at
ff_hot. The disabled bench holds each output at
0 V and at VDD in turn with EN low.

The macro
---------

.. figure:: macro.png

   The drawn macro, 191.24 × 150.46 µm, pad edge at the top (``make layout-plot``).

The macro is 191.24 × 150.46 µm, 28,797 µm² with its decoupling. Its LEF,
``build/layout/lvds_tx.lef``, is written by Magic with every pin on metal and the rest of the
metal as obstruction. Positions are from the lower left corner of the outline.

======== ========= ========= ========== ======================== ==========
Pin      Edge      Layer     Width (µm) Centre x (µm)            Direction
======== ========= ========= ========== ======================== ==========
OUTP     pad (top) met5      4.00       147.64                   output
OUTN     pad (top) met5      4.00       154.84                   output
VDD      both      met4      2.56, 3.16 113.46, 189.32           power
VSS      both      met4      3.16       117.92, 184.56           ground
EN       core      met2      0.28       115.35                   input
IBIAS    core      met2      0.28       115.95                   input
VREF     core      met2      0.28       116.55                   input
DATA     core      met3      0.50       150.57                   input
======== ========= ========= ========== ======================== ==========

The drop from the VDD pins to the bridge is 2.98 mV at 3.7 mA, from the bridge's tail source
bus to the VSS pins 2.32 mV, and from the output bus to the OUTP and OUTN pins 3.18 mV each,
as the layout script prints them from the drawn geometry. OUTP and OUTN are drawn for the
short-circuit current as well.

With a wire-bonded package, 1 nH and 0.2 Ω in series with each of VDD and VSS, each pad's
1 pF on the die's ground and the trace on the board's, PRBS7 at 1 Gb/s with 2 pF of trace
gives the figures below (package bench of the signoff run, extracted macro). The common mode at
the load is measured against the board's ground. The die's two rails ring together against the
board near 5 GHz, and the outputs follow them through the pads, which the decoupling between
VDD and VSS cannot damp. Below 1 GHz the ripple is 13.6 to 20.6 mV, printed beside the judged row for comparison.

========== ============ ========== ========== ====== ============== ==================
Corner     VCM ripple   Below 1    Eye        Bit    VDD − VSS      VDD, VSS against
           (mV p-p)     GHz (mV)   (mV)       errors on die (mV)    the board (mV)
========== ============ ========== ========== ====== ============== ==================
tt         82.7         17.7       680.8      0      45.7           158.8, 173.5
ss_cold    98.2         13.6       684.0      0      37.9           185.9, 180.4
ss_hot     93.6         16.2       682.1      0      42.1           183.2, 192.2
ff_hot     52.7         18.3       679.3      0      63.9           97.1, 127.0
ff_hot_low 76.4         20.6       681.2      0      47.6           151.5, 169.4
Row        at most 80              at least   0      at most 100
                                   400
========== ============ ========== ========== ====== ============== ==================

The ripple row misses at tt, ss_cold and ss_hot and is listed as unmet with its figure. More
damping, twice the decoupling and an ideal 1 nF were tried at ss_cold and left 94.7 to
99.3 mV, in three recorded attempts with lvds_decap from its schematic.

Integration
-----------

VREF must come from a source of 50 Ω or less, since the divider's common mode is compared with
it directly. IBIAS must be a 50 µA current into the pin from a source to VDD. The outputs are
designed for a 100 Ω differential termination and 1 pF of pad plus 0 to 5 pF of trace on each
side. The loop's phase margin is judged at 0 and at 5 pF.

The supply and ground straps that feed the macro's pins must carry 3.7 mA with the same care as
the macro's own, because extraction gives capacitance only. Inside the macro lvds_bias takes its
ground from the bridge's tail source bus, since the tail copies its reference unit and each
millivolt of ground offset between the two would move the output current by about 1 %. An
xschem symbol of the macro is ``xschem/lvds_tx.sym``.
