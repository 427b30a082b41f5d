#!/usr/bin/env python3
"""Predriver sizes and the A/B crossing target for each corner."""

import re

import numpy as np

import kit
import lookup

# bridge switch load per leg and the static bridge state
SWITCH_P = 250.0
SWITCH_N = 200.0
SWITCH_L = 0.15
FINGER = 10.0
TAIL = 3.5e-3
OUT_HIGH = 1.375
OUT_LOW = 1.025
OUT_MID = 1.2

# edge goals for the final stages (20 to 80 %)
EDGE_RISE = 56e-12
EDGE_FALL = 65e-12
WIRE = 20e-15
STAGE_GAIN = 4.0
TAPER = 3
PRE_RATIO = 2.25
PRE_LENGTH = 0.35
PRE_DRIVE = 1.95
LATCH = 0.125
LATCH_RATIO = 2.0
INPUT_CAP = 50e-15


def switch_deck(corner):
    """TOP and BOT with the switches fully on, then the switch thresholds with body effect at those nodes.

    The gm/ID tables have no body bias axis, so the thresholds come from an operating point run.
    """
    vdd = kit.CORNERS[corner]["vdd"]
    pfet = f"sky130_fd_pr__pfet_01v8 w={SWITCH_P} l={SWITCH_L} nf={int(SWITCH_P / FINGER)} {kit.diffusion(SWITCH_P, int(SWITCH_P / FINGER))}"
    nfet = f"sky130_fd_pr__nfet_01v8 w={SWITCH_N} l={SWITCH_L} nf={int(SWITCH_N / FINGER)} {kit.diffusion(SWITCH_N, int(SWITCH_N / FINGER))}"
    saves = ["v(top)", "v(bot)", "@m.xpt.msky130_fd_pr__pfet_01v8[vth]", "@m.xnt.msky130_fd_pr__nfet_01v8[vth]"]
    lines = [
        f"* switch thresholds {corner}",
        kit.header(corner),
        f"vsup vdd 0 {vdd}",
        f"vhigh high 0 {OUT_HIGH}",
        f"vlow low 0 {OUT_LOW}",
        f"vmid mid 0 {OUT_MID}",
        f"itop vdd top {TAIL}",
        f"ibot bot 0 {TAIL}",
        f"xpon high 0 top vdd {pfet}",
        f"xnon low vdd bot 0 {nfet}",
        "etop topc 0 top 0 1",
        "ebot botc 0 bot 0 1",
        f"vgp gp topc {-0.8}",
        f"vgn gn botc {0.8}",
        f"xpt mid gp topc vdd {pfet}",
        f"xnt mid gn botc 0 {nfet}",
        ".control",
        "save " + " ".join(saves),
        "op",
        "print " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_state(corner):
    _, log = kit.run(switch_deck(corner), kit.BUILD / "runs" / f"predriver_{corner}")
    values = {}
    for key, pattern in {"top": r"v\(top\)", "bot": r"v\(bot\)", "vtp": r"xpt\S*\[vth\]", "vtn": r"xnt\S*\[vth\]"}.items():
        found = re.search(pattern + r"\s*=\s*(\S+)", log)
        if not found:
            raise RuntimeError(f"switch thresholds at {corner}: no value for {key}")
        values[key] = abs(float(found[1]))
    return values


def crossing_target(corner):
    """Middle of the window in which all four switches are off."""
    vdd = kit.CORNERS[corner]["vdd"]
    state = switch_state(corner)
    p_off = state["top"] - state["vtp"]
    n_on = state["bot"] + state["vtn"]
    return state, p_off, n_on, (p_off + n_on) / 2 / vdd


def mean_cgg(device, corner, length=SWITCH_L):
    vdd = kit.CORNERS[corner]["vdd"]
    slice_ = lookup.curve(device, corner, length, 0.45)
    grid = np.linspace(0, vdd, 50)
    return float(np.mean(np.interp(grid, slice_["vgs"], slice_["cgg_ff_per_um"]))) * 1e-15


def drive_ratio(corner, length):
    """Saturation current of a pfet at L = 0.15 over one at the given length, |VGS| = VDD."""
    vdd = kit.CORNERS[corner]["vdd"]
    short = lookup.at_vgs("pfet_01v8", corner, SWITCH_L, 0.9, vdd, "id_per_um")
    return short / lookup.at_vgs("pfet_01v8", corner, length, 0.9, vdd, "id_per_um")


def edge_slope(corner, ratio, key):
    """Edge time per unit of fanout from the fanout 4 and 8 rows: (slope, intercept) in s."""
    rows = [row for row in lookup.inverter(corner) if np.isclose(row["wp_wn"], ratio)]
    four = next(row for row in rows if row["fanout"] == 4)[key]
    eight = next(row for row in rows if row["fanout"] == 8)[key]
    slope = (eight - four) / 4
    return slope * 1e-12, (four - 4 * slope) * 1e-12


def final_stage(corner, load):
    """nfet and pfet widths of a final inverter that meet the rise and fall goals into the load."""
    unit_n = mean_cgg("nfet_01v8", corner)
    unit_p = mean_cgg("pfet_01v8", corner)
    ratio = 3.0
    per_rise, fixed_rise = edge_slope(corner, ratio, "tr_ps")
    per_fall, fixed_fall = edge_slope(corner, ratio, "tf_ps")
    # one unit of fanout is a 1 um nfet plus a ratio um pfet gate
    unit = unit_n + ratio * unit_p
    width_p = ratio * (load / unit) * per_rise / (EDGE_RISE - fixed_rise)
    width_n = (load / unit) * per_fall / (EDGE_FALL - fixed_fall)
    return width_n, width_p, unit_n, unit_p


def main():
    print("crossing targets (fraction of vdd)")
    for corner in kit.CORNERS:
        state, p_off, n_on, target = crossing_target(corner)
        print(f"  {corner:11s} top {state['top']:.3f} V  bot {state['bot']:.3f} V  |vtp| {state['vtp']:.3f} V  "
              f"vtn {state['vtn']:.3f} V  mp off above {p_off:.3f} V  mn on above {n_on:.3f} V  target {target:.3f}  "
              f"pfet drive at l {PRE_LENGTH} {1 / drive_ratio(corner, PRE_LENGTH):.2f} of l {SWITCH_L}")

    corner = "tt"
    vdd = kit.CORNERS[corner]["vdd"]
    unit_n = mean_cgg("nfet_01v8", corner)
    unit_p = mean_cgg("pfet_01v8", corner)
    load = SWITCH_P * unit_p + SWITCH_N * unit_n + WIRE
    print(f"\nswitch gate load per leg at {corner}: {load * 1e15:.0f} fF "
          f"(pfet {unit_p * 1e15:.2f} fF/um, nfet {unit_n * 1e15:.2f} fF/um, wire {WIRE * 1e15:.0f} fF)")

    width_n, width_p, _, _ = final_stage(corner, load)
    print(f"final inverter: wn {width_n:.1f} um  wp {width_p:.1f} um  (rise {EDGE_RISE * 1e12:.0f} ps, fall {EDGE_FALL * 1e12:.0f} ps)")

    # stage -1 has a weak pfet, so the final pfet turns on ahead of the final nfet and the A and B
    # crossing moves up. That pfet is drawn at PRE_LENGTH with the drive of a PRE_DRIVE x wn pfet at
    # l = 0.15, set in crossing runs on the extracted blocks, whose parasitics slow stage -2 into
    # it. A long pfet loses more drive at 1.71 V than a short one, which lifts the crossing where
    # the target rises. Stage -2 keeps the size of the short equivalent, and its slow edge into the
    # long gate is part of the setting.
    stage_cap = width_n * unit_n + width_p * unit_p
    stages = []
    for index in range(1, TAPER + 1):
        stage_cap /= STAGE_GAIN
        ratio = PRE_RATIO if index == 1 else 2.5
        scale = stage_cap / (unit_n + ratio * unit_p)
        if index == 1:
            long_p = PRE_DRIVE * scale * drive_ratio(corner, PRE_LENGTH)
            stages.append(scale * unit_n + long_p * mean_cgg("pfet_01v8", corner, PRE_LENGTH))
            print(f"taper stage -{index}: wn {scale:.1f} um  wp {long_p:.1f} um at l {PRE_LENGTH} "
                  f"(drive of a {PRE_DRIVE * scale:.1f} um pfet at l {SWITCH_L}, {stages[-1] * 1e15:.0f} fF)")
        else:
            stages.append(stage_cap)
            print(f"taper stage -{index}: wn {scale:.1f} um  wp {ratio * scale:.1f} um  ({stage_cap * 1e15:.0f} fF)")

    # the latch holds each gate until the other has moved, and its nfet-heavy pair pulls the
    # crossing down against stage -1. It costs crowbar current, so it stays small.
    latch_n = width_n * LATCH
    print(f"latch: nfet {latch_n:.1f} um, pfet {latch_n * LATCH_RATIO:.1f} um")

    limit_n = INPUT_CAP / (unit_n + 2.5 * unit_p)
    print(f"\ninput inverter: wn below {limit_n:.1f} um (wp = 2.5 wn) keeps the input under {INPUT_CAP * 1e15:.0f} fF")

    latch_cap = latch_n * (unit_n + LATCH_RATIO * unit_p)
    switched = 2 * (load + sum(stages) + width_n * unit_n + width_p * unit_p + latch_cap)
    power = switched * vdd ** 2 * 0.25e9
    print(f"gate and taper power, PRBS7 at 1 Gb/s: {power * 1e3:.2f} mW (alternating data: {2 * power * 1e3:.2f} mW)")


if __name__ == "__main__":
    main()
