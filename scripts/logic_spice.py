#!/usr/bin/env python3
"""Writes a synthesised netlist (Yosys JSON) as a SPICE subcircuit of the standard cells' own SPICE."""
import argparse
import json
import pathlib
import re
import sys

# Supply pins of the kit's cells; the wells go with the rails.
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Junction areas as in the project's own cells: SKY130's customary 0.29 um diffusion extension.
EXTENSION = 0.29

# Estimated wiring of a block of about twenty cells: 1 fF for each pin on a net, which is some
# 10 um of local metal a pin.
WIRE_PER_PIN = 1e-15

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


class NetlistError(Exception):
    pass


def read_library(text):
    """Subcircuits of a SPICE library: name -> (ports, device lines)."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"library line {number}: continuation of nothing")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))

    cells = {}
    name = None
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"library line {number}: .subckt inside {name}")
            if len(words) < 2:
                raise NetlistError(f"library line {number}: .subckt without a name")
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"library line {number}: .ends outside a subcircuit")
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line.strip())
    if name is not None:
        raise NetlistError(f"library: {name} has no .ends")
    return cells


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def with_junctions(line):
    """A MOSFET line of the library with ad, as, pd and ps added from its width."""
    words = line.split()
    if len(words) < 6 or "fet" not in words[5] or any(word.startswith(("ad=", "as=")) for word in words):
        return line
    widths = [value(word[2:]) for word in words if word.startswith("w=")]
    if len(widths) != 1:
        raise NetlistError(f"no single width in {line!r}")
    width = widths[0]
    area = width * EXTENSION
    perimeter = 2 * (width + EXTENSION)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def net_names(module):
    """One SPICE name for every bit: port bits first, then scalar wires, then bits of vector wires."""
    names = {}
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names.setdefault(bit, port if len(bits) == 1 else f"{port}{index}")
    candidates = sorted(module["netnames"].items(), key=lambda item: (len(item[1]["bits"]) > 1, item[0]))
    for name, data in candidates:
        if data.get("hide_name"):
            continue
        bits = data["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(bits) == 1 else f"{name}{index}")
    for name in names.values():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise NetlistError(f"net name {name!r} is not a plain SPICE name")
    return names


def port_list(module, names):
    """The subcircuit's pins: vdd and vss, then the module's ports as declared, each vector from its top bit."""
    pins = ["vdd", "vss"]
    for port, data in module["ports"].items():
        if data["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {data['direction']}")
        for bit in reversed(data["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to a constant")
            pins.append(names[bit])
    return pins


def write(design, library, top):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    names = net_names(module)
    pins = port_list(module, names)

    instances, used, load = [], [], {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: natural(item[0])):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"{instance}: cell {kind} is not in the library")
        ports, _ = library[kind]
        connections = cell["connections"]
        extra = set(connections) - set(ports)
        if extra:
            raise NetlistError(f"{instance}: {kind} has no pin {sorted(extra)[0]}")
        nodes = []
        for port in ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
                continue
            bits = connections.get(port)
            if bits is None:
                if cell["port_directions"].get(port, "output") != "output":
                    raise NetlistError(f"{instance}: input {port} of {kind} is not connected")
                nodes.append(f"{instance}_{port.lower()}_open")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{instance}: pin {port} is tied to a constant or is not one bit")
            if bits[0] not in names:
                raise NetlistError(f"{instance}: net {bits[0]} on pin {port} has no name")
            node = names[bits[0]]
            nodes.append(node)
            load[node] = load.get(node, 0) + 1
        if kind not in used:
            used.append(kind)
        instances.append(f"x{instance} {' '.join(nodes)} {kind}")
    if not instances:
        raise NetlistError(f"{top} holds no cells")

    lines = [f"* {top} on the kit's standard cells, written by scripts/logic_spice.py from the synthesised",
             "* netlist; generated, not edited. The cells are the kit's own SPICE with junction areas added.", ""]
    for kind in sorted(used):
        ports, body = library[kind]
        lines.append(f".subckt {kind} {' '.join(ports)}")
        lines += [with_junctions(line) for line in body]
        lines.append(".ends")
    lines += ["", f".subckt {top} {' '.join(pins)}"] + instances
    lines.append("* estimated wiring")
    for node in sorted(load, key=natural):
        lines.append(f"cw_{node} {node} vss {load[node] * WIRE_PER_PIN:.3g}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the synthesised design")
    parser.add_argument("library", help="SPICE of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--top", default="ladder_ctrl")
    arguments = parser.parse_args(argv)
    try:
        design = json.loads(pathlib.Path(arguments.netlist).read_text())
        library = read_library(pathlib.Path(arguments.library).read_text())
        text = write(design, library, arguments.top)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        sys.exit(f"logic_spice: {error}")
    pathlib.Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
