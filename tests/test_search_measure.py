# ----------------------------------------------------------------------------
# test_search_measure.py    Storage levels that place trials after a wrong value
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import kit
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, planning, searching
from cutoff_leakage_audit.timing.planning import ConstraintError

SLOW = "slow_1p08V_125C"
LATCH = "sg13g2_dlhq_1"
MID = searching.MID_SHARE
VDD = 1.08


# ============================================================================
# Interpolation to mid-rail
# ============================================================================

def test_level_interpolation_by_hand():
    # 0.9 at 0 and 0.4 at 0.02: mid-rail lies 0.4 of 0.5 of the way, at 0.016
    x = searching.interpolate_levels(0.0, {"qint": (0.9, MID)}, 0.02, {"qint": (0.4, MID)})
    assert x == pytest.approx(0.016)


def test_level_interpolation_takes_the_largest_root_in_both_orders():
    # qint reaches mid-rail at 0.010, qint_b at 0.015
    low = {"qint": (0.7, MID), "qint_b": (0.8, MID)}
    high = {"qint": (0.3, MID), "qint_b": (0.4, MID)}
    for order in (1, -1):
        x = searching.interpolate_levels(0.0, dict(list(low.items())[::order]), 0.02,
                                         dict(list(high.items())[::order]))
        assert x == pytest.approx(0.015)


@pytest.mark.parametrize("low_level, high_level, used", [
    (0.5001, 0.40, True),       # just past mid-rail at the failing end
    (0.5, 0.40, False),         # at mid-rail: not on the wrong side
    (0.70, 0.5, True),          # the passing end at mid-rail
    (0.70, 0.5001, False),      # and just past it
    (0.30, 0.20, False),        # right side at both ends
    (0.80, 0.60, False),        # wrong side at both ends
    (0.30, 0.70, False),        # sides reversed
])
def test_level_used_only_across_mid_rail(low_level, high_level, used):
    x = searching.interpolate_levels(0.0, {"qint": (low_level, MID)}, 0.02,
                                     {"qint": (high_level, MID)})
    assert (x is not None) is used


@pytest.mark.parametrize("low_levels, high_levels", [
    (None, {"qint": (0.4, MID)}),
    ({}, {"qint": (0.4, MID)}),
    ({"qint": (0.7, MID)}, None),
    ({"qint_b": (0.7, MID)}, {"qint": (0.4, MID)}),
])
def test_no_level_interpolation_without_a_node_at_both_ends(low_levels, high_levels):
    assert searching.interpolate_levels(0.0, low_levels, 0.02, high_levels) is None


# ============================================================================
# Searches of a closed-form cell whose fails are all wrong values
# ============================================================================

def _wrong_value_cell(root, scale=0.004, reach=None):
    """Trial of a latch that stores the wrong value below root; its storage node stands
    1 / (1 + exp((x - root) / scale)) of the swing from the right rail, and has no level
    where x lies more than reach past root (the node never crossed mid-rail)."""
    def trial(x):
        passed = x >= root
        pushes = {"Q": (0.1, 0.54)} if passed else None
        if reach is not None and x > root + reach:
            return passed, pushes, {}
        return passed, pushes, {"qint": (_logistic(x - root, scale), MID)}
    return trial


def _logistic(offset, scale):
    return 1 / (1 + math.exp(offset / scale))


@pytest.mark.parametrize("root", [0.1234, -0.0602, 0.30413])
@pytest.mark.parametrize("scale", [0.002, 0.004, 0.020])
def test_wrong_value_search_ends_within_the_resolution_in_fewer_trials(root, scale):
    value, runs = searching.search(_wrong_value_cell(root, scale), root - 0.030, root + 0.020)
    assert root <= value < root + searching.RESOLUTION_NS
    assert all(verdict == (x >= root) for x, verdict in runs)
    _, halved = searching.search(lambda x: x >= root, root - 0.030, root + 0.020)
    assert len(runs) < len(halved)


