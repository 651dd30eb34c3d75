import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import trim_transfer  # noqa: E402

LEVELS = " ".join(f"{1.5 * (code - 16):.4f}" for code in range(32))


def write_run(folder, corner, text):
    log = folder / corner / "spec" / "trim_path" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_known_levels(tmp_path):
    write_run(tmp_path, "tt", f'"info: levels_mv {LEVELS}"\ntrim_path_step_min_mv = 1.5\n')
    write_run(tmp_path, "tt_hot", f"info: levels_mv {LEVELS.replace('-24.0000', '-25.0000')}\n")
    out = tmp_path / "transfer.csv"
    trim_transfer.main([str(tmp_path), str(out), "--corners", "tt tt_hot"])
    rows = out.read_text().splitlines()
    assert rows[1] == "code,tt,tt_hot"
    assert rows[2] == "0,-24.0000,-25.0000" and rows[18] == "16,0.0000,0.0000" and rows[33] == "31,22.5000,22.5000"


@pytest.mark.parametrize("text", ["", "info: levels_mv 1 2 3\n", f"info: levels_mv {LEVELS} x\n",
                                  f"info: levels_mv {LEVELS}\ninfo: levels_mv {LEVELS}\n"])
def test_garbled_or_missing_levels_fail(tmp_path, text):
    write_run(tmp_path, "tt", text)
    done = subprocess.run([sys.executable, str(trim_transfer.__file__), str(tmp_path), str(tmp_path / "o.csv"),
                           "--corners", "tt"], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "o.csv").exists()


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        trim_transfer.main([str(tmp_path), str(tmp_path / "o.csv"), "--corners", "tt"])
