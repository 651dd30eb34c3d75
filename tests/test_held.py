import math

import numpy as np
import pytest

from invox import measure

PERIOD = 1 / 128e3
FREQ = 1e3
WINDOW = (20 * PERIOD, 148 * PERIOD)
STEP = 50e-9
# Phase 1 slews from 50 ns after the rising edge, the largest step of a 1 V sine in a fifth of a
# period, to the new sample with a cubic transfer error. From 80 ns after the falling edge the error
# settles away while the termination sampling pulls the output a fifth of the way to zero and lets go.
START = 50e-9
SLEW = 2 * math.pi * FREQ * PERIOD / (0.2 * PERIOD)
CUBIC = 0.5
DIP, DIP_DELAY, DIP_TAU = 0.2, 80e-9, 30e-9

def clipped_fourier(clip, order):
    """Fourier sine coefficient of sin(theta) clipped at +-clip, for odd orders (zero for even ones)."""
    if order % 2 == 0:
        return 0.0
    angle = math.asin(clip)
    if order == 1:
        part = angle / 2 - math.sin(2 * angle) / 4
    else:
        part = math.sin((order - 1) * angle) / (2 * (order - 1)) - math.sin((order + 1) * angle) / (2 * (order + 1))
    part += clip * math.cos(order * angle) / order
    return 4 / math.pi * part


def clipped_thd_db(clip, harmonics=range(2, 10)):
    power = sum(clipped_fourier(clip, order) ** 2 for order in harmonics)
    return 10 * math.log10(power / clipped_fourier(clip, 1) ** 2)


def held_record(amplitude=1.0, clip=0.8, ringing=0.0, extra=None, stop=150 * PERIOD, phase=0.4):
    """A sine clipped at clip volts, sampled at each rising edge and held, with the transfer of the
    comment above, and alternating by +-ringing from one time point to the next."""
    edges = np.arange(0, stop + PERIOD / 2, PERIOD)
    time = np.unique(np.concatenate([np.arange(0, stop + STEP / 2, STEP), edges, edges + PERIOD / 2]))
    time = time[time <= stop]

    wanted = amplitude * np.sin(2 * math.pi * FREQ * edges + phase)
    if extra:
        order, size = extra
        wanted = wanted + size * np.sin(2 * math.pi * order * FREQ * edges)
    held = np.clip(wanted, -clip, clip)

    period_index = np.floor(time / PERIOD * (1 + 1e-12)).astype(int)
    since = time - edges[period_index]
    new = held[period_index]
    old = held[np.maximum(period_index - 1, 0)]
    target = new + CUBIC * new ** 3
    moved = np.clip(SLEW * (since - START), 0.0, None)
    out = old + np.sign(target - old) * np.minimum(np.abs(target - old), moved)

    settle = since - PERIOD / 2 - DIP_DELAY
    decay = np.where(settle >= 0, np.exp(-np.clip(settle, 0, None) / DIP_TAU), 0.0)
    out = np.where(settle >= 0, new * (1 - DIP * decay) + CUBIC * new ** 3 * decay, out)
    out = out + ringing * (-1.0) ** np.arange(time.size)
    return time, out

# known answers

@pytest.mark.parametrize("clip", [0.8, 0.95])
def test_clipped_sine_known_answer(clip):
    time, out = held_record(clip=clip, ringing=2e-3)
    assert measure.held_thd_db(time, out, FREQ, *WINDOW) == pytest.approx(clipped_thd_db(clip), abs=0.5)
    amplitude, _ = measure.held_tone(time, out, FREQ, *WINDOW)
    assert amplitude == pytest.approx(clipped_fourier(clip, 1), rel=2e-3)


def test_dense_fft_agrees_with_the_series():
    theta = 2 * math.pi * np.arange(2 ** 16) / 2 ** 16
    spectrum = np.abs(np.fft.rfft(np.clip(np.sin(theta), -0.8, 0.8))) / 2 ** 15
    dense = 10 * np.log10(np.sum(spectrum[2:10] ** 2) / spectrum[1] ** 2)
    assert dense == pytest.approx(clipped_thd_db(0.8), abs=1e-3)


