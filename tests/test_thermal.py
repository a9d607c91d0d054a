# ----------------------------------------------------------------------------
# test_thermal.py    Electrothermal solver, block files and state weights
# ----------------------------------------------------------------------------

import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import audit, thermal
from cutoff_leakage_audit.thermal import ThermalError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
         "sg13g2_dllrq_1", "sg13g2_slgcp_1")


# ============================================================================
# The reference's two figures, in block inputs (review case C5)
# ============================================================================

REFERENCE = thermal.ExponentialLeakage(1.0, 0.06, 25.0)
THETA_C = 1 / (math.e * 0.06 * 1.0)


def test_critical_theta_of_the_exponential():
    assert THETA_C == pytest.approx(6.13, abs=0.005)
    assert thermal.critical_theta(25.0, 0.0, REFERENCE) == pytest.approx(THETA_C, rel=1e-9)


def test_just_below_critical_is_stable_at_the_reference_limit():
    point = thermal.solve(25.0, 0.9999 * THETA_C, 0.0, REFERENCE)
    assert not point.runaway
    assert point.self_heating_k == pytest.approx(16.43, abs=0.005)
    assert point.margin == pytest.approx(0.986, abs=0.0005)
    assert point.margin < 1
    # The reference's limit: θ·Pleak at the operating point tends to 1/β
    at = thermal.solve(25.0, THETA_C * (1 - 1e-9), 0.0, REFERENCE)
    assert at.self_heating_k == pytest.approx(1 / 0.06, rel=1e-3)


def test_just_above_critical_runs_away():
    point = thermal.solve(25.0, 1.0001 * THETA_C, 0.0, REFERENCE)
    assert point.runaway and point.temperature is None
    assert point.gap_at_tangent > 0


def test_constant_five_watts_at_a_fifth_of_a_kelvin_per_watt():
    point = thermal.solve(25.0, 0.2, 0.0, thermal.ConstantLeakage(5.0))
    assert point.self_heating_k == pytest.approx(1.0, abs=1e-12)
    assert point.temperature == pytest.approx(26.0, abs=1e-12)
    assert point.margin == 0.0
    assert thermal.critical_theta(25.0, 0.0, thermal.ConstantLeakage(5.0)) is None


def test_margin_reaches_one_at_critical_theta_with_dynamic_power():
    class TwoSlopes:
        def power(self, temp):
            return 0.2 * math.exp(0.03 * (temp - 40)) + 0.05 * math.exp(0.07 * (temp - 40))

        def slope(self, temp):
            return (0.006 * math.exp(0.03 * (temp - 40))
                    + 0.0035 * math.exp(0.07 * (temp - 40)))
    leakage = TwoSlopes()
    theta_c = thermal.critical_theta(40.0, 1.5, leakage)
    below = thermal.solve(40.0, theta_c * (1 - 1e-9), 1.5, leakage)
    assert not below.runaway and below.margin == pytest.approx(1.0, abs=1e-3)
    assert thermal.solve(40.0, theta_c * (1 + 1e-9), 1.5, leakage).runaway


def test_negative_theta_is_refused():
    with pytest.raises(ThermalError, match="below zero"):
        thermal.solve(25.0, -0.1, 0.0, REFERENCE)


def test_leakage_that_is_not_convex_is_refused():
    class Bent:
        def power(self, temp):
            return 1.0

        def slope(self, temp):
            return 0.5 if temp < 27 else 0.1
    with pytest.raises(ThermalError, match="not convex"):
        thermal.solve(25.0, 1.0, 0.0, Bent())


def test_flags_outside_the_range():
    point = thermal.solve(120.0, 10.0, 1.0, thermal.ConstantLeakage(0.0))
    assert point.temperature == pytest.approx(130.0)
    assert point.flags == ["operating point 130.00 C extrapolated (outside -40 to 125 C)"]
    assert thermal.solve(20.0, 10.0, 1.0, thermal.ConstantLeakage(0.0)).flags == []


# ============================================================================
# Hand calculation of a committed block
# ============================================================================

