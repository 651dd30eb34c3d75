#!/usr/bin/env python3
"""Area estimate of the fifth-order variant, scaled from the drawn integ2."""
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT_SIDE_UM = 22.2107
# integ2's array pitch (doc/layout.md)
PITCH_UM = 28.21
MIM = re.compile(r"^x\S+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", re.I | re.M)
# ladder5 takes c5i24 twice
VARIANT = ("c5i1", "c5i24", "c5i3", "c5i24", "c5i5")
# the undrawn phase generator, bias, trim path, ladder_ctrl and the top-level wiring
OVERHEAD = 0.2


def full_units(text):
    """Whole 1 pF units of a cell, the ones that sit in its array; fractions sit beside it."""
    sides = [float(width) for width, length in MIM.findall(text) if math.isclose(float(width), float(length))]
    if not sides:
        raise ValueError("no MIM capacitor in the cell")
    return sum(1 for side in sides if math.isclose(side, UNIT_SIDE_UM, abs_tol=1e-3))


def array_sites(units):
    """A square of live units with a ring of dummies, as integ2 is drawn."""
    side = math.ceil(math.sqrt(units)) + 2
    return side * side


def estimate(core_um2, integ2_units, variant_units, overhead=OVERHEAD):
    """Each integrator is integ2's area without its array plus its own array; then the overhead."""
    site = PITCH_UM ** 2
    rest = core_um2 - array_sites(integ2_units) * site
    if rest <= 0:
        raise ValueError("integ2's array is larger than integ2")
    integrators = sum(rest + array_sites(units) * site for units in variant_units)
    return integrators * (1 + overhead), integrators, rest


def core_area(gds):
    import gdstk
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def main():
    gds = ROOT / "build" / "gds" / "integ2.gds"
    if not gds.exists():
        sys.exit(f"area5: {gds} is missing (make gds)")
    core = core_area(gds)
    integ2 = full_units((ROOT / "cells" / "integ2.spice").read_text())
    units = [full_units((ROOT / "cells" / f"{name}.spice").read_text()) for name in VARIANT]
    total, integrators, rest = estimate(core, integ2, units)
    print(f"integ2 as drawn: {core:.0f} um2, {integ2} units in a {array_sites(integ2)}-site array, "
          f"{rest:.0f} um2 outside it")
    for name, count in zip(VARIANT, units):
        print(f"{name}: {count} units, {array_sites(count)} sites")
    print(f"five integrators {integrators / 1e6:.3f} mm2, with {OVERHEAD:.0%} for the rest {total / 1e6:.3f} mm2")


if __name__ == "__main__":
    main()
