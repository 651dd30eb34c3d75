#!/usr/bin/env python3
"""ladder_ctrl's self-checking bench in Icarus, on its RTL and on the flow's synthesised netlist."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invox import model, trim  # noqa: E402

RTL = [ROOT / "rtl" / "ladder_ctrl.sv"]
BENCH = [ROOT / "model" / "integrator.sv", ROOT / "model" / "ladder3_model.sv", ROOT / "benches" / "logic_tb.sv"]
TOP = "ladder_ctrl_tb"
NETLIST = pathlib.Path("results") / "sky130hd" / "ladder_ctrl" / "base" / "1_2_yosys.v"
# the kit's cell models without timing checks, every cell one unit of delay
CELL_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
SUMMARY = ("checks", "failures", "unknown_outputs")
# as in the bench
STEP_TOLERANCE = 0.01


class BenchError(Exception):
    pass


def cell_models():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def run(command, what):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out")
    if result.returncode:
        raise BenchError(f"{what} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def write_parameters(path):
    """The model's parameters: charge.py's ladder with ideal OTAs and the nominal trim step; returns the step."""
    model.write_parameters(path, model.ideal_parameters(trim_step=trim.SLOPE_MV * 1e-3))
    return read_trim_step(path)


def read_trim_step(path):
    steps = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.startswith("trim_step ")]
    if len(steps) != 1 or len(steps[0]) != 2:
        raise BenchError(f"{path} gives no single trim_step")
    step = float(steps[0][1])
    if step == 0 or step != step:
        raise BenchError(f"{path} gives a trim_step of {step}")
    return step


def simulate(sources, folder, defines=(), parameters=None, trim_step=None):
    """The bench's output for one view: compile, then run with the model's parameters and the expected step."""
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise BenchError(f"{source} is missing")
    image = pathlib.Path(folder) / "bench.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", image] + [f"-D{define}" for define in defines] + list(sources)
    run(command, "iverilog")
    command = ["vvp", "-n", image]
    if parameters is not None:
        command += [f"+ladder_params={parameters}", f"+trim_step={trim_step!r}"]
    return run(command, "vvp")


def parse(output):
    """{checks, failures, unknown_outputs} from the bench's output; every line must be known."""
    figures, failed = {}, 0
    for line in output.splitlines():
        if not line.strip():
            continue
        if line.startswith("FAIL at "):
            failed += 1
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match[1] not in SUMMARY:
            raise BenchError(f"unparsed line: {line!r}")
        if match[1] in figures:
            raise BenchError(f"{match[1]} printed twice")
        figures[match[1]] = int(match[2])
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise BenchError("the bench did not finish: no " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError("the bench ran no check")
    if failed != figures["failures"]:
        raise BenchError(f"{failed} failures listed against {figures['failures']} counted")
    return figures


def synthesise(work):
    if subprocess.run([str(ROOT / "flow" / "run.sh"), str(work), "synth"]).returncode:
        raise BenchError("synthesis failed")
    return work / NETLIST


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=pathlib.Path, nargs="+", default=RTL, help="RTL in place of the design's")
    parser.add_argument("--netlist", type=pathlib.Path, help="a synthesised netlist, in place of synthesising")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    results = {}
    try:
        for view in ("rtl", "netlist"):
            (folder / view).mkdir(parents=True, exist_ok=True)
        parameters = folder / "ladder_params.txt"
        step = write_parameters(parameters)
        results["rtl"] = parse(simulate(args.rtl + BENCH, folder / "rtl", (), parameters, step))
        netlist = args.netlist or synthesise(folder / "flow")
        results["netlist"] = parse(simulate(cell_models() + [netlist] + BENCH, folder / "netlist", CELL_DEFINES,
                                            parameters, step))
        if results["rtl"]["checks"] != results["netlist"]["checks"]:
            raise BenchError("the RTL and the netlist ran different numbers of checks")
    except (BenchError, model.ModelError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")

    print(f"logic: model output step {step * 1e3:.4f} mV a code, held within {STEP_TOLERANCE:.0%} of a step")
    for view, figures in results.items():
        print(f"logic: {view}, {figures['checks']} checks, {figures['failures']} failed, "
              f"{figures['unknown_outputs']} outputs unknown after reset")
    print(f"failures = {sum(figures['failures'] for figures in results.values())}")
    print(f"unknown_outputs = {sum(figures['unknown_outputs'] for figures in results.values())}")


if __name__ == "__main__":
    main()
