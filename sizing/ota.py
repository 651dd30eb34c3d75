#!/usr/bin/env python3
"""Device sizes of the two-stage Miller OTA, from the gm/ID tables."""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox.tables import Table  # noqa: E402

# Pair-difference mismatch, sigma(dVgs) * sqrt(W L), from a 24-seed Monte Carlo of the kit at tt
AVT_MV_UM = {"nfet_01v8": 5.5, "pfet_01v8": 8.5, "pfet_01v8_lvt": 11.6}
GRID_UM = 0.05

# Currents and loads
TAIL_A = 8e-6
IBIAS_A = 3e-6
STAGE2_A = 20e-6
SENSE_RATIO = 5
LOAD_RATIO = 1
FOLD_RATIO = 2
# The kit's model bins change at 7 um of width, so every device in a current ratio is 7 um or wider.
BIN_FLOOR_UM = 7.0
# The drivers sit at a lower Vsd than their replicas and the sinks at a higher Vds than the replica
# diode, so the sinks are made this much narrower than the current ratio alone would give.
SINK_TRIM = 0.95
CC_F = 5.5e-12
RESET_LOAD_F = 8.0e-12


def snap(width):
    return max(GRID_UM * round(width / GRID_UM), 0.42)


def gm_id_at_density(table, l_um, density):
    """gm/ID on the strong-inversion side at a given drain current per micron of width."""
    rows = table.at_length(l_um)
    peak = int(np.argmax(rows["gm_id_per_v"]))
    ratio, current = rows["gm_id_per_v"][peak:], rows["id_per_w_a"][peak:]
    if not current[0] <= density <= current[-1]:
        raise ValueError(f"{table.device}: {density:.3g} A/um outside the sweep at l = {l_um}")
    return float(np.interp(np.log(density), np.log(current), ratio))


class Device:
    def __init__(self, name, device, l_um, current, reason, gm_id=None, width=None):
        typical = Table(device, "tt", 27)
        if width is None:
            width = snap(current / typical.lookup(l_um, gm_id, "id_per_w_a"))
        self.name, self.device, self.l_um, self.current, self.width = name, device, l_um, current, width
        self.reason = reason
        self.gm_id = gm_id_at_density(typical, l_um, current / width)
        self.typical = typical

    def field(self, name, corner="tt", temp=27):
        table = self.typical if (corner, temp) == ("tt", 27) else Table(self.device, corner, temp)
        density = self.current / self.width
        gm_id = gm_id_at_density(table, self.l_um, density)
        return table.lookup(self.l_um, gm_id, name), gm_id

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return self.gm / self.field("gm_gds")[0]

    def sigma_mv(self):
        return AVT_MV_UM[self.device] / math.sqrt(self.width * self.l_um)

    def line(self):
        return (f"{self.name:7s} {self.device:14s} w={self.width:6.2f} l={self.l_um:4.2f} "
                f"id={self.current * 1e6:5.2f}u gm/id={self.gm_id:5.1f}  {self.reason}")


