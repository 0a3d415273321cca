import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "results"
LIMITS = {
    "spec": [
        {"name": "ota_gain", "figure": "ota.gain_db", "min": 60, "unit": "dB"},
        {"name": "test_offset_rejection", "figure": "test_mode.shift_counts", "max": 1, "unit": "counts"},
        {"name": "test_signature", "figure": "test_mode.signature", "min": 125, "max": 131, "unit": "counts"},
    ]
}


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_under_a_max_is_the_largest(values):
    assert results_table.worst(values, {"max": 5}) == 3.0


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_over_a_min_is_the_least(values):
    assert results_table.worst(values, {"min": 0}) == 1.0


@pytest.mark.parametrize("values", [[127.0, 130.0], [130.0, 127.0]])
def test_worst_in_a_range_is_farthest_from_its_middle(values):
    assert results_table.worst(values, {"min": 125, "max": 131}) == 130.0


def test_table_takes_each_corner_worst():
    values = results_table.read_values(CASES / "values.csv")
    text = results_table.table(values, LIMITS, "a test run")
    gain = next(line for line in text.splitlines() if line.startswith("| ota gain"))
    assert "| 69.18 | 69.75 | 62.63 |" in gain
    rejection = next(line for line in text.splitlines() if line.startswith("| test offset rejection"))
    assert "| 1 | - | - |" in rejection
    signature = next(line for line in text.splitlines() if line.startswith("| test signature"))
    assert "| 127 | - | 131 |" in signature


def test_a_row_without_values_fails():
    values = results_table.read_values(CASES / "values.csv")
    limits = {"spec": LIMITS["spec"] + [{"name": "power", "figure": "power.column_uw", "max": 280}]}
    with pytest.raises(results_table.TableError, match="power"):
        results_table.table(values, limits, "a test run")


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.read_values(CASES / "garbled.csv")
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.read_values(tmp_path / "values.csv")


def test_insert_replaces_only_the_marked_part(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n")
    results_table.insert(document, "new table")
    text = document.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "new table" in text and "old" not in text


def test_limits_take_the_included_rows_first(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "ota_gain"\nfigure = "ota.gain_db"\nmin = 60\n')
    own = tmp_path / "own.toml"
    own.write_text(f'include = "{locked}"\n\n[[spec]]\nname = "test_residue_margin"\nfigure = "test_mode.residue_margin_mv"\nmin = 50\n')
    names = [spec["name"] for spec in results_table.load_limits(own)["spec"]]
    assert names == ["ota_gain", "test_residue_margin"]


def test_limits_missing_an_included_file_fail(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.load_limits(own)