def test_wrong_value_search_without_levels_is_halved_as_before():
    root = 0.1234
    plain, _ = searching.search(lambda x: x >= root, root - 0.030, root + 0.020)
    value, runs = searching.search(_wrong_value_cell(root, reach=-1.0), root - 0.030,
                                   root + 0.020)
    assert value == plain
    assert runs[2][0] == pytest.approx(root - 0.005)


def test_upper_end_without_a_level_is_halved_until_one_has():
    root = 0.1234
    value, runs = searching.search(_wrong_value_cell(root, reach=0.008), root - 0.030,
                                   root + 0.020)
    assert runs[2][0] == pytest.approx(root - 0.005)
    assert root <= value < root + searching.RESOLUTION_NS


def test_limit_fail_keeps_the_push_out():
    # A late lower end is placed by its push-out even where levels are given too
    def trial(x):
        push = 0.04 * math.exp(-(x - 0.01) / 0.03)
        return push <= 0.04, {"Q": (push, 0.04)}, {"qint": (0.9 if x < 0.01 else 0.1, MID)}
    value, runs = searching.search(trial, 0.0, 0.03)
    assert runs[2][0] == pytest.approx(0.01)
    assert 0.01 <= value < 0.01 + searching.RESOLUTION_NS


@pytest.mark.parametrize("below, above, first, nudge", [
    (0.030, 0.020, False, 1),       # the first placed trial fails
    (0.020, 0.030, True, -1),       # the first placed trial passes
])
def test_level_placement_moves_away_from_the_end_that_moved_last(below, above, first, nudge):
    # The logistic level is symmetric about the root, so the line through the ends of an
    # uneven window crosses mid-rail on the side of the nearer end
    root, scale = 0.1000, 0.004
    low, high = root - below, root + above
    value, runs = searching.search(_wrong_value_cell(root, scale), low, high)
    level_low, level_high = _logistic(-below, scale), _logistic(above, scale)
    third = low + (level_low - MID) * (high - low) / (level_low - level_high)
    assert runs[2] == (pytest.approx(third), first)
    if first:
        high, level_high = third, _logistic(third - root, scale)
    else:
        low, level_low = third, _logistic(third - root, scale)
    fourth = low + (level_low - MID) * (high - low) / (level_low - level_high)
    assert runs[3][0] == pytest.approx(fourth + nudge * searching.NUDGE * searching.RESOLUTION_NS)
    assert root <= value < root + searching.RESOLUTION_NS


# ============================================================================
# Storage levels read from ngspice
# ============================================================================

STORAGE = {"qint": 1, "qint_b": 0}
STOP_NS = 1.6


@pytest.mark.parametrize("measured, level", [
    ({"c_qint": 0.2e-9, "s_qint": 0.81, "c_qint_b": 0.3e-9, "s_qint_b": 0.27},
     {"qint": (0.25, MID), "qint_b": (0.25, MID)}),
    ({"c_qint": 0.2e-9, "s_qint": 0.27, "c_qint_b": 0.3e-9, "s_qint_b": 0.81},
     {"qint": (0.75, MID), "qint_b": (0.75, MID)}),
])
def test_level_is_the_distance_from_the_right_rail(measured, level):
    levels = searching.storage_levels(STORAGE, measured, set(), STOP_NS, VDD)
    assert levels == {node: (pytest.approx(value[0]), value[1]) for node, value in level.items()}


def test_node_that_did_not_cross_has_no_level():
    measured = {"c_qint": 0.2e-9, "s_qint": 0.81}
    assert searching.sample_commands(STORAGE, measured, {"c_qint_b"}, STOP_NS) == [
        "meas tran s_qint find v(xdut.qint) at=0.4n"]
    levels = searching.storage_levels(STORAGE, measured, {"c_qint_b"}, STOP_NS, VDD)
    assert set(levels) == {"qint"}


