# ----------------------------------------------------------------------------
# test_constraint.py    Constraint searches: bisection, measures, waveforms, tables
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import kit
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import planning, searching
from cutoff_leakage_audit.timing.planning import BracketError, ConstraintError

SLOW = "slow_1p08V_125C"
THRESHOLD_NS = 0.1234


# ============================================================================
# Search: bisection of a confirmed window
# ============================================================================

def _step(threshold):
    return lambda x: x >= threshold


def test_search_converges_just_above_the_threshold():
    value, runs = searching.search(_step(THRESHOLD_NS), 0.0, 1.0)
    assert THRESHOLD_NS <= value < THRESHOLD_NS + searching.RESOLUTION_NS
    # Both ends, then 11 halvings take 1 ns below 0.5 ps
    assert [x for x, _ in runs[:2]] == [1.0, 0.0]
    assert len(runs) == 2 + 11


@pytest.mark.parametrize("low, high", [
    (0.0, 0.1),         # upper end fails
    (0.2, 0.3),         # lower end passes
])
def test_window_that_misses_is_widened(low, high):
    value, runs = searching.search(_step(THRESHOLD_NS), low, high)
    assert THRESHOLD_NS <= value < THRESHOLD_NS + searching.RESOLUTION_NS
    assert all(verdict == (x >= THRESHOLD_NS) for x, verdict in runs)

    # A failed upper end becomes the lower end without a second run
    assert len({x for x, _ in runs}) == len(runs)


@pytest.mark.parametrize("verdict, end", [(False, "upper end"), (True, "lower end")])
def test_unreachable_threshold_is_a_bracket_error(verdict, end):
    assert issubclass(BracketError, ConstraintError)
    with pytest.raises(BracketError, match=end):
        searching.search(lambda x: verdict, 0.0, 0.1)


def test_floor_stops_a_lower_end_that_always_passes():
    tried = []

    def trial(x):
        tried.append(x)
        return True
    with pytest.raises(BracketError, match="lower end"):
        searching.search(trial, 0.01, 0.1, floor=0.001)
    assert min(tried) >= 0.001


def test_floor_keeps_a_threshold_above_it():
    value, _ = searching.search(_step(0.005), 0.01, 0.1, floor=0.001)
    assert 0.005 <= value < 0.005 + searching.RESOLUTION_NS


def test_step_limit_is_an_error():
    with pytest.raises(ConstraintError, match="2 steps left") as caught:
        searching.search(_step(THRESHOLD_NS), 0.0, 100.0, steps=2)
    assert caught.type is ConstraintError


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (1.0, 0.5)])
def test_empty_window_is_refused(low, high):
    with pytest.raises(ConstraintError, match="empty"):
        searching.search(_step(THRESHOLD_NS), low, high)


# ============================================================================
# Search placed by the delay push-out
# ============================================================================

LIMIT_NS = 0.040            # 10% of a 400 ps clock-to-output delay


def _exponential(root, tau=0.030, below=None):
    """Trial of one output whose push-out falls as exp(-x / tau) and reaches its limit at
    root; below `below` the cell stores the wrong value, a bare fail."""
    def trial(x):
        if below is not None and x <= below:
            return False, None
        push = LIMIT_NS * math.exp(-(x - root) / tau)
        return push <= LIMIT_NS, {"Q": (push, LIMIT_NS)}
    return trial


def test_interpolation_in_the_log_of_the_push_out_by_hand():
    # ln 0.08 = ln 0.04 + ln 2 at 0, ln 0.01 = ln 0.04 - ln 4 at 0.03: the limit lies a third
    # of the way, at 0.01
    x = searching.interpolate(0.0, {"Q": (0.08, LIMIT_NS)}, 0.03, {"Q": (0.01, LIMIT_NS)})
    assert x == pytest.approx(0.01)


def test_interpolation_takes_the_binding_output_in_both_orders():
    low = {"Q": (0.08, LIMIT_NS), "Q_N": (0.06, 0.030)}
    high = {"Q": (0.01, LIMIT_NS), "Q_N": (0.0075, 0.030)}
    for order in (1, -1):
        x = searching.interpolate(0.0, dict(list(low.items())[::order]), 0.03,
                                  dict(list(high.items())[::order]))
        # Q_N: ln 2 of ln 8 of the way; Q: ln 2 of ln 8 too, so both at 0.01
        assert x == pytest.approx(0.01)
    low["Q_N"] = (0.12, 0.030)
    x = searching.interpolate(0.0, low, 0.03, high)
    assert x == pytest.approx(0.03 * math.log(4) / math.log(16))


