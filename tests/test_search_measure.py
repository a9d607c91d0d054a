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

def _reads(*levels):
    """Levels of one node at successive reads, against mid-rail."""
    return (tuple(levels), MID)


def test_level_interpolation_by_hand():
    # 0.9 at 0 and 0.4 at 0.02: mid-rail lies 0.4 of 0.5 of the way, at 0.016
    x = searching.interpolate_levels(0.0, {"qint": _reads(0.9)}, 0.02, {"qint": _reads(0.4)})
    assert x == pytest.approx(0.016)


def test_level_interpolation_takes_the_largest_root_in_both_orders():
    # qint reaches mid-rail at 0.010, qint_b at 0.015
    low = {"qint": _reads(0.7), "qint_b": _reads(0.8)}
    high = {"qint": _reads(0.3), "qint_b": _reads(0.4)}
    for order in (1, -1):
        x = searching.interpolate_levels(0.0, dict(list(low.items())[::order]), 0.02,
                                         dict(list(high.items())[::order]))
        assert x == pytest.approx(0.015)


@pytest.mark.parametrize("low_level, high_level, root", [
    (0.60, 0.55, 0.04),         # both on the wrong side: the point lies past the passing end
    (0.45, 0.40, -0.02),        # both on the right side: it lies past the failing end
    (0.5001, 0.4001, 0.00002),  # just past mid-rail at the failing end
    (0.50, 0.50, None),         # level alike at both ends
    (0.40, 0.70, None),         # farther from the right rail at the passing end
])
def test_level_used_where_it_falls_toward_the_passing_end(low_level, high_level, root):
    x = searching.interpolate_levels(0.0, {"qint": _reads(low_level)}, 0.02,
                                     {"qint": _reads(high_level)})
    assert x == (None if root is None else pytest.approx(root, abs=1e-12))


@pytest.mark.parametrize("low, high, root", [
    ((0.70, 0.90), (0.30, 0.10), 0.010),        # the first read lies across mid-rail
    ((0.99, 0.999), (0.03, 0.001), 0.0102),     # no read off the rails: the first across
    ((0.52, 0.90), (0.46, 0.10), 0.00667),      # the first read across mid-rail and off the rails
    ((0.48, 0.70), (0.45, 0.20), 0.008),        # the first read short of mid-rail, the second across
    ((0.46, 0.49), (0.45, 0.40), -0.08),        # no read across: the first, outside the window
])
def test_read_that_places_the_trial(low, high, root):
    x = searching.interpolate_levels(0.0, {"qint": _reads(*low)}, 0.02, {"qint": _reads(*high)})
    assert x == pytest.approx(root, abs=1e-5)


def test_read_off_the_rails_is_taken_before_an_earlier_one_on_a_rail():
    # The first read has the passing end on its rail, the second is clear of both
    x = searching.interpolate_levels(0.0, {"qint": _reads(0.96, 0.70)}, 0.02,
                                     {"qint": _reads(0.04, 0.30)})
    assert x == pytest.approx(0.010)


@pytest.mark.parametrize("low_levels, high_levels", [
    (None, {"qint": _reads(0.4)}),
    ({}, {"qint": _reads(0.4)}),
    ({"qint": _reads(0.7)}, None),
    ({"qint_b": _reads(0.7)}, {"qint": _reads(0.4)}),
])
def test_no_level_interpolation_without_a_node_at_both_ends(low_levels, high_levels):
    assert searching.interpolate_levels(0.0, low_levels, 0.02, high_levels) is None


# ============================================================================
# Searches of a closed-form cell whose fails are all wrong values
# ============================================================================

