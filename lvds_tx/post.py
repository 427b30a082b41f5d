"""Figures that the prbs, package, enable, recovery and dc benches print after ngspice, from the run's files.

Run by signoff as a post script in the project root: python3 -m lvds_tx.post BENCH
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lvds import prbs, raw
from lvds.runlog import logged, logged_all
from lvds.waves import average, vector

from . import eye, switching

SETTLE_BAND = 25e-3
BRIDGE_LOG = Path("build/layout/lvds_bridge.log")
MACRO_LOG = Path("build/layout/lvds_tx.log")


def layout_drops(path):
    """Drop of each net in mV, as the bridge's layout script prints it from the drawn geometry."""
    drops = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("drop ") or line.startswith("drop at "):
            continue
        match = re.match(r"drop (\w+)\s+(\S+) mV\b", line)
        if not match:
            raise eye.MeasureError(f"{path}: unreadable drop line: {line!r}")
        try:
            drops[match.group(1)] = float(match.group(2))
        except ValueError:
            raise eye.MeasureError(f"{path}: unreadable drop line: {line!r}") from None
    return drops


def top_source_margin(margins, bridge, macro):
    """Saturation margin of the top source in its worse data state, less the drawn drops from the
    macro's VDD pin to the top source's drain: the macro's VDD strap and the bridge's VDD and TOP."""
    path = [(bridge, "VDD", "bridge"), (bridge, "TOP", "bridge"), (macro, "VDD", "macro")]
    missing = [f"{net} ({block})" for drops, net, block in path if net not in drops]
    if missing:
        raise eye.MeasureError(f"the layout logs give no drop of {', '.join(missing)}")
    return min(margins) - sum(drops[net] for drops, net, _ in path)


def prbs_run(folder, raw_name="prbs.raw"):
    """Waves, bit period, eye and judged window of one prbs or package bench run."""
    waves = raw.read(folder / raw_name)
    time = vector(waves, "time")
    outp, outn = vector(waves, "v(outp)"), vector(waves, "v(outn)")
    period = logged(folder, "bit_period")
    first, bits = prbs.measured()
    result = eye.eye(time, outp - outn, bits, first, period)
    start, stop = first * period, (first + len(bits)) * period
    return waves, time, outp, outn, period, result, start, stop


def load_figures(time, outp, outn, result, start, stop):
    """Eye, common-mode ripple and bit errors at the load, shared by the prbs and package benches."""
    return {
        "eye_mv": result.height * 1e3,
        "vcm_ripple_mv": eye.ripple(time, (outp + outn) / 2, start, stop) * 1e3,
        "bit_errors": result.errors,
    }


def prbs_figures(folder):
    waves, time, outp, outn, period, result, start, stop = prbs_run(folder)
    return {
        "power_mw": average(time, -vector(waves, "v(vdd)") * vector(waves, "i(vsup)"), start, stop) * 1e3,
        **load_figures(time, outp, outn, result, start, stop),
        "eye_phase_ps": result.centre * 1e12,
    }


def lowpass(time, value, corner, step=1e-12):
    """value through a second-order Butterworth low-pass of the given corner, on a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    # bilinear transform with the corner prewarped
    k = np.tan(np.pi * corner * step)
    norm = 1 + np.sqrt(2) * k + k * k
    b = np.array([k * k, 2 * k * k, k * k]) / norm
    a1, a2 = 2 * (k * k - 1) / norm, (1 - np.sqrt(2) * k + k * k) / norm
    out = np.empty_like(samples)
    x1 = x2 = samples[0]
    y1 = y2 = samples[0]
    for index, x in enumerate(samples):
        y = b[0] * x + b[1] * x1 + b[2] * x2 - a1 * y1 - a2 * y2
        out[index] = y
        x2, x1, y2, y1 = x1, x, y1, y
    return grid, out


def package_figures(folder):
    """The prbs eye, ripple and errors at the load, and the die's rails, all against board ground."""
    waves, time, outp, outn, period, result, start, stop = prbs_run(folder, "package.raw")
    vdd, vss = vector(waves, "v(vdd)"), vector(waves, "v(vss)")
    return {
        **load_figures(time, outp, outn, result, start, stop),
        "vdd_pp_mv": eye.ripple(time, vdd, start, stop) * 1e3,
        "vss_pp_mv": eye.ripple(time, vss, start, stop) * 1e3,
        "die_supply_pp_mv": eye.ripple(time, vdd - vss, start, stop) * 1e3,
        # for comparison only: the raw ripple above is the one judged
        "vcm_ripple_1g_mv": eye.ripple(*lowpass(time, (outp + outn) / 2, 1e9), start, stop) * 1e3,
    }


