#!/usr/bin/env python3
"""Bridge and bias sizes from the gm/ID tables."""

import numpy as np

import kit
import lookup

VCM = 1.2
SWING = 0.35
TAIL_MAX = 3.7e-3
UNIT = 50e-6
UNITS = 70
VDS_SLICES = [0.1, 0.2, 0.3, 0.45, 0.9]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low"]

# the tables have no body effect, so these allowances stand in for it
BODY_MN = 0.15
BODY_CASCODE = 0.05

# ota output range and the margins asked of MPT
OTA_LOW = 0.45
OTA_HEADROOM = 0.2
VCTRL_MARGIN = 0.1
SAT_MARGIN = 0.05


def vdd(corner):
    return kit.CORNERS[corner]["vdd"]


def at_current(device, corner, length, vds, per_um, key):
    """A column at a current density, interpolated in |VDS| between the table's slices."""
    vds = float(np.clip(vds, VDS_SLICES[0], VDS_SLICES[-1]))
    upper = next(index for index, value in enumerate(VDS_SLICES) if value >= vds)
    lower = max(upper - 1, 0)
    values = []
    for slice_vds in (VDS_SLICES[lower], VDS_SLICES[upper]):
        table = lookup.curve(device, corner, length, slice_vds)
        order = np.argsort(table["id_per_um"])
        values.append(float(np.interp(per_um, table["id_per_um"][order], table[key][order])))
    if upper == lower:
        return values[0]
    share = (vds - VDS_SLICES[lower]) / (VDS_SLICES[upper] - VDS_SLICES[lower])
    return values[0] + share * (values[1] - values[0])


def switch_conductance(corner, vsg):
    return lookup.at_vgs("pfet_01v8", corner, 0.15, 0.1, vsg, "id_per_um") / 0.1


def switches():
    print("switches at ss_cold, 3.7 mA")
    top = VCM + SWING / 2 + 0.05
    need = TAIL_MAX / 0.05 / switch_conductance("ss_cold", top)
    print(f"  MP pfet_01v8 l=0.15: {need:.0f} um for a 50 mV drop at VSG = {top:.2f} V")
    print(f"  chosen 250 (25 x 10 um), {1e3 * TAIL_MAX / (250 * switch_conductance('ss_cold', top)):.0f} mV drop: "
          "the switch channel charge sets the common-mode step at each edge")
    vgs = vdd("ss_cold") - 0.65 - BODY_MN
    per_um = lookup.at_vgs("nfet_01v8", "ss_cold", 0.15, 0.3, vgs, "id_per_um")
    print(f"  MN nfet_01v8 l=0.15: {TAIL_MAX / per_um:.0f} um holds BOT at 0.65 V (VGS {vgs:.2f} V after "
          f"{BODY_MN} V body effect); chosen 200 (40 x 5 um)")
    return 250


def mp_drop(corner, width):
    top = VCM + SWING / 2
    return TAIL_MAX / (width * switch_conductance(corner, top))


def top_source(mp_width):
    print("top source pfet_01v8_lvt, tail 3.7 mA")
    print("  l     w     worst sat margin (corner)   worst vctrl margin (corner)   cgg tt")
    chosen = {}
    for length in (0.35, 0.5):
        for width in range(1600, 3201, 200):
            per_um = TAIL_MAX / width
            sat, window = [], []
            for corner in CORNERS:
                vsd = vdd(corner) - VCM - SWING / 2 - mp_drop(corner, mp_width)
                sat.append((vsd - at_current("pfet_01v8_lvt", corner, length, vsd, per_um, "vdsat"), corner))
                vctrl = vdd(corner) - at_current("pfet_01v8_lvt", corner, length, vsd, per_um, "vgs")
                window.append((min(vctrl - OTA_LOW, vdd(corner) - OTA_HEADROOM - vctrl), corner))
                # lightest tail at the top of the range leaves the least room above VCTRL
                vctrl = vdd(corner) - at_current("pfet_01v8_lvt", corner, length, vsd, 3.3e-3 / width, "vgs")
                window.append((vdd(corner) - OTA_HEADROOM - vctrl, corner))
            cap = width * at_current("pfet_01v8_lvt", "tt", length, 0.3, per_um, "cgg_ff_per_um") * 1e-3
            worst_sat, worst_window = min(sat), min(window)
            fits = worst_sat[0] >= SAT_MARGIN and worst_window[0] >= VCTRL_MARGIN
            print(f"  {length:<5} {width:<5} {1e3 * worst_sat[0]:6.0f} mV ({worst_sat[1]:<10})       "
                  f"{1e3 * worst_window[0]:6.0f} mV ({worst_window[1]:<10})       {cap:.1f} pF" + ("  fits" * fits))
            if fits:
                chosen.setdefault(length, width)
    for length in (0.35, 0.5):
        print(f"  l = {length}: " + (f"{chosen[length]} um is the narrowest that fits" if length in chosen else "nothing fits"))
    print("  chosen l = 0.5, w = 2800 (140 x 20 um)")


