#!/usr/bin/env python3
"""In-band output noise, an estimate from .noise on each integrator with kT/C folding."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import charge, charge5, measure, noise  # noqa: E402

INTEGRATORS = (1, 2, 3)
BAND_HZ = (300.0, 3400.0)
# the band of Table III in "Design Techniques for MOS Switched Capacitor Ladder Filters"
BAND_3K_HZ = (300.0, 3000.0)
REFERENCE_HZ = 1e3
SWEEP = "dec 20 10 1g"
VCM = 0.9
UNIT_SIDE_UM = 22.2107
NEXT_STAGE_F = 2e-12
EXTRA_PORTS = ("ota_in", "sn", "sp", "cmfb", "vbcm")
BIAS_OUTPUTS = ("ib1", "ib2", "ib3", "ibt")
# the fifth-order variant's cells, integrators 2 and 4 sharing one
CHEB5_CELLS = {1: "c5i1", 2: "c5i24", 3: "c5i3", 4: "c5i24", 5: "c5i5"}
CHEB5_BIAS_OUTPUTS = ("ib1", "ib2", "ib3", "ib4", "ib5", "ibt")
# a fixture whose output sits further than this from vcm is railed, and its .noise means nothing
OP_TOLERANCE_V = 0.1

DECK = """\
Noise fixture: integrator {k} frozen in its transfer phase, for an estimate of the filter noise
* ngspice has no periodic noise analysis and its devices are silent in transient. This .noise
* run only gives the OTA's closed-loop noise; benches/noise.py folds it with kT/C through the
* charge equations.
* Every fixture resistor is noiseless (noisy=0, which ngspice 45 honours). The 1 Gohm paths give
* the summing nodes and the frozen CMFB node their DC level and set no pole above 1 Hz.
* KLU breaks .noise, so the sparse solver is forced.
.option sparse
.include {header}
.include {netlist}
{cell}
* supplies and levels
vdd vdd 0 {{vdd}}
vcmsrc vcmin 0 {vcm}
rcmsrc vcmin vcm 100 noisy=0
vhold hold 0 {vcm}
vhigh hisrc 0 {{vdd}}
rhigh hisrc hi 1k noisy=0
rlow lo 0 1k noisy=0

