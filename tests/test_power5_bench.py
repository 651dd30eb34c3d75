import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power5  # noqa: E402
from invox import model  # noqa: E402

# a stand-in ngspice that prints what each deck would echo, chosen by the deck's file name
FAKE = """#!/bin/sh
case "$2" in
  *logic_power.sp) [ -n "$SILENT_LOGIC" ] || echo "logic_mw = ${LOGIC:-0.004}" ;;
  *power.sp) echo "analog_mw = ${ANALOG:-0.588}" ;;
esac
exit ${STATUS:-0}
"""


def run(tmp_path, **environment):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, PATH=f"{bin_dir}:/usr/bin:/bin", SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER="/h/header.spice", SIGNOFF_NETLIST="/n/cells.spice", **environment)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "power5.py")], capture_output=True, text=True,
                            env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, folder


def test_sum_of_both_decks(tmp_path):
    code, figures, folder = run(tmp_path)
    assert code == 0
    assert figures == {"analog_mw": 0.588, "logic_mw": 0.004, "power_mw": pytest.approx(0.592)}
    # each deck carries the header and netlist after its title
    for name in ("power.sp", "logic_power.sp"):
        lines = (folder / name).read_text().splitlines()
        assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]


def test_logic_is_not_dropped(tmp_path):
    # a logic deck that prints nothing must fail, not count as zero
    code, figures, _ = run(tmp_path, SILENT_LOGIC="1")
    assert code != 0 and "power_mw" not in figures


def test_simulator_failure_fails(tmp_path):
    code, figures, _ = run(tmp_path, STATUS="1")
    assert code != 0 and not figures


def test_read_figure_known_answer():
    assert power5.read_figure("x\nanalog_mw = 0.5875\n", "analog_mw") == 0.5875


@pytest.mark.parametrize("text", ["analog_mw = 0.5\nanalog_mw = 0.6\n", "analog_mw = nan\n", "analog_mw = -0.5\n",
                                  "analog_mw = abc\n", "other_mw = 0.5\n"])
def test_read_figure_refuses(text):
    with pytest.raises(model.ModelError):
        power5.read_figure(text, "analog_mw")


def test_both_decks_share_the_window():
    windows = []
    for _, deck in power5.DECKS:
        line = next(line for line in deck.read_text().splitlines() if line.startswith("meas tran"))
        windows.append(line.split("avg draw ")[1])
    assert windows[0] == windows[1] == "from=1.7421875m to=1.84375m"
