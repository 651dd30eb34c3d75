import importlib.util
import pathlib
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def single_pole(white=30e-9, gain=1.5, pole_hz=1e6, corner_hz=20e3):
    freq = np.logspace(1, 9, 161)
    magnitude = gain / np.sqrt(1 + (freq / pole_hz) ** 2)
    thermal = (white * magnitude) ** 2
    flicker = white ** 2 * corner_hz / freq * magnitude ** 2
    return freq, magnitude, thermal, flicker


# OTA figures

def test_figures_known_answer():
    freq, gain, thermal, flicker = single_pole()
    white, bandwidth, corner = bench.ota_figures(freq, gain, thermal, flicker)
    expected = 1e6 * (np.arctan(1e9 / 1e6) - np.arctan(10 / 1e6)) * (1 + (1e3 / 1e6) ** 2)
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert corner == pytest.approx(20e3, rel=0.01)


def test_figures_scale_as_power():
    freq, gain, thermal, flicker = single_pole()
    base = bench.ota_figures(freq, gain, thermal, flicker)
    louder = bench.ota_figures(freq, gain, 4 * thermal, flicker)
    assert louder[0] == pytest.approx(2 * base[0], rel=1e-9)
    assert louder[1] == pytest.approx(base[1], rel=1e-9)
    assert louder[2] == pytest.approx(base[2] / 4, rel=1e-9)
    higher = bench.ota_figures(freq, 2 * gain, thermal, flicker)
    assert higher[0] == pytest.approx(base[0] / 2, rel=1e-9)


def test_figures_refuse():
    freq, gain, thermal, flicker = single_pole()
    with pytest.raises(bench.BenchError):
        bench.ota_figures(freq[40:], gain[40:], thermal[40:], flicker[40:])
    with pytest.raises(bench.BenchError):
        bench.ota_figures(freq, np.where(freq > 1e5, 0.0, gain), thermal, flicker)
    with pytest.raises(bench.BenchError):
        bench.ota_figures(freq, gain, np.zeros_like(thermal), flicker)
    with pytest.raises(bench.BenchError):
        bench.ota_figures(freq, gain[:-1], thermal, flicker)


# grouping of ngspice's per-device noise

def named_columns(missing=False):
    ones = np.ones(3)
    columns = {
        "frequency": np.array([1e3, 1e4, 1e5]),
        "onoise.m.xi2.xota.xin_p.msky130_fd_pr__nfet_01v8": 3 * ones,
        "onoise.m.xi2.xota.xin_p.msky130_fd_pr__nfet_01v8.1overf": 2 * ones,
        "onoise.m.xi2.xota.xin_p.msky130_fd_pr__nfet_01v8.id": np.sqrt(5) * ones,
        "onoise_r.xi2.xota.xrz_p.x0.rbody": ones,
        "onoise_r.xi2.xota.xrz_p.x0.rbody_1overf": 0 * ones,
        "onoise_r.xi2.xota.xrz_p.x0.rbody_thermal": ones,
        "onoise.m.xbias.xnref.msky130_fd_pr__nfet_01v8": 0.5 * ones,
        "onoise.m.xbias.xnref.msky130_fd_pr__nfet_01v8.1overf": 0.5 * ones,
        "onoise.m.xi2.xcm.xs1p.xn.msky130_fd_pr__nfet_01v8_lvt": ones,
        "onoise.m.xi2.xcm.xs1p.xn.msky130_fd_pr__nfet_01v8_lvt.id": ones,
        "onoise.m.xi2.xtgp.xn.msky130_fd_pr__nfet_01v8_lvt": 2 * ones,
        "onoise.m.xi2.xtgp.xn.msky130_fd_pr__nfet_01v8_lvt.id": 2 * ones,
    }
    columns["onoise_spectrum"] = np.sqrt((15.25 + (1.0 if missing else 0.0)) * ones)
    columns["inoise_spectrum"] = columns["onoise_spectrum"] / 1.5
    return columns


def test_groups_known_answer():
    thermal, flicker, switches = bench.ota_spectra(named_columns(), 2)
    assert thermal == pytest.approx(7.0 * np.ones(3), rel=1e-12)
    assert flicker == pytest.approx(4.25 * np.ones(3), rel=1e-12)
    assert switches == pytest.approx(4.0 * np.ones(3), rel=1e-12)


