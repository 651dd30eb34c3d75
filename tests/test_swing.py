import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import swing  # noqa: E402


def level(ain, thd, corner="tt", status="ok"):
    if status != "ok":
        return {"corner": corner, "ain_v": ain, "vpp_diff": 4 * ain, "status": status, "reason": "timestep too small"}
    return {"corner": corner, "ain_v": ain, "vpp_diff": 4 * ain, "status": "ok", "reason": "", "in_vpp": 4 * ain,
            "out_held_vpp": 3.9 * ain, "outp_held_min_v": 0.9 - ain, "outp_held_max_v": 0.9 + ain,
            "outn_held_min_v": 0.9 - ain, "outn_held_max_v": 0.9 + ain, "thd_held_db": thd, "thd_whole_db": thd - 3}


def test_levels_start_at_one_vpp_in_quarter_vpp_steps():
    found = swing.levels(0.25, 0.0625, 1.0)
    assert found[:3] == [0.25, 0.3125, 0.375] and found[-1] == 1.0 and len(found) == 13
    assert [swing.text_of(ain) for ain in found[:2]] == ["0.25", "0.3125"]
    with pytest.raises(swing.SwingError):
        swing.levels(0.25, 0.0, 1.0)


def test_one_percent_known_answer():
    results = [level(0.25, -80.0), level(0.75, -50.0), level(0.8125, -30.0)]
    found = swing.one_percent(results)
    # -40 dB lies halfway between -50 and -30 dB
    assert found["ain_v"] == pytest.approx(0.78125)
    assert found["vpp_diff"] == pytest.approx(3.125)
    assert found["vrms_diff"] == pytest.approx(0.78125 * math.sqrt(2))
    assert found["out_vrms_diff"] == pytest.approx(3.9 * 0.78125 / (2 * math.sqrt(2)))
    assert (found["below_ain_v"], found["above_ain_v"]) == (0.75, 0.8125)


def test_one_percent_skips_failed_levels_and_needs_a_bracket():
    results = [level(0.75, -50.0), level(0.8125, 0.0, status="failed"), level(0.875, -30.0)]
    assert swing.one_percent(results)["ain_v"] == pytest.approx(0.8125)
    assert swing.one_percent([level(0.25, -80.0), level(0.5, -60.0)]) is None
    with pytest.raises(swing.SwingError):
        swing.one_percent([level(0.25, -35.0), level(0.5, -30.0)])


def test_sweep_stops_after_the_group_that_passes_one_percent(monkeypatch):
    thd = {0.25: -80.0, 0.3125: -70.0, 0.375: -45.0, 0.4375: -38.0, 0.5: -30.0, 0.5625: -20.0}
    asked = []

    def fake_run(corner, amplitudes, jobs, runs):
        asked.append(list(amplitudes))
        return [level(ain, thd[ain], corner) for ain in amplitudes]

    monkeypatch.setattr(swing, "run_levels", fake_run)
    lines = []
    results = swing.sweep_corner("tt", sorted(thd), 2, pathlib.Path("unused"), report=lines.append)
    assert asked == [[0.25, 0.3125], [0.375, 0.4375]]
    assert len(results) == 4 and len(lines) == 4 and "THD -38.00 dB held" in lines[-1]


def write_wave(folder, stop, rows=3):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["time v(inp) v(inn) v(outp) v(outn)"]
    lines += [f"{stop * k / (rows - 1):.9e} 0.9 0.9 0.9 0.9" for k in range(rows)]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def test_failed_deck_is_reported_with_its_reason(tmp_path):
    folder = tmp_path / "tt_ain_0.875"
    folder.mkdir()
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-3\n")
    log = "swing tt ain=0.875: ngspice stopped\n"
    result = swing.measure_level(folder, log, "tt", 0.875)
    assert result["status"] == "failed"
    assert "no wave file" in result["reason"] and "ngspice stopped" in result["reason"]
    assert "Timestep too small" in result["reason"]
    write_wave(folder, 1.2e-3)
    result = swing.measure_level(folder, "", "tt", 0.875)
    assert result["status"] == "failed" and "ends at 1.2000 ms" in result["reason"]
    assert "failed, " in swing.describe(result)


def test_complete_record_without_figures_stops(tmp_path):
    # the deck ran to its end, so a figure that cannot be computed is an error, not a failed level
    folder = tmp_path / "tt_ain_0.25"
    write_wave(folder, 2.078125e-3)
    with pytest.raises(swing.SwingError):
        swing.measure_level(folder, "", "tt", 0.25)


def test_outputs_hold_every_level(tmp_path):
    results = [level(0.75, -50.0), level(0.8125, -30.0), level(0.875, 0.0, status="failed")]
    limits = {"tt": swing.one_percent(results), "ff_hot": None}
    text = swing.markdown(["tt", "ff_hot"], results, limits, "abc1234")
    assert "| tt | 0.7812 | 3.125 |" in text and "| ff_hot | not reached |" in text
    assert "| 0.8750 | 3.50 | failed: timestep too small |" in text and "at commit abc1234" in text
    path = tmp_path / "levels.csv"
    swing.write_csv(path, swing.LEVEL_COLUMNS, results, "note", swing.LEVEL_DIGITS)
    lines = path.read_text().splitlines()
    assert lines[0] == "# note" and lines[1].startswith("corner,ain_v,vpp_diff,status,")
    assert lines[2].startswith("tt,0.7500,3.00,ok,3.0000,") and lines[4].endswith(",timestep too small")
