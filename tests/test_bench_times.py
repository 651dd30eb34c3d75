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
