# ----------------------------------------------------------------------------
# test_energy_step.py    Energy against a quarter of its time step
# ----------------------------------------------------------------------------

import math

import pytest

from cutoff_leakage_audit import cli, kit, pending
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, power

VDD = 1.08
FULL = delay.Conventions(1e-9, 1e-12, {"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5},
                         {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)
SLEWS, LOADS = [0.0186, 0.174], [0.001, 0.3]


# ============================================================================
# Step rule
# ============================================================================

@pytest.mark.parametrize("load_pf, step", [(0.03664, 14.992), (0.03667, 15.0), (0.108, 15.0)])
def test_step_reaches_its_cap_just_past_37_ff(load_pf, step):
    assert delay.max_step_ps(load_pf) == pytest.approx(step)


def test_step_of_a_load_in_liberty_units():
    assert delay.step_at(0.0234, FULL) == pytest.approx(11.02)
    assert delay.step_at(0.3, FULL) == pytest.approx(delay.STEP_MAX_PS)


# ============================================================================
# The 1% limit
# ============================================================================

@pytest.mark.parametrize("written, passed", [(1.0099, True), (1.0101, False),
                                             (0.9901, True), (0.9899, False)])
def test_pair_just_inside_and_just_past_one_percent(written, passed):
    error = power.step_error(written, 1.0, "table")
    assert error == pytest.approx(abs(written - 1.0), rel=1e-9)
    assert (error <= power.STEP_TOLERANCE) is passed


@pytest.mark.parametrize("written, direct, message", [
    ("12.9", 12.9, "is not a number"),
    (12.9, None, "is not a number"),
    (math.nan, 12.9, "is not a number"),
    (12.9, math.inf, "is not a number"),
    (True, 12.9, "is not a number"),
    (12.9, 0.0, "energy is zero"),
])
def test_garbled_energy_fails(written, direct, message):
    with pytest.raises(power.PowerError, match=message):
        power.step_error(written, direct, "table")


# ============================================================================
# Points of a table
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_points_are_every_slew_of_both_end_loads_of_each_step(order):
    loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    steps = [delay.step_at(load, FULL) for load in loads]
    table = {"index_1": SLEWS, "index_2": loads[::order], "max_step_ps": steps[::order]}
    points = power.convergence_points(table, "table")
    assert sorted(points) == sorted([(slew, load, step) for slew in SLEWS
                                     for load, step in ((0.001, 4.3), (0.0234, 11.02),
                                                        (0.039, 15.0), (0.3, 15.0))])


@pytest.mark.parametrize("steps", [None, [4.3], "4.3, 15"])
def test_table_without_a_step_per_load_fails(steps):
    table = {"index_1": SLEWS, "index_2": LOADS}
    if steps is not None:
        table["max_step_ps"] = steps
    with pytest.raises(power.PowerError, match="no maximum step for each load"):
        power.convergence_points(table, "table")


# ============================================================================
# The gate over a record, with ngspice replaced
# ============================================================================

class _Start:
    def __init__(self, index, level):
        self.index, self.label = index, f"state {index}"
        self.inputs, self.storage = {"CLK": 0}, {}
        self.outputs = {"Q": level, "Q_N": 1 - level}


class _Launch:
    def __init__(self, index, level):
        self.start, self.label = _Start(index, level), f"state {index}, CLK rises"
        self.key, self.pin, self.rising = (index, "CLK", True), "CLK", True
        self.end = {"CLK": 1}
        self.outputs = {"Q": not level, "Q_N": bool(level)}


def _arc(pin):
    return delay.Arc(pin, "CLK", "rising_edge", None, None, ["rise", "fall"], "T")


def _envelope(pin, edge, launch):
    return type("Envelope", (), {"arc": _arc(pin), "edge": edge, "launches": [launch]})()


def _table(energies, start):
    """Energy record of one edge: energies[(slew, load)] in J for one side state."""
    return {"index_1": SLEWS, "index_2": LOADS,
            "max_step_ps": [delay.step_at(load, FULL) for load in LOADS],
            "values": [[[[energies.get((slew, load), 10e-15), 1e-9, start, 2]]
                        for load in LOADS] for slew in SLEWS]}


def _record(rise, fall):
    """CLK->Q and CLK->Q_N of one flip-flop: Q's rise is Q_N's fall, and the other way."""
    arcs = []
    for pin, tables in (("Q", {"rise": _table(rise, 0), "fall": _table(fall, 1)}),
                        ("Q_N", {"fall": _table(rise, 0), "rise": _table(fall, 1)})):
        arcs.append({"pin": pin, "related_pin": "CLK", "timing_type": "rising_edge",
                     "when": None, "energy": tables})
    return {"arcs": arcs}


def _fake_cell(monkeypatch, energy_of, damage=None):
    """A flip-flop's plan and ngspice replaced: each run gives energy_of(state, slew, load,
    step) in J, and damage(job, run, record) may spoil it. Returns the context, the corner
    and the (tag, runs) of every session."""
    rising, falling = _Launch(0, 0), _Launch(1, 1)
    envelopes = [_envelope("Q", "rise", rising), _envelope("Q", "fall", falling),
                 _envelope("Q_N", "fall", rising), _envelope("Q_N", "rise", falling)]
    cell_states = type("States", (), {"storage_nodes": [], "outputs": ["Q", "Q_N"],
                                      "cell": "cell"})()
    plan = type("Plan", (), {"envelopes": envelopes, "cell_states": cell_states,
                             "netlist": None, "cell": "cell"})()
    sessions = []

    def fake_pool(function, jobs, workers=None, progress=None):
        results = []
        for job in jobs:
            sessions.append((job["tag"], job["runs"]))
            records = []
            for run in job["runs"]:
                energy = energy_of(run["key"][0], run["slew"], run["load"], run["max_step_ps"])
                record = {"number": run["number"], "error": None,
                          "values": {"q_vdd": -energy / VDD, "f_q": 0.0, "f_q_n": 0.0}}
                if damage:
                    damage(job, run, record)
                records.append(record)
            results.append({"runs": records, "transients": len(records), "cpu_s": 0.5,
                            "cached": False})
        return results
    monkeypatch.setattr(power.delay, "plan_cell", lambda *args, **kwargs: plan)
    monkeypatch.setattr(power.kitmod, "kit_version", lambda root: "test")
    monkeypatch.setattr(power.session, "run_pool", fake_pool)
    context = type("Context", (), {"root": None, "build": None, "jobs": 1})()
    corner = type("Corner", (), {"vdd": VDD, "name": "corner"})()
    return context, corner, sessions


def _gate(monkeypatch, record, quarter, damage=None):
    """step_convergence on the record; each quarter-step run gives quarter[(state, slew,
    load)] in J, 10 fJ where not listed."""
    context, corner, sessions = _fake_cell(
        monkeypatch, lambda state, slew, load, step: quarter.get((state, slew, load), 10e-15),
        damage and (lambda job, run, record: damage(run, record)))
    tables, failures, cost = power.step_convergence(context, "cell", corner, FULL, record,
                                                    {0: 0.0, 1: 0.0}, 1e-12)
    return ({(item["pin"], item["kind"]): item for item in tables}, failures, cost,
            [runs for _, runs in sessions])


def test_runs_at_a_quarter_step_shared_by_the_tables_of_one_event(monkeypatch):
    tables, failures, cost, sessions = _gate(monkeypatch, _record({}, {}), {})
    assert failures == [] and all(item["passed"] for item in tables.values())

    # Two launches, each run once at both slews of both steps
    assert len(sessions) == 2 and cost["transients"] == 8
    assert sorted({run["max_step_ps"] for runs in sessions for run in runs}) == [
        pytest.approx(4.3 / 4), pytest.approx(15.0 / 4)]
    assert cost["steps_ps"] == [pytest.approx(1.075), pytest.approx(3.75)]
    assert len(tables[("Q", "rise_power")]["points"]) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_over_slews_in_both_orders(monkeypatch, order):
    # 0.5% at the first slew and 0.8% at the second, or the other way
    errors = [0.005, 0.008][::order]
    rise = {(slew, 0.3): 10e-15 * (1 + error) for slew, error in zip(SLEWS, errors)}
    tables, _, _, _ = _gate(monkeypatch, _record(rise, {}), {})
    worst = tables[("Q", "rise_power")]["worst"]
    assert worst["slew"] == SLEWS[errors.index(0.008)] and worst["load"] == 0.3
    assert worst["error"] == pytest.approx(0.008, rel=1e-9)
    assert worst["step_ps"] == 15.0 and worst["quarter_ps"] == pytest.approx(3.75)
    assert tables[("Q", "rise_power")]["passed"]


def test_table_just_past_one_percent_is_left_out_with_its_error(monkeypatch):
    # Q rising (and Q_N falling) at 174 ps and 300 fF: 10.101 fJ against 10 fJ, shared
    # by the two outputs
    rise = {(0.174, 0.3): 10.101e-15}
    tables, failures, _, _ = _gate(monkeypatch, _record(rise, {}), {})
    assert failures == []
    assert not tables[("Q", "rise_power")]["passed"]
    assert not tables[("Q_N", "fall_power")]["passed"]
    assert tables[("Q", "fall_power")]["passed"]

    groups = [{"pin": pin, "related_pin": "CLK", "when": None,
               "tables": {"rise_power": {}, "fall_power": {}}} for pin in ("Q", "Q_N")]
    groups.append({"pin": "Q", "related_pin": "RESET_B", "when": None,
                   "tables": {"fall_power": {}}})
    left = power.leave_out("cell", "corner", groups, list(tables.values()))

    # Both groups go whole: a timer would count a missing edge's energy as zero
    assert sorted(item["key"] for item in left) == [
        "cla:left_out:cell/corner/Q/fall_power/CLK", "cla:left_out:cell/corner/Q/rise_power/CLK",
        "cla:left_out:cell/corner/Q_N/fall_power/CLK", "cla:left_out:cell/corner/Q_N/rise_power/CLK"]
    text = next(item["text"] for item in left if "/Q/rise_power" in item["key"])
    assert "0.0050505 at a 15 ps step against 0.005 at 3.75 ps, 1.01% apart" in text
    assert "slew 0.174, load 0.3 (limit 1%)" in text
    text = next(item["text"] for item in left if "/Q/fall_power" in item["key"])
    assert "left out with its group, whose rise_power missed, its own 0.00%" in text
    assert [(group["pin"], group["related_pin"]) for group in groups] == [("Q", "RESET_B")]


def test_group_without_a_table_left_goes_too():
    item = {"pin": "Q", "related_pin": "CLK", "when": "D", "passed": False, "missing": [],
            "worst": {"written": 1.0, "direct": 0.9, "step_ps": 15.0, "quarter_ps": 3.75,
                      "error": 0.11, "slew": 0.174, "load": 0.3}}
    groups = [{"pin": "Q", "related_pin": "CLK", "when": "D", "tables": {"rise_power": {}}}]
    left = power.leave_out("cell", "corner", groups, [{**item, "kind": "rise_power"}])
    assert groups == [] and left[0]["key"] == "cla:left_out:cell/corner/Q/rise_power/CLK/D"


def test_second_point_skips_a_table_left_out():
    record = _record({}, {})
    groups = power.output_groups(record, {0: 0.0, 1: 0.0}, 1e-12)
    next(group for group in groups if group["pin"] == "Q")["tables"].pop("rise_power")
    point = power.second_point(record, groups)
    assert point["arc"]["pin"] == "Q_N" and point["difference"] is not None


@pytest.mark.parametrize("order", [1, -1])
def test_second_point_without_a_pair_holds_the_largest_written_energy(order):
    # Q keeps fall_power alone, Q_N rise_power alone, with 30 and 20 fJ at two points
    record = _record({}, {(0.174, 0.3): 30e-15 if order == 1 else 20e-15,
                          (0.0186, 0.3): 20e-15 if order == 1 else 30e-15})
    groups = power.output_groups(record, {0: 0.0, 1: 0.0}, 1e-12)
    for group in groups:
        group["tables"].pop("rise_power" if group["pin"] == "Q" else "fall_power")
    groups.sort(key=lambda group: group["pin"], reverse=order == -1)
    point = power.second_point(record, groups)
    assert point["difference"] is None and point["edge"] == "fall"
    assert point["arc"]["pin"] == "Q" and point["written"] == pytest.approx(15e-15 / 1e-12)
    assert (point["slew"], point["load"]) == ((0.174, 0.3) if order == 1 else (0.0186, 0.3))
    assert point["rise"] is None and point["fall"] == point["written"]


def test_second_point_without_any_written_table_fails():
    record = _record({}, {})
    with pytest.raises(power.PowerError, match="no arc carries a written"):
        power.second_point(record, [])


def test_missing_run_fails(monkeypatch):
    def damage(run, record):
        if run["key"][0] == 0 and run["slew"] == 0.174 and run["load"] == 0.3:
            record.update(error="no output (session ended early)", values={})
    tables, failures, _, _ = _gate(monkeypatch, _record({}, {}), {}, damage)
    for name in (("Q", "rise_power"), ("Q_N", "fall_power")):
        assert not tables[name]["passed"] and tables[name]["missing"]
    assert tables[("Q", "fall_power")]["passed"]
    assert any("state 0, CLK rises, slew 0.174, load 0.3, step 3.75 ps: no output" in failure
               for failure in failures)
    assert any("no run of state 0, CLK rises at (0.174, 0.3)" in failure for failure in failures)

    # A table whose run is missing fails the stage; it is not left out as a miss
    groups = [{"pin": "Q", "related_pin": "CLK", "when": None, "tables": {"rise_power": {}}}]
    assert power.leave_out("cell", "corner", groups, list(tables.values())) == []


def test_garbled_run_fails(monkeypatch):
    def damage(run, record):
        record["values"].pop("q_vdd")
    with pytest.raises(power.PowerError, match="no q_vdd"):
        _gate(monkeypatch, _record({}, {}), {}, damage)


def test_record_without_the_point_fails(monkeypatch):
    record = _record({}, {})
    record["arcs"][0]["energy"]["rise"]["values"] = []
    with pytest.raises(power.PowerError, match=r"no energy at \(0.0186, 0.001\)"):
        _gate(monkeypatch, record, {})


def test_table_without_a_point_fails(monkeypatch):
    record = _record({}, {})
    record["arcs"][0]["energy"]["rise"].update(index_1=[], values=[])
    tables, failures, _, _ = _gate(monkeypatch, record, {})
    assert not tables[("Q", "rise_power")]["passed"]
    assert failures == ["cell CLK->Q rising_edge rise_power: no point was held against a "
                        "quarter step"]


# ============================================================================
# A table that misses, run again at a finer step
# ============================================================================

def _converge(monkeypatch, record, energy_of, damage=None):
    """converge on the record; each run gives energy_of(state, slew, load, step) in J."""
    context, corner, sessions = _fake_cell(monkeypatch, energy_of, damage)
    tables, failures, cost, refined = power.converge(context, "cell", corner, FULL, record,
                                                     {0: 0.0, 1: 0.0}, 1e-12)
    return ({(item["pin"], item["kind"]): item for item in tables}, failures, cost, refined,
            sessions)


def _written(energy_of):
    """Record whose every entry is energy_of at the rule's step of its load."""
    record = _record({}, {})
    for arc in record["arcs"]:
        for table in arc["energy"].values():
            for slew, row in zip(table["index_1"], table["values"]):
                for load, items in zip(table["index_2"], row):
                    items[0][0] = energy_of(items[0][2], slew, load, delay.step_at(load, FULL))
    return record


def test_table_that_misses_converges_at_half_its_step(monkeypatch):
    # Q rising (Q_N falling) at 174 ps and 300 fF: 10.101 fJ at 15 ps, 10 fJ at every finer
    # step, so the table misses by 1.01% and passes at 7.5 ps
    def energy_of(state, slew, load, step):
        return 10.101e-15 if (state, slew, load, step) == (0, 0.174, 0.3, 15.0) else 10e-15
    record = _written(energy_of)
    tables, failures, cost, refined, sessions = _converge(monkeypatch, record, energy_of)
    assert failures == [] and all(item["passed"] for item in tables.values())
    assert sorted((item["arc"], item["kind"], item["round"]) for item in refined) == [
        ("CLK->Q rising_edge", "rise_power", 1), ("CLK->Q_N rising_edge", "fall_power", 1)]
    before = next(item for item in refined if item["kind"] == "rise_power")["before"]
    assert before["error"] == pytest.approx(0.0101, rel=1e-6) and before["step_ps"] == 15.0

    # One session of the rising launch at half the step: 4 grid points and the one centre,
    # shared by Q and Q_N
    (runs,) = [runs for tag, runs in sessions if tag.startswith("power_refine")]
    assert {run["key"][0] for run in runs} == {0}
    found = sorted((round(run["slew"], 6), round(run["load"], 6), round(run["max_step_ps"], 6))
                   for run in runs)
    wanted = [(slew, load, delay.step_at(load, FULL) / 2) for slew in SLEWS for load in LOADS]
    wanted.append((0.0963, 0.1505, delay.step_at(0.1505, FULL) / 2))
    assert found == sorted((round(a, 6), round(b, 6), round(c, 6)) for a, b, c in wanted)

    # The record now holds the energy at half the step; the falling tables are untouched
    rise = record["arcs"][0]["energy"]["rise"]
    assert rise["values"][1][1][0][0] == pytest.approx(10e-15)
    assert rise["max_step_ps"] == [pytest.approx(2.15), pytest.approx(7.5)]
    assert record["arcs"][0]["energy"]["fall"]["max_step_ps"] == [4.3, 15.0]
    assert rise["check"]["point"] == [pytest.approx(0.0963), pytest.approx(0.1505)]
    assert rise["check"]["direct"] == pytest.approx(10e-15) and rise["check"]["error"] < 1e-30
    assert tables[("Q", "rise_power")]["steps_ps"] == [pytest.approx(2.15), pytest.approx(7.5)]
    assert tables[("Q", "rise_power")]["worst"]["error"] == 0.0
    groups = power.output_groups(record, {0: 0.0, 1: 0.0}, 1e-12)
    q = next(group for group in groups if group["pin"] == "Q")
    assert q["tables"]["rise_power"]["values"][1][1] == pytest.approx(10e-15 / 2 / 1e-12)


def test_table_still_missing_after_the_last_round_is_left_out_with_its_error(monkeypatch):
    # The energy grows by 0.4% per ps of step: 4.4% apart at 15 against 3.75 ps, 2.2% at
    # 7.5 ps and 1.1% at 3.75 ps, past 1% after both rounds
    def energy_of(state, slew, load, step):
        return 10e-15 * (1 + 0.004 * step) if (state, load) == (0, 0.3) else 10e-15
    record = _written(energy_of)
    tables, failures, _, refined, _ = _converge(monkeypatch, record, energy_of)
    assert failures == []
    assert [item["round"] for item in refined if item["kind"] == "rise_power"] == [1, 2]
    worst = tables[("Q", "rise_power")]["worst"]
    assert not tables[("Q", "rise_power")]["passed"]
    assert worst["step_ps"] == pytest.approx(3.75) and worst["quarter_ps"] == pytest.approx(0.9375)
    assert worst["error"] == pytest.approx(0.004 * (3.75 - 0.9375) / (1 + 0.004 * 0.9375))
    groups = power.output_groups(record, {0: 0.0, 1: 0.0}, 1e-12)
    left = power.leave_out("cell", "corner", groups, list(tables.values()))
    assert len(left) == 4 and groups == []
    text = next(item["text"] for item in left if "/Q/rise_power" in item["key"])
    assert "at a 3.75 ps step against" in text


@pytest.mark.parametrize("error, passed", [(0.0099, True), (0.0101, False)])
def test_second_round_just_inside_and_just_past_one_percent(monkeypatch, error, passed):
    # Energy linear in the step, so that 3.75 ps lies the given error from 0.9375 ps
    slope = error / (3.75 * 3 / 4 - 0.9375 * error)

    def energy_of(state, slew, load, step):
        return 10e-15 * (1 + slope * step) if (state, load) == (0, 0.3) else 10e-15
    tables, failures, _, refined, _ = _converge(monkeypatch, _written(energy_of), energy_of)
    assert failures == [] and max(item["round"] for item in refined) == 2
    item = tables[("Q", "rise_power")]
    assert item["passed"] is passed
    assert item["worst"]["error"] == pytest.approx(error, rel=1e-9)


def test_missing_run_of_a_refinement_fails(monkeypatch):
    def energy_of(state, slew, load, step):
        return 10.101e-15 if (state, slew, load, step) == (0, 0.174, 0.3, 15.0) else 10e-15

    def damage(job, run, record):
        if job["tag"].startswith("power_refine") and run["slew"] == 0.0186:
            record.update(error="no output (session ended early)", values={})
    _, failures, _, _, _ = _converge(monkeypatch, _written(energy_of), energy_of, damage)
    assert any("no run of state 0, CLK rises at (0.0186, 0.001)" in item for item in failures)


def test_garbled_energy_of_a_refinement_fails(monkeypatch):
    # A run between the held points gives no number; the table must not take it
    def energy_of(state, slew, load, step):
        return 10.101e-15 if (state, slew, load, step) == (0, 0.174, 0.3, 15.0) else 10e-15

    def damage(job, run, record):
        if job["tag"].startswith("power_refine") and (run["slew"], run["load"]) == (0.0186, 0.3):
            record["values"]["q_vdd"] = float("nan")
    record = _written(energy_of)
    _, failures, _, _, _ = _converge(monkeypatch, record, energy_of, damage)
    assert any("energy nan of state 0, CLK rises at (0.0186, 0.3) is not a number" in item
               for item in failures)
    assert record["arcs"][0]["energy"]["rise"]["max_step_ps"] == [4.3, 15.0]


def _last_step(time_s):
    return (f"doAnalyses: TRAN:  Timestep too small; time = {time_s:.5g}, timestep = 9.375e-24: "
            'trouble with node "vvss#branch"')


def test_run_that_ends_at_its_stop_on_the_least_step_is_made_again_later(monkeypatch):
    # sg13g2_dfrbpq_2 at fast_1p32V_m40C: 5.1165 ns at 7.5 ps ended so, and 0.1 ps later not
    def energy_of(state, slew, load, step):
        return 10.101e-15 if (state, slew, load, step) == (0, 0.174, 0.3, 15.0) else 10e-15
    stops = []

    def damage(job, run, record):
        if job["tag"].startswith("power_refine") and (run["slew"], run["load"]) == (0.174, 0.3):
            stops.append(run["stop_ns"])
            if len(stops) == 1:
                record.update(error=_last_step(run["stop_ns"] * 1e-9), values={})
    tables, failures, _, refined, _ = _converge(monkeypatch, _written(energy_of), energy_of,
                                                damage)
    assert failures == [] and tables[("Q", "rise_power")]["passed"]
    assert len(stops) == 2 and stops[1] - stops[0] == pytest.approx(delay.STOP_NUDGE_NS)


def test_least_step_before_the_stop_fails(monkeypatch):
    def energy_of(state, slew, load, step):
        return 10.101e-15 if (state, slew, load, step) == (0, 0.174, 0.3, 15.0) else 10e-15

    def damage(job, run, record):
        if job["tag"].startswith("power_refine") and (run["slew"], run["load"]) == (0.174, 0.3):
            record.update(error=_last_step((run["stop_ns"] - 0.001) * 1e-9), values={})
    _, failures, _, _, _ = _converge(monkeypatch, _written(energy_of), energy_of, damage)
    assert any("Timestep too small" in item for item in failures)


@pytest.mark.parametrize("time_s, stop_ns, found", [
    (5.1165e-09, 5.1165, True), (5.1164e-09, 5.1165, False), (5.1166e-09, 5.1165, False),
    (None, 5.1165, False)])
def test_least_step_at_the_stop_only(time_s, stop_ns, found):
    error = "Error: measure d_q failed" if time_s is None else _last_step(time_s)
    assert delay.failed_at_stop(error, stop_ns) is found


# ============================================================================
# Pending list
# ============================================================================

@pytest.mark.parametrize("key", ["cla:power:energy_step", "cla:timing:step_convergence"])
def test_step_convergence_never_stands_on_the_pending_list(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}   some reason\n")
    assert pending.gate_rows(pending.read_rows(path))
    assert cli.main(["pending", str(path)]) == 1


def _empty(tmp_path):
    path = tmp_path / "empty"
    path.write_text("# none\n")
    return path


def test_table_left_out_stands_on_the_list_by_its_key(tmp_path):
    key = pending.left_out_key("sg13g2_dfrbp_1", "typ_1p20V_25C", "Q", "rise_power", "CLK")
    path = tmp_path / "pending"
    path.write_text(f"{key}   left out, 5.1% from a quarter step\n")
    assert pending.gate_rows(pending.read_rows(path)) == []
    item = {"key": key, "text": "left out"}
    assert pending.left_out_failures(["sg13g2_dfrbp_1"], ["typ_1p20V_25C"], [item], path) == []
    assert pending.left_out_failures(["sg13g2_dfrbp_1"], ["typ_1p20V_25C"], [item],
                                     _empty(tmp_path))


# ============================================================================
# The case of the committed library, in ngspice
# ============================================================================

TYP = "typ_1p20V_25C"


def _clock_to_q_rise(kit_root, cell_states):
    found, path = cell_states("sg13g2_dfrbp_1")
    corner = kit.read_corner(kit_root, TYP)
    arc = next(arc for arc in delay.kit_arcs(corner.liberty, "sg13g2_dfrbp_1")
               if arc.pin == "Q" and arc.related == "CLK")
    storage = delay.shipped.read_cell(corner.liberty, "sg13g2_dfrbp_1").storage
    (launch,) = delay.launches(SwitchNetwork(read_subckt(path, "sg13g2_dfrbp_1")), found, arc,
                               "rise", storage)
    return found, path, corner, launch


@pytest.mark.spice
def test_committed_case_at_the_30_ps_cap_fails_the_gate(kit_root, ngspice, cell_states, tmp_path):
    # sg13g2_dfrbp_1, CLK to Q rising at 174 ps and 108 fF, typ_1p20V_25C. Each run also
    # takes the supply charge through ngspice's meas integ, as the committed library did.
    found, path, corner, launch = _clock_to_q_rise(kit_root, cell_states)
    conventions = delay.read_conventions(kit.read_header(corner.liberty))
    nodes = [node["name"] for node in delay.initial_nodes(found)]
    runs = []
    for number, step in enumerate((30.0, 7.5, delay.STEP_MAX_PS, delay.STEP_MAX_PS / 4)):
        run = delay.make_run(number, launch, 0.174, 0.108, conventions, corner.vdd, nodes,
                             step_ps=step)
        run["measures"].append({"name": "q_integ", "raw": True,
                                "text": f"integ i(VVDD) from={delay.T1_NS:.6g}n "
                                        f"to={run['stop_ns']:.6g}n"})
        runs.append(run)
    job = {"root": kit_root, "build": tmp_path, "cell_states": found, "corner": corner,
           "netlist": path, "kit_version": "test", "runs": runs, "conventions": conventions,
           "tag": "step"}
    result = delay.simulate(job)
    assert result["error"] is None and all(record["error"] is None for record in result["runs"])

    def energy(record, name):
        values = {**record["values"], "q_vdd": record["values"][name]}
        return power.event_energy(values, launch.start.outputs, 0.108, conventions, corner.vdd,
                                  "run")
    coarse, quarter, capped, capped_quarter = result["runs"]

    # meas integ at the 30 ps cap: 5.9% over the quarter step
    error = power.step_error(energy(coarse, "q_integ"), energy(quarter, "q_integ"), "integ")
    assert error > power.STEP_TOLERANCE
    assert error == pytest.approx(0.059, abs=0.005)

    # The trapezoid sum at 30 ps is within 1% (0.78%), and at the cap within 0.3%
    error = power.step_error(energy(coarse, "q_vdd"), energy(quarter, "q_vdd"), "trapezoid")
    assert 0.005 < error < power.STEP_TOLERANCE
    error = power.step_error(energy(capped, "q_vdd"), energy(capped_quarter, "q_vdd"), "cap")
    assert error < 0.003


# ============================================================================
# Supply charge in the deck
# ============================================================================

def test_deck_sums_the_supply_current_by_trapezoids_at_the_step_asked():
    launch = _Launch(0, 0)
    nodes = ["Q", "Q_N"]
    runs = [delay.make_run(0, launch, 0.174, 0.108, FULL, VDD, nodes),
            delay.make_run(1, launch, 0.174, 0.108, FULL, VDD, nodes, step_ps=3.75)]
    assert runs[0]["max_step_ps"] == 15.0 and runs[1]["max_step_ps"] == 3.75
    assert runs[1]["label"].endswith("load 0.108, step 3.75 ps")
    cell_states = type("States", (), {"cell": "cell", "inputs": ["CLK"], "outputs": ["Q", "Q_N"],
                                      "ports": ["Q", "Q_N", "CLK", "VDD", "VSS"],
                                      "storage_nodes": []})()
    corner = type("Corner", (), {"name": "corner", "section": "mos_ss", "vdd": VDD,
                                 "temp": 125.0})()
    deck = delay.delay_deck(cell_states, corner, "* netlist", "test", runs)
    assert "integ i(" not in deck and "meas tran q_vdd" not in deck
    assert deck.count("let q_vdd = mean(cla_dq) * length(cla_dq)") == 2
    assert deck.count("((cla_lo + cla_hi) / 2 ge 0.05n)") == 2
    assert "tran 1p" in deck and " 0 15p\n" in deck and " 0 3.75p\n" in deck
