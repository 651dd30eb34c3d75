"""Sampled-data charge equations of the third-order leapfrog ladder."""
from dataclasses import dataclass, field, replace

import numpy as np

CLOCK_HZ = 128e3
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Capacitors:
    """Capacitor values in units of Cu, with Cu in farads."""
    cu: float = 1e-12
    cin: float = 2.0234
    ci1: float = 7.3824
    ci2: float = 6.0456
    ci3: float = 7.3824
    cz1: float = 0.8785
    cz3: float = 0.8785
    ct1: float = 1.0
    ct3: float = 1.0
    c21: float = 1.0
    c12: float = 1.0
    c32: float = 1.0
    c23: float = 1.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"capacitor {name} = {value!r} must be finite and not negative")
        for name in ("cu", "ci1", "ci2", "ci3"):
            if getattr(self, name) <= 0:
                raise ValueError(f"capacitor {name} must be positive")

    def switched(self, integrator):
        """Switched branches on one summing node, in Cu."""
        branches = {1: (self.cin, self.ct1, self.c21), 2: (self.c12, self.c32), 3: (self.c23, self.ct3)}
        return branches[integrator]

    def static(self, integrator):
        """Unswitched capacitors on one summing node (integrating plus zero-forming), in Cu."""
        return {1: self.ci1 + self.cz1, 2: self.ci2, 3: self.ci3 + self.cz3}[integrator]


@dataclass(frozen=True)
class Ladder:
    """Branch timing and OTA gains of the ladder.

    Every period has phase 1 then phase 2. Integrators 1 and 3 transfer charge in phase 1 and
    integrator 2 in phase 2, so V1 and V3 settle at the end of phase 1 and V2 at the end of phase 2.
    With ideal OTAs and capacitors in units of Cu the circuit implements

        CI1 (V1[n+1] - V1[n]) = Cin Vin[n+1] - Ct1 V1[n+1] - C21 V2[n] + Cz1 (V3[n+1] - V3[n])
        CI3 (V3[n+1] - V3[n]) = C23 V2[n] - Ct3 V3[n] + Cz3 (V1[n+1] - V1[n])
        CI2 (V2[n+1] - V2[n]) = C12 V1[n+1] - C32 V3[n+1]

    with the termination of integrator 1 delay-free and that of integrator 3 delayed. Either can be
    switched to the other timing for comparison. The output is V3, held for a whole period from the
    end of phase 1.

    A finite OTA gain A0 puts the virtual ground at v - Vout/A0, where v is the OTA's input-referred
    source. Every capacitor on the virtual ground then takes part in the charge balance, which is what
    makes the integrator lossy.
    """
    caps: Capacitors = field(default_factory=Capacitors)
    term1_delay_free: bool = True
    term3_delay_free: bool = False
    gain: tuple = (np.inf, np.inf, np.inf)
    clock_hz: float = CLOCK_HZ

    def __post_init__(self):
        if len(self.gain) != 3 or any(not a > 1 for a in self.gain):
            raise ValueError(f"OTA gains {self.gain!r} must be three values above 1")
        if not self.clock_hz > 0:
            raise ValueError("clock frequency must be positive")

    order = 3

    def with_timing(self, term1_delay_free, term3_delay_free):
        return replace(self, term1_delay_free=term1_delay_free, term3_delay_free=term3_delay_free)

    def matrices(self):
        return state_space(self)


def _loss(ladder, integrator):
    """Coefficients of Vout[n+1] and Vout[n] that the virtual ground -Vout/A0 adds, in Cu."""
    a0 = ladder.gain[integrator - 1]
    caps = ladder.caps
    total = caps.static(integrator) + sum(caps.switched(integrator))
    return total / a0, caps.static(integrator) / a0


def state_space(ladder=Ladder()):
    """Period-to-period matrices x[n+1] = A x[n] + B u[n+1], with x = (V1, V2, V3).

    u = (Vin, q1, q2, q3). Vin is sampled at the end of phase 1 and qk is a charge in coulombs added to
    integrator k's summing node during its transfer phase. The output V3 is x[2].
    """
    c = ladder.caps
    new1, old1 = _loss(ladder, 1)
    new2, old2 = _loss(ladder, 2)
    new3, old3 = _loss(ladder, 3)

    # phase 1: V1 and V3 together through Cz1 and Cz3
    p1 = np.array([
        [c.ci1 + new1 + (c.ct1 if ladder.term1_delay_free else 0.0), -c.cz1],
        [-c.cz3, c.ci3 + new3 + (c.ct3 if ladder.term3_delay_free else 0.0)],
    ])
    q1 = np.array([
        [c.ci1 + old1 - (0.0 if ladder.term1_delay_free else c.ct1), -c.c21, -c.cz1],
        [-c.cz3, c.c23, c.ci3 + old3 - (0.0 if ladder.term3_delay_free else c.ct3)],
    ])
    u1 = np.array([
        [c.cin, -1.0 / c.cu, 0.0, 0.0],
        [0.0, 0.0, 0.0, -1.0 / c.cu],
    ])
    solve1 = np.linalg.inv(p1)
    a_13 = solve1 @ q1
    b_13 = solve1 @ u1

    # phase 2: V2 from the new V1 and V3
    a_2 = (np.array([0.0, c.ci2 + old2, 0.0]) + c.c12 * a_13[0] - c.c32 * a_13[1]) / (c.ci2 + new2)
    b_2 = (np.array([0.0, 0.0, -1.0 / c.cu, 0.0]) + c.c12 * b_13[0] - c.c32 * b_13[1]) / (c.ci2 + new2)

    a = np.vstack([a_13[0], a_2, a_13[1]])
    b = np.vstack([b_13[0], b_2, b_13[1]])
    return a, b


