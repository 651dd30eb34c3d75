import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import layout_rules  # noqa: E402

POLY, LICON, NPC, DIFF = (66, 20), (66, 44), (95, 20), (65, 20)
CUT = 0.17


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def contact(cell, x, y, left=0.1, right=0.1, below=0.1, above=0.1, npc=True):
    """A poly licon at (x, y) on a poly pad, with npc reaching the given distances past it."""
    box(cell, POLY, x - 0.2, y - 0.2, x + CUT + 0.2, y + CUT + 0.2)
    box(cell, LICON, x, y, x + CUT, y + CUT)
    if npc:
        box(cell, NPC, x - left, y - below, x + CUT + right, y + CUT + above)


def write(tmp_path, draw, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    draw(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def test_enclosure_of_exactly_the_rule_passes(tmp_path):
    found = layout_rules.npc_enclosure(write(tmp_path, lambda cell: contact(cell, 0, 0)))
    assert found["count"] == 1
    assert found["short"] == 0
    assert found["smallest_um"] == pytest.approx(0.1)


def test_known_short_side_is_measured(tmp_path):
    found = layout_rules.npc_enclosure(write(tmp_path, lambda cell: contact(cell, 0, 0, below=0.075)))
    assert found["short"] == 1
    assert found["smallest_um"] == pytest.approx(0.075)
    assert found["where"] == [(0.085, 0.085)]


def test_half_and_twice_the_rule(tmp_path):
    half = layout_rules.npc_enclosure(write(tmp_path, lambda cell: contact(cell, 0, 0, left=0.05), "half.gds"))
    assert (half["short"], half["smallest_um"]) == (1, pytest.approx(0.05))
    twice = layout_rules.npc_enclosure(write(tmp_path, lambda cell: contact(cell, 0, 0, 0.2, 0.2, 0.2, 0.2), "twice.gds"))
    assert (twice["short"], twice["smallest_um"]) == (0, pytest.approx(0.2))


@pytest.mark.parametrize("order", [(0.09, 0.075), (0.075, 0.09)])
def test_smallest_of_two_in_either_order(tmp_path, order):
    def draw(cell):
        contact(cell, 0, 0, above=order[0])
        contact(cell, 5, 0, right=order[1])
    found = layout_rules.npc_enclosure(write(tmp_path, draw))
    assert found["count"] == 2
    assert found["short"] == 2
    assert found["smallest_um"] == pytest.approx(0.075)


def test_poly_licon_without_npc_is_short(tmp_path):
    def draw(cell):
        contact(cell, 0, 0)
        contact(cell, 5, 0, npc=False)
    found = layout_rules.npc_enclosure(write(tmp_path, draw))
    assert found["short"] == 1
    assert found["smallest_um"] == 0.0
    assert found["where"] == [(5.085, 0.085)]


def test_poly_licon_half_covered_is_short(tmp_path):
    def draw(cell):
        contact(cell, 0, 0, npc=False)
        box(cell, NPC, -0.2, -0.2, 0.085, 0.37)
    found = layout_rules.npc_enclosure(write(tmp_path, draw))
    assert (found["short"], found["smallest_um"]) == (1, 0.0)


def test_licon_on_diffusion_is_not_judged(tmp_path):
    def draw(cell):
        contact(cell, 0, 0)
        box(cell, DIFF, 4.8, -0.2, 5.37, 0.37)
        box(cell, LICON, 5, 0, 5 + CUT, CUT)
    found = layout_rules.npc_enclosure(write(tmp_path, draw))
    assert (found["count"], found["short"]) == (1, 0)


def test_contact_in_a_placed_cell_is_judged(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaf = library.new_cell("leaf")
    contact(leaf, 0, 0, left=0.06)
    top = library.new_cell("top")
    top.add(gdstk.Reference(leaf, (10, 10)))
    path = tmp_path / "placed.gds"
    library.write_gds(path)
    found = layout_rules.npc_enclosure(path)
    assert found["short"] == 1
    assert found["where"] == [(10.085, 10.085)]


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.npc_enclosure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.npc_enclosure(garbled)
    empty = write(tmp_path, lambda cell: box(cell, POLY, 0, 0, 1, 1), "empty.gds")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.npc_enclosure(empty)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    contact(library.new_cell("one"), 0, 0)
    contact(library.new_cell("two"), 0, 0)
    path = tmp_path / "two.gds"
    library.write_gds(path)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.npc_enclosure(path)


def test_command_fails_on_a_short_enclosure_and_on_bad_input(tmp_path, capsys):
    good = write(tmp_path, lambda cell: contact(cell, 0, 0), "good.gds")
    assert layout_rules.main([str(good)]) == 0
    assert "smallest npc enclosure 0.100 um" in capsys.readouterr().out
    short = write(tmp_path, lambda cell: contact(cell, 0, 0, below=0.075), "short.gds")
    assert layout_rules.main([str(short)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[1] == "licon.15: 1 poly licons enclosed by less than 0.1 um, at (0.085, 0.085)"
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1


def test_built_integ2_meets_licon_15():
    # make gds builds it ahead of pytest in make test; a missing file fails here
    found = layout_rules.npc_enclosure(ROOT / "build" / "gds" / "integ2.gds")
    assert found["count"] > 200
    assert found["short"] == 0, found["where"]
    assert found["smallest_um"] >= layout_rules.ENCLOSURE_UM
