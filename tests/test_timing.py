# ----------------------------------------------------------------------------
# test_timing.py    Delay tables: grid, side states, sessions and writer
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit import kit, liberty, session
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, grid

SLOW = "slow_1p08V_125C"


# ============================================================================
# Interpolation, on a table whose corners all differ
# ============================================================================

def _plane(first, second):
    return 1.0 + 2.0 * first + 3.0 * second + 5.0 * first * second


INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 5.0]
TABLE = grid.Table(INDEX_1, INDEX_2, [[_plane(a, b) for b in INDEX_2] for a in INDEX_1])


@pytest.mark.parametrize("point", [
    (0.5, 1.0),         # off the grid in both axes, first cell
    (2.0, 3.5),         # off the grid in both axes, last interval of both
    (2.9, 0.7),         # last interval of the first axis only
    (0.25, 4.9),        # last interval of the second axis only
    (1.0, 2.0),         # on the grid
])
def test_bilinear_inside_the_table(point):
    # A bilinear function is reproduced exactly inside each cell
    assert TABLE.lookup(*point) == pytest.approx(_plane(*point), rel=1e-12)


def test_lookup_beyond_the_edges_continues_the_last_cell():
    # Hand value: the last cell [1, 3] x [2, 5] is bilinear in _plane
    assert TABLE.lookup(4.0, 6.0) == pytest.approx(_plane(4.0, 6.0))
    assert TABLE.lookup(-1.0, -1.0) == pytest.approx(_plane(-1.0, -1.0))


def test_lookup_of_a_table_that_is_not_bilinear():
    table = grid.Table([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [4.0, 8.0]])
    # Hand value at the centre: the mean of the four corners
    assert table.lookup(0.5, 0.5) == pytest.approx(3.75)
    assert table.lookup(0.25, 0.75) == pytest.approx(
        0.75 * 0.25 * 1 + 0.25 * 0.25 * 4 + 0.75 * 0.75 * 2 + 0.25 * 0.75 * 8)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.0, 0.0], [0.0, 1.0], [[1, 2], [3, 4]], "index_1"),
    ([0.0], [0.0, 1.0], [[1, 2]], "index_1"),
    ([0.0, 1.0], [1.0, 0.5], [[1, 2], [3, 4]], "index_2"),
    ([0.0, 1.0], [0.0, 1.0], [[1, 2], [3]], "values are not 2 x 2"),
])
def test_garbled_table_is_refused(index_1, index_2, values, message):
    with pytest.raises(grid.GridError, match=message):
        grid.Table(index_1, index_2, values)


@pytest.mark.parametrize("table, direct, inside", [
    (105.0 - 1e-9, 100.0, True), (105.0 + 1e-6, 100.0, False),     # 5% governs
    (95.0 + 1e-6, 100.0, True), (95.0 - 1e-6, 100.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False),                   # 2 ps governs (ns)
    (0.0081, 0.010, True), (0.0079, 0.010, False),
])
def test_between_point_bound_just_inside_and_just_past(table, direct, inside):
    assert grid.within(table, direct) is inside


def test_centres_and_refinement():
    assert grid.centres([0.0, 1.0, 3.0], [0.0, 2.0]) == [(0.5, 1.0), (2.0, 1.0)]
    first, second = grid.refine([0.0, 1.0, 3.0], [0.0, 2.0], [(2.0, 1.0, 1), (0.5, 1.0, 2)])
    assert first == [0.0, 1.0, 2.0, 3.0] and second == [0.0, 1.0, 2.0]
    with pytest.raises(grid.GridError, match="already on the index"):
        grid.insert([0.0, 1.0], 1.0)
    with pytest.raises(grid.GridError, match="axis 3"):
        grid.refine([0.0, 1.0], [0.0, 1.0], [(0.5, 0.5, 3)])


# ============================================================================
# Conventions and runs
# ============================================================================

