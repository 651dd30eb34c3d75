#!/usr/bin/env python3
"""Device sizes of the bias tree, from the gm/ID tables."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from ota import Device, IBIAS_A  # noqa: E402

IREF_A = 10e-6
PMOS_REF_A = 3e-6
TRIM_A = 5e-6
CASCODE_BIAS_A = 1e-6
FINGER_A = 1e-6

# Finger sizes. The bottom devices are longer than the tables reach, so we size them by
# W/L at the tables' longest length and keep the ratio.
NMOS_FINGER = (1.3, 4.0)
NMOS_CASCODE_FINGER = (4.54, 2.0)
PMOS_FINGER = (6.24, 4.0)
PMOS_CASCODE_FINGER = (16.0, 2.0)
PCAS_DIODE = (0.6, 2.0)


class Mirror:
    """A stack of whole fingers, so that every ratio in the tree is a count."""

    def __init__(self, name, device, finger, current, reason):
        self.name, self.device, self.reason = name, device, reason
        self.fingers = round(current / FINGER_A)
        if abs(self.fingers * FINGER_A - current) > 1e-12:
            raise ValueError(f"{name}: {current * 1e6:g} uA is not a whole number of fingers")
        self.finger_w, self.l_um = finger
        self.current = current

    @property
    def width(self):
        return round(self.finger_w * self.fingers, 2)

    def line(self):
        return (f"{self.name:7s} {self.device:14s} w={self.width:6.2f} l={self.l_um:4.2f} nf={self.fingers:2d} "
                f"id={self.current * 1e6:5.2f}u  {self.reason}")


def size():
    devices = [
        Mirror("xnref", "nfet_01v8", NMOS_FINGER, IREF_A, "iref diode, long for matching"),
        Mirror("xnrefc", "nfet_01v8_lvt", NMOS_CASCODE_FINGER, IREF_A,
               "lvt self-cascode, wide, so its Vgs sits under the diode's"),
        Mirror("xnp", "nfet_01v8", NMOS_FINGER, PMOS_REF_A, "into the PMOS reference"),
        Mirror("xnpc", "nfet_01v8_lvt", NMOS_CASCODE_FINGER, PMOS_REF_A, "its self-cascode"),
        Mirror("xnc", "nfet_01v8", NMOS_FINGER, CASCODE_BIAS_A, "into the pcas diode"),
        Mirror("xncc", "nfet_01v8_lvt", NMOS_CASCODE_FINGER, CASCODE_BIAS_A, "its self-cascode"),
        Mirror("xpref", "pfet_01v8_lvt", PMOS_FINGER, PMOS_REF_A,
               "lvt, so pgb stays near 0.8 V at ss, -40 C, 1.62 V"),
        Mirror("xprefc", "pfet_01v8_lvt", PMOS_CASCODE_FINGER, PMOS_REF_A, "cascode on pcas, weak inversion"),
    ]
    outputs = [("ib", IBIAS_A, "each OTA's ibias"), ("ibt", TRIM_A, "trim DAC reference")]
    for name, current, reason in outputs:
        devices.append(Mirror(f"xp{name}", "pfet_01v8_lvt", PMOS_FINGER, current, reason))
        devices.append(Mirror(f"xp{name}c", "pfet_01v8_lvt", PMOS_CASCODE_FINGER, current, "its cascode"))
    return devices


def report(devices):
    for device in devices:
        print(device.line())
    print(f"xpcd    pfet_01v8_lvt  w={PCAS_DIODE[0]:6.2f} l={PCAS_DIODE[1]:4.2f}       "
          f"id={CASCODE_BIAS_A * 1e6:5.2f}u  pcas diode, narrow, so the bottom devices keep about 0.25 V of Vsd")
    supply = PMOS_REF_A + CASCODE_BIAS_A + 3 * IBIAS_A + TRIM_A
    print()
    print(f"from vdd {supply * 1e6:.1f} uA, with iref {(supply + IREF_A) * 1e6:.1f} uA")

    # headroom of the NMOS self-cascode, with the bottom finger read at the tables' longest length
    table_l = 2.0
    for corner, temp in [("tt", 27), ("ss", -40), ("ff", 85)]:
        bottom = Device("xnref", "nfet_01v8", table_l, FINGER_A, "",
                        width=round(NMOS_FINGER[0] * table_l / NMOS_FINGER[1], 2))
        cascode = Device("xnrefc", "nfet_01v8_lvt", NMOS_CASCODE_FINGER[1], FINGER_A, "",
                         width=NMOS_CASCODE_FINGER[0])
        vgs_b, _ = bottom.field("vgs_v", corner, temp)
        vdsat_b, _ = bottom.field("vdsat_v", corner, temp)
        vgs_c, _ = cascode.field("vgs_v", corner, temp)
        print(f"{corner} {temp:4d} C: iref at {vgs_b:.2f} V, bottom Vds {vgs_b - vgs_c:.2f} V "
              f"against Vdsat {vdsat_b:.2f} V (no body effect)")


if __name__ == "__main__":
    report(size())