def test_interpolation_in_the_push_out_where_one_end_is_not_positive():
    x = searching.interpolate(0.0, {"Q": (0.06, LIMIT_NS)}, 0.02, {"Q": (-0.002, LIMIT_NS)})
    assert x == pytest.approx(0.02 * 0.02 / 0.062)


@pytest.mark.parametrize("low_pushes", [None, {}, {"Q_N": (0.06, LIMIT_NS)}])
def test_no_interpolation_without_push_outs_at_both_ends(low_pushes):
    assert searching.interpolate(0.0, low_pushes, 0.03, {"Q": (0.01, LIMIT_NS)}) is None


@pytest.mark.parametrize("root", [0.1234, 0.2871, -0.0153])
def test_push_out_search_ends_just_above_the_root_in_fewer_trials(root):
    value, runs = searching.search(_exponential(root), root - 0.008, root + 0.008)
    assert root - 1e-12 <= value < root + searching.RESOLUTION_NS
    _, halved = searching.search(_step(root), root - 0.008, root + 0.008)
    assert len(runs) <= 5 < len(halved)


def test_bare_fail_at_the_lower_end_is_halved_first():
    root = 0.2871
    trial = _exponential(root, below=root - 0.004)
    value, runs = searching.search(trial, root - 0.010, root + 0.008)
    assert root <= value < root + searching.RESOLUTION_NS
    assert runs[2][0] == pytest.approx(root - 0.001)


def test_interpolation_outside_the_window_is_halved():
    # The passing end reports a push-out over its limit, so the line through both ends
    # crosses the limit above the window: the next trial is its midpoint
    tried = []

    def trial(x):
        tried.append(x)
        if x >= 0.01:
            return True, {"Q": (0.05, LIMIT_NS)}
        return False, {"Q": (0.06, LIMIT_NS)}
    value, runs = searching.search(trial, 0.0, 0.016)
    assert tried[2] == pytest.approx(0.008)
    assert 0.01 <= value < 0.01 + searching.RESOLUTION_NS


def test_two_steps_on_the_same_side_halve_the_window():
    # A push-out that falls far more slowly near the limit than the line through the ends
    # says: the interpolated trials keep passing, and the third step is a halving
    def trial(x):
        push = LIMIT_NS * (1.0 + 20.0 * (0.005 - x)) if x < 0.005 else \
            LIMIT_NS * (1.0 - 0.2 * (x - 0.005))
        return push <= LIMIT_NS, {"Q": (push, LIMIT_NS)}
    value, runs = searching.search(trial, 0.0, 0.1)
    sides = [verdict for _, verdict in runs[2:]]
    assert sides[:2] == [True, True]
    low = max(x for x, verdict in runs[:4] if not verdict)
    high = min(x for x, verdict in runs[:4] if verdict)
    assert runs[4][0] == pytest.approx((low + high) / 2)
    assert 0.005 <= value < 0.005 + searching.RESOLUTION_NS


def test_lower_end_known_to_fail_is_not_run_again():
    value, runs = searching.search(_exponential(0.0312), 0.030, 0.040, low_failed=True)
    assert 0.030 not in [x for x, _ in runs]
    assert 0.0312 <= value < 0.0312 + searching.RESOLUTION_NS


# ============================================================================
# Measures printed by ngspice
# ============================================================================

NO_CROSSING = ["Error: measure  x_q  when(WHEN) : out of interval",
               " meas tran x_q when v(Q)=0.54 rise=1 td=0.05n failed!"]


def test_measure_values_are_parsed():
    lines = ["x_q                 =  1.907090e-09", "", "m_q = 9.88e-01 at=  5.0e-09",
             "f_Q = 1.08"]
    values, missing, error = searching.read_measures(lines, [])
    assert error is None and missing == set()
    assert values == pytest.approx({"x_q": 1.90709e-9, "m_q": 0.988, "f_q": 1.08})


