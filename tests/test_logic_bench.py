import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "ladder_ctrl.sv"
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def slipped(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "ladder_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def output(tmp_path, rtl, step=None):
    """The bench on the RTL, with the model's nominal parameters and the given expected step."""
    parameters = tmp_path / "ladder_params.txt"
    nominal = bench.write_parameters(parameters)
    return bench.simulate([rtl] + bench.BENCH, tmp_path, (), parameters, nominal if step is None else step)


def simulate_rtl(tmp_path, rtl, step=None):
    return bench.parse(output(tmp_path, rtl, step))


def failed_lines(tmp_path, rtl, step=None):
    text = output(tmp_path, rtl, step)
    return bench.parse(text), [line for line in text.splitlines() if line.startswith("FAIL")]


# the bench's output

def test_parse_known_answers():
    assert bench.parse((CASES / "logic_pass.txt").read_text()) == {"checks": 270, "failures": 0, "unknown_outputs": 0}
    assert bench.parse((CASES / "logic_early.txt").read_text())["failures"] == 8


@pytest.mark.parametrize("change", [
    ("failures = 8", "failures = 7"),
    ("failures = 8", "failures = eight"),
    ("unknown_outputs = 0\n", ""),
    ("checks = 270\n", ""),
    ("checks = 270", "checks = 0"),
    ("checks = 270", "checks = 270\nchecks = 270"),
    ("FAIL at 121143.750 ns", "FAILED at 121143.750 ns"),
])
def test_garbled_output_fails(change):
    text = (CASES / "logic_early.txt").read_text()
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        bench.parse(text.replace(*change))


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse("")


# the design and its slips

def test_design_passes(tmp_path):
    assert simulate_rtl(tmp_path, RTL) == {"checks": 270, "failures": 0, "unknown_outputs": 0}


def test_release_one_period_early_fails(tmp_path):
    figures, lines = failed_lines(tmp_path, slipped(tmp_path, "3'(STRETCH - 1)", "3'(STRETCH - 2)"))
    assert figures["failures"] == 8
    assert sum("int_rst after edge 9 of 10" in line for line in lines) == 4


def test_release_one_period_late_fails(tmp_path):
    rtl = slipped(tmp_path, "localparam int STRETCH = 8;", "localparam int STRETCH = 9;")
    rtl.write_text(rtl.read_text().replace("logic [2:0] count;", "logic [3:0] count;")
                   .replace("count + 3'd1", "count + 4'd1").replace("3'(STRETCH - 1)", "4'(STRETCH - 1)"))
    figures, lines = failed_lines(tmp_path, rtl)
    assert figures["failures"] > 0 and any("int_rst after edge 10 of 10" in line for line in lines)


def test_crossed_trim_bits_fail(tmp_path):
    rtl = slipped(tmp_path, "else             trim <= trim_in;",
                  "else             trim <= {trim_in[4:2], trim_in[0], trim_in[1]};")
    figures, lines = failed_lines(tmp_path, rtl)
    # the 16 codes of the sweep whose two low bits differ, and 21 before the short pulse
    assert sum("trim follows trim_in" in line for line in lines) == 17
    assert figures["failures"] > 17


def test_falling_clock_edge_fails(tmp_path):
    rtl = slipped(tmp_path, "always_ff @(posedge clk or negedge rst_sync_n)\n    if (!rst_sync_n) begin",
                  "always_ff @(negedge clk or negedge rst_sync_n)\n    if (!rst_sync_n) begin")
    figures, lines = failed_lines(tmp_path, rtl)
    assert any("int_rst falls on the clock edge" in line for line in lines)


def test_synchronous_reset_fails(tmp_path):
    rtl = slipped(tmp_path, "always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)")
    figures, lines = failed_lines(tmp_path, rtl)
    assert any("int_rst asserted without a clock edge" in line for line in lines)
    assert any("short pulse" in line for line in lines)


def test_unregistered_trim_fails(tmp_path):
    rtl = slipped(tmp_path, "else             trim <= trim_in;", "else             trim <= trim;")
    rtl.write_text(rtl.read_text().replace("output logic [4:0] trim\n", "output logic [4:0] trim_held,\n"
                                           "  output logic [4:0] trim\n")
                   .replace("trim <= TRIM_RESET;", "trim_held <= TRIM_RESET;")
                   .replace("else             trim <= trim;", "else             trim_held <= trim_in;\n"
                            "  assign trim = rst_sync_n ? trim_in : TRIM_RESET;"))
    figures, lines = failed_lines(tmp_path, rtl)
    assert any("trim holds until the edge" in line for line in lines)


def test_trim_without_reset_is_unknown(tmp_path):
    rtl = slipped(tmp_path, "always_ff @(posedge clk or negedge rst_sync_n)\n    if (!rst_sync_n) trim <= TRIM_RESET;\n"
                  "    else             trim <= trim_in;",
                  "always_ff @(posedge clk)\n    trim <= trim_in;")
    figures = simulate_rtl(tmp_path, rtl)
    assert figures["unknown_outputs"] == 5 and figures["failures"] > 0


# the model's output step

@pytest.mark.parametrize("factor", [-1, 2, 0.5])
def test_output_step_of_other_sign_or_size_fails(tmp_path, factor):
    # every code but 16 misses its level and every one of the 31 steps misses its size
    figures, lines = failed_lines(tmp_path, RTL, factor * 1.5e-3)
    assert figures["failures"] == 62
    assert all("mV" in line for line in lines)


def test_output_step_within_its_tolerance_passes(tmp_path):
    # 0.05% off the step leaves code 31 0.75% of a step off its level
    assert simulate_rtl(tmp_path, RTL, 1.5e-3 * 1.0005)["failures"] == 0


def test_crossed_bits_break_the_output_steps(tmp_path):
    rtl = slipped(tmp_path, "else             trim <= trim_in;",
                  "else             trim <= {trim_in[4:2], trim_in[0], trim_in[1]};")
    figures, lines = failed_lines(tmp_path, rtl)
    # codes 1 and 2 swap levels, so each step into and out of an odd pair is off
    assert sum("step" in line and "mV" in line for line in lines) == 24


def test_trim_step_of_the_parameters(tmp_path):
    parameters = tmp_path / "ladder_params.txt"
    assert bench.write_parameters(parameters) == 1.5e-3
    text = parameters.read_text()
    for garbled in (text.replace("trim_step 0.0015", "trim_step"), text.replace("trim_step 0.0015\n", ""),
                    text + "trim_step 0.0015\n", text.replace("trim_step 0.0015", "trim_step 0.0")):
        parameters.write_text(garbled)
        with pytest.raises((bench.BenchError, ValueError)):
            bench.read_trim_step(parameters)


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate([RTL] + bench.BENCH, tmp_path)


# the command

def command(tmp_path, *args, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *map(str, args)],
                            capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: int(value) for name, value in figures.items()}


