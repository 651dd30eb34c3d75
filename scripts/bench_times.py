#!/usr/bin/env python3
"""Seconds that each bench of a sign-off run took, from the times of the files in its run folders."""
import argparse
import os
import pathlib
import sys


def span(folder):
    """Seconds from the first file written in a run folder to the last, links counted as written."""
    times = [os.lstat(path).st_mtime for path in pathlib.Path(folder).rglob("*") if not path.is_dir() or path.is_symlink()]
    if len(times) < 2:
        raise ValueError(f"{folder}: {len(times)} files, need a start and an end")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: (runs, seconds)} for every bench folder under a run's spec folder."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no such folder")
    result = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and not path.is_symlink())
        if not runs:
            raise ValueError(f"{bench}: no run folders")
        result[bench.name] = (len(runs), sum(span(run) for run in runs))
    if not result:
        raise ValueError(f"{spec}: no benches")
    return result


def configuration(spec):
    """The configuration that a spec folder belongs to: the folder under build/signoff/."""
    parts = pathlib.Path(spec).parts
    for index in range(len(parts) - 1, 0, -1):
        if parts[index - 1] == "signoff":
            return parts[index]
    raise ValueError(f"{spec}: not under a signoff folder")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", type=pathlib.Path, help="spec folders of sign-off runs")
    args = parser.parse_args()
    total = 0.0
    totals = {}
    for spec in args.spec:
        name = configuration(spec)
        for bench, (runs, seconds) in bench_times(spec).items():
            print(f"{spec} {bench}: {runs} runs, {seconds:.0f} s")
            total += seconds
            totals[name] = totals.get(name, 0.0) + seconds
    for name, seconds in sorted(totals.items()):
        print(f"configuration {name}: {seconds:.0f} s, its planted faults included")
    print(f"all benches: {total:.0f} s, each run on one thread")
    return 0


if __name__ == "__main__":
    sys.exit(main())
