# ----------------------------------------------------------------------------
# test_findings.py    Value, mislabel, cell figure, corner scaling, parking
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from cutoff_leakage_audit import audit, kit, report, shipped, states
from latch_cells import LATCH_WHENS, make_cell, make_states

PW         = 1e-12
CASES      = Path(__file__).parent / "cases"
KIT_CORNER = "slow_1p08V_125C"

# Latch with reset, transparent high
RESET_VECTORS = [
    {"D": 0, "EN": 0, "RESET_B": 0, "Q": 0},
    {"D": 0, "EN": 0, "RESET_B": 1, "Q": 0},
    {"D": 0, "EN": 0, "RESET_B": 1, "Q": 1},
    {"D": 0, "EN": 1, "RESET_B": 1, "Q": 0},
    {"D": 1, "EN": 0, "RESET_B": 1, "Q": 0},
    {"D": 1, "EN": 0, "RESET_B": 1, "Q": 1},
    {"D": 1, "EN": 1, "RESET_B": 1, "Q": 1},
]


# ============================================================================
# Synthetic cells
# ============================================================================

def powers(values_pw):
    return {index: value * PW for index, value in enumerate(values_pw)}


def kinds(findings):
    return [finding.kind for finding in findings]


def subjects(findings):
    return [finding.subject for finding in findings]


# ============================================================================
# Value
# ============================================================================

@pytest.mark.parametrize("shipped_pw, flagged", [
    (200.0,        False),
    (201.0,        True),
    (100.0 / 2.0,  False),
    (100.0 / 2.01, True),
])
def test_value_factor_at_the_limit(shipped_pw, flagged):
    assert audit.VALUE_FACTOR == 2.0
    cell = make_cell(LATCH_WHENS, [shipped_pw] + [100.0] * 5)
    findings = audit.value_findings(cell, make_states(), powers([100.0] * 6))
    assert subjects(findings) == (["!D&!EN&!Q"] if flagged else [])
    assert kinds(findings) == ([audit.VALUE] if flagged else [])


def test_value_limit_survives_unit_conversion():
    cell = make_cell(LATCH_WHENS, [0.2] + [0.1] * 5, unit="1nW")
    assert audit.value_findings(cell, make_states(), powers([100.0] * 6)) == []


def test_value_uses_the_mean_of_the_group_states():
    cell = make_cell(["EN", "!EN"], [400.0, 100.0])
    measured = powers([100.0, 100.0, 100.0, 100.0, 100.0, 300.0])
    assert audit.value_findings(cell, make_states(), measured) == []

    measured = powers([100.0, 100.0, 99.0, 100.0, 100.0, 300.0])
    findings = audit.value_findings(cell, make_states(), measured)
    assert subjects(findings) == ["EN"]
    assert "above" in findings[0].text


def test_value_without_a_number_raises():
    cell = make_cell(LATCH_WHENS, [100.0] * 6)
    measured = powers([100.0] * 6)
    measured[3] = None
    with pytest.raises(audit.AuditError, match="D=1 EN=0 Q=0"):
        audit.value_findings(cell, make_states(), measured)


@pytest.mark.parametrize("shipped_pw, measured_pw", [
    (0.0,   100.0),
    (100.0, -5.0),
    (100.0, float("nan")),
    (100.0, "100e-12"),
])
def test_value_garbled_numbers_raise(shipped_pw, measured_pw):
    cell = make_cell(LATCH_WHENS, [shipped_pw] + [100.0] * 5)
    measured = powers([100.0] * 6)
    measured[0] = measured_pw if isinstance(measured_pw, str) else measured_pw * PW
    with pytest.raises(audit.AuditError):
        audit.value_findings(cell, make_states(), measured)


# ============================================================================
# Mislabel
# ============================================================================

SHIPPED = 1000.0


def mislabel_case(best_pw, own_pw, spare=5):
    """Groups for states 0 to 4, state 5 missed; group 0 ships SHIPPED."""
    measured = [own_pw, 200.0, 300.0, 400.0, 500.0, best_pw]
    values = [SHIPPED] + measured[1:spare]
    cell = make_cell(LATCH_WHENS[:spare], values)
    return cell, powers(measured)


