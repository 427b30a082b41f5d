# lvds_tx

lvds_tx is a 1 Gb/s LVDS transmitter for the pixel-data port of an image sensor, built from the SKY130 1.8 V devices. A current-steering H-bridge drives 3.5 mA through the 100 Ω load, so the differential swing is about 350 mV. The output common mode is held at the 1.200 V reference without trim over 1.71 to 1.98 V and −40 to 105 °C by a common-mode loop that stays stable from a bare pad to 5 pF of trace on each side. The loop amplifier drives the gate of the PMOS top source and is Miller-compensated by two equal capacitors to OUTP and OUTN, so that it sees only the output common mode. A predriver with a weak cross-coupled latch makes the two switch-gate signals cross at the middle of the window in which all four switches are off, which keeps the common-mode step at each data edge small.

lvds_tx is delivered as one drawn macro, 191 × 150 µm, which places the five blocks and a 78 pF decoupling block and draws the wiring, the supply straps and the pins. The whole circuit is judged on the extracted macro, and with a package in series with its supply. The reference manual, with the electrical characteristics over the corners, the curves and the model of errors and noise, is [doc/datasheet.rst](doc/datasheet.rst).

```
 DATA ──► lvds_predriver ──A,B──► lvds_bridge ──► OUTP, OUTN ──► 100 Ω ║ (1 pF + trace) per side
                                   ▲ VCTRL          │
           VREF ──► lvds_ota ──────┘◄── Cc/2 ×2 ────┘ (from OUTP and OUTN)
                      ▲ VCMS ◄──── lvds_divider ◄──── OUTP, OUTN
 IBIAS, EN ─► lvds_bias ──► VBN, VBNC (bridge tail), VBO and ILIM (OTA), ENBUF (all)
```

## Results

The figures below are from `signoff run signoff/lvds_tx.toml` on this revision (its `build/signoff/lvds_tx/spec/table.md`), made by `.ci/run` on a clean clone, at the five corners tt, ss_cold, ss_hot, ff_hot and ff_hot_low. Every bench that instantiates lvds_tx simulates the extracted macro (capacitance only), and the loop-gain bench the extracted blocks wired as the macro wires them. The model figures come from the model bench of the same run, whose parameters are taken from extracted block runs at each corner.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| \|VOUTP − VOUTN\| in each static data state | 250 to 400 | 348.3 to 350.0 | mV | ss_cold, ff_hot | extracted |
| Static VCM, without trim | 1.125 to 1.275 | 1.1985 | V | ff_hot_low | extracted |
| Static VCM, 30 mismatch samples at each corner | 1.125 to 1.275 | 1.1900 to 1.2081 | V | ss_cold samples 12 and 5 | extracted |
| VCM ripple, PRBS7 at 1 Gb/s, 2 pF trace | at most 80 | 29.8 | mV | ss_cold | extracted |
| Eye height, PRBS7 at 1 Gb/s, 2 pF trace | at least 400 | 676.7 | mV | ff_hot | extracted |
| Eye height at 1.5 Gb/s (stretch) | at least 350 | 614.5 | mV | ss_cold | extracted |
| Loop phase margin, 0 and 5 pF trace | at least 55 | 72.0 | deg | ff_hot, 5 pF | extracted |
| VCM settling after enable, within 25 mV | at most 1000 | 328.0 | ns | ss_cold | extracted |
| Supply power, PRBS7 at 1 Gb/s | at most 16 | 8.27 | mW | tt | extracted |
| Bit errors, PRBS7 at 1 Gb/s | 0 | 0 | | every corner | extracted |
| Model eye against transistors, PRBS7 at 1 Gb/s | at most 20 | 4.1 | mV | tt | model against extracted |

