"""Edges of a PRBS stream, the crossings that answer them, and bit errors of a CMOS output."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, crossings, phase_samples, widest_run_centre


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


def match_data(time, data, threshold, edges, period, name="DATA"):
    """Crossing of the source through threshold for each edge, found within half a bit of the grid."""
    times, rising = crossings(time, data, threshold)
    start, stop = (edges[0][0] - 0.5) * period, (edges[-1][0] + 0.5) * period
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) != len(edges):
        raise MeasureError(f"{name} crosses {threshold:.3g} V {np.count_nonzero(inside)} times over the judged bits, "
                           f"and {len(edges)} edges are expected")
    matched = []
    for (index, direction, _), when, up in zip(edges, times[inside], rising[inside]):
        if up != direction or abs(when - index * period) > period / 2:
            raise MeasureError(f"{name} has no {'rising' if direction else 'falling'} crossing near bit {index}")
        matched.append(when)
    return np.array(matched)


def match_output(times, rising, edges, data_times, period):
    """Index into the output crossings of the crossing that answers each judged edge.

    The edge after the longest run of equal bits anchors the count: the output crossing of
    the edge before it lies a whole run earlier, so the first output crossing after this
    source edge is its own even when the delay exceeds one bit. The other edges follow in
    order. An extra or missing output crossing shifts every later pair by two edges, which
    spreads the crossings over two bits or more against the grid, so that is refused.
    """
    anchor = int(np.argmax([run for _, _, run in edges]))
    after = np.flatnonzero(times > data_times[anchor])
    if after.size == 0:
        raise MeasureError("the output never crosses its level after the judged source edges")
    indices = after[0] - anchor + np.arange(len(edges))
    if indices[0] < 0 or indices[-1] >= len(times):
        raise MeasureError(f"the output runs out of crossings for the {len(edges)} judged source edges, "
                           "so an edge is missing")
    for (index, direction, _), position in zip(edges, indices):
        if rising[position] != direction:
            raise MeasureError(f"the output crossing for bit {index} goes the wrong way, so the output is inverted")
    grid = times[indices] - np.array([index for index, _, _ in edges]) * period
    if np.ptp(grid) >= period:
        raise MeasureError(f"the output crossings spread over {np.ptp(grid) / period:.2f} bits against the grid, "
                           "so the output holds an extra or missing edge")
    return indices


@dataclass
class EdgeTiming:
    rising: np.ndarray
    falling: np.ndarray
    widths: np.ndarray
    ideal: np.ndarray
    source_times: np.ndarray
    output_times: np.ndarray

    @property
    def plh(self):
        return float(np.mean(self.rising))

    @property
    def phl(self):
        return float(np.mean(self.falling))

    @property
    def skew(self):
        """|t_PHL - t_PLH| of the mean delays."""
        return abs(self.phl - self.plh)

    @property
    def worst_delay(self):
        """(rising, falling) longest single delay."""
        return float(np.max(self.rising)), float(np.max(self.falling))

    @property
    def latency(self):
        return float(np.mean(np.concatenate([self.rising, self.falling])))

    @property
    def distortion(self):
        """Largest deviation of an output pulse from its whole number of bits."""
        return float(np.max(np.abs(self.widths - self.ideal)))


def edge_timing(time, source, source_level, output, output_level, bits, first, count, period, name="the input"):
    """Delay of each judged edge from the source's crossing of source_level to the output's
    crossing of output_level, and the width of each output pulse between judged edges."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time vector is too short or not increasing")
    edges = data_edges(bits, first, count)
    if (edges[-1][0] + 1) * period > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the judged bits do")
    source_times = match_data(time, source, source_level, edges, period, name)
    times, rising = crossings(time, output, output_level)
    indices = match_output(times, rising, edges, source_times, period)
    output_times = times[indices]
    delays = output_times - source_times
    if np.any(delays <= 0):
        raise MeasureError(f"an output crossing comes before its edge of {name}")
    stop = (first + count) * period
    if indices[-1] + 1 < len(times) and times[indices[-1] + 1] <= stop:
        extra = times[indices[-1] + 1]
        raise MeasureError(f"the output crosses its level at {extra * 1e9:.3f} ns, after the last judged edge")
    up = np.array([direction for _, direction, _ in edges])
    return EdgeTiming(
        rising=delays[up],
        falling=delays[~up],
        widths=np.diff(output_times),
        ideal=np.array([run for _, _, run in edges[1:]]) * period,
        source_times=source_times,
        output_times=output_times,
    )


def stream_errors(time, value, level, bits, first, period, latency=4, steps=64):
    """(errors, phase) of a CMOS stream that should carry bits, bit k of the stream launched at k * period.

    Each phase from 0 to latency periods after the launch is tried. The errors are those at the
    centre of the widest run of phases without an error, or where no phase is free of them, the
    fewest that any phase gives.
    """
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise MeasureError("the judged bits hold only one level, so errors cannot be told from a stuck output")
    phases, samples = phase_samples(time, value, first, len(bits), period, latency, steps)
    wrong = np.count_nonzero((samples > level) != bits, axis=1)
    if not (wrong == 0).any():
        best = int(np.argmin(wrong))
        return int(wrong[best]), float(phases[best])
    return 0, float(phases[widest_run_centre(wrong == 0)])
