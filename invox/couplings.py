"""Couplings between the nets of an extracted netlist, and the worst of those that the architecture budgets."""

import math
import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$", re.I)


def farads(text):
    """A SPICE value such as 1.5e-15 or 1.5f, in farads."""
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    value = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"not a capacitance: {text!r}")
    return value


def read(path):
    """{frozenset({a, b}): farads} of the wire capacitors (C lines) between two nets of one .subckt.
    Device lines are left alone; a C line that can't be read, or a file with no .subckt or no
    capacitor, is an error."""
    text = Path(path).read_text()
    lines = [line.strip() for line in text.replace("\n+", " ").splitlines()]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path} holds no .subckt")
    found = {}
    for line in lines:
        if not line or line[0] in "*." or line[0].upper() != "C":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: a capacitor needs two nets and a value: {line!r}")
        a, b = words[1].lower(), words[2].lower()
        value = farads(words[3].split("=")[-1])
        if a != b:
            key = frozenset((a, b))
            found[key] = found.get(key, 0.0) + value
    if not found:
        raise ValueError(f"{path} holds no capacitor between two nets")
    return found


def nets(caps):
    return {net for pair in caps for net in pair}


def between(caps, a, b):
    return caps.get(frozenset((a, b)), 0.0)


def _present(caps, names):
    missing = sorted(set(names) - nets(caps))
    if missing:
        raise ValueError(f"the extraction has no net {', '.join(missing)}")


def worst_to(caps, victims, aggressors):
    """(farads, victim, aggressor) of the largest coupling from any victim to any aggressor. Every net
    must be in the extraction, since a renamed net would otherwise read as no coupling at all."""
    _present(caps, list(victims) + list(aggressors))
    found = [(between(caps, victim, other), victim, other) for victim in victims for other in aggressors]
    return max(found, key=lambda item: item[0])


def worst_own_less_opposite(caps, sides):
    """sides is {summing node: (own output, opposite output)}. Returns (farads, summing node) of the
    largest magnitude of own less opposite, which adds to or takes from the integrating capacitor."""
    _present(caps, [net for node, outputs in sides.items() for net in (node, *outputs)])
    found = [(abs(between(caps, node, own) - between(caps, node, opposite)), node) for node, (own, opposite) in sides.items()]
    return max(found, key=lambda item: item[0])


def worst_side_difference(caps, pairs):
    """pairs holds (p net, n net) of the two halves. Each net's coupling to every other net is compared
    with its partner's coupling to that net's own partner (a shared net is its own partner), and so is
    each net's total. Returns (farads, description) of the largest difference."""
    partner = {}
    for p, n in pairs:
        partner[p], partner[n] = n, p
    _present(caps, list(partner))
    every = nets(caps)
    found = []
    for p, n in pairs:
        total_p = sum(between(caps, p, other) for other in every)
        total_n = sum(between(caps, n, other) for other in every)
        found.append((abs(total_p - total_n), f"{p}/{n} total"))
        for other in every - {p, n}:
            mirror = partner.get(other, other)
            found.append((abs(between(caps, p, other) - between(caps, n, mirror)), f"{p}-{other}/{n}-{mirror}"))
    return max(found, key=lambda item: item[0])
