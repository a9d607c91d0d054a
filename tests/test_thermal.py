# ----------------------------------------------------------------------------
# test_thermal.py    Electrothermal solver, block files and state weights
# ----------------------------------------------------------------------------

import itertools
import re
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


def test_rise_above_ambient_by_hand():
    # 25 C + 0.2 K/W × (1 W + 5 W) = 26.2 C: a rise of 1.2 K, of which 1 K is leakage
    point = thermal.solve(25.0, 0.2, 1.0, thermal.ConstantLeakage(5.0))
    assert point.temperature == pytest.approx(26.2, abs=1e-12)
    assert point.rise_k == pytest.approx(1.2, abs=1e-12)
    assert point.self_heating_k == pytest.approx(1.0, abs=1e-12)
    assert thermal.solve(25.0, 1.0001 * THETA_C, 0.0, REFERENCE).rise_k is None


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


# ============================================================================
# Direct runs past 125 C
# ============================================================================

def _session(powers, cell="sg13g2_dfrbp_1"):
    """A direct session's result from state index to {temperature: watts}."""
    return {"cell": cell, "corner": "fast_1p65V_m40C", "error": None, "states": [
        {"index": index, "label": f"S{index}", "points": {
            f"{temp:g}": {"power_w": watts, "held": True, "error": None}
            for temp, watts in table.items()}}
        for index, table in powers.items()]}


def _direct(fitted, temps, watts):
    """DirectLeakage of one state of weight 1 whose direct runs give watts(T)."""
    records = {"sg13g2_dfrbp_1": _session({0: {temp: watts(temp) for temp in temps}})}
    powers = thermal.direct_powers([("sg13g2_dfrbp_1", 0, 1.0)], records, temps, "block")
    return thermal.DirectLeakage(fitted, temps, powers)


@pytest.mark.parametrize("ambient, beta, fit_scale", [
    (150.0, 0.06, 1.5),          # every figure on the direct runs; the fit 1.5 times too high
    (100.0, 0.03, 1.0),          # the tangent at 133.3 C, past the joint at 125 C
])
def test_direct_theta_c_of_the_exponential(ambient, beta, fit_scale):
    # P0·exp(β(T - Ta)) measured directly: θc = 1/(e·β·P0), at Ta + 1/β
    truth = thermal.ExponentialLeakage(1.0, beta, ambient)
    fitted = thermal.ExponentialLeakage(fit_scale, beta, ambient)
    tangent = ambient + 1 / beta
    temps = thermal.direct_temps(tangent)
    leakage = _direct(fitted, temps, truth.power)
    expected = 1 / (math.e * beta * 1.0)
    assert thermal.critical_theta(ambient, 0.0, leakage) == pytest.approx(expected, rel=1e-9)
    assert thermal.critical_theta(ambient, 0.0, fitted) == pytest.approx(expected / fit_scale,
                                                                         rel=1e-9)
    assert thermal._tangent(ambient, expected, leakage) == pytest.approx(tangent, abs=1e-6)


def test_direct_list_every_ten_kelvin_to_fifty_past_the_tangent():
    # die_registers_ff: tangent at θc 178.01 C on the fit, so 130 to 230 C
    assert thermal.direct_temps(178.01) == [130.0 + 10 * step for step in range(11)]
    assert thermal.direct_temps(210.0)[-1] == 260.0
    assert thermal.direct_temps(210.01)[-1] == 270.0
    assert thermal.direct_temps(60.0) == [130.0]


def test_direct_list_short_of_fifty_kelvin_is_refused():
    temps = [130.0 + 10 * step for step in range(14)]          # 130 to 260 C
    thermal.check_reach(temps, 210.0)
    with pytest.raises(ThermalError, match=r"ends at 260 C, short of 260.0 C \(50 K past "
                                           r"210.01 C\)"):
        thermal.check_reach(temps, 210.01)
    with pytest.raises(ThermalError, match="is empty"):
        thermal.check_reach([], 150.0)


