"""The phase generator's measurement (benches/phase_gen_measure.spice) on known edges in ngspice."""
import csv
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
EDGES = ROOT / "tests" / "cases" / "phase_gen_edges.csv"
MEASURE = ROOT / "benches" / "phase_gen_measure.spice"
LINES = ["p1e", "p1e_b", "p1", "p1_b", "p2e", "p2e_b", "p2", "p2_b"]
HIGH_AT_START = {"p1e", "p1", "p2e_b", "p2_b"}
SUPPLY = 1.8
NAMES = ["phase_gap_min_ns", "phase_gap_max_ns", "phase_lead_min_ns", "phase_rise_lead_min_ns", "phase_edge_max_ns"]

# worked out by hand from the edge table: gaps are on-edge minus off-edge mid-points, leads late minus
# early, edges 0.8 of a ramp
KNOWN = {
    "a": {"phase_gap_min_ns": 15, "phase_gap_max_ns": 62, "phase_lead_min_ns": 10, "phase_rise_lead_min_ns": 6,
          "phase_edge_max_ns": 3.2},
    "b": {"phase_gap_min_ns": 10, "phase_gap_max_ns": 70, "phase_lead_min_ns": 7, "phase_rise_lead_min_ns": 4,
          "phase_edge_max_ns": 4.0},
}
# the rows' bounds in signoff/ladder.toml and signoff/cheb5.toml
PASSES = {"phase_gap_min_ns": lambda v: v >= 10, "phase_gap_max_ns": lambda v: v <= 100,
          "phase_lead_min_ns": lambda v: v >= 5, "phase_rise_lead_min_ns": lambda v: v >= 0,
          "phase_edge_max_ns": lambda v: v <= 5}


def edges(case):
    with open(EDGES) as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        return [row for row in rows if row["case"] == case]


def pwl(line, table):
    level = SUPPLY if line in HIGH_AT_START else 0.0
    points = [(0.0, level)]
    for row in sorted((row for row in table if row["line"] == line), key=lambda row: float(row["mid_ns"])):
        mid, ramp = float(row["mid_ns"]) * 1e-9, float(row["ramp_ns"]) * 1e-9
        points.append((mid - ramp / 2, level))
        level = SUPPLY - level
        points.append((mid + ramp / 2, level))
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def measure(tmp_path, table, lines=LINES, supply=True):
    deck = ["phase_gen measurement on known edges"]
    if supply:
        deck.append(f"vdd vdd 0 {SUPPLY}")
    deck += [f"v{line} {line} 0 pwl({pwl(line, table)})" for line in lines]
    deck += [f"r{line} {line} 0 1meg" for line in lines]
    deck += [".control", "tran 0.1n 3u 0 0.2n", "let fall_at = 1u", "let rise_at = 2u", ".endc",
             f".include {MEASURE}", ".end"]
    path = tmp_path / "known.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = {}
    for name in NAMES:
        found = re.search(rf"^{name} = (\S+)\s*$", result.stdout, re.M)
        assert found, f"{name} missing from the output:\n{result.stdout[-2000:]}"
        figures[name] = float(found.group(1))
    return figures


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_edges(tmp_path, case):
    figures = measure(tmp_path, edges(case))
    for name, value in KNOWN[case].items():
        assert figures[name] == pytest.approx(value, abs=0.05), name
        assert PASSES[name](figures[name])


def test_a_line_that_never_switches_fails_every_row(tmp_path):
    # p2_b held high: its edges are missing from both windows, the gaps, leads and edges that use it
    table = [row for row in edges("a") if row["line"] != "p2_b"]
    figures = measure(tmp_path, table)
    assert not any(PASSES[name](figures[name]) for name in NAMES), figures


def test_a_missing_line_fails_every_row(tmp_path):
    figures = measure(tmp_path, edges("a"), lines=[line for line in LINES if line != "p1"])
    assert not any(PASSES[name](figures[name]) for name in NAMES), figures


def test_a_missing_supply_fails_every_row(tmp_path):
    figures = measure(tmp_path, edges("a"), supply=False)
    assert not any(PASSES[name](figures[name]) for name in NAMES), figures
