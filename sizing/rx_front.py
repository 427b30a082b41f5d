#!/usr/bin/env python3
"""Sizes of lvds_rx_termination, lvds_rx_divider and lvds_rx_bias."""

import math
import re
from pathlib import Path

import kit
import lookup

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low"]

# termination: the transmitter's loop current, and the body at tt without the contact heads
TX_CURRENT = 3.5e-3
TERMINATION = {"w": 30.0, "ohm_tt": 90.0}
VTC_CAP = 5e-12

# licon on poly, 0.17 um squares at 0.34 um pitch, three rows in each head
LICON = {"size": 0.17, "pitch": 0.34, "rows": 3}
LICON_TC = 1.249e-3

# input divider: four 1p41 units a leg, two caps a leg (square sides in um, trimmed in ac and step runs)
DIVIDER_UNIT_OHM = 30e3
DIVIDER_FORM = 1.41
DIVIDER_CAPS = {"top": (16.3, 15.8), "bottom": (12.0, 12.0)}
PREAMP_LOAD = 40e-15
CM_RANGE = (0.3, 1.5)
DIVIDER_CURRENT_MAX = 20e-6

# vb divider: two units over nine, pfet switch at the top
VB_TOP_UNITS = 2
VB_BOTTOM_UNITS = 9
VB_THEVENIN = 1.5e3
VB_SWITCH = {"w": 100.0, "l": 0.25, "nf": 10}
VB_CAP = 5e-12

# res_high_po mismatch of the kit (models_global.spice): body over sqrt(w l), head over sqrt(w)
MM_HIGH_PO_BODY = 2.06e-2
MM_HIGH_PO_HEAD = 6.3e-2

# poly over field oxide (the kit's res_high_po plate runs 2.08 um past l), and cap_mim_m3_1 at tt
POLY_CAP_PER_UM2 = 0.106e-15
POLY_CAP_EXTENSION = 2.08
MIM_PER_UM2 = 2e-15
MIM_EDGE = 0.15

PROBES = kit.ROOT / "build" / "rx_front" / "probe"


def probe(corner):
    """Resistance of the kit's poly resistors at two lengths each, at one corner."""
    devices = [("generic", f"sky130_fd_pr__res_generic_po w={TERMINATION['w']} l=10", None),
               ("divider_short", "sky130_fd_pr__res_high_po_1p41 l=50", "0"),
               ("divider_long", "sky130_fd_pr__res_high_po_1p41 l=100", "0"),
               ("vb_short", "sky130_fd_pr__res_high_po_5p73 l=10", "0"),
               ("vb_long", "sky130_fd_pr__res_high_po_5p73 l=20", "0")]
    lines = []
    for name, device, body in devices:
        lines.append(f"v{name} {name} 0 1")
        lines.append(f"x{name} {name} 0 {body + ' ' if body else ''}{device}")
    deck = "\n".join(["resistor probe", kit.header(corner), *lines, ".control", "op",
                      *[f"print -1/i(v{name})" for name, _, _ in devices], "quit", ".endc", ".end", ""])
    _, log = kit.run(deck, PROBES / corner)
    values = [float(value) for value in re.findall(r"^-1/i\(v\w+\) = (\S+)", log, re.M)]
    ohm = dict(zip([name for name, _, _ in devices], values))
    return {"generic_per_um": ohm["generic"] / 10,
            "divider_per_um": (ohm["divider_long"] - ohm["divider_short"]) / 50,
            "divider_head": 2 * ohm["divider_short"] - ohm["divider_long"],
            "vb_per_um": (ohm["vb_long"] - ohm["vb_short"]) / 10,
            "vb_head": 2 * ohm["vb_short"] - ohm["vb_long"]}


def contact_per_licon(corner):
    """rcp1 of the kit's resistor corner file for this corner, at the corner's temperature."""
    rescap = next(line.split()[1] for line in kit.model_lines(corner)
                  if "rescap/res_" in line and "__lin" not in line)
    value = float(re.search(r"rcp1\s*=\s*(\S+)", Path(rescap).read_text())[1])
    return value * (1 + LICON_TC * (kit.CORNERS[corner]["temp"] - 30))


def head_ohm_um(corner, sheet):
    """One head's resistance times its width: contact array by its transfer length."""
    fill = (LICON["size"] / LICON["pitch"]) ** 2
    specific = contact_per_licon(corner) * LICON["size"] ** 2 / fill
    transfer = math.sqrt(specific / sheet)
    depth = LICON["rows"] * LICON["pitch"]
    return math.sqrt(sheet * specific) / math.tanh(depth / transfer)


