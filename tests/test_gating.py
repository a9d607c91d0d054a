# ----------------------------------------------------------------------------
# test_gating.py    Constraint gate on fake search results
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit.timing import constraint, gating, grid, planning, searching
from cutoff_leakage_audit.timing.planning import ConstraintError, GateEntry
from cutoff_leakage_audit.timing.searching import ABOVE, LOWER_PASSES, MISSED, UPPER

SETUP = planning.Check(pin="D", related="CLK", timing_type="setup_rising", when=None,
                       sdf_cond=None, edges=["rise"], template="CONSTRAINT_4x4")
INDEX = [0.0, 0.4, 0.8, 1.2]
RESOLUTION = searching.RESOLUTION_NS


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
    above it, as a search may within its 0.5 ps resolution."""

    def __init__(self, label, truth, bias=0.0):
        self.label, self.truth, self.bias = label, truth, bias
        self.check, self.edge, self.cycle = SETUP, "rise", None


def _fake_engine(monkeypatch, calls):
    def characterise(job):
        side = job["scenario"]
        searches = []
        for point in map(tuple, job["points"]):
            window = job["windows"].get(point)
            kind = None if window is None else window[2]
            calls.append((job["tag"], side.label, point, kind,
                          None if window is None else window[1]))
            if kind in (True, UPPER):
                value, runs = searching.decide(lambda x: x >= side.truth(point),
                                               window[:2], kind)
            else:
                if kind == ABOVE:
                    assert side.truth(point) > window[0], "searched above a passing value"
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
                           cpu_s=0.0, searches=0, single=0)
    return [plan], table


CONTEXT = SimpleNamespace(root=None, build=None, jobs=1)


def _characterise(plans):
    searching.run_searches(CONTEXT, planning.ranking_requests(plans), "rank")
    planning.apply_ranking(plans)
    searching.fill(CONTEXT, plans, "grid")
    gating.settle(CONTEXT, plans, "settle")
    gating.check_and_refine(CONTEXT, plans)


def _calls(calls, prefix, label=None):
    return [call for call in calls if call[0].startswith(f"constraint_{prefix}")
            and (label is None or call[1] == label)]


# ============================================================================
# Windows of an unseen point
# ============================================================================

def _flat(value, sides=1):
    points = [(first, second) for first in INDEX for second in INDEX]
    table = planning.TablePlan(SETUP, "rise", [Side(f"side{number}", None)
                                               for number in range(sides)], INDEX, INDEX,
                               {0: {point: value for point in points}})
    table.order = list(range(sides))
    table.passed = {(which, point): value for which in range(1, sides) for point in points}
    return table


@pytest.mark.parametrize("value, low, high", [
    (0.030, 0.028, 0.032),              # 2 ps at 30 ps
    (0.040, 0.038, 0.040 / 0.95),       # 2 ps below; above, 5% of the direct value governs
    (0.041, 0.039, 0.041 / 0.95),       # a direct 39 ps is 2 ps below: 5% of it is 1.95 ps
    (0.100, 0.100 / 1.05, 0.100 / 0.95),
    (-0.100, -0.100 / 0.95, -0.100 / 1.05),
])
def test_centre_is_confirmed_on_the_table_within_its_bound(value, low, high):
    evidence = gating.Evidence(_flat(value, 2), (0.2, 0.6), False, value)
    (top, window), (other, upper) = evidence.wanted()
    assert top == 0 and window[:2] == (pytest.approx(low), pytest.approx(high))
    assert window[2] is True
    assert other == 1 and upper[1:] == (pytest.approx(high), UPPER)


@pytest.mark.parametrize("value", [0.300, 0.042, 0.041, 0.030, 0.001, 0.0, -0.001, -0.030,
                                   -0.041, -0.100])
def test_band_ends_meet_the_bound_and_just_past_them_do_not(value):
    # Each end meets the bound with equality, to rounding; a femtosecond past it does not
    low, high = grid.band(value)
    for end in (low, high):
        assert abs(value - end) == pytest.approx(grid.bound(end), rel=1e-9)
    assert not grid.within(value, low - 1e-6) and not grid.within(value, high + 1e-6)
    assert low < value < high


def test_confirmed_band_rejects_what_the_searched_gate_rejects():
    # Table 300 ps, cell 285.3 ps: 14.7 ps over 5% of 285.3 ps (14.27 ps) is a miss, so
    # the cell must pass the lower end
    low, _ = grid.band(0.300)
    assert 0.2853 < low
    assert _confirm(0.300, (0.2853,)).entry().missed


def test_searched_point_keeps_the_floor_of_its_window():
    evidence = gating.Evidence(_flat(0.030), (0.2, 0.2), True, 0.030)
    assert evidence.wanted() == [(0, (pytest.approx(0.022), pytest.approx(0.038), False))]


def test_bound_ends():
    def trial(threshold):
        return lambda x: x >= threshold
    assert searching.decide(trial(0.030), (0.028, 0.032), True) == (None, [True, False])
    assert searching.decide(trial(0.025), (0.028, 0.032), True) == (LOWER_PASSES, [True, True])
    assert searching.decide(trial(0.0321), (0.028, 0.032), True) == (MISSED, [False])
    assert searching.decide(trial(0.032), (0.028, 0.032), True)[0] is None
    assert searching.decide(trial(0.030), (0.028, 0.032), UPPER) == (None, [True])


# ============================================================================
# Verdicts
# ============================================================================

def _confirm(value, thresholds):
    """Evidence of a confirmed centre run to its end on side states of given thresholds."""
    evidence = gating.Evidence(_flat(value, len(thresholds)), (0.2, 0.6), False, value)
    for _ in range(len(thresholds) + 1):
        for which, window in evidence.wanted():
            result, _ = searching.decide(lambda x: x >= thresholds[which], window[:2],
                                         window[2])
            evidence.absorb(which, window, result)
    return evidence


@pytest.mark.parametrize("thresholds", [(0.030, 0.025), (0.025, 0.030)])
def test_two_side_states_five_ps_apart_confirm_in_both_orders(thresholds):
    # The table holds the larger (30 ps); the other, at 25 ps, passes at 28 ps too
    evidence = _confirm(0.030, thresholds)
    entry = evidence.entry()
    assert not entry.missed and entry.direct is None and entry.limit == pytest.approx(0.002)


def test_lower_end_tried_in_rank_order_until_one_fails():
    # The top side state passes at v - b; the second fails there, so the third is not run
    evidence = _confirm(0.030, (0.020, 0.0285, 0.010))
    assert evidence.lower == {0: True, 1: False}
    assert not evidence.entry().missed


@pytest.mark.parametrize("thresholds", [
    (0.025, 0.020),         # every side state holds at v - b: the table is high
    (0.0321, 0.030),        # the top side state is above v + b
    (0.030, 0.0321),        # another is
])
def test_bound_that_does_not_hold_is_a_miss(thresholds):
    assert _confirm(0.030, thresholds).entry().missed


@pytest.mark.parametrize("direct, missed", [(0.0280, False), (0.0279, True),
                                            (0.0320 - 1e-12, False), (0.0321, True)])
def test_searched_point_just_inside_and_just_past(direct, missed):
    evidence = gating.Evidence(_flat(0.030), (0.2, 0.2), True, 0.030)
    evidence.absorb(0, (0.022, 0.038, False), direct)
    entry = evidence.entry()
    assert entry.missed is missed and entry.direct == direct


def test_incomplete_evidence_fails():
    evidence = gating.Evidence(_flat(0.030, 2), (0.2, 0.6), False, 0.030)
    evidence.absorb(0, (0.028, 0.032, True), None)
    with pytest.raises(ConstraintError, match="runs still wanted"):
        evidence.entry()


@pytest.mark.parametrize("window", [(0.028, 0.032, True), (0.0315, 0.032, UPPER)])
def test_garbled_verdict_fails(window):
    evidence = gating.Evidence(_flat(0.030, 2), (0.2, 0.6), False, 0.030)
    with pytest.raises(ConstraintError, match="unknown verdict"):
        evidence.absorb(0, window, "garbled")


def test_searched_point_without_its_search_is_undecided():
    evidence = gating.Evidence(_flat(0.030, 2), (0.2, 0.2), True, 0.030)
    with pytest.raises(ConstraintError, match="runs still wanted"):
        evidence.entry()
    evidence.absorb(0, (0.022, 0.038, False), 0.030)
    assert evidence.wanted() == [(1, (pytest.approx(0.0295), 0.030, UPPER))]


# ============================================================================
# Worst of the gate, by error over limit
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_by_ratio_in_both_orders(order):
    # 17.2 ps of 32.2 ps against 1.9 ps of 2 ps: the second is the worse
    large = ((0.6, 0.6), GateEntry(0.644 - 0.0172, 0.644, 0.0322))
    tight = ((0.2, 0.2), GateEntry(0.0200, 0.0219, 0.002))
    worst = constraint.worst_entry([large, tight][::order])
    assert worst[0] == (0.2, 0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gate_by_ratio_in_both_orders(order):
    gates = [{"error": 0.0172, "limit": 0.0322}, None, {"error": 0.0019, "limit": 0.002}]
    assert constraint.worst_gate(gates[::order])["error"] == 0.0019


def test_no_searched_point_has_no_worst():
    assert constraint.worst_entry([]) is None and constraint.worst_gate([None]) is None


# ============================================================================
# Side states at grid points on the fake cell
# ============================================================================

def test_side_state_below_everywhere_gets_one_trial_per_grid_point(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    below = lambda point: _linear(point) - 0.010
    plans, table = _plans([Side("main", _linear), Side("below", below)])
    _characterise(plans)
    assert table.order == [0, 1] and table.added == 0 and table.problems == []
    trials = _calls(calls, "settle", "below")
    assert len(trials) == len(table.points()) - 1 and all(call[3] == UPPER for call in trials)
    assert set(table.values[1]) == {table.rank_point()}


@pytest.mark.parametrize("order", [0, 1])
def test_side_state_above_at_one_grid_point_is_searched_there_alone(monkeypatch, order):
    calls = []
    _fake_engine(monkeypatch, calls)
    bump = lambda point: _linear(point) + (0.004 if point == (1.2, 1.2) else -0.001)
    third = lambda point: _linear(point) - 0.0005
    sides = [Side("main", _linear), Side("bump", bump)][::1 if order == 0 else -1]
    plans, table = _plans(sides + [Side("third", third)])
    searching.run_searches(CONTEXT, planning.ranking_requests(plans), "rank")
    planning.apply_ranking(plans)
    searching.fill(CONTEXT, plans, "grid")
    gating.settle(CONTEXT, plans, "settle")
    main, bumped = (0, 1) if order == 0 else (1, 0)
    assert table.top == main
    assert table.value((1.2, 1.2)) == pytest.approx(_linear((1.2, 1.2)) + 0.004)
    assert set(table.values[bumped]) == {table.rank_point(), (1.2, 1.2)}

    # The third side state passed at the main one's value there and is tried again at the
    # larger one
    tried = [call[4] for call in _calls(calls, "settle", "third") if call[2] == (1.2, 1.2)]
    assert tried == [pytest.approx(_linear((1.2, 1.2))),
                     pytest.approx(_linear((1.2, 1.2)) + 0.004)]
    assert table.settled() == []


@pytest.mark.parametrize("offset, searched", [(0.0, False), (RESOLUTION, True)])
def test_trial_at_exactly_the_table_value_and_just_above(monkeypatch, offset, searched):
    # A side state whose least passing time is the table's value passes its trial; one
    # 0.5 ps above it fails and is searched there
    calls = []
    _fake_engine(monkeypatch, calls)
    point = (0.8, 0.8)
    twin = lambda at: _linear(at) + (offset if at == point else -0.003)
    plans, table = _plans([Side("main", _linear), Side("twin", twin)])
    searching.run_searches(CONTEXT, planning.ranking_requests(plans), "rank")
    planning.apply_ranking(plans)
    searching.fill(CONTEXT, plans, "grid")
    gating.settle(CONTEXT, plans, "settle")
    assert (point in table.values[1]) is searched
    assert table.value(point) == pytest.approx(_linear(point) + offset)
    assert table.settled() == []


def test_crossing_side_state_is_taken_by_the_table_and_the_searched_centre(monkeypatch):
    # The second side state lies under the first at the ranking point and at every grid
    # point but (0, 0), and above it at the first cell's centre: both take its value
    calls = []
    _fake_engine(monkeypatch, calls)
    def bump(point, centre, height):
        return height * _triangle(point[0], centre, 0.2) * _triangle(point[1], centre, 0.2)
    first = lambda point: _linear(point) + 0.004
    second = lambda point: _linear(point) + 0.006 * bump(point, 0.2, 1.0) + \
        0.005 * _triangle(point[0], 0.0, 0.4) * _triangle(point[1], 0.0, 0.4)
    plans, table = _plans([Side("first", first), Side("second", second)])
    _characterise(plans)
    assert table.top == 0 and table.problems == []
    assert table.value((0.0, 0.0)) == pytest.approx(second((0.0, 0.0)))
    assert table.value((0.4, 0.0)) == pytest.approx(first((0.4, 0.0)))
    centre = (0.2, 0.2)
    assert second(centre) > first(centre)
    assert table.gate[centre].direct == pytest.approx(second(centre))
    searched = [call for call in _calls(calls, "gate0", "second") if call[2] == centre]
    assert [call[3] for call in searched] == [UPPER, ABOVE]


# ============================================================================
# Probes and refinement on the fake cell
# ============================================================================

def _main(point):
    first, second = point
    return _linear(point) + 0.008 * _triangle(first, 1.0, 0.2)


def test_side_state_above_a_centre_splits_its_cell(monkeypatch):
    calls = []
    _fake_engine(monkeypatch, calls)
    dropped = lambda point: (_linear(point) - 0.010
                             + 0.024 * _triangle(point[0], 1.0, 0.2)
                             * max(0.0, 1.0 - point[1] / 0.8))
    plans, table = _plans([Side("main", _linear), Side("dropped", dropped, bias=0.0004)])
    _characterise(plans)
    assert 1.0 in table.index_1 and table.problems == []
    assert table.value((1.0, 0.0)) == pytest.approx(dropped((1.0, 0.0)) + 0.0004)
    assert set(table.gate) >= set(table.gate_points())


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


def test_bend_along_a_grid_line_between_centres_is_caught(monkeypatch):
    # A ridge 10 ps high along index_2 = 0.4 between index_1 = 0.4 and 0.8: at the edge
    # midpoint (0.6, 0.4) the table is 10 ps low against a bound of about 6.5 ps, while at
    # the centres beside it, (0.6, 0.2) and (0.6, 0.6), the ridge has fallen to nothing
    calls = []
    _fake_engine(monkeypatch, calls)
    ridge = lambda point: 0.010 * _triangle(point[0], 0.6, 0.2) * _triangle(point[1], 0.4, 0.2)
    plans, table = _plans([Side("main", lambda point: _linear(point) + ridge(point))])
    _characterise(plans)
    edge = (0.6, 0.4)
    truth = _linear(edge) + ridge(edge)
    assert table.problems or grid.within(table.lookup(edge), truth)

    # The edge midpoint splits its own axis only, and every point of the final grid holds
    assert table.problems == [] and table.added >= 1
    assert table.index_1 == [0.0, 0.4, pytest.approx(0.6), 0.8, 1.2] and table.index_2 == INDEX
    assert set(table.gate) == set(table.gate_points())


# ============================================================================
# Grid-edge midpoints on the fake cell
# ============================================================================

MIDDLE = (0.4 + 0.8) / 2        # as the gate computes it, one ulp above 0.6
LAST = (0.8 + 1.2) / 2


@pytest.mark.parametrize("edge, grown_1, grown_2", [
    ((LAST, 1.2), [0.0, 0.4, 0.8, LAST, 1.2], INDEX),   # last interval of index_1
    ((1.2, LAST), INDEX, [0.0, 0.4, 0.8, LAST, 1.2]),   # last interval of index_2
])
def test_edge_midpoint_in_the_last_interval_splits_that_axis(monkeypatch, edge, grown_1,
                                                             grown_2):
    # A ridge of 10 ps along the table's outer grid line: the edge midpoint sees all of it
    # (10 ps against about 7 ps), the centre (1.0, 1.0) none
    calls = []
    _fake_engine(monkeypatch, calls)
    ridge = lambda point: 0.010 * _triangle(point[0], edge[0], 0.2) * _triangle(point[1], edge[1], 0.2)
    plans, table = _plans([Side("main", lambda point: _linear(point) + ridge(point))])
    _characterise(plans)
    assert table.problems == [] and table.added == 1
    assert (table.index_1, table.index_2) == (grown_1, grown_2)
    confirmed = [call for call in _calls(calls, "gate0") if call[2] == edge]
    assert [call[3] for call in confirmed] == [True]
    assert _calls(calls, "axis") == []
    assert set(table.gate) == set(table.gate_points())


def _written_linear(point):
    table = grid.Table(INDEX, INDEX, [[_linear((a, b)) for b in INDEX] for a in INDEX])
    return table.lookup(*point)


@pytest.mark.parametrize("end, offset, added", [
    (1, 0.0, 0),        # the cell needs exactly v + b: the table is low by its bound
    (1, 1e-6, 1),       # a femtosecond more
    (0, 1e-6, 0),       # the cell needs a femtosecond over v - b
    (0, -1e-6, 1),      # it works a femtosecond under v - b: the table is high
])
def test_edge_midpoint_exactly_at_its_bound_and_just_past(monkeypatch, end, offset, added):
    calls = []
    _fake_engine(monkeypatch, calls)
    edge = (MIDDLE, 0.4)
    needed = grid.band(_written_linear(edge))[end] + offset
    plans, table = _plans([Side("main", lambda point: needed if point == edge
                                else _linear(point))])
    _characterise(plans)
    assert table.problems == [] and table.added == added
    assert table.index_2 == INDEX
    assert table.index_1 == (INDEX if not added else [0.0, 0.4, MIDDLE, 0.8, 1.2])
    if not added:
        assert table.gate[edge] == GateEntry(None, pytest.approx(_written_linear(edge)),
                                             pytest.approx(grid.bound(_written_linear(edge))))
    else:
        assert edge not in table.gate and table.value(edge) == needed


TWO_EDGES = ((MIDDLE, 0.4), (0.8, MIDDLE))     # off index_1, off index_2


def _two_ridges(heights):
    """Ridges of unequal heights along two grid lines, each seen whole at one edge
    midpoint of TWO_EDGES and not at all at the centres."""
    def truth(point):
        return _linear(point) + sum(
            height * _triangle(point[0], edge[0], 0.2) * _triangle(point[1], edge[1], 0.2)
            for height, edge in zip(heights, TWO_EDGES))
    return truth


@pytest.mark.parametrize("heights", [(0.008, 0.011), (0.011, 0.008)])
def test_two_unequal_edge_misses_both_split_in_either_order(monkeypatch, heights):
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", _two_ridges(heights))])
    _characterise(plans)
    assert table.problems == [] and table.added == 1
    assert table.index_1 == table.index_2 == [0.0, 0.4, MIDDLE, 0.8, 1.2]
    assert set(table.gate) == set(table.gate_points())


@pytest.mark.parametrize("heights, worst", [((0.008, 0.011), 1), ((0.011, 0.008), 0)])
def test_two_unequal_edge_misses_after_the_last_round_name_the_worse(monkeypatch, heights,
                                                                    worst):
    # By hand: 8 ps against 5% of 124 ps is 1.29 of its limit and 11 ps against 5% of
    # 133 ps is 1.65; swapped, 11 ps against 5% of 127 ps is 1.73 and 8 ps of 6.5 ps 1.23
    calls = []
    _fake_engine(monkeypatch, calls)
    monkeypatch.setattr(gating, "GATE_ROUNDS", 0)
    plans, table = _plans([Side("main", _two_ridges(heights))])
    _characterise(plans)
    for height, edge in zip(heights, TWO_EDGES):
        assert table.gate[edge].missed
        assert table.gate[edge].error == pytest.approx(height, abs=1e-9)
    assert len(table.problems) == 2
    searched = [(point, entry) for point, entry in table.gate.items() if entry.direct is not None]
    assert len(searched) == 3
    assert constraint.worst_entry(searched)[0] == TWO_EDGES[worst]
    assert constraint.worst_entry(searched[::-1])[0] == TWO_EDGES[worst]


@pytest.mark.parametrize("bend, grown_2", [
    # A ridge across every row at index_1 = 1.0: the centres and the edge midpoints on
    # that line all miss, and each cuts index_1 at 1.0
    (lambda point: 0.008 * _triangle(point[0], LAST, 0.2), INDEX),
    # A bump inside the cell (0.8..1.2, 0.4..0.8): only its centre misses, both axes are
    # cut there, and the edge midpoints on both new lines, which passed, are now grid points
    (lambda point: 0.010 * _triangle(point[0], LAST, 0.2) * _triangle(point[1], MIDDLE, 0.2),
     [0.0, 0.4, MIDDLE, 0.8, 1.2]),
], ids=["ridge", "bump"])
def test_edge_midpoint_on_a_value_added_in_the_same_round(monkeypatch, bend, grown_2):
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", lambda point: _linear(point) + bend(point))])
    _characterise(plans)
    assert table.problems == [] and table.added == 1
    assert (table.index_1, table.index_2) == ([0.0, 0.4, 0.8, LAST, 1.2], grown_2)
    assert not any(table.on_grid(point) for point in table.gate)
    assert set(table.gate) == set(table.gate_points())

    # The missed centres took their probes from the edge midpoints' own gate runs
    assert _calls(calls, "axis") == []


def _missed_after_the_last_round(monkeypatch):
    """The peaked cell gated in one round only, so its misses stay; the peak of _main
    sits at first = 1.0, the centre of the last cell (0.8 to 1.2)."""
    calls = []
    _fake_engine(monkeypatch, calls)
    monkeypatch.setattr(gating, "GATE_ROUNDS", 0)
    plans, table = _plans([Side("main", _main)])
    _characterise(plans)
    return plans, table, calls


def test_table_that_still_misses_after_the_last_round_fails_by_name(monkeypatch):
    plans, table, _ = _missed_after_the_last_round(monkeypatch)
    assert table.problems and all("outside the table's" not in text for text in table.problems)
    result = constraint.result_of(SimpleNamespace(**vars(plans[0]), templates=[], skipped=[]))
    assert result["checks"] == [] and result["left_out"][0]["key"] == \
        "cla:left_out:fake_cell/slow/D/setup_rising/CLK"


def test_miss_after_the_last_round_names_its_measured_error(monkeypatch):
    _, table, calls = _missed_after_the_last_round(monkeypatch)
    # by hand at (1.0, 0.2): direct 100 + 20 + 2 + 8 = 130 ps, table on the line between
    # 0.8 and 1.2 where the peak is 0: 122 ps; 8 ps apart against 5% of 130 ps
    entry = table.gate[(1.0, 0.2)]
    assert entry.missed and entry.direct == pytest.approx(0.130, abs=RESOLUTION)
    assert ("D setup_rising CLK rise_constraint at 1, 0.2: table 122.00 ps, direct 130.00 ps, "
            "8.00 ps apart against 6.50 ps") in table.problems
    assert _calls(calls, "gate0_measured")


def test_unsettled_side_state_fails_its_table_by_name(monkeypatch):
    # A trial that never answers leaves the point unsettled after every round
    calls = []
    _fake_engine(monkeypatch, calls)
    plans, table = _plans([Side("main", _linear), Side("other", lambda point: 0.0)])
    searching.run_searches(CONTEXT, planning.ranking_requests(plans), "rank")
    planning.apply_ranking(plans)
    searching.fill(CONTEXT, plans, "grid")
    monkeypatch.setattr(gating, "run_gate", lambda context, wanted, tag: [])
    gating.settle(CONTEXT, plans, "settle")
    assert table.problems and "still unsettled" in table.problems[0]
    assert "other at 0, 0" in table.problems[0]


def test_failed_gate_search_leaves_out_its_own_table_alone(monkeypatch):
    # The second table's search at the first cell's centre errs; it is not sent again,
    # and the first table is gated and kept
    calls = []
    _fake_engine(monkeypatch, calls)
    engine = searching.characterise

    def characterise(job):
        result = engine(job)
        if job["scenario"].label == "bad" and job["tag"].startswith("constraint_gate"):
            for item in result["searches"]:
                item["error"] = "the upper end 130.00 ps still fails after 3 widenings"
        return result
    monkeypatch.setattr(searching, "characterise", characterise)
    good_plans, good = _plans([Side("good", _linear)])
    bad_plans, bad = _plans([Side("bad", _linear)])
    plans = good_plans + bad_plans
    _characterise(plans)
    assert good.problems == [] and set(good.gate) == set(good.gate_points())
    assert bad.problems and "still fails" in bad.problems[0]
    assert len([call for call in calls if call[1] == "bad" and call[0].startswith(
        "constraint_gate")]) == len(bad.gate_points())


# ============================================================================
# End of the gate: every centre of the final table
# ============================================================================

def _gated(value=0.030):
    table = _flat(value)
    for point in table.gate_points():
        table.gate[point] = GateEntry(None, value, grid.bound(value))
    return table


def test_finished_table_with_every_centre_gated_passes():
    table = _gated()
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == []


def test_centre_that_moved_after_its_gate_fails_by_name():
    table = _gated()
    point = table.gate_points()[4]
    table.gate[point] = GateEntry(None, 0.0302, 0.002)
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == ["D setup_rising CLK rise_constraint: point(s) 0.6, 0.6 not gated"]


def test_centre_never_gated_fails_by_name():
    table = _gated()
    del table.gate[table.gate_points()[6]]
    gating.finish([SimpleNamespace(tables=[table])])
    assert "point(s) 1, 0.2 not gated" in table.problems[0]


def test_centre_moved_by_under_a_tenth_of_a_picosecond_stands():
    table = _gated()
    table.gate[table.gate_points()[4]] = GateEntry(None, 0.03009, 0.002)
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == []


def test_edge_midpoint_never_gated_fails_by_name():
    table = _gated()
    del table.gate[(0.4, 1.0)]
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == ["D setup_rising CLK rise_constraint: point(s) 0.4, 1 not gated"]


def test_entry_left_on_a_grid_point_is_dropped():
    # An entry at (0.4, 0.4), searched far off, from before a split put it on the grid
    table = _gated()
    table.gate[(0.4, 0.4)] = GateEntry(0.050, 0.030, 0.0025, True)
    gating.finish([SimpleNamespace(tables=[table])])
    assert table.problems == [] and (0.4, 0.4) not in table.gate
    assert set(table.gate) == set(table.gate_points())


# ============================================================================
# Cache key of a search job
# ============================================================================

def _job(windows):
    scenario = SimpleNamespace(check=SETUP, edge="rise", spec=lambda: {"start": 3}, cycle=None)
    return {"scenario": scenario, "points": [[0.2, 0.6]], "known": {(0.0, 0.0): 0.03},
            "index_1": INDEX, "index_2": INDEX, "windows": windows}


@pytest.mark.parametrize("name, value", [("NUDGE", 0.5), ("PULSE_FLOOR_NS", 0.002),
                                         ("SAME_SIDE", 3), ("MAX_STEPS", 20)])
def test_search_settings_are_part_of_the_cache_key(monkeypatch, name, value):
    deck = "* deck\n"
    before = searching.search_key(deck, _job({}))
    monkeypatch.setattr(searching, name, value)
    assert searching.search_key(deck, _job({})) != before


def test_windows_are_part_of_the_cache_key():
    # A trial's or bound's window comes from other side states, so a record run at one
    # window must never answer another
    deck = "* deck\n"
    upper = {(0.2, 0.6): (0.0295, 0.03, UPPER)}
    moved = {(0.2, 0.6): (0.0297, 0.0302, UPPER)}
    assert searching.search_key(deck, _job(upper)) == searching.search_key(deck, _job(dict(upper)))
    assert searching.search_key(deck, _job(upper)) != searching.search_key(deck, _job(moved))
    assert searching.search_key(deck, _job(upper)) != searching.search_key(deck, _job({}))
