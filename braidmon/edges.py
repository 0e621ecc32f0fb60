"""Threshold crossings with linear interpolation between samples."""

import numpy as np


def crossings(time, v, level, direction):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)

    # a sample exactly at the level counts as high, so rising and falling always alternate
    high = v >= level
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction must be rising or falling, not {direction!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising(time, v, level):
    return crossings(time, v, level, "rising")


def falling(time, v, level):
    return crossings(time, v, level, "falling")


def within(edges, t_from, t_to):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= t_from) & (edges <= t_to)]
