#!/usr/bin/env python3
"""The whole filter's two-tone passband record at a corner, and the real-number model's gain at 1 kHz against it.

With the argument cheb5 it runs the fifth-order variant's record, benches/cheb5/passband.sp.
"""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import tone  # noqa: E402
from invox import measure, model, model5, trim  # noqa: E402

TRIM_STEP = trim.SLOPE_MV * 1e-3
PASSBAND = ROOT / "benches" / "passband.sp"
# benches/passband.sp: 1 kHz at 0.25 V a side beside 12 kHz, 2 ms
TONE_HZ = 1e3
AMPLITUDE = 0.5
STOP_PERIODS = 256
# V3 takes each new value over about this long, as the transistor output settles after phase 1
EDGE = 2e-9

# The variant's deck runs 2.734 ms and tone.py reads it 212 periods after the release. The model's
# window opens 212 periods after its start, which is within a period of the same time after its own
# release, since the model releases at 10 us and ladder_ctrl about 10 periods later.
PASSBAND5 = ROOT / "benches" / "cheb5" / "passband.sp"
WINDOW5 = (tone.SETTLE5, tone.SETTLE5 + 128 * model.PERIOD)


def passband_deck(header, netlist, source=PASSBAND):
    """A passband deck with the sign-off header and netlist included after its title line."""
    title, _, body = pathlib.Path(source).read_text().partition("\n")
    if not body.strip():
        raise model.ModelError(f"{source} has no body")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def transistor_figures(folder, header, netlist, source=PASSBAND, reader=tone.passband):
    """The transistor passband's figures, measured by benches/tone.py."""
    deck = folder / "passband.sp"
    deck.write_text(passband_deck(header, netlist, source))
    (folder / "wave.txt").unlink(missing_ok=True)
    model.run_ngspice(deck, folder / "passband.log", dict(os.environ, ROOT=str(ROOT)))
    return reader(folder)


def staircase(outputs, period=model.PERIOD, edge=EDGE):
    """V3 as a waveform: zero until the first update, then each sample held for a period.

    Sample n is taken at (n + 1/2) periods and reached edge later; the waveform runs a whole period
    past the last update.
    """
    outputs = np.asarray(outputs, dtype=float)
    updates = (np.arange(outputs.size) + 0.5) * period
    time = np.concatenate([[0.0], np.column_stack([updates, updates + edge]).ravel(),
                           [updates[-1] + period]])
    before = np.concatenate([[0.0], outputs[:-1]])
    values = np.concatenate([[0.0], np.column_stack([before, outputs]).ravel(), [outputs[-1]]])
    return time, values


def model_gain(folder, values):
    """Gain at 1 kHz of the model's held V3, over the window and from the start that tone.py uses."""
    tones = [(TONE_HZ, AMPLITUDE, STOP_PERIODS + 1, 0)]
    (vin, vout), = model.run_tones(folder, values, tones)
    time, held = staircase(vout)
    window = (128 * model.PERIOD, 256 * model.PERIOD)
    return measure.gain_db(AMPLITUDE, measure.tone(time, held, TONE_HZ, *window)[0])


def model_gain5(folder, values, window=WINDOW5):
    """Gain at 1 kHz of the variant model's held V5 over the window that tone.passband5 reads.

    The model is linear, so the deck's 8 kHz tone is left out: both tones finish whole periods in
    the window, and neither reaches the other's bin.
    """
    periods = round(window[1] / model.PERIOD)
    (vin, vout), = model5.run_tones(folder, values, [(TONE_HZ, AMPLITUDE, periods + 1, 0)])
    time, held = staircase(vout)
    return measure.gain_db(AMPLITUDE, measure.tone(time, held, TONE_HZ, *window)[0])


# each filter's model, its gain at 1 kHz as the circuit holds it, its transistor record and its reader
FILTERS = {
    "ladder3": (model, model_gain, PASSBAND, tone.passband, (1, 2, 3),
                "1 to 2 ms, the model's V3"),
    "cheb5": (model5, model_gain5, PASSBAND5, tone.passband5, model5.INTEGRATORS,
              "128 periods from 212 periods after their release, the model's V5"),
}


def main(variant="ladder3"):
    module, gain_of, source, reader, integrators, window = FILTERS[variant]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    values, otas, _ = module.corner_parameters(folder, header, netlist, TRIM_STEP)
    modelled = gain_of(folder, values)
    # one transistor record a corner, so the filter's gain and stopband rows read this run too
    measured = transistor_figures(folder, header, netlist, source, reader)
    figures = dict(measured, gain_error_db=modelled - measured["gain_1k_db"], model_gain_1k_db=modelled)
    print("model_check: model with OTA gains " + ", ".join(f"{otas[k]['gain_db']:.2f}" for k in integrators)
          + f" dB; both outputs measured over {window} held for a period as the circuit holds it")
    model.print_figures(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["cheb5"]):
            sys.exit(f"model_check: unknown variant {' '.join(sys.argv[1:])}")
        main(*sys.argv[1:])
    except (model.ModelError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model_check: {error}")
