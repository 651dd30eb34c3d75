import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from invox import charge, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "model_header.spice"
UNIT = 2.3e-13
TOLERANCE_DB = 1e-3


def bench(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gains_db(folder, values, freqs):
    return 20 * np.log10(np.abs(model.response(folder, values, freqs)))


# against the charge equations

def test_ideal_model_matches_charge_equations(tmp_path):
    freqs = [1e3, 3.4e3]
    found = gains_db(tmp_path, model.ideal_parameters(), freqs)
    assert np.max(np.abs(found - charge.gain_db(freqs))) < TOLERANCE_DB


def test_finite_gain_matches_charge_equations(tmp_path):
    freqs = [1e3, 3.4e3]
    gain = (1000.0, 1000.0, 1000.0)
    found = gains_db(tmp_path, model.ideal_parameters(gain=gain), freqs)
    expected = charge.gain_db(freqs, charge.Ladder(gain=gain))
    assert np.max(np.abs(found - expected)) < TOLERANCE_DB
    # the loss itself is far above the tolerance, so the gain is really applied
    assert np.min(np.abs(expected - charge.gain_db(freqs))) > 20 * TOLERANCE_DB


@pytest.mark.parametrize("name", ["ci2", "cz1", "c32"])
def test_one_capacitor_doubled_fails_the_comparison(tmp_path, name):
    freqs = [1e3, 3.4e3]
    values = model.ideal_parameters()
    values[name] *= 2
    found = gains_db(tmp_path, values, freqs)
    assert np.max(np.abs(found - charge.gain_db(freqs))) > 10 * TOLERANCE_DB


def test_gain_doubled_fails_the_comparison(tmp_path):
    freqs = [1e3, 3.4e3]
    found = gains_db(tmp_path, model.ideal_parameters(gain=(2000.0, 1000.0, 1000.0)), freqs)
    expected = charge.gain_db(freqs, charge.Ladder(gain=(1000.0, 1000.0, 1000.0)))
    assert np.max(np.abs(found - expected)) > 5 * TOLERANCE_DB


def test_ripple_matches_charge_equations(tmp_path):
    gains = model.response(tmp_path, model.ideal_parameters(), model.passband_tones())
    expected = charge.gain_db(model.passband_tones())
    assert model.ripple_db(gains) == pytest.approx(expected.max() - expected.min(), abs=TOLERANCE_DB)


def dc_output(folder, values, trim=model.MID_CODE):
    (_, vout), = model.run_tones(folder, values, [(0.0, 0.0, 1024, 1000)], trim)
    assert np.ptp(vout) < 1e-9
    return vout[-1]


@pytest.mark.parametrize("integrator", [1, 2, 3])
def test_offset_known_answer(tmp_path, integrator):
    # charge.py's DC output per volt of each OTA's input offset, with its sign
    offsets = [0.0, 0.0, 0.0]
    offsets[integrator - 1] = 1e-3
    found = dc_output(tmp_path, model.ideal_parameters(offsets=tuple(offsets)))
    expected = 1e-3 * charge.offset_gains()[integrator - 1]
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("code, steps", [(31, 15), (0, -16), (17, 1)])
def test_trim_moves_the_output_by_its_step(tmp_path, code, steps):
    values = model.ideal_parameters(trim_step=1.5e-3)
    assert dc_output(tmp_path, values, code) == pytest.approx(steps * 1.5e-3, rel=1e-6)


def reference_outputs(values, vin):
    """The model's update written out in numpy, one period at a time, from a zero state."""
    v = values

    def target(k, state, charge_in, far):
        ci, cz = v[f"ci{k}"], {1: v["cz1"], 2: 0.0, 3: v["cz3"]}[k]
        cself = v["ct1"] if k == 1 else 0.0
        switched = {1: v["cin"] + v["ct1"] + v["c21"], 2: v["c12"] + v["c32"], 3: v["c23"] + v["ct3"]}[k]
        static = ci + cz
        a = v[f"gain{k}"]
        denominator = ci + cself + (static + switched) / a
        base = (ci * state + static * state / a + cz * far + charge_in) / denominator
        residue = math.exp(-v["settle_time"] * 2 * math.pi * v[f"gbw{k}"] * (ci + cself) / (static + switched))
        return base, -cz / denominator, residue

    # the first period falls in the reset, which ends 10 us after the start
    v1 = v2 = v3 = 0.0
    out = [0.0]
    for sample in vin[1:]:
        base1, slope1, residue1 = target(1, v1, v["cin"] * sample - v["c21"] * v2, -v3)
        base3, slope3, residue3 = target(3, v3, v["c23"] * v2 - v["ct3"] * v3, -v1)
        final1 = (base1 - slope1 * base3) / (1 - slope1 * slope3)
        final3 = (base3 - slope3 * base1) / (1 - slope1 * slope3)
        v1 = final1 + residue1 * (v1 - final1)
        v3 = final3 + residue3 * (v3 - final3)
        base2, _, residue2 = target(2, v2, v["c12"] * v1 - v["c32"] * v3, 0.0)
        v2 = base2 + residue2 * (v2 - base2)
        out.append(v3)
    return np.array(out)


def test_incomplete_settling_known_answer(tmp_path):
    # a GBW that leaves about a fifth of each step, so that the settling term dominates the error
    values = model.ideal_parameters(gain=(1000.0, 1000.0, 1000.0), gbw=1e5)
    (vin, vout), = model.run_tones(tmp_path, values, [(1e3, 0.5, 300, 0)])
    assert vout == pytest.approx(reference_outputs(values, vin), rel=1e-9, abs=1e-12)
    settled = model.ideal_parameters(gain=(1000.0, 1000.0, 1000.0))
    (_, full), = model.run_tones(tmp_path, settled, [(1e3, 0.5, 300, 0)])
    assert np.max(np.abs(full - vout)) > 1e-3


# parameter files and runs that must fail

def test_write_parameters_refuses_a_wrong_set(tmp_path):
    values = model.ideal_parameters()
    missing = dict(values)
    del missing["ct3"]
    with pytest.raises(model.ModelError, match="missing"):
        model.write_parameters(tmp_path / "p.txt", missing)
    with pytest.raises(model.ModelError, match="unknown"):
        model.write_parameters(tmp_path / "p.txt", dict(values, cfoo=1.0))
    with pytest.raises(model.ModelError, match="finite"):
        model.write_parameters(tmp_path / "p.txt", dict(values, ci1=math.nan))
    with pytest.raises(model.ModelError, match="number"):
        model.write_parameters(tmp_path / "p.txt", dict(values, ci1="7p"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ct3 ", "# ct3 "), "ct3 is missing"),
    (lambda text: text.replace("ct3 1e-12", "ct3 one"), "need a name and one number"),
    (lambda text: text.replace("ct3 1e-12", "ct3 1e-12x"), "need a name and one number"),
    (lambda text: text + "cfoo 1.0\n", "unknown parameter cfoo"),
    (lambda text: text + "ct3 1e-12\n", "ct3 given twice"),
    (lambda text: text.replace("ci1 ", "ci1 -"), "negative"),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, edit, message):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, model.ideal_parameters())
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.run_files(tmp_path, path, [(1e3, 0.5, 16, 0)])


def test_model_stops_without_its_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run_files(tmp_path, tmp_path / "absent.txt", [(1e3, 0.5, 16, 0)])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.compile_model(tmp_path / "fresh")


def test_read_samples_refuses_garbled_and_short_files(tmp_path):
    tones = [(1e3, 0.5, 4, 2)]
    path = tmp_path / "samples.txt"
    path.write_text("0 2 0.1 0.2\n0 3 0.1 0.2\n")
    assert len(model.read_samples(path, tones)[0][0]) == 2
    path.write_text("0 2 0.1 0.2\n")
    with pytest.raises(model.ModelError, match="periods"):
        model.read_samples(path, tones)
    path.write_text("0 2 0.1 0.2\n0 3 0.1 x\n")
    with pytest.raises(model.ModelError, match="not 'tone"):
        model.read_samples(path, tones)
    path.write_text("0 2 0.1 0.2\n0 3 0.1 nan\n")
    with pytest.raises(model.ModelError, match="finite"):
        model.read_samples(path, tones)
    with pytest.raises(model.ModelError, match="no samples"):
        model.read_samples(tmp_path / "absent.txt", tones)


# measurement helpers

def test_tone_gain_known_answer():
    n = np.arange(128)
    vin = np.sin(2 * np.pi * 1e3 * n * model.PERIOD)
    vout = 0.5 * np.sin(2 * np.pi * 1e3 * n * model.PERIOD - 0.3)
    gain = model.tone_gain(vin, vout, 1e3)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(gain) == pytest.approx(-0.3, abs=1e-9)
    with pytest.raises(model.ModelError, match="no input"):
        model.tone_gain(np.zeros(128), vout, 1e3)


def test_ripple_takes_max_minus_min_in_either_order():
    gains = [1.0, 10 ** (0.2 / 20), 10 ** (-0.1 / 20)]
    assert model.ripple_db(gains) == pytest.approx(0.3)
    assert model.ripple_db(gains[::-1]) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.ripple_db([1.0])


def test_window_holds_whole_periods():
    assert model.window_periods(1e3) == 128
    assert model.window_periods(350.0) == 2560
    assert model.window_periods(12e3) == 128
    for freq in (350.0, 3400.0, 3350.0):
        periods = model.window_periods(freq)
        assert periods * freq / model.CLOCK_HZ == pytest.approx(round(periods * freq / model.CLOCK_HZ), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.window_periods(1000.3)
    with pytest.raises(model.ModelError):
        model.window_periods(70e3)


# capacitor readers

def test_mim_coefficients_known_answer(tmp_path):
    area, extension = model.mim_coefficients(HEADER)
    assert area == pytest.approx(2.3e-15) and extension == pytest.approx(0.15)
    assert model.mim_farads(9.85, 9.85, (area, extension)) == pytest.approx(UNIT)
    # the corner factor scales the shift
    nominal = tmp_path / "header.spice"
    kit = CASES / "model_kit" / "parameters_cap_high.spice"
    nominal.write_text(HEADER.read_text().replace("corner_factor=1", "corner_factor=0")
                       .replace("model_kit/parameters_cap_high.spice", str(kit)))
    assert model.mim_coefficients(nominal) == pytest.approx((2e-15, 0.1))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), "Monte Carlo"),
    (lambda text: text.replace(".param corner_factor=1\n", ""), "corner_factor"),
    (lambda text: text.replace(".include", "* .include"), "parameters_cap"),
    (lambda text: text + ".include parameters_cap_low.spice\n", "parameters_cap"),
])
def test_mim_coefficients_refuse_a_bad_header(tmp_path, edit, message):
    (tmp_path / "model_kit").mkdir()
    (tmp_path / "model_kit" / "parameters_cap_high.spice").write_text(
        (CASES / "model_kit" / "parameters_cap_high.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(edit(HEADER.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.mim_coefficients(header)


def test_garbled_coefficient_file_fails(tmp_path):
    (tmp_path / "model_kit").mkdir()
    kit = (CASES / "model_kit" / "parameters_cap_high.spice").read_text()
    (tmp_path / "model_kit" / "parameters_cap_high.spice").write_text(kit.replace("2e-15+", "2e-15*"))
    header = tmp_path / "header.spice"
    header.write_text(HEADER.read_text())
    with pytest.raises(model.ModelError, match="sw_cap_mim_ca"):
        model.mim_coefficients(header)


def read_case(name, integrator, text=None):
    text = text if text is not None else (CASES / name).read_text()
    lines = model.subcircuit(text, f"integ{integrator}")
    return model.integrator_capacitors(lines, integrator, model.mim_coefficients(HEADER))


def test_schematic_cell_known_answer():
    values, difference = read_case("model_integ1.spice", 1)
    expected = {"ci1": 2 * UNIT + 1.5e-15, "cz1": UNIT, "cin": UNIT, "ct1": UNIT, "c21": UNIT,
                "csum": 16e-15, "ctop": 20e-15, "load": 300e-15}
    assert values == pytest.approx(expected, rel=1e-9)
    assert difference == pytest.approx(3e-15)


def test_extracted_cell_known_answer():
    values, difference = read_case("model_integ2_extracted.spice", 2)
    expected = {"ci2": 2 * UNIT + 11e-15, "c12": UNIT - 0.4e-15, "c32": UNIT,
                "csum": 26e-15, "ctop": 26e-15, "load": 102e-15}
    assert values == pytest.approx(expected, rel=1e-9)
    assert difference == pytest.approx(0.0, abs=1e-20)


def test_integrating_capacitor_reads_the_mean_of_the_sides():
    text = (CASES / "model_integ1.spice").read_text().replace("xcip2 sp v1p", "xcip2 sp vss")
    values, _ = read_case("", 1, text)
    assert values["ci1"] == pytest.approx((UNIT + 3e-15 + 2 * UNIT) / 2)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xczp sp v3n", "xczp sp v3p").replace("xczn sn v3p", "xczn sn v3n"), "cz1"),
    (lambda text: text.replace("w=9.85 l=9.85 m=2", "l=9.85 m=2"), "without w and l"),
    (lambda text: text.replace("cpsp sp vss 15f", "cpsp sp vss 15q"), "capacitance"),
    (lambda text: text.replace(".subckt integ1", ".subckt integ9"), "one .subckt"),
])
def test_cell_reader_refuses_bad_cells(edit, message):
    with pytest.raises(model.ModelError, match=message):
        read_case("", 1, edit((CASES / "model_integ1.spice").read_text()))


