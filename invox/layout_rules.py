"""Nitride poly cut (npc) around the poly contacts of a drawn cell.

The kit's rule licon.15 asks npc to enclose every licon on poly by 0.1 um. The KLayout deck that
sign-off runs leaves that rule out, so we measure it here on the built GDS. A poly licon that npc
does not cover whole counts as an enclosure of zero.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}
ENCLOSURE_UM = 0.1
# edge pairs are gathered out to this distance, so that the smallest enclosure can be printed
REACH_UM = 0.3


class RuleError(Exception):
    pass


def read(path):
    """The single top cell's layout, or an error for a file that KLayout can't read as GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, where one is expected")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def npc_enclosure(path, enclosure_um=ENCLOSURE_UM):
    """Poly licons of the layout and how far npc encloses them.

    Returns count (poly licons), short (those enclosed by less than enclosure_um, uncovered ones
    included), smallest_um (the smallest enclosure seen within REACH_UM, 0 where one is uncovered)
    and where (up to five centres of the short ones, in um).
    """
    layout, top = read(path)
    dbu = layout.dbu
    poly, licon, npc = (region(layout, top, name) for name in ("poly", "licon", "npc"))
    contacts = licon & poly
    count = contacts.count()
    if count == 0:
        raise RuleError(f"{path}: no licon on poly, so there is nothing to judge")

    uncovered = contacts.interacting(contacts - npc)
    short_edges = kdb.Edges()
    smallest = REACH_UM
    for pair in npc.enclosing_check(contacts, round(REACH_UM / dbu)).each():
        distance = pair.distance() * dbu
        smallest = min(smallest, distance)
        if distance < enclosure_um:
            short_edges.insert(pair.second)
    if uncovered.count():
        smallest = 0.0
    short = contacts.interacting(short_edges) + uncovered
    short.merge()
    where = [(round(box.center().x * dbu, 3), round(box.center().y * dbu, 3))
             for box in (polygon.bbox() for polygon in short.each())]
    return {"count": count, "short": short.count(), "smallest_um": round(smallest, 4), "where": sorted(where)[:5]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="npc enclosure of the poly licons of a GDS (licon.15)")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        found = npc_enclosure(args.gds)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"licon.15: {found['count']} poly licons in {args.gds}, smallest npc enclosure "
          f"{found['smallest_um']:.3f} um")
    if found["short"]:
        places = ", ".join(f"({x}, {y})" for x, y in found["where"])
        print(f"licon.15: {found['short']} poly licons enclosed by less than {ENCLOSURE_UM} um, at {places}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
