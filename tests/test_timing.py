# ----------------------------------------------------------------------------
# test_timing.py    Delay tables: grid, side states, sessions and writer
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit import kit, liberty, session, shipped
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


@pytest.mark.parametrize("load_pf, step", [(0.001, 4.3), (0.0234, 11.02), (0.3, 15.0), (0.0, 4.0)])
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


@pytest.mark.parametrize("name, edge, free, timed", [
    ("SET_B->Q_N clear", "fall", 32, 16),
    ("SET_B->Q preset", "rise", 32, 16),
    ("RESET_B->Q clear", "fall", 16, 16),
])
def test_preset_arc_is_timed_with_the_clear_released(kit_root, cell_states, name, edge, free, timed):
    found, path = cell_states("sg13g2_sdfbbp_1")
    network = SwitchNetwork(read_subckt(path, "sg13g2_sdfbbp_1"))
    storage = shipped.read_cell(kit.liberty_file(kit_root, SLOW), "sg13g2_sdfbbp_1").storage
    arc = {arc.name: arc for arc in _arcs(kit_root, "sg13g2_sdfbbp_1")}[name]
    assert len(delay.launches(network, found, arc, edge)) == free
    kept = delay.launches(network, found, arc, edge, storage)
    assert len(kept) == timed
    other = "RESET_B" if arc.related == "SET_B" else "SET_B"
    assert all(launch.start.inputs[other] == 1 for launch in kept)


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


def _clock_launch():
    # CLK rising from a held state of a flip-flop with Q low: Q rises and Q_N falls
    start = type("State", (), {"inputs": {"CLK": 0, "D": 1}, "storage": {}, "index": 4,
                               "outputs": {"Q": 0, "Q_N": 1}, "label": "CLK=0 D=1 Q=0"})()
    return delay.Launch(start, "CLK", True, {"CLK": 1, "D": 1}, {"Q": True, "Q_N": False})


def test_parse_keeps_final_voltages_in_volts_and_supply_charge_in_coulombs():
    plan = _plan([])
    launch = _clock_launch()
    plan.series = {launch.key: delay.Series(launch)}
    point = (0.0186, 0.3)
    run = delay.make_run(0, launch, *point, plan.conventions, 1.08, [])
    printed = {"d_q": "7.330000e-10", "s_q": "6.801000e-10", "d_q_n": "6.120000e-10",
               "s_q_n": "5.400000e-10", "q_vdd": "-3.520000e-13", "f_q": "1.079900e+00",
               "f_q_n": "3.200000e-05"}
    assert [measure["name"] for measure in run["measures"]] == list(printed)

    # Measure lines as ngspice echoes them, then the print of every measure
    stop = f"{run['stop_ns'] * 1e-9:.6e}"
    lines = ["@@ run 0",
             "d_q                 =  7.330000e-10 targ=  7.830000e-10 trig=  5.000000e-11",
             f"q_vdd               =  -3.520000e-13 from=  5.000000e-11 to=  {stop}",
             "f_q                 =  1.079900e+00"]
    lines += [f"{name} = {value}" for name, value in printed.items()] + ["@@ end"]
    (record,) = delay.parse_runs("\n".join(lines) + "\n", [run], plan.conventions)
    assert record["error"] is None
    values = record["values"]
    assert values["d_q"] == pytest.approx(0.733, rel=1e-9, abs=0)
    assert values["s_q_n"] == pytest.approx(0.540, rel=1e-9, abs=0)
    assert values["f_q"] == pytest.approx(1.0799, rel=1e-9, abs=0)
    assert values["f_q_n"] == pytest.approx(3.2e-5, rel=1e-9, abs=0)
    assert values["q_vdd"] == pytest.approx(-3.52e-13, rel=1e-9, abs=0)

    # Hand value: 1.08 V x 0.352 pC from the supply, less 0.3 pF x 1.08 V x 1.0799 V on Q
    plan.series[launch.key].values[point] = values
    ((energy, _, index, outputs),) = delay._energy(plan, None, point, [launch])
    assert energy == pytest.approx(1.08 * 3.52e-13 - 3e-13 * 1.08 * 1.0799, rel=1e-9, abs=0)
    assert (index, outputs) == (4, 2)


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
                                        "label": label, "index": number})()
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