@pytest.mark.parametrize("line", [
    "Error: no such vector x_q",
    "doAnalyses: TRAN:  Timestep too small",
    "x_q = nan",
    "m_q = -inf",
    "Error: measure  f_q  when(WHEN) : out of interval",
    " meas tran f_q when v(Q)=0.54 rise=1 td=0.05n failed!",
])
def test_error_line_is_returned(line):
    _, missing, error = searching.read_measures(["f_q = 1.08", line, "x_q = 1e-09"], [])
    assert error == line.strip()
    assert missing == set()


def test_no_crossing_of_x_is_missing_not_an_error():
    values, missing, error = searching.read_measures(NO_CROSSING + ["f_q = 1.08"], [])
    assert error is None
    assert missing == {"x_q"} and values == {"f_q": 1.08}


def test_echo_is_skipped_only_for_a_sent_command():
    sent = ["tran 1p 3n 0 10p"]
    values, _, error = searching.read_measures(["ngspice 12 -> tran 1p 3n 0 10p", "f_q = 1"],
                                                sent)
    assert error is None and values == {"f_q": 1.0}
    _, _, error = searching.read_measures(["ngspice 12 -> alterparam l0_d=1"], sent)
    assert error.startswith("unexpected echo")


# ============================================================================
# Pass criterion
# ============================================================================

VDD = 1.2
CONVENTIONS = SimpleNamespace(output_threshold={"rise": 0.5, "fall": 0.5})
TIMES = {"launch": 1.0, "stop": 3.0}
REFERENCES = {"Q": 0.200}


def _scenario(final, changing):
    return SimpleNamespace(final=final, changing=changing, cycle=None)


def _judge(scenario, measured, missing=()):
    verdict, reason, _ = searching.judge(scenario, measured, set(missing), TIMES, REFERENCES,
                                         VDD, CONVENTIONS)
    return verdict, reason


RISING_Q = _scenario({"Q": 1}, {"Q": True})


@pytest.mark.parametrize("delay_ns, passed", [(0.2199, True), (0.2201, False)])
def test_pushout_just_inside_and_just_past(delay_ns, passed):
    measured = {"x_q": (1.0 + delay_ns) * 1e-9, "f_q": 1.2}
    verdict, reason = _judge(RISING_Q, measured)
    assert verdict is passed
    assert passed or "late" in reason


def test_output_that_did_not_cross_fails():
    verdict, reason = _judge(RISING_Q, {"f_q": 1.2}, {"x_q"})
    assert verdict is False and "did not move" in reason


def test_measures_of_a_late_output_and_none_of_a_wrong_value():
    late = searching.judge(RISING_Q, {"x_q": 1.2201e-9, "f_q": 1.2}, set(), TIMES, REFERENCES,
                           VDD, CONVENTIONS)
    assert late[0] is False and late[2]["Q"] == (pytest.approx(0.0201), pytest.approx(0.020))
    wrong = searching.judge(RISING_Q, {"x_q": 1.2201e-9, "f_q": 0.3}, set(), TIMES,
                            REFERENCES, VDD, CONVENTIONS)
    assert wrong[0] is False and wrong[2] is None


@pytest.mark.parametrize("level, extreme, excursion, passed", [
    (0, 0.61, 0.61, False), (0, 0.10, 0.10, True),
    (1, 0.59, 0.61, False), (1, 1.10, 0.10, True),
])
def test_excursion_of_an_output_that_must_stay(level, extreme, excursion, passed):
    # The excursion toward the other rail against half the 1.2 V swing
    scenario = _scenario({"Q": level}, {})
    verdict, _, measures = searching.judge(scenario, {"m_q": extreme, "f_q": 1.2 * level},
                                           set(), TIMES, REFERENCES, VDD, CONVENTIONS)
    assert verdict is passed
    assert measures["Q"] == (pytest.approx(excursion), pytest.approx(0.6))


def test_disturbed_output_that_flipped_is_a_bare_fail():
    scenario = _scenario({"Q": 0}, {})
    verdict, reason, measures = searching.judge(scenario, {"m_q": 1.2, "f_q": 1.2}, set(),
                                                TIMES, REFERENCES, VDD, CONVENTIONS)
    assert verdict is False and "wrong value" in reason and measures is None


def test_wrong_final_value_fails():
    measured = {"x_q": 1.1e-9, "f_q": 0.3}
    verdict, reason = _judge(RISING_Q, measured)
    assert verdict is False and "wrong value" in reason