def test_conventions_from_the_kit_header(kit_root, slow_corner):
    conventions = delay.read_conventions(kit.read_header(slow_corner.liberty))
    assert conventions.time_unit == 1e-9 and conventions.load_unit == 1e-12
    # 20 to 80% in 18.6 ps: the full ramp is 31 ps
    assert conventions.ramp(0.0186, "rise") == pytest.approx(0.031)
    assert conventions.input_threshold == {"rise": 0.5, "fall": 0.5}


def test_unknown_units_are_refused():
    header = {"time_unit": '"1fs"', "capacitive_load_unit": "1,pf"}
    with pytest.raises(delay.TimingError, match="units"):
        delay.read_conventions(header)


@pytest.mark.parametrize("load_pf, step", [(0.001, 4.3), (0.0234, 11.02), (0.3, 30.0), (0.0, 4.0)])
def test_maximum_step_follows_the_load(load_pf, step):
    assert delay.max_step_ps(load_pf) == pytest.approx(step)


# ============================================================================
# Side states from the switch-level states
# ============================================================================

def _arcs(kit_root, cell):
    return delay.kit_arcs(kit.liberty_file(kit_root, SLOW), cell)


@pytest.mark.parametrize("cell, counts", [
    ("sg13g2_dfrbp_1", {("CLK->Q rising_edge", "rise"): 1, ("CLK->Q rising_edge", "fall"): 1,
                        ("RESET_B->Q clear", "fall"): 4, ("RESET_B->Q_N preset", "rise"): 4}),
    ("sg13g2_sdfbbp_1", {("CLK->Q rising_edge when SCE", "rise"): 2,
                         ("CLK->Q rising_edge", "rise"): 4, ("RESET_B->Q clear", "fall"): 16}),
])
def test_side_state_counts(kit_root, cell_states, cell, counts):
    found, path = cell_states(cell)
    network = SwitchNetwork(read_subckt(path, cell))
    arcs = {arc.name: arc for arc in _arcs(kit_root, cell)}
    for (name, edge), count in counts.items():
        assert len(delay.launches(network, found, arcs[name], edge)) == count, name


def test_clock_edge_launches_the_stored_value(kit_root, cell_states):
    found, path = cell_states("sg13g2_dfrbp_1")
    network = SwitchNetwork(read_subckt(path, "sg13g2_dfrbp_1"))
    arc = next(arc for arc in _arcs(kit_root, "sg13g2_dfrbp_1") if arc.name == "CLK->Q rising_edge")
    (rise,) = delay.launches(network, found, arc, "rise")
    (fall,) = delay.launches(network, found, arc, "fall")
    assert rise.start.inputs == {"CLK": 0, "D": 1, "RESET_B": 1} and rise.outputs == {"Q": True, "Q_N": False}
    assert fall.start.inputs == {"CLK": 0, "D": 0, "RESET_B": 1} and fall.outputs == {"Q": False, "Q_N": True}


def test_timing_senses(kit_root, cell_states):
    found, path = cell_states("sg13g2_dfrbp_1")
    network = SwitchNetwork(read_subckt(path, "sg13g2_dfrbp_1"))
    senses = {}
    for arc in _arcs(kit_root, "sg13g2_dfrbp_1"):
        by_edge = {edge: delay.launches(network, found, arc, edge) for edge in arc.edges}
        senses[arc.name] = delay.timing_sense(arc, by_edge)
    assert senses == {"CLK->Q rising_edge": "non_unate", "RESET_B->Q clear": "positive_unate",
                      "CLK->Q_N rising_edge": "non_unate", "RESET_B->Q_N preset": "negative_unate"}


