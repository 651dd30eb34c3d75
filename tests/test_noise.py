import pathlib

import numpy as np
import pytest

from invox import charge, charge5, noise

CASES = pathlib.Path(__file__).parent / "cases"
KELVIN_85 = 358.15


def band_power(samples, f_lo=300.0, f_hi=3400.0, fs=128e3, segment=8192):
    """In-band power of a sampled sequence by averaged periodograms."""
    pieces = samples[: samples.size // segment * segment].reshape(-1, segment)
    spectrum = np.abs(np.fft.rfft(pieces, axis=1)) ** 2
    freq = np.fft.rfftfreq(segment, 1 / fs)
    keep = (freq >= f_lo) & (freq <= f_hi)
    # one-sided: every bin but DC counts twice
    return 2 * spectrum[:, keep].sum(axis=1).mean() / segment ** 2


# kT/C folding

def test_ktc_against_time_domain():
    rng = np.random.default_rng(7)
    count = 8192 * 40
    caps = charge.Capacitors()
    sigma = [np.sqrt(2 * charge.BOLTZMANN * KELVIN_85 * sum(caps.switched(k)) * caps.cu) for k in (1, 2, 3)]
    power = 0.0
    for _ in range(2):
        charges = rng.standard_normal((count, 3)) * sigma
        out = charge.simulate(np.zeros(count), charges=charges)
        power += band_power(out[2000:])
    expected = np.sqrt(power) * 1e6
    assert noise.ktc_uvrms(85.0) == pytest.approx(expected, rel=0.03)


def test_ktc_figure_and_scaling():
    assert noise.ktc_uvrms(85.0) == pytest.approx(46.5, abs=0.3)
    hot = noise.ktc_uvrms(85.0)
    cold = noise.ktc_uvrms(-40.0)
    assert hot / cold == pytest.approx(np.sqrt(KELVIN_85 / 233.15), rel=1e-9)
    big = charge.Ladder(charge.Capacitors(cu=2e-12))
    assert noise.ktc_uvrms(85.0, big) == pytest.approx(hot / np.sqrt(2), rel=1e-9)


# OTA noise

def test_ota_white_against_time_domain():
    rng = np.random.default_rng(11)
    count = 8192 * 40
    density, bandwidth = 20e-9, 2e6
    caps = charge.Capacitors()
    static = caps.static(2) * caps.cu
    total = static + sum(caps.switched(2)) * caps.cu
    source = rng.standard_normal(count + 1) * density * np.sqrt(bandwidth)
    charges = np.zeros((count, 3))
    charges[:, 1] = -(total * source[1:] - static * source[:-1])
    out = charge.simulate(np.zeros(count), charges=charges)
    expected = np.sqrt(band_power(out[2000:])) * 1e6
    assert noise.ota_uvrms(2, density, bandwidth) == pytest.approx(expected, rel=0.04)


def test_ota_flicker_is_not_folded():
    white_only = noise.ota_uvrms(1, 20e-9, 2e6)
    both = noise.ota_uvrms(1, 20e-9, 2e6, 5e3)
    flicker_only = np.sqrt(both ** 2 - white_only ** 2)
    # flicker does not depend on the bandwidth, the folded white part does
    again = noise.ota_uvrms(1, 20e-9, 4e6, 5e3)
    assert again ** 2 - noise.ota_uvrms(1, 20e-9, 4e6) ** 2 == pytest.approx(flicker_only ** 2, rel=1e-9)
    assert noise.ota_uvrms(1, 20e-9, 4e6) == pytest.approx(white_only * np.sqrt(2), rel=1e-9)


def test_total_is_root_sum_square():
    otas = [(20e-9, 2e6, 5e3), (25e-9, 1e6, 2e3), (15e-9, 3e6, 0.0)]
    parts = [noise.ktc_uvrms(85.0)] + [noise.ota_uvrms(k, *otas[k - 1]) for k in (1, 2, 3)]
    assert noise.total_uvrms(85.0, otas) == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-12)


