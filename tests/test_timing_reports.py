# ----------------------------------------------------------------------------
# test_timing_reports.py    Stage reports rendered from fake results
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import context as contextmod
from cutoff_leakage_audit.timing import constraint, delay, power

CELL, GATE = "sg13g2_dfrbp_1", "sg13g2_slgcp_1"
CORNER = "slow_1p08V_125C"


class _Context:
    def __init__(self, folder):
        self.folder, self.root = folder, None
        self.cells, self.corner_names = [CELL, GATE], [CORNER]

    def path(self, *parts):
        return self.folder.joinpath(*parts)


@pytest.fixture
def context(tmp_path, monkeypatch):
    monkeypatch.setattr(contextmod.kitmod, "kit_version", lambda root: "sg13g2_stdcell 0.1.4")
    monkeypatch.setattr(contextmod.session, "ngspice_version", lambda: "45")
    return _Context(tmp_path)


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def _entry(text, column, first):
    """The entry under column in the row that starts with first, in any table with column."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        header = _cells(line) if line.startswith("|") else []
        if column not in header:
            continue
        for row in lines[number + 2:]:
            if not row.startswith("|"):
                break
            if _cells(row)[0] == first:
                return _cells(row)[header.index(column)]
    raise AssertionError(f"no row {first!r} under {column!r}")


def _read(context, name):
    return context.path("report", name).read_text()


# ============================================================================
# Delay and slew tables
# ============================================================================

def _timing_result():
    table = {"index_1": [0.0186, 0.0966, 0.51636], "index_2": [0.001, 0.3], "values": []}
    check = {"d_q": {"error": 0.00747, "limit": 0.04036, "point": [0.05, 0.15]},
             "s_q": {"error": 0.0039, "limit": 0.00453, "point": [0.3, 0.15]}}
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None,
           "tables": {"cell_rise": table, "rise_transition": table}, "checks": {"rise": check},
           "side_states": {"rise": {"side_states": 2, "kept": ["CLK=0 D=1 RESET_B=1 Q=0"]}}}
    return {"cell": CELL, "corner": CORNER, "arcs": [arc], "left_out": [],
            "template": {"name": "TIMING_DELAY_7x7ds1",
                         "variables": ["input_net_transition", "total_output_net_capacitance"],
                         "index_1": [0.0186, 0.51636], "index_2": [0.001, 0.3]},
            "transients": 240, "cpu_s": 12.34}


def test_timing_reports_carry_their_figures(context):
    left_out = [{"key": "sg13g2_dfrbp_1/Q_N/preset/RESET_B",
                 "text": "sg13g2_dfrbp_1 RESET_B->Q_N preset: no run at (0.0186, 0.3)"}]
    delay.write_reports(context, [_timing_result()], left_out, "timing")
    full, summary = _read(context, "timing.md"), _read(context, "timing_summary.md")
    assert "Made by `cutoff-leakage-audit timing` (cells sg13g2_dfrbp_1" in full
    assert _entry(full, "side states kept", "CLK->Q rising_edge") == "1 of 2"
    assert _entry(full, "points added", "CLK->Q rising_edge") == "+1 slew, +0 load"
    assert _entry(full, "worst delay error", "CLK->Q rising_edge") == "7.47 ps of 40.36 ps"
    assert _entry(full, "worst slew error", "CLK->Q rising_edge") == "3.90 ps of 4.53 ps"
    assert _entry(full, "ngspice CPU", CELL) == "12.3 s"
    assert "- sg13g2_dfrbp_1 RESET_B->Q_N preset: no run at (0.0186, 0.3)" in full
    assert _entry(summary, "transients", CELL) == "240"
    assert summary.rstrip().endswith("RESET_B->Q_N preset: no run at (0.0186, 0.3).")
    assert "No timed cell" not in full and "No timed cell" not in summary


def test_timing_reports_without_a_cell(context):
    delay.write_reports(context, [], [], "timing")
    assert "No timed cell was characterised" in _read(context, "timing_summary.md")
    assert _read(context, "timing.md").rstrip().endswith("- none")


# ============================================================================
# Constraint tables and the clock gate's pulse rejects
# ============================================================================

def _gate(error, limit):
    return {"point": [0.0676, 0.0676], "direct": 0.1, "table": 0.1, "error": error,
            "limit": limit, "points": 2, "confirmed": 11, "added": 1, "others_searched": 3,
            "trials": 14}


def _constraint_result(cell, pin, gate, rejects=None):
    item = {"pin": pin, "related_pin": "CLK", "timing_type": "setup_rising", "when": None,
            "tables": {"rise_constraint": {"index_1": [0.0186, 0.0966, 0.51636, 1.263],
                                           "index_2": [0.0186, 0.51636, 1.263, 2.5074, 3.0],
                                           "values": []}},
            "gate": {"rise": gate}, "side_states": {"rise": ["CLK=0 D=0 RESET_B=1 Q=0"]}}
    if rejects is not None:
        item["pulse_rejects"] = {"rise": rejects}
    return {"cell": cell, "corner": CORNER, "checks": [item], "left_out": [], "not_built": [],
            "transients": 180, "cpu_s": 4.56, "searches": 37, "single": 52}


def test_constraint_reports_carry_their_figures(context):
    # Pulse rejects: 3 + 1 + 2 trials at three side state and point pairs
    table = SimpleNamespace(
        scenarios=[SimpleNamespace(label="CLK=0 GATE=1 SCE=0 GCLK=0"),
                   SimpleNamespace(label="CLK=0 GATE=0 SCE=1 GCLK=0")],
        pulse_rejects=[(0, (0.0186, 0.51636), [1, 2]), (1, (0.14304, 0.0186), [1]),
                       (0, (0.0186, 0.51636), [3]), (0, (0.14304, 0.26748), [1, 2])])
    rejects = constraint.pulse_rejects(table)
    results = [_constraint_result(CELL, "D", _gate(0.00896, 0.0132)),
               _constraint_result(GATE, "GATE", _gate(0.00494, 0.00854), rejects)]
    constraint.write_reports(context, results, [], "constraints")
    full, summary = _read(context, "constraints.md"), _read(context, "constraints_summary.md")
    assert _entry(full, "index", "D setup_rising CLK") == "4 x 5"
    assert _entry(full, "unseen bounds confirmed", "D setup_rising CLK") == "11"
    assert _entry(full, "worst unseen error", "GATE setup_rising CLK") == "4.94 ps of 8.54 ps"
    assert _entry(full, "trials rejected", "GATE setup_rising CLK") == "6"
    assert _entry(full, "points", "GATE setup_rising CLK") == "3"
    assert _entry(full, "most at", "GATE setup_rising CLK").startswith(
        "CLK=0 GATE=1 SCE=0 GCLK=0 at 0.0186, 0.51636 (3); ")
    assert full.count("failed the clock gate's pulse criterion") == 1
    assert _entry(full, "searches", GATE) == "37"
    assert _entry(full, "single trials", GATE) == "52"
    assert _entry(full, "grid points searched again", "D setup_rising CLK") == "3"
    assert _entry(summary, "ngspice CPU", CELL) == "4.6 s"
    assert _entry(summary, "worst unseen error", CELL) == "8.96 ps of 13.20 ps"
    assert summary.rstrip().endswith("Checks left out of the library: none.")


def test_constraint_reports_say_no_cell_only_without_one(context):
    constraint.write_reports(context, [], [], "constraints")
    for name in ("constraints.md", "constraints_summary.md"):
        assert "No timed cell was characterised in this run." in _read(context, name)

    result = _constraint_result(CELL, "D", _gate(0.00896, 0.0132))
    constraint.write_reports(context, [result], [], "constraints")
    for name in ("constraints.md", "constraints_summary.md"):
        assert "No timed cell" not in _read(context, name)
    assert _entry(_read(context, "constraints_summary.md"), "checks", CELL) == "1"


def test_pulse_rejects_of_a_table_without_any(context):
    table = SimpleNamespace(scenarios=[SimpleNamespace(label="CLK=1 GATE=0 SCE=0 GCLK=1")],
                            pulse_rejects=[])
    result = _constraint_result(GATE, "GATE", _gate(0.004, 0.00659),
                                constraint.pulse_rejects(table))
    constraint.write_reports(context, [result], [], "constraints")
    full = _read(context, "constraints.md")
    assert _entry(full, "trials rejected", "GATE setup_rising CLK") == "0"
    assert _entry(full, "most at", "GATE setup_rising CLK") == "none"


# ============================================================================
# Internal power with its second method and energy centres
# ============================================================================

def _power_result(cell, centres):
    tables = {"rise_power": {"values": [[0.011681, 0.02]]},
              "fall_power": {"values": [[0.012387, 0.02]]}}
    group = {"pin": "Q", "related_pin": "CLK", "when": None, "tables": tables}
    second = {"arc": "CLK->Q rising_edge", "slew": 2.5074, "load": 0.108, "rise": 0.011681,
              "fall": 0.012387, "difference": 0.057, "side_states": ["CLK=0 D=1 RESET_B=1 Q=0"],
              "direct": 0.0117, "error": 0.0016, "fall_error": 0.0587, "passed": True,
              "max_step_ps": 15.0, "transients": 1}
    worst = {"slew": 0.174, "load": 0.3, "step_ps": 15.0, "quarter_ps": 3.75,
             "written": 0.012963, "direct": 0.012958, "error": 0.00039}
    table = {"arc": "CLK->Q rising_edge", "kind": "rise_power", "steps_ps": [4.3, 11.02, 15.0],
             "points": [worst] * 21, "missing": [], "worst": worst, "passed": True}
    convergence = {"tables": [table], "transients": 42, "cpu_s": 25.2,
                   "steps_ps": [1.075, 2.755, 3.75]}
    return {"cell": cell, "corner": CORNER, "outputs": [group], "inputs": [{}] * 16,
            "second_method": second, "centres": centres, "step_convergence": convergence,
            "left_out": [], "transients": 64, "cpu_s": 7.89, "max_step_ps": 4.3}


def _centre(error, limit):
    return {"arc": "CLK->Q rising_edge", "edge": "rise", "point": [0.1353, 0.0864],
            "error": error, "limit": limit}


def test_power_reports_carry_their_figures(context):
    # One centre within its limit, one just past and one cell without a centre
    results = [_power_result(CELL, _centre(0.481e-15, 0.995e-15)),
               _power_result("sg13g2_dfrbpq_2", _centre(0.1001e-15, 0.1e-15)),
               _power_result(GATE, None)]
    left_out = [{"key": "cla:left_out:sg13g2_dfrbp_1/slow_1p08V_125C/Q/rise_power/CLK",
                 "text": "sg13g2_dfrbp_1 Q rise_power from CLK: 1.20% apart"}]
    power.write_reports(context, results, left_out, "power")
    full, summary = _read(context, "power.md"), _read(context, "power_summary.md")
    assert _entry(full, "rise_power", "Q") == "0.011681"
    assert _entry(full, "fall_power", "Q") == "0.012387"
    assert _entry(full, "rise_power error", CELL) == "0.16%"
    assert _entry(full, "long runs' mean", CELL) == "0.0117"
    assert _entry(full, "table", CELL) == "CLK->Q rising_edge rise"
    assert _entry(full, "centre (slew, load)", CELL) == "0.1353, 0.0864"
    assert _entry(full, "error against its limit", CELL) == "0.481 fJ of 0.995 fJ"
    assert _entry(full, "error against its limit", "sg13g2_dfrbpq_2") == (
        "0.100 fJ of 0.100 fJ (miss)")
    assert _entry(full, "table", GATE) == "none"
    assert _entry(full, "input groups", GATE) == "16"
    assert _entry(summary, "ngspice CPU", CELL) == "7.9 s"
    assert _entry(summary, "result", CELL) == "pass"
    assert _entry(summary, "table", CELL) == "CLK->Q rising_edge rise"
    assert _entry(summary, "power table", CELL) == "CLK->Q rising_edge rise_power"
    assert _entry(summary, "error against its limit", CELL) == "0.481 fJ of 0.995 fJ"

    # Maximum step beside every count, and the step convergence's worst point
    assert _entry(summary, "maximum step", CELL) == "4.3 ps"
    assert _entry(summary, "CPU per transient", CELL) == "0.123 s"
    assert _entry(summary, "maximum steps", CELL) == "1.075, 2.755, 3.75 ps"
    assert _entry(summary, "transients", CELL) == "64"
    assert _entry(full, "worst error", CELL) == "0.039%"
    assert _entry(full, "at (slew, load, step)", CELL) == "0.174, 0.3 at 15 ps"
    assert _entry(full, "steps", CELL) == "4.3, 11.02, 15 ps"
    assert _entry(full, "points", CELL) == "21"
    assert "- sg13g2_dfrbp_1 Q rise_power from CLK: 1.20% apart (cla:left_out:" in summary


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_and_slew_of_a_cell_by_share_of_limit_in_both_orders(order):
    # 9 ps of 20 ps against 1.9 ps of 2 ps: the second is the worse delay; slew has one
    arcs = [{"pin": "Q", "related_pin": "CLK",
             "checks": {"rise": {"d_q": {"error": 0.009, "limit": 0.020, "point": [0.5, 0.01]},
                                 "s_q": {"error": 0.001, "limit": 0.002, "point": [0.1, 0.02]}}}},
            {"pin": "Q_N", "related_pin": "CLK",
             "checks": {"fall": {"d_q_n": {"error": 0.0019, "limit": 0.002,
                                           "point": [0.0186, 0.001]}}}}][::order]
    result = {"arcs": arcs}
    assert delay.worst_text(result, "d") == "1.90 ps of 2.00 ps (CLK->Q_N fall at 0.0186, 0.001)"
    assert delay.worst_text(result, "s") == "1.00 ps of 2.00 ps (CLK->Q rise at 0.1, 0.02)"
    assert delay.worst_text({"arcs": []}, "d") == "n/a"
