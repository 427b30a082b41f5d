"""Worst case over corners."""

import math


def worst(results, sense):
    """(corner, value) of the worst result.

    sense is "min" where a lower value is worse (a bar from below) and "max" where a
    higher one is. A missing or non-numeric value is an error, never a pass.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not results:
        raise ValueError("no corner results to compare")
    for corner, value in results.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"corner {corner} has no numeric result ({value!r})")
    pick = min if sense == "min" else max
    corner = pick(results, key=lambda name: results[name])
    return corner, results[corner]