def test_command_adds_both_views(tmp_path):
    # the RTL stands in for the netlist, which the kit's cell models leave alone
    early = slipped(tmp_path, "3'(STRETCH - 1)", "3'(STRETCH - 2)")
    code, figures = command(tmp_path, "--rtl", early, "--netlist", RTL)
    assert code == 0 and figures == {"failures": 8, "unknown_outputs": 0}
    code, figures = command(tmp_path, "--rtl", early, "--netlist", early)
    assert code == 0 and figures == {"failures": 16, "unknown_outputs": 0}
    code, figures = command(tmp_path, "--rtl", RTL, "--netlist", RTL)
    assert code == 0 and figures == {"failures": 0, "unknown_outputs": 0}


def test_compile_error_fails(tmp_path):
    garbled = slipped(tmp_path, "endmodule", "endmodul")
    code, figures = command(tmp_path, "--rtl", garbled, "--netlist", RTL)
    assert code != 0 and figures == {}
    code, figures = command(tmp_path, "--rtl", RTL, "--netlist", garbled)
    assert code != 0 and figures == {}


def test_missing_netlist_fails(tmp_path):
    code, figures = command(tmp_path, "--netlist", tmp_path / "nothing.v")
    assert code != 0 and figures == {}


def test_missing_simulator_fails(tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    code, figures = command(tmp_path, "--netlist", RTL, path=str(bare))
    assert code != 0 and figures == {}
    assert shutil.which("iverilog") is not None
