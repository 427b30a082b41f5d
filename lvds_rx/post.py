"""Figures that the receiver's benches print after ngspice, from the run's files.

Run by signoff as a post script in the project root: python3 -m lvds_rx.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from lvds import prbs, raw
from lvds.edges import data_edges, edge_timing, stream_errors
from lvds.runlog import logged
from lvds.threshold import thresholds
from lvds.waves import MeasureError, average, vector

# the bench's own current into IBIAS, which vsup also delivers
BIAS_CURRENT = 50e-6

# a common-mode step must hold within CM_FLAT over its ramps and lie within CM_MATCH of its
# intended level
CM_FLAT = 2e-3
CM_MATCH = 5e-3

# the last ramp ends with the run, give or take the rounding of the stop time
ROUNDING = 1e-12

# fail-safe levels are averaged over the last FINAL seconds, and the inputs' common mode must
# have moved less than SETTLED over the SETTLE_SPAN before them
FINAL = 100e-9
SETTLE_SPAN = 500e-9
SETTLED = 5e-3
LOW_FRACTION = 0.1

# link levels are read one bit before the end of each run of at least SETTLED_RUN bits
SETTLED_RUN = 4


def half_supply(waves):
    return float(np.mean(vector(waves, "v(vdd)"))) / 2


def threshold_figures(folder):
    """VIT+, VIT- and hysteresis at every common-mode step of the threshold ramp, and the mean of
    the thresholds' centres over the steps."""
    waves = raw.read(folder / "rx_threshold.raw")
    time = vector(waves, "time")
    inp, inn = vector(waves, "v(inp)"), vector(waves, "v(inn)")
    dout = vector(waves, "v(dout)")
    level = half_supply(waves)
    step, ramp = logged(folder, "step_period"), logged(folder, "ramp_start")
    first, spacing, count = logged(folder, "cm_first"), logged(folder, "cm_step"), logged(folder, "cm_steps")
    if count < 1 or count != round(count):
        raise MeasureError(f"cm_steps is {count:g}, which is no count of common-mode steps")
    figures, centres = [], []
    for index in range(int(count)):
        start, stop = index * step + ramp, (index + 1) * step
        if 0 < stop - time[-1] < ROUNDING:
            stop = time[-1]
        found = thresholds(time, inp - inn, dout, level, start, stop)
        inside = (time >= start) & (time <= stop)
        common = (inp[inside] + inn[inside]) / 2
        if np.ptp(common) > CM_FLAT:
            raise MeasureError(f"the common mode moves by {1e3 * np.ptp(common):.1f} mV during the ramp at "
                               f"{start * 1e9:.0f} ns")
        if abs(np.mean(common) - (first + index * spacing)) > CM_MATCH:
            raise MeasureError(f"the common mode of step {index} is {np.mean(common):.3f} V, "
                               f"and {first + index * spacing:.3f} V is intended")
        figures += [
            ("vcm_v", float(np.mean(common))),
            ("vit_plus_mv", 1e3 * found.plus),
            ("vit_minus_mv", 1e3 * found.minus),
            ("hysteresis_mv", 1e3 * found.hysteresis),
        ]
        centres.append(found.centre)
    # one value a run, so that the offset's statistic over the mismatch samples has one a sample
    return figures + [("vit_centre_mv", 1e3 * float(np.mean(centres)))]


def settled_fraction(waves, positive, negative, output, case):
    """DOUT over VDD at the end of the run, once the inputs' common mode has settled."""
    time = vector(waves, "time")
    end = time[-1]
    common = (vector(waves, positive) + vector(waves, negative)) / 2
    late = average(time, common, end - FINAL, end)
    earlier = average(time, common, end - FINAL - SETTLE_SPAN, end - SETTLE_SPAN)
    if abs(late - earlier) > SETTLED:
        raise MeasureError(f"the {case} inputs' common mode still moves by {1e3 * abs(late - earlier):.1f} mV "
                           f"in the last {1e9 * SETTLE_SPAN:.0f} ns, so the run is too short to judge DOUT")
    return average(time, vector(waves, output), end - FINAL, end) / (2 * half_supply(waves))


def open_figures(folder):
    waves = raw.read(folder / "rx_failsafe.raw")
    time, dout = vector(waves, "time"), vector(waves, "v(doutopen)")
    release = logged(folder, "release_time")
    driven = average(time, dout, release - FINAL, release) / (2 * half_supply(waves))
    if driven > LOW_FRACTION:
        raise MeasureError(f"DOUT is at {driven:.2f} VDD before the open inputs are released, "
                           "so the return from a low output is not tested")
    return [("dout_open_frac", settled_fraction(waves, "v(openp)", "v(openn)", "v(doutopen)", "open"))]