def _wrong_value_cell(root, scale=0.004, quiet_past=None):
    """Trial of a latch that stores the wrong value below root; its storage node stands
    1 / (1 + exp((x - root) / scale)) of the swing from the right rail, and has no level
    where x lies more than quiet_past above root (the node never crossed mid-rail)."""
    def trial(x):
        passed = x >= root
        pushes = {"Q": (0.1, 0.54)} if passed else None
        if quiet_past is not None and x > root + quiet_past:
            return passed, pushes, {}
        return passed, pushes, {"qint": _reads(_logistic(x - root, scale))}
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
    value, runs = searching.search(_wrong_value_cell(root, quiet_past=-1.0), root - 0.030,
                                   root + 0.020)
    assert value == plain
    assert runs[2][0] == pytest.approx(root - 0.005)


def test_upper_end_without_a_level_is_halved_until_one_has():
    root = 0.1234
    value, runs = searching.search(_wrong_value_cell(root, quiet_past=0.008), root - 0.030,
                                   root + 0.020)
    assert runs[2][0] == pytest.approx(root - 0.005)
    assert root <= value < root + searching.RESOLUTION_NS


def test_limit_fail_keeps_the_push_out():
    # A late lower end is placed by its push-out even where levels are given too
    def trial(x):
        push = 0.04 * math.exp(-(x - 0.01) / 0.03)
        return push <= 0.04, {"Q": (push, 0.04)}, {"qint": _reads(0.9 if x < 0.01 else 0.1)}
    value, runs = searching.search(trial, 0.0, 0.03)
    assert runs[2][0] == pytest.approx(0.01)
    assert 0.01 <= value < 0.01 + searching.RESOLUTION_NS


def _offset_cell(root, offset, slope=20.0):
    """A wrong value below root, with a level that is linear in x and passes mid-rail
    offset / slope past root, as where the boundary lies off mid-rail."""
    def trial(x):
        passed = x >= root
        level = MID + offset - slope * (x - root)
        return passed, ({"Q": (0.1, 0.54)} if passed else None), {"qint": _reads(level)}
    return trial


def test_level_point_just_past_the_passing_end_is_moved_inside_it():
    # Mid-rail lies 0.5 ps past the root and 0.3 ps past the passing end, within reach: the
    # trial 0.375 ps inside that end fails and closes the window
    root = 0.1000
    high = root + 0.0002
    value, runs = searching.search(_offset_cell(root, 0.010), root - 0.010, high)
    assert runs[2] == (pytest.approx(high - searching.INSIDE * searching.RESOLUTION_NS), False)
    assert len(runs) == 3 and value == high


def test_level_point_beyond_reach_is_halved():
    # Mid-rail lies 2.3 ps past the passing end, more than two resolutions
    root = 0.1000
    value, runs = searching.search(_offset_cell(root, 0.050), root - 0.010, root + 0.0002)
    assert runs[2][0] == pytest.approx(root - 0.0049)
    assert root <= value < root + searching.RESOLUTION_NS


def _exponential_push(root, tau=0.030, limit=0.040):
    def trial(x):
        push = limit * math.exp(-(x - root) / tau)
        return push <= limit, {"Q": (push, limit)}, None
    return trial


def test_push_out_point_near_an_end_is_not_moved():
    # The push-out's root 0.1 ps below the passing end is run where it lies
    root = 0.2871
    value, runs = searching.search(_exponential_push(root), root - 0.010, root + 0.0001)
    assert runs[2][0] == pytest.approx(root)
    assert root - 1e-12 <= value < root + searching.RESOLUTION_NS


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
STOP_NS = 2.0
LAST_NS = searching.SAMPLES_NS[-1]


def _samples(node, *values):
    return {f"s{number}_{node}": value for number, value in enumerate(values)}


@pytest.mark.parametrize("qint, qint_b, levels", [
    ((0.81, 1.08, 1.08), (0.27, 0.0, 0.0), {"qint": (0.25, 0.0, 0.0), "qint_b": (0.25, 0.0, 0.0)}),
    ((0.27, 0.0, 0.0), (0.81, 1.08, 1.08), {"qint": (0.75, 1.0, 1.0), "qint_b": (0.75, 1.0, 1.0)}),
])
def test_level_is_the_distance_from_the_right_rail(qint, qint_b, levels):
    measured = {"c_qint": 0.2e-9, "c_qint_b": 0.3e-9, **_samples("qint", *qint),
                **_samples("qint_b", *qint_b)}
    found = searching.storage_levels(STORAGE, measured, set(), STOP_NS, VDD)
    assert found == {node: (pytest.approx(value), MID) for node, value in levels.items()}


