"""The fifth-order variant's real-number model: its parameters from the c5i cells and an OTA run at the corner."""
import math
import pathlib

import numpy as np

from invox import charge5, model
from invox.model import ModelError

ROOT = model.ROOT
SOURCES = tuple(ROOT / "model" / name for name in ("integrator.sv", "ladder5_model.sv", "ladder5_tones.sv"))
INTEGRATORS = (1, 2, 3, 4, 5)

# in the order that model/ladder5_model.sv lists them
BRANCHES = ("cin", "ct1", "ct5", "c21", "c12", "c32", "c23", "c43", "c34", "c54", "c45")
CAPACITORS = (tuple(f"ci{k}" for k in INTEGRATORS) + BRANCHES
              + tuple(f"{kind}{k}" for kind in ("csum", "ctop", "cgate") for k in INTEGRATORS))
OTA = tuple(f"{kind}{k}" for kind in ("gain", "gbw", "offset") for k in INTEGRATORS)
PARAMETERS = CAPACITORS + OTA + ("settle_time", "trim_step")
LADDER5 = model.Design("ladder5_tones", SOURCES, PARAMETERS)

# The slowest pole pair rings with a 278 us time constant (36 periods), so every tone settles for
# 1024 periods (29 time constants), which leaves the 20 kHz stopband point clear of the start.
SETTLE_PERIODS = 1024

# the switched branches on each summing node, in the model's order
SWITCHED = {1: ("cin", "ct1", "c21"), 2: ("c12", "c32"), 3: ("c23", "c43"), 4: ("c34", "c54"), 5: ("c45", "ct5")}

# Nets of each cell as model.ROLES gives them. c5i24 is both integrator 2 and 4, so its branches
# are read under integrator 2's names and renamed for integrator 4.
CELLS = {1: "c5i1", 2: "c5i24", 3: "c5i3", 4: "c5i24", 5: "c5i5"}
ROLES = {
    "c5i1": {"output": ("v1p", "v1n"), "zero": None, "branches": {"cin": "bin", "ct1": "bte", "c21": "bv2"}},
    "c5i24": {"output": ("vop", "von"), "zero": None, "branches": {"c12": "bva", "c32": "bvb"}},
    "c5i3": {"output": ("v3p", "v3n"), "zero": None, "branches": {"c23": "bv2", "c43": "bv4"}},
    "c5i5": {"output": ("v5p", "v5n"), "zero": None, "branches": {"c45": "bv4", "ct5": "bte"}},
}
AS_FOURTH = {"ci2": "ci4", "c12": "c34", "c32": "c54"}


# parameters

def ideal_parameters(caps=charge5.Capacitors5(), gain=(1e12,) * 5, gbw=1e12, settle_time=3.7e-6,
                     offsets=(0.0,) * 5, trim_step=0.0):
    """Parameters of charge5's ladder: its capacitors in farads, no parasitics and the given OTAs."""
    values = {name: getattr(caps, name) * caps.cu for name in CAPACITORS[:16]}
    values.update({name: 0.0 for name in CAPACITORS[16:]})
    for k in INTEGRATORS:
        values[f"gain{k}"] = gain[k - 1]
        values[f"gbw{k}"] = gbw
        values[f"offset{k}"] = offsets[k - 1]
    values.update(settle_time=settle_time, trim_step=trim_step)
    return values


def charge_capacitors(values):
    """charge5.Capacitors5 of the model's capacitors, in units of the coupling C12, without parasitics."""
    unit = values["c12"]
    return charge5.Capacitors5(cu=unit, **{name: values[name] / unit for name in CAPACITORS[:16]})


def write_parameters(path, values):
    model.write_parameters(path, values, LADDER5)


def run_tones(folder, values, tones, trim=model.MID_CODE):
    return model.run_tones(folder, values, tones, trim, LADDER5)


def run_files(folder, parameters, tones, trim=model.MID_CODE):
    return model.run_files(folder, parameters, tones, trim, LADDER5)


def response(folder, values, frequencies, amplitude=0.5):
    return model.response(folder, values, frequencies, amplitude, LADDER5, SETTLE_PERIODS)


def dc_gain(folder, values, amplitude=0.5):
    """V5 / Vin at DC, from a constant input settled from a reset start."""
    (vin, vout), = run_tones(folder, values, [(0.0, amplitude, SETTLE_PERIODS + model.LEAST_WINDOW, SETTLE_PERIODS)])
    if not (np.all(vin == amplitude) and np.ptp(vout) < 1e-9 * max(abs(amplitude), 1e-30)):
        raise ModelError("the DC run did not settle to a constant output")
    return float(np.mean(vout) / amplitude)