def test_direct_list_past_its_count_is_refused():
    assert len(thermal.direct_temps(470.0)) == thermal.DIRECT_POINTS
    with pytest.raises(ThermalError, match="needs 41 direct temperatures, more than 40"):
        thermal.direct_temps(470.01)


def test_direct_leakage_keeps_the_fit_at_and_below_125():
    fitted = thermal.ExponentialLeakage(2.0, 0.03, 125.0)
    leakage = _direct(fitted, [130.0, 140.0], lambda temp: 3.0)
    for temp in (-40.0, 100.0, 125.0):
        assert leakage.power(temp) == fitted.power(temp)
        assert leakage.slope(temp) == fitted.slope(temp)
    assert leakage.power(127.5) == pytest.approx(math.sqrt(2.0 * 3.0))
    assert leakage.power(135.0) == pytest.approx(3.0)


def test_direct_path_by_hand():
    # Two states of a million flip-flops, weighted 0.25 and 0.75:
    #   Pleak(200) = 250000 × 1.0 µW + 750000 × 2.0 µW = 1.75 W
    #   Pleak(210) = 250000 × 1.3 µW + 750000 × 2.5 µW = 2.20 W
    # ln Pleak is linear between them, so Pleak(205) = √(1.75 × 2.20) = 1.962142 W
    # and dPleak/dT there = ln(2.20 / 1.75) / 10 K × 1.962142 W = 0.044902 W/K.
    temps = [130.0 + 10 * step for step in range(9)]
    table = {0: {temp: 1.0e-6 for temp in temps}, 1: {temp: 2.0e-6 for temp in temps}}
    table[0][210.0], table[1][210.0] = 1.3e-6, 2.5e-6
    records = {"sg13g2_dfrbp_1": _session(table)}
    parts = [("sg13g2_dfrbp_1", 0, 1e6 * 0.25), ("sg13g2_dfrbp_1", 1, 1e6 * 0.75)]
    powers = thermal.direct_powers(parts, records, temps, "block")
    assert powers[-2:] == [pytest.approx(1.75), pytest.approx(2.20)]
    leakage = thermal.DirectLeakage(thermal.ConstantLeakage(1.75), temps, powers)
    assert leakage.power(205.0) == pytest.approx(1.962142, rel=1e-6)
    assert leakage.slope(205.0) == pytest.approx(0.044902, rel=1e-4)
    assert leakage.power(215.0) == pytest.approx(2.20 * math.sqrt(2.20 / 1.75), rel=1e-9)


def _damaged(damage):
    temps = [130.0, 140.0, 150.0]
    result = _session({0: {temp: 1e-6 for temp in temps}, 1: {temp: 2e-6 for temp in temps}})
    damage(result)
    return thermal.direct_powers([("sg13g2_dfrbp_1", 0, 1.0), ("sg13g2_dfrbp_1", 1, 1.0)],
                                 {"sg13g2_dfrbp_1": result}, temps, "die")


def _point(result, index, temp):
    return result["states"][index]["points"][temp]


@pytest.mark.parametrize("damage, message", [
    (lambda result: _result_pop(result, 1, "150"), "die: sg13g2_dfrbp_1 S1 at 150 C: no direct record"),
    (lambda result: _point(result, 1, "140").update(power_w="garbled"),
     "S1 at 140 C: power 'garbled' is not a positive number"),
    (lambda result: _point(result, 0, "150").update(power_w=None), "S0 at 150 C: power None"),
    (lambda result: _point(result, 0, "150").update(power_w=-1e-9), "S0 at 150 C: power -1e-09"),
    (lambda result: _point(result, 1, "140").update(
        power_w=None, held=False, error="state did not hold: Q=0.9 V, expected 0"),
     "S1 at 140 C: state did not hold"),
    (lambda result: _point(result, 1, "130").update(held=False), "S1 at 130 C: the state is not "
                                                                 "recorded as held"),
    (lambda result: result.update(error="ngspice exited with code 1"),
     "die: sg13g2_dfrbp_1: ngspice exited with code 1"),
    (lambda result: result["states"].pop(), "sg13g2_dfrbp_1 state 1 has no direct record"),
])
def test_missing_or_garbled_direct_record_fails(damage, message):
    with pytest.raises(ThermalError, match=re.escape(message)):
        _damaged(damage)


