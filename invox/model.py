"""The real-number SystemVerilog model of the ladder: its parameters, the capacitor readers and tone runs in Icarus."""
import math
import pathlib
import re
import subprocess
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from invox import charge
from invox.couplings import farads

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("integrator.sv", "ladder3_model.sv", "ladder3_tones.sv")]
CLOCK_HZ = charge.CLOCK_HZ
PERIOD = 1 / CLOCK_HZ
MID_CODE = 16

# in the order that model/ladder3_model.sv lists them
CAPACITORS = ("ci1", "ci2", "ci3", "cz1", "cz3", "cin", "ct1", "c21", "c12", "c32", "c23", "ct3",
              "csum1", "csum2", "csum3", "ctop1", "ctop2", "ctop3", "cgate1", "cgate2", "cgate3")
OTA = ("gain1", "gain2", "gain3", "gbw1", "gbw2", "gbw3", "offset1", "offset2", "offset3")
PARAMETERS = CAPACITORS + OTA + ("settle_time", "trim_step")


@dataclass(frozen=True)
class Design:
    """A model that the tone runs can compile: its tone testbench's name, sources and parameter names."""
    testbench: str
    sources: tuple
    parameters: tuple


LADDER3 = Design("ladder3_tones", tuple(SOURCES), PARAMETERS)

# Every tone settles for 512 periods (4 ms, 31 time constants of the slowest pole pair, 129 us)
# before a window of whole periods of the tone and the clock, at least 128 periods long.
SETTLE_PERIODS = 512
LEAST_WINDOW = 128
LONGEST_WINDOW = 12800


class ModelError(Exception):
    pass


# parameters

def ideal_parameters(caps=charge.Capacitors(), gain=(1e12, 1e12, 1e12), gbw=1e12, settle_time=3.7e-6,
                     offsets=(0.0, 0.0, 0.0), trim_step=0.0):
    """Parameters of charge.py's ladder: its capacitors in farads, no parasitics and the given OTAs."""
    values = {name: getattr(caps, name) * caps.cu for name in CAPACITORS[:12]}
    values.update({name: 0.0 for name in CAPACITORS[12:]})
    for k in (1, 2, 3):
        values[f"gain{k}"] = gain[k - 1]
        values[f"gbw{k}"] = gbw
        values[f"offset{k}"] = offsets[k - 1]
    values.update(settle_time=settle_time, trim_step=trim_step)
    return values


def write_parameters(path, values, design=LADDER3):
    """The parameter file that the model reads, one "name value" a line; refuses a wrong set."""
    missing = [name for name in design.parameters if name not in values]
    unknown = [name for name in values if name not in design.parameters]
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in design.parameters:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ModelError(f"parameter {name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not finite")
        lines.append(f"{name} {float(value)!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# Icarus runs

_compiled = set()


def compile_model(folder, design=LADDER3):
    """The tone testbench compiled into folder, once a process; returns the vvp file."""
    target = pathlib.Path(folder).resolve() / f"{design.testbench}.vvp"
    if target in _compiled:
        return target
    target.unlink(missing_ok=True)
    try:
        run = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in design.sources],
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if run.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {run.stderr.strip()}")
    _compiled.add(target)
    return target


def window_periods(frequency):
    """Clock periods of the shortest window that holds whole periods of the tone, at least LEAST_WINDOW."""
    if not (math.isfinite(frequency) and 0 <= frequency < CLOCK_HZ / 2):
        raise ModelError(f"tone {frequency!r} Hz must lie from 0 to half the clock")
    ratio = Fraction(frequency / CLOCK_HZ).limit_denominator(LONGEST_WINDOW)
    if abs(float(ratio) - frequency / CLOCK_HZ) > 1e-12:
        raise ModelError(f"no window of up to {LONGEST_WINDOW} clock periods holds whole periods of {frequency} Hz")
    return ratio.denominator * math.ceil(LEAST_WINDOW / ratio.denominator)