@pytest.mark.parametrize("fit, flagged", [
    (1.03,      True),
    (1.031,     False),
    (1 / 1.03,  True),
    (1 / 1.031, False),
])
def test_mislabel_fit_at_the_limit(fit, flagged):
    assert audit.MISLABEL_FIT == 0.03
    cell, measured = mislabel_case(SHIPPED / fit, SHIPPED * math.exp(-0.2))
    findings = audit.mislabel_findings(cell, make_states(), measured)
    assert subjects(findings) == (["!D&!EN&!Q"] if flagged else [])
    if flagged:
        assert findings[0].kind == audit.MISLABEL
        assert "D=1 EN=1 Q=1" in findings[0].text
        assert "matched by no when string" in findings[0].text


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("separation, flagged", [(3.0, True), (2.9, False)])
def test_mislabel_separation_at_the_limit(separation, flagged, side):
    assert audit.MISLABEL_SEPARATION == 3.0
    best = math.log(1.01)
    own_pw = SHIPPED * math.exp(side * separation * best)
    cell, measured = mislabel_case(SHIPPED / 1.01, own_pw)
    findings = audit.mislabel_findings(cell, make_states(), measured)
    assert subjects(findings) == (["!D&!EN&!Q"] if flagged else [])


def test_mislabel_names_the_claiming_string():
    measured = [SHIPPED * math.exp(-0.2), 200.0, 300.0, 400.0, 500.0, 980.0]
    cell = make_cell(LATCH_WHENS[:5] + ["D&EN&Q"], [SHIPPED] + measured[1:])
    findings = audit.mislabel_findings(cell, make_states(), powers(measured))
    assert subjects(findings) == ["!D&!EN&!Q"]
    assert "claimed by 'D&EN&Q'" in findings[0].text


def test_mislabel_scales_by_the_median_ratio():
    measured = [SHIPPED * math.exp(-0.2), 200.0, 300.0, 400.0, 500.0, SHIPPED]
    values = [1.1 * SHIPPED] + [1.1 * value for value in measured[1:5]]
    cell = make_cell(LATCH_WHENS[:5], values)
    findings = audit.mislabel_findings(cell, make_states(), powers(measured))
    assert subjects(findings) == ["!D&!EN&!Q"]
    assert "ratio 1.100" in findings[0].text


@pytest.mark.parametrize("near, far", [(4, 5), (5, 4)])
def test_mislabel_picks_the_closer_state(near, far):
    measured = [SHIPPED * math.exp(-0.2), 200.0, 300.0, 400.0, 0.0, 0.0]
    measured[near] = SHIPPED / 1.01
    measured[far] = SHIPPED / 1.02
    cell = make_cell(LATCH_WHENS[:4], [SHIPPED] + measured[1:4])
    findings = audit.mislabel_findings(cell, make_states(), powers(measured))
    assert subjects(findings) == ["!D&!EN&!Q"]
    label = make_states()[near].label
    assert f"fits state {label} at" in findings[0].text


@pytest.mark.parametrize("own_fit, flagged", [(1.0003, False), (1.0149, False), (1.015, True)])
def test_mislabel_floor_on_the_own_state(own_fit, flagged):
    # A stranger fits at 0.01%: the own state must still lie 1.5% away.
    assert audit.MISLABEL_FLOOR == 0.015
    cell, measured = mislabel_case(SHIPPED / 1.0001, SHIPPED / own_fit)
    findings = audit.mislabel_findings(cell, make_states(), measured)
    assert subjects(findings) == (["!D&!EN&!Q"] if flagged else [])


@pytest.mark.parametrize("order", [0, 1])
def test_mislabel_finds_two_swapped_values(order):
    # Two states of one vector 2.46% apart, their groups' values exchanged;
    # every state is still matched once, so only this rule can see it.
    low, high = 2677.8, 2744.5
    measured = [low, high, 300.0, 400.0, 500.0, 600.0]
    values = [high, low, 300.0, 400.0, 500.0, 600.0]
    if order:
        measured[0], measured[1] = measured[1], measured[0]
        values[0], values[1] = values[1], values[0]
    cell = make_cell(LATCH_WHENS, values)
    findings = audit.mislabel_findings(cell, make_states(), powers(measured))
    assert sorted(subjects(findings)) == ["!D&!EN&!Q", "!D&!EN&Q"]


