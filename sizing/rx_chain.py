#!/usr/bin/env python3
"""Sizes of lvds_rx_preamp, lvds_rx_comparator and lvds_rx_output from the tables, beside the netlists."""

import functools
import math
import re

import numpy as np

import kit
import lookup

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low"]
COMBINED = kit.library().parent
GLOBAL = "continuous/models_global.spice"
RESISTORS = "continuous/models_resistors.spice"

# offset budget and divider-times-preamp gain window, at the receiver input
OFFSET_3SIGMA = 6e-3
OFFSET_SOURCES = 3
GAIN = (1.5, 2.5)
DIVIDER = 0.5

# room at each end of the gain window for what the hand model leaves out (pair gds, cascodes, comparator load)
GAIN_MARGIN = 0.08

UNIT = {"w": 4.0, "l": 0.5, "current": 10e-6}
PREAMP_TAIL = 600e-6
COMPARATOR_TAIL = 300e-6
INPUT_FLOOR = 0.83
TAIL_FLOOR = 0.15
LOAD_RATIO = 1.17
POLY_WIDTH = 5.73
RS_UNITS = 3
DOUT_LOAD = 50e-15
FANOUT = 4

# chosen sizes, in um
NETLIST = {"preamp_tail": 240.0, "pair": (160.0, 1.0), "rs": 4.22, "load_n": 27.0, "load_p": 23.0,
           "comparator_tail": 120.0, "comparator_pair": (10.0, 0.5), "diode": 6.0, "cross": 11.0,
           "first": (1.25, 2.25), "nand": (3.5, 6.0), "last": (5.0, 9.0)}

# VIT+ and VIT- in mV at 1.2 V of input common mode from the threshold bench on the schematic
# (signoff sim signoff/lvds_rx.toml threshold), and the sigma of their centre over 20 fixed-seed
# mismatch samples at tt with the 5/3 loads
SIMULATED = {"tt": (-15.5, -46.6), "ss_cold": (-16.1, -42.1), "ss_hot": (-16.2, -57.8),
             "ff_hot": (-19.1, -47.1), "ff_hot_low": (-19.1, -47.3)}
SIMULATED_CENTRE_SIGMA = 2.33e-3


def kit_value(path, name):
    """A kit parameter, with the corner_factor term of a {base+corner_factor*delta} form added."""
    number = r"(-?[\d.]+(?:e[-+]?\d+)?)"
    found = re.search(rf"{name}\s*=\s*\{{?{number}(?:\+corner_factor\*{number})?", (COMBINED / path).read_text(), re.I)
    return float(found[1]) + float(found[2] or 0)


def avt(device):
    return kit_value(GLOBAL, f"sw_mm_vth0_sky130_fd_pr__{device}")


@functools.lru_cache
def poly(corner):
    """res_high_po at POLY_WIDTH: body ohms per um at the corner's temperature, length offset and head ohms."""
    params = f"continuous/parameters_res_{kit.CORNERS[corner]['passives']}.spice"
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_high_po r0.*?\.ends", (COMBINED / RESISTORS).read_text(), re.S)[0]
    number = lambda pattern: float(re.search(pattern, block)[1])
    width = POLY_WIDTH + number(r"rbody_dw = \{([-\d.]+)")
    step = kit.CORNERS[corner]["temp"] - number(r"tnom = ([\d.]+)")
    drift = 1 + kit_value(RESISTORS, "tc1sky130_fd_pr__res_generic_pobody") * step \
        + kit_value(RESISTORS, "tc2sky130_fd_pr__res_generic_pobody") * step ** 2
    per_um = kit_value(params, "sw_sky130_fd_pr__res_high_po_rs") * drift / width
    head = number(r"rhead_ps = ([\d.]+)") * kit_value(params, "sw_poly_head_res") / (width + number(r"w = \{weff\+([\d.]+)"))
    return per_um, number(r"leff = \{l\+([\d.]+)"), head


def ohm(length, corner):
    per_um, offset, head = poly(corner)
    return per_um * (length + offset) + head


