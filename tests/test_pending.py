# ----------------------------------------------------------------------------
# test_pending.py    Pending list reader and accuracy-gate guard
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cutoff_leakage_audit import cli, pending

ROOT = Path(__file__).resolve().parents[1]


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_reads_and_holds_no_gate():
    rows = pending.read_rows(ROOT / "signoff" / "pending")
    assert pending.gate_rows(rows) == []


@pytest.mark.parametrize("key", [
    "cla:audit:kit_median_slow",
    "cla:fit:held_out_points",
    "cla:fit:unseen_temperatures",
    "cla:flow:timed_path",
    "cla:timing:constraint_interpolation",
    "seq_sample:arcs:sg13g2_dfrbp_1/slow_1p08V_125C/leakage/mean",
    "seq_library:reference",
])
def test_gate_row_is_refused(tmp_path, key):
    path = _write(tmp_path, f"{key}   some reason\n")
    assert pending.gate_rows(pending.read_rows(path))
    assert cli.main(["pending", str(path)]) == 1


def test_part_row_is_accepted(tmp_path):
    path = _write(tmp_path, "# comment\ncla:cells:sg13g2_dllrq_1   not measured yet\n")
    assert cli.main(["pending", str(path)]) == 0


def test_row_without_reason_fails(tmp_path):
    path = _write(tmp_path, "cla:cells:sg13g2_dllrq_1\n")
    with pytest.raises(pending.PendingError, match=":1: cannot read"):
        pending.read_rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.read_rows(tmp_path / "pending")
    assert cli.main(["pending", str(tmp_path / "pending")]) == 1
