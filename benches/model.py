#!/usr/bin/env python3
"""Passband ripple of the real-number model, with its parameters from this corner's netlist and OTA runs.

With the argument cheb5 it models the fifth-order variant and also writes its response to model_response.csv.
"""
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox import model, model5, trim  # noqa: E402

# the trim stays at mid-scale here, so the step only has to be the nominal one
TRIM_STEP = trim.SLOPE_MV * 1e-3

# the variant's response table: DC, every 250 Hz to 20 kHz (a window of 512 periods each) and the passband tones
RESPONSE_STEP = 250.0
RESPONSE_STOP = 20e3


def report(values, otas, differences, header):
    """Info lines on what the model was given."""
    if model.capacitor_mismatch(header):
        print("model: this run draws mismatch; the OTA offsets carry it, the capacitors are read without it")
    for k in (1, 2, 3):
        beta = model.feedback_factor(values, k)
        residue = math.exp(-values["settle_time"] * 2 * math.pi * values[f"gbw{k}"] * beta)
        print(f"model: OTA {k} gain {otas[k]['gain_db']:.2f} dB, GBW {otas[k]['gbw_hz'] / 1e6:.3f} MHz, "
              f"input {otas[k]['cgg_f'] * 1e15:.1f} fF, offset {otas[k]['offset_v'] * 1e6:.2f} uV, "
              f"beta {beta:.4f}, settling residue {residue:.2e}")
    print("model: capacitors (fF, mean of the two sides) " + ", ".join(
        f"{name} {values[name] * 1e15:.2f}" for name in model.CAPACITORS[:18]))
    print("model: largest side difference (fF) " + ", ".join(
        f"integ{k} {differences[k] * 1e15:.3f}" for k in (1, 2, 3)))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    values, otas, differences = model.corner_parameters(folder, header, os.environ["SIGNOFF_NETLIST"], TRIM_STEP)
    report(values, otas, differences, header)

    passband = model.passband_tones()
    gains = model.response(folder, values, passband + [1e3, 12e3])
    decibels = 20 * np.log10(np.abs(gains))
    figures = {
        "ripple_db": model.ripple_db(gains[:len(passband)]),
        "model_gain_1k_db": float(decibels[-2]),
        "model_atten_12k_db": float(-decibels[-1]),
    }
    low, high = int(np.argmin(decibels[:len(passband)])), int(np.argmax(decibels[:len(passband)]))
    print(f"model: passband 300 to 3400 Hz every 50 Hz, lowest {decibels[low]:.4f} dB at {passband[low]:.0f} Hz, "
          f"highest {decibels[high]:.4f} dB at {passband[high]:.0f} Hz (sampled V3, without the output's hold)")
    model.print_figures(figures)


def report5(values, otas, differences, header):
    if model.capacitor_mismatch(header):
        print("model: this run draws mismatch; the OTA offsets carry it, the capacitors are read without it")
    for k in model5.INTEGRATORS:
        print(f"model: OTA {k} gain {otas[k]['gain_db']:.2f} dB, GBW {otas[k]['gbw_hz'] / 1e6:.3f} MHz, "
              f"input {otas[k]['cgg_f'] * 1e15:.1f} fF, offset {otas[k]['offset_v'] * 1e6:.2f} uV, "
              f"beta {model5.feedback_factor(values, k):.4f}, settling residue {model5.settling_residue(values, k):.2e}")
    print("model: capacitors (fF, mean of the two sides) " + ", ".join(
        f"{name} {values[name] * 1e15:.2f}" for name in model5.CAPACITORS[:26]))
    print("model: largest side difference (fF) " + ", ".join(
        f"integ{k} {differences[k] * 1e15:.3f}" for k in model5.INTEGRATORS))


def main5():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    values, otas, differences = model5.corner_parameters(folder, header, os.environ["SIGNOFF_NETLIST"], TRIM_STEP)
    report5(values, otas, differences, header)

    passband = model.passband_tones()
    grid = [RESPONSE_STEP * k for k in range(1, round(RESPONSE_STOP / RESPONSE_STEP) + 1)]
    extra = sorted(set(grid + [8e3]) - set(passband + [1e3]))
    frequencies = passband + [1e3] + extra
    gains = model5.response(folder, values, frequencies)
    decibels = 20 * np.log10(np.abs(gains))
    table = sorted(dict(zip(frequencies, gains)).items())
    table.insert(0, (0.0, model5.dc_gain(folder, values)))
    model5.write_response(folder / "model_response.csv", [f for f, _ in table], [g for _, g in table])
    figures = {
        "ripple_db": model.ripple_db(gains[:len(passband)]),
        "model_gain_1k_db": float(decibels[len(passband)]),
        "model_atten_8k_db": float(-decibels[frequencies.index(8e3)]),
    }
    low, high = int(np.argmin(decibels[:len(passband)])), int(np.argmax(decibels[:len(passband)]))
    print(f"model: passband 300 to 3400 Hz every 50 Hz, lowest {decibels[low]:.4f} dB at {passband[low]:.0f} Hz, "
          f"highest {decibels[high]:.4f} dB at {passband[high]:.0f} Hz (sampled V5, without the output's hold)")
    print(f"model: response of {len(table)} tones to {RESPONSE_STOP / 1e3:.0f} kHz in model_response.csv")
    model.print_figures(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["cheb5"]:
            main5()
        elif sys.argv[1:]:
            sys.exit(f"model: unknown variant {' '.join(sys.argv[1:])}")
        else:
            main()
    except (model.ModelError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