def _result_pop(result, index, temp):
    del result["states"][index]["points"][temp]


def test_failed_direct_points_are_named_by_the_lowest_temperature():
    def damage(result):
        _point(result, 0, "150").update(error="state did not hold")
        _point(result, 1, "140").update(error="state did not hold")
    with pytest.raises(ThermalError, match=r"S1 at 140 C: state did not hold \(1 more point"):
        _damaged(damage)


def _case(ambient, theta, leakage):
    block = SimpleNamespace(name="b", ambient=ambient, theta=theta, dynamic_w=0.0,
                            cells=[SimpleNamespace(weighting="pins")])
    point = thermal.solve(ambient, theta, 0.0, leakage)
    return SimpleNamespace(block=block, weighting=None, leakage=leakage, point=point,
                           theta_c=thermal.critical_theta(ambient, 0.0, leakage),
                           parts=[("sg13g2_dfrbp_1", 0, 1.0)])


def _records(watts, temps):
    return {"sg13g2_dfrbp_1": _session({0: {temp: watts(temp) for temp in temps}})}


def test_direct_figures_of_a_case_that_runs_away_on_the_fit():
    truth = thermal.ExponentialLeakage(1.0, 0.06, 150.0)
    item = _case(150.0, 5.0, thermal.ExponentialLeakage(1.5, 0.06, 150.0))
    # The case runs away on the fit, so its tangent at θc lies above the one at θ
    assert item.point.runaway
    assert item.point.tangent == pytest.approx(150 + math.log(1 / (5.0 * 0.06 * 1.5)) / 0.06)
    assert thermal.fit_reach(item) == pytest.approx(150 + 1 / 0.06)
    temps = thermal.direct_temps(thermal.fit_reach(item))
    assert temps[-1] == 220.0
    direct = thermal.solve_direct(item, temps, _records(truth.power, temps))
    assert direct.theta_c == pytest.approx(1 / (math.e * 0.06), rel=1e-9)
    assert direct.tangent_c == pytest.approx(150 + 1 / 0.06, abs=1e-6)
    assert direct.fit_tangent_c == pytest.approx(150 + 1 / 0.06, abs=1e-6)
    # Stable on the direct runs: θ·β·P0 = 0.3, so the tangent lies ln(1/0.3)/β above Ta
    assert not direct.point.runaway and direct.covers_tangent
    assert direct.point.tangent == pytest.approx(150 + math.log(1 / 0.3) / 0.06, abs=1e-6)


def test_direct_tangent_at_theta_c_past_the_list_fails():
    # Measured β of 0.01 above 150 C puts the direct tangent at θc at Ta + 1/β = 250 C,
    # past the list that the fit's β of 0.06 asked for (216.67 C, so 220 C).
    truth = thermal.ExponentialLeakage(1.0, 0.01, 150.0)
    item = _case(150.0, 5.0, thermal.ExponentialLeakage(1.5, 0.06, 150.0))
    temps = thermal.direct_temps(thermal.fit_reach(item))
    with pytest.raises(ThermalError, match=r"b, pin probabilities weighting: the direct tangent at θc "
                                           r"250\.00 C lies past the last direct run at 220 C"):
        thermal.solve_direct(item, temps, _records(truth.power, temps))


# P0·exp(β(T - Ta)) at Ta = 150 C with β = 0.05: θc = 1/(e·β·P0) = 7.358 K/W and
# the tangent at θc lies 1/β = 20 K above Ta, at 170 C, so the list must reach 220 C.
FIFTY = thermal.ExponentialLeakage(1.0, 0.05, 150.0)