def tail():
    print("tail and cascode")
    print(f"  MNT nfet_01v8 l=0.5 at 10 uA/um: unit {UNIT / 10e-6:.1f} um, {UNITS} units = {UNITS * UNIT / 10e-6:.0f} um")
    print(f"  MNC nfet_01v8 l=0.15 at 20 uA/um: unit {UNIT / 20e-6:.1f} um, {UNITS} units = {UNITS * UNIT / 20e-6:.0f} um")
    bias = 50e-6
    print(f"  VBNC diode nfet_01v8 w=1 l=1 at {bias * 1e6:.0f} uA")
    print("  corner       VDS_T  vdsat_T  vdsat_C  least BOT  rout")
    for corner in CORNERS:
        vbnc = at_current("nfet_01v8", corner, 1.0, 0.9, bias, "vgs")
        vgs_cascode = at_current("nfet_01v8", corner, 0.15, 0.3, 20e-6, "vgs") + BODY_CASCODE
        vds_tail = vbnc - vgs_cascode
        vdsat_tail = at_current("nfet_01v8", corner, 0.5, vds_tail, 10e-6, "vdsat")
        vds_cascode = 0.3
        vdsat_cascode = at_current("nfet_01v8", corner, 0.15, vds_cascode, 20e-6, "vdsat")
        current = UNITS * UNIT
        ro_tail = at_current("nfet_01v8", corner, 0.5, vds_tail, 10e-6, "gm_gds") / (
            current * at_current("nfet_01v8", corner, 0.5, vds_tail, 10e-6, "gm_id"))
        gain_cascode = at_current("nfet_01v8", corner, 0.15, vds_cascode, 20e-6, "gm_gds")
        print(f"  {corner:<11} {vds_tail:6.3f} {vdsat_tail:7.3f}  {vdsat_cascode:7.3f}  {vds_tail + vdsat_cascode + SAT_MARGIN:9.3f}  "
              f"{gain_cascode * ro_tail / 1e3:4.0f} kohm")


def mirror():
    print("bias mirror")
    vbn = at_current("nfet_01v8", "tt", 0.5, 0.3, 10e-6, "vgs")
    feed = UNIT * lookup.at_vgs("nfet_01v8", "tt", 0.5, 0.9, vbn, "id_per_um") / lookup.at_vgs(
        "nfet_01v8", "tt", 0.5, 0.3, vbn, "id_per_um")
    print(f"  MNM one 5 um tail unit without cascode: {feed * 1e6:.1f} uA after channel-length modulation")
    diode = 10.0
    print(f"  MPD pfet_01v8 l=1 w={diode:.0f}")
    print(f"  MPB for 50 uA into the VBNC diode: w = {diode * 50e-6 / feed:.1f}; chosen 9")
    print(f"  MPO for 20 uA into the VBO diode (nfet_01v8 w=2 l=0.5, 10 uA/um): w = {diode * 20e-6 / feed:.1f}; chosen 3.6")


def main():
    width = switches()
    top_source(width)
    tail()
    mirror()


if __name__ == "__main__":
    main()
