import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from invox import charge, charge5, model, model5

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "model5_header.spice"
FAULT = ROOT / "tests" / "faults" / "c5i3_unit_missing.patch"
TOLERANCE_DB = 1e-3
FREQS = [1e3, 3.4e3, 8e3]
RIPPLE_LIMIT_DB = 0.15


def bench(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gains_db(folder, values, freqs=FREQS):
    return 20 * np.log10(np.abs(model5.response(folder, values, freqs)))


# against the charge equations

def test_ideal_model_matches_charge_equations(tmp_path):
    found = gains_db(tmp_path, model5.ideal_parameters())
    assert np.max(np.abs(found - charge.gain_db(FREQS, charge5.Ladder5()))) < TOLERANCE_DB


def test_finite_gain_matches_charge_equations(tmp_path):
    gain = (1000.0, 700.0, 1000.0, 1500.0, 1000.0)
    found = gains_db(tmp_path, model5.ideal_parameters(gain=gain))
    expected = charge.gain_db(FREQS, charge5.Ladder5(gain=gain))
    assert np.max(np.abs(found - expected)) < TOLERANCE_DB
    assert np.min(np.abs(expected - charge.gain_db(FREQS, charge5.Ladder5()))) > 5 * TOLERANCE_DB


@pytest.mark.parametrize("name", ["ci3", "c43", "ct5", "c21"])
def test_one_capacitor_doubled_fails_the_comparison(tmp_path, name):
    values = model5.ideal_parameters()
    values[name] *= 2
    found = gains_db(tmp_path, values)
    assert np.max(np.abs(found - charge.gain_db(FREQS, charge5.Ladder5()))) > 10 * TOLERANCE_DB


def test_ripple_matches_charge_equations(tmp_path):
    tones = model.passband_tones()
    ripple = model.ripple_db(model5.response(tmp_path, model5.ideal_parameters(), tones))
    expected = charge.gain_db(tones, charge5.Ladder5())
    assert ripple == pytest.approx(expected.max() - expected.min(), abs=TOLERANCE_DB)
    assert ripple == pytest.approx(0.117, abs=2e-3)


def dc_output(folder, values, trim=model.MID_CODE):
    (_, vout), = model5.run_tones(folder, values, [(0.0, 0.0, 2048, 2000)], trim)
    assert np.ptp(vout) < 1e-9
    return vout[-1]


@pytest.mark.parametrize("integrator", [1, 2, 3, 4, 5])
def test_offset_known_answer(tmp_path, integrator):
    offsets = [0.0] * 5
    offsets[integrator - 1] = 1e-3
    found = dc_output(tmp_path, model5.ideal_parameters(offsets=tuple(offsets)))
    expected = 1e-3 * charge.offset_gains(charge5.Ladder5())[integrator - 1]
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("gain", [1e12, 300.0])
def test_dc_gain_known_answer(tmp_path, gain):
    found = model5.dc_gain(tmp_path, model5.ideal_parameters(gain=(gain,) * 5))
    expected = charge.response(0.0, charge5.Ladder5(gain=(gain,) * 5))[0].real
    assert found == pytest.approx(expected, rel=1e-9)
    if gain < 1e3:
        assert abs(expected - charge.response(0.0, charge5.Ladder5())[0].real) > 1e-4


@pytest.mark.parametrize("code, steps", [(31, 15), (0, -16), (17, 1)])
def test_trim_moves_the_output_by_its_step(tmp_path, code, steps):
    # unequal couplings, so that a wrong product in the trim's DC gain shows
    caps = replace(charge5.Capacitors5(), c43=0.8, c34=1.2, c54=0.9, c21=1.1)
    values = model5.ideal_parameters(caps, trim_step=1.5e-3)
    values["ctop5"] = 0.05e-12
    assert dc_output(tmp_path, values, code) == pytest.approx(steps * 1.5e-3, rel=1e-6)


def test_incomplete_settling_is_applied(tmp_path):
    slow = model5.ideal_parameters(gain=(1000.0,) * 5, gbw=1e5)
    settled = model5.ideal_parameters(gain=(1000.0,) * 5)
    (_, partial), = model5.run_tones(tmp_path, slow, [(1e3, 0.5, 300, 0)])
    (_, full), = model5.run_tones(tmp_path, settled, [(1e3, 0.5, 300, 0)])
    assert np.max(np.abs(full - partial)) > 1e-3


# parameter files and runs that must fail

def test_write_parameters_refuses_the_third_order_set(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model5.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    with pytest.raises(model.ModelError, match="unknown"):
        model5.write_parameters(tmp_path / "p.txt", dict(model5.ideal_parameters(), cz1=1e-12))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ct5 ", "# ct5 "), "ct5 is missing"),
    (lambda text: text.replace("c54 1e-12", "c54 one"), "need a name and one number"),
    (lambda text: text.replace("gain4 1000000000000.0", "gain4 1e12 dB"), "need a name and one number"),
    (lambda text: text + "cz3 1.0\n", "unknown parameter cz3"),
    (lambda text: text + "ci4 1e-12\n", "ci4 given twice"),
    (lambda text: text.replace("ci5 ", "ci5 -"), "negative"),
    (lambda text: text.replace("c43 1e-12", "c43 0.0"), "must be positive"),
    (lambda text: text.replace("gain5 1000000000000.0", "gain5 0.5"), "gain"),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, edit, message):
    path = tmp_path / "parameters.txt"
    model5.write_parameters(path, model5.ideal_parameters())
    text = path.read_text()
    edited = edit(text)
    assert edited != text
    path.write_text(edited)
    with pytest.raises(model.ModelError, match=message):
        model5.run_files(tmp_path, path, [(1e3, 0.5, 16, 0)])


def test_model_stops_without_its_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model5.run_files(tmp_path, tmp_path / "absent.txt", [(1e3, 0.5, 16, 0)])


# capacitor readers on the variant's own cells

UNIT = 1e-12


def test_cells_read_their_design_values():
    values, loads, differences = model5.ladder_capacitors(HEADER)
    caps = charge5.Capacitors5()
    for name in model5.CAPACITORS[:16]:
        assert values[name] == pytest.approx(getattr(caps, name) * UNIT, rel=2e-4), name
    for k in model5.INTEGRATORS:
        assert values[f"csum{k}"] == pytest.approx(15e-15) and values[f"ctop{k}"] == pytest.approx(20e-15)
        assert differences[k] == pytest.approx(0.0, abs=1e-20)
    assert loads == pytest.approx({1: 290e-15, 2: 320e-15, 3: 390e-15, 4: 320e-15, 5: 290e-15})


def test_c5i24_serves_integrators_2_and_4():
    second, _ = model5.cell_capacitors(2, HEADER)
    fourth, _ = model5.cell_capacitors(4, HEADER)
    assert set(second) == {"ci2", "c12", "c32", "csum", "ctop", "load"}
    assert set(fourth) == {"ci4", "c34", "c54", "csum", "ctop", "load"}
    assert fourth["ci4"] == second["ci2"] and fourth["c54"] == second["c32"]


def copy_cells(folder):
    cells = folder / "cells"
    shutil.copytree(ROOT / "cells", cells)
    return cells


def edit_cell(folder, name, edit):
    cells = copy_cells(folder)
    path = cells / f"{name}.spice"
    text = path.read_text()
    edited = edit(text)
    assert edited != text
    path.write_text(edited)
    return cells


def without(*names):
    def edit(text):
        return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names]) + "\n"
    return edit