def test_cached_session_adds_no_cost(monkeypatch, tmp_path):
    launch = _Launch(1, "held")
    plan = _plan([launch])
    plan.netlist = tmp_path / "cell.sp"
    plan.netlist.write_text(".subckt cell CLK Q\n.ends\n")

    # A stored record keeps the cached False of the session that wrote it
    deck = "* delay deck of cell\n"
    stored = {"cell": "cell", "corner": "corner", "deck_sha256": session.deck_key(deck),
              "transients": 1, "cpu_s": 2.5, "cached": False, "error": None,
              "runs": [{"number": 0, "values": {"d_q": 0.2, "s_q": 0.05}, "error": None}]}
    session.store(tmp_path, deck, stored, delay.RECORD)
    monkeypatch.setattr(delay, "delay_deck", lambda *args: deck)
    monkeypatch.setattr(session, "run_ngspice", lambda *args: pytest.fail("ngspice was run"))
    monkeypatch.setattr(delay.kitmod, "kit_version", lambda root: "test")

    job = {"cell_states": plan.cell_states, "corner": plan.corner, "netlist": plan.netlist,
           "kit_version": "test", "runs": [], "build": tmp_path}
    assert delay.simulate(job)["cached"] is True
    context = type("Context", (), {"root": None, "build": tmp_path, "jobs": 1})()
    delay._simulate(context, [(plan, launch.key, (0.0186, 0.3))], "test")
    assert plan.series[launch.key].values[(0.0186, 0.3)] == {"d_q": 0.2, "s_q": 0.05}
    assert (plan.transients, plan.cpu_s) == (0, 0.0)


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


# ============================================================================
# Worst unseen point of a table: by error over its limit
# ============================================================================

CLOCK_ARC = delay.Arc("Q", "CLK", "rising_edge", None, None, ["rise"], "T")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_unseen_point_is_the_largest_share_of_its_limit(reverse):
    envelope = delay.Envelope(CLOCK_ARC, "rise", [], [], [0.1, 0.2, 0.4], [0.01, 0.02])
    large, tight = grid.centres(envelope.index_1, envelope.index_2)
    edge = ((0.2 + 0.4) / 2, 0.02)
    # 17.2 ps of 32.2 ps at a centre has the larger error, 1.9 ps of 2 ps at an edge
    # midpoint the larger share; an entry left on a grid point by a split would be larger
    # still and must not count
    checked = [((large, "d_q"), (0.0172, 0.0322)), ((edge, "d_q"), (0.0019, 0.002)),
               (((0.2, 0.01), "d_q"), (0.004, 0.002)),
               ((large, "s_q"), (0.001, 0.002)), ((tight, "s_q"), (0.003, 0.004)),
               (((0.15, 0.01), "s_q"), (0.0029, 0.004))]
    for key, value in (reversed(checked) if reverse else checked):
        envelope.checked[key] = value
    assert envelope.worst() == {"d_q": (0.0019, 0.002, edge), "s_q": (0.003, 0.004, tight)}


# ============================================================================
# Centre check of the delay and slew tables
# ============================================================================

CELL_1, CELL_2 = [0.1, 0.2], [0.01, 0.02]
CENTRE = (0.15, 0.015)


