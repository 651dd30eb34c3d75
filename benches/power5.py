#!/usr/bin/env python3
"""Supply power of the fifth-order variant: ladder5 with its logic cosimulated, plus the logic alone on transistors."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import model  # noqa: E402

DECKS = (("analog_mw", ROOT / "benches" / "cheb5" / "power.sp"),
         ("logic_mw", ROOT / "benches" / "cheb5" / "logic_power.sp"))


def deck_text(source, header, netlist):
    title, _, body = pathlib.Path(source).read_text().partition("\n")
    if not body.strip():
        raise model.ModelError(f"{source} has no body")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def read_figure(text, name):
    """The one value that a deck echoed as "name = number"."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise model.ModelError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise model.ModelError(f"{name} = {found[0]!r} is not a number") from None
    if not 0 < value < 1e3:
        raise model.ModelError(f"{name} = {value} mW is not a supply power")
    return value


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    figures = {}
    for name, source in DECKS:
        deck = folder / source.name
        deck.write_text(deck_text(source, header, netlist))
        text = model.run_ngspice(deck, folder / f"{source.stem}.log", dict(os.environ, ROOT=str(ROOT)))
        figures[name] = read_figure(text, name)
    figures["power_mw"] = figures["analog_mw"] + figures["logic_mw"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, KeyError, OSError) as error:
        sys.exit(f"power5: {error}")
