# ==============================================================================
# test_results.py    README results table
# ==============================================================================

import json
import pathlib

import pytest

from doc import results

CASES = pathlib.Path(__file__).parent / "cases" / "results"

ROWS = [
    {"name": "gain", "figure": "trimmed.gain_db", "min": 11.4, "max": 14.4, "unit": "dB"},
    {"name": "noise", "figure": "noise.in_noise_na", "max": 30, "unit": "nA rms"},
    {"name": "rejection_low_mismatch", "figure": "trimmed.rej_low_db", "min": 35, "samples": 10, "unit": "dB"},
    {"name": "centre_frequency", "figure": "trimmed.fc_error_pct", "max": 4, "unit": "%"},
    {"name": "model_match", "figure": "model.fc_match_pct", "max": 2, "unit": "%"},
]


# ---- worst point -------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [("tt", 12.9), ("ss_cold", 11.6), ("ff_hot", 14.2)],
    [("ff_hot", 14.2), ("ss_cold", 11.6), ("tt", 12.9)],
])
def test_worst_both_limits_in_either_order(points):
    # 11.6 is 0.2 dB inside the minimum, 14.2 is 0.2 dB inside the maximum; 11.5 wins
    assert results.worst(ROWS[0], points) == ("ss_cold", 11.6)
    assert results.worst(ROWS[0], points + [("x", 11.5)]) == ("x", 11.5)
    assert results.worst(ROWS[0], [("a", 14.35)] + points) == ("a", 14.35)


def test_worst_max_and_min_rows_pick_opposite_ends():
    points = [("tt", 3.0), ("ss_cold", 5.0)]
    assert results.worst(ROWS[3], points) == ("ss_cold", 5.0)
    assert results.worst(ROWS[2], points) == ("tt", 3.0)


def test_worst_without_points_or_limits_fails():
    with pytest.raises(results.ResultsError):
        results.worst(ROWS[0], [])
    with pytest.raises(results.ResultsError):
        results.worst({"name": "bare"}, [("tt", 1.0)])


# ---- table ----------------------------------------------------------------------

def test_table_from_the_case_run():
    judged, verdict = results.states(CASES / "report.json")
    assert verdict == "OPEN"
    assert judged == {"gain": "met", "noise": "met", "rejection_low_mismatch": "met", "centre_frequency": "open"}
    lines = results.table(ROWS, results.values(CASES / "values.csv"), judged)
    assert lines[2] == "| gain | 11.4 to 14.4 dB | 12.9 | 11.6 (ss_cold) |  | schematic | met |"
    assert lines[3] == "| noise | <= 30 nA rms | 11.2 | 11.2 (tt) |  | schematic | met |"
    assert lines[4] == "| rejection_low_mismatch | >= 35 dB |  |  | 36.1 to 38 (3) | schematic | met |"
    assert lines[5] == "| centre_frequency | <= 4 % | 0.3 | 5.2 (ss_cold) |  | extracted | open |"
    assert lines[6] == "| model_match | <= 2 % |  |  |  | not run | not run |"


def test_real_configuration_rows():
    names = [row["name"] for row in results.rows()]
    assert "function_typical" in names and "input_offset" in names
    assert len(names) == len(set(names))
    assert [row["name"] for row in results.rows(results.ROOT / "signoff" / "bq_hpn.toml")] == ["notch_ratio"]


def test_readme_markers(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "render", lambda run: ["table"])
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{results.BEGIN}\nold\n{results.END}\nrest\n")
    results.main(["run"], readme)
    assert readme.read_text() == f"# x\n{results.BEGIN}\ntable\n{results.END}\nrest\n"
    monkeypatch.setattr(results, "render", lambda run: [f"table of {run}"])
    results.main(["one", "two"], readme)
    assert readme.read_text() == f"# x\n{results.BEGIN}\ntable of one\n\ntable of two\n{results.END}\nrest\n"
    readme.write_text("# x\nno markers\n")
    with pytest.raises(results.ResultsError, match="needs one"):
        results.main(["run"], readme)


# ---- garbled inputs ----------------------------------------------------------------

def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n")
    with pytest.raises(results.ResultsError, match="abc"):
        results.values(bad)
    bad.write_text("row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.values(bad)
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError, match="not a values table"):
        results.values(bad)
    with pytest.raises(FileNotFoundError):
        results.values(tmp_path / "missing.csv")


def test_report_without_spec_fails(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(results.ResultsError, match="no spec check"):
        results.states(bad)


def test_statistic_and_stretch_rows():
    spec_rows = [{"name": "offset", "min": -10, "max": 10, "samples": 30, "statistic": "3sigma", "unit": "mV"},
                 {"name": "quiet", "max": 15, "stretch": True, "unit": "nA rms"}]
    measured = {"offset": [("tt, 3sigma of 30 samples", -1.7, "schematic"), ("tt, 3sigma of 30 samples", 2.3, "schematic")],
                "quiet": [("tt", 18.4, "schematic")]}
    lines = results.table(spec_rows, measured, {})
    assert lines[2] == "| offset | -10 to 10 mV |  |  | 3sigma: -1.7 to 2.3 | schematic | not run |"
    assert lines[3] == "| quiet | <= 15 nA rms | 18.4 | 18.4 (tt) |  | schematic | printed (stretch) |"


def test_rows_of_benches_on_a_drawn_cell():
    measured = {"gain": [("tt", 13.3, "schematic")], "noise": [("tt", 19.4, "schematic")]}
    lines = results.table(ROWS[:2], measured, {"gain": "met", "noise": "met"}, {"trimmed": ["bq_hpn"], "noise": []})
    assert lines[2] == "| gain | 11.4 to 14.4 dB | 13.3 | 13.3 (tt) |  | schematic, bq_hpn extracted | met |"
    assert lines[3] == "| noise | <= 30 nA rms | 19.4 | 19.4 (tt) |  | schematic | met |"


def test_drawn_cells_of_the_real_configuration():
    found = results.drawn()
    assert found["trimmed"] == ["bq_hpn"]
    assert found["loop"] == []


# ---- supply and temperature crossings ------------------------------------------------

def test_crossings_count_as_corners_not_samples():
    assert results.at_corner("tt") and results.at_corner("ff_hot temp=-40.0 vdd=1.62")
    assert not results.at_corner("tt/3") and not results.at_corner("tt, 3sigma of 30 samples")


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_row_shows_its_worst_crossing(order):
    row = {"name": "centre_frequency_crossings", "figure": "trimmed.fc_error_pct", "max": 4, "unit": "%"}
    points = [("tt temp=85.0 vdd=1.62", 20.9, "schematic"), ("tt temp=85.0 vdd=1.98", 1.5, "schematic"),
              ("ss_cold temp=-40.0 vdd=1.98", 3.1, "schematic")][::order]
    lines = results.table([row], {row["name"]: points}, {row["name"]: "open"})
    assert lines[2] == "| centre_frequency_crossings | <= 4 % |  | 20.9 (tt temp=85.0 vdd=1.62) |  | schematic | open |"