def size():
    pair = Device("xin", "nfet_01v8", 2.0, TAIL_A / 2,
                  "w*l = 48 um2 for 0.8 mV of pair offset; weak inversion for gm/ID and low flicker",
                  width=24.0)
    diode = Device("xbias", "nfet_01v8", 2.0, IBIAS_A,
                   "ibias diode at the width-bin floor, so the tail ratio keeps one bin", width=BIN_FLOOR_UM)
    tail = Device("xtail", "nfet_01v8", 2.0, TAIL_A,
                  f"{TAIL_A / IBIAS_A:.3g} times the diode; weak inversion keeps Vdsat under 0.1 V at ss, -40 C",
                  width=round(diode.width * TAIL_A / IBIAS_A, 2))
    load = Device("xload", "pfet_01v8", 4.0, TAIL_A / 2,
                  "long regular device: w*l = 48 um2 and low gm/ID keep its offset share small", width=12.0)
    mirror = Device("xpg", "pfet_01v8", 4.0, TAIL_A / 2 / LOAD_RATIO,
                    "load gate diode, equal to a load, so the ratio has no width error", width=snap(load.width / LOAD_RATIO))
    drive = Device("xdrv", "pfet_01v8_lvt", 1.0, STAGE2_A,
                   "gm/ID 12 for gm2 about 240 uS at 20 uA; lvt leaves the pair 0.6 V of Vds when cold", gm_id=12)
    sense = Device("xcms", "pfet_01v8_lvt", 1.0, STAGE2_A / SENSE_RATIO,
                   f"1/{SENSE_RATIO} replica of the driver, 10 um wide because narrower lvt devices "
                   "lose 30% of their current to the narrow-width effect",
                   width=snap(drive.width / SENSE_RATIO))
    fold_mirror = Device("xcmi", "nfet_01v8", 2.0, 2 * sense.current / FOLD_RATIO,
                         "into the load gate diode, at the width-bin floor", width=8.0)
    fold = Device("xcmx", "nfet_01v8", 2.0, 2 * sense.current,
                  f"diode of the summed replica current, {FOLD_RATIO} times xcmi; its gate is vbcm",
                  width=fold_mirror.width * FOLD_RATIO)
    ratio = STAGE2_A / fold.current * SINK_TRIM
    sink = Device("xsink", "nfet_01v8", 2.0, STAGE2_A,
                  f"{ratio:.3g} times the vbcm diode, so the CMFB reference is its own gate voltage",
                  width=round(fold.width * ratio, 1))
    return [pair, diode, tail, load, mirror, drive, sense, fold_mirror, fold, sink]


def report(devices):
    pair, diode, tail, load, mirror, drive, sense, fold_mirror, fold, sink = devices
    for device in devices:
        print(device.line())

    gain1 = pair.gm / (pair.gds + load.gds)
    gain2 = drive.gm / (drive.gds + sink.gds)
    gbw = pair.gm / (2 * math.pi * CC_F)
    pole2 = drive.gm / (2 * math.pi * RESET_LOAD_F * (1 + 0.3e-12 / CC_F))
    offset = math.hypot(pair.sigma_mv(), load.sigma_mv() * load.gm / pair.gm)
    nulling = 1.5 / drive.gm
    print()
    print(f"first stage gain   {20 * math.log10(gain1):5.1f} dB")
    print(f"second stage gain  {20 * math.log10(gain2):5.1f} dB")
    print(f"DC gain            {20 * math.log10(gain1 * gain2):5.1f} dB (aim 70, floor 60)")
    print(f"GBW                {gbw / 1e6:5.2f} MHz with Cc = {CC_F * 1e12:.2f} pF")
    print(f"second pole        {pole2 / 1e6:5.2f} MHz at {RESET_LOAD_F * 1e12:.0f} pF (reset), "
          f"{pole2 / gbw:.2f} times GBW")
    print(f"slew               {TAIL_A / CC_F / 1e6:5.2f} V/us")
    print(f"nulling resistor   {nulling / 1e3:5.2f} kohm (1.5 / gm2 puts the zero in the left half plane)")
    print(f"input offset sigma {offset:5.2f} mV (pair {pair.sigma_mv():.2f}, loads {load.sigma_mv():.2f} "
          f"times gm ratio {load.gm / pair.gm:.2f})")
    current = TAIL_A + 2 * STAGE2_A + fold.current + fold_mirror.current
    print(f"supply current     {current * 1e6:5.1f} uA plus ibias {IBIAS_A * 1e6:.0f} uA from the bias cell")

    # headroom at the cold low-supply corner
    vgs_pair, _ = pair.field("vgs_v", "ss", -40)
    vdsat_tail, _ = tail.field("vdsat_v", "ss", -40)
    vsg_drive, _ = drive.field("vgs_v", "ss", -40)
    vdsat_pair, _ = pair.field("vdsat_v", "ss", -40)
    body = 0.03
    source = 0.9 - vgs_pair - body
    first_stage = 1.62 - vsg_drive
    print(f"ss, -40 C, 1.62 V: tail Vds {source:.2f} V against Vdsat {vdsat_tail:.2f} V, "
          f"pair Vds {first_stage - source:.2f} V against Vdsat {vdsat_pair:.2f} V")


if __name__ == "__main__":
    report(size())
