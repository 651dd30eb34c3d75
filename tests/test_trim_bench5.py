import importlib.util
import pathlib

import numpy as np
import pytest

from invox import charge, charge5, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_bench = load("trim_bench", ROOT / "benches" / "trim.py")
tone = load("tone", ROOT / "benches" / "tone.py")
fixtures = load("fixtures", ROOT / "tests" / "test_fixtures.py")
CHEB5 = trim_bench.FILTERS["cheb5"]
PERIOD = trim_bench.PERIOD
# the integrators leave reset 9.7 periods after rst_n rises at 10 us
RELEASED = 10e-6 + 9.75 * PERIOD


# timing

def test_times_known_answer():
    assert trim_bench.SETTLE5 == tone.SETTLE5
    assert CHEB5.step_at == pytest.approx(232 * PERIOD)
    assert CHEB5.choose_stop == pytest.approx(455 * PERIOD)
    assert CHEB5.hold_stop == pytest.approx(456 * PERIOD)


def test_windows_are_whole_clock_periods_before_each_change():
    for windows, stop, lengths in ((CHEB5.choose_windows, CHEB5.choose_stop, (10, 10)),
                                   (CHEB5.hold_windows, CHEB5.hold_stop, (10, 10))):
        for (start, end), length in zip(windows, lengths):
            assert (end - start) / PERIOD == pytest.approx(length)
            assert start / PERIOD == pytest.approx(round(start / PERIOD))
        assert windows[0][1] == pytest.approx(CHEB5.step_at)
        assert windows[1][1] == pytest.approx(stop)


def test_release_settles_before_the_first_window():
    # 0.1% of the slowest pair's ringing is left 1.631 ms after a step on the input
    opens = CHEB5.choose_windows[0][0]
    assert opens - RELEASED >= charge5.settle_time(1e-3)
    assert CHEB5.hold_windows[0][0] == pytest.approx(opens)
    # the worst OTA as the offset's entry point leaves under 0.15 mV of a 100 mV offset
    worst = max(charge5.mode_envelope(opens - RELEASED, column=column) for column in range(6))
    assert worst * trim.OFFSET_LIMIT_MV < 0.15


def test_code_step_settles_before_the_second_window():
    # the code lands within a period of the step and enters at the fifth OTA (column 5); the largest
    # step is from code 16 to 31 at twice the nominal slope
    landed = CHEB5.step_at + PERIOD
    opens = CHEB5.choose_windows[1][0]
    assert opens - landed == pytest.approx(trim_bench.SETTLE5)
    step_mv = (trim.LAST_CODE - trim.MID_CODE) * trim.SLOPE_MV * trim.SLOPE_SPREAD[1]
    assert charge5.mode_envelope(opens - landed, column=5) * step_mv < 0.05


def test_supply_step_settles_in_the_hold_window():
    # A step entering at any OTA, from the end of the 10 us supply ramp, is within 0.12% of its final
    # value through the last window (0.118% at worst), 1.4 uV of the 1.14 mV that 50 dB allows for 0.36 V.
    periods = 400
    ladder = charge5.Ladder5()
    first = int((CHEB5.hold_windows[1][0] - CHEB5.step_at - 10e-6) / PERIOD)
    last = int(round((CHEB5.hold_stop - CHEB5.step_at) / PERIOD))
    for column in range(6):
        charges = np.zeros((periods, 5))
        if column:
            charges[:, column - 1] = 1e-12
        out = charge.simulate(np.ones(periods) if column == 0 else np.zeros(periods), ladder, charges)
        left = np.max(np.abs(out[first:last + 1] - out[-1])) / abs(out[-1])
        assert left < 1.2e-3, f"column {column}: {left:.5f} of the step left"
    assert 0.36 * 10 ** (-50 / 20) * 1.2e-3 < 1.4e-6


def test_a_sample_simulates_10_7_ms():
    # one choose run and two hold runs, each from time zero
    simulated = CHEB5.choose_stop + 2 * CHEB5.hold_stop
    assert simulated == pytest.approx(1367 * PERIOD)


# deck text

@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return trim_bench.deck_text(CHEB5, "choose", 27, 1.62, 1.98, 16, 31, CHEB5.choose_stop, tmp_path / "choose.txt")