@pytest.mark.parametrize("crossing_ns, read", [(1.3999, True), (1.4001, False)])
def test_crossing_just_before_and_just_past_the_last_time_it_can_be_read(crossing_ns, read):
    storage = {"qint": 1}
    measured = {"c_qint": crossing_ns * 1e-9}
    lines = searching.sample_commands(storage, measured, set(), STOP_NS)
    assert bool(lines) is read
    if read:
        measured["s_qint"] = 0.5
    assert bool(searching.storage_levels(storage, measured, set(), STOP_NS, VDD)) is read


@pytest.mark.parametrize("measured, name", [
    ({"c_qint": 0.2e-9, "c_qint_b": 0.3e-9, "s_qint_b": 0.2}, "s_qint"),
    ({"c_qint_b": 0.3e-9, "s_qint_b": 0.2}, "c_qint"),
])
def test_missing_level_fails_the_trial(measured, name):
    with pytest.raises(ConstraintError, match=f"no value of {name}"):
        searching.storage_levels(STORAGE, measured, set(), STOP_NS, VDD)


def test_missing_crossing_fails_before_the_sample_is_asked_for():
    with pytest.raises(ConstraintError, match="no value of c_qint_b"):
        searching.sample_commands(STORAGE, {"c_qint": 0.2e-9}, set(), STOP_NS)


def test_garbled_sample_fails_the_trial():
    values, missing, error = searching.read_measures(["s_qint = 0.5.12"], [])
    assert error is None and "s_qint" not in values
    values.update({"c_qint": 0.2e-9})
    with pytest.raises(ConstraintError, match="s_qint"):
        searching.storage_levels({"qint": 1}, values, missing, STOP_NS, VDD)


def test_no_crossing_of_a_storage_node_is_missing_not_an_error():
    lines = ["Error: measure  c_qint  when(WHEN) : out of interval",
             " meas tran c_qint when v(xdut.qint)=0.54 cross=1 td=0.05n failed!"]
    values, missing, error = searching.read_measures(lines, [])
    assert error is None and missing == {"c_qint"} and values == {}


def test_sample_that_ngspice_refused_is_an_error():
    line = "Error: measure  s_qint  when(WHEN) : out of interval"
    _, missing, error = searching.read_measures([line], [])
    assert error == line.strip() and missing == set()


# ============================================================================
# Side states of the kit's latch
# ============================================================================

@pytest.fixture(scope="module")
def latch(kit_root, cell_states):
    found, path = cell_states(LATCH)
    checks, _ = planning.kit_checks(kit.liberty_file(kit_root, SLOW), LATCH)
    network = SwitchNetwork(read_subckt(path, LATCH))

    def sides(pin, timing_type, edge):
        (check,) = [item for item in checks if item.pin == pin and item.timing_type == timing_type]
        return planning.scenarios(network, found, check, edge)
    return SimpleNamespace(states=found, path=path, sides=sides)


@pytest.mark.parametrize("timing_type, edge, storage", [
    ("hold_falling", "fall", {"qint": 1, "qint_b": 0}),
    ("hold_falling", "rise", {"qint": 0, "qint_b": 1}),
    ("setup_falling", "fall", {"qint": 0, "qint_b": 1}),
    ("setup_falling", "rise", {"qint": 1, "qint_b": 0}),
])
def test_right_storage_of_the_latch(latch, timing_type, edge, storage):
    (side,) = latch.sides("D", timing_type, edge)
    assert searching.right_storage(side, latch.states) == storage


def test_storage_node_left_open_by_the_end_state_is_left_out(latch):
    (side,) = latch.sides("D", "hold_falling", "fall")
    twin = SimpleNamespace(inputs={"D": 0, "GATE": 0}, outputs=dict(side.final),
                           storage={"qint": 1, "qint_b": 1})
    states = SimpleNamespace(states=list(latch.states.states) + [twin],
                             storage_nodes=latch.states.storage_nodes)
    assert searching.right_storage(side, states) == {"qint": 1}


