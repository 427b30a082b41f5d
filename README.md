# lvds_tx

lvds_tx is a 1 Gb/s LVDS transmitter for the pixel-data port of an image sensor, built from the SKY130 1.8 V devices. A current-steering H-bridge drives 3.5 mA through the 100 Ω load, so the differential swing is about 350 mV. The output common mode is held at the 1.200 V reference without trim over 1.71 to 1.98 V and −40 to 105 °C by a common-mode loop that stays stable from a bare pad to 5 pF of trace on each side. The loop amplifier drives the gate of the PMOS top source and is Miller-compensated by two equal capacitors to OUTP and OUTN, so that it sees only the output common mode. A predriver with a weak cross-coupled latch makes the two switch-gate signals cross at the middle of the window in which all four switches are off, which keeps the common-mode step at each data edge small.

All five blocks are drawn, and the whole circuit is judged on their extracted layouts. The reference manual, with the electrical characteristics over the corners, the curves and the model of errors and noise, is [doc/datasheet.rst](doc/datasheet.rst).

```
 DATA ──► lvds_predriver ──A,B──► lvds_bridge ──► OUTP, OUTN ──► 100 Ω ║ (1 pF + trace) per side
                                   ▲ VCTRL          │
           VREF ──► lvds_ota ──────┘◄── Cc/2 ×2 ────┘ (from OUTP and OUTN)
                      ▲ VCMS ◄──── lvds_divider ◄──── OUTP, OUTN
 IBIAS, EN ─► lvds_bias ──► VBN, VBNC (bridge tail), VBO and ILIM (OTA), ENBUF (all)
```

## Results

The figures below are from `signoff run signoff/lvds_tx.toml` on this revision (its `build/signoff/lvds_tx/spec/table.md`), made by `.ci/run` on a clean clone, at the five corners tt, ss_cold, ss_hot, ff_hot and ff_hot_low. All five blocks are simulated from their extracted layouts (capacitance only). The model figures come from the model bench of the same run, whose parameters are taken from extracted block runs at each corner.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| \|VOUTP − VOUTN\| in each static data state | 250 to 400 | 348.3 to 350.0 | mV | ss_cold, ff_hot | extracted |
| Static VCM, without trim | 1.125 to 1.275 | 1.1985 | V | ff_hot_low | extracted |
| Static VCM, 30 mismatch samples at each corner | 1.125 to 1.275 | 1.1912 to 1.2048 | V | ss_cold sample 26, ff_hot sample 19 | extracted |
| VCM ripple, PRBS7 at 1 Gb/s, 2 pF trace | at most 80 | 29.8 | mV | ss_cold | extracted |
| Eye height, PRBS7 at 1 Gb/s, 2 pF trace | at least 400 | 677.5 | mV | ff_hot | extracted |
| Eye height at 1.5 Gb/s (stretch) | at least 350 | 616.8 | mV | ss_cold | extracted |
| Loop phase margin, 0 and 5 pF trace | at least 55 | 72.0 | deg | ff_hot, 5 pF | extracted |
| VCM settling after enable, within 25 mV | at most 1000 | 326.5 | ns | ss_cold | extracted |
| Supply power, PRBS7 at 1 Gb/s | at most 16 | 8.25 | mW | tt | extracted |
| Bit errors, PRBS7 at 1 Gb/s | 0 | 0 | | every corner | extracted |
| Model eye against transistors, PRBS7 at 1 Gb/s | at most 20 | 3.8 | mV | tt | model against extracted |

The project's own rows are in `signoff/lvds_tx.toml`: headroom of the top source (also less the drawn VDD and TOP drops), tail and OTA output, the disabled state, the switch-gate crossing and skew, the control-voltage kick, the common-mode step at one data edge, and the driver rows below. The model's own rows hold its eye within 20 mV of the transistors at the other four corners (worst 6.6 mV, ff_hot) and its PRBS7 ripple within 5 mV at all five (worst 3.0 mV, ss_cold), and judge its PRBS15 prediction against the specification's eye and ripple limits (eye 670.9 mV or more, ripple 34.0 mV or less). All are met in the same run except two. The common-mode step at each data edge, 16.7 to 24.5 mV against 15 mV, is out of reach after three recorded attempts and is listed in `signoff/pending`. The transition time at 1.5 Gb/s, a stretch row, misses its 200 ps at every corner (248.9 to 276.6 ps), because the 100 Ω load across 3 pF a side alone takes about 208 ps from 20 to 80 %. The pending list, which CI prints, holds every figure not yet met. Each drawn block also has its own configuration (`signoff/lvds_bridge.toml` and the others), which runs Magic and KLayout DRC, netgen LVS and one row on the extracted block alone. The crossings that the signoff corners omit are run by `make crossings` outside CI and recorded in `doc/crossings.rst`. There the switch-gate crossing and skew miss at sf, which the pending list also holds. `make latch-effect` compares the predriver with and without its latch, recorded in `doc/latch.rst`.

