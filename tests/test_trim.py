import csv
import pathlib
import subprocess
import sys

import pytest

from invox import trim


def line(offset16, slope=1.5):
    """Offsets at code 16 and at both ends for a part on a straight line."""
    return offset16, offset16 + slope * (31 - 16), offset16 + slope * (0 - 16)


# known answers

def test_positive_offset():
    mid, top, _ = line(6.0)
    result = trim.choose(mid, top, 16, 31)
    assert (result.code, result.saturated) == (12, False)
    assert result.residual_mv == pytest.approx(0.0, abs=1e-9)
    assert result.slope_mv == pytest.approx(1.5)


def test_negative_offset_from_low_end():
    mid, _, bottom = line(-4.4)
    result = trim.choose(mid, bottom, 16, 0)
    # -4.4 / 1.5 = -2.93 codes, so code 19 leaves +0.1 mV
    assert result.code == 19
    assert result.residual_mv == pytest.approx(0.1, abs=1e-9)


def test_negative_slope():
    mid, top, _ = line(6.0, slope=-1.5)
    result = trim.choose(mid, top, 16, 31, expected_slope_mv=-1.5)
    assert result.code == 20
    with pytest.raises(ValueError):
        trim.choose(mid, top, 16, 31, expected_slope_mv=1.5)


def test_order_of_points_does_not_matter():
    mid, top, _ = line(2.0)
    assert trim.choose(top, mid, 31, 16) == trim.choose(mid, top, 16, 31)


def test_tie_goes_toward_mid_scale():
    # 0.75 mV is half a step, so codes 15 and 16 are equally good
    result = trim.choose(0.75, 0.75 + 1.5 * 15, 16, 31)
    assert result.code == 16


@pytest.mark.parametrize("offset16, code, residual", [(24.0, 0, 0.0), (-22.5, 31, 0.0),
                                                       (23.9, 0, -0.1), (-22.6, 31, -0.1)])
def test_ends_of_range(offset16, code, residual):
    mid, top, _ = line(offset16)
    result = trim.choose(mid, top, 16, 31)
    assert result.code == code
    assert result.residual_mv == pytest.approx(residual, abs=1e-9)
    assert not result.saturated


@pytest.mark.parametrize("offset16, code", [(40.0, 0), (-40.0, 31)])
def test_saturates_at_ends(offset16, code):
    mid, top, _ = line(offset16)
    result = trim.choose(mid, top, 16, 31)
    assert (result.code, result.saturated) == (code, True)
    assert abs(result.residual_mv) > 0.75


# refused measurements

@pytest.mark.parametrize("args", [
    (float("nan"), 28.5, 16, 31),
    (6.0, float("inf"), 16, 31),
    ("6", 28.5, 16, 31),
    (None, 28.5, 16, 31),
    (True, 28.5, 16, 31),
    (6.0, 28.5, 16, 16),
    (6.0, 28.5, 16, 32),
    (6.0, 28.5, -1, 31),
    (6.0, 28.5, 16, 31.0),
    (6.0, 6.5, 16, 31),
    (6.0, 60.0, 16, 31),
    (6.0, -16.5, 16, 31),
    (101.0, 120.0, 16, 31),
    (-90.0, -120.0, 16, 0),
])
def test_garbled_measurements_fail(args):
    with pytest.raises((TypeError, ValueError)):
        trim.choose(*args)


def test_zero_expected_slope_fails():
    with pytest.raises(ValueError):
        trim.choose(6.0, 28.5, 16, 31, expected_slope_mv=0.0)


# command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "invox.trim", *args], capture_output=True, text=True)


def test_command_line():
    done = run("--offset16", "6", "--offsetEnd", "28.5", "--end", "31")
    assert done.returncode == 0
    assert done.stdout.split()[:2] == ["code", "12"]
    done = run("--offset16", "-30", "--offsetEnd", "-54", "--end", "0")
    assert done.returncode == 0
    assert done.stdout.split()[:2] == ["code", "31"] and "saturated" in done.stdout


def test_command_line_refuses():
    assert run("--offset16", "nan", "--offsetEnd", "28.5", "--end", "31").returncode == 1
    assert run("--offset16", "6", "--offsetEnd", "28.5", "--end", "12").returncode != 0
    assert run("--offset16", "6", "--end", "31").returncode != 0


# a lot file

LOT = pathlib.Path(__file__).resolve().parent / "cases" / "trim_lot.csv"
LOT_CODES = {"A01": (12, 0.0), "A02": (19, 0.1), "A03": (0, 0.0), "A04": (31, 0.0), "A08": (0, 16.0),
             "A09": (16, 0.0), "A11": (18, 0.0)}
LOT_REFUSED = {"A05": "not numbers", "A06": "beyond", "A07": "neither 0 nor 31", "A01": "listed twice",
               "A10": "number of fields"}


def test_lot_known_answers():
    with open(LOT, newline="") as lot:
        trimmed, refused = trim.trim_lot(lot)
    assert {part: result.code for part, result in trimmed} == {part: code for part, (code, _) in LOT_CODES.items()}
    for part, result in trimmed:
        assert result.residual_mv == pytest.approx(LOT_CODES[part][1], abs=1e-9)
        assert result.saturated == (part == "A08")
    assert [part for part, _ in refused] == ["A05", "A06", "A07", "A01", "A10"]
    for part, reason in refused:
        assert LOT_REFUSED[part] in reason


def test_lot_command_writes_the_others_and_fails(tmp_path):
    codes = tmp_path / "codes.csv"
    done = run("--lot", str(LOT), "--codes", str(codes))
    assert done.returncode == 1
    rows = list(csv.DictReader(codes.open()))
    assert [row["part"] for row in rows] == ["A01", "A02", "A03", "A04", "A08", "A09", "A11"]
    assert [int(row["code"]) for row in rows] == [12, 19, 0, 31, 0, 16, 18]
    for part in ("A05", "A06", "A07", "A10"):
        assert f"part {part} refused" in done.stderr


def test_clean_lot_passes(tmp_path):
    lot = tmp_path / "lot.csv"
    lot.write_text("part,offset16_mv,offset_end_mv,end_code\nB1,-3.0,-27.0,0\nB2,3.0,25.5,31\n")
    done = run("--lot", str(lot))
    assert done.returncode == 0
    assert done.stdout.splitlines()[1:] == ["B1,18,0.000,1.5000,0", "B2,14,0.000,1.5000,0"]


@pytest.mark.parametrize("text", ["", "part,offset16,offset_end,end\nB1,1,23.5,31\n",
                                  "offset16_mv,part,offset_end_mv,end_code\n1,B1,23.5,31\n"])
def test_lot_with_wrong_header_fails(tmp_path, text):
    lot = tmp_path / "lot.csv"
    lot.write_text(text)
    assert run("--lot", str(lot)).returncode == 2


def test_missing_lot_fails(tmp_path):
    assert run("--lot", str(tmp_path / "none.csv")).returncode == 2
