# ----------------------------------------------------------------------------
# test_gating.py    Constraint gate on fake search results
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit.timing import constraint, gating, grid, planning, searching
from cutoff_leakage_audit.timing.planning import ConstraintError, GateEntry
from cutoff_leakage_audit.timing.searching import LOWER_PASSES, MISSED, UPPER

SETUP = planning.Check(pin="D", related="CLK", timing_type="setup_rising", when=None,
                       sdf_cond=None, edges=["rise"], template="CONSTRAINT_4x4")
INDEX = [0.0, 0.4, 0.8, 1.2]


# ============================================================================
# Fake cell: each side state's constraint in closed form
# ============================================================================

def _linear(point):
    first, second = point
    return 0.1 + 0.02 * first + 0.01 * second


def _triangle(value, centre, half):
    return max(0.0, 1.0 - abs(value - centre) / half)


class Side:
    """A side state whose least passing time is truth(point); a search lands `bias`
    above it, as a bisection may within its 0.5 ps resolution."""

    def __init__(self, label, truth, bias=0.0):
        self.label, self.truth, self.bias = label, truth, bias
        self.check, self.edge, self.cycle = SETUP, "rise", None


def _fake_engine(monkeypatch, calls):
    def characterise(job):
        side = job["scenario"]
        searches = []
        for point in map(tuple, job["points"]):
            window = job["windows"].get(point)
            calls.append((job["tag"], side.label, point, None if window is None else window[2]))
            if window is not None and window[2]:
                value, runs = searching.decide(lambda x: x >= side.truth(point),
                                               window[:2], window[2])
            else:
                value, runs = side.truth(point) + side.bias, [True]
            searches.append({"point": list(point), "value": value, "trials": len(runs),
                             "error": None})
        return {"searches": searches, "transients": len(searches), "cpu_s": 0.0,
                "error": None, "cached": False}
    monkeypatch.setattr(searching, "characterise", characterise)
    monkeypatch.setattr(searching.kitmod, "kit_version", lambda root: "test")


def _plans(sides, index_1=INDEX, index_2=INDEX):
    table = planning.TablePlan(SETUP, "rise", sides, list(index_1), list(index_2))
    plan = SimpleNamespace(cell="fake_cell", tables=[table], cell_states=None,
                           corner=SimpleNamespace(name="slow"),
                           netlist=None, conventions=None, failures=[], transients=0,
                           cpu_s=0.0, searches=0)
    return [plan], table


CONTEXT = SimpleNamespace(root=None, build=None, jobs=1)


def _characterise(plans):
    searching.run_searches(CONTEXT, planning.ranking_requests(plans), "rank")
    planning.apply_ranking(plans)
    searching.fill(CONTEXT, plans, "grid")
    gating.cover(CONTEXT, plans, "cover")
    gating.check_and_refine(CONTEXT, plans)


# ============================================================================
# Windows of a centre to confirm
# ============================================================================

def _flat(value, sides=1):
    points = [(first, second) for first in INDEX for second in INDEX]
    return planning.TablePlan(SETUP, "rise", ["side"] * sides, INDEX, INDEX,
                              {number: {point: value for point in points}
                               for number in range(sides)})


@pytest.mark.parametrize("value, low, high", [
    (0.030, 0.028, 0.032),          # 2 ps below 40 ps
    (0.040, 0.038, 0.042),          # 5% is exactly 2 ps
    (0.041, 0.03895, 0.04305),      # just past: 5%
    (0.100, 0.095, 0.105),
])
def test_centre_is_confirmed_on_the_table_within_its_bound(value, low, high):
    table = _flat(value)
    found = gating.windows(table, 0, [(0.2, 0.6)], lambda point: True)
    assert found[(0.2, 0.6)][:2] == (pytest.approx(low), pytest.approx(high))
    assert found[(0.2, 0.6)][2] is True


def test_confirmation_is_centred_on_the_written_table_not_the_side_state():
    # Side state 1 lies 5 ps under the table everywhere; its bound is still the table's
    table = _flat(0.030, sides=2)
    table.values[1] = {point: 0.025 for point in table.values[1]}
    found = gating.windows(table, 1, [(0.2, 0.6)], lambda point: True)
    assert found[(0.2, 0.6)][:2] == (pytest.approx(0.028), pytest.approx(0.032))


def test_searched_point_keeps_the_floor_of_its_window():
    found = gating.windows(_flat(0.030), 0, [(0.2, 0.2)], lambda point: False)
    assert found[(0.2, 0.2)] == (pytest.approx(0.022), pytest.approx(0.038), False)


# ============================================================================
# Verdicts
# ============================================================================

