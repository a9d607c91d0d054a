# ----------------------------------------------------------------------------
# test_stage_reports.py    Fit, thermal and audit reports from fake results
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import (curves, fit, kit, measure, plots, report, session, shipped,
                                  states, thermal)
from latch_cells import LATCH_WHENS, make_cell, make_states

PICOWATT = 1e-12
SLOW     = "slow_1p08V_125C"
TYPICAL  = "typ_1p20V_25C"
CELL     = "sg13g2_dfrbp_1"


@pytest.fixture
def context(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "kit_version", lambda root: "test-kit")
    monkeypatch.setattr(session, "ngspice_version", lambda: "test-ngspice")
    return SimpleNamespace(root=tmp_path, cells=[CELL], corner_names=[SLOW], jobs=1,
                           path=lambda *parts: tmp_path.joinpath(*parts))


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def _table(text, column):
    """First Markdown table whose header holds column, as rows keyed by their first cell."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.startswith("| ") and column in _cells(line))
    header = _cells(lines[start])
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("| "):
            break
        cells = _cells(line)
        rows[cells[0]] = dict(zip(header, cells))
    return rows


# ============================================================================
# Fit report
# ============================================================================

def _exponential_state():
    """One state at 10 pW·exp(0.05 (T - 25)), direct 1% high at 65 C and 2% low at 140 C."""
    def watts(temp):
        return 10 * PICOWATT * math.exp(0.05 * (temp - 25))

    temps = curves.FIT_TEMPS + curves.HELD_OUT_TEMPS + curves.EXTRAPOLATED_TEMPS
    points = {f"{temp:g}": {"power_w": watts(temp), "error": None} for temp in temps}
    points["65"]["power_w"] *= 1.01
    points["140"]["power_w"] *= 0.98
    result = {"cell": CELL, "corner": SLOW,
              "states": [{"index": 0, "label": "S0", "points": points}]}
    items, failures = fit.fit_cell(result)
    assert failures == []
    return items


def test_fit_report_reads_back(context, monkeypatch):
    drawn = []
    monkeypatch.setattr(plots, "fit_plot", drawn.append)
    context.corner_names = [SLOW, TYPICAL]
    items = _exponential_state()
    fitted = {(CELL, SLOW): items, (CELL, TYPICAL): []}
    extension = {SLOW: fit.worst_extrapolated(items), TYPICAL: fit.worst_extrapolated([])}

    # One group shipped 10% high, worth ln 1.1 / 0.05 = 1.91 K
    group = curves.GroupLevel(f"{CELL}: !RESET_B", math.log(1.1), 120.0, 0.05)
    levels = {SLOW: curves.corner_level(SLOW, [group])}
    checks = [{"cell": CELL, "corner": SLOW, "state": "S0", "temp": 25.0, "fit": 0.05,
               "difference": 0.048, "apart": 0.05 / 0.048 - 1}]
    fit.write_reports(context, fitted, levels, [], checks, [], extension, "fit")
    text = context.path("report", "fit.md").read_text()

    # One figure per table
    assert _table(text, "worst unseen error")[SLOW]["worst unseen error"] == \
        f"-0.99% ({CELL} S0, 65 °C)"
    assert _table(text, "worst unseen error")[TYPICAL]["worst unseen error"] == "n/a"
    assert _table(text, "140 °C (extrapolated)")[SLOW]["140 °C (extrapolated)"] == \
        f"+2.04% ({CELL} S0)"
    assert _table(text, "β at 125 °C")[SLOW]["β at 125 °C"] == "0.0500 / 0.0500 / 0.0500"
    assert _table(text, "level offset")[SLOW]["level offset"] == "+10.00%"
    assert _table(text, "level offset")[SLOW]["offset worth"] == "+1.91 K"
    assert _table(text, "level offset")[TYPICAL]["finding"] == "no group placed"
    assert _table(text, "finite difference")[CELL]["apart"] == "+4.17%"
    assert _table(text, "worst extrapolated (flagged)")[CELL]["worst unseen"] == "-0.99% (S0, 65 °C)"
    assert text.splitlines()[2].startswith(f"Made by `cutoff-leakage-audit fit` (cells {CELL}; "
                                           f"corners {SLOW}, {TYPICAL})")
    assert text.rstrip().endswith("Failures:\n\n- none")

    summary = context.path("report", "fit_summary.md").read_text()
    assert _table(summary, "β at 125 °C (per K)")[SLOW]["β at 125 °C (per K)"] == "0.0500 to 0.0500"
    assert _table(summary, "-55 °C (extrapolated)")[TYPICAL]["-55 °C (extrapolated)"] == \
        "n/a (no fitted state)"
    assert [job["path"].name for job in drawn] == [f"fit__{CELL}__{SLOW}.png"]


# ============================================================================
# Thermal report
# ============================================================================

def _solved(name, ambient, theta, dynamic_w, leakage):
    block = SimpleNamespace(name=name, reason=f"Block {name}.", ambient=ambient, theta=theta,
                            dynamic_w=dynamic_w, cells=[])
    return thermal.Solved(block, "equal", SLOW, {CELL: "4 × equal: S0"},
                          thermal.solve(ambient, theta, dynamic_w, leakage),
                          thermal.critical_theta(ambient, dynamic_w, leakage),
                          leakage.power(ambient), leakage.power(thermal.COLD_C), leakage,
                          [(CELL, 0, 1.0)])


def test_thermal_report_reads_back(context, monkeypatch):
    monkeypatch.setattr(plots, "thermal_plot", lambda *args: None)
    rack = _solved("rack", 25.0, 0.2, 1.0, thermal.ConstantLeakage(5.0))
    reference = thermal.ExponentialLeakage(1.0, 0.06, 25.0)
    runaway = _solved("runaway", 25.0, 1.0001 / (math.e * 0.06), 0.0, reference)

    # Direct runs of the fit itself: θc = 1/(e·0.05·1 W) = 7.358 K/W
    hot_leakage = thermal.ExponentialLeakage(1.0, 0.05, 150.0)
    hot = _solved("hot", 150.0, 2.0, 0.0, hot_leakage)
    temps = thermal.direct_temps(thermal.fit_reach(hot))
    points = {f"{temp:g}": {"power_w": hot_leakage.power(temp), "held": True, "error": None}
              for temp in temps}
    records = {CELL: {"error": None, "states": [{"index": 0, "label": "S0", "points": points}]}}
    hot.direct = thermal.solve_direct(hot, temps, records, f"{CELL} simulated")

    skipped = [(SimpleNamespace(name="cold"), "cell(s) sg13g2_dlhq_1 were not measured in this run")]
    thermal.write_reports(context, [rack, runaway, hot], skipped, "Made by a test.", [])
    text = context.path("report", "thermal.md").read_text()

    # 25 C + 0.2 K/W × (1 W + 5 W) = 26.2 C
    rows = _table(text, "T - Ta")
    assert (rows["rack"]["T"], rows["rack"]["T - Ta"], rows["rack"]["θ·Pleak"]) == \
        ("26.200 °C", "1.2 K", "1 K")
    assert rows["rack"]["θc"] == "never"
    assert rows["runaway"]["T"] == "none"
    assert _table(text, "θc on direct runs")["hot"]["θc on direct runs"] == "7.358 K/W"
    assert "- cold: cell(s) sg13g2_dlhq_1 were not measured in this run" in text

    summary = context.path("report", "thermal_summary.md").read_text()
    assert _table(summary, "T - Ta")["rack"]["Pleak(T)"] == "5 W"


# ============================================================================
# Audit report
# ============================================================================

def test_audit_report_reads_back(context, monkeypatch):
    # Every group shipped 1.25 times its state: error 0.25 / 1.25 = 20%
    measured = [(100 + index) * PICOWATT for index in range(6)]
    kit_cell = make_cell(LATCH_WHENS, [1.25 * watts / PICOWATT for watts in measured],
                         figure=1.25 * 102.5)
    found = states.CellStates("test_latch", ["D", "EN"], ["Q"], [], make_states(), [], [], [])
    records = [{"index": state.index, "label": state.label, "points": {"125": {
        "power_w": measured[state.index], "power_vdd_w": measured[state.index], "held": True,
        "error": None}}} for state in found.states]
    monkeypatch.setattr(states, "load", lambda context, cell: found)
    monkeypatch.setattr(measure, "load_result", lambda context, cell, corner: {"states": records})
    monkeypatch.setattr(shipped, "read_cell", lambda path, cell: kit_cell)
    context.cells = ["test_latch"]
    context.corners = {SLOW: SimpleNamespace(name=SLOW, temp=125.0, liberty="test.lib")}

    assert report.run(context) == ([], [])
    text = context.path("report", "report.md").read_text()
    assert _table(text, SLOW)["test_latch"][SLOW] == "20.0%"
    assert _table(text, "when")["`!D&!EN&!Q`"][SLOW] == "125.0 / 100.0 (20.0%)"
    assert _table(text, "worst (pW)")[SLOW]["parking, keeps contents (pW)"] == "D=0 EN=0 (100.5)"
    assert _table(text, "cell_leakage_power (pW)")[SLOW]["verdict"] == "agrees"

    summary = context.path("report", "summary.md").read_text()
    assert _table(summary, SLOW)["all cells"][SLOW] == "20.0%"
    assert _table(summary, "worst")["test_latch"]["worst"] == "D=1 EN=1 Q=1 (105.0)"
