import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "benches" / "ladder_ctrl_cosim.spice"
CELLS = ROOT / "build" / "logic" / "ladder_ctrl.spice"
COMMON = ROOT / "benches" / "ladder_fixture_common.spice"
COMMON5 = ROOT / "benches" / "cheb5" / "fixture_common.spice"

# start-up and power run the logic as transistors, every other deck cosimulates it
TRANSISTOR_DECKS = {"startup.sp", "power.sp"}


def definitions(text, origin, found=None):
    """Every .subckt reached from a deck, in the order ngspice reads them, as (name, file, ports)."""
    found = [] if found is None else found
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            path = pathlib.Path(words[1].strip("'\"").replace("$ROOT", str(ROOT)))
            if not path.exists():
                pytest.fail(f"{origin} includes {path}, which is missing (make logic builds build/logic)")
            if path in (COMMON, COMMON5):
                found.append(("<common fixture>", path, []))
            definitions(path.read_text(), path, found)
        elif keyword == ".subckt":
            found.append((words[1], origin, words[2:]))
    return found


def ladder_ctrl(found):
    return [entry for entry in found if entry[0] == "ladder_ctrl"]


def fixture_decks(folder=ROOT / "benches"):
    decks = {}
    for deck in sorted(folder.glob("*.sp")):
        found = definitions(deck.read_text(), deck)
        if any(name == "<common fixture>" for name, _, _ in found):
            decks[deck.name] = found
    return decks


def trim_deck(filter_name="ladder3"):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    chosen = module.FILTERS[filter_name]
    return module.DECK.replace("{fixture}", chosen.fixture)


def test_every_fixture_deck_reaches_one_ladder_ctrl():
    decks = fixture_decks()
    assert {"passband.sp", "startup.sp", "power.sp", "psrr.sp", "common_mode.sp"} <= set(decks)
    for deck, found in decks.items():
        versions = ladder_ctrl(found)
        assert len(versions) == 1, f"{deck} reaches {len(versions)} definitions of ladder_ctrl"
        expected = CELLS if deck in TRANSISTOR_DECKS else COSIM
        assert versions[0][1] == expected, f"{deck} takes ladder_ctrl from {versions[0][1]}"
        names = [name for name, _, _ in found]
        assert names.index("ladder_ctrl") < names.index("<common fixture>")


def test_trim_command_cosimulates_the_logic():
    text = re.sub(r"\{header\}|\{netlist\}", "", trim_deck())
    text = "\n".join(line for line in text.splitlines() if line.split()[:1] != [".include"] or "$ROOT" in line)
    versions = ladder_ctrl(definitions(text, "benches/trim.py"))
    assert [entry[1] for entry in versions] == [COSIM]


def test_trim_path_ctrl_cosimulates_the_logic():
    deck = ROOT / "benches" / "trim_path_ctrl.sp"
    versions = ladder_ctrl(definitions(deck.read_text(), deck))
    assert [entry[1] for entry in versions] == [COSIM]


def test_both_versions_have_the_same_pins():
    cosim = ladder_ctrl(definitions(COSIM.read_text(), COSIM))
    cells = ladder_ctrl(definitions(CELLS.read_text(), CELLS))
    assert len(cosim) == len(cells) == 1
    assert cosim[0][2] == cells[0][2]
    assert cosim[0][2] == ["vdd", "vss", "clk", "rst_n", "trim_in4", "trim_in3", "trim_in2", "trim_in1", "trim_in0",
                           "int_rst", "trim4", "trim3", "trim2", "trim1", "trim0"]


def test_walker_counts_a_second_definition(tmp_path):
    deck = tmp_path / "two.sp"
    deck.write_text(f"two\n.include {COSIM}\n.include $ROOT/benches/ladder_fixture_cells.spice\n.end\n")
    assert len(ladder_ctrl(definitions(deck.read_text(), deck))) == 2


def test_walker_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("missing\n.include $ROOT/benches/nokit_fixture.spice\n.end\n")
    with pytest.raises(pytest.fail.Exception):
        definitions(deck.read_text(), deck)


def test_every_variant_deck_reaches_one_ladder_ctrl_and_ladder5():
    decks = fixture_decks(ROOT / "benches" / "cheb5")
    assert {"passband.sp", "psrr.sp", "startup.sp", "power.sp", "phase_gen.sp"} <= set(decks)
    for deck, found in decks.items():
        versions = ladder_ctrl(found)
        assert len(versions) == 1, f"{deck} reaches {len(versions)} definitions of ladder_ctrl"
        # every variant deck cosimulates the logic; its power bench adds the logic's own deck
        assert versions[0][1] == COSIM, f"{deck} takes ladder_ctrl from {versions[0][1]}"
        names = [name for name, _, _ in found]
        assert names.count("ladder5") == 1 and "ladder3" not in names
        assert {"c5i1", "c5i24", "c5i3", "c5i5"} <= set(names)


def test_fixture_decks_define_both_tones():
    # filter_input.spice takes ain2 and fin2, which every deck of either filter must set
    decks = [ROOT / "benches" / name for name in fixture_decks()] + sorted((ROOT / "benches" / "cheb5").glob("*.sp"))
    assert {"passband.sp", "swing.sp", "psrr.sp", "startup.sp"} <= {deck.name for deck in decks}
    for deck in decks:
        params = " ".join(line for line in deck.read_text().splitlines() if line.lower().startswith(".param"))
        assert re.search(r"\bain2=", params) and re.search(r"\bfin2=", params), deck.name


def test_variant_logic_power_runs_the_logic_alone_on_transistors():
    deck = ROOT / "benches" / "cheb5" / "logic_power.sp"
    found = definitions(deck.read_text(), deck)
    assert [entry[1] for entry in ladder_ctrl(found)] == [CELLS]
    assert not any(name in ("ladder5", "<common fixture>") for name, _, _ in found)