The project's own rows are in `signoff/lvds_tx.toml`: headroom of the top source (also less the drawn drops from the VDD pin to the top source), tail and OTA output, the overshoot after a VREF step on the extracted macro, the disabled state, the switch-gate crossing and skew, the control-voltage kick, the common-mode step at one data edge, and the driver rows below. The model's own rows hold its eye within 20 mV of the transistors at the other four corners (worst 7.1 mV, ff_hot) and its PRBS7 ripple within 5 mV at all five (worst 3.1 mV, ss_cold), and judge its PRBS15 prediction against the specification's eye and ripple limits (eye 669.5 mV or more, ripple 33.9 mV or less). All are met in the same run except three. The common-mode step at each data edge, 16.4 to 24.1 mV against 15 mV, is out of reach after three recorded attempts, and the VCM ripple with the package (table below) misses at three corners after three recorded attempts. Both are listed in `signoff/pending`. The transition time at 1.5 Gb/s, a stretch row, misses its 200 ps at every corner (251.4 to 279.7 ps), because the 100 Ω load across 3 pF a side alone takes about 208 ps from 20 to 80 %. The pending list, which CI prints, holds every figure not yet met. The macro and each drawn block also have their own configuration (`signoff/lvds_tx_macro.toml`, `signoff/lvds_bridge.toml` and the others), which runs Magic and KLayout DRC, netgen LVS and its own rows on the extracted cell alone. The crossings that the signoff corners omit are run by `make crossings` outside CI and recorded in `doc/crossings.rst`. There the switch-gate crossing and skew miss at sf, which the pending list also holds. `make latch-effect` compares the predriver with and without its latch, recorded in `doc/latch.rst`.

The driver rows are those that a vendor's LVDS driver table gives, from the same run:

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Supply current added with an output held at 0 V | at most 24 | 14.5 | mA | ff_hot |
| Current between the outputs shorted together | at most 12 | 3.51 | mA | ff_hot |
| Supply current peak-to-peak during a short | at most 0.5 | 0.013 | mA | ss_hot |
| VCM within 25 mV after OUTP, the high output (data high), is held at 0 V and released | at most 1000 | 62.6 | ns | ff_hot_low |
| Limit replica over its reference, normal operation, 30 mismatch samples a corner | at most 0.5 | 0.383 | | ss_cold sample 12 |
| Output current with EN low, output at 0 V or VDD | at most 10 | 1.97 | µA | ff_hot_low |
| Supply current with EN low, less IBIAS | at most 50 | 32.3 | µA | ff_hot |
| Differential transition time, 20 to 80 %, 1 Gb/s | at most 300 | 279.7 | ps | ff_hot |
| Propagation delay, t_PLH and t_PHL | at most 1000 | 712.2 | ps | ss_hot |
| Pulse skew, \|t_PHL − t_PLH\| | at most 50 | 34.2 | ps | ss_cold |
| Deterministic jitter, peak-to-peak, PRBS7 | at most 50 | 36.0 | ps | ss_cold |
| Change of \|VOD\| between data states | at most 50 | 0.011 | mV | ss_cold |
| Change of static VCM between data states | at most 50 | 0.014 | mV | ss_cold |

