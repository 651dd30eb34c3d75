#!/usr/bin/env python3
"""ladder_ctrl's layout figures, read from the stock flow's own reports after it routes the block.

With no argument the flow runs afresh into $SIGNOFF_DIR/flow; with --read WORK it reads a finished run.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGE = pathlib.Path("sky130hd") / "ladder_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
# OpenSTA reports an untimed check as a slack of about 1e30
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} found")
    return int(found[-1])


# routing DRC

DRC_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = \(.+\) - \(.+\) on Layer \S+|\s+comment: .*")


def route_violations(log, drc):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed router did not complete")
    count = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, "router violation count")
    for line in drc.splitlines():
        if line.strip() and not DRC_LINE.fullmatch(line):
            raise ReportError(f"unparsed line in the DRC report: {line!r}")
    listed = sum(line.startswith("violation type:") for line in drc.splitlines())
    if listed != count:
        raise ReportError(f"the DRC report lists {listed} violations where the router log gives {count}")
    return count


def antenna_violations(log):
    """Pins that break the antenna rule at the check after detailed routing."""
    tail = log.split("[INFO DRT-0198] Complete detail routing.")[-1]
    pins = last_count(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", tail, "antenna check after routing")
    nets = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", tail, "antenna check after routing")
    if pins < nets:
        raise ReportError(f"antenna check gives {nets} nets but only {pins} pins")
    return pins


# electrical rules in the final report

ELECTRICAL = {"slew": "max slew", "capacitance": "max cap", "fanout": "max fanout"}


def electrical_violations(finish):
    counts = {}
    for name, label in ELECTRICAL.items():
        found = re.findall(rf"^{label} violation count (\S+)$", finish, re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise ReportError(f"the final report gives no single '{label} violation count'")
        counts[name] = int(found[0])
    return counts


# slack at each corner, written by flow/slack.tcl

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (-?\d+\.\d+)")


def corner_slack(text):
    """{(corner, check): ns} for both corners and both checks, exactly once each."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ReportError(f"unparsed line in the slack report: {line!r}")
        key = (match[1], match[2])
        if key in slack:
            raise ReportError(f"the slack report gives {match[1]} {match[2]} twice")
        value = float(match[3])
        if abs(value) >= UNTIMED_NS:
            raise ReportError(f"{match[1]} {match[2]} is untimed ({value} ns)")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError("the slack report lacks " + ", ".join(missing))
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


# derates in the SDC that the flow wrote last

def check_derates(sdc):
    """Each of early and late must reach cell and net delays with at least the 5% derate."""
    covered = {("early", "cell"): False, ("early", "net"): False, ("late", "cell"): False, ("late", "net"): False}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or len(values) != 1:
            raise ReportError(f"unparsed derate: {line!r}")
        value = float(values[0])
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        strong = value <= EARLY_DERATE if sides[0] == "early" else value >= LATE_DERATE
        for kind in kinds:
            covered[(sides[0], kind)] |= strong
    weak = [f"{side} {kind}" for (side, kind), ok in covered.items() if not ok]
    if weak:
        raise ReportError("no 5% derate on " + ", ".join(weak))


# one run

def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    route_log = read(logs / "5_2_route.log")
    check_derates(read(results / "6_final.sdc"))
    counts = {"route DRC": route_violations(route_log, read(reports / "5_route_drc.rpt")),
              "antenna": antenna_violations(route_log)}
    for name, count in electrical_violations(read(reports / "6_finish.rpt")).items():
        counts[f"max {name}"] = count
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    return counts, slack


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", type=pathlib.Path, help="a finished run's work folder, read without running")
    args = parser.parse_args()

    if args.read:
        work = args.read
    else:
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
        if subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)]).returncode:
            sys.exit("flow: the flow failed")

    try:
        counts, slack = figures(work)
    except (ReportError, ValueError) as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print("flow: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    for check in CHECKS:
        print(f"flow: {check} slack (ns) " + ", ".join(f"{corner} {slack[(corner, check)]:.4f}" for corner in CORNERS))


if __name__ == "__main__":
    main()
