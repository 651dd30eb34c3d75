import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAMES = ["v(vcm)", "v(outp)", "v(outn)", "v(xdut.x1.vbcm)", "v(xdut.x2.vbcm)", "v(xdut.x3.vbcm)", "v(xdut.ib1)",
         "v(xdut.ib2)", "v(xdut.ib3)", "v(vdd)", "v(rst_n)", "v(xdut.rst)"]
PERIOD = 7.8125e-6


def released(time, at=20e-6 + 9.44 * PERIOD):
    """rst falling 5 ns wide at the given instant, rst_n rising at 20 us."""
    return 1.8 * np.clip((at + 2.5e-9 - time) / 5e-9, 0, 1)


def write(folder, common, differential, names=NAMES, reset=released, stop=1.2e-3, integrators=3):
    time = np.arange(0, stop + 25e-9, 50e-9)
    columns = {"v(vcm)": 0.9 + 0 * time, "v(vdd)": 1.8 + 0 * time, "v(xdut.rst)": reset(time),
               "v(rst_n)": 1.8 * np.clip((time - 20e-6) / 2e-9, 0, 1)}
    for integrator in range(1, integrators + 1):
        columns[f"v(xdut.x{integrator}.vbcm)"] = 0.74 + 0 * time
        columns[f"v(xdut.ib{integrator})"] = 0.65 + 0 * time
    columns["v(outp)"] = 0.9 + common(time) + differential(time) / 2
    columns["v(outn)"] = 0.9 + common(time) - differential(time) / 2
    with open(folder / "wave.txt", "w") as wave:
        wave.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([time] + [columns[name] for name in names]):
            wave.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), *arguments], capture_output=True,
                            text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_known_answer(tmp_path, sign):
    # 50 mV decaying with 100 us enters the 10 mV band at 100 us * ln 5 = 160.9 us, 150.9 us after the ramp
    write(tmp_path, lambda t: sign * 0.05 * np.exp(-t / 100e-6), lambda t: 0 * t)
    code, figures = run(tmp_path)
    assert code == 0
    assert 150.9 <= figures["startup_us"] < 150.9 + 7.82


def test_differential_band_is_2_mv(tmp_path):
    # 10 mV of differential decaying with 100 us enters 2 mV at 160.9 us as well
    write(tmp_path, lambda t: 0 * t, lambda t: 0.01 * np.exp(-t / 100e-6))
    code, figures = run(tmp_path)
    assert code == 0 and 150.9 <= figures["startup_us"] < 158.8


def test_slowest_of_two_is_taken(tmp_path):
    write(tmp_path, lambda t: 0.05 * np.exp(-t / 100e-6), lambda t: 0.01 * np.exp(-t / 200e-6))
    code, figures = run(tmp_path)
    assert code == 0 and figures["startup_us"] == pytest.approx(200 * math.log(5) - 10, abs=8)


def test_missing_column_fails(tmp_path):
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t, names=NAMES[:-1])
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_release_known_answer(tmp_path):
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t)
    code, figures = run(tmp_path)
    assert code == 0 and figures["release_periods"] == pytest.approx(9.44, abs=0.01)


def test_release_never_asserted_fails(tmp_path):
    # rst rising at the instant it should fall: an inverted reset line
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t, reset=lambda t: 1.8 - released(t))
    code, figures = run(tmp_path)
    assert code != 0 and "release_periods" not in figures


def test_release_asserted_again_fails(tmp_path):
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t,
          reset=lambda t: np.maximum(released(t), 1.8 - released(t, at=400e-6)))
    code, figures = run(tmp_path)
    assert code != 0 and "release_periods" not in figures


NAMES5 = (["v(vcm)", "v(outp)", "v(outn)"] + [f"v(xdut.x{k}.vbcm)" for k in range(1, 6)]
          + [f"v(xdut.ib{k})" for k in range(1, 6)] + ["v(vdd)", "v(rst_n)", "v(xdut.rst)"])


def test_variant_reads_its_fifth_bias(tmp_path):
    # the fifth integrator's CMFB bias alone moves: 10% decaying with 100 us enters 1% at 230.3 us
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t, names=NAMES5, stop=1.96e-3, integrators=5)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("v(xdut.x5.vbcm)")
    rows = []
    for line in text[1:]:
        values = line.split()
        time = float(values[0])
        values[column] = f"{0.74 * (1 + 0.1 * math.exp(-time / 100e-6)):.9e}"
        rows.append(" ".join(values))
    (tmp_path / "wave.txt").write_text("\n".join([text[0]] + rows) + "\n")
    code, figures = run(tmp_path, "cheb5")
    assert code == 0
    assert 220.3 <= figures["startup_us"] < 228.2


def test_variant_record_too_short_fails(tmp_path):
    # 1.2 ms ends before the final window, which opens 212 periods after the release
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t, names=NAMES5, integrators=5)
    code, figures = run(tmp_path, "cheb5")
    assert code != 0 and "startup_us" not in figures


def test_variant_needs_five_integrators(tmp_path):
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t, stop=1.96e-3)
    code, figures = run(tmp_path, "cheb5")
    assert code != 0 and "startup_us" not in figures


def test_unknown_filter_fails(tmp_path):
    write(tmp_path, lambda t: 0 * t, lambda t: 0 * t)
    code, figures = run(tmp_path, "cheb7")
    assert code != 0 and not figures