@pytest.mark.parametrize("fit", [1.0, 1.01])
def test_mislabel_own_state_wins_a_tie(fit):
    cell, measured = mislabel_case(SHIPPED / fit, SHIPPED / fit)
    assert audit.mislabel_findings(cell, make_states(), measured) == []


def test_mislabel_of_an_unreachable_group():
    measured = [100.0, 200.0, 300.0, 400.0, 500.0, 600.0]
    cell = make_cell(LATCH_WHENS[:5] + ["D&EN&!Q"], measured[:5] + [606.0])
    findings = audit.mislabel_findings(cell, make_states(), powers(measured))
    assert subjects(findings) == ["D&EN&!Q"]
    assert "its own states: none" in findings[0].text


def test_mislabel_without_a_number_raises():
    cell, measured = mislabel_case(SHIPPED / 1.01, SHIPPED * math.exp(-0.2))
    measured[5] = None
    with pytest.raises(audit.AuditError, match="D=1 EN=1 Q=1"):
        audit.mislabel_findings(cell, make_states(), measured)


def test_mislabel_without_any_matched_group_raises():
    cell = make_cell(["D&EN&!Q"], [100.0])
    with pytest.raises(audit.AuditError, match="ratio"):
        audit.mislabel_findings(cell, make_states(), powers([100.0] * 6))


# ============================================================================
# Cell figure
# ============================================================================

FIGURE_MEASURED = [100.0, 200.0, 300.0, 400.0, 500.0, 600.0]


@pytest.mark.parametrize("figure, agrees", [
    (350.0 * 1.01,   True),
    (350.0 * 1.0101, False),
    (350.0 * 0.99,   True),
    (350.0 * 0.9899, False),
])
def test_cell_figure_at_the_limit(figure, agrees):
    assert audit.CELL_FIGURE_LIMIT == 0.01
    cell = make_cell(LATCH_WHENS[:5], FIGURE_MEASURED[:5], figure=figure)
    findings, record = audit.cell_figure(cell, make_states(), powers(FIGURE_MEASURED))
    assert record.agrees is agrees
    assert record.shipped_pw == pytest.approx(figure)
    assert record.states_pw == pytest.approx(350.0)
    assert record.measured_pw == pytest.approx(350.0)
    assert record.filled == ["D=1 EN=1 Q=1"]
    assert kinds(findings) == ([] if agrees else [audit.CELL_FIGURE])
    if not agrees:
        assert "filled" in findings[0].text
        assert "measured mean is 350.0 pW" in findings[0].text


def test_cell_figure_fills_missed_states_at_the_median_ratio():
    values = [1.2 * value for value in FIGURE_MEASURED[:5]]
    cell = make_cell(LATCH_WHENS[:5], values, figure=420.0)
    findings, record = audit.cell_figure(cell, make_states(), powers(FIGURE_MEASURED))
    assert record.states_pw == pytest.approx((1800.0 + 1.2 * 600.0) / 6)
    assert record.measured_pw == pytest.approx(350.0)
    assert record.agrees
    assert findings == []


def test_cell_figure_takes_the_first_matching_group():
    whens = LATCH_WHENS[:5] + ["D&EN&Q", "EN"]
    cell = make_cell(whens, FIGURE_MEASURED + [999.0], figure=350.0)
    findings, record = audit.cell_figure(cell, make_states(), powers(FIGURE_MEASURED))
    assert record.filled == []
    assert record.states_pw == pytest.approx(350.0)
    assert findings == []


def test_cell_figure_without_cell_leakage_power_raises():
    cell = make_cell(LATCH_WHENS, FIGURE_MEASURED, figure=None)
    with pytest.raises(audit.AuditError, match="cell_leakage_power"):
        audit.cell_figure(cell, make_states(), powers(FIGURE_MEASURED))


def test_cell_figure_without_a_number_raises():
    cell = make_cell(LATCH_WHENS, FIGURE_MEASURED, figure=350.0)
    measured = powers(FIGURE_MEASURED)
    del measured[2]
    with pytest.raises(audit.AuditError, match="D=0 EN=1 Q=0"):
        audit.cell_figure(cell, make_states(), measured)


# ============================================================================
# Corner scaling
# ============================================================================

