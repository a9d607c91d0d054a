# ----------------------------------------------------------------------------
# test_audit.py    Matching, findings and the kit median gate
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit import audit, kit, netlist, shipped, states
from cutoff_leakage_audit.shipped import Pin
from latch_cells import LATCH_WHENS, make_cell, make_states

KIT_CORNER = "slow_1p08V_125C"
KIT_CELL   = "sg13g2_dfrbp_1"

CLEAN_WHENS = LATCH_WHENS


# ============================================================================
# Synthetic cells
# ============================================================================

def kinds(findings):
    return sorted(finding.kind for finding in findings)


def rows_with_errors(errors, cell="test_latch"):
    return [audit.Row(cell, f"W{position}", 100.0, ["S"], None, error)
            for position, error in enumerate(errors)]


# ============================================================================
# Matching
# ============================================================================

def test_match_groups_both_ways():
    cell = make_cell(CLEAN_WHENS + ["EN"])
    matching = audit.match_groups(cell, make_states())
    assert [len(matched) for matched in matching.by_group] == [1, 1, 1, 1, 1, 1, 2]
    assert [state.index for state in matching.by_group[-1]] == [2, 5]
    assert [group.when for group in matching.by_state[5]] == ["D&EN&Q", "EN"]
    assert [group.when for group in matching.by_state[0]] == ["!D&!EN&!Q"]


def test_unknown_pin_in_cell_raises():
    cell = make_cell(CLEAN_WHENS[:-1] + ["D&EN&Q&RESET_B"])
    with pytest.raises(audit.AuditError, match=r"D&EN&Q&RESET_B.*'RESET_B'"):
        audit.match_groups(cell, make_states())


def test_pin_missing_from_states_raises():
    cell = make_cell(CLEAN_WHENS[:-1] + ["D&EN&Q&Q_N"])
    cell.pins["Q_N"] = Pin("Q_N", "output")
    with pytest.raises(audit.AuditError, match=r"D&EN&Q&Q_N.*'Q_N'"):
        audit.cell_findings(cell, make_states())


# ============================================================================
# Findings
# ============================================================================

def test_clean_cell_has_no_findings():
    assert audit.cell_findings(make_cell(CLEAN_WHENS), make_states()) == []


def test_miss():
    findings = audit.cell_findings(make_cell(CLEAN_WHENS[1:]), make_states())
    assert kinds(findings) == [audit.MISS]
    assert findings[0].subject == "D=0 EN=0 Q=0"


def test_overlap():
    findings = audit.cell_findings(make_cell(CLEAN_WHENS + ["D&!EN"]), make_states())
    assert kinds(findings) == [audit.OVERLAP, audit.OVERLAP]
    assert {finding.subject for finding in findings} == {"D=1 EN=0 Q=0", "D=1 EN=0 Q=1"}
    assert "'D&!EN'" in findings[0].text


def test_unreachable():
    findings = audit.cell_findings(make_cell(CLEAN_WHENS + ["D&EN&!Q"]), make_states())
    assert kinds(findings) == [audit.UNREACHABLE]
    assert findings[0].subject == "D&EN&!Q"


def test_mixed_operators():
    whens = CLEAN_WHENS[:-1] + ["D&EN*Q"]
    findings = audit.cell_findings(make_cell(whens), make_states())
    assert kinds(findings) == [audit.MIXED]
    assert findings[0].subject == "D&EN*Q"


def test_single_operator_spellings_are_not_mixed():
    whens = ["!D*!EN*!Q", "!D !EN Q", "!D&EN&!Q", "D*!EN*!Q", "D&!EN&Q", "D EN Q"]
    assert audit.cell_findings(make_cell(whens), make_states()) == []


# ============================================================================
# Comparison table
# ============================================================================

