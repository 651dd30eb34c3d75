#!/usr/bin/env python3
"""Production trim on the whole filter: choose the code at 27 C and 1.8 V, then hold it at the extremes.

`python3 benches/trim.py` trims ladder3 and `python3 benches/trim.py cheb5` the fifth-order variant.
"""
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox import measure, trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = measure.PERIOD

# ladder_ctrl releases the integrators 9.7 periods after rst_n rises at 10 us, and its register
# takes a new code on the first clock edge after the code is presented (within a period).
RELEASE = 10 * PERIOD
STEP_AT = 0.8e-3 + RELEASE

# The release and the code step (up to 23 mV at the output) each get 5.5 time constants of the
# slowest pole pair (129 us) before a window of 10 clock periods. The supply step moves the offset
# only through the supply rejection (0.24 mV for 0.36 V at 63.4 dB, the worst 1 kHz figure at a
# code end), so the hold runs stop 0.15 ms after it and average the last 4 periods, where under 60%
# of that move is left.
CHOOSE_STOP = STEP_AT + PERIOD + 0.8e-3
HOLD_STOP = STEP_AT + 0.15e-3
CHOOSE_WINDOWS = ((STEP_AT - 10 * PERIOD, STEP_AT), (CHOOSE_STOP - 10 * PERIOD, CHOOSE_STOP))
HOLD_WINDOWS = ((STEP_AT - 10 * PERIOD, STEP_AT), (HOLD_STOP - 4 * PERIOD, HOLD_STOP))

# The fixture and the input parameters that it needs come from the filter; both inputs carry a
# second tone, held at zero here.
DECK = """trim {name}
.include {header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
.param ain=0 fin=1k {tones}ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply={step} vdd2={vdd2}
.param {bits} tcode={step}
.include $ROOT/{fixture}
.save v(outp) v(outn)
.control
tran 100n {end} 0 500n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {wave} v(outp) v(outn)
.endc
.end
"""

# The variant's slowest pole pair (3.72 kHz, Q 3.25) rings with a 278 us time constant, so the
# release, the code step and the supply step each get 212 periods (1.656 ms) before a window of 10
# periods, where the charge equations leave 0.10 to 0.12% of any of them. The supply step's 10 us ramp ends
# within 2 periods of its start, and its window opens 212 periods after that.
SETTLE5 = 212 * PERIOD
STEP_AT5 = RELEASE + SETTLE5 + 10 * PERIOD
CHOOSE_STOP5 = STEP_AT5 + PERIOD + SETTLE5 + 10 * PERIOD
HOLD_STOP5 = STEP_AT5 + 2 * PERIOD + SETTLE5 + 10 * PERIOD
CHOOSE_WINDOWS5 = ((STEP_AT5 - 10 * PERIOD, STEP_AT5), (CHOOSE_STOP5 - 10 * PERIOD, CHOOSE_STOP5))
HOLD_WINDOWS5 = ((STEP_AT5 - 10 * PERIOD, STEP_AT5), (HOLD_STOP5 - 10 * PERIOD, HOLD_STOP5))

# The variant's runs go an eighth of a period past their last window, because the wave file rounds
# times to 7 digits and can otherwise end a hair before the window does.
END_MARGIN5 = PERIOD / 8


@dataclass(frozen=True)
class Filter:
    fixture: str
    tones: str
    end_margin: float
    step_at: float
    choose_stop: float
    hold_stop: float
    choose_windows: tuple
    hold_windows: tuple


FILTERS = {
    "ladder3": Filter("benches/ladder_fixture.spice", "ain2=0 fin2=12k ", 0.0, STEP_AT, CHOOSE_STOP, HOLD_STOP,
                      CHOOSE_WINDOWS, HOLD_WINDOWS),
    "cheb5": Filter("benches/cheb5/fixture.spice", "ain2=0 fin2=8k ", END_MARGIN5, STEP_AT5, CHOOSE_STOP5,
                    HOLD_STOP5, CHOOSE_WINDOWS5, HOLD_WINDOWS5),
}


def bits(before, after):
    names = [f"b{k}={(before >> k) & 1}" for k in range(5)]
    names += [f"c{k}={(after >> k) & 1}" for k in range(5)]
    return " ".join(names)


def deck_text(filter_, name, temp, vdd, vdd2, code, code_after, stop, wave):
    return DECK.format(
        name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        temp=temp, vdd=vdd, vdd2=vdd2, step=filter_.step_at, end=stop + filter_.end_margin, wave=wave,
        bits=bits(code, code_after), tones=filter_.tones, fixture=filter_.fixture)


def simulate(folder, name, temp, vdd, vdd2, code, code_after, stop, windows, filter_=FILTERS["ladder3"]):
    """One transient; returns the offsets (mV) in the windows before and after the step."""
    wave = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(filter_, name, temp, vdd, vdd2, code, code_after, stop, wave))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                             env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text()
    if run.returncode != 0 or re.search(r"aborted|^Error|timestep too small", text, re.M | re.I):
        sys.exit(f"trim: ngspice failed in {name}, see {log}")
    columns = measure.read_columns(wave, ["time", "v(outp)", "v(outn)"])
    differential = columns["v(outp)"] - columns["v(outn)"]
    return [1e3 * measure.mean(columns["time"], differential, *window) for window in windows]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in FILTERS):
        sys.exit(f"trim: usage: benches/trim.py [{'|'.join(FILTERS)}], not {' '.join(argv)}")
    filter_ = FILTERS[argv[0] if argv else "ladder3"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # choose at 27 C and 1.8 V from code 16 and the top code
    offset_mid, offset_end = simulate(folder, "choose", 27, 1.8, 1.8, trim.MID_CODE, trim.LAST_CODE,
                                      filter_.choose_stop, filter_.choose_windows, filter_)
    chosen = trim.choose(offset_mid, offset_end, trim.MID_CODE, trim.LAST_CODE)

    # hold the code across both supply ends at both temperature ends
    extremes = []
    for temp in (-40, 85):
        extremes += simulate(folder, f"hold_{temp}", temp, 1.62, 1.98, chosen.code, chosen.code,
                             filter_.hold_stop, filter_.hold_windows, filter_)

    print(f"offset_untrimmed_mv = {abs(offset_mid):.4f}")
    print(f"offset_trimmed_mv = {measure.worst_abs(extremes):.4f}")
    print(f"trim_code = {chosen.code}")
    print(f"trim_slope_mv = {chosen.slope_mv:.4f}")
    print("trim: offsets (mV) at -40 C 1.62/1.98 V and 85 C 1.62/1.98 V: "
          + " ".join(f"{value:+.3f}" for value in extremes)
          + (", code saturated" if chosen.saturated else ""))


if __name__ == "__main__":
    main()