def test_slowest_side_state_in_both_orders():
    class Launch:
        def __init__(self, key, label):
            self.key, self.label = key, label
    first, second = Launch(1, "first"), Launch(2, "second")
    arc = delay.Arc("Q", "RESET_B", "clear", None, None, ["fall"], "T")
    index_1, index_2 = [0.1, 0.2], [0.01, 0.02]
    # second is slower at three points and first at (0.2, 0.02); slews cross the other way
    delays = {1: [[0.50, 0.60], [0.70, 0.95]], 2: [[0.70, 0.80], [0.90, 0.85]]}
    slews = {1: [[0.03, 0.05], [0.02, 0.04]], 2: [[0.02, 0.06], [0.03, 0.01]]}
    series = {key: delay.Series(launch, {(a, b): {"d_q": delays[key][i][j], "s_q": slews[key][i][j]}
                                         for i, a in enumerate(index_1)
                                         for j, b in enumerate(index_2)})
              for key, launch in ((1, first), (2, second))}
    for order in ([first, second], [second, first]):
        envelope = delay.Envelope(arc, "fall", order, order, index_1, index_2)
        assert envelope.table(series, 0).values == [[0.70, 0.80], [0.90, 0.95]]
        assert envelope.table(series, 1).values == [[0.03, 0.06], [0.03, 0.04]]
    series[1].values.pop((0.1, 0.01))
    with pytest.raises(delay.TimingError, match="no number at"):
        envelope.table(series, 0)


# ============================================================================
# Session output
# ============================================================================

def _run(number=0):
    return {"number": number, "measures": [{"name": "d_q"}, {"name": "s_q"}]}


def _conv():
    return delay.Conventions(1e-9, 1e-12, {}, {}, {}, {}, 1.0)


def test_parse_gives_values_in_liberty_units():
    text = "@@ run 0\nd_q = 7.33e-10\ns_q = 6.80e-10\n@@ end\n"
    (record,) = delay.parse_runs(text, [_run()], _conv())
    assert record["error"] is None
    assert record["values"] == pytest.approx({"d_q": 0.733, "s_q": 0.680})


@pytest.mark.parametrize("text, message", [
    ("@@ run 0\nd_q = 7.33e-10\n@@ end\n", "no value of s_q"),
    ("@@ run 0\nError: measure  d_q  trig(TARG) : out of interval\n@@ end\n", "out of interval"),
    ("@@ run 0\nd_q = 7.33e-10\n", "no value of s_q"),
    ("", "no output (session ended early)"),
    ("doAnalyses: TRAN:  Timestep too small\n@@ run 0\nd_q = 1e-10\ns_q = 1e-11\n@@ end\n",
     "before the first run"),
    ("@@ run 0\nd_q = 7.33e-10\ns_q = -1e-12\n@@ end\n", "not a transition"),
])
def test_garbled_or_failed_output_is_an_error(text, message):
    (record,) = delay.parse_runs(text, [_run()], _conv())
    assert message in record["error"]


