"""Input thresholds and hysteresis of a receiver from slow differential ramps."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, check_window, crossings


@dataclass
class Thresholds:
    plus: float
    minus: float

    @property
    def hysteresis(self):
        return self.plus - self.minus

    @property
    def centre(self):
        return (self.plus + self.minus) / 2


def thresholds(time, vid, output, level, start, stop):
    """VIT+ and VIT- from one window in which vid falls from above both thresholds to below
    them and rises back, while the output starts and ends high.

    VIT- is vid where the output falls through level, VIT+ where it rises through it. The
    output must cross exactly twice, since more crossings mean that it chatters on the ramp.
    """
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"too few points between {start:.4g} and {stop:.4g} s")
    time, vid, output = time[inside], vid[inside], output[inside]
    if output[0] <= level or output[-1] <= level:
        end = "start" if output[0] <= level else "end"
        raise MeasureError(f"the output is low at the {end} of the ramp at {start * 1e9:.1f} ns, "
                           f"where vid is {1e3 * (vid[0] if end == 'start' else vid[-1]):.1f} mV, "
                           "so VIT+ lies above the ramp or the output is inverted")
    times, _ = crossings(time, output, level)
    if len(times) == 0:
        raise MeasureError(f"the output never falls on the ramp at {start * 1e9:.1f} ns down to "
                           f"{1e3 * vid.min():.1f} mV, so VIT- lies below the ramp")
    if len(times) != 2:
        raise MeasureError(f"the output crosses {len(times)} times on the ramp at {start * 1e9:.1f} ns, "
                           "and twice is expected, so it chatters")
    segment = np.clip(np.searchsorted(time, times), 1, len(time) - 1)
    slopes = (vid[segment] - vid[segment - 1]) / (time[segment] - time[segment - 1])
    if not slopes[0] < 0 < slopes[1]:
        raise MeasureError(f"the output switches against the ramp at {start * 1e9:.1f} ns "
                           "(falling on rising vid or rising on falling vid)")
    minus, plus = np.interp(times, time, vid)
    return Thresholds(plus=float(plus), minus=float(minus))
