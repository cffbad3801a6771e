# ==============================================================================
# test_datasheet.py    datasheet parameter table
# ==============================================================================

import pathlib

import pytest

from doc import datasheet, results

CASES = pathlib.Path(__file__).parent / "cases" / "results"
ROWS = [
    {"name": "gain", "figure": "trimmed.gain_db", "min": 11.4, "max": 14.4, "unit": "dB"},
    {"name": "rejection_low_mismatch", "figure": "trimmed.rej_low_db", "min": 35, "samples": 10, "unit": "dB"},
    {"name": "centre_frequency", "figure": "trimmed.fc_error_pct", "max": 4, "unit": "%"},
]


def test_table_min_typ_max_and_samples():
    judged, _ = results.states(CASES / "report.json")
    lines = datasheet.table(ROWS, results.values(CASES / "values.csv"), judged, {"trimmed": ["bq_hpn"]})
    assert lines[2] == "| **Filter after trim** | | | | | | | | |"
    # min and max over the corners whatever their order, typ at tt
    assert lines[4] == ("| Passband gain | IOUT / IIN at 1 MHz | 11.6 | 12.9 | 14.2 |  | 11.4 to 14.4 dB "
                        "| schematic, bq_hpn extracted | met |")
    assert lines[3].startswith("| Centre frequency error |") and "| 0.3 | 0.3 | 5.2 |" in lines[3]
    assert lines[3].endswith("| extracted | open |")
    assert "| 36.1 to 38 (3) |" in next(line for line in lines if line.startswith("| Rejection, low side | after"))


def test_table_skips_groups_without_rows():
    lines = datasheet.table(ROWS[:1], {}, {}, {})
    assert [line for line in lines if line.startswith("| **")] == ["| **Filter after trim** | | | | | | | | |"]
    assert lines[3].endswith("| not run | not run |")


def test_render_needs_the_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    with pytest.raises(results.ResultsError, match="parameters"):
        datasheet.main([], sheet)
