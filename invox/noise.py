"""In-band output noise estimate of the ladder by kT/C folding.

ngspice has no periodic noise analysis, so every figure here is an estimate: sampled white noise is
spread evenly over 0 to fs/2 and shaped by the transfer function of the node where it enters, taken
from the shared charge equations. Results are differential, in uVrms. A ladder argument may be a
Ladder or a Ladder5, and the integrators are then 1 to its order.
"""
import numpy as np

from invox import charge
from invox.measure import read_columns

NOISE_COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")


def _band(f_lo, f_hi, points):
    if not 0 < f_lo < f_hi:
        raise ValueError(f"band {f_lo} to {f_hi} Hz is not valid")
    return np.linspace(f_lo, f_hi, points)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value!r} must be finite and not negative")
    return float(value)


def _integrators(ladder):
    return range(1, ladder.order + 1)


def _check_count(otas, ladder):
    if len(otas) != ladder.order:
        raise ValueError(f"need the noise of exactly {ladder.order} OTAs, not {len(otas)}")


def _kelvin(temp_c):
    kelvin = _positive(temp_c + 273.15, "temperature in kelvin")
    if kelvin == 0:
        raise ValueError("temperature at absolute zero")
    return kelvin


def ktc_by_integrator(temp_c=85.0, ladder=charge.Ladder(), f_lo=300.0, f_hi=3400.0, points=2001):
    """kT/C output noise from each integrator's switched branches, in uVrms.

    Each switched branch of capacitance C leaves two kT/C samples per period, a charge variance of
    2 k T C per period at its summing node, white over 0 to fs/2. Both halves of the differential
    circuit add.
    """
    kelvin = _kelvin(temp_c)
    freq = _band(f_lo, f_hi, points)
    caps = ladder.caps
    density_scale = 2.0 / ladder.clock_hz
    result = {}
    for integrator in _integrators(ladder):
        variance = 2 * charge.BOLTZMANN * kelvin * sum(caps.switched(integrator)) * caps.cu
        shape = np.abs(charge.charge_response(freq, integrator, ladder, hold=True)) ** 2
        per_side = variance * density_scale * np.trapezoid(shape, freq)
        result[integrator] = float(np.sqrt(2 * per_side) * 1e6)
    return result


def ktc_uvrms(temp_c=85.0, ladder=charge.Ladder(), f_lo=300.0, f_hi=3400.0, points=2001):
    parts = ktc_by_integrator(temp_c, ladder, f_lo, f_hi, points)
    return float(np.sqrt(sum(value ** 2 for value in parts.values())))


def ota_uvrms(integrator, white_density, noise_bandwidth, flicker_corner=0.0, ladder=charge.Ladder(),
              f_lo=300.0, f_hi=3400.0, points=2001):
    """Output noise from one OTA, in uVrms.

    white_density is the OTA's differential input-referred white noise in V/sqrt(Hz), noise_bandwidth
    its closed-loop noise bandwidth in Hz and flicker_corner its 1/f corner in Hz. The white part is
    sampled (variance white_density**2 * noise_bandwidth, folded over 0 to fs/2). The flicker part lies
    in the band and is taken as it is. Both go through the OTA's own input-referred transfer.
    """
    if isinstance(integrator, bool) or integrator not in _integrators(ladder):
        raise ValueError(f"integrator must be 1 to {ladder.order}, not {integrator!r}")
    white = _positive(white_density, "white_density") ** 2
    bandwidth = _positive(noise_bandwidth, "noise_bandwidth")
    corner = _positive(flicker_corner, "flicker_corner")
    if bandwidth == 0 and white > 0:
        raise ValueError("a white density needs a noise bandwidth")
    freq = _band(f_lo, f_hi, points)
    shape = np.abs(charge.ota_response(freq, integrator, ladder, hold=True)) ** 2
    folded = white * bandwidth / (ladder.clock_hz / 2)
    flicker = white * corner / freq
    return float(np.sqrt(np.trapezoid((folded + flicker) * shape, freq)) * 1e6)


def total_uvrms(temp_c, otas, ladder=charge.Ladder(), f_lo=300.0, f_hi=3400.0):
    """Root sum of squares of kT/C and every OTA.

    otas holds one (white_density, noise_bandwidth, flicker_corner) triple per integrator, first to last.
    """
    _check_count(otas, ladder)
    parts = [ktc_uvrms(temp_c, ladder, f_lo, f_hi)]
    for integrator, numbers in zip(_integrators(ladder), otas):
        parts.append(ota_uvrms(integrator, *numbers, ladder=ladder, f_lo=f_lo, f_hi=f_hi))
    return float(np.sqrt(np.sum(np.square(parts))))


def read_noise(path):
    """Frequency, onoise and inoise spectra (V/sqrt(Hz)) from ngspice wrdata of a .noise run."""
    columns = read_columns(path, NOISE_COLUMNS, min_rows=3)
    freq = columns["frequency"]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    for name in NOISE_COLUMNS[1:]:
        if np.any(columns[name] < 0):
            raise ValueError(f"{path}: negative {name}")
    return freq, columns["onoise_spectrum"], columns["inoise_spectrum"]


def noise_bandwidth(freq, onoise, reference_hz):
    """Closed-loop noise bandwidth: the integral of onoise**2 over the sweep, divided by its value at
    reference_hz, which must lie where the closed-loop noise is flat (above the 1/f corner).
    """
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if not freq[0] <= reference_hz <= freq[-1]:
        raise ValueError(f"reference {reference_hz} Hz outside the sweep")
    level = np.interp(reference_hz, freq, onoise) ** 2
    if level <= 0:
        raise ValueError("no noise at the reference frequency")
    return float(np.trapezoid(onoise ** 2, freq) / level)


def flicker_corner(freq, inoise, white_density):
    """Frequency where the input-referred density falls to sqrt(2) times its white level."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(inoise, dtype=float) ** 2
    white = _positive(white_density, "white_density") ** 2
    if white == 0:
        raise ValueError("white density must be positive")
    above = power > 2 * white
    if not above[0]:
        raise ValueError("corner lies below the sweep")
    if above.all():
        raise ValueError("density never falls to twice the white level within the sweep")
    last = int(np.argmin(above)) - 1
    # 1/f is a straight line on log axes
    x = np.log(freq[last:last + 2])
    y = np.log(power[last:last + 2])
    return float(np.exp(np.interp(np.log(2 * white), y[::-1], x[::-1])))


def output_density(freq_hz, temp_c, otas, ladder=charge.Ladder()):
    """Output noise density (V/sqrt(Hz), differential) at each frequency, by the same folding.

    Its integral over a band is the square of total_uvrms over that band.
    """
    _check_count(otas, ladder)
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be finite and positive")
    kelvin = _kelvin(temp_c)
    caps = ladder.caps
    power = np.zeros(freq.size)
    for integrator in _integrators(ladder):
        variance = 2 * charge.BOLTZMANN * kelvin * sum(caps.switched(integrator)) * caps.cu
        shape = np.abs(charge.charge_response(freq, integrator, ladder, hold=True)) ** 2
        power += 2 * variance * (2.0 / ladder.clock_hz) * shape
    for integrator, (white_density, bandwidth, corner) in zip(_integrators(ladder), otas):
        white = _positive(white_density, "white_density") ** 2
        shape = np.abs(charge.ota_response(freq, integrator, ladder, hold=True)) ** 2
        folded = white * _positive(bandwidth, "noise_bandwidth") / (ladder.clock_hz / 2)
        power += (folded + white * _positive(corner, "flicker_corner") / freq) * shape
    return np.sqrt(power)