def test_integ2_must_come_from_the_netlist():
    with pytest.raises(model.ModelError, match="netlist"):
        model.cell_capacitors(2, HEADER, None)


# OTA deck and its log

def ota_log(values=None):
    lines = []
    for k in (1, 2, 3):
        figures = {"gain_db": 77.6, "gbw_hz": 2.5e6 + k, "cgg_f": 2.2e-13, "offset_v": 1e-5 * k}
        figures.update((values or {}).get(k, {}))
        lines += [f"ota{k}_{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_read_ota_log_known_answer():
    figures = model.read_ota_log(ota_log())
    assert figures[2]["gbw_hz"] == 2.5e6 + 2 and figures[3]["offset_v"] == pytest.approx(3e-5)


@pytest.mark.parametrize("text", [
    ota_log().replace("ota2_gbw_hz", "ota2_gbw"),
    ota_log().replace("= 77.6", "= nan", 1),
    ota_log({2: {"gbw_hz": "$&gbw2"}}),
    ota_log({1: {"gain_db": 3.0}}),
    ota_log() + "ota1_gain_db = 70\n",
])
def test_read_ota_log_refuses_missing_or_garbled_figures(text):
    with pytest.raises(model.ModelError):
        model.read_ota_log(text)


def test_transfer_loads_follow_the_phases():
    values = model.ideal_parameters()
    loads = model.transfer_loads(values, {1: 1e-13, 2: 2e-13, 3: 3e-13})
    assert loads[1] == pytest.approx((8.3824e-12, 0.8785e-12 + 3.0234e-12, 1e-13 + 0.8785e-12))
    assert loads[2] == pytest.approx((6.0456e-12, 2e-12, 2e-13))
    assert loads[3] == pytest.approx((7.3824e-12, 2.8785e-12, 3e-13 + 0.8785e-12 + 2e-12))
    assert model.feedback_factor(values, 1) == pytest.approx(8.3824 / (8.3824 + 3.9019))


# the benches

def test_staircase_holds_each_sample_for_a_period():
    model_check = bench("model_check")
    time, values = model_check.staircase([1.0, 2.0], period=1.0, edge=0.01)
    assert np.interp([0.4, 0.52, 1.4, 1.52, 2.4], time, values) == pytest.approx([0, 1, 1, 2, 2])
    assert time[-1] == pytest.approx(2.5)


def test_model_check_gain_of_charge_equations_with_hold(tmp_path):
    model_check = bench("model_check")
    found = model_check.model_gain(tmp_path, model.ideal_parameters())
    assert found == pytest.approx(charge.gain_db(1e3, hold=True)[0], abs=2e-4)


def test_passband_deck_includes_header_and_netlist_after_the_title():
    deck = bench("model_check").passband_deck("/h/header.spice", "/n/cells.spice").splitlines()
    source = (ROOT / "benches" / "passband.sp").read_text().splitlines()
    assert deck[0] == source[0]
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert deck[3:] == source[1:]


@pytest.mark.parametrize("script", ["model", "model_check"])
def test_bench_fails_on_a_bad_header(tmp_path, script):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.read_text().replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_integ2_extracted.spice").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{script}.py")], capture_output=True,
                         text=True, env=environment)
    assert run.returncode != 0 and "Monte Carlo" in run.stderr
    assert " = " not in run.stdout


def test_capacitor_mismatch_is_seen(tmp_path):
    assert not model.capacitor_mismatch(HEADER)
    header = tmp_path / "header.spice"
    header.write_text(HEADER.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    assert model.capacitor_mismatch(header)
    header.write_text(HEADER.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=on"))
    with pytest.raises(model.ModelError):
        model.capacitor_mismatch(header)


def test_print_figures_prints_each_value(capsys):
    model.print_figures({"ripple_db": 0.17449, "model_gain_1k_db": -0.5})
    assert capsys.readouterr().out == "ripple_db = 0.1745\nmodel_gain_1k_db = -0.5000\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_print_figures_refuses_a_figure_that_is_not_finite(capsys, bad):
    with pytest.raises(model.ModelError, match="gain_error_db"):
        model.print_figures({"ripple_db": 0.1, "gain_error_db": bad})
    assert capsys.readouterr().out == ""
