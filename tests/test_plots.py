import math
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


# output swing and dynamic range

SWING = """# made up for the test
corner,ain_v,vpp_diff,status,in_vpp,out_held_vpp,outp_held_min_v,outp_held_max_v,outn_held_min_v,outn_held_max_v,thd_held_db,thd_whole_db,reason
tt,0.2500,1.00,ok,1.0000,0.9994,0.6486,1.1482,0.6491,1.1485,-79.52,-76.70,
tt,0.7500,3.00,ok,2.9999,2.9970,0.1457,1.6435,0.1463,1.6439,-72.84,-71.96,
tt,0.8125,3.25,failed,,,,,,,,,"a record that ends at 1.2000 ms; timestep too small"
ss_cold,0.2500,1.00,ok,1.0000,0.9990,0.6400,1.1400,0.6400,1.1400,-70.00,-68.00,
"""
LIMITS = """# made up for the test
corner,ain_v,vpp_diff,vrms_diff,out_vrms_diff,below_ain_v,above_ain_v
tt,0.8000,3.200,1.1314,1.1300,0.7500,0.8125
ff_hot,0.7000,2.800,0.9899,0.9800,0.6875,0.7500
"""


def noise_run(folder, corner, text):
    log = folder / "spec" / "noise" / f"{corner}_temp_85" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_swing_plot_from_levels(tmp_path):
    write(tmp_path, "swing.csv", SWING)
    levels = plots.swing_levels(tmp_path)
    assert levels["tt"] == [(0.9994, -79.52, -76.70), (2.9970, -72.84, -71.96)]
    assert list(levels) == ["tt", "ss_cold"]
    plots.draw_swing(tmp_path, tmp_path)
    assert (tmp_path / "swing.png").stat().st_size > 1000


@pytest.mark.parametrize("change", [("-72.84", "-7x.84"), ("-72.84", "nan"), (",ok,1.0000,0.9990", ",done,1.0000,0.9990"),
                                    ("tt,0.7500", "xx,0.7500"), (",2.9970,", ",,")])
def test_garbled_swing_levels_fail(tmp_path, change):
    write(tmp_path, "swing.csv", SWING.replace(*change))
    with pytest.raises(plots.DataError):
        plots.swing_levels(tmp_path)


def test_dynamic_range_known_answer():
    # 1 Vrms over 100 uVrms is 80 dB, and ten times less noise is 20 dB more
    assert plots.dynamic_range_db(1.0, 100.0) == pytest.approx(80.0, abs=1e-9)
    assert plots.dynamic_range_db(1.0, 10.0) == pytest.approx(100.0, abs=1e-9)
    assert plots.dynamic_range_db(2.0, 100.0) == pytest.approx(86.0206, abs=1e-4)
    for level, noise in ((0.0, 80.0), (1.0, -80.0), (float("nan"), 80.0), ("1", 80.0)):
        with pytest.raises(plots.DataError):
            plots.dynamic_range_db(level, noise)


def test_dynamic_range_from_runs(tmp_path):
    noise_run(tmp_path / "a", "tt", NOISE.replace("noise_uvrms = 80.91\n", "noise_uvrms = 80.91\nnoise_3k_uvrms = 73.43\n"))
    noise_run(tmp_path / "b", "ff_hot", "noise_uvrms = 83.70\nnoise_3k_uvrms = 75.97\n")
    noise = plots.read_noise_bands([tmp_path / "a", tmp_path / "b"])
    assert noise == {"tt": (80.91, 73.43), "ff_hot": (83.70, 75.97)}
    table = plots.dynamic_ranges(write(tmp_path, "limits.csv", LIMITS), noise)
    assert [(corner, band) for corner, band, *_ in table] == [
        ("tt", "0.3 to 3.4 kHz"), ("tt", "0.3 to 3 kHz"), ("ff_hot", "0.3 to 3.4 kHz"), ("ff_hot", "0.3 to 3 kHz")]
    assert table[0][4] == pytest.approx(20 * math.log10(1.13 / 80.91e-6), abs=1e-9)
    # the narrower band has less noise, so more range
    assert table[1][4] > table[0][4]


def test_noise_bands_missing_or_garbled_fail(tmp_path):
    noise_run(tmp_path / "a", "tt", NOISE)
    with pytest.raises(plots.DataError):
        plots.read_noise_bands([tmp_path / "a"])
    noise_run(tmp_path / "b", "tt", "noise_uvrms = 80.91\nnoise_3k_uvrms = 7e.43\n")
    with pytest.raises(plots.DataError):
        plots.read_noise_bands([tmp_path / "b"])
    with pytest.raises(plots.DataError):
        plots.read_noise_bands([tmp_path / "none"])


RESPONSE5 = "frequency_hz,gain_db,held_gain_db\n0.0,0.0000,0.0000\n8000.0,-42.3000,-42.4000\n1000.0,-0.0050,-0.0100\n"


def variant_run(tmp_path, responses=None, values=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values or (
        "row,where,value,unit,netlist\n"
        + "".join(f"gain_1k,{c},-0.01,dB,schematic\natten_8k,{c},42.3,dB,schematic\n"
                  for c in plots.CORNERS)))
    for corner in plots.CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_response.csv").write_text((responses or {}).get(corner, RESPONSE5))
    return run


def test_variant_response_is_sorted_and_held(tmp_path):
    table = plots.read_response5(write(tmp_path, "r.csv", RESPONSE5))
    assert table == [(0.0, 0.0), (1000.0, -0.01), (8000.0, -42.4)]


@pytest.mark.parametrize("text", ["frequency_hz,gain_db\n0,0\n", RESPONSE5 + "1000.0,-0.0050,-0.0100\n",
                                  RESPONSE5 + "9000.0,-50,nan\n", RESPONSE5 + "9000.0,-50,x\n"])
def test_garbled_variant_response_fails(tmp_path, text):
    with pytest.raises(plots.DataError):
        plots.read_response5(write(tmp_path, "r.csv", text))


def test_collect5_and_draw(tmp_path):
    run = variant_run(tmp_path)
    data = tmp_path / "data"
    plots.main(["collect5", "--run", str(run), "--label", "a test run", "--data", str(data)])
    header, rows = plots.read_csv(data / "cheb5_response.csv")
    assert header == ["freq_hz", "tt", "ss_cold", "ff_hot"] and [row["freq_hz"] for row in rows] == ["0", "1000", "8000"]
    assert float(rows[2]["tt"]) == -42.4
    plots.draw_response5(data, tmp_path)
    assert (tmp_path / "cheb5_response.png").stat().st_size > 0


def test_collect5_needs_every_corner_point(tmp_path):
    run = variant_run(tmp_path, values="row,where,value,unit,netlist\ngain_1k,tt,-0.01,dB,schematic\n")
    with pytest.raises(SystemExit):
        plots.main(["collect5", "--run", str(run), "--label", "x", "--data", str(tmp_path / "data")])


def test_collect5_refuses_unlike_frequencies(tmp_path):
    run = variant_run(tmp_path, responses={"ff_hot": RESPONSE5.replace("8000.0", "9000.0")})
    with pytest.raises(SystemExit):
        plots.main(["collect5", "--run", str(run), "--label", "x", "--data", str(tmp_path / "data")])
