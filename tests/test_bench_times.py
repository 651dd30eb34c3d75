import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def run_folder(folder, start, end, middle=None):
    folder.mkdir(parents=True)
    stamps = {"run.sp": start, "run.log": end}
    if middle is not None:
        stamps["wave.txt"] = middle
    for name, stamp in stamps.items():
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))
    return folder


def test_known_spans_add_up_per_bench(tmp_path):
    run_folder(tmp_path / "spec" / "psrr" / "tt", 1000, 1100, middle=1050)
    run_folder(tmp_path / "spec" / "psrr" / "ss_cold", 2000, 2130)
    run_folder(tmp_path / "spec" / "ota" / "tt", 500, 502)
    assert bench_times.bench_times(tmp_path / "spec") == {"ota": (1, 2), "psrr": (2, 230)}


def test_a_link_counts_when_it_was_made(tmp_path):
    folder = run_folder(tmp_path / "spec" / "passband" / "tt", 1000, 1040)
    (folder / "cosim").symlink_to(tmp_path / "missing")
    os.utime(folder / "cosim", (990, 990), follow_symlinks=False)
    assert bench_times.bench_times(tmp_path / "spec")["passband"] == (1, 50)


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "none")
    (tmp_path / "spec" / "trim").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "spec")
    (tmp_path / "spec" / "trim" / "tt").mkdir()
    (tmp_path / "spec" / "trim" / "tt" / "command.log").write_text("x")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "spec")


def test_configuration_of_a_run_and_of_its_faults():
    assert bench_times.configuration("build/signoff/cheb5/spec") == "cheb5"
    assert bench_times.configuration("build/signoff/cheb5/faults/c5i3_unit_missing/run/spec") == "cheb5"
    with pytest.raises(ValueError):
        bench_times.configuration("build/other/spec")


def test_totals_per_configuration(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path / "signoff" / "ladder" / "spec" / "psrr" / "tt", 1000, 1100)
    run_folder(tmp_path / "signoff" / "cheb5" / "spec" / "passband" / "tt", 1000, 1300)
    run_folder(tmp_path / "signoff" / "cheb5" / "faults" / "f" / "run" / "spec" / "model" / "tt", 1000, 1020)
    monkeypatch.setattr("sys.argv", ["bench_times", str(tmp_path / "signoff" / "ladder" / "spec"),
                                     str(tmp_path / "signoff" / "cheb5" / "spec"),
                                     str(tmp_path / "signoff" / "cheb5" / "faults" / "f" / "run" / "spec")])
    assert bench_times.main() == 0
    out = capsys.readouterr().out
    assert "configuration cheb5: 320 s" in out and "configuration ladder: 100 s" in out
    assert "all benches: 420 s" in out