def test_node_that_did_not_cross_has_no_level():
    measured = {"c_qint": 0.2e-9, **_samples("qint", 0.81, 1.0, 1.08)}
    assert searching.sample_commands(STORAGE, measured, {"c_qint_b"}, STOP_NS) == [
        f"meas tran s{number}_qint find v(xdut.qint) at={0.2 + delay:g}n"
        for number, delay in enumerate(searching.SAMPLES_NS)]
    levels = searching.storage_levels(STORAGE, measured, {"c_qint_b"}, STOP_NS, VDD)
    assert set(levels) == {"qint"}


@pytest.mark.parametrize("early_ns, reads", [(0.0001, 3), (-0.0001, 2)])
def test_crossing_just_before_and_just_past_the_time_of_the_last_read(early_ns, reads):
    storage = {"qint": 1}
    measured = {"c_qint": (STOP_NS - LAST_NS - early_ns) * 1e-9}
    lines = searching.sample_commands(storage, measured, set(), STOP_NS)
    assert [line.split()[2] for line in lines] == [f"s{number}_qint" for number in range(reads)]
    measured.update(_samples("qint", *[0.5] * reads))
    (found, _), = searching.storage_levels(storage, measured, set(), STOP_NS, VDD).values()
    assert len(found) == reads


def test_crossing_too_late_for_any_read_has_no_level():
    storage = {"qint": 1}
    measured = {"c_qint": (STOP_NS - searching.SAMPLES_NS[0] + 0.0001) * 1e-9}
    assert searching.sample_commands(storage, measured, set(), STOP_NS) == []
    assert searching.storage_levels(storage, measured, set(), STOP_NS, VDD) == {}


@pytest.mark.parametrize("measured, name", [
    ({"c_qint": 0.2e-9, "c_qint_b": 0.3e-9, **_samples("qint", 0.5, 0.5),
      **_samples("qint_b", 0.2, 0.1, 0.0)}, "s2_qint"),
    ({"c_qint_b": 0.3e-9, **_samples("qint_b", 0.2, 0.1, 0.0)}, "c_qint"),
])
def test_missing_level_fails_the_trial(measured, name):
    with pytest.raises(ConstraintError, match=f"no value of {name}"):
        searching.storage_levels(STORAGE, measured, set(), STOP_NS, VDD)


def test_missing_crossing_fails_before_the_sample_is_asked_for():
    with pytest.raises(ConstraintError, match="no value of c_qint_b"):
        searching.sample_commands(STORAGE, {"c_qint": 0.2e-9}, set(), STOP_NS)


def test_garbled_sample_fails_the_trial():
    values, missing, error = searching.read_measures(["s0_qint = 0.5.12"], [])
    assert error is None and "s0_qint" not in values
    values.update({"c_qint": 0.2e-9})
    with pytest.raises(ConstraintError, match="s0_qint"):
        searching.storage_levels({"qint": 1}, values, missing, STOP_NS, VDD)


def test_no_crossing_of_a_storage_node_is_missing_not_an_error():
    lines = ["Error: measure  c_qint  when(WHEN) : out of interval",
             " meas tran c_qint when v(xdut.qint)=0.54 cross=1 td=0.05n failed!"]
    values, missing, error = searching.read_measures(lines, [])
    assert error is None and missing == {"c_qint"} and values == {}


def test_sample_that_ngspice_refused_is_an_error():
    line = "Error: measure  s0_qint  when(WHEN) : out of interval"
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