def scaling_cells(values_by_corner, unit="1pW"):
    return {corner: make_cell(LATCH_WHENS, values, unit=unit)
            for corner, values in values_by_corner.items()}


@pytest.mark.parametrize("factor, flagged", [
    (1.25,      False),
    (1.251,     True),
    (1 / 1.25,  False),
    (1 / 1.251, True),
])
def test_corner_scaling_at_the_limit(factor, flagged):
    assert audit.CORNER_SCALING_LIMIT == 0.25
    cells = scaling_cells({"hot": [100.0] * 6, "cold": [100.0 * factor] + [100.0] * 5})
    measured = {"hot": powers([100.0] * 6), "cold": powers([100.0] * 6)}
    findings, not_compared = audit.corner_scaling_findings(cells, make_states(), measured)
    assert subjects(findings) == (["!D&!EN&!Q"] if flagged else [])
    assert not_compared == []
    if flagged:
        assert findings[0].kind == audit.CORNER_SCALING
        assert "hot to cold" in findings[0].text


def test_corner_scaling_follows_the_measured_ratio_and_units():
    cells = {"hot": make_cell(LATCH_WHENS, [300.0] * 6),
             "cold": make_cell(LATCH_WHENS, [0.1] * 6, unit="1nW")}
    measured = {"hot": powers([30.0] * 6), "cold": powers([10.0] * 6)}
    findings, not_compared = audit.corner_scaling_findings(cells, make_states(), measured)
    assert findings == []
    assert not_compared == []


def test_corner_scaling_checks_every_pair():
    cells = scaling_cells({"a": [100.0] * 6, "b": [100.0] * 6, "c": [200.0] + [100.0] * 5})
    measured = {corner: powers([100.0] * 6) for corner in cells}
    findings, _ = audit.corner_scaling_findings(cells, make_states(), measured)
    assert [finding.text.split(": ")[0] for finding in findings] == [
        "when '!D&!EN&!Q' a to c",
        "when '!D&!EN&!Q' b to c",
    ]


def test_corner_scaling_lists_groups_it_cannot_compare():
    cells = {"hot": make_cell(LATCH_WHENS + ["D&EN&!Q"], [100.0] * 7),
             "cold": make_cell(LATCH_WHENS[1:], [100.0] * 5)}
    measured = {"hot": powers([100.0] * 6), "cold": powers([100.0] * 6)}
    measured["cold"][4] = None
    findings, not_compared = audit.corner_scaling_findings(cells, make_states(), measured)
    assert findings == []
    assert kinds(not_compared) == [audit.NOT_COMPARED] * 3
    assert subjects(not_compared) == ["!D&!EN&!Q", "D&!EN&Q", "D&EN&!Q"]
    texts = [finding.text for finding in not_compared]
    assert "absent at cold" in texts[0]
    assert "no number at cold for state(s) D=1 EN=0 Q=1" in texts[1]
    assert "no reachable state matches at hot" in texts[2]
    assert "absent at cold" in texts[2]


def test_corner_scaling_garbled_inputs_raise():
    cells = scaling_cells({"hot": [100.0] * 6, "cold": [100.0] * 6})
    measured = {"hot": powers([100.0] * 6), "cold": powers([100.0] * 5 + [-1.0])}
    with pytest.raises(audit.AuditError, match="D=1 EN=1 Q=1"):
        audit.corner_scaling_findings(cells, make_states(), measured)

    with pytest.raises(audit.AuditError, match="do not match"):
        audit.corner_scaling_findings(cells, make_states(), {"hot": measured["hot"]})

    twice = {"hot": make_cell(LATCH_WHENS + ["!D&!EN&!Q"], [100.0] * 7),
             "cold": make_cell(LATCH_WHENS, [100.0] * 6)}
    measured = {"hot": powers([100.0] * 6), "cold": powers([100.0] * 6)}
    with pytest.raises(audit.AuditError, match="twice"):
        audit.corner_scaling_findings(twice, make_states(), measured)


# ============================================================================
# Parking
# ============================================================================

# Reset 50, transparent 60, hold D=0 at 100/300, hold D=1 at 150/200
RESET_POWERS = [50.0, 100.0, 300.0, 60.0, 150.0, 200.0, 250.0]


