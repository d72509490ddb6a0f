import numpy as np


def clock(time, falls, period, vdd=1.8, edge=20e-12):
    """A clock falling at each time in falls and rising half a period later."""
    points = [(0.0, vdd)]
    for fall in falls:
        points += [(fall - edge / 2, vdd), (fall + edge / 2, 0.0),
                   (fall + period / 2 - edge / 2, 0.0), (fall + period / 2 + edge / 2, vdd)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)