def test_bound_ends():
    def trial(threshold):
        return lambda x: x >= threshold
    assert searching.decide(trial(0.030), (0.028, 0.032), True) == (None, [True, False])
    assert searching.decide(trial(0.025), (0.028, 0.032), True) == (LOWER_PASSES, [True, True])
    assert searching.decide(trial(0.0321), (0.028, 0.032), True) == (MISSED, [False])
    assert searching.decide(trial(0.032), (0.028, 0.032), True)[0] is None
    assert searching.decide(trial(0.030), (0.028, 0.032), UPPER) == (None, [True])


def _table_at(value, sides):
    table = _flat(value, sides)
    table.kept = list(range(sides))
    return table


@pytest.mark.parametrize("found", [{0: None, 1: LOWER_PASSES}, {0: LOWER_PASSES, 1: None}])
def test_two_side_states_five_ps_apart_confirm_in_both_orders(found):
    # The table holds the larger (30 ps); the other, at 25 ps, passes at 28 ps too
    entry = gating.verdict(_table_at(0.030, 2), (0.2, 0.6), found)
    assert not entry.missed and entry.direct is None and entry.limit == pytest.approx(0.002)


@pytest.mark.parametrize("found", [
    {0: LOWER_PASSES, 1: LOWER_PASSES},     # the table is high
    {0: MISSED, 1: None},                   # one side state is above it
    {0: None, 1: MISSED},
])
def test_bound_that_does_not_hold_is_a_miss(found):
    assert gating.verdict(_table_at(0.030, 2), (0.2, 0.6), found).missed


@pytest.mark.parametrize("direct, missed", [(0.0280, False), (0.0279, True),
                                            (0.0320 - 1e-12, False), (0.0321, True)])
def test_searched_point_just_inside_and_just_past(direct, missed):
    entry = gating.verdict(_table_at(0.030, 1), (0.2, 0.2), {0: direct})
    assert entry.missed is missed and entry.direct == direct


@pytest.mark.parametrize("found, message", [
    ({0: 0.030}, "results for side states"),
    ({0: 0.030, 1: None}, "mixed"),
    ({0: "garbled", 1: None}, "unknown verdicts"),
])
def test_incomplete_or_garbled_results_fail(found, message):
    with pytest.raises(ConstraintError, match=message):
        gating.verdict(_table_at(0.030, 2), (0.2, 0.6), found)