def test_end_state_that_no_held_state_has_is_an_error(latch):
    (side,) = latch.sides("D", "hold_falling", "fall")
    states = SimpleNamespace(states=[side.start], storage_nodes=latch.states.storage_nodes)
    with pytest.raises(ConstraintError, match="no held state"):
        searching.right_storage(side, states)


class Pipe:
    """ngspice's answers to one trial, the sample reads given apart."""

    def __init__(self, trial, samples):
        self.trial, self.samples = trial, samples

    def send(self, lines):
        return self.trial if any(line.startswith("tran ") for line in lines) else self.samples


def _job(latch, pipe_lines):
    (side,) = latch.sides("D", "hold_falling", "fall")
    corner = SimpleNamespace(vdd=VDD, temp=125.0)
    job = {"scenario": side, "conventions": SimpleNamespace(output_threshold={"rise": 0.5,
                                                                              "fall": 0.5}),
           "corner": corner, "cell_states": latch.states, "transients": 0, "pulse_rejects": [],
           "drive": searching.Drive(latch.states.inputs, VDD, 125.0),
           "windows": {(0.0186, 0.0186): (-0.07, -0.05, True)},
           "index_1": [0.0186, 0.5164], "index_2": [0.0186, 0.5164]}
    return job, delay.initial_nodes(latch.states)


@pytest.mark.parametrize("samples, name", [
    (["s_qint = 0.6"], "s_qint_b"),             # one read missing
    (["s_qint = 0.6", "s_qint_b = 0.4.1"], "s_qint_b"),      # one garbled
])
def test_trial_whose_level_is_missing_or_garbled_fails(latch, samples, name):
    trial = ["m_q = 1.07", "f_q = 1.08", "c_qint = 2e-10", "c_qint_b = 3e-10"]
    job, nodes = _job(latch, trial)
    with pytest.raises(ConstraintError, match=f"no value of {name}"):
        searching._search_point(Pipe(trial, samples), job, (0.0186, 0.0186), [0.031, 0.031],
                                {}, nodes, {})


def test_trial_with_both_levels_is_judged_as_before(latch):
    trial = ["m_q = 1.07", "f_q = 1.08", "c_qint = 2e-10", "c_qint_b = 3e-10"]
    job, nodes = _job(latch, trial)
    verdict, verdicts = searching._search_point(Pipe(trial, ["s_qint = 0.6", "s_qint_b = 0.4"]),
                                                job, (0.0186, 0.0186), [0.031, 0.031], {},
                                                nodes, {})
    assert verdict == searching.LOWER_PASSES and verdicts == [True, True]


# ============================================================================
# A hold search of the kit's latch in ngspice
# ============================================================================

@pytest.mark.spice
def test_hold_search_placed_by_the_level_gives_the_halving_value(kit_root, ngspice, slow_corner,
                                                                latch, tmp_path, monkeypatch):
    # D falling at 18.6 ps slews stored the wrong value at -60.3 ps and the right one at
    # -60.2 ps in single trials at slow_1p08V_125C
    (side,) = latch.sides("D", "hold_falling", "fall")
    point = (0.0186, 0.0186)

    def run(tag):
        job = {"root": kit_root, "build": tmp_path / tag, "cell_states": latch.states,
               "corner": slow_corner, "netlist": latch.path, "kit_version": "test",
               "scenario": side, "conventions": delay.read_conventions(
                   kit.read_header(slow_corner.liberty)),
               "index_1": [0.0186, 0.5164], "index_2": [0.0186, 0.5164], "known": {},
               "points": [list(point)], "windows": {point: (-0.080, -0.040, False)}, "tag": tag}
        (found,) = searching.characterise(job)["searches"]
        assert found["error"] is None
        return found

    placed = run("placed")
    monkeypatch.setattr(searching, "interpolate_levels", lambda *args: None)
    halved = run("halved")
    assert -0.0603 < placed["value"] <= -0.0602 + searching.RESOLUTION_NS
    assert abs(placed["value"] - halved["value"]) <= searching.RESOLUTION_NS
    assert placed["trials"] < halved["trials"]