def run_tones(folder, values, tones, trim=MID_CODE, design=LADDER3):
    """Runs the model on each (frequency, amplitude, periods, first) tone from a reset start.

    Returns, for each tone, the input samples and V3 of periods first to periods - 1. Period n samples
    the input and updates V3 at the end of its phase 1, (n + 1/2) clock periods after the start.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not tones:
        raise ModelError("no tones")
    for frequency, amplitude, periods, first in tones:
        if not (frequency >= 0 and math.isfinite(amplitude) and periods >= 2 and 0 <= first < periods):
            raise ModelError(f"tone {(frequency, amplitude, periods, first)} is not valid")
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, values, design)
    return run_files(folder, parameters, tones, trim, design)


def run_files(folder, parameters, tones, trim=MID_CODE, design=LADDER3):
    """run_tones on a parameter file that is already written."""
    folder = pathlib.Path(folder)
    program = compile_model(folder, design)
    tone_file = folder / "model_tones.txt"
    tone_file.write_text("".join(f"{f!r} {a!r} {int(n)} {int(first)}\n" for f, a, n, first in tones))
    samples = folder / "model_samples.txt"
    samples.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+ladder_params={parameters}", f"+tones={tone_file}",
               f"+samples={samples}", f"+trim={int(trim)}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    (folder / "model_vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError(f"the model stopped: {(run.stdout + run.stderr).strip()}")
    return read_samples(samples, tones)


def read_samples(path, tones):
    """The samples file as a list of (vin, vout) arrays, one pair for each tone, checked for count and order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no samples")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            row = (int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3]))
        except ValueError:
            raise ModelError(f"{path}:{number}: not 'tone period vin vout': {line!r}") from None
        if not (math.isfinite(row[2]) and math.isfinite(row[3])):
            raise ModelError(f"{path}:{number}: not finite")
        rows.append(row)
    result = []
    for index, (_, _, periods, first) in enumerate(tones):
        mine = [row for row in rows if row[0] == index]
        if [row[1] for row in mine] != list(range(first, periods)):
            raise ModelError(f"{path}: tone {index} has periods {len(mine)}, expected {periods - first}")
        result.append((np.array([row[2] for row in mine]), np.array([row[3] for row in mine])))
    if sum(len(vin) for vin, _ in result) != len(rows):
        raise ModelError(f"{path}: samples of tones that were not asked for")
    return result


def tone_gain(vin, vout, frequency):
    """Complex V3 / Vin at the tone, from the DFT of the two sample sequences over the same periods."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1 or vin.size < 2:
        raise ModelError("input and output sequences must be 1-D and of one length")
    rotation = np.exp(-2j * np.pi * frequency * np.arange(vin.size) * PERIOD)
    source = np.dot(vin, rotation)
    if not abs(source) > 1e-9 * vin.size * max(np.max(np.abs(vin)), 1e-30):
        raise ModelError(f"no input tone at {frequency} Hz")
    return np.dot(vout, rotation) / source


def response(folder, values, frequencies, amplitude=0.5, design=LADDER3, settle_periods=SETTLE_PERIODS):
    """Complex gain of the model at each frequency, each tone settled from a reset start."""
    tones = []
    for frequency in frequencies:
        if not frequency > 0:
            raise ModelError(f"tone {frequency!r} Hz must be positive")
        tones.append((frequency, amplitude, settle_periods + window_periods(frequency), settle_periods))
    runs = run_tones(folder, values, tones, design=design)
    return np.array([tone_gain(vin, vout, f) for (vin, vout), f in zip(runs, frequencies)])


def ripple_db(gains):
    """Max minus min of the gain in dB."""
    decibels = 20 * np.log10(np.abs(np.asarray(gains)))
    if decibels.size < 2 or not np.all(np.isfinite(decibels)):
        raise ModelError("need at least two finite gains")
    return float(decibels.max() - decibels.min())


def passband_tones(start=300.0, stop=3400.0, step=50.0):
    count = round((stop - start) / step)
    return [start + step * k for k in range(count + 1)]


# capacitors

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
CAP_FILE = re.compile(r"parameters_cap_(nom|high|low)\.spice$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def header_lines(header):
    """The .param values (by lower-case name, as text) and the .include paths of a sign-off header."""
    header = pathlib.Path(header)
    params, includes = {}, []
    for line in header.read_text().splitlines():
        if match := PARAM.match(line.strip()):
            params[match[1].lower()] = match[2]
        elif match := INCLUDE.match(line.strip()):
            path = pathlib.Path(match[1].strip("'\""))
            includes.append(path if path.is_absolute() else header.parent / path)
    return params, includes


def capacitor_mismatch(header):
    """True when the header draws device mismatch, whose share in each MIM the readers can't see."""
    value = header_lines(header)[0].get("mc_mm_switch", "0")
    try:
        return float(value) != 0
    except ValueError:
        raise ModelError(f"{header}: MC_MM_SWITCH = {value!r} is not a number") from None