@pytest.mark.spice
def test_one_run_agrees_with_a_hand_deck(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    # Second simulation: a hand-written deck of sg13g2_dfrbp_1 (.ic on the
    # storage nodes, Q and Q_N loaded alike with 108 fF, 18.6 ps clock, 4 ps
    # step) gave Q rising 733.0 ps and 680.1 ps 20 to 80% after the clock.
    found, path = cell_states("sg13g2_dfrbp_1")
    network = SwitchNetwork(read_subckt(path, "sg13g2_dfrbp_1"))
    arc = next(arc for arc in _arcs(kit_root, "sg13g2_dfrbp_1") if arc.name == "CLK->Q rising_edge")
    (launch,) = delay.launches(network, found, arc, "rise")
    conventions = delay.read_conventions(kit.read_header(slow_corner.liberty))
    nodes = [node["name"] for node in delay.initial_nodes(found)]
    run = delay.make_run(0, launch, 0.0186, 0.108, conventions, slow_corner.vdd, nodes)
    result = delay.simulate({"root": kit_root, "build": tmp_path, "cell_states": found,
                             "corner": slow_corner, "netlist": path, "kit_version": "test",
                             "runs": [run], "conventions": conventions, "tag": "hand"})
    values = result["runs"][0]["values"]
    assert values["d_q"] == pytest.approx(0.7330, rel=0.005)
    assert values["s_q"] == pytest.approx(0.6801, rel=0.005)
    assert values["d_q_n"] < values["d_q"]


# ============================================================================
# Re-runs with a longer window, and side states that join the grid
# ============================================================================

class _Launch:
    def __init__(self, number, label):
        self.key, self.label = (number, "CLK", True), label
        self.start = type("Start", (), {"inputs": {"CLK": 0}, "storage": {}, "outputs": {"Q": 0},
                                        "label": label})()
        self.pin, self.rising, self.end, self.outputs = "CLK", True, {"CLK": 1}, {"Q": True}


def _plan(launches):
    conventions = delay.Conventions(1e-9, 1e-12, {"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5},
                             {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)
    cell_states = type("States", (), {"storage_nodes": [], "outputs": ["Q"], "cell": "cell"})()
    corner = type("Corner", (), {"vdd": 1.08, "name": "corner"})()
    return delay.CellPlan("cell", corner, cell_states, None, conventions, None, [], [],
                          {launch.key: delay.Series(launch) for launch in launches})


def test_output_that_has_not_crossed_is_run_again_with_a_longer_window(monkeypatch):
    launch = _Launch(1, "held")
    plan = _plan([launch])
    stops = []

    def fake_pool(function, jobs, workers=None, progress=None):
        results = []
        for job in jobs:
            records = []
            for run in job["runs"]:
                stops.append((run["extension"], run["stop_ns"]))
                error = ("Error: measure  d_q  trig(TARG) : out of interval"
                         if run["extension"] == 0 else None)
                records.append({"number": run["number"], "error": error,
                                "values": {} if error else {"d_q": 1.0, "s_q": 0.5}})
            results.append({"runs": records, "transients": len(records), "cpu_s": 0.0})
        return results
    monkeypatch.setattr(session, "run_pool", fake_pool)
    context = type("Context", (), {"root": None, "build": None, "jobs": 1})()
    monkeypatch.setattr(delay.kitmod, "kit_version", lambda root: "test")
    delay._simulate(context, [(plan, launch.key, (0.0186, 0.3))], "test")
    assert plan.series[launch.key].values[(0.0186, 0.3)] == {"d_q": 1.0, "s_q": 0.5}
    assert plan.failures == []
    (first, short), (second, longer) = stops
    window = delay.WINDOW_NS + delay.WINDOW_NS_PER_PF * 0.3
    assert (first, second) == (0, 1)
    assert longer - short == pytest.approx(window)


def test_output_that_never_crosses_is_an_error_by_name(monkeypatch):
    launch = _Launch(1, "held")
    plan = _plan([launch])

    def fake_pool(function, jobs, workers=None, progress=None):
        return [{"runs": [{"number": run["number"], "values": {},
                           "error": "Error: measure  d_q  trig(TARG) : out of interval"}
                          for run in job["runs"]], "transients": 1, "cpu_s": 0.0} for job in jobs]
    monkeypatch.setattr(session, "run_pool", fake_pool)
    monkeypatch.setattr(delay.kitmod, "kit_version", lambda root: "test")
    context = type("Context", (), {"root": None, "build": None, "jobs": 1})()
    delay._simulate(context, [(plan, launch.key, (0.0186, 0.3))], "test")
    assert (0.0186, 0.3) not in plan.series[launch.key].values
    assert len(plan.failures) == 1 and "out of interval" in plan.failures[0]
    assert plan.failures[0].startswith("cell held, slew 0.0186, load 0.3: ")


def test_side_state_worst_at_a_centre_joins_the_grid():
    kept, dropped = _Launch(1, "kept"), _Launch(2, "dropped")
    plan = _plan([kept, dropped])
    arc = delay.Arc("Q", "CLK", "rising_edge", None, None, ["rise"], "T")
    envelope = delay.Envelope(arc, "rise", [kept, dropped], [kept], [0.1, 0.2], [0.01, 0.02])
    centre = (0.15, 0.015)
    plan.series[kept.key].values[centre] = {"d_q": 0.50, "s_q": 0.05}
    plan.series[dropped.key].values[centre] = {"d_q": 0.55, "s_q": 0.04}
    assert delay.promote(plan, envelope, [centre]) == [dropped]
    assert envelope.kept == [kept, dropped]
    assert delay.promote(plan, envelope, [centre]) == []
