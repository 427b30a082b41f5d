"""Eye height, bit errors, common-mode ripple and settling from transient waveforms."""

from dataclasses import dataclass

import numpy as np

from lvds.waves import MeasureError, check_window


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
    launch = (first + np.arange(len(bits))) * period
    phases = np.arange(int(latency * steps)) * period / steps
    check_window(time, launch[0], launch[-1] + phases[-1])
    samples = np.array([np.interp(launch + phase, time, vdiff) for phase in phases])
    heights = samples[:, bits].min(axis=1) - samples[:, ~bits].max(axis=1)
    best = int(np.argmax(heights))
    wrong = np.count_nonzero((samples > 0) != bits, axis=1)
    open_ = heights > 0
    centre = int(np.argmin(wrong))
    if open_.any():
        runs, start = [], None
        for index, flag in enumerate(np.append(open_, False)):
            if flag and start is None:
                start = index
            elif not flag and start is not None:
                runs.append((index - start, start, index - 1))
                start = None
        _, low, high = max(runs)
        centre = (low + high) // 2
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
