"""Settling time of sampled waveforms, for the start-up bench."""
import math

import numpy as np


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise ValueError("time and values must be equal-length records of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    # ngspice repeats a time point at some breakpoints; keep the last value written there
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, values)


def settle_time(instants, values, target, band, start):
    """Time from start after which every sample stays within target +/- band.

    Returns (seconds, settled). When the last sample is still out of band the record
    ended first: the time to the end of the record is returned with settled False.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if band <= 0 or not math.isfinite(band):
        raise ValueError("band must be positive")
    keep = instants >= start
    if keep.sum() < 2:
        raise ValueError("fewer than two samples after the start")
    instants, values = instants[keep], values[keep]
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == instants.size - 1:
        return float(instants[-1] - start), False
    return float(instants[last + 1] - start), True


def crossings(time, values, level, direction):
    """Interpolated instants where values pass level, rising (direction 1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - np.asarray(level, dtype=float)
    if time.size < 2 or time.shape != above.shape:
        raise ValueError("time and values must be equal-length records of two or more points")
    if not np.all(np.isfinite(above)):
        raise ValueError("record holds a value that is not finite")
    edges = np.nonzero((above[:-1] * direction < 0) & (above[1:] * direction >= 0))[0]
    share = above[edges] / (above[edges] - above[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def release_delay(time, supply, request, reset):
    """Seconds from the reset request's one rising edge to the reset's one falling edge, at half the supply.

    The reset must be asserted when the request rises and must stay released after its fall.
    """
    half = np.asarray(supply, dtype=float) / 2
    rises = crossings(time, request, half, 1)
    if rises.size != 1:
        raise ValueError(f"the reset request rises {rises.size} times, not once")
    if np.interp(rises[0], time, reset) <= np.interp(rises[0], time, half):
        raise ValueError("the reset is not asserted when the request rises")
    later = np.asarray(time) >= rises[0]
    falls = crossings(np.asarray(time)[later], np.asarray(reset)[later], half[later], -1)
    again = crossings(np.asarray(time)[later], np.asarray(reset)[later], half[later], 1)
    if falls.size != 1 or again.size != 0:
        raise ValueError(f"after the request the reset falls {falls.size} and rises {again.size} times")
    return falls[0] - rises[0]