The driver rows are those that a vendor's LVDS driver table gives, from the same run:

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Supply current added with an output held at 0 V | at most 24 | 14.5 | mA | ff_hot |
| Current between the outputs shorted together | at most 12 | 3.51 | mA | ff_hot |
| Supply current peak-to-peak during a short | at most 0.5 | 0.014 | mA | ss_hot |
| VCM within 25 mV after a short is released | at most 1000 | 62.6 | ns | ff_hot_low |
| Limit replica over its reference, normal operation, 30 mismatch samples a corner | at most 0.5 | 0.378 | | ss_cold sample 4 |
| Output current with EN low, output at 0 V or VDD | at most 10 | 1.97 | µA | ff_hot_low |
| Supply current with EN low, less IBIAS | at most 50 | 32.3 | µA | ff_hot |
| Differential transition time, 20 to 80 %, 1 Gb/s | at most 300 | 276.6 | ps | ff_hot |
| Propagation delay, t_PLH and t_PHL | at most 1000 | 710.1 | ps | ss_hot |
| Pulse skew, \|t_PHL − t_PLH\| | at most 50 | 34.2 | ps | ss_cold |
| Deterministic jitter, peak-to-peak, PRBS7 | at most 50 | 36.0 | ps | ss_cold |
| Change of \|VOD\| between data states | at most 50 | 0.005 | mV | ss_cold |
| Change of static VCM between data states | at most 50 | 0.012 | mV | ss_cold |

![PRBS7 eye at tt and at the worst corner](doc/eye.png)

The plot above is made by `make datasheet` from the prbs runs of the signoff run (extracted blocks, 2 pF of trace): the differential eye folded over two bits at tt and at the corner of the smallest eye.

## Layout

![The five drawn blocks](doc/layout.png)

The bias, bridge, predriver, divider and OTA are drawn by one Magic script each in `layout/`, with the kit's device generators, and `make layout` writes their GDS files to `build/layout/`. The picture above is made by `make layout-plot` from those files. Each block's configuration in `signoff/` runs Magic and KLayout DRC and netgen LVS on it, and all five end in `SIGNOFF PASS` on this revision.

| Block | Size (µm) | Area (µm²) | Extracted wiring (fF) | Own row over its corners (extracted) |
|---|---|---|---|---|
| lvds_bias | 34 × 30 | 1011 | 104 | one tail unit on VBN and VBNC 49.99 to 50.05 µA, the limit's reference 18.9 to 20.5 µA |
| lvds_bridge | 67 × 83 | 5617 | 1854 | vdiff 349.1 to 350.9 mV |
| lvds_predriver | 57 × 25 | 1444 | 313 | A to B path skew −2.95 to 2.12 ps |
| lvds_divider | 4 × 26 | 116 | 2.7 | load on the 100 Ω differential 0.22 to 0.26 % |
| lvds_ota | 44 × 39 | 1726 | 151 | phase margin with a bench stand-in, 74.2 degrees or more |

The output-current nets of the bridge (VDD, TOP, OUTP, OUTN, BOT, TAIL and VSS) are drawn for under 10 mV of drop at 3.7 mA, fed from both ends, and `make layout` prints each drop from the drawn widths and lengths. The largest is 1.75 mV, on TOP. Extraction gives capacitance only, so these printed drops are the only account of wire resistance, and the top-source margin row less the VDD and TOP drops (`mpt_saturation_drawn`) keeps 69.0 mV at ff_hot_low.

## Integration

| Port | Connection |
|---|---|
| VDD, VSS | 1.71 to 1.98 V supply and ground |
| VREF | 1.200 V common-mode reference, from a source of 50 Ω or less |
| IBIAS | 50 µA into the bias mirror, from a current source to VDD |
| EN | high enables the driver. Low turns the tail and the OTA off, pulls VCTRL to VDD, forces both switch gates high and pulls TOP down, so that at every corner an output held at 0 V or at VDD takes at most 10 µA and the supply current, less IBIAS, is at most 50 µA |
| DATA | CMOS data at up to 1 Gb/s, high puts OUTP above OUTN |
| OUTP, OUTN | 100 Ω differential load, 1 pF of pad and up to 5 pF of trace on each side |