* bias tree
iref vdd iref 10u
xbias vdd 0 iref {bias_nodes} {bias}
{dumps}
* unit capacitor at this corner
vcu cutop 0 dc 0 ac 1
xcu cutop 0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* integrator under test, noise input in series with the OTA's non-inverting input
xi{k} {nodes} noise_{name}
vnoise ota_in{k} sn{k} dc 0 ac 1
rdcp sp{k} o{k}p 1g noisy=0
rdcn sn{k} o{k}n 1g noisy=0
ecm cmdc 0 vol='(v(o{k}p)+v(o{k}n))/2 - v(vcm) + v(vbcm{k})'
rcm cmdc cmfb{k} 1g noisy=0
{loads}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
op
let vocm = (v(o{k}p) + v(o{k}n))/2
let vodiff = v(o{k}p) - v(o{k}n)
echo "fixture_op $&vocm $&vodiff $&v(sp{k}) $&v(sn{k}) $&v(cmfb{k})"
ac lin 1 1k 1k
let cu = mag(i(vcu))/(2*pi*1k)
echo "unit_capacitor $&cu"
noise v(o{k}p,o{k}n) vnoise {sweep} 1
setplot noise1
wrdata {wave} all
.endc
.end
"""


class BenchError(Exception):
    pass


class Filter:
    """What the bench needs of one filter: its cells, bias tree, output loads and charge equations."""

    def __init__(self, name, cells, bias, bias_outputs, loads, ladder):
        self.name = name
        self.cells = cells
        self.integrators = tuple(sorted(cells))
        self.bias = bias
        self.bias_outputs = bias_outputs
        self.loads = loads
        self.ladder = ladder


# fixture

def transfer_levels(integrator):
    """Phase and reset pins of one integrator in its transfer phase, as the fixture's hi and lo.

    The odd integrators transfer in phase 1 and the even ones in phase 2, in both filters.
    """
    on, off = ("p1", "p2") if integrator % 2 else ("p2", "p1")
    levels = {"rst": "lo", "rst_b": "hi"}
    for phase, level, inverse in ((on, "hi", "lo"), (off, "lo", "hi")):
        levels.update({phase: level, f"{phase}e": level, f"{phase}_b": inverse, f"{phase}e_b": inverse})
    return levels


def port_nodes(integrator, integrators=INTEGRATORS):
    """Fixture node for every port that an integrator cell may have.

    The other integrators' outputs and the filter input sit on hold, a DC source at vcm. They are
    AC grounds for this OTA's noise; the charge equations carry the coupling between integrators.
    The variant's shared cell for integrators 2 and 4 names its own output vo and its inputs va
    (the integrator ahead) and vb (the one behind).
    """
    nodes = {"vdd": "vdd", "vss": "0", "vcm": "vcm", "ib": f"ib{integrator}",
             "inp": "hold", "inn": "hold", "tp": f"t{integrator}p", "tn": f"t{integrator}n"}
    nodes.update(transfer_levels(integrator))
    for side in "pn":
        nodes[f"vo{side}"] = f"o{integrator}{side}"
        nodes[f"va{side}"] = nodes[f"vb{side}"] = "hold"
        for k in integrators:
            nodes[f"v{k}{side}"] = f"o{integrator}{side}" if k == integrator else "hold"
    for port in EXTRA_PORTS:
        nodes[port] = f"{port}{integrator}"
    return nodes


# A MOSFET of the kit as a line of a subcircuit: name, drain, gate, source, bulk and model
FET = re.compile(r"^(x\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(sky130_fd_pr__[np]fet_01v8\S*)(.*)$",
                 re.M | re.I)
RESISTOR = re.compile(r"^(x\S+)[ \t].*?[ \t]sky130_fd_pr__res_\S+", re.M | re.I)
INPUT_MODEL = "sky130_fd_pr__nfet_01v8"
# nets of the CMFB inside a flat extraction, whose switches count with the OTA
CMFB_PREFIX = "xcm_"


def cell_text(integrator, netlist_text, cells_dir=ROOT / "cells", schematic=False):
    """integ{k} as simulated: the drawn core from the sign-off netlist, the others from cells/.

    integ2 is drawn, so the extracted run must find it in the netlist and never reads its cell file.
    The schematic run reads every integrator from cells/ and refuses a netlist that holds one.
    """
    name = f"integ{integrator}"
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist_text, re.M | re.I | re.S)
    if schematic:
        if found:
            raise BenchError(f"{name} is in the sign-off netlist, but this run is on the schematic")
        return (cells_dir / f"{name}.spice").read_text()
    if integrator == 2:
        if len(found) != 1:
            raise BenchError(f"{name} must come from the sign-off netlist once, found {len(found)}")
        return found[0] + "\n"
    if found:
        raise BenchError(f"{name} is in the sign-off netlist, which only the drawn core may be")
    return (cells_dir / f"{name}.spice").read_text()


def variant_cell_text(name, netlist_text, cells_dir=ROOT / "cells"):
    """A cell of the fifth-order variant, which has no drawn integrator: always read from cells/."""
    if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I):
        raise BenchError(f"{name} is in the sign-off netlist, but the variant's integrators are schematics")
    path = cells_dir / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no such cell")
    return path.read_text()


def check_bias(name, netlist_text):
    """The bias tree must come from the sign-off netlist exactly once."""
    found = re.findall(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{name} must be in the sign-off netlist once, found {len(found)}")


def device_groups(text):
    """For a flat cell, each noisy device's group: True for the OTA and CMFB, False for the integrator's switches.

    The switches are the short low-threshold devices. Those whose channel touches a net of the CMFB
    are its own switches and count with the OTA, as they do in the hierarchical cells.
    """
    groups = {}
    for name, drain, _, source, _, model, parameters in FET.findall(text):
        length = re.search(r"\bl\s*=\s*\{?([0-9.]+)", parameters, re.I)
        if not length:
            raise BenchError(f"{name}: no length")
        short_lvt = model.lower().endswith("_lvt") and float(length.group(1)) < 0.5
        in_cmfb = any(net.lower().startswith(CMFB_PREFIX) for net in (drain, source))
        groups[name.lower()] = not short_lvt or in_cmfb
    # the kit's resistors in the core are the OTA's nulling resistors
    for name in RESISTOR.findall(text):
        groups[name.lower()] = True
    return groups


def fixture_cell(text, integrator, name=None):
    """The integrator cell, renamed, with its OTA's non-inverting input, summing nodes and CMFB node
    brought out as ports. Returns the text, the port list, and for a flat cell the device groups.

    A schematic cell has an OTA instance, whose first input is rewired. A flat extraction has none,
    so the input devices are found by their gate on the summing node sn.
    """
    name = name or f"integ{integrator}"
    header = re.compile(rf"^\.subckt\s+{name}\s+(.+)$", re.M | re.I)
    found = header.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one .subckt line, found {len(found)}")
    ports = found[0].split()
    if any("=" in port for port in ports) or re.search(r"^\+", text, re.M):
        raise BenchError(f"{name}: parameters or continuation lines are not handled")
    taken = [port for port in EXTRA_PORTS if port in ports]
    if taken:
        raise BenchError(f"{name}: ports {taken} already exist")

    groups = None
    if re.search(r"^xota\s", text, re.M | re.I):
        # xota vdd vss inp inn ..., with inp on sn
        ota = re.compile(r"^(xota\s+vdd\s+vss\s+)sn(\s+sp\s)", re.M | re.I)
        text, count = ota.subn(r"\1ota_in\2", text)
        if count != 1:
            raise BenchError(f"{name}: OTA line 'xota vdd vss sn sp ...' not found exactly once")
    else:
        inputs = [match for match in FET.finditer(text) if match.group(3).lower() == "sn"]
        if not inputs or any(match.group(6).lower() != INPUT_MODEL for match in inputs):
            raise BenchError(f"{name}: no {INPUT_MODEL} with its gate on sn, or another device there")
        for match in reversed(inputs):
            start, end = match.span(3)
            text = text[:start] + "ota_in" + text[end:]
        groups = device_groups(text)

    ports = ports + list(EXTRA_PORTS)
    text = header.sub(f".subckt noise_{name} " + " ".join(ports), text)
    # an extraction closes its subcircuit with a bare .ends
    text, count = re.subn(rf"^\.ends(\s+{name})?[ \t]*$", f".ends noise_{name}", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"{name}: '.ends' not found exactly once")
    return text.rstrip("\n") + "\n", ports, groups


def output_loads(caps=charge.Capacitors()):
    """Load (F) on each output in its transfer phase from outside its own cell.

    V1 drives Cz3 into integrator 3's summing node and V3 drives Cz1 and the next stage. No other
    branch samples V2 in its transfer phase.
    """
    return {1: caps.cz3 * caps.cu, 2: 0.0, 3: caps.cz1 * caps.cu + NEXT_STAGE_F}


def cheb5_output_loads():
    """Load (F) on each of the variant's outputs in its transfer phase from outside its own cell.

    Without zero-forming capacitors every coupling branch samples its input while that input holds,
    in the other phase, so only V5 carries a load then, the next stage.
    """
    return {1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: NEXT_STAGE_F}


LADDER3 = Filter("ladder3", {k: f"integ{k}" for k in INTEGRATORS}, "bias", BIAS_OUTPUTS, output_loads,
                 lambda cu: charge.Ladder(charge.Capacitors(cu=cu)))
CHEB5 = Filter("cheb5", CHEB5_CELLS, "bias5", CHEB5_BIAS_OUTPUTS, cheb5_output_loads,
               lambda cu: charge5.Ladder5(charge5.Capacitors5(cu=cu)))


def deck(integrator, header, netlist, wave, text, design=LADDER3):
    """The .noise deck of one integrator, from its cell text; returns the deck and the device groups."""
    name = design.cells[integrator]
    cell, ports, groups = fixture_cell(text, integrator, name)
    nodes = port_nodes(integrator, design.integrators)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"{name}: no fixture node for ports {unknown}")
    dumps = "".join(f"r{output} {output} 0 1k noisy=0\n" for output in design.bias_outputs
                    if output != f"ib{integrator}")
    load = design.loads()[integrator]
    loads = f"cloadp o{integrator}p 0 {load:.6g}\ncloadn o{integrator}n 0 {load:.6g}\n" if load > 0 else ""
    return DECK.format(k=integrator, name=name, header=header, netlist=netlist, cell=cell, vcm=VCM,
                       bias=design.bias, bias_nodes=" ".join(design.bias_outputs), dumps=dumps,
                       unit=UNIT_SIDE_UM, nodes=" ".join(nodes[port] for port in ports), loads=loads,
                       sweep=SWEEP, wave=wave), groups


# noise output

def read_spectra(path):
    """Every column of a wrdata file of a .noise run with per-device output, keyed by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no noise output")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    names = list(dict.fromkeys(lines[0].split()))
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise BenchError(f"{path}: no column {needed}")
    columns = measure.read_columns(path, names, min_rows=3)
    freq = columns["frequency"]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path}: frequencies must be positive and rising")
    for name, values in columns.items():
        if np.any(values < 0):
            raise BenchError(f"{path}: negative {name}")
    return columns