def params(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            found.update(item.split("=", 1) for item in line.split()[1:])
    return found


def test_deck_takes_the_variant_fixture_and_its_times(deck):
    lines = deck.splitlines()
    assert lines[0] == "trim choose"
    assert ".include $ROOT/benches/cheb5/fixture.spice" in lines
    assert "ladder_fixture" not in deck
    values = params(deck)
    assert float(values["tsupply"]) == pytest.approx(CHEB5.step_at)
    assert float(values["tcode"]) == pytest.approx(CHEB5.step_at)
    assert (values["vdd"], values["vstart"], values["vdd2"]) == ("1.62", "1.62", "1.98")
    assert [values[f"b{k}"] for k in range(4, -1, -1)] == ["1", "0", "0", "0", "0"]
    assert [values[f"c{k}"] for k in range(4, -1, -1)] == ["1", "1", "1", "1", "1"]
    # the run ends just past the last window, which the wave file's 7 digits must still reach
    tran = next(line for line in lines if line.startswith("tran"))
    end = float(tran.split()[2])
    assert CHEB5.choose_stop + PERIOD / 10 < end < CHEB5.choose_stop + PERIOD / 4
    assert float(f"{end:.6e}") > CHEB5.choose_stop


def test_deck_has_no_input_tone(deck):
    values = params(deck)
    assert values["ain"] == "0" and values["ain2"] == "0" and values["ripple"] == "0"


def test_deck_reaches_ladder5_and_one_cosimulated_ladder_ctrl(deck):
    text = "\n".join(line for line in deck.splitlines() if line.split()[:1] != [".include"] or "$ROOT" in line)
    found = fixtures.definitions(text, "benches/trim.py cheb5")
    names = [name for name, _, _ in found]
    assert "ladder5" in names and "ladder3" not in names
    assert [entry[1] for entry in fixtures.ladder_ctrl(found)] == [fixtures.COSIM]


def test_ladder3_deck_holds_its_second_tone_at_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    text = trim_bench.deck_text(trim_bench.FILTERS["ladder3"], "hold_85", 85, 1.62, 1.98, 14, 14,
                                trim_bench.HOLD_STOP, tmp_path / "w.txt")
    assert ".include $ROOT/benches/ladder_fixture.spice" in text and "cheb5" not in text
    assert float(params(text)["tsupply"]) == pytest.approx(trim_bench.STEP_AT)
    # both tones of the input at zero, the supply step at its time
    step = f"{trim_bench.STEP_AT}"
    assert text.splitlines()[5] == (f".param ain=0 fin=1k ain2=0 fin2=12k ripple=0 fripple=1k vstart=1.62 tramp=1u "
                                    f"release=10u tsupply={step} vdd2=1.98")
    assert f"tran 100n {trim_bench.HOLD_STOP} 0 500n" in text.splitlines()


# the command

def run_main(monkeypatch, tmp_path, argv, offsets):
    calls = []

    def simulate(folder, name, temp, vdd, vdd2, code, code_after, stop, windows, filter_):
        calls.append((name, code, code_after, stop, filter_))
        return offsets[name]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    trim_bench.main(argv)
    return calls


OFFSETS = {"choose": (3.0, 25.5), "hold_-40": (-1.0, 2.5), "hold_85": (0.5, -4.0)}


def test_cheb5_mode_known_answer(monkeypatch, tmp_path, capsys):
    # 3 mV at code 16 and 1.5 mV a code: code 14
    calls = run_main(monkeypatch, tmp_path, ["cheb5"], OFFSETS)
    assert [call[0] for call in calls] == ["choose", "hold_-40", "hold_85"]
    assert all(call[4] is CHEB5 for call in calls)
    assert [call[3] for call in calls] == [CHEB5.choose_stop, CHEB5.hold_stop, CHEB5.hold_stop]
    assert calls[0][1:3] == (16, 31) and calls[1][1:3] == (14, 14)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"offset_untrimmed_mv": "3.0000", "offset_trimmed_mv": "4.0000", "trim_code": "14",
                       "trim_slope_mv": "1.5000"}


def test_worst_hold_offset_in_either_run(monkeypatch, tmp_path, capsys):
    swapped = dict(OFFSETS, **{"hold_-40": OFFSETS["hold_85"], "hold_85": OFFSETS["hold_-40"]})
    for offsets in (OFFSETS, swapped):
        run_main(monkeypatch, tmp_path, ["cheb5"], offsets)
        assert "offset_trimmed_mv = 4.0000" in capsys.readouterr().out


def test_no_argument_trims_ladder3(monkeypatch, tmp_path):
    calls = run_main(monkeypatch, tmp_path, [], OFFSETS)
    assert all(call[4] is trim_bench.FILTERS["ladder3"] for call in calls)
    assert calls[0][3] == trim_bench.CHOOSE_STOP


@pytest.mark.parametrize("argv", [["nokit"], ["cheb5", "cheb5"], ["CHEB5"]])
def test_unknown_filter_fails(monkeypatch, tmp_path, argv):
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, argv, OFFSETS)
    assert stop.value.code not in (0, None)


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setattr(trim_bench.subprocess, "run", lambda *args, **kwargs: type("Run", (), {"returncode": 0})())
    with pytest.raises((SystemExit, FileNotFoundError)):
        trim_bench.simulate(tmp_path, "choose", 27, 1.8, 1.8, 16, 31, CHEB5.choose_stop, CHEB5.choose_windows,
                            CHEB5)
