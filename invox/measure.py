"""Measurements on ngspice wrdata output (set wr_vecnames and wr_singlescale)."""
import pathlib

import numpy as np

from invox.charge import CLOCK_HZ

PERIOD = 1 / CLOCK_HZ


def read_columns(path, names, min_rows=2):
    """Named columns of a wrdata file as float arrays, keyed by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise KeyError(f"{path}: no column {', '.join(missing)} (have {' '.join(header)})")
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows, need at least {min_rows}")

    data = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            data[number - 2] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(row)}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    return {name: data[:, header.index(name)] for name in names}


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    return time, values


def uniform(time, values, step):
    """Linear resampling onto a grid of fixed step from the first time point."""
    time, values = _series(time, values)
    if not step > 0:
        raise ValueError("step must be positive")
    count = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def _window(time, values, t0, t1):
    """Samples inside [t0, t1], with the ends interpolated in."""
    if not t0 < t1 or t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0} to {t1} s is outside the data ({time[0]} to {time[-1]} s)")
    inside = (time > t0) & (time < t1)
    t = np.concatenate([[t0], time[inside], [t1]])
    v = np.concatenate([[np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]])
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], v[keep]


def check_whole_periods(t0, t1, freq, clock_hz=CLOCK_HZ, tolerance=1e-3):
    """Number of tone periods in the window; fails unless it holds whole periods of tone and clock."""
    span = t1 - t0
    for rate, label in ((freq, "tone"), (clock_hz, "clock")):
        if not rate > 0:
            raise ValueError(f"{label} frequency must be positive")
        periods = span * rate
        if periods < 1 - tolerance or abs(periods - round(periods)) > tolerance:
            raise ValueError(f"window of {span:.9g} s holds {periods:.6f} {label} periods, "
                             "not a whole number")
    return round(span * freq)


def _segment_weights(theta):
    """Integrals over [0, 1] of exp(-j theta v) and v exp(-j theta v), with series for small theta."""
    small = np.abs(theta) < 1e-2
    safe = np.where(small, 1.0, theta)
    rotate = np.exp(-1j * safe)
    flat = np.where(small, 1 - 1j * theta / 2 - theta ** 2 / 6 + 1j * theta ** 3 / 24,
                    (1 - rotate) / (1j * safe))
    ramp = np.where(small, 0.5 - 1j * theta / 3 - theta ** 2 / 8 + 1j * theta ** 3 / 30,
                    (rotate * (1 + 1j * safe) - 1) / safe ** 2)
    return flat, ramp


def _phasor(t, v, freq):
    """(2 / span) times the integral of v exp(-j w t), exact for piecewise-linear data."""
    omega = 2 * np.pi * freq
    width = np.diff(t)
    flat, ramp = _segment_weights(omega * width)
    slope_part = np.diff(v)
    pieces = np.exp(-1j * omega * t[:-1]) * width * (v[:-1] * flat + slope_part * ramp)
    return 2 * pieces.sum() / (t[-1] - t[0])


def tone(time, values, freq, t0, t1, clock_hz=CLOCK_HZ, tolerance=1e-3):
    """Amplitude and phase (rad) of values = A cos(2 pi f t + phase) over the window [t0, t1].

    The window must hold whole periods of the tone and of the clock, within `tolerance` of a period.
    The data are taken as piecewise linear between simulator points, so no resampling is needed.
    """
    time, values = _series(time, values)
    check_whole_periods(t0, t1, freq, clock_hz, tolerance)
    t, v = _window(time, values, t0, t1)
    phasor = _phasor(t, v, freq)
    return float(abs(phasor)), float(np.angle(phasor))


def mean(time, values, t0, t1, freq=None, clock_hz=CLOCK_HZ, tolerance=1e-3):
    """Mean over a window of whole clock periods (and of whole periods of freq, when given)."""
    time, values = _series(time, values)
    check_whole_periods(t0, t1, freq if freq else clock_hz, clock_hz, tolerance)
    t, v = _window(time, values, t0, t1)
    return float(np.trapezoid(v, t) / (t1 - t0))


def thd_db(time, values, freq, t0, t1, harmonics=(2, 3, 4, 5), clock_hz=CLOCK_HZ, tolerance=1e-3):
    """Total harmonic distortion from the given harmonics of freq, in dB."""
    fundamental, _ = tone(time, values, freq, t0, t1, clock_hz, tolerance)
    time, values = _series(time, values)
    t, v = _window(time, values, t0, t1)
    if fundamental <= 1e-6 * np.max(np.abs(v)):
        raise ValueError(f"no fundamental at {freq} Hz")
    power = sum(abs(_phasor(t, v, k * freq)) ** 2 for k in harmonics)
    if power == 0:
        raise ValueError("harmonics are exactly zero")
    return float(10 * np.log10(power / fundamental ** 2))


# held samples

# a time point this close after an edge still counts as before it (the simulator's breakpoint rounding)
EDGE_TOLERANCE_S = 1e-12


def edge_times(t0, t1, edge=0.0, clock_hz=CLOCK_HZ):
    """Clock edges at edge + k / clock_hz that lie after t0 and up to t1."""
    if not clock_hz > 0:
        raise ValueError("clock frequency must be positive")
    period = 1 / clock_hz
    first = int(np.floor((t0 - edge) / period + 1e-6)) + 1
    last = int(np.floor((t1 - edge) / period + 1e-6))
    if last < first:
        raise ValueError(f"no clock edge between {t0} and {t1} s")
    return edge + period * np.arange(first, last + 1)


def held_samples(time, values, t0, t1, edge=0.0, clock_hz=CLOCK_HZ):
    """Edge times and the value held just before each edge in (t0, t1].

    At the fixture's xtrtol of 14 the trapezoidal rule alternates the filter output from one time point
    to the next through every hold, by about 6 mV differential at 1 Vpp and 15 mV at 3 Vpp. Each
    sample is therefore the mean of the last two time points at or before its edge, which cancels the
    alternation. Both points must lie in the half period before the edge.
    """
    time, values = _series(time, values)
    instants = edge_times(t0, t1, edge, clock_hz)
    half = 0.5 / clock_hz
    if time[0] > instants[0] - half or time[-1] < instants[-1] - EDGE_TOLERANCE_S:
        raise ValueError(f"data from {time[0]} to {time[-1]} s do not hold the edges from "
                         f"{instants[0]} to {instants[-1]} s")
    last = np.searchsorted(time, instants + EDGE_TOLERANCE_S, side="right") - 1
    before = last - 1
    if np.any(before < 0) or np.any(time[before] <= instants - half):
        raise ValueError("fewer than two time points in the half period before a clock edge")
    return instants, (values[last] + values[before]) / 2


def _held_phasors(time, values, freq, t0, t1, orders, edge, clock_hz, tolerance):
    check_whole_periods(t0, t1, freq, clock_hz, tolerance)
    instants, samples = held_samples(time, values, t0, t1, edge, clock_hz)
    for order in orders:
        if order * freq >= clock_hz / 2:
            raise ValueError(f"harmonic {order} of {freq} Hz is not below half the clock")
    phasors = [2 * np.mean(samples * np.exp(-2j * np.pi * order * freq * instants)) for order in orders]
    return phasors, samples


def held_tone(time, values, freq, t0, t1, edge=0.0, clock_hz=CLOCK_HZ, tolerance=1e-3):
    """Amplitude and phase (rad) of the held samples at freq, as tone() gives them for a whole record."""
    (phasor,), _ = _held_phasors(time, values, freq, t0, t1, [1], edge, clock_hz, tolerance)
    return float(abs(phasor)), float(np.angle(phasor))


def held_thd_db(time, values, freq, t0, t1, harmonics=range(2, 10), edge=0.0, clock_hz=CLOCK_HZ,
                tolerance=1e-3):
    """Total harmonic distortion (dB) of the held samples from the given harmonics of freq."""
    harmonics = list(harmonics)
    if not harmonics or len(set(harmonics)) != len(harmonics) or \
            not all(isinstance(order, (int, np.integer)) and order >= 2 for order in harmonics):
        raise ValueError(f"harmonics {harmonics} must be distinct whole numbers from 2 up")
    phasors, samples = _held_phasors(time, values, freq, t0, t1, [1] + harmonics, edge, clock_hz, tolerance)
    fundamental = abs(phasors[0])
    if fundamental <= 1e-6 * np.max(np.abs(samples)):
        raise ValueError(f"no fundamental at {freq} Hz in the held samples")
    power = sum(abs(phasor) ** 2 for phasor in phasors[1:])
    if power == 0:
        raise ValueError("harmonics are exactly zero")
    return float(10 * np.log10(power / fundamental ** 2))


def _amplitude(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be finite and positive")
    return float(value)


def gain_db(input_amplitude, output_amplitude):
    ratio = _amplitude(output_amplitude, "output amplitude") / _amplitude(input_amplitude, "input amplitude")
    return float(20 * np.log10(ratio))


def psrr_db(supply_amplitude, output_amplitude):
    """Rejection of a supply ripple at the differential output, positive when the output is smaller."""
    ratio = _amplitude(supply_amplitude, "supply amplitude") / _amplitude(output_amplitude, "output amplitude")
    return float(20 * np.log10(ratio))


def worst_abs(values):
    """Largest magnitude among the values, as a positive number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value")
    return float(np.max(np.abs(values)))