def test_die_block_by_fixed_point_iteration_on_paper_values():
    # Pleak of blocks/die_registers_ff.toml at 100 and 103 C and its operating
    # point, written down from `cutoff-leakage-audit thermal` on 2026-12-20
    # (mos_ff, 1.65 V): 0.10503 W, 0.11447 W and 101.652 C.
    block = thermal.read_block(ROOT / "blocks" / "die_registers_ff.toml")
    low, high = 0.10503317, 0.11447137
    beta = math.log(high / low) / 3.0
    paper = thermal.ExponentialLeakage(low, beta, 100.0)
    temp = block.ambient
    for _ in range(60):
        temp = block.ambient + block.theta * (block.dynamic_w + paper.power(temp))
    assert temp == pytest.approx(101.652, abs=0.002)
    solved = thermal.solve(block.ambient, block.theta, block.dynamic_w, paper)
    assert solved.temperature == pytest.approx(temp, abs=1e-9)
    # A factor of 2 in Pleak or the dynamic power would move it by over 1.6 K
    doubled = thermal.ExponentialLeakage(2 * low, beta, 100.0)
    assert thermal.solve(block.ambient, block.theta, block.dynamic_w, doubled).temperature > temp + 1.5


# ============================================================================
# State weights
# ============================================================================

def _powers(found, rising=True):
    order = found.states if rising else list(reversed(found.states))
    return {state.index: (1 + number) * 1e-9 for number, state in enumerate(order)}


def _pins(found):
    return {pin: 0.3 + 0.1 * number for number, pin in enumerate(found.inputs)}


@pytest.mark.parametrize("cell", CELLS)
def test_weights_sum_to_one_under_every_weighting(cell_states, cell):
    found, _ = cell_states(cell)
    powers = _powers(found)
    chosen = {found.states[0].label: 0.25, found.states[-1].label: 0.75}
    for weighting in thermal.WEIGHTINGS:
        weights = thermal.state_weights(found, weighting, powers, _pins(found), 0.3, chosen)
        assert sum(weights.values()) == pytest.approx(1.0, abs=1e-12), weighting
        assert sorted(weights) == [state.index for state in found.states]
        assert min(weights.values()) >= 0


@pytest.mark.parametrize("cell, naive", [("sg13g2_slgcp_1", 0.75), ("sg13g2_dlhq_1", 0.75),
                                         ("sg13g2_dllrq_1", 0.625)])
def test_pin_probabilities_put_no_weight_off_the_states(cell_states, cell, naive):
    # Review case C3: a product over inputs and stored value at 0.5 each
    # weights combinations that are not states.
    found, _ = cell_states(cell)
    product = 0.0
    for vector in itertools.product((0, 1), repeat=len(found.inputs)):
        inputs = dict(zip(found.inputs, vector))
        for stored in (0, 1):
            if any(state.inputs == inputs and audit.stored_value(state) == stored
                   for state in found.states):
                product += 0.5 ** (len(found.inputs) + 1)
    assert product == pytest.approx(naive)
    weights = thermal.state_weights(found, "pins", pins={pin: 0.5 for pin in found.inputs})
    assert sum(weights.values()) == pytest.approx(1.0, abs=1e-12)


def test_pin_weights_by_hand_on_the_latch(cell_states):
    # dlhq_1 with P(D)=0.2, P(GATE)=0.7, stored 1 at 0.4: transparent vectors
    # give their weight to their one state; held ones split 0.4 / 0.6.
    found, _ = cell_states("sg13g2_dlhq_1")
    weights = thermal.state_weights(found, "pins", pins={"D": 0.2, "GATE": 0.7}, stored=0.4)
    by_label = {state.label: weights[state.index] for state in found.states}
    assert by_label["D=1 GATE=1 Q=1"] == pytest.approx(0.2 * 0.7)
    assert by_label["D=0 GATE=1 Q=0"] == pytest.approx(0.8 * 0.7)
    assert by_label["D=0 GATE=0 Q=1"] == pytest.approx(0.8 * 0.3 * 0.4)
    assert by_label["D=1 GATE=0 Q=0"] == pytest.approx(0.2 * 0.3 * 0.6)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_and_best_in_both_orders(cell_states, rising):
    found, _ = cell_states("sg13g2_dfrbp_1")
    powers = _powers(found, rising)
    top = max(powers, key=powers.get)
    bottom = min(powers, key=powers.get)
    worst = thermal.state_weights(found, "worst", powers)
    best = thermal.state_weights(found, "best", powers)
    assert worst[top] == 1.0 and sum(worst.values()) == 1.0
    assert best[bottom] == 1.0 and sum(best.values()) == 1.0


def test_park_weights_the_stored_values_evenly(cell_states):
    found, _ = cell_states("sg13g2_dfrbp_1")
    weights = thermal.state_weights(found, "park", _powers(found))
    picked = [state for state in found.states if weights[state.index] > 0]
    assert len(picked) == 2 and len({state.label.split(" Q=")[0] for state in picked}) == 1
    assert [weights[state.index] for state in picked] == [0.5, 0.5]


