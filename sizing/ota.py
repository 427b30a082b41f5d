#!/usr/bin/env python3
"""Sizes of lvds_ota and lvds_divider from the gm/ID tables."""

import math

import numpy as np

import kit
import lookup

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low"]

# common-mode loop plan
TAIL_CURRENT = 20e-6
VREF = 1.2
GM1_TARGET = 150e-6
CC_TOTAL = 1.4e-12
GM_TOP = 45e-3
C_GATE_TOP = 2e-12
C_PAD = 1e-12
TRACES = [0.0, 5e-12]
MIRROR_POLE_MIN = 300e6

# vth matching coefficients of the kit's mismatch models, in V um
AVT = {"nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 10.89e-3}

# chosen sizes, in um
TAIL = {"w": 2.0, "l": 0.5, "nf": 1}
PAIR = {"w": 16.0, "l": 1.0, "nf": 2}
MIRROR = {"w": 8.0, "l": 0.5, "nf": 2}
PULLUP = {"w": 1.0, "l": 0.15, "nf": 1}
CC_HALF = {"w": 18.6, "l": 18.6}
DIVIDER = {"w": 0.35, "l": 20.0}
TOP = {"w": 500.0, "l": 0.35, "current": 3.7e-3}

WIRE_MIRROR = 5e-15
WIRE_VCTRL = 50e-15


def point(device, corner, length, vds, current_per_um):
    """gm/ID, |VGS|, vdsat and cgg of a device at a current density, on the strong side of the slice."""
    curve = lookup.curve(device, corner, length, vds)
    vgs = float(np.interp(current_per_um, curve["id_per_um"], curve["vgs"]))
    return {key: lookup.at_vgs(device, corner, length, vds, vgs, key)
            for key in ("gm_id", "vgs", "vdsat", "cgg_ff_per_um", "vth")}


def main():
    # tail from the VBO contract
    tail_density = TAIL_CURRENT / TAIL["w"]
    print(f"tail nfet_01v8 W={TAIL['w']} L={TAIL['l']}: {tail_density * 1e6:.0f} uA/um, "
          f"{TAIL_CURRENT * 1e6:.0f} uA")

    # pair: width for gm1, then widened for offset
    width_gm = (TAIL_CURRENT / 2) / lookup.at_gm_id("nfet_01v8", "tt", PAIR["l"], 0.45,
                                                     GM1_TARGET / (TAIL_CURRENT / 2), "id_per_um")
    print(f"pair width for gm1 = {GM1_TARGET * 1e6:.0f} uS at tt: {width_gm:.1f} um, "
          f"chosen {PAIR['w']} um (offset)")

    # mirror pole against the lvt mirror width
    print(f"{'corner':11} {'gm1 uS':>7} {'ugf MHz':>8} {'mirror MHz':>10} {'sigma mV':>8} "
          f"{'out lo V':>8} {'out hi V':>8} {'vctrl V':>8} {'diode V':>8} {'top MHz 0/5p':>13}")
    for corner in CORNERS:
        vdd = kit.CORNERS[corner]["vdd"]
        pair = point("nfet_01v8", corner, PAIR["l"], 0.45, TAIL_CURRENT / 2 / PAIR["w"])
        load = point("pfet_01v8_lvt", corner, MIRROR["l"], 0.45, TAIL_CURRENT / 2 / MIRROR["w"])
        gm1 = pair["gm_id"] * TAIL_CURRENT / 2
        gm_load = load["gm_id"] * TAIL_CURRENT / 2
        ugf = gm1 / (2 * math.pi * CC_TOTAL)

        # mirror node: two gates, drain junctions and wire
        junction = 1e-15 * (PAIR["w"] + MIRROR["w"]) * 0.29
        c_mirror = 2 * load["cgg_ff_per_um"] * 1e-15 * MIRROR["w"] + junction + WIRE_MIRROR
        mirror_pole = gm_load / (2 * math.pi * c_mirror)

        # input-referred offset, pair and mirror
        sigma_pair = math.sqrt(2) * AVT["nfet_01v8"] / math.sqrt(PAIR["w"] * PAIR["l"])
        sigma_mirror = math.sqrt(2) * AVT["pfet_01v8_lvt"] / math.sqrt(MIRROR["w"] * MIRROR["l"])
        sigma = math.hypot(sigma_pair, sigma_mirror * gm_load / gm1)

        # output range and where the top source puts VCTRL
        tail_node = VREF - pair["vgs"]
        out_low = tail_node + pair["vdsat"]
        out_high = vdd - load["vdsat"]
        top = point("pfet_01v8_lvt", corner, TOP["l"], 0.45, TOP["current"] / TOP["w"])
        vctrl = vdd - top["vgs"]
        diode = vdd - load["vgs"]
        gm_top = top["gm_id"] * TOP["current"]
        c_gate = top["cgg_ff_per_um"] * 1e-15 * TOP["w"]

        poles = []
        for trace in TRACES:
            c_cm = 2 * (C_PAD + trace)
            denominator = c_gate * c_cm + CC_TOTAL * (c_gate + c_cm)
            poles.append(gm_top * CC_TOTAL / (2 * math.pi * denominator))
        print(f"{corner:11} {gm1 * 1e6:7.0f} {ugf / 1e6:8.1f} {mirror_pole / 1e6:10.0f} "
              f"{sigma * 1e3:8.2f} {out_low:8.3f} {out_high:8.3f} {vctrl:8.3f} {diode:8.3f} "
              f"{poles[0] / 1e6:6.0f}/{poles[1] / 1e6:.0f}")
        assert mirror_pole > MIRROR_POLE_MIN or corner.startswith("ff"), corner
        assert diode > out_low, corner

    # compensation halves
    c_half = 2e-15 * (CC_HALF["w"] + 0.15) * (CC_HALF["l"] + 0.15)
    print(f"cc half cap_mim_m3_1 {CC_HALF['w']} x {CC_HALF['l']} um: {c_half * 1e12:.2f} pF, "
          f"{2 * c_half * 1e12:.2f} pF in all")

    # divider
    for sheet, name in ((325.0, "nom"), (277.0, "low"), (370.0, "high")):
        resistance = sheet * (DIVIDER["l"] + 0.247) / DIVIDER["w"] + 700
        print(f"divider res_high_po W={DIVIDER['w']} L={DIVIDER['l']} {name}: about "
              f"{resistance / 1e3:.1f} kohm each, differential load {100 * 100 / (2 * resistance):.2f} %")

    print("diffusion")
    for name, size in (("tail", TAIL), ("pair", PAIR), ("mirror", MIRROR), ("pullup", PULLUP)):
        print(f"  {name:7} w={size['w']} l={size['l']} nf={size['nf']} "
              f"{kit.diffusion(size['w'], size['nf'])}")


if __name__ == "__main__":
    main()
