"""Waveform helpers that the transmitter's and the receiver's measurements share."""

import numpy as np


class MeasureError(ValueError):
    """A waveform from which the figure cannot be decided."""


def check_window(time, start, stop):
    """Refuse a time vector that is not increasing, or a window outside the run."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time vector is too short or not increasing")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")


def vector(waves, name):
    """The real part of one vector of a raw file read by lvds.raw."""
    if name not in waves:
        raise MeasureError(f"the raw file has no vector {name}; it has {sorted(waves)}")
    return np.real(waves[name])


def crossings(time, value, level):
    """(times, rising) of every pass of value through level, interpolated between samples."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0), above[index + 1]


def average(time, value, start, stop):
    """Time average between start and stop."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def phase_samples(time, value, first, count, period, latency, steps):
    """(phases, samples) of value at each of latency * steps phases after the launch of bits
    first to first + count - 1, bit k launched at k * period; samples[phase, bit]."""
    launch = (first + np.arange(count)) * period
    phases = np.arange(int(latency * steps)) * period / steps
    check_window(time, launch[0], launch[-1] + phases[-1])
    return phases, np.array([np.interp(launch + phase, time, value) for phase in phases])


def widest_run_centre(flags):
    """Index at the centre of the widest run of true flags, the later run of equal widths."""
    runs, start = [], None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    if not runs:
        raise MeasureError("no flag is set, so there is no run to centre on")
    _, low, high = max(runs)
    return (low + high) // 2