def poly_sigma(length):
    """Mismatch of one res_high_po at tt in ohm, body and head."""
    per_um, offset, head = poly("tt")
    body = per_um * (length + offset) * kit_value(GLOBAL, "sw_mm_sky130_fd_pr__res_high_po") / math.sqrt(POLY_WIDTH * length)
    return math.hypot(body, head * kit_value(GLOBAL, "sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(POLY_WIDTH))


def gm_id(device, corner, length, vds, density):
    curve = lookup.curve(device, corner, length, vds)
    return float(np.interp(density, curve["id_per_um"], curve["gm_id"]))


def main():
    side = PREAMP_TAIL / 2
    pair_area = math.prod(NETLIST["pair"])

    # preamp pair
    share = OFFSET_3SIGMA / 3 * DIVIDER / math.sqrt(OFFSET_SOURCES)
    area = 2 * (avt("nfet_01v8_lvt") / share) ** 2
    rs_drop = side * ohm(NETLIST["rs"], "ss_cold") / RS_UNITS
    vgs = INPUT_FLOOR - TAIL_FLOOR - rs_drop
    ceiling = {length: lookup.at_vgs("nfet_01v8_lvt", "ss_cold", length, 0.9, vgs, "id_per_um")
               for length in sorted(set(lookup.load("nfet_01v8_lvt", "ss_cold")["l_um"]))}
    length = max(length for length, limit in ceiling.items() if side * length / area <= limit)
    width = area / length
    print(f"preamp pair nfet_01v8_lvt, {side * 1e6:.0f} uA a side, AVT {avt('nfet_01v8_lvt') * 1e3:.3f} mV um\n"
          f"  {share * 1e3:.2f} mV sigma at DP/DN needs {area:.0f} um2, the netlist's {pair_area:.0f} um2 gives "
          f"{math.sqrt(2) * avt('nfet_01v8_lvt') / math.sqrt(pair_area) * 1e3:.2f} mV")
    print(f"  ss_cold, DP at {INPUT_FLOOR} V, TAIL at {TAIL_FLOOR} V, {rs_drop * 1e3:.0f} mV across RS: VGS {vgs:.3f} V\n  "
          + ", ".join(f"L={key:g} {limit * 1e6:.2f}" for key, limit in ceiling.items()) + " uA/um")
    print(f"  L = {length:g} is the longest length whose {area:.0f} um2 carries the current: W = {width:.0f} um, "
          f"{side / width * 1e6:.2f} uA/um (netlist {side / NETLIST['pair'][0] * 1e6:.2f})")

    # the tables hold VSB = 0. The pair's 0.18 V of source costs about 30 mV more VGS at ss_cold,
    # which TAIL gives up from its margin over the tail's vdsat.
    tail = lookup.curve("nfet_01v8", "ss_cold", UNIT["l"], 0.2)
    print(f"  tail vdsat {np.interp(UNIT['current'] / UNIT['w'], tail['id_per_um'], tail['vdsat']):.3f} V at ss_cold")
    rows = [("preamp xm1 xm2 w", NETLIST["pair"][0], width, "offset share at this L"),
            ("preamp xm1 xm2 l", NETLIST["pair"][1], length, "longest L inside the ss_cold VGS"),
            ("preamp xtail w", NETLIST["preamp_tail"], PREAMP_TAIL / UNIT["current"] * UNIT["w"], "600 uA of VBN units")]

    # degeneration for the spread, then the load for the centre of the gain window
    window = (GAIN[1] / (1 + GAIN_MARGIN)) / (GAIN[0] * (1 + GAIN_MARGIN))
    gm = {corner: gm_id("nfet_01v8_lvt", corner, 1.0, 0.9, side / width) * side for corner in CORNERS}
    for rs_length in np.arange(0.5, 20, 0.01):
        gains = [DIVIDER * gm[corner] / (1 + gm[corner] * ohm(rs_length, corner) / RS_UNITS) * ohm(25, corner) / ohm(25, "tt")
                 for corner in CORNERS]
        if max(gains) / min(gains) <= window:
            break
    load = math.sqrt(GAIN[0] * GAIN[1] / (min(gains) * max(gains)))
    load_p = 2 * (load - ohm(0, "tt")) / poly("tt")[0] / (1 + LOAD_RATIO)
    print(f"degeneration: least RS for a gain spread of {window:.2f} is {ohm(rs_length, 'tt') / RS_UNITS:.0f} ohm "
          f"({RS_UNITS} x l={rs_length:.2f}), and {load:.0f} ohm of load centres the gain at tt")
    rows += [("preamp xrs l", NETLIST["rs"], rs_length, f"least RS for spread {window:.2f}"),
             ("preamp xrl1 l", NETLIST["load_n"], LOAD_RATIO * load_p, "gain centred, ratio 1.17"),
             ("preamp xrl2 l", NETLIST["load_p"], load_p, "gain centred, ratio 1.17")]

    # the netlist's chain over the corners, with square-law trip points of the comparator
    density = COMPARATOR_TAIL / 2 / NETLIST["comparator_pair"][0]
    overdrive = {corner: 2 / gm_id("nfet_01v8", corner, NETLIST["comparator_pair"][1], 0.45, density) for corner in CORNERS}
    ratio = NETLIST["cross"] / NETLIST["diode"]
    trip = math.sqrt(2) * (math.sqrt(ratio) - 1) / math.sqrt(1 + ratio)
    print(f"netlist chain, loads {LOAD_RATIO}, comparator ratio {ratio:.2f}; estimate / simulated, mV at the input")
    print(f"  {'corner':11} {'gm*rs':>5} {'rs':>5} {'rl':>5} {'gain':>5} {'offset out':>10} {'centre':>13} {'hysteresis':>13}")
    gains, estimate = {}, {}
    for corner in CORNERS:
        load_n, load_p_ohm = ohm(NETLIST["load_n"], corner), ohm(NETLIST["load_p"], corner)
        pair_gm = gm_id("nfet_01v8_lvt", corner, 1.0, 0.9, side / NETLIST["pair"][0]) * side
        rs = ohm(NETLIST["rs"], corner) / RS_UNITS
        gains[corner] = DIVIDER * pair_gm / (1 + pair_gm * rs) * (load_n + load_p_ohm) / 2
        offset = side * (load_n - load_p_ohm)
        estimate[corner] = 2 * trip * overdrive[corner] / gains[corner]
        plus, minus = SIMULATED[corner]
        print(f"  {corner:11} {pair_gm * rs:5.2f} {rs:5.0f} {(load_n + load_p_ohm) / 2:5.0f} {gains[corner]:5.2f} "
              f"{offset * 1e3:10.1f} {-offset / gains[corner] * 1e3:6.1f} / {(plus + minus) / 2:5.1f} "
              f"{estimate[corner] * 1e3:6.1f} / {plus - minus:5.1f}")
    simulated = {corner: (plus - minus) * 1e-3 for corner, (plus, minus) in SIMULATED.items()}
    print(f"  divider x preamp gain {min(gains.values()):.2f} to {max(gains.values()):.2f} against {GAIN[0]} to {GAIN[1]}, "
          "the netlist's loads placing it above the centre")
    print(f"  the square law puts the hysteresis at {estimate['tt'] / simulated['tt']:.1f} times the simulated value at tt "
          f"and {estimate['ff_hot'] / simulated['ff_hot']:.1f} times at ff_hot,\n  so the 11/6 ratio comes from simulation. "
          "At the trip the cross-coupled pfet sits at a lower VSD than the diode,\n  and at L = 0.15 its output "
          "conductance pulls the effective ratio below 11/6 and makes it follow the pfet corner.")

    # comparator pair, then the offset at the input from the parts the model knows
    comparator_share = share * min(gains.values()) / DIVIDER
    comparator_width = 2 * (avt("nfet_01v8") / comparator_share) ** 2 / NETLIST["comparator_pair"][1]
    sources = {"preamp pair": math.sqrt(2) * avt("nfet_01v8_lvt") / math.sqrt(pair_area) / DIVIDER,
               "degeneration": math.sqrt(2) * side * poly_sigma(NETLIST["rs"]) / RS_UNITS ** 1.5 / DIVIDER,
               "preamp loads": side * math.hypot(poly_sigma(NETLIST["load_n"]), poly_sigma(NETLIST["load_p"])) / gains["tt"],
               "comparator pair": math.sqrt(2) * avt("nfet_01v8") / math.sqrt(math.prod(NETLIST["comparator_pair"])) / gains["tt"]}
    known = math.hypot(*sources.values())
    print(f"comparator pair share {comparator_share * 1e3:.2f} mV at PP/PN through the least preamp gain\n"
          "  offset sigma at the input, tt: " + ", ".join(f"{name} {value * 1e3:.2f}" for name, value in sources.items())
          + f", {known * 1e3:.2f} mV together.\n  Mismatch runs give {SIMULATED_CENTRE_SIGMA * 1e3:.2f} mV "
          f"({3 * SIMULATED_CENTRE_SIGMA * 1e3:.1f} mV 3 sigma against {OFFSET_3SIGMA * 1e3:.0f}), which leaves "
          f"{math.sqrt(SIMULATED_CENTRE_SIGMA ** 2 - known ** 2) * 1e3:.2f} mV to the comparator loads and the output stage.")
    rows += [("comparator xtail w", NETLIST["comparator_tail"], COMPARATOR_TAIL / UNIT["current"] * UNIT["w"],
              "300 uA of VBN units"),
             ("comparator xm1 xm2 w", NETLIST["comparator_pair"][0], comparator_width, "offset share at L = 0.5"),
             ("comparator xd1 xd2 w", NETLIST["diode"], NETLIST["diode"], "kept from simulation"),
             ("comparator xx1 xx2 w", NETLIST["cross"], ratio * NETLIST["diode"], "11/6 of the diodes, as simulated")]

    # output stage
    table = [row for row in lookup.inverter("tt") if row["fanout"] == FANOUT]
    pn = min(table, key=lambda row: row["tphl_ps"] + row["tplh_ps"])["wp_wn"]
    equal = np.interp(0, [row["tphl_ps"] - row["tplh_ps"] for row in table], [row["wp_wn"] for row in table])
    cap = {device: np.mean([lookup.curve(device, "tt", 0.15, vds)["cgg_ff_per_um"].mean() for vds in (0.1, 0.9)]) * 1e-15
           for device in ("nfet_01v8", "pfet_01v8")}
    last = DOUT_LOAD / FANOUT / (cap["nfet_01v8"] + pn * cap["pfet_01v8"])
    nand = last / FANOUT
    delays = [next(row for row in lookup.inverter(corner) if row["fanout"] == FANOUT and row["wp_wn"] == pn)
              for corner in ("tt", "ss_cold")]
    print(f"output: FO{FANOUT} at P/N {pn:g} (least mean delay at tt, equal delays at {equal:.1f}),\n  gate "
          f"{cap['nfet_01v8'] * 1e15:.2f}/{cap['pfet_01v8'] * 1e15:.2f} fF/um, tphl/tplh at tt and ss_cold "
          + " and ".join(f"{row['tphl_ps']:.0f}/{row['tplh_ps']:.0f}" for row in delays) + " ps")
    print("  the netlist's first inverter and NAND favour the falling DOUT edge, which the thresholds below zero delay")
    rows += [("output xon w", NETLIST["last"][0], last, f"FO{FANOUT} into 50 fF"),
             ("output xop w", NETLIST["last"][1], pn * last, f"FO{FANOUT} into 50 fF, P/N {pn:g}"),
             ("output xna1 xna2 w", NETLIST["nand"][0], 2 * nand, f"FO{FANOUT} to xon/xop, series pair"),
             ("output xnp1 xnp2 w", NETLIST["nand"][1], pn * nand, f"FO{FANOUT} to xon/xop, P/N {pn:g}"),
             ("output xi1n w", NETLIST["first"][0], 1.0, "unit inverter of the tables"),
             ("output xi1p w", NETLIST["first"][1], pn, "unit inverter of the tables")]

    print(f"\n{'device':22} {'netlist':>8} {'derived':>8} {'off':>5}  reason")
    for device, chosen, derived, reason in rows:
        off = round(derived / chosen - 1, 3) + 0.0
        flag = "  ** 20 % or more from the netlist" if abs(off) >= 0.195 else ""
        print(f"{device:22} {chosen:8.2f} {derived:8.2f} {off:+5.0%}  {reason}{flag}")
    print("** the netlist keeps the size found in simulation, the estimate is a hand model")


if __name__ == "__main__":
    main()