def _trial(latch, monkeypatch, timing_type, answers, samples, refs=None):
    """The trial function of one point of the latch's table, on canned answers."""
    (side,) = latch.sides("D", timing_type, "fall")
    job = {"scenario": side, "corner": SimpleNamespace(vdd=VDD, temp=125.0),
           "conventions": SimpleNamespace(output_threshold={"rise": 0.5, "fall": 0.5}),
           "cell_states": latch.states, "transients": 0, "pulse_rejects": [],
           "drive": searching.Drive(latch.states.inputs, VDD, 125.0)}
    found = {}
    monkeypatch.setattr(searching, "resolve", lambda trial, *rest: found.setdefault("trial", trial))
    searching._search_point(Pipe(answers, samples), job, (0.0186, 0.0186), [0.031, 0.031],
                            refs or {}, delay.initial_nodes(latch.states), {})
    return found["trial"]


HOLD_ANSWERS = ["m_q = 1.07", "f_q = 1.08", "c_qint = 2e-10", "c_qint_b = 3e-10"]


READS = ["s0_qint = 0.6", "s1_qint = 0.7", "s2_qint = 1.0",
         "s0_qint_b = 0.4", "s1_qint_b = 0.3", "s2_qint_b = 0.0"]


@pytest.mark.parametrize("samples, name", [
    (READS[:-1], "s2_qint_b"),                              # one read missing
    (READS[:-1] + ["s2_qint_b = 0.0.1"], "s2_qint_b"),      # one garbled
])
def test_trial_whose_level_is_missing_or_garbled_fails(latch, monkeypatch, samples, name):
    trial = _trial(latch, monkeypatch, "hold_falling", HOLD_ANSWERS, samples)
    with pytest.raises(ConstraintError, match=f"no value of {name}"):
        trial(-0.06)


@pytest.mark.parametrize("extreme, final, passed", [(1.07, 1.08, True), (0.0, 0.0, False)])
def test_pass_and_wrong_value_carry_their_levels(latch, monkeypatch, extreme, final, passed):
    answers = [f"m_q = {extreme}", f"f_q = {final}", "c_qint = 2e-10", "c_qint_b = 3e-10"]
    trial = _trial(latch, monkeypatch, "hold_falling", answers, READS)
    verdict, pushes, levels = trial(-0.06)
    assert verdict is passed and (pushes is None) is not passed
    assert levels == {"qint": (pytest.approx([1 - 0.6 / VDD, 1 - 0.7 / VDD, 1 - 1.0 / VDD]), MID),
                      "qint_b": (pytest.approx([0.4 / VDD, 0.3 / VDD, 0.0]), MID)}


def test_output_that_did_not_move_has_no_levels(latch, monkeypatch):
    # The setup of D falling: Q must fall, and did not cross
    answers = ["Error: measure  x_q  when(WHEN) : out of interval", "f_q = 1.08",
               "c_qint = 2e-10", "c_qint_b = 3e-10"]
    trial = _trial(latch, monkeypatch, "setup_falling", answers, READS, refs={"Q": 0.2})
    verdict, pushes, levels = trial(0.05)
    assert verdict is False and pushes is None and levels is None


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


@pytest.mark.parametrize("crossing_s, stop_ns, reads", [
    (5.813367e-10, 1.1813399, 1),       # 1.18134 ns both ways: the read is the stop
    (5.813367e-10, 1.1813499, 2),       # 1.18134 against 1.18135 ns
])
def test_read_written_as_the_stop_is_not_asked_for(crossing_s, stop_ns, reads):
    # sg13g2_sdfbbp_1 at typ_1p50V_25C: DbLatchM crossed at 0.5813367 ns, and its read
    # 0.6 ns later was written as the stop, where ngspice finds no value
    storage = {"DbLatchM": 1}
    measured = {"c_dblatchm": crossing_s}
    lines = searching.sample_commands(storage, measured, set(), stop_ns)
    assert [line.split()[2] for line in lines] == [f"s{number}_dblatchm" for number in range(reads)]
    measured.update(_samples("dblatchm", *[0.5] * reads))
    (found, _), = searching.storage_levels(storage, measured, set(), stop_ns, VDD).values()
    assert len(found) == reads
