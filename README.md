# lvds_tx

lvds_tx is a 1 Gb/s LVDS transmitter for the pixel-data port of an image sensor, built from the SKY130 1.8 V devices. A current-steering H-bridge drives 3.5 mA through the 100 Ω load, so the differential swing is about 350 mV. The output common mode is held at the 1.200 V reference without trim over 1.71 to 1.98 V and −40 to 105 °C by a common-mode loop that stays stable from a bare pad to 5 pF of trace on each side. The loop amplifier drives the gate of the PMOS top source and is Miller-compensated by two equal capacitors to OUTP and OUTN, so that it sees only the output common mode. A predriver with a weak cross-coupled latch makes the two switch-gate signals cross at the middle of the window in which all four switches are off, which keeps the common-mode step at each data edge small.

```
 DATA ──► lvds_predriver ──A,B──► lvds_bridge ──► OUTP, OUTN ──► 100 Ω ║ (1 pF + trace) per side
                                   ▲ VCTRL          │
           VREF ──► lvds_ota ──────┘◄── Cc/2 ×2 ────┘ (from OUTP and OUTN)
                      ▲ VCMS ◄──── lvds_divider ◄──── OUTP, OUTN
 IBIAS, EN ─► lvds_bias ──► VBN, VBNC (bridge tail), VBO and ENBUF (OTA)
```

## Results

The figures below are from `signoff run signoff/lvds_tx.toml` on this revision (its `build/signoff/lvds_tx/spec/table.md`). Every figure comes from the schematic netlists in `netlist/` with estimated wire loads, because no block is drawn yet. Rows that the specification sets on extracted layouts are therefore not yet signed off.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| \|VOUTP − VOUTN\| in each static data state | 250 to 400 | 353.1 | mV | ss_cold | schematic |
| Static VCM, without trim | 1.125 to 1.275 | 1.1979 | V | ff_hot | schematic |
| Static VCM, 30 mismatch samples at each corner | 1.125 to 1.275 | 1.1921 | V | ss_cold, sample 14 | schematic |
| VCM ripple, PRBS7 at 1 Gb/s, 2 pF trace | at most 80 | 48.1 | mV | ff_hot | schematic |
| Eye height, PRBS7 at 1 Gb/s, 2 pF trace | at least 400 | 667.7 | mV | ff_hot | schematic |
| Eye height at 1.5 Gb/s (stretch) | at least 350 | 609.6 | mV | ff_hot | schematic |
| Loop phase margin, 0 and 5 pF trace | at least 55 | 73.7 | deg | ff_hot, 5 pF | schematic |
| VCM settling after enable, within 25 mV | at most 1000 | 205.4 | ns | ss_cold | schematic |
| Supply power, PRBS7 at 1 Gb/s | at most 16 | 8.41 | mW | tt | schematic |
| Bit errors, PRBS7 at 1 Gb/s | 0 | 0 | | every corner | schematic |
| Model eye against transistors | at most 20 | not built | mV | | |

![PRBS7 eye and common mode at tt](doc/prbs_tt.png)

The plot above is made by `make plots` from the prbs run at tt (schematic, 2 pF of trace): the differential eye folded over two bits, and the common mode over the judged PRBS7 period.

The project's own rows (headroom of the top source, tail and OTA output, the disabled state, the switch-gate crossing and skew, the control-voltage kick at one data edge, and the slow and hot crossing at 1.71 V) are in `signoff/lvds_tx.toml` and are all met in the same run. What is not met or not built yet is listed in `signoff/pending`, which CI prints. The crossings that the signoff corners omit (slow and hot, and fast and hot, at 1.71 V, and passive corners against the transistor corners) are run by `make crossings` outside CI, and their results are recorded in `doc/crossings.rst`.

## Integration

| Port | Connection |
|---|---|
| VDD, VSS | 1.71 to 1.98 V supply and ground |
| VREF | 1.200 V common-mode reference, from a source of 50 Ω or less |
| IBIAS | 50 µA into the bias mirror, from a current source to VDD |
| EN | high enables the driver, low holds the outputs high-impedance and the supply current under 50 µA |
| DATA | CMOS data at up to 1 Gb/s, high puts OUTP above OUTN |
| OUTP, OUTN | 100 Ω differential load, 1 pF of pad and up to 5 pF of trace on each side |

The ground of lvds_bias must be taken from the tail source bus of lvds_bridge, not from a separate VSS strap. The tail copies the reference unit in lvds_bias, and each millivolt of ground offset between the two moves the output current by about 1 %.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim     # PRBS7 at 1 Gb/s at tt: prints eye_mv, vcm_ripple_mv, power_mw and bit_errors
make test    # the sizing tables, the pytest tests and signoff run on every configuration in signoff/
```

`.ci/run` installs the Debian and Python packages first and then runs `make test`.

The project needs these tools on PATH:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, with the SKY130 models under `$PDK_ROOT` |
| signoff | the project's sign-off. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. |
| Magic 8.3 with the kit's SKY130 set-up | the layout scripts in `layout/` (`make layout`) and extraction for signoff |
| netgen and KLayout | LVS and the second DRC that signoff runs on each drawn block |
| Python 3.11 with NumPy, pytest, Matplotlib and the klayout module | sizing tables, the measurement code, its tests, the plots and the layout picture |

Raw files are read by `lvds_tx/raw.py`, a small NumPy reader of ngspice's binary and ASCII raw formats. spicelib was not tried. The reader was kept small, so that a truncated or garbled file fails with a clear error, which its tests check.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and `lvds_tx.spice`, which wires them |
| `layout/` | one Magic script a drawn block, run by `make layout` into `build/layout/` |
| `bench/` | ngspice decks, the shared fixture, and `prbs7.py`, which writes `prbs7_source.spice` |
| `sizing/` | sweeps that build the gm/ID and inverter tables in `build/tables/` (`make tables`), and one sizing script a block |
| `lvds_tx/` | eye, ripple, bit-error, power and settling measurement, used by signoff as post scripts |
| `signoff/` | the whole-circuit configuration, one configuration a drawn block, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` |
| `doc/` | the design review table, the design notes, the crossing results and the plots |

## Benches

Every bench feeds DATA, EN and VREF through 50 Ω with 100 ps edges, IBIAS as 50 µA from VDD, and loads each output with 1 pF plus `ctrace` (2 pF unless a row says otherwise) to VSS with 100 Ω across.

| Bench | Prints |
|---|---|
| dc | `vdiff_mv`, `vcm_v`, `vctrl_v` and the headroom margins, once for each data state, from a transient |
| prbs | `eye_mv`, `vcm_ripple_mv`, `power_mw` and `bit_errors` for PRBS7 at `rate` (1 Gb/s unless set) after 16 lead-in bits |
| stab | `pm_deg` and `ugf_hz` by Tian's method (voltage and current injection) at the OTA's VCMS input, the worse of the two data states, with the voltage-injection margin printed beside it |
| enable | `settle_ns` from the disabled state, VCTRL and the supply current while disabled |
| crossing | the A and B crossing against the equal dead-time point, and the skew at that level, for each edge direction |
| kick | the VCTRL excursion and the common-mode step at one falling and one rising data edge |
| vref_step | overshoot and 10 to 90 % rise of VCM after a 10 mV VREF step, a check of the loop's phase margin in the time domain |
| bridge, ota, divider, predriver | block benches with bench stand-ins for the neighbouring blocks, each judged by its own configuration on the extracted block |
