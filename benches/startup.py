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
BIAS_NODES = ["v(xdut.x1.vbcm)", "v(xdut.x2.vbcm)", "v(xdut.x3.vbcm)", "v(xdut.ib1)", "v(xdut.ib2)", "v(xdut.ib3)"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vcm)", "v(outp)", "v(outn)"] + BIAS_NODES + RESET_NODES
    columns = measure.read_columns(folder / "wave.txt", names)
    time = columns["time"]

    # ladder_ctrl's release of the integrators, from rst_n
    delay = settle.release_delay(time, columns["v(vdd)"], columns["v(rst_n)"], columns["v(xdut.rst)"])
    print(f"release_periods = {delay / PERIOD:.3f}")

    # judge what the next stage samples: every waveform just before each rising clock edge
    instants = np.arange(1, int(time[-1] / PERIOD) + 1) * PERIOD - 50e-9
    final = instants >= instants[-1] - 25 * PERIOD

    def sampled(name):
        return settle.sample(time, columns[name], instants)

    common = (sampled("v(outp)") + sampled("v(outn)")) / 2 - sampled("v(vcm)")
    differential = sampled("v(outp)") - sampled("v(outn)")
    checks = [("common mode", common, 0.0, 10e-3),
              ("differential", differential, differential[final].mean(), 2e-3)]
    for node in BIAS_NODES:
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
