#!/usr/bin/env python3
"""Sizes of the top-current limit in lvds_ota and its ILIM reference in lvds_bias, from the gm/ID tables."""

import math

import numpy as np

import lookup

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low"]

# top source and its replica, pfet_01v8_lvt at L = 0.5 um
TOP = {"w": 2800.0, "l": 0.5, "current": 3.5e-3, "vds": 0.3}
REPLICA = {"w": 2.8, "vds": 0.9}

# The tables are swept at W = 10 um, the bin of the top source's 20 um fingers, and the replica's
# single 2.8 um finger falls in the 1 to 3 um bin. With an output held at 0 V at tt (schematic)
# it carried 17.9 uA against 14.2 mA of top current, 1.26 times the width ratio, so its table
# currents are scaled by that.
REPLICA_BIN = 1.26

REFERENCE = 20e-6
OTA_TAIL = 20e-6
PULLUP_FINGERS = 12
MIRROR = {"w": 4.0, "l": 1.0, "vds": 0.45}
DIODE = {"w": 1.0, "l": 0.5, "vds": 0.9}

# wiring on SENSE and ILIM, of the order that the extracted ota gives
WIRE_SENSE = 4e-15
WIRE_ILIM = 10e-15


def at_density(device, corner, length, vds, per_um):
    """gm/ID, |VGS| and cgg per um at a current density."""
    curve = lookup.curve(device, corner, length, vds)
    vgs = float(np.interp(per_um, curve["id_per_um"], curve["vgs"]))
    return {key: lookup.at_vgs(device, corner, length, vds, vgs, key) for key in ("gm_id", "vgs", "cgg_ff_per_um")}


def main():
    print(f"{'corner':11} {'vsg top':>7} {'rep uA':>6} {'ratio':>5} {'lim uA':>6} {'gm/id rep':>9} "
          f"{'sense MHz':>9} {'ilim MHz':>8} {'c rep/top %':>11}")
    for corner in CORNERS:
        top = at_density("pfet_01v8_lvt", corner, TOP["l"], TOP["vds"], TOP["current"] / TOP["w"])
        normal = REPLICA_BIN * REPLICA["w"] * lookup.at_vgs("pfet_01v8_lvt", corner, TOP["l"], REPLICA["vds"],
                                                            top["vgs"], "id_per_um")
        ratio = normal / REFERENCE

        # while limiting, the diode takes the excess that the pull-up multiplies to the ota's tail
        excess = OTA_TAIL / PULLUP_FINGERS
        limit = REFERENCE + excess
        replica = at_density("pfet_01v8_lvt", corner, TOP["l"], REPLICA["vds"], limit / REPLICA_BIN / REPLICA["w"])

        # sense node: the mirror pair's gates and the replica's drain
        mirror = at_density("nfet_01v8", corner, MIRROR["l"], MIRROR["vds"], limit / MIRROR["w"])
        c_sense = 2 * mirror["cgg_ff_per_um"] * 1e-15 * MIRROR["w"] + WIRE_SENSE
        sense_pole = mirror["gm_id"] * limit / (2 * math.pi * c_sense)

        # ILIM node: the diode and the pull-up fingers' gates
        diode = at_density("pfet_01v8", corner, DIODE["l"], DIODE["vds"], excess / DIODE["w"])
        c_ilim = (1 + PULLUP_FINGERS) * diode["cgg_ff_per_um"] * 1e-15 * DIODE["w"] + WIRE_ILIM
        ilim_pole = diode["gm_id"] * excess / (2 * math.pi * c_ilim)

        # Both poles must stay well above the limit loop's crossing, which the top gate and Cc set
        # (13 to 19 MHz in the loop-gain run of the design notes).
        c_share = replica["cgg_ff_per_um"] * REPLICA["w"] / (top["cgg_ff_per_um"] * TOP["w"])

        print(f"{corner:11} {top['vgs']:7.3f} {normal * 1e6:6.2f} {ratio:5.2f} {limit * 1e6:6.1f} "
              f"{replica['gm_id']:9.1f} {sense_pole / 1e6:9.0f} {ilim_pole / 1e6:8.0f} "
              f"{100 * c_share:11.2f}")


if __name__ == "__main__":
    main()
