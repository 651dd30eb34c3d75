import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_dac_sizing", ROOT / "sizing" / "trim_dac.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def devices():
    """Name, nodes and parameters of every MOSFET in the trim DAC cell."""
    found = []
    for line in (ROOT / "cells" / "trim_dac.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and any(w.startswith("sky130_fd_pr__") for w in words):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((words[0], words[1:5], params))
    return found


def test_every_bit_is_one_unit_instance_of_its_weight():
    for k in range(sizing.BITS):
        sinks = [d for d in devices() if re.fullmatch(rf"xs{k}", d[0])]
        assert len(sinks) == 1
        name, nodes, params = sinks[0]
        assert nodes[0] == f"a{k}" and nodes[1] == "ibt"
        assert (params["w"], params["l"]) == ("1", "16")
        assert "nf" not in params, name
        # m alone would share one draw among the units at a single unit's sigma
        assert params.get("m", "1") == params.get("mult", "1") == str(2 ** k), name


def test_multiplied_devices_carry_mult_too():
    for name, nodes, params in devices():
        assert params.get("m", "1") == params.get("mult", "1"), name


def test_trim_path_fits_its_transistor_budget():
    # the DAC's own inverters are the only drivers of the trim path
    assert len(devices()) <= 60
    assert not (ROOT / "cells" / "trim_buf.spice").exists()


def test_cascodes_keep_the_unit_density():
    cascodes = {d[0]: d[2] for d in devices() if re.fullmatch(r"xc\d", d[0])}
    assert sorted(cascodes) == [f"xc{k}" for k in range(sizing.BITS)]
    for k in range(sizing.BITS):
        assert float(cascodes[f"xc{k}"]["w"]) == sizing.CASCODE_WIDTH * 2 ** k


def test_sizing_count_matches_the_cell():
    rows, count = sizing.structure()
    assert count == len(devices())
    assert [row[1] for row in rows[:sizing.BITS]] == [16, 8, 4, 2, 1]