@pytest.mark.parametrize("args", [(4, 20e-9, 2e6), (1, -1e-9, 2e6), (1, float("nan"), 2e6),
                                  (1, "20n", 2e6), (1, 20e-9, 0.0)])
def test_ota_refuses(args):
    with pytest.raises((TypeError, ValueError)):
        noise.ota_uvrms(*args)


def test_total_needs_three():
    with pytest.raises(ValueError):
        noise.total_uvrms(85.0, [(20e-9, 2e6, 5e3)])


# ngspice .noise output

def test_read_rc_noise():
    freq, onoise, inoise = noise.read_noise(CASES / "rc_noise.txt")
    kt = charge.BOLTZMANN * 300.15
    assert onoise[0] == pytest.approx(np.sqrt(4 * kt * 1e3), rel=1e-4)
    # RC lowpass: noise bandwidth 1/(4RC), total kT/C
    assert noise.noise_bandwidth(freq, onoise, 10.0) == pytest.approx(2500.0, rel=0.01)
    assert np.trapezoid(onoise ** 2, freq) == pytest.approx(kt / 100e-9, rel=0.01)
    assert inoise[-1] == pytest.approx(inoise[0], rel=1e-6)


def test_flicker_corner_known_answer():
    freq = np.logspace(0, 6, 121)
    inoise = 10e-9 * np.sqrt(1 + 3e3 / freq)
    assert noise.flicker_corner(freq, inoise, 10e-9) == pytest.approx(3e3, rel=0.02)
    with pytest.raises(ValueError):
        noise.flicker_corner(freq, np.full(freq.size, 10e-9), 10e-9)