@pytest.mark.parametrize("cell, edit, message", [
    ("c5i3", without("xcv4p", "xcv4n"), "c43 reads"),
    ("c5i5", without("xctep", "xcten"), "ct5 reads"),
    ("c5i24", without("xcvap", "xcvan"), "c12 reads"),
    # the input array on the other side's top plate
    ("c5i1", lambda text: text.replace("top_p bin_p", "top_n bin_p").replace("top_n bin_n", "top_p bin_n"), "cin reads"),
    ("c5i3", lambda text: text.replace("w=20.2661 l=20.2661", "l=20.2661"), "without w and l"),
    ("c5i5", lambda text: text.replace("cpsp sp vss 15f", "cpsp sp vss 15q"), "capacitance"),
    ("c5i24", lambda text: text.replace(".subckt c5i24", ".subckt c5i42"), "one .subckt"),
])
def test_cell_reader_refuses_bad_cells(tmp_path, cell, edit, message):
    cells = edit_cell(tmp_path, cell, edit)
    with pytest.raises(model.ModelError, match=message):
        model5.ladder_capacitors(HEADER, cells)


def test_a_missing_cell_file_fails(tmp_path):
    cells = copy_cells(tmp_path)
    (cells / "c5i5.spice").unlink()
    with pytest.raises(OSError):
        model5.ladder_capacitors(HEADER, cells)


def ripple_of(values):
    return charge.ripple_db(300.0, 3400.0, charge5.Ladder5(model5.charge_capacitors(values)))