def mim_coefficients(header):
    """(area coefficient in F/um2, width and length extension in um) of cap_mim_m3_1 at the corner.

    The kit draws the capacitor as ca (w + dw)(l + dw), with ca and dw set in its parameters_cap_nom,
    _high or _low file as nominal + corner_factor * shift. The header must include exactly one such
    file and have process Monte Carlo off, since a drawn process value can't be read here.
    """
    header = pathlib.Path(header)
    params, includes = header_lines(header)
    found = [path for path in includes if CAP_FILE.search(path.name)]
    if len(found) != 1:
        raise ModelError(f"{header}: expected one parameters_cap file among the includes, found {len(found)}")
    try:
        corner_factor = float(params["corner_factor"])
        monte_carlo = float(params["mc_pr_switch"])
    except (KeyError, ValueError):
        raise ModelError(f"{header}: corner_factor or MC_PR_SWITCH missing or not a number") from None
    if monte_carlo != 0:
        raise ModelError(f"{header}: process Monte Carlo is on, so the capacitor draw is unknown")

    text = found[0].read_text()
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}"
                             r"\s*(\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*)?$", re.M | re.I)
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise ModelError(f"{found[0]}: {name} not found once in the expected form")
        values.append(float(matches[0][0]) + corner_factor * float(matches[0][1]))
    area, extension = values[0], values[1] * 1e6
    if not (1e-16 < area < 1e-14 and 0 <= extension < 1):
        raise ModelError(f"MIM coefficients {area} F/um2 and {extension} um are not plausible")
    return area, extension


def mim_farads(width, length, coefficients, multiplier=1.0):
    area, extension = coefficients
    return multiplier * area * (width + extension) * (length + extension)


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.I | re.S)
    if len(found) != 1:
        raise ModelError(f"{name}: expected one .subckt, found {len(found)}")
    return found[0].splitlines()[1:-1]


MIM = "sky130_fd_pr__cap_mim_m3_1"