def test_list_to_exactly_fifty_past_the_theta_c_tangent_is_accepted():
    item = _case(150.0, 2.0, FIFTY)
    reach = thermal.fit_reach(item)
    assert reach == pytest.approx(170.0, abs=1e-9)
    exact = [130.0 + 10 * step for step in range(9)] + [reach + 50]
    direct = thermal.solve_direct(item, exact, _records(FIFTY.power, exact))
    assert direct.theta_c == pytest.approx(1 / (math.e * 0.05), rel=1e-9)
    assert direct.theta_c == pytest.approx(item.theta_c, rel=1e-12)
    # θ·β·P0 = 0.1: tangent at θ ln(10)/β = 46.05 K above Ta, inside the list
    assert direct.covers_tangent
    assert direct.point.tangent == pytest.approx(150 + math.log(10) / 0.05, abs=1e-6)
    for short in (exact[:-1] + [reach + 50 - 0.01], exact[:-1]):
        with pytest.raises(ThermalError, match=r"short of 220\.0 C \(50 K past 170\.00 C\)"):
            thermal.solve_direct(item, short, _records(FIFTY.power, short))


def test_own_tangent_past_the_list_is_reported_as_extrapolated():
    # θ = 0.1 K/W: θ·β·P0 = 0.005, so the tangent at θ lies ln(200)/β = 105.97 K
    # above Ta, at 255.97 C, past the list to 220 C that θc asks for. The direct
    # runs leak 0.8 times the fit, which would put it at 260.43 C.
    item = _case(150.0, 0.1, FIFTY)
    assert item.point.tangent == pytest.approx(150 + math.log(200) / 0.05, abs=1e-6)
    temps = thermal.direct_temps(thermal.fit_reach(item))
    assert temps[-1] == 220.0
    direct = thermal.solve_direct(item, temps,
                                  _records(lambda temp: 0.8 * FIFTY.power(temp), temps))
    item.direct = direct
    assert not direct.covers_tangent and not direct.point.runaway
    assert direct.point.tangent == pytest.approx(150 + math.log(250) / 0.05, abs=1e-6)
    assert direct.theta_c == pytest.approx(1 / (math.e * 0.05 * 0.8), rel=1e-9)
    assert direct.tangent_c == pytest.approx(170.0, abs=1e-6)

    row = thermal._direct_row(item)
    assert row[8] == ("255.97 °C / none, past the last direct run at 220 °C "
                      "(fit figure only, extrapolated)")
    assert row[9] == "not measured (past the last direct run at 220 °C)"
    assert f"{direct.point.tangent:.2f}" not in " ".join(row)
    lines = thermal._direct([item], [])
    at = lines.index("Tangents at θ extrapolated beyond the direct runs:")
    assert lines[at + 2].startswith("- b, pin probabilities weighting: the tangent at θ = 0.1 K/W lies at "
                                    "255.97 °C on the fit, beyond the direct runs, which end at "
                                    "220 °C.")


def test_own_tangent_past_the_list_without_a_direct_theta_c_fails(monkeypatch):
    item = _case(150.0, 0.1, FIFTY)
    temps = thermal.direct_temps(thermal.fit_reach(item))
    monkeypatch.setattr(thermal, "critical_theta", lambda *args: None)
    with pytest.raises(ThermalError, match=r"b, pin probabilities weighting: the direct runs to 220 C hold "
                                           r"neither the tangent at θ = 0\.1 K/W nor a θc above"):
        thermal.solve_direct(item, temps, _records(FIFTY.power, temps))


def test_own_tangent_inside_the_list_gets_no_extrapolated_note():
    item = _case(150.0, 2.0, FIFTY)
    temps = thermal.direct_temps(thermal.fit_reach(item))
    item.direct = thermal.solve_direct(item, temps, _records(FIFTY.power, temps))
    assert thermal._direct_row(item)[8] == "196.05 °C / 196.05 °C"
    assert "Tangents at θ extrapolated beyond the direct runs:" not in thermal._direct([item], [])