def main():
    probes = {corner: probe(corner) for corner in CORNERS}
    tt = probes["tt"]

    # termination
    length = TERMINATION["ohm_tt"] / 2 / tt["generic_per_um"]
    print(f"termination res_generic_po w={TERMINATION['w']} l={length:.2f}, "
          f"{TX_CURRENT / TERMINATION['w'] * 1e3:.3f} mA/um, "
          f"{TERMINATION['w'] / LICON['pitch']:.0f} licons a row, "
          f"{TX_CURRENT / (TERMINATION['w'] / LICON['pitch']) * 1e6:.0f} uA each in the first row")
    plate = TERMINATION["w"] * length * POLY_CAP_PER_UM2
    print(f"  plate {plate * 1e15:.0f} fF a half, about {plate / 3 * 1e15:.0f} fF at each input")
    print(f"  vtc {VTC_CAP * 1e12:.0f} pF: common-mode corner "
          f"{1 / (2 * math.pi * TERMINATION['ohm_tt'] / 4 * VTC_CAP) / 1e9:.2f} GHz")
    print(f"  {'corner':11} {'model':>7} {'heads':>6} {'with heads':>10}")
    for corner in CORNERS:
        model = 2 * probes[corner]["generic_per_um"] * length
        sheet = probes[corner]["generic_per_um"] * TERMINATION["w"]
        heads = 4 * head_ohm_um(corner, sheet) / TERMINATION["w"]
        print(f"  {corner:11} {model:7.1f} {heads:6.1f} {model + heads:10.1f}")

    # input divider unit
    unit = (DIVIDER_UNIT_OHM - tt["divider_head"]) / tt["divider_per_um"]
    leg = 4 * DIVIDER_UNIT_OHM
    area = 4 * DIVIDER_FORM * unit
    sigma_body = MM_HIGH_PO_BODY / math.sqrt(area)
    sigma_head = 2 * MM_HIGH_PO_HEAD / math.sqrt(DIVIDER_FORM) * tt["divider_head"] / leg
    sigma = math.hypot(sigma_body, sigma_head)
    parasitic = 4 * DIVIDER_FORM * (unit + POLY_CAP_EXTENSION) * POLY_CAP_PER_UM2
    print(f"divider res_high_po_1p41 l={unit:.2f}, four a leg, {leg / 1e3:.0f} kohm a leg at tt")
    print(f"  leg mismatch {sigma * 100:.3f} % ({sigma_body * 100:.3f} body, {sigma_head * 100:.3f} heads), "
          f"poly {parasitic * 1e15:.0f} fF a leg, about {parasitic * 1e15:.0f} fF at the tap")
    pairs = {}
    for name, sides in DIVIDER_CAPS.items():
        plates = [MIM_PER_UM2 * (side + MIM_EDGE) ** 2 for side in sides]
        pairs[name] = plates[0] * plates[1] / (plates[0] + plates[1])
    print(f"  caps in series: top {pairs['top'] * 1e15:.0f} fF, bottom {pairs['bottom'] * 1e15:.0f} fF, "
          f"difference {(pairs['top'] - pairs['bottom']) * 1e15:.0f} fF against "
          f"{(PREAMP_LOAD + parasitic) * 1e15:.0f} fF lumped ({PREAMP_LOAD * 1e15:.0f} load, "
          f"{parasitic * 1e15:.0f} poly)")
    input_cap = pairs["top"] * (pairs["bottom"] + PREAMP_LOAD + parasitic) / (
        pairs["top"] + pairs["bottom"] + PREAMP_LOAD + parasitic) + parasitic / 2
    print(f"  input capacitance about {input_cap * 1e15:.0f} fF a side, termination plate not counted")

    # vb divider
    vb_unit = VB_THEVENIN * (VB_TOP_UNITS + VB_BOTTOM_UNITS) / (VB_TOP_UNITS * VB_BOTTOM_UNITS)
    vb_length = (vb_unit - tt["vb_head"]) / tt["vb_per_um"]
    print(f"vb res_high_po_5p73 l={vb_length:.2f}, {VB_TOP_UNITS} over {VB_BOTTOM_UNITS}, "
          f"vb cap {VB_CAP * 1e12:.0f} pF, {VB_THEVENIN * VB_CAP * 1e9:.1f} ns")
    print(f"  {'corner':11} {'switch':>6} {'ratio':>6} {'vb V':>6} {'thev':>6} {'in uA':>6} {'vb 0.3':>6} "
          f"{'vb 1.5':>6} {'dp lo':>6} {'dp hi':>6} {'offset 0.3 mV':>13} {'supply uA':>9}")
    for corner in CORNERS:
        vdd = kit.CORNERS[corner]["vdd"]
        probed = probes[corner]
        switch_on = lookup.at_vgs("pfet_01v8", corner, VB_SWITCH["l"], 0.1, vdd, "id_per_um")
        switch = 0.1 / (switch_on * VB_SWITCH["w"])
        unit_ohm = probed["vb_head"] + probed["vb_per_um"] * vb_length
        top = VB_TOP_UNITS * unit_ohm + switch
        bottom = VB_BOTTOM_UNITS * unit_ohm
        ratio = bottom / (top + bottom)
        thevenin = top * bottom / (top + bottom)
        path = 8 * (probed["divider_head"] + probed["divider_per_um"] * unit)
        levels = []
        for cm in CM_RANGE:
            both = (ratio * vdd - cm) / (path / 2 + thevenin)
            levels.append((ratio * vdd - thevenin * both, both / 2))
        worst = max(abs(current) for _, current in levels)
        assert worst <= DIVIDER_CURRENT_MAX, corner
        dp = [(cm + vb) / 2 for cm, (vb, _) in zip(CM_RANGE, levels)]
        offset = abs(CM_RANGE[0] - levels[0][0]) * sigma
        print(f"  {corner:11} {switch:6.0f} {ratio:6.3f} {ratio * vdd:6.3f} {thevenin:6.0f} "
              f"{worst * 1e6:6.1f} {levels[0][0]:6.3f} {levels[1][0]:6.3f} {dp[0]:6.3f} {dp[1]:6.3f} "
              f"{offset * 1e3:13.2f} {vdd / (top + bottom) * 1e6:9.0f}")

    print("diffusion")
    for name, width, fingers in (("vb switch", VB_SWITCH["w"], VB_SWITCH["nf"]), ("diode", 20.0, 5),
                                 ("ibias switch", 10.0, 1), ("clamp", 2.0, 1), ("pulldown", 1.0, 1)):
        print(f"  {name:12} w={width} nf={fingers} {kit.diffusion(width, fingers)}")


if __name__ == "__main__":
    main()
