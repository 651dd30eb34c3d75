import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# a stand-in signoff that spends CPU (BUSY_<name> loop counts) and exits with FAIL_<name>
FAKE = """#!/usr/bin/env bash
name=$(basename "$2" .toml)
echo "$3 $4" > "build/logs/$name.args"
busy="BUSY_$name"; fail="FAIL_$name"
count=${!busy:-0}
i=0; while [ $i -lt "$count" ]; do i=$((i + 1)); done
echo "SIGNOFF run of $name"
exit ${!fail:-0}
"""


def run(tmp_path, configs=("fast", "slow"), cores=None, **environment):
    project = tmp_path / "project"
    (project / "scripts").mkdir(parents=True)
    shutil.copy(ROOT / "scripts" / "signoff_all.sh", project / "scripts")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(FAKE)
    (bin_dir / "signoff").chmod(0o755)
    if cores is not None:
        (bin_dir / "nproc").write_text(f"#!/bin/sh\necho {cores}\n")
        (bin_dir / "nproc").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:/usr/bin:/bin", **environment)
    result = subprocess.run(["bash", "scripts/signoff_all.sh"] + [f"signoff/{name}.toml" for name in configs],
                            cwd=project, capture_output=True, text=True, env=env)
    run.project = project
    lines = dict(line.split(" CPU ", 1) for line in result.stdout.splitlines()
                 if line.startswith("signoff: ") and " CPU " in line and "wall" not in line)
    return result, {name.removeprefix("signoff: "): value for name, value in lines.items()}


def seconds(text):
    return float(text.split()[0])


def test_each_configuration_gets_its_own_cpu(tmp_path):
    result, cpu = run(tmp_path, BUSY_fast="1000", BUSY_slow="1000000")
    assert result.returncode == 0
    assert set(cpu) == {"fast", "slow"}
    # the busy loop costs seconds of CPU, the other one none; the total holds both
    assert seconds(cpu["slow"]) >= 1 and seconds(cpu["fast"]) < seconds(cpu["slow"])
    total = next(line for line in result.stdout.splitlines() if "wall" in line)
    assert seconds(total.split("CPU ")[1]) >= seconds(cpu["slow"])


def test_a_failed_run_fails_and_keeps_its_cpu(tmp_path):
    result, cpu = run(tmp_path, FAIL_fast="1")
    assert result.returncode != 0 and "failed: signoff/fast.toml" in result.stdout
    assert set(cpu) == {"fast", "slow"}


def jobs(name):
    return (run.project / "build" / "logs" / f"{name}.args").read_text().split()


def test_cores_are_shared_on_eight(tmp_path):
    result, _ = run(tmp_path, configs=("ladder", "cheb5", "integ2"), cores=8)
    assert result.returncode == 0
    assert [jobs(name) for name in ("ladder", "cheb5", "integ2")] == [["-j", "6"], ["-j", "2"], ["-j", "1"]]


def test_every_run_gets_a_core_on_two(tmp_path):
    result, _ = run(tmp_path, configs=("ladder", "cheb5", "integ2"), cores=2)
    assert result.returncode == 0
    assert [jobs(name) for name in ("ladder", "cheb5", "integ2")] == [["-j", "1"], ["-j", "1"], ["-j", "1"]]