def test_state_that_stops_holding_inside_the_list_fails_by_name():
    item = _case(150.0, 0.1, FIFTY)
    temps = thermal.direct_temps(thermal.fit_reach(item))
    records = _records(FIFTY.power, temps)
    _point(records["sg13g2_dfrbp_1"], 0, "220").update(
        power_w=None, held=False, error="state did not hold: Q=0.41 V, expected 0")
    with pytest.raises(ThermalError, match=r"b, pin probabilities weighting: sg13g2_dfrbp_1 S0 at 220 C: "
                                           r"state did not hold"):
        thermal.solve_direct(item, temps, records)


def test_only_a_point_or_tangent_past_125_asks_for_direct_runs():
    # Tangent at θ = 1 K/W far above 125 C, but the tangent at θc lies at Ta + 1/β
    hot = _case(25.0, 1.0, thermal.ExponentialLeakage(1e-3, 0.03, 25.0))
    assert hot.point.temperature < 125 < hot.point.tangent
    assert thermal.fit_reach(hot) == pytest.approx(25 + 1 / 0.03, abs=1e-6)
    assert thermal.direct_temps(thermal.fit_reach(hot)) == [130.0]
    cool = _case(25.0, 1.0, thermal.ExponentialLeakage(1.0, 0.06, 25.0))
    assert cool.point.tangent < 125 and thermal.fit_reach(cool) is None
    flat = _case(25.0, 0.5, thermal.ConstantLeakage(1.0))
    assert flat.point.tangent is None and thermal.fit_reach(flat) is None


@pytest.mark.parametrize("temperature, reach", [(160.0, 170.0), (180.0, 180.0)])
def test_reach_is_the_greater_of_theta_c_tangent_and_hot_point(temperature, reach):
    item = _case(150.0, 2.0, FIFTY)
    item.point = SimpleNamespace(temperature=temperature, tangent=196.05)
    assert thermal.fit_reach(item) == pytest.approx(reach, abs=1e-9)


def test_hot_point_without_theta_c_sets_the_reach():
    # 1 W constant at 10 K/W from 120 C: operating point 130 C, never runs away
    item = _case(120.0, 10.0, thermal.ConstantLeakage(1.0))
    assert item.theta_c is None
    assert thermal.fit_reach(item) == pytest.approx(130.0)


@pytest.mark.parametrize("theta, reach", [(10.0, None), (10.001, 125.001)],
                         ids=["at 125 C", "just above 125 C"])
def test_point_at_125_keeps_the_fit_and_one_just_above_needs_direct_runs(theta, reach):
    # 1 W constant from 115 C: the point lies θ x 1 W above, with no tangent and no θc
    item = _case(115.0, theta, thermal.ConstantLeakage(1.0))
    assert item.point.tangent is None and item.theta_c is None
    if reach is None:
        assert item.point.temperature == 125.0
        assert thermal.fit_reach(item) is None
    else:
        assert item.point.temperature == pytest.approx(reach, abs=1e-9)
        assert thermal.fit_reach(item) == pytest.approx(reach, abs=1e-9)
        assert thermal.direct_temps(reach) == [130.0 + 10 * step for step in range(6)]


def test_nothing_to_reach_fails():
    hot = _case(25.0, 1.0, thermal.ExponentialLeakage(1e-3, 0.03, 25.0))
    hot.theta_c = None
    with pytest.raises(ThermalError, match="b, pin probabilities weighting: the fit gives no θc and no "
                                           "operating point above 125 C"):
        thermal.fit_reach(hot)


def test_point_at_125_is_not_a_reach():
    item = _case(150.0, 2.0, FIFTY)
    item.theta_c = None
    item.point = SimpleNamespace(temperature=125.0, tangent=196.05)
    with pytest.raises(ThermalError, match="the fit gives no θc and no operating point "
                                           "above 125 C"):
        thermal.fit_reach(item)