def switching_figures(folder):
    waves = raw.read(folder / "prbs.raw")
    time = vector(waves, "time")
    vdiff = vector(waves, "v(outp)") - vector(waves, "v(outn)")
    threshold = float(np.mean(vector(waves, "v(vdd)"))) / 2
    first, bits = prbs.measured()
    edges = switching.switching(time, vdiff, vector(waves, "v(data)"), threshold, prbs.stream(), first, len(bits),
                                logged(folder, "bit_period"))
    return {
        # rising first, then falling
        "transition_ps": (max(edges.rise) * 1e12, max(edges.fall) * 1e12),
        "delay_ps": (edges.plh * 1e12, edges.phl * 1e12),
        "pulse_skew_ps": edges.skew * 1e12,
        "jitter_ps": edges.jitter * 1e12,
    }


def common_mode_settling(folder, raw_name, control, rising, event_name):
    """Settling of VCM after the one crossing of a control node through its mid-level."""
    waves = raw.read(folder / raw_name)
    time = vector(waves, "time")
    level = vector(waves, control)
    swing = level.max() - level.min()
    if swing < 0.5:
        raise eye.MeasureError(f"{event_name} never happens in the run")
    above = level >= level.min() + swing / 2
    crossings = np.flatnonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])
    if len(crossings) != 1:
        raise eye.MeasureError(f"{event_name} happens {len(crossings)} times, and once is needed")
    event = time[crossings[0]]
    vcm = (vector(waves, "v(outp)") + vector(waves, "v(outn)")) / 2
    settle, final = eye.settle_time(time, vcm, event, SETTLE_BAND)
    return {"settle_ns": settle * 1e9, "vcm_final_v": final}


def enable_figures(folder):
    return common_mode_settling(folder, "enable.raw", "v(en)", True, "the rise of EN")


def recovery_figures(folder):
    return common_mode_settling(folder, "recovery.raw", "v(hold)", False, "the release of the short")


def state_change(values, name):
    """Magnitude of the change of a figure between the two static data states."""
    if len(values) != 2:
        raise eye.MeasureError(f"run.log holds {len(values)} values of {name}, and one for each data state is needed")
    return abs(values[0] - values[1])


def dc_figures(folder):
    margins = logged_all(folder, "mpt_sat_margin_mv")
    return {"mpt_sat_net_margin_mv": top_source_margin(margins, layout_drops(BRIDGE_LOG), layout_drops(MACRO_LOG))}


def change_figures(folder):
    return {
        "vod_change_mv": state_change(logged_all(folder, "vdiff_mv"), "vdiff_mv"),
        "vos_change_mv": state_change(logged_all(folder, "vcm_v"), "vcm_v") * 1e3,
    }


# each group is decided on its own, so a failed group still lets the others print
BENCHES = {
    "prbs": (prbs_figures, switching_figures),
    "package": (package_figures,),
    "enable": (enable_figures,),
    "recovery": (recovery_figures,),
    "dc": (dc_figures, change_figures),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lvds_tx.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    status = 0
    for group in BENCHES[argv[0]]:
        try:
            figures = group(folder)
        except (eye.MeasureError, raw.RawError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            for each in value if isinstance(value, tuple) else (value,):
                print(f"{name} = {each:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
