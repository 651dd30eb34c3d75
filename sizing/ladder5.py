#!/usr/bin/env python3
"""Capacitor ratios and sampled-data response of the fifth-order Chebyshev ladder."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from invox import charge, charge5  # noqa: E402

RIPPLE_LIMIT_DB = 0.15
ATTEN_8K_LIMIT_DB = 40.0

# the kit's MIM capacitor is 2 fF/um2 over (w + 0.15 um)^2, so 1 pF is 22.2107 um square
MIM_FF_PER_UM2 = 2.0
MIM_EXTENSION_UM = 0.15

# windows open once the slowest mode's envelope after a step is under this fraction
RESIDUAL = 1e-3


def side_um(picofarads):
    return math.sqrt(picofarads * 1e3 / MIM_FF_PER_UM2) - MIM_EXTENSION_UM


def units(value):
    whole = math.floor(value + 5e-5)
    fraction = value - whole
    if fraction < 5e-5:
        return f"{whole}"
    text = f"{whole} + {fraction:.4f}" if whole else f"{fraction:.4f}"
    return f"{text} ({side_um(fraction):.4f} um)"


def figures(ladder):
    return (
        float(charge.gain_db(1000.0, ladder)[0]),
        charge.ripple_db(300.0, 3400.0, ladder),
        float(charge.atten_db(8000.0, ladder)[0]),
        float(charge.atten_db(12000.0, ladder)[0]),
    )


def main():
    caps = charge5.ideal()
    shared = charge5.Capacitors5()
    failures = []

    print("Capacitors in Cu = 1 pF (whole units + fractional unit, its MIM side)")
    print(f"  unit side {side_um(1.0):.4f} um")
    for name in ("cin", "ci1", "ci2", "ci3", "ci4", "ci5"):
        value = getattr(caps, name)
        print(f"  {name:4s} {units(value):>28s}")
        if abs(value - getattr(shared, name)) > 5e-4:
            failures.append(f"{name} {value:.4f} differs from the shared value {getattr(shared, name):.4f}")
    print("  terminations and couplings 1 unit each")
    per_side = sum(getattr(shared, name) for name in vars(shared) if name != "cu")
    print(f"  total per side {per_side:.2f} pF")

    chosen = charge5.Ladder5(shared)
    print("\nSampled-data response     gain_1k_db  ripple_db  atten_8k_db  atten_12k_db")
    cases = (("chosen", chosen), ("both delay-free", chosen.with_timing(True, True)),
             ("both delayed", chosen.with_timing(False, False)),
             ("OTA gain 1000", charge5.Ladder5(shared, gain=(1000.0,) * 5)))
    for label, ladder in cases:
        gain, ripple, atten8, atten12 = figures(ladder)
        print(f"  {label:23s} {gain:10.3f} {ripple:10.3f} {atten8:12.2f} {atten12:13.2f}")

    gain, ripple, atten8, _ = figures(chosen)
    if ripple > RIPPLE_LIMIT_DB:
        failures.append(f"ripple {ripple:.3f} dB above {RIPPLE_LIMIT_DB} dB")
    if atten8 < ATTEN_8K_LIMIT_DB:
        failures.append(f"attenuation at 8 kHz {atten8:.2f} dB below {ATTEN_8K_LIMIT_DB} dB")

    freq, quality, tau = charge5.slowest_mode(chosen)
    print(f"\nSlowest pole pair {freq:.0f} Hz, Q {quality:.2f}, time constant {tau * 1e6:.0f} us")
    for settle in (0.8e-3, 1.55e-3, 1.65e-3):
        envelope = charge5.mode_envelope(settle, chosen)
        print(f"  after an input step, slowest mode at {settle * 1e3:.2f} ms: {envelope * 100:.3f}% of the final value")
    settle = charge5.settle_time(RESIDUAL, chosen)
    print(f"  under {RESIDUAL * 100:.1f}% from {settle * 1e3:.3f} ms")

    gains = charge.offset_gains(chosen)
    print("\nOutput offset per OTA input offset: "
          + ", ".join(f"v{k} x {g:.3f}" for k, g in zip(range(1, 6), gains)))

    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
