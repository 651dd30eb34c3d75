#!/usr/bin/env python3
"""Start-up time of the whole filter from the end of the supply ramp."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox import measure, settle  # noqa: E402

PERIOD = measure.PERIOD
RAMP_END = 10e-6
RESET_NODES = ["v(vdd)", "v(rst_n)", "v(xdut.rst)"]
FINAL_PERIODS = 25

# the fifth-order variant's slowest pole pair needs 212 periods after the release before its final
# mean is read (benches/tone.py)
SETTLE5_PERIODS = 212


def bias_nodes(integrators):
    return ([f"v(xdut.x{k}.vbcm)" for k in range(1, integrators + 1)]
            + [f"v(xdut.ib{k})" for k in range(1, integrators + 1)])


def main():
    variant = sys.argv[1] if len(sys.argv) > 1 else "ladder3"
    if variant not in ("ladder3", "cheb5"):
        sys.exit(f"startup: unknown filter {variant}")
    integrators = 5 if variant == "cheb5" else 3
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    nodes = bias_nodes(integrators)
    names = ["time", "v(vcm)", "v(outp)", "v(outn)"] + nodes + RESET_NODES
    columns = measure.read_columns(folder / "wave.txt", names)
    time = columns["time"]

    # ladder_ctrl's release of the integrators, from rst_n
    delay = settle.release_delay(time, columns["v(vdd)"], columns["v(rst_n)"], columns["v(xdut.rst)"])
    print(f"release_periods = {delay / PERIOD:.3f}")

    # judge what the next stage samples: every waveform just before each rising clock edge
    instants = np.arange(1, int(time[-1] / PERIOD) + 1) * PERIOD - 50e-9
    final = instants >= instants[-1] - FINAL_PERIODS * PERIOD
    if variant == "cheb5":
        request = settle.crossings(time, columns["v(rst_n)"], columns["v(vdd)"] / 2, 1)[0]
        opens = request + delay + SETTLE5_PERIODS * PERIOD
        if instants[-1] - FINAL_PERIODS * PERIOD < opens:
            sys.exit(f"startup: the record ends at {time[-1] * 1e3:.4f} ms, before a final window that opens "
                     f"{opens * 1e3:.4f} ms in")

    def sampled(name):
        return settle.sample(time, columns[name], instants)

    common = (sampled("v(outp)") + sampled("v(outn)")) / 2 - sampled("v(vcm)")
    differential = sampled("v(outp)") - sampled("v(outn)")
    checks = [("common mode", common, 0.0, 10e-3),
              ("differential", differential, differential[final].mean(), 2e-3)]
    for node in nodes:
        values = sampled(node)
        level = values[final].mean()
        checks.append((node, values, level, 0.01 * abs(level)))

    worst, worst_name, all_settled = 0.0, "", True
    for name, values, target, band in checks:
        seconds, settled = settle.settle_time(instants, values, target, band, RAMP_END)
        all_settled &= settled
        if seconds >= worst:
            worst, worst_name = seconds, name
    print(f"startup_us = {worst * 1e6:.2f}")
    print(f"startup: slowest is {worst_name}" + ("" if all_settled else ", not settled within the record"))


if __name__ == "__main__":
    main()