def device_totals(columns):
    """Output noise of each device as {device: (total, flicker)}, in V/sqrt(Hz).

    ngspice writes a total as onoise_DEVICE or onoise.DEVICE and adds each part to it as "_PART"
    (resistors) or ".PART" (MOSFETs), flicker being 1overf. A total is a name that another name
    extends by one part.
    """
    names = {name for name in columns if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    totals = set()
    for name in names:
        for separator in "._":
            parent = name.rsplit(separator, 1)[0]
            if parent != name and parent in names:
                totals.add(parent)
    if not totals:
        raise BenchError("no per-device noise in the .noise output")
    result = {}
    for name in sorted(totals):
        flicker = [name + separator + "1overf" for separator in "._" if name + separator + "1overf" in names]
        density = columns[name]
        result[name[len("onoise_"):]] = (density, columns[flicker[0]] if flicker else np.zeros_like(density))
    return result


def ota_group(device, integrator, groups=None):
    """True for the OTA, its CMFB and the bias tree, False for the integrator's switches, None else.

    groups holds the flat cell's devices; there a device that it does not name is an error.
    """
    path = device.split(".")
    if len(path) < 3:
        return None
    if path[1] == "xbias":
        return True
    if path[1] != f"xi{integrator}":
        return None
    if groups is None:
        return path[2] in ("xota", "xcm")
    if path[2] not in groups:
        raise BenchError(f"noise of {device}, which is no MOSFET of the flat cell")
    return groups[path[2]]


def ota_spectra(columns, integrator, tolerance=1e-3, groups=None):
    """Output power spectra (V^2/Hz): the OTA group's thermal and flicker parts, and the switches'.

    The switches' own noise is left out of the OTA figures because the kT/C folding already holds it.
    """
    total = columns["onoise_spectrum"] ** 2
    summed = np.zeros_like(total)
    ota_power = np.zeros_like(total)
    flicker = np.zeros_like(total)
    switches = np.zeros_like(total)
    for device, (density, flicker_density) in device_totals(columns).items():
        summed += density ** 2
        group = ota_group(device, integrator, groups)
        if group:
            ota_power += density ** 2
            flicker += flicker_density ** 2
        elif group is False:
            switches += density ** 2
    if not np.allclose(summed, total, rtol=tolerance, atol=0):
        raise BenchError(f"integrator {integrator}: device noise does not add up to onoise_spectrum")
    if not np.all(ota_power > 0):
        raise BenchError(f"integrator {integrator}: no OTA noise in the .noise output")
    return np.clip(ota_power - flicker, 0.0, None), flicker, switches


def ota_figures(freq, gain, thermal, flicker, reference_hz=REFERENCE_HZ, band=BAND_HZ):
    """White density (V/sqrt(Hz)), noise bandwidth (Hz) and flicker corner (Hz) of one OTA.

    gain is the magnitude from the OTA's input source to the output; thermal and flicker are its
    output power spectra. The bandwidth is the integral of the thermal output over the whole sweep
    divided by the square of white density times in-band gain. The corner is that of the 1/f line
    with the simulated flicker power over the band, since the folding applies it only in band.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (freq.shape == gain.shape == thermal.shape == flicker.shape and freq.size >= 3):
        raise BenchError("spectra of different lengths")
    if not (freq[0] <= band[0] and band[1] <= freq[-1] and freq[0] <= reference_hz <= freq[-1]):
        raise BenchError("sweep does not cover the band and the reference")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise BenchError("gain to the output must be finite and positive")

    white = math.sqrt(np.interp(reference_hz, freq, thermal)) / np.interp(reference_hz, freq, gain)
    if not white > 0:
        raise BenchError("no white noise at the reference frequency")
    bandwidth = noise.noise_bandwidth(freq, np.sqrt(thermal), reference_hz)

    inside = np.linspace(band[0], band[1], 2001)
    flicker_in = np.interp(inside, freq, flicker / gain ** 2)
    corner = np.trapezoid(flicker_in, inside) / (white ** 2 * math.log(band[1] / band[0]))

    figures = (float(white), float(bandwidth), float(corner))
    if not all(math.isfinite(value) for value in figures):
        raise BenchError(f"figures {figures} are not finite")
    return figures


def band_totals(temp, otas, ladder):
    """The estimate (uVrms) over the row's band and over the narrower band that ends at 3 kHz."""
    totals = [noise.total_uvrms(temp, otas, ladder, f_lo=low, f_hi=high) for low, high in (BAND_HZ, BAND_3K_HZ)]
    if not all(math.isfinite(total) and total > 0 for total in totals):
        raise BenchError(f"totals {totals} are not finite positive figures")
    return tuple(totals)


# run

def read_temperature(header):
    """SIGNOFF_TEMP, which must be the .temp that the header gives ngspice."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not math.isfinite(temp):
        raise BenchError("temperature is not finite")
    found = re.findall(r"^\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.M | re.I)
    if len(found) != 1 or not math.isclose(float(found[0]), temp, abs_tol=1e-9):
        raise BenchError(f"header .temp {found} differs from SIGNOFF_TEMP {temp}")
    return temp


def read_log(text):
    """Unit capacitor (F) from an ngspice log, once the fixture's operating point is checked."""
    levels = re.findall(r"^fixture_op\s+(\S+)\s+(\S+)", text, re.M)
    if len(levels) != 1:
        raise BenchError("operating point missing from the log")
    vocm, vodiff = (float(value) for value in levels[0])
    if not (abs(vocm - VCM) < OP_TOLERANCE_V and abs(vodiff) < OP_TOLERANCE_V):
        raise BenchError(f"fixture output at {vocm:.3f} V CM and {vodiff:.3f} V differential")
    found = re.findall(r"^unit_capacitor\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError("unit capacitor missing from the log")
    cu = float(found[0])
    if not (math.isfinite(cu) and 0.5e-12 < cu < 2e-12):
        raise BenchError(f"unit capacitor {cu} F is not near 1 pF")
    return cu


def simulate(integrator, folder, header, netlist, text, design=LADDER3):
    """One fixture's .noise run: the unit capacitor, the noise columns and the device groups."""
    wave = folder / f"noise_integ{integrator}.txt"
    path = folder / f"noise_integ{integrator}.sp"
    source, groups = deck(integrator, header, netlist, wave, text, design)
    path.write_text(source)
    wave.unlink(missing_ok=True)
    log = folder / f"noise_integ{integrator}.log"
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or re.search(r"aborted|^\s*error|singular|timestep too small", text, re.M | re.I):
        raise BenchError(f"ngspice failed on integrator {integrator}, see {log}")
    return read_log(text), read_spectra(wave), groups


def fold(temp, units, otas, design=LADDER3):
    """The filter's ladder at the simulated unit capacitor, and the estimate over both bands.

    units and otas hold one entry per integrator, first to last. Returns the ladder and the totals.
    """
    count = len(design.integrators)
    if len(units) != count or len(otas) != count:
        raise BenchError(f"{design.name} needs {count} integrators, got {len(units)} units and {len(otas)} OTAs")
    if max(units) > min(units) * (1 + 1e-6):
        raise BenchError(f"unit capacitor differs between runs: {units}")
    ladder = design.ladder(units[0])
    if ladder.order != count:
        raise BenchError(f"{design.name}: charge equations of order {ladder.order} for {count} integrators")
    return ladder, band_totals(temp, otas, ladder)


def main(argv):
    if argv not in ([], ["schematic"], ["cheb5"]):
        raise BenchError(f"arguments {argv}: give none, 'schematic' or 'cheb5'")
    design = CHEB5 if argv == ["cheb5"] else LADDER3
    schematic = argv == ["schematic"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = read_temperature(header)
    netlist_text = pathlib.Path(netlist).read_text()
    check_bias(design.bias, netlist_text)

    # .noise on each fixture
    units, otas, switch_shares = [], [], []
    for k in design.integrators:
        if design is CHEB5:
            text = variant_cell_text(design.cells[k], netlist_text)
        else:
            text = cell_text(k, netlist_text, schematic=schematic)
        cu, columns, groups = simulate(k, folder, header, netlist, text, design)
        units.append(cu)
        thermal, flicker, switches = ota_spectra(columns, k, groups=groups)
        freq = columns["frequency"]
        gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
        otas.append(ota_figures(freq, gain, thermal, flicker))
        switch_shares.append(np.trapezoid(switches, freq) / np.trapezoid(columns["onoise_spectrum"] ** 2, freq))

    # folding
    ladder, (total, total_3k) = fold(temp, units, otas, design)
    band = {"f_lo": BAND_HZ[0], "f_hi": BAND_HZ[1]}
    ktc = noise.ktc_by_integrator(temp, ladder, **band)
    parts = [noise.ota_uvrms(k, *otas[k - 1], ladder=ladder, **band) for k in design.integrators]
    whites = [noise.ota_uvrms(k, *otas[k - 1][:2], 0.0, ladder=ladder, **band) for k in design.integrators]

    print(f"noise_uvrms = {total:.2f}")
    print(f"noise_3k_uvrms = {total_3k:.2f}")
    if design is CHEB5:
        source = "schematic of the fifth-order variant"
    else:
        source = "schematic" if schematic else "extracted integ2, schematic integ1 and integ3"
    print(f"noise: estimate from .noise with kT/C folding on the {source}, since ngspice has no periodic "
          f"noise analysis; "
          f"{temp:g} C, Cu {units[0] * 1e12:.4f} pF, 0.3 to 3.4 kHz, differential")
    numbers = ", ".join(str(k) for k in design.integrators)
    print(f"noise: kT/C {noise.ktc_uvrms(temp, ladder, **band):.2f} uVrms (integrators {numbers}: "
          + ", ".join(f"{ktc[k]:.2f}" for k in design.integrators) + ")")
    for k, (white, bandwidth, corner), part, white_part, share in zip(
            design.integrators, otas, parts, whites, switch_shares):
        flicker_part = math.sqrt(max(part ** 2 - white_part ** 2, 0.0))
        print(f"noise: OTA {k} {part:.2f} uVrms (folded white {white_part:.2f}, flicker {flicker_part:.2f}); "
              f"white {white * 1e9:.2f} nV/rtHz, bandwidth {bandwidth / 1e6:.3f} MHz, "
              f"flicker corner {corner / 1e3:.2f} kHz; its switches, left to kT/C, "
              f"give {100 * share:.1f}% of the .noise output")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, KeyError, ValueError, TypeError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"noise: {error}")
