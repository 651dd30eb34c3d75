#!/usr/bin/env python3
"""Trim DAC sizes: unit sink, reference, cascodes and the cascode bias, from the gm/ID tables."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from invox.tables import Table  # noqa: E402

REFERENCE = 5e-6
STEP = 1.5e-3          # output trim step
# gm1 of the OTA at tt with 3 uA of ibias, from 2 Iu over the step that benches/trim_path.sp
# measures (1.65 mV at 68.4 nA)
GM_FIRST_STAGE = 82.9e-6
UNIT_WIDTH, UNIT_LENGTH = 1.0, 16.0
BITS = 5
# the kit shifts its threshold at the corners by finger width, so every ratio is a count of units of
# one width, each weight one instance with m = mult = its units; the cascodes only need the density
CASCODE_WIDTH, CASCODE_LENGTH = 4.0, 1.0
RETURN_UNITS = 4
BIAS_WIDTH, BIAS_LENGTH, BIAS_UNITS = 0.42, 8.0, 4
GAMMA, PHI = 0.45, 0.8  # rough body effect, checked by the sink Vds that benches/trim_dac.sp prints
CORNERS = [("tt", 27), ("ss", -40), ("ss", 85), ("ff", 85)]


def at_density(table, length, density):
    """Fields at a current density (A/um). Lengths past the table's longest scale as 1/L."""
    base = max(l for l in table.lengths if l <= length)
    rows = table.at_length(base)
    scaled = density * length / base
    order = np.argsort(rows["id_per_w_a"])
    current = rows["id_per_w_a"][order]
    if not current[0] <= scaled <= current[-1]:
        raise ValueError(f"{table.device}: {scaled:.3g} A/um outside the sweep at l = {base}")
    return {name: float(np.interp(scaled, current, values[order])) for name, values in rows.items()}


def structure():
    """Rows of (part, units, cascode width, current in units) and the MOSFET count.

    Each bit, the dummy and the return reference is one sink instance with m = mult = units."""
    rows = [(f"bit {k}", 2 ** k, CASCODE_WIDTH * 2 ** k, 2 ** k) for k in reversed(range(BITS))]
    rows.append(("dummy to tn", 1, CASCODE_WIDTH, 1))
    rows.append(("return reference", RETURN_UNITS, CASCODE_WIDTH * RETURN_UNITS, RETURN_UNITS))
    sinks = len(rows)
    bit_rest = BITS * (1 + 2)          # cascode, steering pair
    dummy_rest = 1                     # cascode
    reference = 1                      # diode of 1 um fingers
    cascode_bias = 4                   # 4 Iu sink, PMOS pair, narrow diode
    return_bias = 3 + 3 + 2 * 2        # lvt gate diode leg, mirror with cascodes, a source and cascode a side
    count = sinks + bit_rest + dummy_rest + reference + cascode_bias + return_bias
    return rows, count


def main():
    unit = STEP * GM_FIRST_STAGE / 2
    print(f"unit current Iu = {unit * 1e9:.1f} nA: a code step moves I(tp) - I(tn) by 2 Iu = step x gm1 "
          f"= {STEP * 1e3} mV x {GM_FIRST_STAGE * 1e6:.1f} uS (the iu default of the cell)")
    print(f"32 units in all (16 8 4 2 1 and a dummy), {32 * unit * 1e6:.2f} uA sunk from tp and tn together")
    print(f"unit sink: nfet_01v8 w={UNIT_WIDTH} l={UNIT_LENGTH}, a weight of k units one instance with "
          "m = mult = k (long for area and low Vgs mismatch weight)")
    rows, count = structure()
    print(f"{'part':<18}{'units':>11}{'cascode w':>11}{'current':>10}")
    for part, sinks, width, units in rows:
        print(f"{part:<18}{sinks:>11}{width:>11g}{units * unit * 1e9:>8.0f} nA")
    print(f"cascodes: one a bit at {CASCODE_WIDTH:g} um per unit of weight, l={CASCODE_LENGTH}, so every "
          "bit's cascode runs at the same density and the sinks share one Vds")
    print(f"common-mode return: pfet_01v8 w=1 l=4 under pfet_01v8_lvt w=1 l=1 cascodes, m = mult = 4, the "
          f"4 Iu stack four times into each of tp and tn ({16 * unit * 1e6:.2f} uA a side), so the last OTA's loads "
          "carry no trim current")
    print(f"reference diode: w={REFERENCE / unit * UNIT_WIDTH:.2f} l={UNIT_LENGTH} in 1 um fingers, "
          "same density as the units")
    print(f"cascode bias diode w={BIAS_WIDTH} l={BIAS_LENGTH} at {BIAS_UNITS} Iu")
    print(f"{count} MOSFETs in the cell")
    for corner, temp in CORNERS:
        nmos = Table("nfet_01v8", corner, temp)
        sink = at_density(nmos, UNIT_LENGTH, unit / UNIT_WIDTH)
        cascode = at_density(nmos, CASCODE_LENGTH, unit / CASCODE_WIDTH)
        bias = at_density(nmos, BIAS_LENGTH, BIAS_UNITS * unit / BIAS_WIDTH)
        # the cascode source sits at the sink Vds, so its threshold rises with it
        vds = bias["vgs_v"] - cascode["vgs_v"]
        for _ in range(5):
            shift = GAMMA * (np.sqrt(PHI + vds) - np.sqrt(PHI))
            vds = bias["vgs_v"] - cascode["vgs_v"] - shift
        print(f"{corner} {temp:g} C: sink gm/ID {sink['gm_id_per_v']:.1f}, Vgs {sink['vgs_v']:.3f}, "
              f"Vdsat {sink['vdsat_v']:.3f}; cascode gm/ID {cascode['gm_id_per_v']:.1f}; "
              f"sink Vds about {vds:.2f} V, tp and tn above {vds + cascode['vdsat_v']:.2f} V")


if __name__ == "__main__":
    main()