@pytest.mark.parametrize("level, extreme, passed", [
    (0, 0.61, False), (0, 0.10, True),          # max of a low output
    (1, 0.59, False), (1, 1.10, True),          # min of a high output
    (0, 0.60, True), (0, 0.6001, False),        # a low output at 50% of VDD and just past
    (1, 0.6001, True), (1, 0.60, False),        # a high output just inside 50% and at it
])
def test_output_that_must_stay(level, extreme, passed):
    scenario = _scenario({"Q": level}, {})
    measured = {"m_q": extreme, "f_q": 1.2 * level}
    verdict, reason = _judge(scenario, measured)
    assert verdict is passed
    assert passed or "disturbed" in reason


@pytest.mark.parametrize("scenario, measured, name", [
    (RISING_Q, {"x_q": 1.1e-9}, "f_q"),
    (RISING_Q, {"f_q": 1.2}, "x_q"),
    (_scenario({"Q": 0}, {}), {"f_q": 0.0}, "m_q"),
])
def test_missing_measure_is_an_error(scenario, measured, name):
    with pytest.raises(ConstraintError, match=f"no value of {name}"):
        _judge(scenario, measured)


def test_unparsed_value_line_fails_in_the_judge():
    # A value ngspice garbled is not an error line; the judge must still refuse it
    values, missing, error = searching.read_measures(["x_q = 1.907.090e-09", "f_q = 1.08"], [])
    assert error is None and "x_q" not in values
    with pytest.raises(ConstraintError, match="x_q"):
        _judge(RISING_Q, values, missing)


# ============================================================================
# Input waveforms
# ============================================================================

def _increasing(waveform):
    times = waveform[3:]
    return all(later > earlier for earlier, later in zip(times, times[1:]))


def test_input_without_ramps_holds():
    levels = searching.pwl(1, [])[:3]
    assert levels == (1, 1, 1)


def test_one_ramp():
    waveform = searching.pwl(0, [(0.3, 0.4, 1)])
    assert waveform[:5] == (0, 1, 1, 0.3, 0.4)
    assert _increasing(waveform)


@pytest.mark.parametrize("second", [
    (0.5, 0.6, 0),      # apart
    (0.4, 0.5, 0),      # touching
])
def test_two_separated_ramps(second):
    waveform = searching.pwl(0, [(0.3, 0.4, 1), second])
    assert waveform[:4] == (0, 1, 0, 0.3) and waveform[-1] == second[1]
    assert _increasing(waveform)


@pytest.mark.parametrize("level, edges, meet, peak", [
    (0, [(0.0, 1.0, 1), (0.5, 1.5, 0)], 0.75, 0.75),
    (1, [(0.1, 0.3, 0), (0.2, 0.4, 1)], 0.25, 0.25),
])
def test_overlapping_ramps_meet_at_the_peak(level, edges, meet, peak):
    # Hand values: 0 + t = 1 - (t - 0.5) and 1 - 5 (t - 0.1) = 5 (t - 0.2)
    waveform = searching.pwl(level, edges)
    assert waveform[1] == pytest.approx(peak)
    assert waveform[4] == pytest.approx(meet)
    assert waveform[2] == level and waveform[6] == edges[1][1]
    assert _increasing(waveform)


# ============================================================================
# Predicted windows
# ============================================================================

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 5.0]
ROWS = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 8.0, 13.0]]
FULL = {(a, b): ROWS[i][j] for i, a in enumerate(INDEX_1) for j, b in enumerate(INDEX_2)}


@pytest.mark.parametrize("index_2, point", [(None, (0.5, None)), (INDEX_2, (0.5, 1.0))])
def test_nothing_known_predicts_nothing(index_2, point):
    assert searching.predict(INDEX_1, index_2, {}, point) is None


@pytest.mark.parametrize("point, value", [
    ((0.5, 1.0), 3.25),         # mean of 1, 2, 3, 7
    ((2.0, 3.5), 8.25),         # mean of 7, 5, 8, 13
    ((2.5, 4.25), 0.0625 * 7 + 0.1875 * 8 + 0.1875 * 5 + 0.5625 * 13),
])
def test_full_table_gives_its_interpolation(point, value):
    centre, half = searching.predict(INDEX_1, INDEX_2, FULL, point)
    assert centre == pytest.approx(value)
    assert half >= searching.HALF_WIDTH_NS


