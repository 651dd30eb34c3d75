import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def parse(text):
    return dict(item.split("=") for item in text.split())


def test_bits_known_answer():
    # 16 is 10000 and 19 is 10011, msb on b4 and c4
    bits = parse(trim_bench.bits(16, 19))
    assert [bits[f"b{k}"] for k in range(4, -1, -1)] == ["1", "0", "0", "0", "0"]
    assert [bits[f"c{k}"] for k in range(4, -1, -1)] == ["1", "0", "0", "1", "1"]


def test_bits_order_is_not_swapped():
    # 4 and 8 differ only in bits 2 and 3, the pair a swapped wiring would exchange
    four, eight = parse(trim_bench.bits(4, 4)), parse(trim_bench.bits(8, 8))
    assert four["b2"] == "1" and four["b3"] == "0"
    assert eight["b3"] == "1" and eight["b2"] == "0"


def test_windows_are_whole_clock_periods_before_each_change():
    runs = ((trim_bench.CHOOSE_WINDOWS, trim_bench.CHOOSE_STOP, 10), (trim_bench.HOLD_WINDOWS, trim_bench.HOLD_STOP, 4))
    for windows, stop, last in runs:
        for (start, end), least in zip(windows, (10, last)):
            periods = (end - start) / trim_bench.PERIOD
            assert periods == pytest.approx(round(periods)) and round(periods) >= least
        assert windows[0][1] == pytest.approx(trim_bench.STEP_AT)
        assert windows[1][1] == pytest.approx(stop)


def test_settling_before_each_window():
    # 129 us is the slowest pole pair. The integrators leave reset 9.7 periods after rst_n rises at
    # 10 us, a new code lands within a period of the step, and the supply ramp takes 10 us.
    tau = 129e-6
    release = 10e-6 + 9.75 * trim_bench.PERIOD
    assert trim_bench.CHOOSE_WINDOWS[0][0] - release > 5.5 * tau
    assert trim_bench.CHOOSE_WINDOWS[1][0] - trim_bench.STEP_AT - trim_bench.PERIOD > 5.5 * tau
    assert trim_bench.HOLD_WINDOWS[1][0] - trim_bench.STEP_AT - 10e-6 > 0.75 * tau


def test_trim_fits_the_time_allowed():
    # one choose run and two hold runs within 3.5 ms a sample, plus the 10 periods of reset that
    # ladder_ctrl adds to each run and the period the choose run waits for the register
    allowed = 3.5e-3 + 3 * trim_bench.RELEASE + trim_bench.PERIOD
    assert trim_bench.CHOOSE_STOP + 2 * trim_bench.HOLD_STOP <= allowed + 1e-12
    assert trim_bench.RELEASE == 10 * trim_bench.PERIOD


def test_missing_wave_fails(tmp_path, monkeypatch):
    # no ngspice output: the bench must stop, never report an offset
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setattr(trim_bench.subprocess, "run", lambda *args, **kwargs: type("Run", (), {"returncode": 0})())
    with pytest.raises((SystemExit, FileNotFoundError)):
        trim_bench.simulate(tmp_path, "choose", 27, 1.8, 1.8, 16, 31, trim_bench.CHOOSE_STOP,
                            trim_bench.CHOOSE_WINDOWS)
