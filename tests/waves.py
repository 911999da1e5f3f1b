import numpy as np


def pwl(t, first, times, levels, width):
    """Piecewise-linear wave from first, each edge centred on its time and width wide."""
    xs, ys, previous = [t[0]], [first], first
    for time, level in zip(times, levels):
        xs += [time - width / 2, time + width / 2]
        ys += [previous, level]
        previous = level
    return np.interp(t, xs, ys)