def test_unclipped_level_reads_exactly():
    for amplitude in (0.5, 1.0):
        time, out = held_record(amplitude=amplitude, clip=10.0)
        held, _ = measure.held_tone(time, out, FREQ, *WINDOW)
        assert held == pytest.approx(amplitude, rel=1e-6)
        _, samples = measure.held_samples(time, out, *WINDOW)
        assert samples.size == 128 and np.max(np.abs(samples)) == pytest.approx(amplitude, rel=1e-3)


def test_factor_of_two_in_level_shows():
    time, out = held_record(amplitude=1.0, clip=0.8)
    louder_time, louder = held_record(amplitude=2.0, clip=0.8)
    base = measure.held_thd_db(time, out, FREQ, *WINDOW)
    assert measure.held_thd_db(louder_time, louder, FREQ, *WINDOW) > base + 6
    assert measure.held_tone(louder_time, louder, FREQ, *WINDOW)[0] > 1.05 * measure.held_tone(time, out, FREQ, *WINDOW)[0]


def test_ringing_cancels():
    time, clean = held_record(clip=0.95)
    _, ringing = held_record(clip=0.95, ringing=5e-3)
    assert measure.held_thd_db(time, ringing, FREQ, *WINDOW) == pytest.approx(
        measure.held_thd_db(time, clean, FREQ, *WINDOW), abs=0.01)


# the edge

def test_swapped_or_shifted_edge_shows():
    time, out = held_record(clip=0.95)
    right = measure.held_thd_db(time, out, FREQ, *WINDOW)
    assert right == pytest.approx(clipped_thd_db(0.95), abs=0.5)
    for edge in (PERIOD / 2, PERIOD / 4):
        assert abs(measure.held_thd_db(time, out, FREQ, *WINDOW, edge=edge) - right) > 3
    # late in phase 2 the hold has settled, and a whole period later is the same edge
    assert measure.held_thd_db(time, out, FREQ, *WINDOW, edge=-PERIOD / 4) == pytest.approx(right, abs=0.01)
    assert measure.held_thd_db(time, out, FREQ, *WINDOW, edge=PERIOD) == pytest.approx(right, abs=1e-9)


def test_whole_record_reads_the_transfers():
    time, out = held_record(clip=10.0)
    held = measure.held_thd_db(time, out, FREQ, *WINDOW)
    assert held < -100
    assert measure.thd_db(time, out, FREQ, *WINDOW, harmonics=range(2, 10)) > held + 50


# harmonics

def test_harmonic_count_shows():
    time, out = held_record(clip=10.0, extra=(9, 0.01))
    assert measure.held_thd_db(time, out, FREQ, *WINDOW) == pytest.approx(-40.0, abs=0.05)
    assert measure.held_thd_db(time, out, FREQ, *WINDOW, harmonics=range(2, 9)) < -80
    time, out = held_record(clip=10.0, extra=(10, 0.01))
    assert measure.held_thd_db(time, out, FREQ, *WINDOW) < -80
    assert measure.held_thd_db(time, out, FREQ, *WINDOW, harmonics=range(2, 11)) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("harmonics", [[], [1, 2], [2, 2], [2.5], [64]])
def test_bad_harmonics_fail(harmonics):
    time, out = held_record()
    with pytest.raises(ValueError):
        measure.held_thd_db(time, out, FREQ, *WINDOW, harmonics=harmonics)


# refusals

def test_short_record_fails():
    time, out = held_record(stop=100 * PERIOD)
    with pytest.raises(ValueError):
        measure.held_thd_db(time, out, FREQ, *WINDOW)
    time, out = held_record()
    late = time >= WINDOW[0] + PERIOD
    with pytest.raises(ValueError):
        measure.held_thd_db(time[late], out[late], FREQ, *WINDOW)


def test_sparse_record_fails():
    time, out = held_record()
    coarse = np.arange(0, time.size, int(PERIOD / STEP) + 3)
    with pytest.raises(ValueError):
        measure.held_samples(time[coarse], out[coarse], *WINDOW)


def test_window_of_part_periods_fails():
    time, out = held_record()
    with pytest.raises(ValueError):
        measure.held_thd_db(time, out, FREQ, WINDOW[0], WINDOW[1] - PERIOD)


def test_garbled_arrays_fail():
    time, out = held_record()
    broken = out.copy()
    broken[3000] = np.nan
    for args in ((time, broken), (time[:-1], out), (time[::-1], out), (time, np.zeros_like(out))):
        with pytest.raises(ValueError):
            measure.held_thd_db(*args, FREQ, *WINDOW)