def capacitors(lines, coefficients):
    """[(net a, net b, farads, kind)] of the MIM devices and the plain capacitors of a subcircuit."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX" and any(word.lower() == MIM for word in words):
            if len(words) < 4 or words[3].lower() != MIM:
                raise ModelError(f"MIM line not in the form 'x a b {MIM} w= l=': {line!r}")
            settings = {}
            for word in words[4:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise ModelError(f"MIM parameter without a value: {line!r}")
                try:
                    settings[key.lower()] = float(value.strip("{}"))
                except ValueError:
                    raise ModelError(f"MIM parameter {word!r} is not a number: {line!r}") from None
            if "w" not in settings or "l" not in settings:
                raise ModelError(f"MIM without w and l: {line!r}")
            multiplier = settings.get("m", 1.0) * settings.get("mult", 1.0)
            value = mim_farads(settings["w"], settings["l"], coefficients, multiplier)
            found.append((words[1].lower(), words[2].lower(), value, "mim"))
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise ModelError(f"a capacitor needs two nets and a value: {line!r}")
            try:
                value = farads(words[3].split("=")[-1])
            except ValueError as error:
                raise ModelError(str(error)) from None
            found.append((words[1].lower(), words[2].lower(), value, "wire"))
    return found


# Nets of each integrator: its output, the far end of its zero-forming capacitor on the p side
# (crossed), and the bottom plate of each switched branch.
ROLES = {
    1: {"output": ("v1p", "v1n"), "zero": ("cz1", "v3n", "v3p"),
        "branches": {"cin": "bin", "ct1": "bte", "c21": "bv2"}},
    2: {"output": ("v2p", "v2n"), "zero": None, "branches": {"c12": "bv1", "c32": "bv3"}},
    3: {"output": ("v3p", "v3n"), "zero": ("cz3", "v1n", "v1p"),
        "branches": {"c23": "bv2", "ct3": "bte"}},
}


def mirror(net):
    """The same net on the other side of the differential circuit (v1p and v1n), or the net itself."""
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]] if net[-1:] in ("p", "n") else net


def integrator_capacitors(lines, integrator, coefficients, roles=None):
    """Capacitors of one integrator cell in farads, each the mean of its two sides.

    Every capacitor, device or wire, between the summing node or the top plate (sp and top_p) and a
    signal net counts for the branch that drives that net, and one to the mirrored net of the other
    side counts against it, since it carries the opposite signal. Wire capacitors to the own output
    thus add to the integrating capacitor. What is left on sp and top_p is the summing node's and
    the top plate's parasitic, which enters only through the OTA gain and the feedback factor, so
    it is summed plainly. load is the wire capacitance on the output outside the summing nodes.
    Returns the values and the largest difference between the two sides. roles names the nets as
    ROLES does, for a cell other than integ1 to integ3.
    """
    roles = roles or ROLES[integrator]
    found = capacitors(lines, coefficients)
    sides = []
    for side in "pn":
        summing, top = f"s{side}", f"top_{side}"
        own = roles["output"][0] if side == "p" else roles["output"][1]
        signals = {own: f"ci{integrator}"}
        if roles["zero"]:
            name, near, _ = roles["zero"]
            signals[near if side == "p" else mirror(near)] = name
        for name, net in roles["branches"].items():
            signals[f"{net}_{side}"] = name
        values = {name: 0.0 for name in signals.values()}
        values.update(csum=0.0, ctop=0.0, load=0.0)
        group = {summing, top}
        for a, b, value, kind in found:
            if a == b:
                continue
            for near, far in ((a, b), (b, a)):
                if near in group and far not in group:
                    if far in signals:
                        values[signals[far]] += value
                    elif mirror(far) in signals and far != mirror(far):
                        values[signals[mirror(far)]] -= value
                    else:
                        values["csum" if near == summing else "ctop"] += value
                elif near == own and far not in group and far not in {mirror(summing), mirror(top)} and kind == "wire":
                    values["load"] += value
        sides.append(values)

    mean = {name: (sides[0][name] + sides[1][name]) / 2 for name in sides[0]}
    difference = max(abs(sides[0][name] - sides[1][name]) for name in sides[0])
    for name in [f"ci{integrator}"] + list(roles["branches"]) + ([roles["zero"][0]] if roles["zero"] else []):
        if not mean[name] > 0:
            raise ModelError(f"integ{integrator}: {name} reads {mean[name]:.4g} F; the nets are not wired as the model expects")
    return mean, difference


def cell_capacitors(integrator, header, netlist_text=None, cells=ROOT / "cells"):
    """integ1 and integ3 from their cell files, integ2 from the sign-off netlist (its extraction)."""
    coefficients = mim_coefficients(header)
    name = f"integ{integrator}"
    if integrator == 2:
        if netlist_text is None:
            raise ModelError("integ2 must come from the sign-off netlist")
        text = netlist_text
    else:
        text = (pathlib.Path(cells) / f"{name}.spice").read_text()
    return integrator_capacitors(subcircuit(text, name), integrator, coefficients)


def ladder_capacitors(header, netlist_text, cells=ROOT / "cells"):
    """Capacitor parameters of the model for the netlist that the transistor benches simulate.

    Returns the parameters, the output wire load of each integrator and the largest side difference.
    """
    values, loads, differences = {}, {}, {}
    for k in (1, 2, 3):
        read, differences[k] = cell_capacitors(k, header, netlist_text, cells)
        loads[k] = read.pop("load")
        values[f"csum{k}"] = read.pop("csum")
        values[f"ctop{k}"] = read.pop("ctop")
        values.update(read)
    return values, loads, differences


# OTA figures at the corner

NEXT_STAGE_F = 2e-12
# The transfer phase lasts half a clock period less two non-overlap gaps, each at most 100 ns.
SETTLE_TIME = PERIOD / 2 - 2 * 100e-9
OTA_FIGURES = ("gain_db", "gbw_hz", "cgg_f", "offset_v")

OTA_DECK_HEAD = """\
Model parameters: every OTA of the ladder open loop, each with the load of its own transfer phase
* As in benches/ota.sp the CMFB is frozen with its refresh capacitors on the outputs, the
* cmfb node gets its DC level through 1 Gohm, the loop is closed at DC only through 1 Gohm to
* the opposite input, and the inputs take the signal through 1 F.
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd iref 10u
vcmsrc vcmin 0 0.9
rcmsrc vcmin vcm 100

