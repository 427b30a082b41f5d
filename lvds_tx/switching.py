"""Transition times, propagation delays, pulse skew and jitter of the driver from a PRBS run."""

from dataclasses import dataclass

import numpy as np

from lvds.edges import data_edges, match_data, match_output
from lvds.waves import MeasureError, crossings

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
SETTLED_RUN = 4


@dataclass
class Switching:
    low: float
    high: float
    rise: list
    fall: list
    plh: float
    phl: float
    jitter: float

    @property
    def skew(self):
        return abs(self.phl - self.plh)


def settled_levels(time, vdiff, times, indices, edges, period):
    """(low, high) as the median of vdiff one bit before the end of each run of SETTLED_RUN or more bits."""
    found = {True: [], False: []}
    for (_, direction, _), (_, _, run), position in zip(edges, edges[1:], indices):
        if run >= SETTLED_RUN:
            found[direction].append(float(np.interp(times[position + 1] - period, time, vdiff)))
    for direction, name in ((True, "high"), (False, "low")):
        if not found[direction]:
            raise MeasureError(f"no run of {SETTLED_RUN} or more bits sets the {name} level")
    low, high = float(np.median(found[False])), float(np.median(found[True]))
    if not low < 0 < high:
        raise MeasureError(f"the settled levels {low:.4g} and {high:.4g} V do not lie on either side of zero")
    return low, high


def transition(time, vdiff, times, position, rising, low, high):
    """20 to 80 % time of one output edge, from the last pass of the first level before its
    zero crossing to the first pass of the second level after it, both between its neighbours."""
    start = times[position - 1] if position > 0 else time[0]
    stop = times[position + 1] if position + 1 < len(times) else time[-1]
    levels = [low + LOW_FRACTION * (high - low), low + HIGH_FRACTION * (high - low)]
    before, after = levels if rising else levels[::-1]
    passes, _ = crossings(time, vdiff, before)
    earlier = passes[(passes > start) & (passes <= times[position])]
    passes, _ = crossings(time, vdiff, after)
    later = passes[(passes >= times[position]) & (passes < stop)]
    if earlier.size == 0 or later.size == 0:
        raise MeasureError(f"the {'rising' if rising else 'falling'} edge at {times[position] * 1e9:.3f} ns "
                           f"does not span {before:.3g} to {after:.3g} V")
    return float(later[0] - earlier[-1])


def switching(time, vdiff, data, threshold, bits, first, count, period):
    """Switching figures of the judged bits: bit index k of bits launches at k * period on DATA."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time vector is too short or not increasing")
    edges = data_edges(bits, first, count)
    if (edges[-1][0] + 1) * period > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the judged bits do")
    data_times = match_data(time, data, threshold, edges, period)
    times, rising = crossings(time, vdiff, 0.0)
    indices = match_output(times, rising, edges, data_times, period)
    output = times[indices]
    delays = output - data_times
    if np.any(delays <= 0):
        raise MeasureError("an output crossing comes before its DATA edge")
    stop = (first + count) * period
    if indices[-1] + 1 < len(times) and times[indices[-1] + 1] <= stop:
        extra = times[indices[-1] + 1]
        raise MeasureError(f"the output crosses zero at {extra * 1e9:.3f} ns, after the last judged edge")

    low, high = settled_levels(time, vdiff, times, indices, edges, period)
    up = np.array([direction for _, direction, _ in edges])
    edge_times = [transition(time, vdiff, times, position, direction, low, high)
                  for position, direction in zip(indices, up)]
    grid = output - np.array([index for index, _, _ in edges]) * period
    return Switching(
        low=low,
        high=high,
        rise=[value for value, direction in zip(edge_times, up) if direction],
        fall=[value for value, direction in zip(edge_times, up) if not direction],
        plh=float(np.mean(delays[up])),
        phl=float(np.mean(delays[~up])),
        jitter=float(np.ptp(grid)),
    )
