import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_dac.sp"
STAND_IN = ROOT / "tests" / "cases" / "trim_dac_ideal.spice"
UNIT = 68.4  # nA, the stand-in's default iu
FIGURE = re.compile(r"^(trim_\w+) = (\S+)$", re.M)


def run(tmp_path, cell_text, **params):
    """The bench on the stand-in cell with some defaults changed; returns its printed figures."""
    for name, value in params.items():
        cell_text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cell_text, count=1)
        assert count == 1, name
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{cell_text}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture
def cell():
    return STAND_IN.read_text()


def test_exact_weights_known_answer(tmp_path, cell):
    figures = run(tmp_path, cell)
    assert figures["trim_step_min_na"] == pytest.approx(2 * UNIT)
    assert figures["trim_step_max_na"] == pytest.approx(2 * UNIT)
    assert figures["trim_full_scale_na"] == pytest.approx(30 * UNIT)
    assert figures["trim_mid_na"] == pytest.approx(0, abs=1e-6)
    assert figures["trim_dnl_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["trim_cm_na"] == pytest.approx(0, abs=1e-6)


def test_heavy_top_bit(tmp_path, cell):
    # 17 units on bit 4: the carry step is 4 Iu against a mean of 64/31 Iu, the rest 2 Iu
    figures = run(tmp_path, cell, w4=17)
    assert figures["trim_step_max_na"] == pytest.approx(4 * UNIT)
    assert figures["trim_step_min_na"] == pytest.approx(2 * UNIT)
    assert figures["trim_dnl_pct"] == pytest.approx(100 * (4 * 31 / 64 - 1))
    assert figures["trim_mid_na"] == pytest.approx(UNIT)


def test_light_top_bit(tmp_path, cell):
    # 15 units: the carry step vanishes, and the worst is now the low side, -100%
    figures = run(tmp_path, cell, w4=15)
    assert figures["trim_step_min_na"] == pytest.approx(0, abs=1e-6)
    assert figures["trim_dnl_pct"] == pytest.approx(100)
    assert figures["trim_mid_na"] == pytest.approx(-UNIT)


def test_swapped_bits_give_a_negative_step(tmp_path, cell):
    # bits 2 and 3 exchanged: code 3 to 4 moves by 8 - 3 units and 7 to 8 by 4 - 11
    figures = run(tmp_path, cell, w3=4, w2=8)
    assert figures["trim_step_min_na"] == pytest.approx(-7 * 2 * UNIT)
    assert figures["trim_step_max_na"] == pytest.approx(5 * 2 * UNIT)


def test_common_mode_either_sign(tmp_path, cell):
    # each side returns half a unit too much, then too little; the figure is the magnitude of the net
    assert run(tmp_path, cell, **{"return": 16.5})["trim_cm_na"] == pytest.approx(UNIT)
    assert run(tmp_path, cell, **{"return": 15.5})["trim_cm_na"] == pytest.approx(UNIT)
    assert run(tmp_path, cell, dummy=2)["trim_cm_na"] == pytest.approx(UNIT)


def test_supply_known_answer(tmp_path, cell):
    # 1% per volt on every current: +50 mV moves code 0 (-32 Iu) by 32 x 68.4 nA x 5e-4
    figures = run(tmp_path, cell, supply=0.01)
    assert figures["trim_supply_na"] == pytest.approx(32 * UNIT * 5e-4, rel=1e-3)


def test_missing_cell_prints_no_figure(tmp_path):
    assert "trim_dnl_pct" not in run(tmp_path, "")


def test_dead_dac_prints_no_step_figure(tmp_path, cell):
    # no current at all: the mean step is zero, and ngspice must stop rather than print a DNL
    figures = run(tmp_path, cell, iu="0")
    assert "trim_dnl_pct" not in figures
