"""Eye height, bit errors, common-mode ripple and settling from transient waveforms."""

from dataclasses import dataclass

import numpy as np

from lvds.waves import MeasureError, check_window, phase_samples, widest_run_centre


@dataclass
class Eye:
    height: float
    phase: float
    centre: float
    errors: int


def eye(time, vdiff, bits, first, period, latency=3, steps=96):
    """Inner eye height of vdiff over the bits that start at index first of the stream.

    Bit k of the stream is launched at k * period. Each sampling phase from 0 to latency
    periods is tried, and the eye height is the best one. Bit errors are counted at the
    centre of the widest run of phases with an open eye. Where no phase opens the eye they
    are the fewest that any phase gives, as a receiver that finds its own phase would see.
    """
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise MeasureError("the judged bits hold only one level, so no eye can be measured")
    phases, samples = phase_samples(time, vdiff, first, len(bits), period, latency, steps)
    heights = samples[:, bits].min(axis=1) - samples[:, ~bits].max(axis=1)
    best = int(np.argmax(heights))
    wrong = np.count_nonzero((samples > 0) != bits, axis=1)
    centre = widest_run_centre(heights > 0) if (heights > 0).any() else int(np.argmin(wrong))
    errors = int(wrong[centre])
    return Eye(float(heights[best]), float(phases[best]), float(phases[centre]), errors)


def ripple(time, vcm, start, stop):
    """Peak-to-peak of the common mode between start and stop."""
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    values = np.concatenate([vcm[inside], np.interp([start, stop], time, vcm)])
    return float(values.max() - values.min())


def settle_time(time, value, event, band, final=100e-9):
    """Time after event until value stays within band of its final value.

    The final value is the mean of the last final seconds, which must themselves hold
    within half the band; otherwise the run ended before settling and nothing is decided.
    """
    check_window(time, event, time[-1])
    tail = time >= time[-1] - final
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points in the final window")
    target = float(np.mean(value[tail]))
    if np.ptp(value[tail]) > band / 2:
        raise MeasureError(f"still moving by {np.ptp(value[tail]) * 1e3:.1f} mV at the end of the run, so settling is undecided")
    after = time >= event
    outside = np.flatnonzero(after & (np.abs(value - target) > band))
    if outside.size == 0:
        return 0.0, target
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("outside the band at the end of the run")
    # crossing back into the band, interpolated
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - target) - band, abs(value[last + 1] - target) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - event), target