The package rows, from the package bench of the same run (VDD and VSS each through 1 nH and 0.2 Ω, each pad's 1 pF on the die's ground, the trace on the board's, PRBS7 at 1 Gb/s, extracted macro), are the project's own:

| Corner | VCM ripple (mV, at most 80) | Below 1 GHz (mV) | Eye (mV, at least 400) | Bit errors | VDD − VSS on the die (mV p-p, at most 100) | VDD, VSS against the board (mV p-p) |
|---|---|---|---|---|---|---|
| tt | 82.7 | 17.7 | 680.8 | 0 | 45.7 | 158.8, 173.5 |
| ss_cold | 98.2 | 13.6 | 684.0 | 0 | 37.9 | 185.9, 180.4 |
| ss_hot | 93.6 | 16.2 | 682.1 | 0 | 42.1 | 183.2, 192.2 |
| ff_hot | 52.7 | 18.3 | 679.3 | 0 | 63.9 | 97.1, 127.0 |
| ff_hot_low | 76.4 | 20.6 | 681.2 | 0 | 47.6 | 151.5, 169.4 |

The ripple row misses at tt, ss_cold and ss_hot. The die's VDD and VSS ring together against the board near 5 GHz, and the outputs follow through the pads on the die's ground, a mode in which decoupling between VDD and VSS carries no current. More damping, twice the decoupling and an ideal 1 nF were tried at ss_cold and left 94.7 to 99.3 mV (`doc/attempts/package_ripple_*.rst`, with lvds_decap from its schematic). The raw ripple is the judged row, and the ripple below 1 GHz is printed for comparison only.

![PRBS7 eye at tt and at the worst corner](doc/eye.png)

The plot above is made by `make datasheet` from the prbs runs of the signoff run (extracted macro, 2 pF of trace): the differential eye folded over two bits at tt and at the corner of the smallest eye.

## Layout

![The drawn macro](doc/macro.png)

lvds_tx is one drawn macro of 191.24 × 150.46 µm (28,797 µm², against an own row of 30,000 µm²), written by `layout/lvds_tx.tcl` from the GDS files of its six blocks. The script places each block as a subcell under its instance name in `netlist/lvds_tx.spice` (xbias, xpredriver, xbridge, xdivider, xota, xdecap) and draws only the wiring, the straps and the pins, so a probe such as `v(xdut.xbridge.top)` reaches the same net in the extracted macro. The pad edge is at the top. The bridge sits against it, and OUTP and OUTN leave its output bus on 4 µm metal5 straight to their pins. lvds_bias hangs under the bridge and is joined along its whole width to the bridge's tail source bus, so the tail's reference takes its ground from that bus. The predriver sits under the bias on the bridge's axis, so the A and B wires are mirror images, 73.2 µm each on the same layers. The OTA is turned beside the top-source rows, with VCTRL about 15 µm long between VSS metal2 on both sides over a VSS metal1 plate, and its two Miller capacitors reach OUTP and OUTN by wires of 87.1 µm each. The decoupling fills the lower left, under the OTA. VDD and VSS run on metal4 down both side channels and on metal5, with pins on both edges. The signal pins are on the core edge at the bottom, which has room for one more pin.

![The six drawn blocks](doc/layout.png)

Each block is drawn by its own Magic script in `layout/`, with the kit's device generators, and `make layout` writes the GDS files and the macro's LEF (`build/layout/lvds_tx.lef`, every pin on metal and the rest as obstruction) to `build/layout/`. The pictures above are made by `make layout-plot` from those files. Each block's configuration in `signoff/` and the macro's (`signoff/lvds_tx_macro.toml`) run Magic and KLayout DRC and netgen LVS, and the macro's also the LEF check. All seven end in `SIGNOFF PASS` on this revision.

| Cell | Size (µm) | Area (µm²) | Extracted wiring (fF) | Own row over its corners (extracted) |
|---|---|---|---|---|
| lvds_tx | 191 × 150 | 28797 | 5691 | area 28,797 µm², vdiff 348.3 to 350.0 mV, VCM 1.199 to 1.200 V |
| lvds_bias | 34 × 30 | 1011 | 104 | one tail unit on VBN and VBNC 49.99 to 50.05 µA, the limit's reference 18.9 to 20.5 µA |
| lvds_bridge | 67 × 83 | 5617 | 1854 | vdiff 349.1 to 350.9 mV |
| lvds_predriver | 57 × 25 | 1444 | 313 | A to B path skew −2.95 to 2.12 ps |
| lvds_divider | 4 × 26 | 116 | 2.7 | load on the 100 Ω differential 0.22 to 0.26 % |
| lvds_ota | 44 × 39 | 1726 | 151 | phase margin with a bench stand-in, 74.2 degrees or more |
| lvds_decap | 110 × 100 | 11000 | 2989 | 76.0 to 80.2 pF and 2.76 to 3.17 Ω between VDD and VSS at 100 MHz and 1 GHz |

The decoupling is 82 nfet_01v8 fingers of 44/2 µm (57 pF in inversion) with twelve cap_mim_m3_1 plates above them (17 pF), in series with 3 Ω of met2 drawn as `sky130_fd_pr__res_generic_m2`, so that the extracted netlist carries the damping. Its channel length is 2 µm, because the kit's quasi-static models would show a long channel's distributed resistance as far lower than silicon has. The poly gates of the 82 fingers, contacted at both ends, add about 1.1 Ω in series on silicon (hand estimate from 48.2 Ω per square), which the extracted netlist does not carry.

The output-current nets are drawn for under 10 mV of drop at 3.7 mA, and `make layout` prints each drop from the drawn widths and lengths. In the bridge (VDD, TOP, OUTP, OUTN, BOT, TAIL and VSS, fed from both ends) the largest is 1.75 mV, on TOP. In the macro the VDD straps from the pins to the bridge drop 2.98 mV, the VSS straps 2.32 mV, and OUTP and OUTN from the output bus to their pins 3.18 mV each. Extraction gives capacitance only, so these printed drops are the only account of wire resistance. The top-source margin row less the macro's VDD strap and the bridge's VDD and TOP drops (`mpt_saturation_drawn`) keeps 66.0 mV at ff_hot_low.

## Integration

The macro is placed as one cell and connected by its pins. An xschem symbol, `xschem/lvds_tx.sym`, places it in a schematic; its netlist line calls `.subckt lvds_tx` with the nodes in the order below, and `tests/test_symbol.py` checks that order with xschem.

| Pin | Edge, layer and width | Connection |
|---|---|---|
| VDD | both edges, metal4, 2.56 and 3.16 µm | 1.71 to 1.98 V supply |
| VSS | both edges, metal4, 3.16 µm (two straps) | ground |
| EN | core edge, metal2, 0.28 µm | high enables the driver. Low turns the tail and the OTA off, pulls VCTRL to VDD, forces both switch gates high and pulls TOP down, so that at every corner an output held at 0 V or at VDD takes at most 10 µA and the supply current, less IBIAS, is at most 50 µA |
| DATA | core edge, metal3, 0.5 µm | CMOS data at up to 1 Gb/s, high puts OUTP above OUTN |
| VREF | core edge, metal2, 0.28 µm | 1.200 V common-mode reference, from a source of 50 Ω or less |
| IBIAS | core edge, metal2, 0.28 µm | 50 µA into the bias mirror, from a current source to VDD |
| OUTP, OUTN | pad edge, metal5, 4 µm | 100 Ω differential load, 1 pF of pad and up to 5 pF of trace on each side |

The supply straps of the macro are sized for its own drop budget, so the straps that feed them from the pads must carry 3.7 mA with the same care. A wire-bonded package puts about 1 nH and 0.2 Ω in series with each of VDD and VSS. The macro's decoupling holds VDD − VSS on the die to 37.9 to 63.9 mV peak-to-peak in PRBS7 at 1 Gb/s (package bench), but the die's two rails still ring together against the board near 5 GHz, and the output common mode follows them through the pads on the die's ground, so the peak-to-peak common mode at the load reaches 52.7 to 98.2 mV against 80 mV (listed in the pending list).

## lvds_rx, the matching receiver

lvds_rx receives the lvds_tx signal at 1 Gb/s and turns it into a CMOS bit stream on DOUT. It terminates the line with about 90 Ω on the die, accepts an input common mode of 0.3 to 1.5 V, and switches with hysteresis about thresholds offset below zero, so that open, shorted or idle inputs give DOUT high. Each input first passes a capacitor-compensated resistive divider to VB (0.81 VDD), which halves the differential signal and maps the whole common-mode range onto one nfet_01v8_lvt pair. The preamp's load ratio sets the offset and the comparator's cross-coupled loads set the hysteresis, and the preamp's gain divides both, so that the two thresholds move together over the corners. The receiver is a first circuit: every block is schematic, with estimated wire loads.

```
 INP, INN ──► lvds_rx_termination (2 × 45 Ω res_generic_po, centre tap to 5 pF)
          └─► lvds_rx_divider (to VB) ─DP,DN─► lvds_rx_preamp ─PP,PN─► lvds_rx_comparator ─CP,CN─► lvds_rx_output ──► DOUT
 IBIAS, EN ─► lvds_rx_bias ──► VBN (tails), VB, ENBUF
```

| Pin | Connection |
|---|---|
| VDD, VSS | 1.71 to 1.98 V supply and ground |
| EN | high enables the receiver. Low turns every tail and the VB divider off and holds DOUT low |
| INP, INN | the line, 0.3 to 1.5 V of common mode. INP above INN puts DOUT high |
| IBIAS | 50 µA into the bias mirror, from a current source to VDD |
| DOUT | CMOS output, sized for 50 fF |

The figures below are from `signoff run signoff/lvds_rx.toml` on this revision, at the five corners of lvds_tx, on the receiver's schematic. The link and the fail-safe bench with a disabled transmitter simulate lvds_tx from its extracted macro. The thresholds are read at each common mode from 0.3 to 1.5 V in 0.1 V steps. Rows marked pending are in `signoff/pending` with their figures and reasons.

| Row | Condition | Limit | tt | Five corners |
|---|---|---|---|---|
| Termination | INP to INN | 90 to 112 Ω | 90.0 Ω | 84.4 to 111.7 Ω, pending |
| VIT+ | every common mode | −100 to −10 mV | −15.6 to −13.9 mV | −19.4 to −13.7 mV |
| VIT− | every common mode | −70 to 0 mV | −47.5 to −46.6 mV | −66.8 to −42.0 mV |
| Hysteresis | every common mode | 20 to 60 mV | 31.1 to 33.1 mV | 26.0 to 53.0 mV |
| VIT+, 30 mismatch samples | every common mode | −100 to −10 mV | −21.6 to −8.7 mV | −25.7 to −7.9 mV, pending |
| VIT−, 30 mismatch samples | every common mode | −70 to 0 mV | −56.4 to −41.0 mV | −75.3 to −36.6 mV, pending |
| Hysteresis, 30 mismatch samples | every common mode | 20 to 60 mV | 26.9 to 38.8 mV | 22.0 to 59.4 mV |
| Offset, sigma of the thresholds' centre | 30 mismatch samples | 2 mV (6 mV at 3 sigma) | 2.75 mV | 2.53 to 2.98 mV, pending |
| DOUT, fail-safe | open inputs, shorted inputs, disabled lvds_tx | 0.9 VDD or more | VDD | VDD |
| Bit errors | PRBS7 at 1 Gb/s, abs(VID) 200 mV, 0.3, 1.2 and 1.5 V of common mode | 0 | 0 | 0 |
| Bit errors, stretch | abs(VID) 100 mV | 0 | 0 | 0 |
| Propagation delay | same, longest single edge | 1000 ps | 685 to 711 ps | 625 to 994 ps |
| Pulse skew | same, mean tPHL − tPLH | 50 ps | 5.6 to 11.5 ps | 5.6 to 69.9 ps, pending |
| Power | same, termination excluded | 5 mW at tt | 2.15 to 2.23 mW | |
| Link bit errors | lvds_tx, 1 pF and 2 pF a side, 1 pF, lvds_rx, PRBS7 at 1 Gb/s | 0 | 0 | 0 |
| Link pulse-width distortion | same, largest deviation of a DOUT pulse | 80 ps | 27.6 ps | 24.1 to 88.8 ps, pending |
| Link vdiff of lvds_tx | same, at the receiver | 250 to 400 mV | 314 mV | 295 to 389 mV |
| Link top-source margin of lvds_tx | same | 50 mV or more | 217 mV | 59.5 mV or more |
| Input capacitance | each side, pad excluded, 500 MHz | 0.5 pF | 0.36 to 0.42 pF | 0.34 to 0.45 pF |
| Supply current, EN low | the bench's 50 µA into IBIAS left out | 10 µA | 0.004 µA | 2.23 µA or less |

At tt every row is met apart from the mismatch rows on VIT+ and on the offset. The termination cannot hold 90 to 112 Ω at all five corners with res_generic_po, whose sheet resistance in the kit spans 42.1 to 55.6 Ω per square. The pulse skew and the link's pulse-width distortion miss at the hot corners, where the thresholds below zero delay the falling edge most. `make link` runs the link at tt:

```
make link    # the layouts, then lvds_tx's extracted macro into lvds_rx, PRBS7 at 1 Gb/s at tt
```

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim     # the layouts, then PRBS7 at 1 Gb/s at tt on the extracted macro: eye_mv, vcm_ripple_mv, power_mw, bit_errors
make test    # the sizing tables, the layouts, the pytest tests and signoff run on every configuration in signoff/
```

`.ci/run` installs the Debian and Python packages first and then runs `make test`. On a clean clone of revision dabd191 with an empty HOME it took 1699 s on 8 cores, of which the transmitter's whole-circuit rows took 977 s (the model bench is the longest run) and its two planted faults 94 s, and the receiver's rows 394 s (30 mismatch samples at each corner included) and its planted fault 10 s. Only this sentence changed after that run, and the worst figures that the tables above give for both configurations agree with it.

Longer runs are make targets outside CI, whose results are recorded in the documents:

| Target | Does | Recorded in |
|---|---|---|
| `make datasheet` | the characteristics tables and curves, from the signoff run that `make test` leaves in `build/signoff/`, and two dc sweeps at tt over supply and temperature | `doc/characteristics.rst`, `doc/*.png` |
| `make model-time` | the model bench alone at tt, then the transistor PRBS7 time against the model's PRBS15 time from that run | `doc/datasheet.rst` |
| `make crossings` | the shortest benches at the crossings that the signoff corners omit | `doc/crossings.rst` |
| `make latch-effect` | the predriver with and without its latch, both extracted | `doc/latch.rst` |

The project needs these tools on PATH:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, with the SKY130 models under `$PDK_ROOT` |
| signoff | the project's sign-off. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. |
| Magic 8.3 with the kit's SKY130 set-up | the layout scripts in `layout/` (`make layout`) and extraction for signoff |
| netgen and KLayout | LVS and the second DRC that signoff runs on each drawn block |
| Python 3.11 with NumPy, pytest, Matplotlib and the klayout module | sizing tables, the measurement code, its tests, the plots and the layout picture |

lvds_tx has no logic. Its one digital function, the enable buffer, is two transistor inverters in lvds_bias, so the project has no Verilog bench and no OpenROAD flow, and Yosys and OpenROAD are not used.

Raw files are read by `lvds/raw.py`, a small NumPy reader of ngspice's binary and ASCII raw formats. spicelib was not tried. The reader was kept small, so that a truncated or garbled file fails with a clear error, which its tests check.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, `lvds_tx.spice`, which wires the transmitter and is the macro's schematic, and `lvds_rx.spice`, which wires the receiver |
| `layout/` | one Magic script a drawn block, and `lvds_tx.tcl`, which places them into the macro and writes its LEF, run by `make layout` into `build/layout/` |
| `bench/` | ngspice decks, the shared fixture, and `prbs7.py`, which writes `prbs7_source.spice` |
| `sizing/` | sweeps that build the gm/ID and inverter tables in `build/tables/` (`make tables`), and one sizing script a block |
| `lvds/` | measurement code that both IPs use: the raw-file reader, PRBS sequences, edge timing, bit errors of a CMOS stream and thresholds from a ramp |
| `lvds_tx/` | eye, ripple, bit-error, power and settling measurement (signoff's post scripts), the model of errors and noise and its command bench, and the datasheet's tables and curves |
| `lvds_rx/` | the receiver's post scripts |
| `signoff/` | the whole-circuit configuration, the macro's configuration, the receiver's configuration, one configuration a drawn block, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `xschem/` | the macro's symbol |
| `doc/` | the datasheet and its generated characteristics, the design review table, the design notes and attempt records, the crossing results, the latch comparison, the curves and the layout pictures |

## Benches

Every bench feeds DATA, EN and VREF through 50 Ω with 100 ps edges, IBIAS as 50 µA from VDD, and loads each output with 1 pF plus `ctrace` (2 pF unless a row says otherwise) to VSS with 100 Ω across. Every bench that instantiates lvds_tx simulates the extracted macro, and `tests/test_probes.py` checks that each net that a bench probes exists in the netlist that it simulates.

| Bench | Prints |
|---|---|
| dc | `vdiff_mv`, `vcm_v`, `vctrl_v`, the headroom margins and the limit's replica ratio, once for each data state, from a transient, and the change of VOD and VOS between the two |
| prbs | `eye_mv`, `vcm_ripple_mv`, `power_mw` and `bit_errors` for PRBS7 at `rate` (1 Gb/s unless set) after 16 lead-in bits, and the transition time, propagation delay, pulse skew and jitter of the same waveform |
| stab | `pm_deg` and `ugf_hz` by Tian's method (voltage and current injection) at the OTA's VCMS input, the worse of the two data states, with the voltage-injection margin printed beside it. It wires the extracted blocks as `lvds_tx.spice` does, with its injection source between the divider and the OTA |
| enable | `settle_ns` from the disabled state, VCTRL and the supply current while disabled |
| crossing | the A and B crossing against the equal dead-time point, and the skew at that level, for each edge direction |
| short | the supply current added with OUTP and then OUTN held at 0 V in each data state, the current between the two outputs shorted together, and the supply ripple during each short |
| recovery | `settle_ns` of VCM after OUTP, the high output (data high), is held at 0 V and released |
| disabled | `ioz_ua`, the current into each output held at 0 V and at VDD with EN low |
| kick | the VCTRL excursion and the common-mode step at one falling and one rising data edge |
| vref_step | overshoot and 10 to 90 % rise of VCM after a 10 mV VREF step, a check of the loop's phase margin in the time domain on the extracted macro, where the stab bench cannot break the loop |
| package | the prbs figures with VDD and VSS each through 1 nH and 0.2 Ω, each pad's 1 pF on the die's ground and the trace on the board's, and the peak-to-peak of the die's VDD, VSS and VDD − VSS; the ripple below 1 GHz is printed beside the judged one |
| macro | `vdiff_mv` and `vcm_v` in each data state, judged by the macro's own configuration |
| decap | capacitance and series resistance of lvds_decap at 100 MHz and 1 GHz, judged by its own configuration |
| model | a command bench (`python3 -m lvds_tx.model_bench`): the block runs below, the transistor PRBS7, and the model's PRBS7 and PRBS15 eye and ripple, its static common mode and its random-jitter estimate |
| output_cap, noise | the extracted capacitance at each output pin (ac) and the differential output noise (.noise), run by the model bench only |
| bridge, ota, divider, predriver, bias | block benches with bench stand-ins for the neighbouring blocks, each judged by its own configuration on the extracted block; the model bench runs bridge, ota and divider as well |

The receiver's benches feed 50 µA into IBIAS from VDD and load DOUT with 50 fF.

| Bench | Prints |
|---|---|
| termination | `termination_ohm`, the differential resistance of lvds_rx_termination alone |
| threshold | `vit_plus_mv`, `vit_minus_mv` and `hysteresis_mv` at each common mode from 0.3 to 1.5 V in 0.1 V steps, from slow differential ramps in one transient, and the mean centre of the thresholds over the steps |
| failsafe | DOUT as a fraction of VDD with open inputs, shorted inputs and a disabled lvds_tx on the inputs, once the inputs' common mode has settled |
| prbs | `bit_errors`, `delay_ps` (longest single edge), `pulse_skew_ps` and `power_mw` for PRBS7 at 1 Gb/s from a source of 50 Ω a side with 100 ps edges, at `vid` and `vcm`, and VID at the pins |
| link | `bit_errors`, `pulse_distortion_ps` and `latency_ps` of DOUT, and the transmitter's `vdiff_mv` and `mpt_sat_margin_mv` at the end of long runs, with lvds_tx extracted, 1 pF and 2 pF a side at the transmitter and 1 pF at the receiver |
| input | `input_cap_pf` of each input at 500 MHz with differential drive, the supply current and DOUT with EN low |