The ground of lvds_bias must be taken from the tail source bus of lvds_bridge, not from a separate VSS strap. The tail copies the reference unit in lvds_bias, so a ground offset between the two moves the output current. A 1 mV offset in series with the ground of lvds_bias moved vdiff from 349.31 to 352.49 mV (+0.9 %) in the dc bench at tt on the schematic netlists. The VSS bus of lvds_bias runs along the top edge of its cell, which is the edge to place against the bridge's tail source bus.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim     # the layouts, then PRBS7 at 1 Gb/s at tt on the extracted blocks: eye_mv, vcm_ripple_mv, power_mw, bit_errors
make test    # the sizing tables, the layouts, the pytest tests and signoff run on every configuration in signoff/
```

`.ci/run` installs the Debian and Python packages first and then runs `make test`. On a clean clone of this revision with an empty HOME it took 985 s on 8 cores, of which the whole-circuit configuration's rows took 772 s (the model bench is the longest run) and its three planted faults 91 s.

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

Raw files are read by `lvds_tx/raw.py`, a small NumPy reader of ngspice's binary and ASCII raw formats. spicelib was not tried. The reader was kept small, so that a truncated or garbled file fails with a clear error, which its tests check.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and `lvds_tx.spice`, which wires them |
| `layout/` | one Magic script a drawn block, run by `make layout` into `build/layout/` |
| `bench/` | ngspice decks, the shared fixture, and `prbs7.py`, which writes `prbs7_source.spice` |
| `sizing/` | sweeps that build the gm/ID and inverter tables in `build/tables/` (`make tables`), and one sizing script a block |
| `lvds_tx/` | eye, ripple, bit-error, power and settling measurement (signoff's post scripts), the model of errors and noise and its command bench, and the datasheet's tables and curves |
| `signoff/` | the whole-circuit configuration, one configuration a drawn block, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` |
| `doc/` | the datasheet and its generated characteristics, the design review table, the design notes, the crossing results, the latch comparison, the curves and the layout picture |

## Benches

Every bench feeds DATA, EN and VREF through 50 Ω with 100 ps edges, IBIAS as 50 µA from VDD, and loads each output with 1 pF plus `ctrace` (2 pF unless a row says otherwise) to VSS with 100 Ω across.

| Bench | Prints |
|---|---|
| dc | `vdiff_mv`, `vcm_v`, `vctrl_v`, the headroom margins and the limit's replica ratio, once for each data state, from a transient, and the change of VOD and VOS between the two |
| prbs | `eye_mv`, `vcm_ripple_mv`, `power_mw` and `bit_errors` for PRBS7 at `rate` (1 Gb/s unless set) after 16 lead-in bits, and the transition time, propagation delay, pulse skew and jitter of the same waveform |
| stab | `pm_deg` and `ugf_hz` by Tian's method (voltage and current injection) at the OTA's VCMS input, the worse of the two data states, with the voltage-injection margin printed beside it |
| enable | `settle_ns` from the disabled state, VCTRL and the supply current while disabled |
| crossing | the A and B crossing against the equal dead-time point, and the skew at that level, for each edge direction |
| short | the supply current added with OUTP and then OUTN held at 0 V in each data state, the current between the two outputs shorted together, and the supply ripple during each short |
| recovery | `settle_ns` of VCM after OUTP held at 0 V is released |
| disabled | `ioz_ua`, the current into each output held at 0 V and at VDD with EN low |
| kick | the VCTRL excursion and the common-mode step at one falling and one rising data edge |
| vref_step | overshoot and 10 to 90 % rise of VCM after a 10 mV VREF step, a check of the loop's phase margin in the time domain |
| model | a command bench (`python3 -m lvds_tx.model_bench`): the block runs below, the transistor PRBS7, and the model's PRBS7 and PRBS15 eye and ripple, its static common mode and its random-jitter estimate |
| output_cap, noise | the extracted capacitance at each output pin (ac) and the differential output noise (.noise), run by the model bench only |
| bridge, ota, divider, predriver, bias | block benches with bench stand-ins for the neighbouring blocks, each judged by its own configuration on the extracted block; the model bench runs bridge, ota and divider as well |