# capacitors

def cell_capacitors(integrator, header, cells=ROOT / "cells"):
    """One integrator's capacitors from its c5i cell, under the model's names."""
    name = CELLS[integrator]
    text = (pathlib.Path(cells) / f"{name}.spice").read_text()
    try:
        read, difference = model.integrator_capacitors(model.subcircuit(text, name), 2 if name == "c5i24" else integrator,
                                                       model.mim_coefficients(header), ROLES[name])
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None
    if integrator == 4:
        read = {AS_FOURTH.get(key, key): value for key, value in read.items()}
    return read, difference


def ladder_capacitors(header, cells=ROOT / "cells"):
    """Capacitor parameters of the model from the cells that the variant's fixture includes.

    Returns the parameters, the output wire load of each integrator and the largest side difference.
    """
    values, loads, differences = {}, {}, {}
    for k in INTEGRATORS:
        read, differences[k] = cell_capacitors(k, header, cells)
        loads[k] = read.pop("load")
        values[f"csum{k}"] = read.pop("csum")
        values[f"ctop{k}"] = read.pop("ctop")
        values.update(read)
    return values, loads, differences


# OTA figures at the corner

BIAS = "xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ibt bias5"


def transfer_loads(values, wire_loads):
    """(feedback, virtual ground, output) capacitance of each OTA in its transfer phase, in farads.

    Integrator 1's delay-free termination joins its integrating capacitor in the feedback. Every
    coupling samples its source in the source's hold phase, so an output carries only its wires in
    its own transfer phase, and V5 the next stage as well.
    """
    v = values
    loads = {}
    for k in INTEGRATORS:
        feedback = v[f"ci{k}"] + (v["ct1"] if k == 1 else 0.0)
        summing = v[f"csum{k}"] + v[f"ctop{k}"] + sum(v[name] for name in SWITCHED[k] if not (k == 1 and name == "ct1"))
        loads[k] = (feedback, summing, wire_loads[k] + (model.NEXT_STAGE_F if k == 5 else 0.0))
    return loads


def corner_parameters(folder, header, netlist, trim_step, cells=ROOT / "cells"):
    """Every model parameter at the corner of the sign-off header and netlist, with what it came from."""
    folder = pathlib.Path(folder)
    values, wire_loads, differences = ladder_capacitors(header, cells)
    deck = folder / "model_ota.sp"
    deck.write_text(model.ota_deck(header, netlist, transfer_loads(values, wire_loads), BIAS))
    otas = model.read_ota_log(model.run_ngspice(deck, folder / "model_ota.log"), INTEGRATORS)
    for k in INTEGRATORS:
        values[f"gain{k}"] = 10 ** (otas[k]["gain_db"] / 20)
        values[f"gbw{k}"] = otas[k]["gbw_hz"]
        values[f"offset{k}"] = otas[k]["offset_v"]
        values[f"cgate{k}"] = otas[k]["cgg_f"]
    values.update(settle_time=model.SETTLE_TIME, trim_step=trim_step)
    return values, otas, differences


def feedback_factor(values, k):
    """beta of integrator k in its transfer phase, as the model computes it."""
    v = values
    feedback = v[f"ci{k}"] + (v["ct1"] if k == 1 else 0.0)
    total = v[f"ci{k}"] + v[f"csum{k}"] + v[f"ctop{k}"] + v[f"cgate{k}"] + sum(v[name] for name in SWITCHED[k])
    return feedback / total


def settling_residue(values, k):
    return math.exp(-values["settle_time"] * 2 * math.pi * values[f"gbw{k}"] * feedback_factor(values, k))


# response table

def held_gain_db(frequencies, gains):
    """Gain in dB of the output held for a period, from the sampled gains."""
    frequencies = np.asarray(frequencies, dtype=float)
    return 20 * np.log10(np.abs(np.asarray(gains)) * np.abs(np.sinc(frequencies / model.CLOCK_HZ)))


def write_response(path, frequencies, gains):
    """CSV of the model's response: frequency, sampled gain and held gain, every figure finite."""
    magnitudes = np.abs(np.asarray(gains, dtype=complex))
    if magnitudes.shape != (len(frequencies),) or not np.all(np.isfinite(magnitudes) & (magnitudes > 0)):
        raise ModelError("the response table needs one finite, non-zero gain for each frequency")
    sampled = 20 * np.log10(magnitudes)
    held = held_gain_db(frequencies, gains)
    lines = ["frequency_hz,gain_db,held_gain_db"]
    lines += [f"{f:.1f},{s:.4f},{h:.4f}" for f, s, h in zip(frequencies, sampled, held)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
