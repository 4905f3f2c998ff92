# Logic edges in sampled waveforms

import numpy as np

# a logic signal that never swings this far has no edge at all
MINIMUM_SWING = 0.5


def crossings(time, signal, threshold, rising=True):
    """Times where signal crosses threshold, linearly interpolated."""
    above = signal >= threshold
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = edges, edges + 1
    fraction = (threshold - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def swings(signal):
    return signal.max() - signal.min() >= MINIMUM_SWING