def test_row_and_column_extrapolation():
    known = {(0.1, 0.01): 1.0, (0.1, 0.02): 1.5, (0.2, 0.01): 2.0}
    centre, _ = searching.predict([0.1, 0.2], [0.01, 0.02], known, (0.2, 0.02))
    assert centre == pytest.approx(2.0 + 1.5 - 1.0)


@pytest.mark.parametrize("point, half", [
    ((0.0186, 0.51636), 0.4 * (0.51636 - 0.0186)),     # along the row
    ((0.51636, 0.0186), 0.4 * (0.51636 - 0.0186)),     # along the column
])
def test_one_neighbour_window_spans_the_slew_step(point, half):
    known = {(0.0186, 0.0186): 0.2179}
    centre, width = searching.predict(KIT_INDEX, KIT_INDEX, known, point)
    assert centre == pytest.approx(0.2179)
    assert width == pytest.approx(half)


def test_column_extrapolation_takes_the_two_nearest_points():
    # Nearest are 0.9 and 0.5: 9 + (3 - 9) (0.8 - 0.9) / (0.5 - 0.9) = 7.5
    known = {(0.1, 0.01): 1.0, (0.5, 0.01): 3.0, (0.9, 0.01): 9.0}
    centre, half = searching.predict([0.1, 0.5, 0.9], [0.01, 0.02], known, (0.8, 0.01))
    assert centre == pytest.approx(7.5)
    assert half == pytest.approx(searching.HALF_SHARE * (9.0 - 7.5))


def test_one_index_interpolation():
    known = {(0.1, None): 0.05, (0.3, None): 0.09}
    centre, _ = searching.predict([0.1, 0.2, 0.3], None, known, (0.2, None))
    assert centre == pytest.approx(0.07)


# ============================================================================
# Tables over side states
# ============================================================================

SETUP = planning.Check(pin="D", related="CLK", timing_type="setup_rising", when=None,
                         sdf_cond=None, edges=["rise"], template="CONSTRAINT_4x4")
KIT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]


def _plan(values, index_2=(0.01, 0.02)):
    sides = [SimpleNamespace(label="first"), SimpleNamespace(label="second")]
    return planning.TablePlan(SETUP, "rise", sides, [0.1, 0.2],
                                None if index_2 is None else list(index_2), values)


POINTS = [(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)]


@pytest.mark.parametrize("top", [0, 1])
def test_largest_side_state_in_both_orders(top):
    # The top side state is searched everywhere; the other was searched at (0.2, 0.02) only,
    # where it is the larger, and passed its trials at the table's value elsewhere
    other = 1 - top
    plan = _plan({top: dict(zip(POINTS, (0.15, 0.16, 0.17, 0.18))),
                  other: {(0.2, 0.02): 0.20}})
    plan.order = [top, other]
    plan.passed = {(other, point): plan.value(point) for point in POINTS[:3]}
    assert plan.value((0.1, 0.01)) == 0.15 and plan.value((0.2, 0.02)) == 0.20
    assert plan.table().values == [[0.15, 0.16], [0.17, 0.20]]
    assert plan.settled() == []


def test_trial_below_the_table_value_leaves_the_point_unsettled():
    plan = _plan({0: dict(zip(POINTS, (0.15, 0.16, 0.17, 0.18))), 1: {(0.2, 0.02): 0.20}})
    plan.order = [0, 1]
    plan.passed = {(1, point): plan.value(point) for point in POINTS[:3]}
    plan.passed[(1, (0.1, 0.02))] = 0.16 - 0.0005
    assert plan.unverified((0.1, 0.02)) == [1]
    assert plan.settled() == ["second at 0.1, 0.02"]


@pytest.mark.parametrize("index_2, point", [((0.01, 0.02), (0.1, 0.01)), (None, (0.1, None))])
def test_missing_value_leaves_no_table(index_2, point):
    points = _plan({}, index_2).points()
    plan = _plan({0: {item: 0.1 for item in points if item != point},
                  1: {item: 0.2 for item in points}}, index_2)
    plan.order = [0, 1]
    assert plan.value(point) is None
    with pytest.raises(ConstraintError, match="a point has no number"):
        plan.table()


def test_unranked_table_of_several_side_states_has_no_top():
    plan = _plan({0: {point: 0.1 for point in POINTS}})
    assert plan.top is None and plan.value(POINTS[0]) is None