def _centre_plan(table_delay, table_slew, centre, order=(0, 1)):
    """Two kept side states, alike at the grid points; centre gives each one's (delay, slew)."""
    launches = [_Launch(1, "first"), _Launch(2, "second")]
    plan = _plan(launches)
    for launch, (direct_delay, direct_slew) in zip(launches, centre):
        for point in [(first, second) for first in CELL_1 for second in CELL_2]:
            plan.series[launch.key].values[point] = {"d_q": table_delay, "s_q": table_slew}
        plan.series[launch.key].values[CENTRE] = {"d_q": direct_delay, "s_q": direct_slew}
    ordered = [launches[number] for number in order]
    return plan, delay.Envelope(CLOCK_ARC, "rise", ordered, list(ordered), CELL_1, CELL_2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("table, slowest, inside", [
    (1.05 - 1e-9, 1.0, True), (1.05 + 1e-6, 1.0, False),       # 5% governs
    (0.95 + 1e-6, 1.0, True), (0.95 - 1e-6, 1.0, False),
    (0.012 - 1e-9, 0.010, True), (0.012 + 1e-6, 0.010, False),  # 2 ps governs (ns)
])
def test_delay_centre_at_its_limit_and_just_past(order, table, slowest, inside):
    # The slower side state sets the truth in either order; the other is 20% faster
    plan, envelope = _centre_plan(table, 0.1, [(slowest, 0.1), (0.8 * slowest, 0.1)], order)
    misses = delay._compare(plan, envelope, [CENTRE])
    assert [measure for _, measure, *_ in misses] == ([] if inside else ["d_q"])
    assert not misses or misses[0][4] == "first"
    error, limit = envelope.checked[(CENTRE, "d_q")]
    assert limit == pytest.approx(max(0.05 * slowest, 0.002))


@pytest.mark.parametrize("table, inside", [
    (0.20, True),                                   # inside the side states' range
    (0.315 - 1e-9, True), (0.315 + 1e-6, False),    # 5% above the largest slew
    (0.095 + 1e-9, True), (0.095 - 1e-6, False),    # 5% below the least
])
def test_slew_centre_against_the_range_of_side_states(table, inside):
    plan, envelope = _centre_plan(0.5, table, [(0.5, 0.10), (0.5, 0.30)])
    misses = delay._compare(plan, envelope, [CENTRE])
    assert [measure for _, measure, *_ in misses] == ([] if inside else ["s_q"])


@pytest.mark.parametrize("table, inside", [(0.008 + 1e-9, True), (0.008 - 1e-6, False)])
def test_slew_centre_below_a_short_slew_is_held_to_2_ps(table, inside):
    plan, envelope = _centre_plan(0.5, table, [(0.5, 0.010), (0.5, 0.012)])
    assert bool(delay._compare(plan, envelope, [CENTRE])) is not inside


def test_centre_without_a_side_state_run_fails_by_name():
    plan, envelope = _centre_plan(1.0, 0.1, [(1.0, 0.1), (1.0, 0.1)])
    plan.series[(2, "CLK", True)].values.pop(CENTRE)
    with pytest.raises(delay.TimingError, match=r"no run of second at \(0.15, 0.015\)"):
        delay._compare(plan, envelope, [CENTRE])


def test_run_without_its_slew_fails_by_name():
    plan, envelope = _centre_plan(1.0, 0.1, [(1.0, 0.1), (1.0, 0.1)])
    del plan.series[(1, "CLK", True)].values[CENTRE]["s_q"]
    with pytest.raises(delay.TimingError, match="the run of first at .* has no d_q or s_q"):
        delay._compare(plan, envelope, [CENTRE])


# ============================================================================
# Check and refinement on a closed-form cell, without ngspice
# ============================================================================

def _closed_form(curvature, axis):
    """Delay and slew of a cell that is bilinear except for a square term along one axis;
    the second side state is 10% faster and ranks out."""
    def values(key, point):
        slew, load = point
        bend = curvature * (slew if axis == 1 else load) ** 2
        scale = 1.0 if key[0] == 1 else 0.9
        return {"d_q": scale * (0.1 + 0.4 * slew + 3.0 * load + bend),
                "s_q": scale * (0.02 + 0.3 * slew + 2.0 * load)}
    return values


def _worst_share(curvature, axis, index_1, index_2):
    """Largest error over its bound at any unseen point of the closed-form cell."""
    cell = _closed_form(curvature, axis)
    table = grid.Table(index_1, index_2, [[cell((1,), (first, second))["d_q"] for second in index_2]
                                          for first in index_1])
    return max(abs(table.lookup(*point) - cell((1,), point)["d_q"])
               / grid.bound(cell((1,), point)["d_q"])
               for point in grid.population(index_1, index_2))


def _critical_curvature(axis, index_1, index_2):
    """Curvature at which the worst unseen point sits exactly on its bound, by bisection."""
    low, high = 0.0, 1000.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if _worst_share(middle, axis, index_1, index_2) < 1 else (low, middle)
    return low


KIT_INDEX = delay.Template("TIMING_DELAY_7x7ds1", ("input_net_transition",
                                                   "total_output_net_capacitance"),
                           [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
                           [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])


def _refined(monkeypatch, curvature, axis, skip=None):
    template = KIT_INDEX
    slow, fast = _Launch(1, "slow"), _Launch(2, "fast")
    plan = _plan([slow, fast])
    plan.template = template
    envelope = delay.Envelope(CLOCK_ARC, "rise", [slow, fast], [], list(template.index_1),
                              list(template.index_2))
    plan.arcs, plan.envelopes = [CLOCK_ARC], [envelope]
    cell = _closed_form(curvature, axis)

    def fake_simulate(context, wanted, tag):
        for owner, key, point in wanted:
            if (key, point) != skip:
                owner.series[key].values[point] = cell(key, point)
    monkeypatch.setattr(delay, "_simulate", fake_simulate)
    delay.rank(None, [plan])
    delay.fill(None, [plan], "grid")
    delay.check_and_refine(None, [plan])
    return plan, envelope, template


@pytest.mark.parametrize("axis", [1, 2])
def test_unseen_point_just_inside_its_bound_adds_no_point(monkeypatch, axis):
    critical = _critical_curvature(axis, KIT_INDEX.index_1, KIT_INDEX.index_2)
    _, envelope, template = _refined(monkeypatch, critical * (1 - 1e-6), axis)
    assert envelope.misses == []
    assert (envelope.index_1, envelope.index_2) == (template.index_1, template.index_2)
    assert [launch.label for launch in envelope.kept] == ["slow"]


@pytest.mark.parametrize("axis", [1, 2])
def test_unseen_point_just_past_its_bound_gains_a_point_on_its_axis(monkeypatch, axis):
    critical = _critical_curvature(axis, KIT_INDEX.index_1, KIT_INDEX.index_2)
    _, envelope, template = _refined(monkeypatch, critical * (1 + 1e-4), axis)
    assert envelope.misses == []
    # The worst point is the edge midpoint of the widest interval of the bent axis on the
    # grid line of least delay, which splits that interval at its middle alone
    if axis == 1:
        assert envelope.index_1 == sorted(template.index_1 + [(1.263 + 2.5074) / 2])
        assert envelope.index_2 == template.index_2
    else:
        assert envelope.index_1 == template.index_1
        assert envelope.index_2 == sorted(template.index_2 + [(0.18 + 0.3) / 2])


@pytest.mark.parametrize("point", [
    ((0.0186 + 0.0966) / 2, (0.001 + 0.0234) / 2),     # centre of the first cell
    ((1.263 + 2.5074) / 2, 0.3),                         # edge midpoint, last slew interval
])
def test_side_state_without_an_unseen_run_fails_the_arc_by_name(monkeypatch, point):
    plan, envelope, _ = _refined(monkeypatch, 0.0, 2, skip=((2, "CLK", True), point))
    assert envelope.misses == [f"CLK->Q rising_edge rise: no run of fast at "
                               f"({point[0]:g}, {point[1]:g})"]
    (left_out,) = delay.result_of(plan)["left_out"]
    assert "no run of fast at" in left_out["text"]


# ============================================================================
# Grid-edge midpoints of the delay table
# ============================================================================

SMALL_1 = [0.1, 0.2, 0.4, 0.8]
SMALL_2 = [0.01, 0.02, 0.04, 0.08]
SLEW_3, SLEW_6 = (0.2 + 0.4) / 2, (0.4 + 0.8) / 2        # midpoints as the gate computes them
LOAD_3, LOAD_6 = (0.02 + 0.04) / 2, (0.04 + 0.08) / 2


def _triangle(value, centre, half):
    return max(0.0, 1.0 - abs(value - centre) / half)


def _plain(point):
    slew, load = point
    return 0.1 + 0.4 * slew + 3.0 * load


def _gate(monkeypatch, slow_delay):
    """Gate of a table of SMALL_1 x SMALL_2 whose slow side state has slow_delay(point) and
    a bilinear slew; a second side state, 10% faster throughout, is run at the unseen points
    alone. Returns the plan, the envelope and the points run, by tag."""
    slow, fast = _Launch(1, "slow"), _Launch(2, "fast")
    plan = _plan([slow, fast])
    plan.template = delay.Template("T", ("input_net_transition", "total_output_net_capacitance"),
                                   list(SMALL_1), list(SMALL_2))
    envelope = delay.Envelope(CLOCK_ARC, "rise", [slow, fast], [slow], list(SMALL_1),
                              list(SMALL_2))
    plan.arcs, plan.envelopes = [CLOCK_ARC], [envelope]
    runs = {}

    def fake_simulate(context, wanted, tag):
        for owner, key, point in wanted:
            scale = 1.0 if key[0] == 1 else 0.9
            runs.setdefault(tag, set()).add(point)
            owner.series[key].values[point] = {
                "d_q": scale * slow_delay(point),
                "s_q": scale * (0.02 + 0.3 * point[0] + 2.0 * point[1])}
    monkeypatch.setattr(delay, "_simulate", fake_simulate)
    delay.fill(None, [plan], "grid")
    delay.check_and_refine(None, [plan])
    return plan, envelope, runs


def _ridge(edge, height, half_1, half_2):
    return lambda point: _plain(point) + height * _triangle(point[0], edge[0], half_1) \
        * _triangle(point[1], edge[1], half_2)


def test_delay_bend_along_a_grid_line_between_centres_is_caught(monkeypatch):
    # A ridge of 20 ps along the load line 0.02 between slews 0.2 and 0.4: the edge
    # midpoint (0.3, 0.02) sees it whole against a bound of 14 ps, the centres (0.3, 0.015)
    # and (0.3, 0.03) beside it see nothing
    edge = (SLEW_3, 0.02)
    plan, envelope, runs = _gate(monkeypatch, _ridge(edge, 0.020, 0.1, 0.005))
    assert envelope.misses == []
    assert envelope.index_1 == [0.1, 0.2, SLEW_3, 0.4, 0.8] and envelope.index_2 == SMALL_2
    assert edge in runs["check0"]
    assert envelope.table(plan.series, 0).lookup(*edge) == pytest.approx(_plain(edge) + 0.020)


@pytest.mark.parametrize("edge, half_1, half_2, grown_1, grown_2", [
    ((SLEW_6, 0.08), 0.2, 0.02, [0.1, 0.2, 0.4, SLEW_6, 0.8], SMALL_2),   # last slew interval
    ((0.8, LOAD_6), 0.2, 0.02, SMALL_1, [0.01, 0.02, 0.04, LOAD_6, 0.08]),   # last load interval
])
def test_delay_edge_midpoint_in_the_last_interval_splits_that_axis(monkeypatch, edge, half_1,
                                                                   half_2, grown_1, grown_2):
    # 40 ps on the table's outer grid line against a bound of 29 or 30 ps; the centre
    # (0.6, 0.06) beside it sees none
    _, envelope, _ = _gate(monkeypatch, _ridge(edge, 0.040, half_1, half_2))
    assert envelope.misses == []
    assert (envelope.index_1, envelope.index_2) == (grown_1, grown_2)


@pytest.mark.parametrize("share, added", [(1 - 1e-6, False), (1 + 1e-6, True)])
@pytest.mark.parametrize("high", [True, False])
def test_delay_edge_midpoint_at_its_bound_and_just_past(monkeypatch, share, added, high):
    # The slow side state at the edge midpoint (0.3, 0.02) lies 5% of itself, times share,
    # below the table (high) or above it
    edge = (SLEW_3, 0.02)
    written = grid.Table(SMALL_1, SMALL_2, [[_plain((a, b)) for b in SMALL_2]
                                            for a in SMALL_1]).lookup(*edge)
    direct = written / (1 + 0.05 * share) if high else written / (1 - 0.05 * share)
    _, envelope, _ = _gate(monkeypatch, lambda point: direct if point == edge else _plain(point))
    assert envelope.misses == []
    assert envelope.index_2 == SMALL_2
    assert envelope.index_1 == ([0.1, 0.2, SLEW_3, 0.4, 0.8] if added else SMALL_1)
    if not added:
        error, limit = envelope.checked[(edge, "d_q")]
        assert error / limit == pytest.approx(share, abs=1e-9)


TWO_EDGES = ((SLEW_3, 0.02), (0.4, LOAD_3))          # off index_1, off index_2


def _two_ridges(heights):
    """Ridges of unequal heights, each seen whole at one edge midpoint of TWO_EDGES, not at
    all at the centres, and within the bound everywhere once both axes are split there."""
    def slow_delay(point):
        return (_plain(point)
                + heights[0] * _triangle(point[0], SLEW_3, 0.1) * _triangle(point[1], 0.02, 0.005)
                + heights[1] * _triangle(point[0], 0.4, 0.1) * _triangle(point[1], LOAD_3, 0.01))
    return slow_delay


@pytest.mark.parametrize("heights", [(0.019, 0.025), (0.025, 0.019)])
def test_delay_two_unequal_edge_misses_both_split_in_either_order(monkeypatch, heights):
    _, envelope, _ = _gate(monkeypatch, _two_ridges(heights))
    assert envelope.misses == []
    assert envelope.index_1 == [0.1, 0.2, SLEW_3, 0.4, 0.8]
    assert envelope.index_2 == [0.01, 0.02, LOAD_3, 0.04, 0.08]


@pytest.mark.parametrize("heights, worst", [((0.019, 0.025), 1), ((0.025, 0.019), 0)])
def test_delay_two_unequal_misses_after_the_last_round_name_the_worse(monkeypatch, heights,
                                                                      worst):
    # By hand: 19 ps against 5% of 299 ps is 1.27 of its limit and 25 ps against 5% of
    # 375 ps 1.33; swapped, 25 ps of 15.25 ps is 1.64 and 19 ps of 18.45 ps 1.03
    monkeypatch.setattr(delay, "REFINE_ROUNDS", 0)
    plan, envelope, _ = _gate(monkeypatch, _two_ridges(heights))
    assert [text.split(":")[0] for text in envelope.misses] == [
        "at slew 0.3, load 0.02", "at slew 0.4, load 0.03"]
    error, limit, point = envelope.worst()["d_q"]
    assert point == TWO_EDGES[worst] and error == pytest.approx(heights[worst])
    (left_out,) = delay.result_of(plan)["left_out"]
    assert "at slew 0.3, load 0.02" in left_out["text"]
    assert "at slew 0.4, load 0.03" in left_out["text"]


@pytest.mark.parametrize("slow_delay, grown_2", [
    # A ridge across every load at slew 0.3: the centres and edge midpoints there all miss
    # and each cuts the slew index at 0.3
    (lambda point: _plain(point) + 0.024 * _triangle(point[0], SLEW_3, 0.1), SMALL_2),
    # A bump inside the cell (0.2..0.4, 0.02..0.04): only its centre misses, both axes are
    # cut there, and the edge midpoints on both new lines, which passed, are grid points
    (_ridge((SLEW_3, LOAD_3), 0.024, 0.1, 0.01), [0.01, 0.02, LOAD_3, 0.04, 0.08]),
], ids=["ridge", "bump"])
def test_delay_edge_midpoint_on_a_value_added_in_the_same_round(monkeypatch, slow_delay,
                                                                grown_2):
    plan, envelope, runs = _gate(monkeypatch, slow_delay)
    assert envelope.misses == []
    assert (envelope.index_1, envelope.index_2) == ([0.1, 0.2, SLEW_3, 0.4, 0.8], grown_2)
    population = set(grid.population(envelope.index_1, envelope.index_2))
    assert {point for point, _ in envelope.checked} == population
    assert set(envelope.worst()) == {"d_q", "s_q"}

    # The second round ran the new points alone
    assert runs["check1"] == population - set(grid.population(SMALL_1, SMALL_2))


# ============================================================================
# Energy tables and their centre check
# ============================================================================

def _energy_plan(grid_energy, centre_energy, index_1=(0.1, 0.2), index_2=(0.01, 0.02)):
    """One kept side state whose event energy is grid_energy[row] along each row of the
    index and centre_energy[number] at each cell centre, with no charge left on the load."""
    launch = _Launch(1, "held")
    plan = _plan([launch])
    vdd = plan.corner.vdd
    for row, first in enumerate(index_1):
        for second in index_2:
            plan.series[launch.key].values[(first, second)] = {"q_vdd": -grid_energy[row] / vdd,
                                                               "f_q": 0.0}
    centres = grid.centres(list(index_1), list(index_2))
    for point, energy in zip(centres, centre_energy):
        plan.series[launch.key].values[point] = {"q_vdd": -energy / vdd, "f_q": 0.0}
    envelope = delay.Envelope(CLOCK_ARC, "rise", [launch], [launch], list(index_1), list(index_2))
    return plan, envelope, centres


@pytest.mark.parametrize("table, direct, limit, inside", [
    (10.5e-15 * (1 - 1e-9), 10e-15, 0.5e-15, True),         # 5% governs
    (10.5e-15 * (1 + 1e-6), 10e-15, 0.5e-15, False),
    (1.1e-15 * (1 - 1e-9), 1e-15, 0.1e-15, True),           # 0.1 fJ governs
    (1.1e-15 * (1 + 1e-6), 1e-15, 0.1e-15, False),
])
def test_energy_centre_at_its_limit_and_just_past(table, direct, limit, inside):
    plan, envelope, _ = _energy_plan([table, table], [direct])
    check = delay.energy_table(plan, envelope)["check"]
    assert check["limit"] == pytest.approx(limit, rel=1e-12, abs=0)
    assert check["direct"] == pytest.approx(direct, rel=1e-12, abs=0)
    assert (check["error"] <= check["limit"]) is inside


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_energy_centre_is_the_largest_share_of_its_limit(mirror):
    # Centres read 100 fJ and 1 fJ from the table: 4 fJ of 4.8 fJ against 0.09 fJ of 0.1 fJ
    grid_energy, centre_energy = [200e-15, 0.0, 2e-15], [96e-15, 1.09e-15]
    if mirror:
        grid_energy, centre_energy = grid_energy[::-1], centre_energy[::-1]
    plan, envelope, centres = _energy_plan(grid_energy, centre_energy, index_1=(0.1, 0.2, 0.3))
    check = delay.energy_table(plan, envelope)["check"]
    assert check["point"] == list(centres[0 if mirror else 1])
    assert check["error"] == pytest.approx(0.09e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("where, measure, message", [
    ("grid", None, r"no run at \(0.2, 0.02\)"),
    ("centre", None, r"no run at the centre \(0.15, 0.015\)"),
    ("grid", "q_vdd", r"no q_vdd in the run of held at \(0.2, 0.02\)"),
    ("centre", "f_q", r"no f_q in the run of held at \(0.15, 0.015\)"),
])
def test_energy_table_with_a_run_missing_or_garbled_fails(where, measure, message):
    plan, envelope, centres = _energy_plan([10e-15, 10e-15], [10e-15])
    values = plan.series[(1, "CLK", True)].values
    point = (0.2, 0.02) if where == "grid" else centres[0]
    if measure:
        del values[point][measure]
    else:
        del values[point]
    with pytest.raises(delay.TimingError, match=message):
        delay.energy_table(plan, envelope)
