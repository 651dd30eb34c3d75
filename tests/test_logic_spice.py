import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WRITER = ROOT / "scripts" / "logic_spice.py"


def write(tmp_path, design, library=CASES / "logic_cells.spice", top="pair"):
    netlist = tmp_path / "netlist.json"
    netlist.write_text(design if isinstance(design, str) else json.dumps(design))
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(WRITER), str(netlist), str(library), str(output), "--top", top],
                            capture_output=True, text=True)
    return result, output.read_text() if output.exists() else None


def known():
    return json.loads((CASES / "logic_known.json").read_text())


def top_lines(text):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt pair ")))
    return lines[start:lines.index(".ends pair")]


def test_known_netlist(tmp_path):
    result, text = write(tmp_path, known())
    assert result.returncode == 0, result.stderr
    lines = top_lines(text)

    # supplies first, then the ports as declared, each vector from its top bit
    assert lines[0] == ".subckt pair vdd vss clk d1 d0 q"

    # pins in the library's order, wells on the rails, the unused tie output on a net of its own
    assert "xu0 clk d_b tie vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xu1 d1 vss vss vdd vdd d_b sky130_fd_sc_hd__inv_1" in lines
    assert "xu2 vss vss vdd vdd tie u2_lo_open sky130_fd_sc_hd__conb_1" in lines

    # 1 fF for each cell pin on a net: d_b and tie have two, clk, d1 and q one, d0 none
    wires = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cw_")}
    assert wires == pytest.approx({"clk": 1e-15, "d1": 1e-15, "d_b": 2e-15, "q": 1e-15, "tie": 2e-15})


def test_cells_get_junction_areas(tmp_path):
    result, text = write(tmp_path, known())
    assert result.returncode == 0, result.stderr

    # 0.65 um: 0.65 x 0.29 and 2 x (0.65 + 0.29); 1 um: 0.29 and 2.58; resistors untouched
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    assert "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u\n" in text

    # the continuation line is joined, and each cell is written once
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q" in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_port_names_win_over_wire_names(tmp_path):
    # q_alias names the same bit as the port q, in either order of the netnames
    design = known()
    names = design["modules"]["pair"]["netnames"]
    design["modules"]["pair"]["netnames"] = dict(reversed(list(names.items())))
    result, text = write(tmp_path, design)
    assert result.returncode == 0, result.stderr
    assert "xu0 clk d_b tie vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in top_lines(text)


def test_garbled_json_fails(tmp_path):
    text = (CASES / "logic_known.json").read_text()
    result, output = write(tmp_path, text[: len(text) // 2])
    assert result.returncode != 0 and output is None


def test_missing_top_fails(tmp_path):
    result, output = write(tmp_path, known(), top="nokit_top")
    assert result.returncode != 0 and "no module" in result.stderr and output is None


def test_cell_missing_from_library_fails(tmp_path):
    design = known()
    design["modules"]["pair"]["cells"]["u1"]["type"] = "sky130_fd_sc_hd__nand2_1"
    result, output = write(tmp_path, design)
    assert result.returncode != 0 and "not in the library" in result.stderr and output is None


def test_open_input_fails(tmp_path):
    design = known()
    del design["modules"]["pair"]["cells"]["u0"]["connections"]["RESET_B"]
    result, output = write(tmp_path, design)
    assert result.returncode != 0 and "RESET_B" in result.stderr and output is None


def test_constant_on_a_pin_fails(tmp_path):
    design = known()
    design["modules"]["pair"]["cells"]["u0"]["connections"]["RESET_B"] = ["1"]
    result, output = write(tmp_path, design)
    assert result.returncode != 0 and "constant" in result.stderr and output is None


def test_missing_library_fails(tmp_path):
    result, output = write(tmp_path, known(), library=tmp_path / "absent.spice")
    assert result.returncode != 0 and output is None
