import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
psrr_1k,tt sample 1,71.9764,dB,schematic
psrr_1k,tt sample 2,73.2651,dB,schematic
noise,ss_cold temp=85,80.3,uVrms,schematic
gain_1k,ff_hot,-0.009,dB,schematic
"""
NOISE = """noise_uvrms = 80.91
noise: estimate from .noise with kT/C folding on the extracted integ2, schematic integ1 and integ3, since ngspice has no periodic noise analysis; 85 C, Cu 1.0000 pF, 0.3 to 3.4 kHz, differential
noise: OTA 2 42.22 uVrms (folded white 40.26, flicker 12.72); white 35.17 nV/rtHz, bandwidth 13.801 MHz, flicker corner 35.81 kHz; its switches
noise: OTA 1 46.01 uVrms (folded white 41.04, flicker 20.81); white 34.70 nV/rtHz, bandwidth 6.856 MHz, flicker corner 36.01 kHz; its switches
noise: OTA 3 21.92 uVrms (folded white 19.38, flicker 10.24); white 34.85 nV/rtHz, bandwidth 6.006 MHz, flicker corner 35.97 kHz; its switches
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_known_answer(tmp_path):
    values = plots.read_values(write(tmp_path, "values.csv", VALUES))
    assert values[0] == ("psrr_1k", "tt", 1, 71.9764)
    assert values[2] == ("noise", "ss_cold", None, 80.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    lines = VALUES.splitlines()
    text = "\n".join([lines[0]] + lines[1:][::order]) + "\n"
    table = plots.worst_by_corner(plots.read_values(write(tmp_path, "values.csv", text)))
    assert table[("psrr_1k", "tt")] == 71.9764
    assert table[("gain_1k", "ff_hot")] == -0.009


def test_worst_of_a_highest_row_is_the_largest(tmp_path):
    text = "row,where,value\nnoise,tt temp=85,80.0\nnoise,tt temp=85,90.0\n"
    assert plots.worst_by_corner(plots.read_values(write(tmp_path, "v.csv", text)))[("noise", "tt")] == 90.0


@pytest.mark.parametrize("text", ["row,where,value\npsrr_1k,tt,7l.2\n", "row,where,value\npsrr_1k,tt,nan\n",
                                  "row,where,value\npsrr_1k,,71.2\n", "a,b\n1,2\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(plots.DataError):
        plots.read_values(write(tmp_path, "values.csv", text))


def test_noise_log_known_answer(tmp_path):
    temp, cu, otas = plots.read_noise_log(write(tmp_path, "command.log", NOISE))
    assert (temp, cu) == (85.0, pytest.approx(1e-12))
    assert otas[0] == (pytest.approx(34.70e-9), pytest.approx(6.856e6), pytest.approx(36.01e3))
    assert otas[1][1] == pytest.approx(13.801e6)


@pytest.mark.parametrize("cut", ["noise: OTA 3", "noise: estimate"])
def test_noise_log_missing_line_fails(tmp_path, cut):
    text = "\n".join(line for line in NOISE.splitlines() if not line.startswith(cut))
    with pytest.raises(plots.DataError):
        plots.read_noise_log(write(tmp_path, "command.log", text))


def test_draw_without_data_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["draw", "--data", str(tmp_path), "--out", str(tmp_path)])


def test_parameters_known_and_garbled(tmp_path):
    assert plots.read_parameters(write(tmp_path, "p.txt", "# c\nci1 7.38e-12\ngain1 7599\n")) == \
        {"ci1": 7.38e-12, "gain1": 7599.0}
    with pytest.raises(plots.DataError):
        plots.read_parameters(write(tmp_path, "p.txt", "ci1 7.38e-12 extra\n"))