def test_planted_missing_unit_is_seen_and_fails_the_ripple(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug")
    cells = copy_cells(tmp_path)
    run = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    clean, _, _ = model5.ladder_capacitors(HEADER)
    faulty, _, _ = model5.ladder_capacitors(HEADER, cells)
    assert clean["ci3"] - faulty["ci3"] == pytest.approx(UNIT, rel=2e-4)
    assert {name: faulty[name] for name in faulty if name != "ci3"} == {name: clean[name] for name in clean if name != "ci3"}
    assert ripple_of(clean) < RIPPLE_LIMIT_DB < ripple_of(faulty)
    assert ripple_of(faulty) == pytest.approx(0.234, abs=2e-3)


# OTA deck and loads

def test_transfer_loads_follow_the_phases():
    values = model5.ideal_parameters()
    values.update(csum3=15e-15, ctop3=20e-15)
    loads = model5.transfer_loads(values, {1: 1e-13, 2: 2e-13, 3: 3e-13, 4: 4e-13, 5: 5e-13})
    assert loads[1] == pytest.approx((7.8713e-12, 3.0234e-12, 1e-13))
    assert loads[2] == pytest.approx((8.2158e-12, 2e-12, 2e-13))
    assert loads[3] == pytest.approx((11.8336e-12, 2.035e-12, 3e-13))
    assert loads[4] == pytest.approx((8.2158e-12, 2e-12, 4e-13))
    assert loads[5] == pytest.approx((6.8713e-12, 2e-12, 5e-13 + model.NEXT_STAGE_F))
    assert model5.feedback_factor(values, 1) == pytest.approx(7.8713 / (6.8713 + 4.0234))


def test_ota_deck_holds_five_otas_on_bias5():
    values = model5.ideal_parameters()
    loads = model5.transfer_loads(values, {k: 3e-13 for k in model5.INTEGRATORS})
    deck = model.ota_deck("/h/header.spice", "/n/cells.spice", loads, model5.BIAS)
    assert "\nxbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ibt bias5\n" in deck
    for k in model5.INTEGRATORS:
        assert f"\nxota{k} vdd 0 inp{k} inn{k} outp{k} outn{k} cmfb{k} vbcm{k} ib{k} " in deck
        assert f'echo "ota{k}_gbw_hz = $&gbw{k}"' in deck


def ota_log(skip=None):
    lines = []
    for k in model5.INTEGRATORS:
        figures = {"gain_db": 77.6, "gbw_hz": 2.6e6 + k, "cgg_f": 2.2e-13, "offset_v": 1e-5 * k}
        lines += [f"ota{k}_{name} = {value}" for name, value in figures.items() if (k, name) != skip]
    return "\n".join(lines) + "\n"


def test_read_ota_log_reads_five_and_refuses_a_missing_one():
    figures = model.read_ota_log(ota_log(), model5.INTEGRATORS)
    assert figures[5]["gbw_hz"] == 2.6e6 + 5 and figures[4]["offset_v"] == pytest.approx(4e-5)
    with pytest.raises(model.ModelError, match="ota5_offset_v"):
        model.read_ota_log(ota_log(skip=(5, "offset_v")), model5.INTEGRATORS)


# response table

def test_response_table_known_answer(tmp_path):
    path = tmp_path / "response.csv"
    model5.write_response(path, [1000.0, 64000.0 / 3], [1.0, 0.1])
    lines = path.read_text().splitlines()
    assert lines[0] == "frequency_hz,gain_db,held_gain_db"
    assert lines[1] == "1000.0,0.0000,-0.0009"
    # the hold's sinc at a sixth of the clock is 3 / pi
    assert lines[2] == f"21333.3,-20.0000,{-20 + 20 * math.log10(3 / math.pi):.4f}"


@pytest.mark.parametrize("gains", [[1.0], [1.0, 0.0], [1.0, math.nan]])
def test_response_table_refuses_short_or_bad_gains(tmp_path, gains):
    with pytest.raises(model.ModelError):
        model5.write_response(tmp_path / "response.csv", [1000.0, 2000.0], gains)
    assert not (tmp_path / "response.csv").exists()


# the benches

def test_model_check_gain_of_charge_equations_with_hold(tmp_path):
    model_check = bench("model_check")
    found = model_check.model_gain5(tmp_path, model5.ideal_parameters())
    assert found == pytest.approx(charge.gain_db(1e3, charge5.Ladder5(), hold=True)[0], abs=2e-4)


def test_variant_passband_deck_includes_header_and_netlist_after_the_title():
    model_check = bench("model_check")
    deck = model_check.passband_deck("/h/header.spice", "/n/cells.spice", model_check.PASSBAND5).splitlines()
    source = (ROOT / "benches" / "cheb5" / "passband.sp").read_text().splitlines()
    assert deck[0] == source[0]
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert deck[3:] == source[1:]


def run_bench(tmp_path, script, arguments, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    (tmp_path / "model5_kit").mkdir(exist_ok=True)
    shutil.copy(CASES / "model5_kit" / "parameters_cap_nom.spice", tmp_path / "model5_kit")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaf cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{script}.py")] + arguments,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("script", ["model", "model_check"])
def test_variant_bench_fails_on_a_bad_header(tmp_path, script):
    run = run_bench(tmp_path, script, ["cheb5"], HEADER.read_text().replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    assert run.returncode != 0 and "Monte Carlo" in run.stderr
    assert " = " not in run.stdout


@pytest.mark.parametrize("script", ["model", "model_check"])
def test_bench_refuses_an_unknown_variant(tmp_path, script):
    run = run_bench(tmp_path, script, ["cheb7"], HEADER.read_text())
    assert run.returncode != 0 and "cheb7" in run.stderr
    assert " = " not in run.stdout
