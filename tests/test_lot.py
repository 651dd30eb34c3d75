import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lot  # noqa: E402
from invox import model  # noqa: E402

MISMATCH = "| Row | Unit | Smallest | Largest | Mean | Sigma |\n|---|---|---|---|---|---|\n" \
           "| offset_untrimmed | mV | 0.0988 | 5.119 | 3.0 | 4.0 |\n"


def test_untrimmed_rms_known_answer(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH)
    assert lot.untrimmed_rms_mv(path) == pytest.approx(5.0)


@pytest.mark.parametrize("text", ["", MISMATCH.replace("3.0", "3,0"), MISMATCH + MISMATCH,
                                  MISMATCH.replace("| 3.0 |", "| -3.0 |")])
def test_untrimmed_rms_garbled_fails(tmp_path, text):
    path = tmp_path / "mismatch.md"
    path.write_text(text)
    with pytest.raises(lot.LotError):
        lot.untrimmed_rms_mv(path)


def write_transfer(path, steps, drop=None):
    lines = ["# test", "code,tt_cold,tt,tt_hot"]
    for code in range(32):
        if code != drop:
            lines.append(f"{code}," + ",".join(f"{step * (code - 16):.4f}" for step in steps))
    path.write_text("\n".join(lines) + "\n")


def test_trim_steps_known_answer(tmp_path):
    write_transfer(tmp_path / "t.csv", (1.2, 1.5, 1.8))
    assert lot.trim_steps_mv(tmp_path / "t.csv") == pytest.approx({-40: 1.2, 27: 1.5, 85: 1.8})


def test_trim_steps_missing_code_fails(tmp_path):
    write_transfer(tmp_path / "t.csv", (1.2, 1.5, 1.8), drop=7)
    with pytest.raises(lot.LotError):
        lot.trim_steps_mv(tmp_path / "t.csv")


def test_step_replaced_once():
    text = "ci1 1e-12\ntrim_step 0.0015\n"
    assert lot.parameters_with_step(text, 3.0) == "ci1 1e-12\ntrim_step 0.003\n"
    with pytest.raises(lot.LotError):
        lot.parameters_with_step("ci1 1e-12\n", 3.0)


def ideal_model(tmp_path):
    params = tmp_path / "ideal.txt"
    model.write_parameters(params, model.ideal_parameters())
    return lot.Model(tmp_path / "run", params.read_text())


def test_model_lot_known_answer(tmp_path):
    # ideal OTAs: a code moves the output by its step, and OTA 1's offset counts about twice
    runner = ideal_model(tmp_path)
    offsets = np.array([[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [1e-3, 0.0, 0.0], [0.0, 0.0, 1e-3]])
    out = runner.offsets_mv("known", 1.5, offsets, [16, 31, 16, 16])
    assert out[0] == pytest.approx(0.0, abs=1e-6)
    assert out[1] == pytest.approx(22.5, rel=1e-3)
    assert 1.5 < abs(out[2]) < 2.5 and 0.5 < abs(out[3]) < 1.5


def test_model_lot_garbled_fails(tmp_path):
    runner = ideal_model(tmp_path)
    with pytest.raises(lot.LotError):
        runner.offsets_mv("bad", 1.5, np.zeros((1, 3)), [40])
