import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cheb5_trim"
COMMAND = "signoff sim sweeps/cheb5_trim.toml trim --corner ff_hot --samples 4 -j 4 --out build/cheb5_trim"

spec = importlib.util.spec_from_file_location("cheb5_trim", ROOT / "scripts" / "cheb5_trim.py")
cheb5_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cheb5_trim)


@pytest.fixture
def run(tmp_path):
    """A copy of the known run, to be edited."""
    folder = tmp_path / "trim"
    shutil.copytree(CASE, folder)
    (folder / "page.md").unlink()
    return folder


def write_page(run, tmp_path, status=0):
    page = tmp_path / "page.md"
    code = cheb5_trim.main(["--values", str(run / "values.csv"), "--runs", str(run), "--command", COMMAND,
                            "--status", str(status), "--commit", "abc1234", str(page)])
    return code, page.read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_page(run, tmp_path):
    code, text = write_page(run, tmp_path)
    assert code == 0
    assert text == (CASE / "page.md").read_text()
    assert "Worst trimmed offset: 3.100 mV (sample 2)" in text and "a pass" in text
    assert "| 2 | 6.400 | 12 | -2.600 | -3.100 | +0.400 | +0.900 | 3.100 |" in text


def test_values_in_either_order_give_the_same_page(run, tmp_path):
    lines = (run / "values.csv").read_text().splitlines()
    (run / "values.csv").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert write_page(run, tmp_path)[1] == (CASE / "page.md").read_text()


def test_worst_sample_is_found_wherever_it_is(run, tmp_path):
    # sample 4 made the worst, negative at -40 C and 1.98 V
    edit(run / "values.csv", "offset_trimmed,ff_hot sample 4,1.1,", "offset_trimmed,ff_hot sample 4,3.3,")
    edit(run / "ff_hot_sample_4" / "command.log", "+0.300 +1.100", "-3.300 +1.100")
    code, text = write_page(run, tmp_path)
    assert code == 0 and "Worst trimmed offset: 3.300 mV (sample 4)" in text


def test_offset_over_the_limit_fails(run, tmp_path):
    edit(run / "values.csv", "offset_trimmed,ff_hot sample 3,0.7,", "offset_trimmed,ff_hot sample 3,5.2,")
    edit(run / "ff_hot_sample_3" / "command.log", "-0.100 -0.600", "-0.100 -5.200")
    code, text = write_page(run, tmp_path)
    assert code == 1
    assert "Worst trimmed offset: 5.200 mV (sample 3) against at most 5 mV, so the row is a fail." in text


def test_failed_run_is_stated_and_fails(run, tmp_path):
    code, text = write_page(run, tmp_path, status=1)
    assert code == 1
    assert "exited with status 1" in text and "a fail" in text


def test_saturated_code_is_marked(run, tmp_path):
    edit(run / "ff_hot_sample_2" / "command.log", "+0.400 +0.900", "+0.400 +0.900, code saturated")
    assert "| 2 | 6.400 | 12 (end) |" in write_page(run, tmp_path)[1]


@pytest.mark.parametrize("damage", [
    lambda run: (run / "values.csv").unlink(),
    lambda run: edit(run / "values.csv", ",3.1,", ",3,1,"),
    lambda run: edit(run / "values.csv", ",3.1,", ",three,"),
    lambda run: edit(run / "values.csv", "row,where", "name,where"),
    lambda run: edit(run / "values.csv", "ff_hot sample 1,2.1,mV", "ff_hot sample 1,2.1,V"),
    lambda run: edit(run / "values.csv", "offset_untrimmed,ff_hot sample 4,4.0,mV,schematic\n", ""),
    lambda run: edit(run / "values.csv", "offset_trimmed,ff_hot sample 4,1.1,", "offset_trimmed,ff_hot sample 3,1.1,"),
    lambda run: (run / "values.csv").write_text("row,where,value,unit,netlist\n"),
])
def test_missing_or_garbled_values_fail(run, tmp_path, damage):
    damage(run)
    with pytest.raises(SystemExit) as stop:
        write_page(run, tmp_path)
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "page.md").exists()


@pytest.mark.parametrize("damage", [
    lambda log: log.unlink(),
    lambda log: edit(log, "trim_code = 12", "trim_code = twelve"),
    lambda log: edit(log, "trim_code = 12", "trim_code = 40"),
    lambda log: edit(log, "trim_code = 12\n", ""),
    lambda log: edit(log, "-2.600 -3.100 +0.400 +0.900", "-2.600 -3.100 +0.400"),
    lambda log: edit(log, "-3.100", "-3,100"),
    # the figure in values.csv must be the worst of the four holds
    lambda log: edit(log, "-3.100", "-1.100"),
])
def test_missing_or_garbled_log_fails(run, tmp_path, damage):
    damage(run / "ff_hot_sample_2" / "command.log")
    with pytest.raises(SystemExit) as stop:
        write_page(run, tmp_path)
    assert stop.value.code not in (0, None)


def test_wrong_sample_count_fails(run, tmp_path):
    with pytest.raises(SystemExit):
        cheb5_trim.main(["--values", str(run / "values.csv"), "--runs", str(run), "--samples", "5",
                         "--command", COMMAND, "--status", "0", "--commit", "abc1234", str(tmp_path / "page.md")])
