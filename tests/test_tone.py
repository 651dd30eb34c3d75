import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 50e-9


def write_wave(path, names, columns):
    with open(path, "w") as wave:
        wave.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack(columns):
            wave.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(bench, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tone.py"), bench], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def signal_wave(folder, freq, gain, harmonic=0.0, stop=2.08e-3, high_gain=0.01, high_delay=0.0):
    """0.25 V a side at freq beside 0.125 V a side at 12 kHz; the output takes each at its own gain."""
    time = np.arange(0, stop + STEP / 2, STEP)
    vin = 0.25 * np.sin(2 * math.pi * freq * time)
    high = 0.125 * np.sin(2 * math.pi * 12e3 * time)
    out = gain * (2 * vin) + harmonic * np.sin(2 * math.pi * 3 * freq * time)
    out = out + high_gain * 2 * 0.125 * np.sin(2 * math.pi * 12e3 * (time - high_delay))
    write_wave(folder / "wave.txt", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"],
               [time, 0.9 + vin + high, 0.9 - vin - high, 0.9 + out / 2, 0.9 - out / 2])


def test_passband_gain_thd_and_attenuation(tmp_path):
    # half the input amplitude is -6.02 dB; a third harmonic at 1% of 0.25 V is -40 dB; 0.01 at 12 kHz,
    # shifted in time, is 40 dB down
    signal_wave(tmp_path, 1e3, 0.5, harmonic=0.0025, high_delay=20e-6)
    code, figures = run("passband", tmp_path)
    assert code == 0
    assert figures["gain_1k_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["thd_1k_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["atten_12k_db"] == pytest.approx(40.0, abs=1e-3)


def test_passband_reads_each_tone_alone(tmp_path):
    # 12 kHz passed at full level leaves the 1 kHz gain and THD alone and reads 0 dB of attenuation
    signal_wave(tmp_path, 1e3, 0.5, harmonic=0.0025, high_gain=1.0)
    code, figures = run("passband", tmp_path)
    assert code == 0
    assert figures["gain_1k_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["thd_1k_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["atten_12k_db"] == pytest.approx(0.0, abs=1e-3)


def one_tone_wave(folder, stop):
    """1 kHz alone through a gain of 1, as a deck that lost its second tone would record it."""
    time = np.arange(0, stop + STEP / 2, STEP)
    vin = 0.25 * np.sin(2 * math.pi * 1e3 * time)
    write_wave(folder / "wave.txt", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"],
               [time, 0.9 + vin, 0.9 - vin, 0.9 + vin, 0.9 - vin])


def test_passband_without_the_12k_tone_fails(tmp_path):
    one_tone_wave(tmp_path, 2.08e-3)
    code, figures = run("passband", tmp_path)
    assert code != 0 and not figures


def test_inverted_output_keeps_its_gain(tmp_path):
    signal_wave(tmp_path, 1e3, -1.0)
    code, figures = run("passband", tmp_path)
    assert code == 0 and figures["gain_1k_db"] == pytest.approx(0.0, abs=1e-3)


def ripple_wave(path, freq, ripple, out_amplitude, stop):
    time = np.arange(0, stop + STEP / 2, STEP)
    supply = 1.8 + ripple * np.sin(2 * math.pi * freq * time)
    out = out_amplitude * np.sin(2 * math.pi * freq * time + 0.3)
    write_wave(path, ["v(vdd)", "v(outp)", "v(outn)"], [time, supply, 0.9 + out / 2, 0.9 - out / 2])


def test_psrr_known_answer(tmp_path):
    # 50 mV on the supply and 50 uV differential out is 60 dB
    ripple_wave(tmp_path / "wave.txt", 1e3, 0.05, 50e-6, 1.88e-3)
    code, figures = run("psrr", tmp_path)
    assert code == 0 and figures["psrr_1k_db"] == pytest.approx(60.0, abs=1e-3)


def test_psrr_code_ends(tmp_path):
    ripple_wave(tmp_path / "wave.txt", 1e3, 0.05, 500e-6, 1.88e-3)
    code, figures = run("psrr_code31", tmp_path)
    assert code == 0 and figures == {"psrr_code31_db": pytest.approx(40.0, abs=1e-3)}
    ripple_wave(tmp_path / "wave.txt", 1e3, 0.05, 50e-6, 1.88e-3)
    code, figures = run("psrr_code0", tmp_path)
    assert code == 0 and figures == {"psrr_code0_db": pytest.approx(60.0, abs=1e-3)}


def test_psrr20k_window(tmp_path):
    ripple_wave(tmp_path / "wave.txt", 20e3, 0.05, 5e-4, 1.08e-3)
    code, figures = run("psrr20k", tmp_path)
    assert code == 0 and figures["psrr_20k_db"] == pytest.approx(40.0, abs=1e-3)


def test_short_record_fails(tmp_path):
    # an aborted run leaves a record that ends before the window
    signal_wave(tmp_path, 1e3, 1.0, stop=1.5e-3)
    code, figures = run("passband", tmp_path)
    assert code != 0 and not figures


def test_missing_and_garbled_wave_fail(tmp_path):
    code, _ = run("passband", tmp_path)
    assert code != 0
    (tmp_path / "wave.txt").write_text("time v(inp) v(inn) v(outp) v(outn)\n0 0.9 0.9 0.9 nan\n")
    code, _ = run("passband", tmp_path)
    assert code != 0
    code, _ = run("nobench", tmp_path)
    assert code != 0


def test_each_deck_runs_past_its_window():
    # the windows open 10 periods after the integrators' old release, and each deck must reach their end
    spec = importlib.util.spec_from_file_location("tone_bench", ROOT / "benches" / "tone.py")
    tone = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tone)
    ends = {"passband": tone.TONE_WINDOW[1], "swing": tone.TONE_WINDOW[1], "psrr": 1.8e-3 + tone.RELEASE,
            "psrr_code0": 1.8e-3 + tone.RELEASE,
            "psrr_code31": 1.8e-3 + tone.RELEASE, "psrr20k": 1.0e-3 + tone.RELEASE}
    assert tone.RELEASE == pytest.approx(78.125e-6)
    for bench, end in ends.items():
        stops = re.findall(r"^tran \S+ (\S+)m ", (ROOT / "benches" / f"{bench}.sp").read_text(), re.M)
        assert stops and all(float(stop) * 1e-3 >= end - 1e-12 for stop in stops), bench


# the output swing on held samples

PERIOD = 1 / 128e3


def held_wave(folder, amplitude, clip, stop=2.078125e-3, glitch=0.3):
    """A 1 kHz output clipped at clip volts differential and held, taking each new sample 50 ns after
    a rising edge with a glitch of glitch times the sample for 200 ns; 0.25 V a side in."""
    edges = np.arange(0, stop + PERIOD / 2, PERIOD)
    time = np.unique(np.concatenate([np.arange(0, stop + STEP / 2, STEP), edges]))
    index = np.floor((time - 50e-9) / PERIOD).astype(int)
    held = np.clip(amplitude * np.sin(2 * math.pi * 1e3 * edges[index] + 0.4), -clip, clip)
    since = time - edges[index] - 50e-9
    out = np.where(since < 200e-9, held * (1 + glitch), held)
    vin = 0.25 * np.sin(2 * math.pi * 1e3 * time)
    write_wave(folder / "wave.txt", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"],
               [time, 0.9 + vin, 0.9 - vin, 0.9 + out / 2, 0.9 - out / 2])


def test_swing_known_answer(tmp_path):
    # a sine of 1.5 V clipped at 1.2 V, 0.8 of its peak: THD to the ninth harmonic -20.96 dB, fundamental 0.8959 of the peak
    held_wave(tmp_path, 1.5, 1.2)
    code, figures = run("swing", tmp_path)
    assert code == 0
    assert figures["in_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert figures["out_held_vpp"] == pytest.approx(2 * 1.5 * 0.89591, rel=2e-3)
    assert figures["thd_held_db"] == pytest.approx(-20.96, abs=0.5)
    assert (figures["outp_held_min_v"], figures["outp_held_max_v"]) == (pytest.approx(0.3, abs=1e-4),
                                                                        pytest.approx(1.5, abs=1e-4))
    assert (figures["outn_held_min_v"], figures["outn_held_max_v"]) == (pytest.approx(0.3, abs=1e-4),
                                                                        pytest.approx(1.5, abs=1e-4))
    assert math.isfinite(figures["thd_whole_db"])


def test_swing_whole_record_reads_the_glitches(tmp_path):
    held_wave(tmp_path, 1.0, 10.0, glitch=0.5)
    code, figures = run("swing", tmp_path)
    assert code == 0 and figures["thd_held_db"] < -100 and figures["thd_whole_db"] > -70


def test_swing_refuses_short_missing_and_garbled(tmp_path):
    held_wave(tmp_path, 1.5, 1.2, stop=1.9e-3)
    assert run("swing", tmp_path)[0] != 0
    held_wave(tmp_path, 1.5, 1.2)
    wave = tmp_path / "wave.txt"
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join([lines[0].replace("v(outn)", "v(out)")] + lines[1:]) + "\n")
    assert run("swing", tmp_path)[0] != 0
    wave.write_text("\n".join(lines[:5000] + [lines[5000].replace("e", "x", 1)] + lines[5001:]) + "\n")
    assert run("swing", tmp_path)[0] != 0


def two_tone_wave(folder, gain_1k, gain_8k, stop=2.74e-3, delay_8k=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    low = 0.25 * np.sin(2 * math.pi * 1e3 * time)
    high = 0.2 * np.sin(2 * math.pi * 8e3 * time)
    vin = low + high
    out = 2 * (gain_1k * low + gain_8k * 0.2 * np.sin(2 * math.pi * 8e3 * (time - delay_8k)))
    write_wave(folder / "wave.txt", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"],
               [time, 0.9 + vin, 0.9 - vin, 0.9 + out / 2, 0.9 - out / 2])


def test_cheb5_passband_reads_each_tone_alone(tmp_path):
    # 0.5 at 1 kHz is -6.02 dB; 0.01 of the 8 kHz input, shifted in time, is 40 dB down
    two_tone_wave(tmp_path, 0.5, 0.01, delay_8k=20e-6)
    code, figures = run("cheb5_passband", tmp_path)
    assert code == 0
    assert figures["gain_1k_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["atten_8k_db"] == pytest.approx(40.0, abs=1e-3)
    assert "thd_1k_db" not in figures


def test_cheb5_passband_without_the_8k_tone_fails(tmp_path):
    one_tone_wave(tmp_path, 2.74e-3)
    code, figures = run("cheb5_passband", tmp_path)
    assert code != 0 and not figures


def test_cheb5_passband_needs_the_late_window(tmp_path):
    # a record that ends before the variant's window closes must fail, not read a short window
    two_tone_wave(tmp_path, 1.0, 0.01, stop=2.2e-3)
    code, _ = run("cheb5_passband", tmp_path)
    assert code != 0


def test_cheb5_passband_garbled_wave_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(inp) v(inn)\n0 0.9 0.9\n")
    code, _ = run("cheb5_passband", tmp_path)
    assert code != 0


def settling_ripple_wave(path, stop, step_at, residual):
    """50 mV at 1 kHz on vdd, 50 uV out, and a decaying 3.72 kHz ring that a late window leaves out."""
    time = np.arange(0, stop + STEP / 2, STEP)
    supply = 1.8 + 0.05 * np.sin(2 * math.pi * 1e3 * time)
    ring = residual * np.exp(-(time - step_at) / 278e-6) * np.sin(2 * math.pi * 3.72e3 * time) * (time > step_at)
    out = 50e-6 * np.sin(2 * math.pi * 1e3 * time + 0.3) + ring
    write_wave(path, ["v(vdd)", "v(outp)", "v(outn)"], [time, supply, 0.9 + out / 2, 0.9 - out / 2])


def test_cheb5_psrr_windows(tmp_path):
    # without the ring every window reads the 60 dB of 50 uV against 50 mV
    settling_ripple_wave(tmp_path / "wave.txt", 2.74e-3, 80e-6, 0.0)
    code, figures = run("cheb5_psrr", tmp_path)
    assert code == 0
    for name in ("psrr_1k_db", "psrr_window_0p8ms_db", "psrr_window_1p55ms_db"):
        assert figures[name] == pytest.approx(60.0, abs=1e-3)


def test_cheb5_psrr_early_window_sees_the_ring(tmp_path):
    # 2 mV of ring at 80 us moves the early reading several times as far as the late one, which stays within 0.1 dB
    settling_ripple_wave(tmp_path / "wave.txt", 2.74e-3, 80e-6, 0.002)
    code, figures = run("cheb5_psrr", tmp_path)
    assert code == 0
    early = abs(figures["psrr_window_0p8ms_db"] - 60)
    late = abs(figures["psrr_1k_db"] - 60)
    assert early > 3 * late and late < 0.1


def test_cheb5_psrr_short_record_fails(tmp_path):
    ripple_wave(tmp_path / "wave.txt", 1e3, 0.05, 50e-6, 1.88e-3)
    code, _ = run("cheb5_psrr", tmp_path)
    assert code != 0