def _frequencies(freq_hz):
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("frequencies must be finite and not negative")
    return freq


def _hold(freq, clock_hz):
    return np.sinc(freq / clock_hz) * np.exp(-1j * np.pi * freq / clock_hz)


def transfer(freq_hz, column, ladder=Ladder(), hold=False):
    """Complex response of the output (the last state) to input column `column` of B (0 Vin, then
    the charge into each integrator) at each frequency."""
    freq = _frequencies(freq_hz)
    a, b = ladder.matrices()
    size = ladder.order
    z = np.exp(2j * np.pi * freq / ladder.clock_hz)
    out = np.empty(freq.size, dtype=complex)
    for index, zk in enumerate(z):
        state = np.linalg.solve(zk * np.eye(size) - a, zk * b[:, column])
        out[index] = state[-1]
    if hold:
        out = out * _hold(freq, ladder.clock_hz)
    return out


def response(freq_hz, ladder=Ladder(), hold=False):
    """V3 / Vin, sampled at the same instant; hold=True adds the output's zero-order hold."""
    return transfer(freq_hz, 0, ladder, hold)


def charge_response(freq_hz, integrator, ladder=Ladder(), hold=False):
    """Output volts per coulomb added to one integrator's summing node (V/C)."""
    if integrator not in range(1, ladder.order + 1):
        raise ValueError(f"integrator must be 1 to {ladder.order}, not {integrator!r}")
    return transfer(freq_hz, integrator, ladder, hold)


def ota_response(freq_hz, integrator, ladder=Ladder(), hold=False):
    """V3 per volt of the OTA's input-referred source (in series with its non-inverting input).

    The source moves the virtual ground, so it adds -(static + switched) v[n+1] + static v[n] of
    charge, counted over every capacitor on that node.
    """
    freq = _frequencies(freq_hz)
    caps = ladder.caps
    static = caps.static(integrator) * caps.cu
    total = static + sum(caps.switched(integrator)) * caps.cu
    z = np.exp(2j * np.pi * freq / ladder.clock_hz)
    return -(total - static / z) * charge_response(freq, integrator, ladder, hold)


def offset_gains(ladder=Ladder()):
    """DC output offset per volt of input offset of each OTA, first to last."""
    return tuple(float(ota_response(0.0, k, ladder)[0].real) for k in range(1, ladder.order + 1))


def gain_db(freq_hz, ladder=Ladder(), hold=False):
    return 20 * np.log10(np.abs(response(freq_hz, ladder, hold)))


def atten_db(freq_hz, ladder=Ladder(), hold=False):
    return -gain_db(freq_hz, ladder, hold)


def ripple_db(f_lo=300.0, f_hi=3400.0, ladder=Ladder(), hold=False, points=3101):
    """Passband ripple, max minus min of the gain over a dense grid."""
    if not 0 <= f_lo < f_hi:
        raise ValueError("need 0 <= f_lo < f_hi")
    gain = gain_db(np.linspace(f_lo, f_hi, points), ladder, hold)
    return float(gain.max() - gain.min())


def notch_hz(ladder=Ladder(), f_lo=4e3, f_hi=20e3, points=16001):
    """Frequency of the transmission zero, located on a grid."""
    freq = np.linspace(f_lo, f_hi, points)
    return float(freq[np.argmin(np.abs(response(freq, ladder)))])


def simulate(vin, ladder=Ladder(), charges=None):
    """The output sample by sample from Vin[n] (and optional charges of shape (n, order)), from a
    zero state."""
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or not np.all(np.isfinite(vin)):
        raise ValueError("vin must be a finite 1-D sequence")
    drive = np.zeros((vin.size, ladder.order + 1))
    drive[:, 0] = vin
    if charges is not None:
        drive[:, 1:] = np.asarray(charges, dtype=float)
    a, b = ladder.matrices()
    state = np.zeros(ladder.order)
    out = np.empty(vin.size)
    for n in range(vin.size):
        state = a @ state + b @ drive[n]
        out[n] = state[-1]
    return out