def test_groups_must_add_up():
    with pytest.raises(bench.BenchError):
        bench.ota_spectra(named_columns(missing=True), 2)
    columns = {name: values for name, values in named_columns().items() if "." not in name[:7]}
    with pytest.raises(bench.BenchError):
        bench.ota_spectra(columns, 2)


NAMES_DECK = """naming of per-device noise
.subckt amp in out vdd
m1 out in 0 0 nch w=10u l=1u
r1 vdd out 10k
.ends
.subckt switch a b
r1 a b 2k
.ends
.subckt integ in out vdd
xota in mid vdd amp
xtgp mid out switch
.ends
.model nch nmos level=54
vdd vdd 0 1.8
vin in 0 dc 0.7 ac 1
xi1 in out vdd integ
c1 out 0 1p
.control
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 10 1k 1g 1
setplot noise1
wrdata {wave} all
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("names")
    wave = folder / "names.txt"
    (folder / "names.cir").write_text(NAMES_DECK.format(wave=wave))
    subprocess.run(["ngspice", "-b", "names.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return wave


def test_groups_on_ngspice_output(ngspice_noise):
    columns = bench.read_spectra(ngspice_noise)
    totals = bench.device_totals(columns)
    assert sorted(totals) == ["m.xi1.xota.m1", "r.xi1.xota.r1", "r.xi1.xtgp.r1"]
    thermal, flicker, switches = bench.ota_spectra(columns, 1)
    assert switches == pytest.approx(columns["onoise_r.xi1.xtgp.r1"] ** 2, rel=1e-9)
    assert np.any(flicker > 0)
    ota = columns["onoise.m.xi1.xota.m1"] ** 2 + columns["onoise_r.xi1.xota.r1"] ** 2
    assert thermal + flicker == pytest.approx(ota, rel=1e-9)


def test_garbled_ngspice_output_fails(ngspice_noise, tmp_path):
    lines = ngspice_noise.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    with pytest.raises(ValueError):
        bench.read_spectra(cut)
    text = tmp_path / "text.txt"
    text.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    with pytest.raises(ValueError):
        bench.read_spectra(text)
    with pytest.raises(bench.BenchError):
        bench.read_spectra(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_spectra(empty)
    no_input = tmp_path / "no_input.txt"
    no_input.write_text("\n".join(line.replace("inoise_spectrum", "other") for line in lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectra(no_input)


# fixture

def test_fixture_cells():
    for k in bench.INTEGRATORS:
        text, ports, groups = bench.fixture_cell((ROOT / "cells" / f"integ{k}.spice").read_text(), k)
        assert groups is None
        assert f".subckt noise_integ{k} " in text and f".ends noise_integ{k}\n" in text
        assert "xota vdd vss ota_in sp " in text
        assert ports[-len(bench.EXTRA_PORTS):] == list(bench.EXTRA_PORTS)
        nodes = bench.port_nodes(k)
        assert all(port in nodes for port in ports)
        assert nodes[f"v{k}p"] == f"o{k}p"


def test_fixture_cell_refuses():
    text = (ROOT / "cells" / "integ1.spice").read_text()
    with pytest.raises(bench.BenchError):
        bench.fixture_cell(text.replace("xota vdd vss sn sp", "xota vdd vss sp sn"), 1)
    with pytest.raises(bench.BenchError):
        bench.fixture_cell(text, 2)


def test_transfer_phases():
    for k, on, off in ((1, "p1", "p2"), (2, "p2", "p1"), (3, "p1", "p2")):
        levels = bench.transfer_levels(k)
        assert (levels[on], levels[on + "e"], levels[on + "_b"]) == ("hi", "hi", "lo")
        assert (levels[off], levels[off + "e"], levels[off + "_b"]) == ("lo", "lo", "hi")
        assert (levels["rst"], levels["rst_b"]) == ("lo", "hi")


FLAT = ROOT / "tests" / "cases" / "flat_integ2.spice"


def test_flat_cell_finds_the_input_by_its_gate():
    text, ports, groups = bench.fixture_cell(FLAT.read_text(), 2)
    # both fingers on sn move to the noise source, the other side stays
    assert text.count(" ota_in xota_tail ") == 2 and text.count(" sp xota_tail ") == 2
    assert " sn xota_tail " not in text
    assert ports[-len(bench.EXTRA_PORTS):] == list(bench.EXTRA_PORTS)
    assert groups == {"x0": True, "x1": True, "x2": True, "x3": True, "x4": True, "x5": True,
                      "x6": False, "x7": False, "x8": True}


def test_flat_cell_refuses():
    text = FLAT.read_text()
    with pytest.raises(bench.BenchError):
        bench.fixture_cell(text.replace(" sn xota_tail ", " sq xota_tail "), 2)
    with pytest.raises(bench.BenchError):
        bench.fixture_cell(text.replace("X4 v2p trimp", "X4 v2p sn"), 2)
    with pytest.raises(bench.BenchError):
        bench.device_groups(text.replace("w=6 l=0.15", "w=6"))


def test_flat_groups_name_every_device():
    _, _, groups = bench.fixture_cell(FLAT.read_text(), 2)
    assert bench.ota_group("m.xi2.x4.msky130_fd_pr__pfet_01v8_lvt", 2, groups) is True
    assert bench.ota_group("m.xi2.x6.msky130_fd_pr__nfet_01v8_lvt", 2, groups) is False
    assert bench.ota_group("r.xi2.x8.x0.rbody", 2, groups) is True
    assert bench.ota_group("m.xi1.x6.msky130_fd_pr__nfet_01v8_lvt", 2, groups) is None
    with pytest.raises(bench.BenchError):
        bench.ota_group("m.xi2.x99.msky130_fd_pr__nfet_01v8", 2, groups)


def test_cell_text_takes_the_drawn_core_from_the_netlist():
    flat = FLAT.read_text()
    assert bench.cell_text(2, flat).startswith(".subckt integ2 ")
    assert ".subckt integ1 " in bench.cell_text(1, flat)
    with pytest.raises(bench.BenchError):
        bench.cell_text(2, "* no integ2 here\n")
    with pytest.raises(bench.BenchError):
        bench.cell_text(2, flat, schematic=True)
    with pytest.raises(bench.BenchError):
        bench.cell_text(1, flat.replace("integ2", "integ1"))
    assert "xota vdd vss sn sp" in bench.cell_text(2, "* none\n", schematic=True)


def test_deck_paths_are_noiseless():
    text, _ = bench.deck(2, "header.spice", "cells.spice", "wave.txt", (ROOT / "cells" / "integ2.spice").read_text())
    resistors = [line for line in text.splitlines() if line.startswith("r") and " 1g" in line]
    assert len(resistors) == 3 and all(line.endswith("noisy=0") for line in resistors)
    assert "noise v(o2p,o2n) vnoise " in text and ".option sparse" in text


# log and temperature

def test_read_log():
    good = "fixture_op 0.8994 9.2E-09 0.892 0.892 0.7188\nunit_capacitor 1.0E-12\n"
    assert bench.read_log(good) == pytest.approx(1e-12)
    with pytest.raises(bench.BenchError):
        bench.read_log(good.replace("0.8994", "0.3679"))
    with pytest.raises(bench.BenchError):
        bench.read_log(good.replace("unit_capacitor 1.0E-12", ""))
    with pytest.raises(ValueError):
        bench.read_log(good.replace("1.0E-12", "1.0E-1x"))


def test_temperature_must_match_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 85\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert bench.read_temperature(header) == 85.0
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(bench.BenchError):
        bench.read_temperature(header)


# the two bands

OTAS = [(35e-9, 7e6, 36e3), (35e-9, 14e6, 36e3), (35e-9, 6e6, 36e3)]


def test_narrow_band_reads_lower():
    from invox import charge, noise
    ladder = charge.Ladder()
    total, total_3k = bench.band_totals(85.0, OTAS, ladder)
    assert bench.BAND_HZ == (300.0, 3400.0) and bench.BAND_3K_HZ == (300.0, 3000.0)
    assert total == pytest.approx(noise.total_uvrms(85.0, OTAS, ladder), rel=1e-12)
    assert 0 < total_3k < total
    # the part from 3 to 3.4 kHz adds in power to the narrow band, so neither edge is swapped or moved
    top = noise.total_uvrms(85.0, OTAS, ladder, f_lo=3000.0, f_hi=3400.0)
    assert total_3k ** 2 + top ** 2 == pytest.approx(total ** 2, rel=2e-3)
    with pytest.raises(ValueError):
        noise.total_uvrms(85.0, OTAS, ladder, f_lo=3000.0, f_hi=300.0)


# the fifth-order variant

def test_variant_fixture_cells():
    for k in bench.CHEB5.integrators:
        name = bench.CHEB5_CELLS[k]
        text, ports, groups = bench.fixture_cell(bench.variant_cell_text(name, "* none\n"), k, name)
        assert groups is None and f".subckt noise_{name} " in text
        nodes = bench.port_nodes(k, bench.CHEB5.integrators)
        wired = dict(zip(ports, (nodes[port] for port in ports)))
        own = [port for port, node in wired.items() if node in (f"o{k}p", f"o{k}n")]
        assert len(own) == 2
        assert sum(node == "hold" for node in wired.values()) == (4 if k in (1, 2, 3, 4) else 2)
    # integrators 2 and 4 share c5i24, whose output is vo and whose inputs are va and vb
    for k in (2, 4):
        nodes = bench.port_nodes(k, bench.CHEB5.integrators)
        assert (nodes["vop"], nodes["von"]) == (f"o{k}p", f"o{k}n")
        assert {nodes[port] for port in ("vap", "van", "vbp", "vbn")} == {"hold"}


def test_variant_transfer_phases():
    for k, on, off in ((1, "p1", "p2"), (2, "p2", "p1"), (3, "p1", "p2"), (4, "p2", "p1"), (5, "p1", "p2")):
        levels = bench.transfer_levels(k)
        assert (levels[on], levels[on + "e"], levels[off], levels[off + "e"]) == ("hi", "hi", "lo", "lo")


def test_variant_decks():
    text = bench.variant_cell_text("c5i24", "* none\n")
    source, _ = bench.deck(4, "header.spice", "cells.spice", "wave.txt", text, bench.CHEB5)
    assert "xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ibt bias5\n" in source
    assert "rib4 " not in source and "rib5 ib5 0 1k noisy=0" in source
    assert "\nxi4 vdd 0 hold hold o4p o4n hold hold vcm ib4 " in source and "cload" not in source
    assert "noise v(o4p,o4n) vnoise " in source
    # only V5 drives a load in its transfer phase, the next stage
    source, _ = bench.deck(5, "header.spice", "cells.spice", "wave.txt",
                           bench.variant_cell_text("c5i5", "* none\n"), bench.CHEB5)
    assert "cloadp o5p 0 2e-12\ncloadn o5n 0 2e-12\n" in source


def test_variant_cells_refused(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.variant_cell_text("c5i3", ".subckt c5i3 vdd vss\n.ends c5i3\n")
    with pytest.raises(bench.BenchError):
        bench.variant_cell_text("c5i3", "* none\n", cells_dir=tmp_path)
    bias = ".subckt bias5 vdd vss iref ib1 ib2 ib3 ib4 ib5 ibt\n.ends bias5\n"
    bench.check_bias("bias5", bias)
    for wrong in ("* none\n", bias + bias, bias.replace("bias5", "bias")):
        with pytest.raises(bench.BenchError):
            bench.check_bias("bias5", wrong)


VARIANT_OTAS = [(35e-9, 10e6, 36e3), (35e-9, 15e6, 36e3), (35e-9, 16e6, 36e3), (35e-9, 15e6, 36e3),
                (35e-9, 8e6, 36e3)]


def test_fold_matches_each_ladder():
    from invox import charge, charge5, noise
    ladder, totals = bench.fold(85.0, [1e-12] * 5, VARIANT_OTAS, bench.CHEB5)
    assert isinstance(ladder, charge5.Ladder5)
    assert totals[0] == pytest.approx(noise.total_uvrms(85.0, VARIANT_OTAS, charge5.Ladder5()), rel=1e-12)
    ladder, totals = bench.fold(85.0, [1e-12] * 3, OTAS)
    assert isinstance(ladder, charge.Ladder)
    assert totals[0] == pytest.approx(noise.total_uvrms(85.0, OTAS, charge.Ladder()), rel=1e-12)
    # the simulated unit capacitor reaches the kT/C part
    _, unit = bench.fold(85.0, [1e-12] * 5, VARIANT_OTAS, bench.CHEB5)
    _, larger = bench.fold(85.0, [2e-12] * 5, VARIANT_OTAS, bench.CHEB5)
    assert larger[0] < unit[0]


def test_fold_refuses():
    with pytest.raises(bench.BenchError):
        bench.fold(85.0, [1e-12] * 4, VARIANT_OTAS[:4], bench.CHEB5)
    with pytest.raises(bench.BenchError):
        bench.fold(85.0, [1e-12] * 5, VARIANT_OTAS[:4], bench.CHEB5)
    with pytest.raises(bench.BenchError):
        bench.fold(85.0, [1e-12] * 5, VARIANT_OTAS)
    with pytest.raises(bench.BenchError):
        bench.fold(85.0, [1e-12, 1e-12, 1.1e-12, 1e-12, 1e-12], VARIANT_OTAS, bench.CHEB5)


# the variant's whole command on a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import os, pathlib, re, sys
import numpy as np
deck = pathlib.Path(sys.argv[-1]).read_text()
k = int(re.search(r"^xi(\\d) ", deck, re.M).group(1))
wave = re.search(r"^wrdata (\\S+) all", deck, re.M).group(1)
print("fixture_op 0.8987 1e-8 0.8912 0.8912 0.594")
print("unit_capacitor 1e-12")
if os.environ["FAKE_MODE"] == "missing" and k == 4:
    sys.exit(0)
freq = np.logspace(1, 9, 161)
gain = 1.5 / np.sqrt(1 + (freq / 1e6) ** 2)
white = 35e-9 * gain
flicker = white * np.sqrt(36e3 / freq)
switch = 0.3 * white
columns = {{
    "frequency": freq,
    f"onoise.m.xi{{k}}.xota.m1": np.sqrt(white ** 2 + flicker ** 2),
    f"onoise.m.xi{{k}}.xota.m1.id": white,
    f"onoise.m.xi{{k}}.xota.m1.1overf": flicker,
    f"onoise.m.xi{{k}}.xtgp.m1": switch,
    f"onoise.m.xi{{k}}.xtgp.m1.id": switch,
}}
columns["onoise_spectrum"] = np.sqrt(white ** 2 + flicker ** 2 + switch ** 2)
columns["inoise_spectrum"] = columns["onoise_spectrum"] / gain
lines = [" ".join(columns)] + [" ".join(f"{{value:.9e}}" for value in row) for row in zip(*columns.values())]
if os.environ["FAKE_MODE"] == "garbled" and k == 3:
    lines[-1] = lines[-1][: len(lines[-1]) // 2]
pathlib.Path(wave).write_text("\\n".join(lines) + "\\n")
"""


