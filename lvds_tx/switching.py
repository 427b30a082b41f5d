"""Transition times, propagation delays, pulse skew and jitter of the driver from a PRBS run."""

from dataclasses import dataclass

import numpy as np

from .eye import MeasureError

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


def crossings(time, value, level):
    """(times, rising) of every pass of value through level, interpolated between samples."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0), above[index + 1]


def data_edges(bits, first, count):
    """(bit index, rising, bits since the edge before) of every judged bit that differs from the one before it."""
    if first < 1 or first + count > len(bits):
        raise MeasureError(f"judged bits {first} to {first + count - 1} do not lie inside a stream of {len(bits)} bits")
    changes = [index for index in range(1, first + count) if bits[index] != bits[index - 1]]
    edges = [(index, bool(bits[index]), index - previous)
             for previous, index in zip([0] + changes, changes) if index >= first]
    if not any(edge[1] for edge in edges) or all(edge[1] for edge in edges):
        raise MeasureError("the judged bits need edges in both directions")
    return edges


def match_data(time, data, threshold, edges, period):
    """Crossing of the DATA pin through threshold for each edge, found within half a bit of the grid."""
    times, rising = crossings(time, data, threshold)
    start, stop = (edges[0][0] - 0.5) * period, (edges[-1][0] + 0.5) * period
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) != len(edges):
        raise MeasureError(f"DATA crosses {threshold:.3g} V {np.count_nonzero(inside)} times over the judged bits, "
                           f"and {len(edges)} edges are expected")
    matched = []
    for (index, direction, _), when, up in zip(edges, times[inside], rising[inside]):
        if up != direction or abs(when - index * period) > period / 2:
            raise MeasureError(f"DATA has no {'rising' if direction else 'falling'} crossing near bit {index}")
        matched.append(when)
    return np.array(matched)


def match_output(times, rising, edges, data_times, period):
    """Index into the output crossings of the crossing that answers each judged edge.

    The edge after the longest run of equal bits anchors the count: the output crossing of
    the edge before it lies a whole run earlier, so the first output crossing after this
    DATA edge is its own even when the delay exceeds one bit. The other edges follow in
    order. An extra or missing output crossing shifts every later pair by two edges, which
    spreads the crossings over two bits or more against the grid, so that is refused.
    """
    anchor = int(np.argmax([run for _, _, run in edges]))
    after = np.flatnonzero(times > data_times[anchor])
    if after.size == 0:
        raise MeasureError("the output never crosses zero after the judged DATA edges")
    indices = after[0] - anchor + np.arange(len(edges))
    if indices[0] < 0 or indices[-1] >= len(times):
        raise MeasureError(f"the output runs out of zero crossings for the {len(edges)} judged DATA edges, "
                           "so an edge is missing")
    for (index, direction, _), position in zip(edges, indices):
        if rising[position] != direction:
            raise MeasureError(f"the output crossing for bit {index} goes the wrong way, so the output is inverted")
    grid = times[indices] - np.array([index for index, _, _ in edges]) * period
    if np.ptp(grid) >= period:
        raise MeasureError(f"the output crossings spread over {np.ptp(grid) / period:.2f} bits against the grid, "
                           "so the output holds an extra or missing edge")
    return indices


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