def test_read_noise_refuses(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_noise(tmp_path / "none.txt")
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("frequency onoise_spectrum\n1 1e-9\n2 1e-9\n3 1e-9\n")
    with pytest.raises(KeyError):
        noise.read_noise(wrong)
    falling = tmp_path / "falling.txt"
    falling.write_text("frequency onoise_spectrum inoise_spectrum\n3 1e-9 1e-9\n2 1e-9 1e-9\n1 1e-9 1e-9\n")
    with pytest.raises(ValueError):
        noise.read_noise(falling)
    with pytest.raises(ValueError):
        noise.noise_bandwidth([1.0, 2.0], [1e-9, 1e-9], 5.0)


def test_output_density_integrates_to_the_total():
    otas = [(20e-9, 3e6, 2e3), (25e-9, 2e6, 1e3), (15e-9, 4e6, 3e3)]
    freq = np.linspace(300.0, 3400.0, 2001)
    density = noise.output_density(freq, 85.0, otas)
    total = np.sqrt(np.trapezoid(density ** 2, freq)) * 1e6
    assert total == pytest.approx(noise.total_uvrms(85.0, otas), rel=1e-6)
    # twice the white density of one OTA raises the density everywhere
    louder = noise.output_density(freq, 85.0, [(40e-9, 3e6, 2e3)] + otas[1:])
    assert np.all(louder > density)


def test_output_density_refuses_bad_input():
    otas = [(20e-9, 3e6, 2e3)] * 3
    with pytest.raises(ValueError):
        noise.output_density([0.0, 1e3], 85.0, otas)
    with pytest.raises(ValueError):
        noise.output_density([1e3], 85.0, otas[:2])


# any order: the fifth-order variant

LADDERS = [charge.Ladder(), charge5.Ladder5()]


@pytest.mark.parametrize("ladder", LADDERS, ids=["ladder3", "ladder5"])
def test_ktc_near_dc_closed_form(ladder):
    # With equal terminations and unit couplings, a charge q into any summing node settles at
    # q / 2Cu on the output, so each integrator's kT/C gives 2 kT Csw / Cu^2 / 4 of variance per
    # period, white over fs/2, on each side.
    f_lo, f_hi = 1.0, 20.0
    caps = ladder.caps
    parts = noise.ktc_by_integrator(85.0, ladder, f_lo, f_hi)
    assert sorted(parts) == list(range(1, ladder.order + 1))
    for k, value in parts.items():
        variance = 2 * charge.BOLTZMANN * KELVIN_85 * sum(caps.switched(k)) * caps.cu
        density = variance * (2 / ladder.clock_hz) / (2 * caps.cu) ** 2
        assert value == pytest.approx(np.sqrt(2 * density * (f_hi - f_lo)) * 1e6, rel=1e-4)


@pytest.mark.parametrize("ladder", LADDERS, ids=["ladder3", "ladder5"])
def test_ota_near_dc_closed_form(ladder):
    # at DC the virtual ground's step moves only the switched branches' charge
    f_lo, f_hi = 1.0, 20.0
    density, bandwidth = 20e-9, 2e6
    for k in range(1, ladder.order + 1):
        gain = sum(ladder.caps.switched(k)) / 2
        folded = density ** 2 * bandwidth / (ladder.clock_hz / 2)
        expected = np.sqrt(folded * gain ** 2 * (f_hi - f_lo)) * 1e6
        assert noise.ota_uvrms(k, density, bandwidth, ladder=ladder, f_lo=f_lo, f_hi=f_hi) == pytest.approx(
            expected, rel=1e-4)


def test_ktc_fifth_order_against_time_domain():
    rng = np.random.default_rng(5)
    count = 8192 * 24
    ladder = charge5.Ladder5()
    caps = ladder.caps
    sigma = [np.sqrt(2 * charge.BOLTZMANN * KELVIN_85 * sum(caps.switched(k)) * caps.cu) for k in range(1, 6)]
    power = 0.0
    for _ in range(2):
        charges = rng.standard_normal((count, 5)) * sigma
        out = charge.simulate(np.zeros(count), ladder, charges=charges)
        power += band_power(out[4000:])
    assert noise.ktc_uvrms(85.0, ladder) == pytest.approx(np.sqrt(power) * 1e6, rel=0.04)


def test_ktc_fifth_order_figure():
    # the design review's estimate: about 1.24 times ladder3's
    ratio = noise.ktc_uvrms(85.0, charge5.Ladder5()) / noise.ktc_uvrms(85.0)
    assert ratio == pytest.approx(1.24, abs=0.01)
    assert noise.ktc_uvrms(85.0, charge5.Ladder5()) == pytest.approx(57.7, abs=0.3)


def test_fifth_order_counts():
    ladder = charge5.Ladder5()
    otas = [(20e-9, 2e6, 5e3), (25e-9, 1e6, 2e3), (15e-9, 3e6, 0.0), (30e-9, 1e6, 1e3), (10e-9, 4e6, 4e3)]
    parts = [noise.ktc_uvrms(85.0, ladder)] + [noise.ota_uvrms(k, *otas[k - 1], ladder=ladder) for k in range(1, 6)]
    assert noise.total_uvrms(85.0, otas, ladder) == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-12)
    freq = np.linspace(300.0, 3400.0, 2001)
    density = noise.output_density(freq, 85.0, otas, ladder)
    assert np.sqrt(np.trapezoid(density ** 2, freq)) * 1e6 == pytest.approx(
        noise.total_uvrms(85.0, otas, ladder), rel=1e-6)
    # a missing or extra OTA, or one beyond the order, is refused
    for wrong in (otas[:4], otas + otas[:1], otas[:3]):
        with pytest.raises(ValueError):
            noise.total_uvrms(85.0, wrong, ladder)
        with pytest.raises(ValueError):
            noise.output_density(freq, 85.0, wrong, ladder)
    with pytest.raises(ValueError):
        noise.ota_uvrms(6, 20e-9, 2e6, ladder=ladder)
    with pytest.raises(ValueError):
        noise.ota_uvrms(4, 20e-9, 2e6)
    with pytest.raises(ValueError):
        noise.total_uvrms(85.0, otas)