def test_gate_points_of_two_indices():
    plan = planning.TablePlan(SETUP, "rise", ["only"], KIT_INDEX, KIT_INDEX)
    centres = [(a + b) / 2 for a, b in zip(KIT_INDEX, KIT_INDEX[1:])]
    along_1 = [(first, second) for first in centres for second in KIT_INDEX]
    along_2 = [(first, second) for first in KIT_INDEX for second in centres]
    assert plan.gate_points() == ([(first, second) for first in centres for second in centres]
                                  + along_1 + along_2)
    assert plan.gate_points()[8] == (pytest.approx(1.8852), pytest.approx(1.8852))

    # Edge midpoints in the last interval of each axis, on the last grid line of the other
    assert (pytest.approx(1.8852), 2.5074) in plan.gate_points()
    assert (2.5074, pytest.approx(1.8852)) in plan.gate_points()
    assert len(set(plan.gate_points())) == 9 + 24

    # Searched at the first cell's centre, bound confirmed elsewhere
    assert [plan.searched(point) for point in plan.gate_points()] == [True] + [False] * 32


def test_gate_points_of_one_index():
    plan = planning.TablePlan(SETUP, "rise", ["only"], KIT_INDEX, None)
    centres = [(a + b) / 2 for a, b in zip(KIT_INDEX, KIT_INDEX[1:])]
    assert plan.gate_points() == [(centre, None) for centre in centres]


# ============================================================================
# Side states of sg13g2_dfrbp_1
# ============================================================================

CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def flop_sides(kit_root, cell_states):
    found, path = cell_states(CELL)
    network = SwitchNetwork(read_subckt(path, CELL))
    checks, _ = planning.kit_checks(kit.liberty_file(kit_root, SLOW), CELL)

    def sides(pin, timing_type, edge):
        (check,) = [item for item in checks if item.pin == pin and item.timing_type == timing_type]
        return planning.scenarios(network, found, check, edge)
    return sides


def _starts(scenario, inputs, stored):
    return scenario.start.inputs == inputs and scenario.start.outputs["Q"] == stored


def test_setup_of_rising_d(flop_sides):
    (side,) = flop_sides("D", "setup_rising", "rise")
    assert _starts(side, {"CLK": 0, "D": 0, "RESET_B": 1}, 0)
    assert side.launch == 1 and side.edges[1] == planning.Edge("CLK", True)


def test_hold_of_falling_d(flop_sides):
    (side,) = flop_sides("D", "hold_rising", "fall")
    assert _starts(side, {"CLK": 0, "D": 1, "RESET_B": 1}, 0)
    assert side.launch == 0


def test_removal_keeps_q_low(flop_sides):
    (side,) = flop_sides("RESET_B", "removal_rising", "rise")
    assert side.changing == {} and side.final["Q"] == 0


def test_reset_pulse_width(flop_sides):
    sides = flop_sides("RESET_B", "min_pulse_width", "fall")
    assert len(sides) == 4
    assert all(side.start.outputs["Q"] == 1 for side in sides)


# ============================================================================
# Template binding
# ============================================================================

def _template(variables, indices):
    return {"name": "CONSTRAINT_4x4", "variables": variables, "indices": indices}


def test_template_binding_of_the_kit():
    pair = ["constrained_pin_transition", "related_pin_transition"]
    planning.check_template(_template(pair, [KIT_INDEX, KIT_INDEX]), False, "dfrbp")
    planning.check_template(_template(pair[:1], [KIT_INDEX]), True, "dfrbp")


@pytest.mark.parametrize("variables, indices, pulse", [
    (["related_pin_transition", "constrained_pin_transition"], 2, False),    # swapped axes
    (["constrained_pin_transition"], 1, False),                             # one index for two
    (["constrained_pin_transition", "related_pin_transition"], 2, True),    # two for a pulse
])
def test_template_bound_otherwise_is_refused(variables, indices, pulse):
    with pytest.raises(planning.ConstraintError, match="expected"):
        planning.check_template(_template(variables, [KIT_INDEX] * indices), pulse, "dfrbp")


@pytest.mark.parametrize("found, order", [
    ({0: 0.300, 1: 0.250}, [0, 1]),
    ({0: 0.250, 1: 0.300}, [1, 0]),
    ({0: 0.2909, 1: 0.300, 2: 0.2911}, [1, 2, 0]),
    ({0: 0.010, 1: 0.010}, [0, 1]),                 # equal values by number
])
def test_ranking_orders_side_states_largest_first(found, order):
    assert planning.rank(found) == order
