import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("area5", ROOT / "sizing" / "area5.py")
area5 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area5)

UNIT = "xc{n} sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107\n"


def test_units_leave_out_the_fractions():
    text = "".join(UNIT.format(n=k) for k in range(3)) + "xcf sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.6249 l=4.6249\n"
    assert area5.full_units(text) == 3


def test_cell_without_capacitors_fails():
    with pytest.raises(ValueError):
        area5.full_units("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_array_has_a_dummy_ring():
    # integ2's 16 units sit in 4 x 4 inside a 6 x 6 ring, and 17 units need 5 x 5 inside 7 x 7
    assert area5.array_sites(16) == 36
    assert area5.array_sites(17) == 49


def test_integ2_alone_gives_its_own_area():
    total, integrators, _ = area5.estimate(80000.0, 16, [16], overhead=0.0)
    assert total == pytest.approx(80000.0) and integrators == pytest.approx(80000.0)


def test_larger_array_adds_its_sites_once():
    site = area5.PITCH_UM ** 2
    _, integrators, _ = area5.estimate(80000.0, 16, [16, 26], overhead=0.0)
    assert integrators == pytest.approx(160000.0 + (64 - 36) * site)


def test_array_larger_than_the_cell_fails():
    with pytest.raises(ValueError):
        area5.estimate(1000.0, 16, [16])