def test_table_means_matched_states():
    cell = make_cell(["EN", "!EN"], values=[0.2, 0.1], unit="1nW")
    measured = {0: 90e-12, 1: 110e-12, 2: 150e-12, 3: 100e-12, 4: 100e-12, 5: 250e-12}
    rows = audit.compare(cell, make_states(), measured)
    assert [row.when for row in rows] == ["EN", "!EN"]
    assert rows[0].states == ["D=0 EN=1 Q=0", "D=1 EN=1 Q=1"]
    assert rows[0].shipped_pw == pytest.approx(200.0)
    assert rows[0].measured_pw == pytest.approx(200.0)
    assert rows[0].error == pytest.approx(0.0, abs=1e-12)
    assert rows[1].measured_pw == pytest.approx(100.0)
    assert rows[1].error == pytest.approx(0.0, abs=1e-12)


def test_table_keeps_the_failed_state_reason():
    cell = make_cell(["EN", "!EN"])
    measured = {0: 100e-12, 1: 100e-12, 2: None, 3: 100e-12, 4: 100e-12, 5: 100e-12}
    rows = audit.compare(cell, make_states(), measured, {2: "timestep too small"})
    assert rows[0].measured_pw is None
    assert rows[0].error is None
    assert "D=0 EN=1 Q=0" in rows[0].reason
    assert "timestep too small" in rows[0].reason
    assert rows[1].error == pytest.approx(0.0, abs=1e-12)


# ============================================================================
# Kit median gate
# ============================================================================

@pytest.mark.parametrize("unit, value", [("1pW", 100.0), ("1nW", 0.1)])
@pytest.mark.parametrize("measured, passed", [
    (140.0e-12, True),
    (60.0e-12,  True),
    (140.1e-12, False),
    (59.9e-12,  False),
])
def test_gate_at_the_limit(unit, value, measured, passed):
    cell = make_cell(CLEAN_WHENS, values=[value] * 6, unit=unit)
    exact = value * shipped.unit_watts(unit)
    readings = {0: exact, 1: exact, 2: measured, 3: measured, 4: exact * 3, 5: exact * 3}
    rows = audit.compare(cell, make_states(), readings)
    gate = audit.median_gate(rows, cell.name)
    assert gate.median == pytest.approx(abs(1 - measured / exact), abs=1e-9)
    assert gate.passed is passed
    assert gate.population == 6
    assert gate.failing == []


def test_gate_limit_is_inclusive():
    assert audit.KIT_MEDIAN_LIMIT == 0.40
    assert audit.median_gate(rows_with_errors([0.1, 0.400, 0.7]), "cell").passed
    assert not audit.median_gate(rows_with_errors([0.1, 0.401, 0.7]), "cell").passed


def test_group_without_number_fails_by_name():
    whens = ["!D&!EN&!Q", "!D&!EN&Q", "!D&EN&!Q", "D&!EN", "D&EN&Q", "D&EN&!Q"]
    cell = make_cell(whens)
    measured = {0: 100e-12, 1: 100e-12, 2: None, 3: 100e-12, 4: 100e-12, 5: 100e-12}
    rows = audit.compare(cell, make_states(), measured, {2: "no convergence"})
    gate = audit.median_gate(rows, cell.name)
    assert gate.population == 5
    assert gate.failing == ["test_latch: !D&EN&!Q"]
    assert gate.median == pytest.approx(0.0, abs=1e-12)
    assert not gate.passed


def test_unreachable_group_leaves_the_population():
    # D&EN&!Q matches no reachable state: an unreachable finding, not a gap
    whens = ["!D&!EN&!Q", "!D&!EN&Q", "!D&EN&!Q", "D&!EN", "D&EN&Q", "D&EN&!Q"]
    cell = make_cell(whens)
    measured = {index: 100e-12 for index in range(6)}
    rows = audit.compare(cell, make_states(), measured)
    gate = audit.median_gate(rows, cell.name)
    assert gate.population == 5 and gate.failing == [] and gate.passed
    kinds = [finding.kind for finding in audit.cell_findings(cell, make_states())]
    assert audit.UNREACHABLE in kinds