def run_variant(tmp_path, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 85\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias5 vdd vss iref ib1 ib2 ib3 ib4 ib5 ibt\n.ends bias5\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FAKE_MODE=mode, SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="85")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), "cheb5"], env=env,
                          capture_output=True, text=True, timeout=120)


def test_variant_command_on_a_stand_in(tmp_path):
    from invox import charge5, noise
    run = run_variant(tmp_path, "good")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert run.stdout.count("noise: OTA ") == 5 and "integrators 1, 2, 3, 4, 5:" in run.stdout
    # every OTA the same: white 35 nV, a single pole at 1 MHz, the 1/f corner at 36 kHz
    freq, gain, thermal, flicker = single_pole(white=35e-9, corner_hz=36e3)
    white, bandwidth, corner = bench.ota_figures(freq, gain, thermal, flicker)
    assert white == pytest.approx(35e-9, rel=1e-6) and corner == pytest.approx(36e3, rel=0.01)
    expected = noise.total_uvrms(85.0, [(white, bandwidth, corner)] * 5, charge5.Ladder5())
    assert float(figures["noise_uvrms"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("mode", ["missing", "garbled"])
def test_variant_command_fails(tmp_path, mode):
    run = run_variant(tmp_path, mode)
    assert run.returncode != 0
    assert "noise_uvrms" not in run.stdout
    assert ("noise_integ4.txt" if mode == "missing" else "noise_integ3.txt") in run.stderr