def shorted_figures(folder):
    waves = raw.read(folder / "rx_failsafe.raw")
    return [("dout_shorted_frac", settled_fraction(waves, "v(short)", "v(short)", "v(doutshort)", "shorted"))]


def tx_disabled_figures(folder):
    waves = raw.read(folder / "rx_failsafe.raw")
    return [("dout_tx_disabled_frac", settled_fraction(waves, "v(txp)", "v(txn)", "v(doutidle)", "idle"))]


def stream(folder, name):
    waves = raw.read(folder / name)
    first, judged = prbs.measured()
    return waves, vector(waves, "time"), logged(folder, "bit_period"), first, judged


def prbs_errors(folder):
    waves, time, period, first, judged = stream(folder, "rx_prbs.raw")
    errors, _ = stream_errors(time, vector(waves, "v(dout)"), half_supply(waves), judged, first, period)
    return [("bit_errors", errors)]


def prbs_timing(folder):
    """Delay from the VID zero crossing at the pins to DOUT at VDD/2: the longest single delay
    of each direction, and the pulse skew between the mean delays of the run."""
    waves, time, period, first, judged = stream(folder, "rx_prbs.raw")
    vid = vector(waves, "v(inp)") - vector(waves, "v(inn)")
    timing = edge_timing(time, vid, 0.0, vector(waves, "v(dout)"), half_supply(waves), prbs.stream(), first,
                         len(judged), period, "VID at the pins")
    launch = (first + np.arange(len(judged)) + 0.5) * period
    rising, falling = timing.worst_delay
    return [
        ("delay_ps", 1e12 * rising),
        ("delay_ps", 1e12 * falling),
        ("pulse_skew_ps", 1e12 * timing.skew),
        ("vid_pins_mv", 1e3 * float(np.median(np.abs(np.interp(launch, time, vid))))),
    ]


def prbs_power(folder):
    waves, time, period, first, judged = stream(folder, "rx_prbs.raw")
    supply = vector(waves, "v(vdd)")
    start, stop = first * period, (first + len(judged)) * period
    power = average(time, -supply * vector(waves, "i(vsup)"), start, stop)
    return [("power_mw", 1e3 * (power - average(time, supply, start, stop) * BIAS_CURRENT))]


def link_errors(folder):
    waves, time, period, first, judged = stream(folder, "link.raw")
    errors, _ = stream_errors(time, vector(waves, "v(dout)"), half_supply(waves), judged, first, period)
    return [("bit_errors", errors)]


def link_timing(folder):
    """Latency from DATA to DOUT, both at VDD/2, and the largest deviation of a DOUT pulse
    from its whole number of bits."""
    waves, time, period, first, judged = stream(folder, "link.raw")
    level = half_supply(waves)
    timing = edge_timing(time, vector(waves, "v(data)"), level, vector(waves, "v(dout)"), level, prbs.stream(),
                         first, len(judged), period, "DATA")
    return [("pulse_distortion_ps", 1e12 * timing.distortion), ("latency_ps", 1e12 * timing.latency)]


def link_levels(folder):
    """The transmitter's |VID| at the receiver and its top-source margin in each data state,
    high first, read one bit before the end of each run of SETTLED_RUN or more bits."""
    waves, time, period, first, judged = stream(folder, "link.raw")
    bits = prbs.stream()
    vid = vector(waves, "v(outp)") - vector(waves, "v(outn)")
    margin = vector(waves, "mpt_sat")
    timing = edge_timing(time, vector(waves, "v(data)"), half_supply(waves), vid, 0.0, bits, first, len(judged),
                         period, "DATA")
    edges = data_edges(bits, first, len(judged))
    found = {True: [], False: []}
    for (_, rising, _), (_, _, run), crossing in zip(edges, edges[1:], timing.output_times[1:]):
        if run >= SETTLED_RUN:
            found[rising].append(crossing - period)
    figures = []
    for state, name in ((True, "high"), (False, "low")):
        if not found[state]:
            raise MeasureError(f"no run of {SETTLED_RUN} or more bits sets the {name} level")
        samples = np.array(found[state])
        figures.append(("vdiff_mv", 1e3 * float(np.median(np.abs(np.interp(samples, time, vid))))))
    for state in (True, False):
        figures.append(("mpt_sat_margin_mv", 1e3 * float(np.min(np.interp(np.array(found[state]), time, margin)))))
    return figures


# each group is decided on its own and prints all of its figures or none
BENCHES = {
    "threshold": (threshold_figures,),
    "failsafe": (open_figures, shorted_figures, tx_disabled_figures),
    "prbs": (prbs_errors, prbs_timing, prbs_power),
    "link": (link_errors, link_timing, link_levels),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lvds_rx.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    status = 0
    for group in BENCHES[argv[0]]:
        try:
            figures = group(folder)
        except (MeasureError, raw.RawError, OSError) as error:
            print(f"error: {group.__name__}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures:
            print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
