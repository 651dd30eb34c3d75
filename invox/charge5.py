"""Sampled-data charge equations of the fifth-order Chebyshev leapfrog ladder.

The functions of invox.charge (response, gain_db, ripple_db, charge_response, ota_response,
offset_gains, simulate) take a Ladder5 as they take a Ladder, and the output is V5.
"""
import math
from dataclasses import dataclass, field, replace

import numpy as np

from invox import charge
from invox.charge import CLOCK_HZ

# doubly terminated Chebyshev prototype, 0.1 dB of ripple, R = 1 at both ends, edge at 1 rad/s
PROTOTYPE = (1.1468, 1.3712, 1.9750, 1.3712, 1.1468)
EDGE_HZ = 3400.0
STEP = 2 * np.pi * EDGE_HZ / CLOCK_HZ

# ladder3's input scale, which also centres this filter's 1 kHz gain
INPUT_SCALE = 1.0117


@dataclass(frozen=True)
class Capacitors5:
    """Capacitor values in units of Cu, with Cu in farads."""
    cu: float = 1e-12
    cin: float = 2.0234
    ci1: float = 6.8713
    ci2: float = 8.2158
    ci3: float = 11.8336
    ci4: float = 8.2158
    ci5: float = 6.8713
    ct1: float = 1.0
    ct5: float = 1.0
    c21: float = 1.0
    c12: float = 1.0
    c32: float = 1.0
    c23: float = 1.0
    c43: float = 1.0
    c34: float = 1.0
    c54: float = 1.0
    c45: float = 1.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"capacitor {name} = {value!r} must be finite and not negative")
        for name in ("cu", "ci1", "ci2", "ci3", "ci4", "ci5"):
            if getattr(self, name) <= 0:
                raise ValueError(f"capacitor {name} must be positive")

    def switched(self, integrator):
        """Switched branches on one summing node, in Cu."""
        return {
            1: (self.cin, self.ct1, self.c21), 2: (self.c12, self.c32), 3: (self.c23, self.c43),
            4: (self.c34, self.c54), 5: (self.c45, self.ct5),
        }[integrator]

    def static(self, integrator):
        """Unswitched capacitors on one summing node, in Cu."""
        return getattr(self, f"ci{integrator}")


def ideal():
    """The capacitors straight from the prototype at wp T, before rounding to the shared values."""
    ratios = [value / STEP for value in PROTOTYPE]
    return Capacitors5(cin=2 * INPUT_SCALE, **{f"ci{k}": r for k, r in zip(range(1, 6), ratios)})


@dataclass(frozen=True)
class Ladder5:
    """Branch timing and OTA gains of the fifth-order ladder.

    Integrators 1, 3 and 5 transfer in phase 1 and integrators 2 and 4 in phase 2. With ideal OTAs
    and capacitors in units of Cu:

        CI1 (V1[n+1] - V1[n]) = Cin Vin[n+1] - Ct1 V1[n+1] - C21 V2[n]
        CI2 (V2[n+1] - V2[n]) = C12 V1[n+1] - C32 V3[n+1]
        CI3 (V3[n+1] - V3[n]) = C23 V2[n] - C43 V4[n]
        CI4 (V4[n+1] - V4[n]) = C34 V3[n+1] - C54 V5[n+1]
        CI5 (V5[n+1] - V5[n]) = C45 V4[n] - Ct5 V5[n]

    with V1's termination delay-free and V5's delayed. The output V5 is held for a whole period
    from the end of phase 1. A finite OTA gain enters as in invox.charge.Ladder.
    """
    caps: Capacitors5 = field(default_factory=Capacitors5)
    term1_delay_free: bool = True
    term5_delay_free: bool = False
    gain: tuple = (np.inf,) * 5
    clock_hz: float = CLOCK_HZ

    order = 5

    def __post_init__(self):
        if len(self.gain) != 5 or any(not a > 1 for a in self.gain):
            raise ValueError(f"OTA gains {self.gain!r} must be five values above 1")
        if not self.clock_hz > 0:
            raise ValueError("clock frequency must be positive")

    def with_timing(self, term1_delay_free, term5_delay_free):
        return replace(self, term1_delay_free=term1_delay_free, term5_delay_free=term5_delay_free)

    def matrices(self):
        return state_space(self)


# the virtual ground's share, from the same capacitor views as ladder3's
_loss = charge._loss