* frozen phases through 1 kohm
vhigh hi 0 {{vdd}}
rp1 p1 0 1k
rp1b p1_b hi 1k
rp2 p2 hi 1k
rp2b p2_b 0 1k

{bias}
ribt ibt 0 1k
"""

OTA_DECK_BLOCK = """
* OTA {k}: {feedback:.6g} F of feedback into {summing:.6g} F on its virtual ground, {load:.6g} F on each output
xota{k} vdd 0 inp{k} inn{k} outp{k} outn{k} cmfb{k} vbcm{k} ib{k} tp{k} tn{k} ota
xcm{k} vdd 0 outp{k} outn{k} vcm vbcm{k} cmfb{k} p1 p1_b p2 p2_b cmfb
ecm{k} cmdc{k} 0 vol='(v(outp{k})+v(outn{k}))/2 - v(vcm) + v(vbcm{k})'
rcm{k} cmdc{k} cmfb{k} 1g
rfp{k} outn{k} inp{k} 1g
rfn{k} outp{k} inn{k} 1g
vsp{k} sp{k} 0 dc 0 ac 0.5
vsn{k} sn{k} 0 dc 0 ac -0.5
rsp{k} sp{k} sp{k}r 1k
rsn{k} sn{k} sn{k}r 1k
cinp{k} sp{k}r inp{k} 1
cinn{k} sn{k}r inn{k} 1
clp{k} outp{k} 0 {load:.6g}
cln{k} outn{k} 0 {load:.6g}
cfp{k} outp{k} vgp{k} {feedback:.6g}
cfn{k} outn{k} vgn{k} {feedback:.6g}
cvgp{k} vgp{k} 0 {summing:.6g}
cvgn{k} vgn{k} 0 {summing:.6g}
rvgp{k} vgp{k} vcm 1g
rvgn{k} vgn{k} vcm 1g
"""

OTA_DECK_CONTROL = """
.control
op
{op}
ac dec 20 0.1 1e9
{ac}
.endc
.end
"""


def transfer_loads(values, wire_loads):
    """(feedback, virtual ground, output) capacitance of each OTA in its transfer phase, in farads.

    Integrator 1's delay-free termination joins its integrating capacitor in the feedback. V1 drives
    Cz3 and V3 drives Cz1 and the next stage in phase 1; nothing samples V2 in phase 2.
    """
    v = values
    return {
        1: (v["ci1"] + v["ct1"], v["cz1"] + v["csum1"] + v["ctop1"] + v["cin"] + v["c21"],
            wire_loads[1] + v["cz3"]),
        2: (v["ci2"], v["csum2"] + v["ctop2"] + v["c12"] + v["c32"], wire_loads[2]),
        3: (v["ci3"], v["cz3"] + v["csum3"] + v["ctop3"] + v["c23"] + v["ct3"],
            wire_loads[3] + v["cz1"] + NEXT_STAGE_F),
    }


BIAS = "xbias vdd 0 iref ib1 ib2 ib3 ibt bias"


def ota_deck(header, netlist, loads, bias=BIAS):
    blocks, op, ac = [], [], []
    for k in sorted(loads):
        feedback, summing, load = loads[k]
        blocks.append(OTA_DECK_BLOCK.format(k=k, feedback=feedback, summing=summing, load=load))
        op.append(f"let offset{k} = v(outp{k}) - v(outn{k})\n"
                  f"let cgg{k} = @m.xota{k}.xin_p.msky130_fd_pr__nfet_01v8[cgg]\n"
                  f'echo "ota{k}_offset_v = $&offset{k}"\n'
                  f'echo "ota{k}_cgg_f = $&cgg{k}"')
        ac.append(f"let adb{k} = db(v(outp{k}) - v(outn{k}))\n"
                  f"meas ac gain{k} find adb{k} at=1\n"
                  f"meas ac gbw{k} when adb{k}=0 fall=1\n"
                  f'echo "ota{k}_gain_db = $&gain{k}"\n'
                  f'echo "ota{k}_gbw_hz = $&gbw{k}"')
    return (OTA_DECK_HEAD.format(header=header, netlist=netlist, bias=bias) + "".join(blocks)
            + OTA_DECK_CONTROL.format(op="\n".join(op), ac="\n".join(ac)))


def read_ota_log(text, indices=(1, 2, 3)):
    """{k: {figure: value}} from the OTA deck's log; every figure once, finite and plausible."""
    figures = {}
    for k in indices:
        figures[k] = {}
        for name in OTA_FIGURES:
            found = re.findall(rf"^ota{k}_{name} = (\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise ModelError(f"ota{k}_{name} found {len(found)} times in the OTA log")
            try:
                value = float(found[0])
            except ValueError:
                raise ModelError(f"ota{k}_{name} = {found[0]!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"ota{k}_{name} is not finite")
            figures[k][name] = value
        ota = figures[k]
        if not (20 < ota["gain_db"] < 200 and 1e4 < ota["gbw_hz"] < 1e9 and 0 < ota["cgg_f"] < 1e-11
                and abs(ota["offset_v"]) < 0.1):
            raise ModelError(f"OTA {k} figures {ota} are out of range; the deck did not work")
    return figures


def run_ngspice(deck_path, log_path, environment=None):
    """ngspice in batch on one deck; fails on a non-zero exit or an error in the log."""
    deck_path = pathlib.Path(deck_path)
    with open(log_path, "w") as output:
        try:
            run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=output,
                                 stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise ModelError("ngspice is not installed") from None
    text = pathlib.Path(log_path).read_text()
    if run.returncode != 0 or re.search(r"aborted|^\s*error|singular|timestep too small", text, re.M | re.I):
        raise ModelError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return text


def corner_parameters(folder, header, netlist, trim_step):
    """Every model parameter at the corner of the sign-off header and netlist, with what it came from."""
    folder = pathlib.Path(folder)
    netlist_text = pathlib.Path(netlist).read_text()
    values, wire_loads, differences = ladder_capacitors(header, netlist_text)
    loads = transfer_loads(values, wire_loads)
    deck = folder / "model_ota.sp"
    deck.write_text(ota_deck(header, netlist, loads))
    otas = read_ota_log(run_ngspice(deck, folder / "model_ota.log"))
    for k in (1, 2, 3):
        values[f"gain{k}"] = 10 ** (otas[k]["gain_db"] / 20)
        values[f"gbw{k}"] = otas[k]["gbw_hz"]
        values[f"offset{k}"] = otas[k]["offset_v"]
        values[f"cgate{k}"] = otas[k]["cgg_f"]
    values.update(settle_time=SETTLE_TIME, trim_step=trim_step)
    return values, otas, differences


def print_figures(figures):
    """Prints each figure as "name = value" for sign-off, after checking that every one is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def feedback_factor(values, k):
    """beta of integrator k in its transfer phase, as the model computes it."""
    v = values
    switched = {1: v["cin"] + v["ct1"] + v["c21"], 2: v["c12"] + v["c32"], 3: v["c23"] + v["ct3"]}[k]
    zero = {1: v["cz1"], 2: 0.0, 3: v["cz3"]}[k]
    feedback = v[f"ci{k}"] + (v["ct1"] if k == 1 else 0.0)
    total = v[f"ci{k}"] + zero + v[f"csum{k}"] + v[f"ctop{k}"] + switched + v[f"cgate{k}"]
    return feedback / total