def test_explicit_states_that_do_not_sum_to_one_fail(cell_states):
    found, _ = cell_states("sg13g2_dlhq_1")
    with pytest.raises(ThermalError, match="weights sum to 0.9"):
        thermal.state_weights(found, "states", chosen={found.states[0].label: 0.9})
    with pytest.raises(ThermalError, match="outside 0 to 1"):
        thermal.state_weights(found, "states", chosen={found.states[0].label: 1.5,
                                                       found.states[1].label: -0.5})
    with pytest.raises(ThermalError, match="unknown state"):
        thermal.state_weights(found, "states", chosen={"D=7": 1.0})
    with pytest.raises(ThermalError, match="missing GATE"):
        thermal.state_weights(found, "pins", pins={"D": 0.5})
    with pytest.raises(ThermalError, match="outside 0 to 1"):
        thermal.state_weights(found, "pins", pins={"D": 1.5, "GATE": 0.5})


# ============================================================================
# Block files
# ============================================================================

GOOD = '''
name = "t"
reason = "test block"
ambient_c = 25.0
theta_k_per_w = 10.0
dynamic_w = 0.5
process = "mos_ss"
vdd = 1.08
[[cells]]
cell = "sg13g2_dlhq_1"
count = 4
weighting = "equal"
'''


def _block(tmp_path, text):
    path = tmp_path / "block.toml"
    path.write_text(text)
    return path


def test_good_block_reads(tmp_path):
    block = thermal.read_block(_block(tmp_path, GOOD))
    assert (block.ambient, block.theta, block.dynamic_w, block.cells[0].count) == (25.0, 10.0, 0.5, 4)


@pytest.mark.parametrize("change, message", [
    (("theta_k_per_w = 10.0\n", ""), "key 'theta_k_per_w' is missing"),
    (("theta_k_per_w = 10.0", "theta_k_per_w = -1.0"), "key 'theta_k_per_w' is -1.0, below 0"),
    (("dynamic_w = 0.5", "dynamic_w = \"lots\""), "key 'dynamic_w' is 'lots', not a number"),
    (("count = 4", "count = 0"), "cells[1]: key 'count' is 0"),
    (("weighting = \"equal\"", "weighting = \"median\""), "key 'weighting' is 'median'"),
    (("reason = \"test block\"\n", ""), "key 'reason' is missing"),
    (("vdd = 1.08", "vdd = 1.08\ncolour = 3"), "unknown key(s) colour"),
    (("ambient_c = 25.0", "ambient_c = 25.0 ="), "not TOML"),
])
def test_bad_block_names_the_key(tmp_path, change, message):
    old, new = change
    assert old in GOOD
    with pytest.raises(ThermalError, match=message.replace("(", r"\(").replace(")", r"\)")
                       .replace("[", r"\[").replace("]", r"\]")):
        thermal.read_block(_block(tmp_path, GOOD.replace(old, new)))


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ThermalError, match="no such block file"):
        thermal.read_block(tmp_path / "none.toml")


def _context(cells=("sg13g2_dlhq_1",)):
    corner = SimpleNamespace(name="slow_1p08V_125C", section="mos_ss", vdd=1.08)
    return SimpleNamespace(corners={corner.name: corner}, cells=list(cells))


def test_block_at_a_corner_that_was_not_measured(tmp_path):
    block = thermal.read_block(_block(tmp_path, GOOD.replace("vdd = 1.08", "vdd = 1.2")))
    with pytest.raises(ThermalError, match="keys 'process' and 'vdd' give mos_ss at 1.2 V, "
                                           "which no measured corner has"):
        thermal.block_corner(_context(), block)


def test_block_with_an_unknown_cell(tmp_path):
    block = thermal.read_block(_block(tmp_path, GOOD.replace("sg13g2_dlhq_1", "sg13g2_nocell")))
    context = _context()
    with pytest.raises(ThermalError, match="cell 'sg13g2_nocell' was not measured"):
        thermal.block_leakage(context, block, thermal.block_corner(context, block), None)


@pytest.mark.parametrize("path", sorted((ROOT / "blocks").glob("*.toml")))
def test_committed_blocks_read(path):
    block = thermal.read_block(path)
    assert block.reason and block.theta >= 0 and block.dynamic_w >= 0


def test_unmeasured_corner_or_cell_is_named(tmp_path):
    block = thermal.read_block(_block(tmp_path, GOOD))
    assert thermal.unsolvable(_context(), block) is None
    assert "no measured corner" in thermal.unsolvable(
        _context(), thermal.read_block(_block(tmp_path, GOOD.replace("mos_ss", "mos_ff"))))
    assert thermal.unsolvable(_context(("sg13g2_dfrbp_1",)), block) == \
        "cell(s) sg13g2_dlhq_1 were not measured in this run"