def state_space(ladder=Ladder5()):
    """Period-to-period matrices x[n+1] = A x[n] + B u[n+1], with x = (V1 .. V5).

    u = (Vin, q1 .. q5), Vin sampled at the end of phase 1 and qk a charge in coulombs added to
    integrator k's summing node during its transfer phase.
    """
    c = ladder.caps
    loss = {k: _loss(ladder, k) for k in range(1, 6)}
    a = np.zeros((5, 5))
    b = np.zeros((5, 6))

    def own(k):
        return c.static(k) + loss[k][1]

    # phase 1: V1, V3 and V5, each from the states of the period before
    free1 = c.ct1 if ladder.term1_delay_free else 0.0
    a[0, 0] = own(1) - (0.0 if ladder.term1_delay_free else c.ct1)
    a[0, 1] = -c.c21
    b[0, 0] = c.cin
    b[0, 1] = -1.0 / c.cu
    a[0] /= c.ci1 + loss[1][0] + free1
    b[0] /= c.ci1 + loss[1][0] + free1

    a[2, 1] = c.c23
    a[2, 2] = own(3)
    a[2, 3] = -c.c43
    b[2, 3] = -1.0 / c.cu
    a[2] /= c.ci3 + loss[3][0]
    b[2] /= c.ci3 + loss[3][0]

    free5 = c.ct5 if ladder.term5_delay_free else 0.0
    a[4, 3] = c.c45
    a[4, 4] = own(5) - (0.0 if ladder.term5_delay_free else c.ct5)
    b[4, 5] = -1.0 / c.cu
    a[4] /= c.ci5 + loss[5][0] + free5
    b[4] /= c.ci5 + loss[5][0] + free5

    # phase 2: V2 and V4 from the new V1, V3 and V5
    for row, ahead, behind, c_ahead, c_behind in ((1, 0, 2, c.c12, c.c32), (3, 2, 4, c.c34, c.c54)):
        k = row + 1
        a[row] = c_ahead * a[ahead] - c_behind * a[behind]
        a[row, row] += own(k)
        b[row] = c_ahead * b[ahead] - c_behind * b[behind]
        b[row, k] -= 1.0 / c.cu
        a[row] /= c.static(k) + loss[k][0]
        b[row] /= c.static(k) + loss[k][0]
    return a, b


def prototype_ldi(freq_hz, caps=None, clock_hz=CLOCK_HZ):
    """Vout/Vin of the continuous doubly terminated prototype at the LDI-mapped frequency.

    The integrators map s to (z^1/2 - z^-1/2) / T, so the prototype (edge at 1 rad/s, sized at wp T)
    sees 2 sin(w T / 2) / (wp T). The doubly terminated 6 dB is made up by Cin / Cu.
    """
    caps = caps or Capacitors5()
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    omega = 2 * np.sin(np.pi * freq / clock_hz) / STEP
    out = np.empty(freq.size, dtype=complex)
    for index, w in enumerate(omega):
        s = 1j * w
        # ABCD from the source resistor to the load, load R = 1
        chain = np.array([[1.0, 1.0], [0.0, 1.0]], dtype=complex)
        for position, value in enumerate(PROTOTYPE):
            if position % 2 == 0:
                element = np.array([[1.0, 0.0], [s * value, 1.0]])
            else:
                element = np.array([[1.0, s * value], [0.0, 1.0]])
            chain = chain @ element
        out[index] = caps.cin / (chain[0, 0] + chain[0, 1])
    return out


def slowest_mode(ladder=Ladder5()):
    """(frequency Hz, Q, time constant s) of the pole pair of A nearest the unit circle."""
    poles = np.linalg.eigvals(ladder.matrices()[0])
    pole = poles[np.argmax(np.abs(poles))]
    period = 1.0 / ladder.clock_hz
    s = np.log(complex(pole)) / period
    freq = abs(s) / (2 * np.pi)
    quality = abs(s) / (-2 * s.real)
    return freq, quality, -1.0 / s.real


def step_residual(settle_s, ladder=Ladder5(), length_s=4e-3):
    """Largest deviation of the unit step response from its DC value from settle_s on, as a
    fraction of the DC value."""
    count = int(round(length_s * ladder.clock_hz))
    out = charge.simulate(np.ones(count), ladder)
    final = charge.response(0.0, ladder)[0].real
    start = int(round(settle_s * ladder.clock_hz))
    return float(np.max(np.abs(out[start:] - final)) / abs(final))


def _slowest_pair(ladder, column):
    """(|pole|, summed |residue| of the pair at the output) for a unit step on input column."""
    a, b = ladder.matrices()
    poles, vectors = np.linalg.eig(a)
    final = np.linalg.solve(np.eye(ladder.order) - a, b[:, column])
    weights = np.linalg.solve(vectors, -final)
    radius = np.max(np.abs(poles))
    pair = np.isclose(np.abs(poles), radius, rtol=1e-9, atol=0.0)
    return radius, float(np.sum(np.abs(vectors[-1, pair] * weights[pair]))), final[-1]


def mode_envelope(settle_s, ladder=Ladder5(), column=0):
    """Envelope of the slowest pole pair's ringing settle_s after a unit step, as a fraction of the
    step's final output. Both poles of the pair are counted, so the envelope is 2 |residue|."""
    radius, residue, final = _slowest_pair(ladder, column)
    return residue * radius ** (settle_s * ladder.clock_hz) / abs(final)


def settle_time(fraction, ladder=Ladder5(), column=0):
    """Time after a unit step at which the slowest pair's envelope falls to fraction."""
    radius, residue, final = _slowest_pair(ladder, column)
    return math.log(fraction * abs(final) / residue) / math.log(radius) / ladder.clock_hz