# ============================================================================
# Worst of the gate, by error over limit
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_by_ratio_in_both_orders(order):
    # 17.2 ps of 32.2 ps against 1.9 ps of 2 ps: the second is the worse
    large = ((0.6, 0.6), GateEntry(0.644 - 0.0172, 0.644, 0.0322, (0,)))
    tight = ((0.2, 0.2), GateEntry(0.0200, 0.0219, 0.002, (0,)))
    worst = constraint.worst_entry([large, tight][::order])
    assert worst[0] == (0.2, 0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gate_by_ratio_in_both_orders(order):
    gates = [{"error": 0.0172, "limit": 0.0322}, None, {"error": 0.0019, "limit": 0.002}]
    assert constraint.worst_gate(gates[::order])["error"] == 0.0019


def test_no_searched_point_has_no_worst():
    assert constraint.worst_entry([]) is None and constraint.worst_gate([None]) is None


# ============================================================================
# Cover, probes and refinement on the fake cell
# ============================================================================

def _main(point):
    first, second = point
    return _linear(point) + 0.008 * _triangle(first, 1.0, 0.2)


def _dropped(point):
    # 10 ps under the main side state at small slews, so ranking drops it; 10 ps over it
    # where the bend of the main one lies at the least related slew
    first, second = point
    low = 0.010 * min(1.0, max(0.0, (0.8 - first) / 0.4))
    return (_linear(point) - low
            + 0.010 * _triangle(first, 1.0, 0.2) * max(0.0, 1.0 - second / 0.4))


def test_joined_side_state_that_moves_a_confirmed_centre_is_gated_again(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", _main), Side("dropped", _dropped, bias=0.0004)])
    _characterise(plans)

    # The bend at 1.0 ns splits the first index; the dropped side state exceeds the new
    # grid point, joins, and its search lands 0.4 ps high at 0.8 ns, which moves the
    # centres at 0.6 ns that round 0 confirmed
    assert 1.0 in table.index_1 and table.running == [0, 1]
    again = [call for call in calls if call[0].startswith("constraint_gate1")
             and call[2][0] == pytest.approx(0.6)]
    assert again, "a moved centre was not gated again"
    assert {call[1] for call in again} == {"main", "dropped"}
    assert table.problems == []
    assert set(table.gate) >= set(table.gate_points())


def test_dropped_side_state_below_everywhere_stays_out(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    below = lambda point: _linear(point) - 0.010
    plans, table = _plans([Side("main", _linear), Side("below", below)])
    _characterise(plans)
    assert table.running == [0] and table.added == 0 and table.problems == []
    covers = [call for call in calls if call[1] == "below" and call[0].startswith("constraint_cover")]
    assert len(covers) == len(table.points()) and all(call[3] == UPPER for call in covers)


@pytest.mark.parametrize("bend, cut", [
    (lambda point: 0.008 * _triangle(point[0], 1.0, 0.2), (True, False)),
    (lambda point: 0.008 * _triangle(point[1], 1.0, 0.2), (False, True)),
])
def test_probe_splits_the_axis_that_bends(monkeypatch, bend, cut):
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", lambda point: _linear(point) + bend(point))])
    searching.fill(CONTEXT, plans, "grid")
    miss = (1.0, 0.6) if cut[0] else (0.6, 1.0)
    axes = gating.probe_axes(CONTEXT, [(plans[0], table, [miss])], 0)
    assert axes[(id(table), miss)] == cut


def test_probe_without_results_splits_both(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", _linear)])
    searching.fill(CONTEXT, plans, "grid")
    monkeypatch.setattr(gating, "run_gate", lambda context, wanted, tag: [])
    axes = gating.probe_axes(CONTEXT, [(plans[0], table, [(0.6, 0.6)])], 0)
    assert axes[(id(table), (0.6, 0.6))] == (True, True)


def test_bend_just_inside_the_bound_adds_no_point(monkeypatch):
    # 5% of about 130 ps is 6.5 ps: a bend of 6 ps is confirmed, one of 7 ps splits
    calls = []
    _fake_engine(monkeypatch, calls)
    for height, added in ((0.006, 0), (0.007, 1)):
        plans, table = _plans([Side("main", lambda point, height=height:
                                    _linear(point) + height * _triangle(point[0], 1.0, 0.2))])
        _characterise(plans)
        assert table.added == added and table.problems == []


def test_table_that_still_misses_after_the_last_round_fails_by_name(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    monkeypatch.setattr(gating, "GATE_ROUNDS", 0)
    plans, table = _plans([Side("main", lambda point: _linear(point)
                                + 0.008 * _triangle(point[0], 1.0, 0.2))])
    _characterise(plans)
    assert table.problems and all("outside the table's" in text for text in table.problems)
    result = constraint.result_of(SimpleNamespace(**vars(plans[0]), templates=[], skipped=[]))
    assert result["checks"] == [] and result["left_out"][0]["key"] == \
        "cla:left_out:fake_cell/D/setup_rising/CLK"


# ============================================================================
# End of the gate: every centre of the final table
# ============================================================================

def _gated(value=0.030):
    table = _table_at(value, 1)
    for point in table.gate_points():
        table.gate[point] = GateEntry(None, value, grid.bound(value), (0,))
    return table


def test_finished_table_with_every_centre_gated_passes():
    table = _gated()
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == []


def test_centre_that_moved_after_its_gate_fails_by_name():
    table = _gated()
    point = table.gate_points()[4]
    table.gate[point] = GateEntry(None, 0.0302, 0.002, (0,))
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == ["D setup_rising CLK rise_constraint: centre(s) 0.6, 0.6 not gated"]


def test_centre_never_gated_fails_by_name():
    table = _gated()
    del table.gate[table.gate_points()[6]]
    gating.finish([SimpleNamespace(tables=[table])])
    assert "centre(s) 1, 0.2 not gated" in table.problems[0]


def test_centre_moved_by_under_a_tenth_of_a_picosecond_stands():
    table = _gated()
    table.gate[table.gate_points()[4]] = GateEntry(None, 0.03009, 0.002, (0,))
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == []


# ============================================================================
# Cache key of a search job
# ============================================================================

def _job(windows):
    scenario = SimpleNamespace(check=SETUP, edge="rise", spec=lambda: {"start": 3}, cycle=None)
    return {"scenario": scenario, "points": [[0.2, 0.6]], "known": {(0.0, 0.0): 0.03},
            "index_1": INDEX, "index_2": INDEX, "windows": windows}


def test_windows_are_part_of_the_cache_key():
    # A cover or bound run's window comes from other side states, so a record run at one
    # window must never answer another
    deck = "* deck\n"
    upper = {(0.2, 0.6): (0.0295, 0.03, UPPER)}
    moved = {(0.2, 0.6): (0.0297, 0.0302, UPPER)}
    assert searching.search_key(deck, _job(upper)) == searching.search_key(deck, _job(dict(upper)))
    assert searching.search_key(deck, _job(upper)) != searching.search_key(deck, _job(moved))
    assert searching.search_key(deck, _job(upper)) != searching.search_key(deck, _job({}))
