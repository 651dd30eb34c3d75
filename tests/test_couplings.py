import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import couplings  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "couplings_known.spice"
OUTPUTS = {"sp": ("v2p", "v2n"), "sn": ("v2n", "v2p")}
PAIRS = [("sp", "sn"), ("v2p", "v2n"), ("v1n", "v1p"), ("v3p", "v3n")]
FF = 1e-15


def swapped(tmp_path, text):
    """The same netlist with the p and n halves exchanged."""
    table = {"sp": "sn", "sn": "sp", "v2p": "v2n", "v2n": "v2p", "v1p": "v1n", "v1n": "v1p", "v3p": "v3n", "v3n": "v3p"}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "CX":
            words = [words[0]] + [table.get(word, word) for word in words[1:]]
        lines.append(" ".join(words))
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pieces_between_a_pair_add_up():
    caps = couplings.read(KNOWN)
    assert couplings.between(caps, "sp", "v2p") == pytest.approx(5.5 * FF)
    assert couplings.between(caps, "v2p", "sp") == pytest.approx(5.5 * FF)
    assert couplings.between(caps, "sn", "v2n") == pytest.approx(4.0 * FF)
    assert couplings.between(caps, "sp", "v1p") == 0.0


def test_value_notations():
    assert couplings.farads("1.5f") == pytest.approx(1.5e-15)
    assert couplings.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert couplings.farads("2p") == pytest.approx(2e-12)
    for bad in ("", "abc", "-1f", "nan", "1.5x"):
        with pytest.raises(ValueError):
            couplings.farads(bad)


def test_inputs_and_phases_known_answer():
    caps = couplings.read(KNOWN)
    worst, victim, aggressor = couplings.worst_to(caps, ["sp", "sn"], ["v1p", "v1n", "v3p", "v3n"])
    assert worst == pytest.approx(0.3 * FF)
    assert (victim, aggressor) == ("sn", "v1p")
    worst, victim, aggressor = couplings.worst_to(caps, ["sp", "sn"], ["p2e"])
    assert worst == pytest.approx(0.7 * FF)
    assert (victim, aggressor) == ("sp", "p2e")


def test_own_less_opposite_known_answer():
    # sp: 5.5 own less 1.0 opposite; sn: 4.0 own less 1.5 opposite
    worst, node = couplings.worst_own_less_opposite(couplings.read(KNOWN), OUTPUTS)
    assert worst == pytest.approx(4.5 * FF)
    assert node == "sp"


def test_own_less_opposite_swapped_halves(tmp_path):
    caps = couplings.read(swapped(tmp_path, KNOWN.read_text()))
    worst, node = couplings.worst_own_less_opposite(caps, OUTPUTS)
    assert worst == pytest.approx(4.5 * FF)
    assert node == "sn"


def test_own_less_opposite_crossed_outputs():
    # with own and opposite exchanged the magnitude stays, the sign of the error does not matter
    caps = couplings.read(KNOWN)
    crossed = {"sp": ("v2n", "v2p"), "sn": ("v2p", "v2n")}
    assert couplings.worst_own_less_opposite(caps, crossed)[0] == pytest.approx(4.5 * FF)


def test_side_difference_known_answer():
    # sp totals 12.2 fF and sn 8.8 fF; the largest single difference is 2.0 fF (vdd)
    worst, where = couplings.worst_side_difference(couplings.read(KNOWN), PAIRS)
    assert worst == pytest.approx(3.4 * FF)
    assert where == "sp/sn total"
    worst, where = couplings.worst_side_difference(couplings.read(KNOWN), [("v2p", "v2n")])
    assert worst == pytest.approx(2.0 * FF)


def test_side_difference_either_order(tmp_path):
    caps = couplings.read(swapped(tmp_path, KNOWN.read_text()))
    worst, where = couplings.worst_side_difference(caps, PAIRS)
    assert worst == pytest.approx(3.4 * FF)
    assert where == "sp/sn total"


def test_side_difference_per_net(tmp_path):
    path = tmp_path / "vdd.spice"
    path.write_text(".subckt x sp sn vdd\nCw0 sp vdd 3f\nCw1 sn vdd 1f\nCw2 sp vss 1f\nCw3 sn vss 3f\n.ends\n")
    worst, where = couplings.worst_side_difference(couplings.read(path), [("sp", "sn")])
    assert worst == pytest.approx(2.0 * FF)
    assert where in ("sp-vdd/sn-vdd", "sp-vss/sn-vss")


def test_worst_in_either_order(tmp_path):
    for first, second in ((0.4, 0.9), (0.9, 0.4)):
        path = tmp_path / "order.spice"
        path.write_text(f".subckt x sp sn p1 p2\nCw0 sp p1 {first}f\nCw1 sn p2 {second}f\n.ends\n")
        worst, victim, aggressor = couplings.worst_to(couplings.read(path), ["sp", "sn"], ["p1", "p2"])
        assert worst == pytest.approx(0.9 * FF)
        assert (victim, aggressor) == (("sn", "p2") if second > first else ("sp", "p1"))
        path.write_text(f".subckt x sp sn v2p v2n\nCw0 sp v2p {first}f\nCw1 sn v2n {second}f\n.ends\n")
        worst, node = couplings.worst_own_less_opposite(couplings.read(path), OUTPUTS)
        assert worst == pytest.approx(0.9 * FF)
        assert node == ("sn" if second > first else "sp")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        couplings.read(CASES / "couplings_garbled.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        couplings.read(tmp_path / "absent.spice")


def test_not_a_netlist_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("Magic extracted nothing\n")
    with pytest.raises(ValueError):
        couplings.read(path)
    path.write_text(".subckt integ2 sp sn\nX0 sp sn sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    with pytest.raises(ValueError):
        couplings.read(path)
    path.write_text(".subckt integ2 sp sn\nCw0 sp\n.ends\n")
    with pytest.raises(ValueError):
        couplings.read(path)


def test_missing_net_fails():
    caps = couplings.read(KNOWN)
    with pytest.raises(ValueError):
        couplings.worst_to(caps, ["sp", "sx"], ["p2e"])
    with pytest.raises(ValueError):
        couplings.worst_to(caps, ["sp", "sn"], ["p2e", "rst"])
    with pytest.raises(ValueError):
        couplings.worst_side_difference(caps, [("top_p", "top_n")])


def bench(path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "couplings.py"), str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_bench_known_answer():
    code, figures = bench(CASES / "couplings_core.spice")
    assert code == 0
    assert figures["sum_to_inputs_ff"] == pytest.approx(0.2)
    assert figures["sum_to_phases_ff"] == pytest.approx(0.4)
    assert figures["sum_to_inputs_phases_ff"] == pytest.approx(0.4)
    # vbcm to rst_b is larger, but the reset lines hold still while the filter runs
    assert figures["cmfb_to_phases_ff"] == pytest.approx(0.45)
    assert figures["own_less_opposite_ff"] == pytest.approx(2.5)
    assert figures["side_difference_ff"] == pytest.approx(1.5)


def test_bench_needs_every_net():
    # the hand-written known case lacks the branch nets of the real core
    code, figures = bench(KNOWN)
    assert code != 0
    assert not figures


def test_bench_fails_without_netlist(tmp_path):
    code, figures = bench(tmp_path / "absent.spice")
    assert code != 0
    assert not figures
