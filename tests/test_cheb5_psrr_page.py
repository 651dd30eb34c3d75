import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cheb5_psrr  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(rows):
    return HEADER + "".join(f"{name},ss_cold sample {sample},{value},dB,schematic\n" for name, sample, value in rows)


def full(first=70.0, second=65.0):
    rows = []
    for sample, late in ((1, first), (2, second)):
        rows += [("psrr_1k", sample, late), ("psrr_window_1p55ms", sample, late + 0.1),
                 ("psrr_window_0p8ms", sample, late - 4)]
    return rows


def run(tmp_path, text, samples=2):
    path = tmp_path / "values.csv"
    path.write_text(text)
    out = tmp_path / "page.md"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cheb5_psrr.py"), "--values", str(path),
                             "--samples", str(samples), "--command", "signoff sim x", "--status", "0",
                             "--commit", "abc1234", str(out)], capture_output=True, text=True)
    return result.returncode, out.read_text() if out.exists() else ""


@pytest.mark.parametrize("first,second,worst", [(70.0, 65.0, 2), (65.0, 70.0, 1)])
def test_worst_sample_either_order(tmp_path, first, second, worst):
    code, page = run(tmp_path, values(full(first, second)))
    assert code == 0
    assert f"The worst sample is {worst} at 65.00 dB" in page and "meets the 50 dB row" in page
    assert "| 1 | " in page and "| 2 | " in page and "abc1234" in page


def test_miss_is_written_plainly(tmp_path):
    code, page = run(tmp_path, values(full(49.0, 70.0)))
    assert code == 0 and "misses the 50 dB row" in page


def test_missing_window_fails(tmp_path):
    code, page = run(tmp_path, values(full()[:-1]))
    assert code != 0 and not page


def test_wrong_sample_count_fails(tmp_path):
    code, page = run(tmp_path, values(full()), samples=4)
    assert code != 0 and not page


def test_garbled_values_fail(tmp_path):
    code, page = run(tmp_path, HEADER + "psrr_1k,ss_cold sample 1,seventy,dB,schematic\n")
    assert code != 0 and not page


def test_duplicate_sample_fails():
    rows = [(name, "ss_cold sample 1", 60.0, "dB") for name, _ in cheb5_psrr.COLUMNS] * 2
    with pytest.raises(ValueError):
        cheb5_psrr.samples_table(rows, 1)
