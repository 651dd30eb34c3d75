import numpy as np
import pytest

from invox import charge, charge5

CHOSEN = charge5.Ladder5()


def direct(freq, cin=2.0234, ci=(6.8713, 8.2158, 11.8336, 8.2158, 6.8713), free1=True, free5=False):
    """V5/Vin typed in from the five charge equations, with every coupling branch at 1 Cu."""
    z = np.exp(2j * np.pi * freq / 128e3)
    ci1, ci2, ci3, ci4, ci5 = ci
    term1 = z if free1 else 1
    term5 = z if free5 else 1
    matrix = np.array([
        [ci1 * (z - 1) + term1, 1, 0, 0, 0],
        [-z, ci2 * (z - 1), z, 0, 0],
        [0, -1, ci3 * (z - 1), 1, 0],
        [0, 0, -z, ci4 * (z - 1), z],
        [0, 0, 0, -1, ci5 * (z - 1) + term5],
    ])
    return np.linalg.solve(matrix, [cin * z, 0, 0, 0, 0])[4]


@pytest.mark.parametrize("free1, free5", [(True, False), (True, True), (False, False)])
def test_matches_typed_equations(free1, free5):
    ladder = CHOSEN.with_timing(free1, free5)
    freq = np.array([10.0, 1000.0, 3400.0, 8000.0, 12000.0, 40000.0])
    expected = [direct(f, free1=free1, free5=free5) for f in freq]
    np.testing.assert_allclose(charge.response(freq, ladder), expected, rtol=1e-9)


def test_ratios_from_prototype():
    ideal = charge5.ideal()
    shared = charge5.Capacitors5()
    for k, expected in zip(range(1, 6), (6.8713, 8.2158, 11.8336, 8.2158, 6.8713)):
        assert getattr(ideal, f"ci{k}") == pytest.approx(expected, abs=2e-4)
        assert getattr(shared, f"ci{k}") == pytest.approx(expected, abs=1e-9)
    assert charge5.STEP == pytest.approx(0.16690, abs=1e-5)


def test_ideal_response_follows_prototype_through_ldi():
    freq = np.linspace(300.0, 3400.0, 1001)
    sampled = charge.gain_db(freq, CHOSEN)
    prototype = 20 * np.log10(np.abs(charge5.prototype_ldi(freq)))
    assert np.max(np.abs(sampled - prototype)) < 0.05
    at_8k = charge.gain_db(8000.0, CHOSEN)[0] - 20 * np.log10(abs(charge5.prototype_ldi(8000.0)[0]))
    assert abs(at_8k) < 0.5


def test_prototype_ldi_figures():
    unscaled = charge5.Capacitors5(cin=2.0)
    freq = np.linspace(300.0, 3400.0, 3101)
    gain = 20 * np.log10(np.abs(charge5.prototype_ldi(freq, unscaled)))
    assert gain.max() - gain.min() == pytest.approx(0.100, abs=0.002)
    assert gain[-1] == pytest.approx(-0.094, abs=0.003)
    assert -20 * np.log10(abs(charge5.prototype_ldi(8000.0, unscaled)[0])) == pytest.approx(42.5, abs=0.1)


def test_sampled_figures_with_unit_input():
    ladder = charge5.Ladder5(charge5.Capacitors5(cin=2.0))
    assert charge.gain_db(1000.0, ladder)[0] == pytest.approx(-0.099, abs=0.002)
    assert charge.ripple_db(ladder=ladder) == pytest.approx(0.117, abs=0.002)
    assert charge.atten_db(8000.0, ladder)[0] == pytest.approx(42.4, abs=0.05)
    assert charge.atten_db(12000.0, ladder)[0] == pytest.approx(60.9, abs=0.05)
    finite = charge5.Ladder5(charge5.Capacitors5(cin=2.0), gain=(1000.0,) * 5)
    assert charge.ripple_db(ladder=finite) == pytest.approx(0.126, abs=0.002)


def test_chosen_input_scale_centres_1k():
    assert charge.gain_db(1000.0, CHOSEN)[0] == pytest.approx(0.0, abs=0.01)
    assert charge.gain_db(0.0, CHOSEN)[0] == pytest.approx(20 * np.log10(2.0234 / 2), abs=1e-6)


def test_same_timing_is_worse():
    assert charge.ripple_db(ladder=CHOSEN.with_timing(True, True)) == pytest.approx(0.217, abs=0.002)
    assert charge.ripple_db(ladder=CHOSEN.with_timing(False, False)) == pytest.approx(0.164, abs=0.002)


def test_trim_gain_of_last_ota_is_one():
    gains = charge.offset_gains(CHOSEN)
    assert gains == pytest.approx(((2.0234 + 2) / 2, 1.0, 1.0, 1.0, 1.0), rel=1e-9)


def test_slowest_pole_pair():
    freq, quality, tau = charge5.slowest_mode(CHOSEN)
    assert freq == pytest.approx(3721.0, abs=5.0)
    assert quality == pytest.approx(3.25, abs=0.01)
    assert tau == pytest.approx(278e-6, abs=1e-6)


def test_residual_under_tenth_percent_where_windows_open():
    assert charge5.mode_envelope(1.65e-3) < 1e-3
    assert charge5.settle_time(1e-3) == pytest.approx(1.631e-3, abs=2e-6)


def test_residual_at_review_settle_time():
    # counted with both poles of the pair, the envelope at 1.55 ms is 0.134%, above 0.1%
    assert charge5.mode_envelope(1.55e-3) == pytest.approx(1.34e-3, abs=1e-5)
    assert charge5.mode_envelope(0.8e-3) == pytest.approx(1.99e-2, abs=1e-4)


def test_envelope_bounds_simulated_step():
    # the simulated step reaches close to the envelope and never above it by more than the faster modes
    for settle in (0.8e-3, 1.65e-3):
        simulated = charge5.step_residual(settle)
        envelope = charge5.mode_envelope(settle)
        assert 0.6 * envelope < simulated < 1.05 * envelope


def test_time_domain_matches_response():
    count = 4096
    n = np.arange(count)
    vin = np.sin(2 * np.pi * 1000.0 * n / 128e3)
    out = charge.simulate(vin, CHOSEN)[-1024:]
    expected = abs(charge.response(1000.0, CHOSEN)[0])
    assert np.max(np.abs(out)) == pytest.approx(expected, rel=2e-3)


def test_factor_two_on_middle_integrator_moves_ripple():
    doubled = charge5.Ladder5(charge5.Capacitors5(ci3=2 * 11.8336))
    assert charge.ripple_db(ladder=doubled) > 1.0


def test_crossed_coupling_changes_response():
    crossed = charge5.Capacitors5()
    a, b = charge5.Ladder5(crossed).matrices()
    assert np.max(np.abs(np.linalg.eigvals(a))) < 1.0
    # a sign slip on V4 into integrator 3 is not a small change
    ladder = charge5.Ladder5(charge5.Capacitors5(c43=0.0))
    assert abs(charge.gain_db(1000.0, ladder)[0]) > 1.0


@pytest.mark.parametrize("kwargs", [{"gain": (1e4,) * 3}, {"gain": (1e4, 1e4, 1e4, 1e4, 0.5)}])
def test_bad_gains(kwargs):
    with pytest.raises(ValueError):
        charge5.Ladder5(**kwargs)


def test_bad_capacitor_and_integrator():
    with pytest.raises(ValueError):
        charge5.Capacitors5(ci4=-1.0)
    with pytest.raises(ValueError):
        charge5.Capacitors5(ci2=float("nan"))
    with pytest.raises(ValueError):
        charge.charge_response(1000.0, 6, CHOSEN)
