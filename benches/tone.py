#!/usr/bin/env python3
"""Figures of the whole-filter transient benches, from the wave file that each deck writes."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox import measure  # noqa: E402

PERIOD = measure.PERIOD

# ladder_ctrl keeps the integrators in reset for 9.7 periods after rst_n rises at 10 us, so every
# window opens 10 periods later than it did with the reset taken straight from rst_n, and keeps the
# settling it had then
RELEASE = 10 * PERIOD
TONE_WINDOW = (128 * PERIOD + RELEASE, 256 * PERIOD + RELEASE)
# The fixture's clock rises at whole periods, and phase 1, in which integ3 transfers to the output,
# starts about 90 ns after each rising edge, so the settled output is the value just before it.
RISING_EDGE = 0.0
HARMONICS = range(2, 10)

# The fifth-order variant's slowest pole pair (3.72 kHz, Q 3.25) rings with a 278 us time constant,
# and its envelope after a step falls under 0.1% at 1.63 ms (sizing/ladder5.py), so its windows
# open 212 periods (1.656 ms) after the release
SETTLE5 = 212 * PERIOD
TONE_WINDOW5 = (SETTLE5 + RELEASE, SETTLE5 + 128 * PERIOD + RELEASE)


def tone_gain_db(time, vin, out, freq, window):
    """Gain (dB) from the input to the output at freq, refusing a record whose input lacks the tone."""
    amplitude = measure.tone(time, vin, freq, *window)[0]
    if amplitude <= 1e-3 * float(max(abs(vin.max()), abs(vin.min()))):
        raise ValueError(f"no {freq:g} Hz tone at the input")
    return measure.gain_db(amplitude, measure.tone(time, out, freq, *window)[0])


def passband(folder, window=TONE_WINDOW):
    """Gain and THD at 1 kHz and attenuation at 12 kHz, from the two-tone record.

    Both tones finish whole periods in the window, so neither reaches the other's bin. THD counts
    harmonics 2 to 5 of 1 kHz, which intermodulation with 12 kHz reaches only from order 8.
    """
    time, inp, inn, outp, outn = load(folder, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    vin, out = inp - inn, outp - outn
    return {
        "gain_1k_db": tone_gain_db(time, vin, out, 1e3, window),
        "thd_1k_db": measure.thd_db(time, out, 1e3, *window, harmonics=(2, 3, 4, 5)),
        "atten_12k_db": -tone_gain_db(time, vin, out, 12e3, window),
    }


def passband5(folder, window=TONE_WINDOW5):
    """Gain at 1 kHz and attenuation at 8 kHz, from the variant's two-tone record.

    Both tones finish whole periods in the window, so neither leaks into the other's bin. THD is not
    read here because the eighth harmonic of 1 kHz falls on the 8 kHz tone.
    """
    time, inp, inn, outp, outn = load(folder, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    vin, out = inp - inn, outp - outn
    return {"gain_1k_db": tone_gain_db(time, vin, out, 1e3, window),
            "atten_8k_db": -tone_gain_db(time, vin, out, 8e3, window)}


def swing(folder):
    """Level, held range of each output and THD to the ninth harmonic on the held samples and the whole record."""
    time, inp, inn, outp, outn = load(folder, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    window = TONE_WINDOW
    out = outp - outn
    figures = {
        "in_vpp": 2 * measure.tone(time, inp - inn, 1e3, *window)[0],
        "out_held_vpp": 2 * measure.held_tone(time, out, 1e3, *window, edge=RISING_EDGE)[0],
        "thd_held_db": measure.held_thd_db(time, out, 1e3, *window, harmonics=HARMONICS, edge=RISING_EDGE),
        "thd_whole_db": measure.thd_db(time, out, 1e3, *window, harmonics=HARMONICS),
    }
    for name, values in (("outp", outp), ("outn", outn)):
        held = measure.held_samples(time, values, *window, edge=RISING_EDGE)[1]
        figures[f"{name}_held_min_v"] = float(held.min())
        figures[f"{name}_held_max_v"] = float(held.max())
    return figures


def psrr(folder, freq, window, wave="wave.txt"):
    time, supply, outp, outn = load(folder, ["v(vdd)", "v(outp)", "v(outn)"], wave)
    ripple = measure.tone(time, supply, freq, *window)[0]
    vout = measure.tone(time, outp - outn, freq, *window)[0]
    return ripple, vout


def load(folder, names, wave="wave.txt"):
    columns = measure.read_columns(folder / wave, ["time"] + names)
    return [columns[name] for name in ["time"] + names]


def main():
    bench = sys.argv[1]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "passband":
        figures = passband(folder)
    elif bench == "cheb5_passband":
        figures = passband5(folder)
    elif bench == "swing":
        figures = swing(folder)
    elif bench == "psrr":
        # window of 128 clock periods from 0.8 ms after rst_n's old release, clear of the start-up step
        ripple, vout = psrr(folder, 1e3, (0.8e-3 + RELEASE, 1.8e-3 + RELEASE))
        figures = {"psrr_1k_db": measure.psrr_db(ripple, vout)}
    elif bench in ("psrr_code0", "psrr_code31"):
        ripple, vout = psrr(folder, 1e3, (0.8e-3 + RELEASE, 1.8e-3 + RELEASE))
        figures = {f"{bench}_db": measure.psrr_db(ripple, vout)}
    elif bench == "cheb5_psrr":
        # the variant's own window, and the same record read from 0.8 and 1.55 ms after the release
        figures = {}
        for name, opens in (("psrr_1k_db", SETTLE5), ("psrr_window_0p8ms_db", 0.8e-3),
                            ("psrr_window_1p55ms_db", 1.55e-3)):
            ripple, vout = psrr(folder, 1e3, (opens + RELEASE, opens + 1e-3 + RELEASE))
            figures[name] = measure.psrr_db(ripple, vout)
    elif bench == "psrr20k":
        ripple, vout = psrr(folder, 20e3, (0.5e-3 + RELEASE, 1.0e-3 + RELEASE))
        figures = {"psrr_20k_db": measure.psrr_db(ripple, vout)}
    else:
        sys.exit(f"unknown bench {bench}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