def test_parking_picks():
    park = audit.parking(make_states(RESET_VECTORS), powers(RESET_POWERS))
    assert park.worst.label == "D=0 EN=0 RESET_B=1 Q=1"
    assert park.best.label == "D=0 EN=0 RESET_B=0 Q=0"
    assert park.loses == park.best
    assert park.keeps.label == "D=1 EN=0 RESET_B=1"
    assert park.keeps.power_pw == pytest.approx((150.0 + 200.0) / 2)
    assert park.keeps.states == ("D=1 EN=0 RESET_B=1 Q=0", "D=1 EN=0 RESET_B=1 Q=1")
    assert park.stored == (0, 1)


def test_parking_picks_swapped():
    swapped = [60.0, 150.0, 200.0, 50.0, 100.0, 300.0, 250.0]
    park = audit.parking(make_states(RESET_VECTORS), powers(swapped))
    assert park.worst.label == "D=1 EN=0 RESET_B=1 Q=1"
    assert park.best.label == "D=0 EN=1 RESET_B=1 Q=0"
    assert park.keeps.label == "D=0 EN=0 RESET_B=1"
    assert park.keeps.power_pw == pytest.approx(175.0)


def test_parking_does_not_depend_on_order():
    level = [100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0]
    forward = make_states(RESET_VECTORS)
    backward = list(reversed(forward))
    first = audit.parking(forward, powers(level))
    second = audit.parking(backward, powers(level))
    assert first == second
    assert first.worst.label == "D=0 EN=0 RESET_B=0 Q=0"
    assert first.best.label == "D=0 EN=0 RESET_B=0 Q=0"
    assert first.keeps.label == "D=0 EN=0 RESET_B=1"


def test_parking_skips_active_asynchronous_pins():
    assert audit.ASYNC_INACTIVE == {"RESET_B": 1, "SET_B": 1}
    vectors = [
        {"D": 0, "SET_B": 0, "Q": 0},
        {"D": 0, "SET_B": 0, "Q": 1},
        {"D": 0, "SET_B": 1, "Q": 0},
        {"D": 0, "SET_B": 1, "Q": 1},
    ]
    park = audit.parking(make_states(vectors), powers([10.0, 10.0, 100.0, 100.0]))
    assert park.keeps.label == "D=0 SET_B=1"
    assert park.best.label == "D=0 SET_B=0 Q=0"


def test_parking_reads_the_clock_gate_latch():
    result = []
    for index, (clk, gate, value) in enumerate([(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)]):
        result.append(states.State(cell="test_gate", index=index,
                                   inputs={"CLK": clk, "GATE": gate},
                                   outputs={"GCLK": clk & value},
                                   storage={"int_GATE": value, "net6": 1 - value}, nodes={}))
    park = audit.parking(result, powers([10.0, 20.0, 300.0, 400.0]))
    assert park.keeps.label == "CLK=1 GATE=0"
    assert park.best.label == "CLK=0 GATE=0 GCLK=0"


def test_parking_without_a_number_raises():
    measured = powers(RESET_POWERS)
    measured[5] = None
    with pytest.raises(audit.AuditError, match="D=1 EN=0 RESET_B=1 Q=1"):
        audit.parking(make_states(RESET_VECTORS), measured)


def test_parking_without_a_keeping_vector_raises():
    vectors = [vector for vector in RESET_VECTORS if vector["EN"] == 1 or not vector["RESET_B"]]
    with pytest.raises(audit.AuditError, match="keeps every stored value"):
        audit.parking(make_states(vectors), powers([50.0, 60.0, 70.0]))


def test_parking_without_a_stored_value_raises():
    state = states.State(cell="test_gate", index=0, inputs={"A": 0}, outputs={"Z": 0},
                         storage={"net1": 0}, nodes={})
    with pytest.raises(audit.AuditError, match="stored value"):
        audit.parking([state], {0: 100.0 * PW})


# ============================================================================
# Kit
# ============================================================================

def read_case(name, cell_states):
    case = json.loads((CASES / name).read_text())
    assert case["generated_by"].startswith("cutoff-leakage-audit measure")
    labels = {state.index: state.label for state in cell_states.states}
    assert {record["index"]: record["label"] for record in case["states"]} == labels
    return {record["index"]: record["power_w"] for record in case["states"]}


