"""Straight-line fits."""

import numpy as np


def inl_pct(x, y):
    """Largest deviation of y from its least-squares line, as a percentage of the line's span over x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise ValueError(f"a fit needs three or more points in pairs, not {x.size} and {y.size}")
    slope, offset = np.polyfit(x, y, 1)
    span = abs(slope * (x.max() - x.min()))
    if span == 0:
        raise ValueError("the line has no span")
    return 100 * np.max(np.abs(y - (slope * x + offset))) / span


def slope(x, y):
    return float(np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)[0])
