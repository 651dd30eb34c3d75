import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# case file and its place in a run's work folder
LAYOUT = {
    "flow_route.log": "logs/sky130hd/ladder_ctrl/base/5_2_route.log",
    "flow_route_clean.rpt": "reports/sky130hd/ladder_ctrl/base/5_route_drc.rpt",
    "flow_finish.rpt": "reports/sky130hd/ladder_ctrl/base/6_finish.rpt",
    "flow_slack.rpt": "reports/sky130hd/ladder_ctrl/base/6_corner_slack.rpt",
    "flow_final.sdc": "results/sky130hd/ladder_ctrl/base/6_final.sdc",
}


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, **replace):
    """A finished run built from the cases; replace maps a case name to new text, or None to leave it out."""
    for name, place in LAYOUT.items():
        text = replace.get(name, case(name))
        if text is None:
            continue
        path = tmp_path / place
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def run(work):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--read", str(work)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


# whole run

def test_clean_run_known_answer(tmp_path):
    code, figures = run(work_folder(tmp_path))
    assert code == 0
    assert figures == {"violations": 0, "setup_slack_ns": 3904.2339, "hold_slack_ns": 0.1869}


def test_violations_add_up(tmp_path):
    finish = case("flow_finish.rpt").replace("max slew violation count 0", "max slew violation count 2")
    finish = finish.replace("max fanout violation count 0", "max fanout violation count 1")
    route = case("flow_route.log")
    cut = route.rindex("[INFO ANT-0001] Found 0 pin violations.")
    route = route[:cut] + route[cut:].replace("Found 0 pin violations.", "Found 4 pin violations.", 1)
    code, figures = run(work_folder(tmp_path, **{"flow_finish.rpt": finish, "flow_route.log": route}))
    assert code == 0 and figures["violations"] == 7


@pytest.mark.parametrize("name", list(LAYOUT))
def test_missing_report_fails(tmp_path, name):
    code, figures = run(work_folder(tmp_path, **{name: None}))
    assert code != 0 and figures == {}


def test_missing_folder_fails(tmp_path):
    code, figures = run(tmp_path / "nothing")
    assert code != 0 and figures == {}


# routing DRC

def test_route_violations_known_answer():
    assert bench.route_violations(case("flow_route_drc.log"), case("flow_route_drc.rpt")) == 2
    assert bench.route_violations(case("flow_route.log"), "") == 0


def test_route_report_that_disagrees_fails():
    with pytest.raises(bench.ReportError):
        bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))
    with pytest.raises(bench.ReportError):
        bench.route_violations(case("flow_route_drc.log"), "")


def test_garbled_drc_report_fails():
    garbled = case("flow_route_drc.rpt").replace("on Layer met1", "on met1", 1)
    with pytest.raises(bench.ReportError):
        bench.route_violations(case("flow_route_drc.log"), garbled)


def test_unfinished_route_fails():
    unfinished = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(bench.ReportError):
        bench.route_violations(unfinished, "")


# antennas and electrical rules

def test_antenna_reads_the_check_after_routing():
    route = case("flow_route.log").replace("[INFO GRT-0012] Found 0 antenna violations.",
                                           "[INFO GRT-0012] Found 0 antenna violations.\n"
                                           "[INFO ANT-0002] Found 9 net violations.\n"
                                           "[INFO ANT-0001] Found 9 pin violations.")
    assert bench.antenna_violations(route) == 0
    assert bench.antenna_violations(route + "[INFO ANT-0002] Found 1 net violations.\n"
                                    "[INFO ANT-0001] Found 3 pin violations.\n") == 3


def test_antenna_check_missing_fails():
    route = case("flow_route.log").replace("[INFO ANT-0001]", "[INFO ANT-9999]")
    with pytest.raises(bench.ReportError):
        bench.antenna_violations(route)


def test_electrical_known_answer():
    finish = case("flow_finish.rpt").replace("max cap violation count 0", "max cap violation count 5")
    assert bench.electrical_violations(finish) == {"slew": 0, "capacitance": 5, "fanout": 0}


@pytest.mark.parametrize("garble", ["max cap violation count x", "max capacitance violation count 0", ""])
def test_electrical_garbled_fails(garble):
    finish = case("flow_finish.rpt").replace("max cap violation count 0", garble)
    with pytest.raises(bench.ReportError):
        bench.electrical_violations(finish)


# slack at each corner

def slack_report(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = [f"slack slow setup {slow_setup:.4f}", f"slack slow hold {slow_hold:.4f}"]
    fast = [f"slack fast setup {fast_setup:.4f}", f"slack fast hold {fast_hold:.4f}"]
    return "\n".join(fast + slow if fast_first else slow + fast) + "\n"


def test_slack_known_answer():
    slack = bench.corner_slack(case("flow_slack.rpt"))
    assert slack[("slow", "hold")] == 0.821 and slack[("fast", "setup")] == 3905.53
    assert bench.worst(slack, "setup") == 3904.2339
    assert bench.worst(slack, "hold") == 0.1869


@pytest.mark.parametrize("fast_first", [False, True])
@pytest.mark.parametrize("slow_is_worse", [False, True])
def test_slack_takes_the_worse_corner(fast_first, slow_is_worse):
    low, high = -0.25, 0.5
    setup = (low, 12.0) if slow_is_worse else (12.0, low)
    hold = (high, low) if slow_is_worse else (low, high)
    text = slack_report(setup[0], hold[0], setup[1], hold[1], fast_first)
    slack = bench.corner_slack(text)
    assert bench.worst(slack, "setup") == low
    assert bench.worst(slack, "hold") == low


@pytest.mark.parametrize("text", [
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold abc\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0\nworst slack 1.0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1.0\nslack fast hold 1.0\nslack fast hold 2.0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack typ setup 1.0\nslack fast hold 1.0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1e+30\nslack fast hold 1.0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\nslack fast setup 1000000000000000019884624838656.0000\n"
    "slack fast hold 1.0\n",
    "",
])
def test_garbled_slack_fails(text):
    with pytest.raises(bench.ReportError):
        bench.corner_slack(text)


# derates

def test_derates_of_the_flow_pass():
    bench.check_derates(case("flow_final.sdc"))
    bench.check_derates("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.9\n"
                        "set_timing_derate -late -cell_delay 1.05\nset_timing_derate -late -net_delay 1.1\n")


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95 1.0\nset_timing_derate -late 1.05\n",
    "",
])
def test_weak_or_garbled_derates_fail(sdc):
    with pytest.raises(bench.ReportError):
        bench.check_derates(sdc)


def test_run_without_derate_fails(tmp_path):
    sdc = "\n".join(line for line in case("flow_final.sdc").splitlines() if "derate" not in line)
    code, figures = run(work_folder(tmp_path, **{"flow_final.sdc": sdc}))
    assert code != 0 and figures == {}


def test_failed_flow_gives_no_figure(tmp_path):
    # the flow script stops at once without FLOW_HOME
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], capture_output=True, text=True,
                            env=env)
    assert result.returncode != 0 and " = " not in result.stdout