def test_missing_measurement_fails_by_name():
    cell = make_cell(CLEAN_WHENS)
    measured = {index: 100e-12 for index in range(5)}
    gate = audit.median_gate(audit.compare(cell, make_states(), measured), cell.name)
    assert gate.population == 6
    assert gate.failing == ["test_latch: D&EN&Q"]
    assert not gate.passed


@pytest.mark.parametrize("errors", [
    [0.05, 0.90, 0.30, 0.45, 0.10],
    [0.20, 0.35, 0.70, 0.70],
])
def test_gate_does_not_depend_on_order(errors):
    forward = rows_with_errors(errors)
    backward = list(reversed(forward))
    first = audit.median_gate(forward, "cell")
    second = audit.median_gate(backward, "cell")
    assert first.median == second.median
    assert first.worst == second.worst
    assert first.passed == second.passed
    assert first.worst == "test_latch: W" + str(errors.index(max(errors)))


def test_corner_gate_per_cell_and_together():
    tables = {
        "cell_a": rows_with_errors([0.1, 0.1, 0.1], "cell_a"),
        "cell_b": rows_with_errors([0.9, 0.9], "cell_b"),
    }
    gate = audit.corner_gate("typ_1p20V_25C", tables)
    assert gate.cells["cell_a"].passed
    assert not gate.cells["cell_b"].passed
    assert gate.together.population == 5
    assert gate.together.median == pytest.approx(0.1)
    assert gate.together.passed
    assert not gate.passed


def test_gate_without_groups_fails():
    gate = audit.median_gate([], "cell")
    assert not gate.passed
    assert gate.population == 0
    assert gate.median is None


# ============================================================================
# Liberty reading
# ============================================================================

LIBERTY = """\
library (test_lib) {
  leakage_power_unit : "1pW";
  cell (test_latch) {
    area : 1.0;
    cell_leakage_power : 100.0;
    leakage_power () {
      value : 100.0;
      when : "!D&!EN";
    }
    leakage_power () {
      value : 120.0;
      when : "D&EN";
    }
    pin (D) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
  }
}
"""


def test_truncated_liberty_raises(tmp_path):
    whole = tmp_path / "whole.lib"
    whole.write_text(LIBERTY)
    assert len(shipped.read_cell(whole, "test_latch").groups) == 2

    cut = tmp_path / "cut.lib"
    cut.write_text(LIBERTY[:LIBERTY.index("pin (EN)")])
    with pytest.raises(shipped.LibertyError):
        shipped.read_cell(cut, "test_latch")


# ============================================================================
# Kit
# ============================================================================

def test_kit_dfrbp(kit_root, tmp_path):
    root = kit_root
    corner = kit.read_corner(root, KIT_CORNER)
    cell = shipped.read_cell(corner.liberty, KIT_CELL)
    path = kit.write_netlist_copy(root, KIT_CELL, tmp_path)
    cell_states = states.list_states(netlist.read_subckt(path, KIT_CELL))
    assert len(cell.groups) == 12
    assert len(cell_states.states) == 12

    findings = audit.cell_findings(cell, cell_states)
    assert [finding.kind for finding in findings] == [audit.MIXED] * 3
    assert [finding.subject for finding in findings] == [
        "!CLK&!D&RESET_B&!Q*Q_N",
        "!CLK&D&RESET_B&!Q*Q_N",
        "CLK&!D&RESET_B&Q*!Q_N",
    ]

    matching = audit.match_groups(cell, cell_states)
    assert all(len(groups) == 1 for groups in matching.by_state.values())
    assert all(len(matched) == 1 for matched in matching.by_group)

    gate = audit.median_gate(audit.compare(cell, cell_states, {}), KIT_CELL)
    assert gate.population == 12
    assert len(gate.failing) == 12
    assert not gate.passed