def test_kit_slgcp_mislabel(kit_root, cell_states):
    name = "sg13g2_slgcp_1"
    corner = kit.read_corner(kit_root, KIT_CORNER)
    cell = shipped.read_cell(corner.liberty, name)
    found, _ = cell_states(name)
    measured = read_case("slgcp_1_slow_1p08V_125C_leakage.json", found)

    findings = audit.mislabel_findings(cell, found, measured)
    assert subjects(findings) == ["!GATE&SCE&!GCLK"]
    assert len(cell.groups) == 6
    text = findings[0].text
    assert "fits state CLK=1 GATE=0 SCE=1 GCLK=1" in text
    assert "matched by no when string" in text
    assert "CLK=0 GATE=0 SCE=1 GCLK=0 at 1937" in text
    assert "CLK=1 GATE=0 SCE=1 GCLK=0 at 2516" in text


def test_kit_dlhq_parking(cell_states):
    found, _ = cell_states("sg13g2_dlhq_1")
    measured = read_case("dlhq_1_slow_1p08V_125C_leakage.json", found)
    by_label = {state.label: measured[state.index] / PW for state in found.states}

    # GATE=1 is transparent, so only the GATE=0 vectors keep Q
    hold_low = (by_label["D=0 GATE=0 Q=0"] + by_label["D=0 GATE=0 Q=1"]) / 2
    hold_high = (by_label["D=1 GATE=0 Q=0"] + by_label["D=1 GATE=0 Q=1"]) / 2
    expected = "D=0 GATE=0" if hold_low < hold_high else "D=1 GATE=0"

    park = audit.parking(found, measured)
    assert park.keeps.label == expected
    assert park.keeps.power_pw == pytest.approx(min(hold_low, hold_high))
    assert park.worst.label == max(by_label, key=by_label.get)
    assert park.best.label == min(by_label, key=by_label.get)


# ============================================================================
# Checks that cannot run
# ============================================================================

def test_finding_check_that_cannot_run_fails_the_stage():
    # No cell_leakage_power: the cell figure cannot be judged, and that is a
    # failure of the stage, not a quiet gap in the report.
    cell = make_cell(LATCH_WHENS, [100.0] * 6, figure=None)
    item = report.audit_cell(cell, make_states(), powers([100.0] * 6), {}, {}, "corner")
    assert item.problems and "cell_leakage_power" in item.problems[0]
    lines = report.unchecked({"corner": {"test_latch": item}}, {})
    assert lines == [f"corner test_latch: {item.problems[0]}"]
    assert report.unchecked({"corner": {}}, {"test_latch": "no corner"}) == [
        "corner scaling test_latch: no corner"]


def test_clean_cell_leaves_nothing_unchecked():
    cell = make_cell(LATCH_WHENS, [100.0] * 6, figure=100.0)
    item = report.audit_cell(cell, make_states(), powers([100.0] * 6), {}, {}, "corner")
    assert item.problems == []
    assert report.unchecked({"corner": {"test_latch": item}}, {}) == []


# ============================================================================
# Report rows
# ============================================================================

def test_state_rows_name_their_when_strings():
    # State 0 is matched by no string and state 5 by two
    whens = LATCH_WHENS[1:] + ["D&EN"]
    cell = make_cell(whens, [100.0] * len(whens), figure=100.0)
    found = states.CellStates("test_latch", ["D", "EN"], ["Q"], [], make_states(), [], [], [])
    item = report.audit_cell(cell, found, powers([100.0, 101.0, 102.0, 103.0, 104.0, 105.0]),
                             {}, {}, "corner")
    lines = report._cell_section("test_latch", {"corner": {"test_latch": item}}, {}, ["corner"],
                                 None)
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| D=")}
    assert rows["D=0 EN=0 Q=0"] == "| D=0 EN=0 Q=0 | none | 100.0 |"
    assert rows["D=0 EN=0 Q=1"] == "| D=0 EN=0 Q=1 | `!D&!EN&Q` | 101.0 |"
    assert rows["D=1 EN=1 Q=1"] == "| D=1 EN=1 Q=1 | `D&EN&Q`, `D&EN` | 105.0 |"
