"""The convergence check's verdicts, on figures typed in for the purpose."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import convergence  # noqa: E402


def verdicts(coarse, fine, tight):
    rows, notes = convergence.compare("case", coarse, fine, tight)
    return {row[1]: row[5] for row in rows}, notes


def test_the_1_ns_run_judges_when_it_ran():
    found, notes = verdicts({"residue_mv": 70.0, "signature": 127}, {"residue_mv": 66.0, "signature": 127},
                            {"residue_mv": 60.0, "signature": 127})
    assert found == {"residue_mv": "same", "signature": "same"}
    assert notes == []


def test_a_move_beyond_the_tolerance_is_kept():
    found, _ = verdicts({"residue_mv": 72.3}, {"residue_mv": 65.5}, None)
    assert found == {"residue_mv": "moved"}


def test_the_trtol_1_run_judges_where_the_1_ns_run_stopped():
    found, notes = verdicts({"residue_mv": 73.3, "shift_counts": 0}, "ngspice: Timestep too small",
                            {"residue_mv": 69.7, "shift_counts": 1})
    assert found == {"residue_mv": "same (trtol 1 judges)", "shift_counts": "moved (trtol 1 judges)"}
    assert notes == ["case, 1 ns: ngspice: Timestep too small"]


def test_no_reference_is_not_a_pass():
    found, _ = verdicts({"residue_mv": 73.3}, "stopped", "stopped")
    assert found == {"residue_mv": "not run"}
