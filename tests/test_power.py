# ----------------------------------------------------------------------------
# test_power.py    Internal energy: units, shares, events and groups
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, power

CONVENTIONS = delay.Conventions(1e-9, 1e-12, {}, {}, {}, {}, 1.0)


# ============================================================================
# Units and shares
# ============================================================================

def test_energy_unit_of_the_header():
    # Hand value: 1 pF times 1 V squared is 1 pJ
    assert power.energy_unit(CONVENTIONS, {"voltage_unit": '"1V"'}) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert power.energy_unit(CONVENTIONS, {"voltage_unit": "1mV"}) == pytest.approx(1e-18, rel=1e-12, abs=0)


@pytest.mark.parametrize("header", [{}, {"voltage_unit": "1kV"}])
def test_unknown_voltage_unit_is_refused(header):
    with pytest.raises(power.PowerError, match="voltage unit"):
        power.energy_unit(CONVENTIONS, header)


def test_share_is_the_mean_per_output_less_leakage():
    leakage = {3: 2e-9, 7: 4e-9}
    items = [[40e-15, 1e-9, 3, 2], [30e-15, 2e-9, 7, 1]]
    # Hand value: ((40 fJ - 2 nW x 1 ns) / 2 + (30 fJ - 4 nW x 2 ns) / 1) / 2
    expected = ((40e-15 - 2e-18) / 2 + (30e-15 - 8e-18)) / 2
    assert power._share(items, leakage) == pytest.approx(expected, rel=1e-12, abs=0)
    assert power._share(list(reversed(items)), leakage) == pytest.approx(expected, rel=1e-12, abs=0)


# ============================================================================
# Output groups from the delay record
# ============================================================================

def _record(rise, fall):
    def table(energy):
        point = [[energy, 0.0, 0, 1]]
        return {"index_1": [0.1, 0.2], "index_2": [0.01, 0.02],
                "values": [[point, point], [point, point]]}
    return {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                      "when": None, "energy": {"rise": table(rise), "fall": table(fall)}}]}


def test_output_edges_keep_their_sense():
    (group,) = power.output_groups(_record(30e-15, 10e-15), {0: 0.0}, 1e-12)
    assert group["tables"]["rise_power"]["values"][0][0] == pytest.approx(0.030)
    assert group["tables"]["fall_power"]["values"][1][1] == pytest.approx(0.010)
    assert group["related_pin"] == "CLK" and group["template"] == power.OUTPUT_TEMPLATE


@pytest.mark.parametrize("reverse", [False, True])
def test_arcs_of_one_pin_pair_split_by_edge_share_one_group(reverse):
    # sg13g2_dllrq_1: RESET_B to Q as clear (fall) and combinational_rise (rise)
    record = _record(30e-15, 10e-15)["arcs"][0]
    clear = {**record, "related_pin": "RESET_B", "timing_type": "clear",
             "energy": {"fall": record["energy"]["fall"]}}
    release = {**record, "related_pin": "RESET_B", "timing_type": "combinational_rise",
               "energy": {"rise": record["energy"]["rise"]}}
    arcs = [release, clear][::-1] if reverse else [release, clear]
    (group,) = power.output_groups({"arcs": arcs}, {0: 0.0}, 1e-12)
    assert group["related_pin"] == "RESET_B" and group["when"] is None
    assert group["tables"]["rise_power"]["values"][0][0] == pytest.approx(0.030)
    assert group["tables"]["fall_power"]["values"][0][0] == pytest.approx(0.010)


def test_second_table_of_one_edge_in_a_group_is_refused():
    record = _record(30e-15, 10e-15)["arcs"][0]
    other = {**record, "timing_type": "combinational"}
    with pytest.raises(power.PowerError, match="a second rise_power for CLK->Q"):
        power.output_groups({"arcs": [record, other]}, {0: 0.0}, 1e-12)


def test_written_energy_is_the_event_less_load_charge_and_leakage():
    # One CLK->Q event at 1.08 V: 400 fC drawn, 0.3 pF load that Q took 1.0 V up,
    # 50 nA of leakage over a 2 ns window
    vdd, charge, load, rise, current, window = 1.08, 400e-15, 0.3e-12, 1.0, 50e-9, 2e-9
    event = charge * vdd - load * vdd * rise
    written = (event - current * vdd * window) / 1e-12
    table = {"index_1": [0.0186], "index_2": [0.3], "values": [[[[event, window, 0, 1]]]]}
    record = {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                        "when": None, "energy": {"rise": table}}]}
    (group,) = power.output_groups(record, {0: current * vdd}, 1e-12)

    # Hand value: 432 fJ less 324 fJ on the load less 0.108 fJ of leakage
    assert written == pytest.approx(0.107892, rel=1e-12)
    assert group["tables"]["rise_power"]["values"][0][0] == pytest.approx(written, rel=1e-12)


def test_arc_without_energy_is_refused():
    record = {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge"}]}
    with pytest.raises(power.PowerError, match="no energy"):
        power.output_groups(record, {}, 1e-12)


# ============================================================================
# Input events of sg13g2_dfrbp_1
# ============================================================================

def test_input_events_move_no_output(kit_root, cell_states):
    found, path = cell_states("sg13g2_dfrbp_1")
    network = SwitchNetwork(read_subckt(path, "sg13g2_dfrbp_1"))
    events = power.input_events(network, found)
    by_pin = {}
    for event in events:
        by_pin.setdefault(event.pin, []).append(event)
        assert event.pin not in event.when

    # D never moves an output; CLK rises without a move only where D equals Q or in reset
    assert len(by_pin["D"]) == 12
    clock_rises = [event for event in by_pin["CLK"] if event.rising]
    assert all(event.start.inputs["D"] == event.start.outputs["Q"]
               or event.start.inputs["RESET_B"] == 0 for event in clock_rises)
    assert len(clock_rises) == 4


# ============================================================================
# Worst energy centre of a cell
# ============================================================================

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_energy_centre_of_a_cell_by_share_of_its_limit(reverse):
    # 4 fJ of 4.8 fJ has the larger error, 0.09 fJ of 0.1 fJ the larger share
    large = {"arc": "CLK->Q rising_edge", "edge": "rise", "error": 4e-15, "limit": 4.8e-15}
    tight = {"arc": "CLK->Q_N rising_edge", "edge": "fall", "error": 0.09e-15, "limit": 0.1e-15}
    centres = [tight, large] if reverse else [large, tight]
    assert power.worst_centre(centres) is tight
    assert power.worst_centre([]) is None


# ============================================================================
# Second method: the written value against long runs of its kept side states
# ============================================================================

SLEW, LOAD = 0.0186, 0.3
INDEX_1, INDEX_2 = [0.0186, 0.0966], [0.001, 0.3]
VDD = 1.08
FULL = delay.Conventions(1e-9, 1e-12, {"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5},
                         {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)


class _Start:
    def __init__(self, index):
        self.index, self.label = index, f"state {index}"
        self.inputs, self.storage, self.outputs = {"CLK": 0}, {}, {"Q": 0}


class _Launch:
    def __init__(self, index):
        self.start, self.label = _Start(index), f"state {index}, CLK rises"
        self.key, self.pin, self.rising = (index, "CLK", True), "CLK", True
        self.end, self.outputs = {"CLK": 1}, {"Q": True}


def _energy_record(rise, fall, point=(0, 1)):
    """Delay record of CLK->Q: rise lists each kept side state's energy (J), fall one figure;
    every other grid point holds 10 fJ for both edges."""
    def table(energies, first_state):
        rows = [[[[10e-15, 1e-9, first_state, 1]] for _ in INDEX_2] for _ in INDEX_1]
        rows[point[0]][point[1]] = [[energy, 1e-9, first_state + number, 1]
                                    for number, energy in enumerate(energies)]
        return {"index_1": INDEX_1, "index_2": INDEX_2, "values": rows}
    return {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                      "when": None, "energy": {"rise": table(rise, 0), "fall": table([fall], 5)}}]}


def _envelope(when, launches, edge="rise"):
    return type("Envelope", (), {"arc": delay.Arc("Q", "CLK", "rising_edge", when, None,
                                                  ["rise", "fall"], "T"),
                                 "edge": edge, "launches": launches})()


def _second(monkeypatch, record, long_energies, leakage=None, damage=None, before=(),
            edge="rise", long_by_state=None):
    """second_method on the record with ngspice replaced: each kept side state's long run
    gives the energy listed for its held state. Envelopes in before are listed ahead of
    the record's own."""
    long_by_state = long_by_state or dict(enumerate(long_energies))
    launches = [_Launch(index) for index in long_by_state]
    envelope = _envelope(None, launches, edge)
    cell_states = type("States", (), {"storage_nodes": [], "outputs": ["Q"], "cell": "cell"})()
    plan = type("Plan", (), {"envelopes": [*before, envelope], "cell_states": cell_states,
                             "netlist": None})()
    extensions = []

    def fake_pool(function, jobs, workers=None, progress=None):
        results = []
        for job in jobs:
            (run,) = job["runs"]
            extensions.append(run["extension"])
            values = {"q_vdd": -long_by_state[run["key"][0]] / VDD, "f_q": 0.0}
            record_ = {"number": 0, "error": None, "values": values}
            if damage:
                damage(record_)
            results.append({"runs": [record_], "transients": 1, "cpu_s": 1.5, "cached": False})
        return results
    monkeypatch.setattr(power.delay, "plan_cell", lambda *args, **kwargs: plan)
    monkeypatch.setattr(power.kitmod, "kit_version", lambda root: "test")
    monkeypatch.setattr(power.session, "run_pool", fake_pool)
    leakage = leakage or {index: 0.0 for index in range(10)}
    groups = power.output_groups(record, leakage, 1e-12)
    context = type("Context", (), {"root": None, "build": None, "jobs": 1})()
    corner = type("Corner", (), {"vdd": VDD, "name": "corner"})()
    result = power.second_method(context, "cell", corner, FULL, record, leakage, 1e-12, groups)
    return result, extensions


def test_second_method_compares_the_mean_over_unequal_side_states(monkeypatch):
    # Written rise_power: the mean of 30 and 10 fJ less leakage; long runs 31.5 and 10.5 fJ
    leakage = {0: 2e-9, 1: 4e-9, 5: 0.0}
    record = _energy_record([30e-15, 10e-15], 5e-15)
    result, extensions = _second(monkeypatch, record, [31.5e-15, 10.5e-15], leakage)
    window = (delay.make_run(0, _Launch(0), SLEW, LOAD, FULL, VDD, [], extension=2)["stop_ns"]
              - delay.T1_NS) * 1e-9
    written = ((30e-15 - 2e-9 * 1e-9) + (10e-15 - 4e-9 * 1e-9)) / 2 / 1e-12
    long_runs = [(31.5e-15 - 2e-9 * window) / 1e-12, (10.5e-15 - 4e-9 * window) / 1e-12]
    assert extensions == [2, 2]
    assert (result["slew"], result["load"]) == (SLEW, LOAD)
    assert result["rise"] == pytest.approx(written, rel=1e-12)
    assert result["long_runs"] == pytest.approx(long_runs, rel=1e-12)
    assert result["direct"] == pytest.approx(sum(long_runs) / 2, rel=1e-12)
    # The written mean is 4.5% from the long runs' mean, and over 30% from the first's run
    assert result["error"] == pytest.approx(abs(written - sum(long_runs) / 2) / (sum(long_runs) / 2))
    assert 0.045 < result["error"] < 0.046 and result["passed"]
    assert result["fall"] == pytest.approx(0.005)
    assert result["difference"] == pytest.approx((written - 0.005) / written, rel=1e-12)
    assert result["side_states"] == ["state 0", "state 1"]


@pytest.mark.parametrize("factor, passed", [(1 + 1e-9, True), (1 - 1e-6, False)])
def test_second_method_at_its_limit_and_just_past(monkeypatch, factor, passed):
    # Written 20 fJ; the long runs' mean is 20 / 1.05 fJ, shifted a hair either way
    mean = 20e-15 / 1.05 * factor
    result, _ = _second(monkeypatch, _energy_record([25e-15, 15e-15], 5e-15),
                        [mean + 5e-15, mean - 5e-15])
    assert result["rise"] == pytest.approx(0.020)
    assert result["passed"] is passed
    assert (result["error"] <= power.SECOND_TOLERANCE) is passed


def test_second_method_takes_the_envelope_of_its_own_when(monkeypatch):
    # sg13g2_sdfbbp_1: CLK->Q rising_edge with and without when SCE; the envelope of
    # when SCE comes first and lacks state 1
    scan = _envelope("SCE", [_Launch(0)])
    result, _ = _second(monkeypatch, _energy_record([30e-15, 10e-15], 5e-15),
                        [30e-15, 10e-15], before=[scan])
    assert result["side_states"] == ["state 0", "state 1"]
    assert result["direct"] == pytest.approx(0.020)


def test_second_method_catches_a_swapped_edge(monkeypatch):
    record = _energy_record([20e-15], 5e-15)
    groups = power.output_groups(record, {0: 0.0, 5: 0.0}, 1e-12)
    tables = groups[0]["tables"]
    tables["rise_power"], tables["fall_power"] = tables["fall_power"], tables["rise_power"]
    monkeypatch.setattr(power, "output_groups", lambda *args, **kwargs: groups)
    result, _ = _second(monkeypatch, record, [20e-15])
    assert not result["passed"] and result["fall_error"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_second_point_is_where_rise_and_fall_differ_most(reverse):
    # Q differs by 75% at (0.0186, 0.3) and Q_N by 50% at (0.0966, 0.001); the clear arc
    # differs more but is not an edge or combinational arc
    arcs = [_energy_record([20e-15], 5e-15)["arcs"][0],
            {**_energy_record([20e-15], 10e-15, point=(1, 0))["arcs"][0], "pin": "Q_N"},
            {**_energy_record([20e-15], 1e-15)["arcs"][0], "pin": "Q_N",
             "related_pin": "RESET_B", "timing_type": "clear"}]
    record = {"arcs": arcs[::-1] if reverse else arcs}
    point = power.second_point(record, power.output_groups(record, {0: 0.0, 5: 0.0}, 1e-12))
    assert (point["arc"]["pin"], point["slew"], point["load"]) == ("Q", SLEW, LOAD)
    assert point["difference"] == pytest.approx(0.75)


def test_second_point_skips_points_one_edge_lacks():
    record = _energy_record([20e-15], 5e-15)
    record["arcs"][0]["energy"]["fall"]["index_2"] = [0.001, 0.2]
    point = power.second_point(record, power.output_groups(record, {0: 0.0, 5: 0.0}, 1e-12))
    assert point["load"] == 0.001 and point["difference"] == pytest.approx(0.0)


def test_second_point_of_a_clear_arc_alone_is_held_without_a_pair():
    # A clear arc is never paired, because its two edges are different events
    record = _energy_record([20e-15], 5e-15)
    record["arcs"][0]["timing_type"] = "clear"
    point = power.second_point(record, power.output_groups(record, {0: 0.0, 5: 0.0}, 1e-12))
    assert point["difference"] is None and point["edge"] == "rise"
    assert point["written"] == pytest.approx(0.020)


def test_second_method_holds_a_falling_table_alone(monkeypatch):
    # The rise_power is left out; the largest fall_power, 10 fJ at the first point, is held
    # against a long run of the falling edge, 9.8 fJ
    record = _energy_record([20e-15], 5e-15)
    groups = power.output_groups(record, {0: 0.0, 5: 0.0}, 1e-12)
    groups[0]["tables"].pop("rise_power")
    monkeypatch.setattr(power, "output_groups", lambda *args, **kwargs: groups)
    result, _ = _second(monkeypatch, record, [], edge="fall", long_by_state={5: 9.8e-15})
    assert result["edge"] == "fall" and result["written"] == pytest.approx(0.010)
    assert (result["slew"], result["load"]) == (INDEX_1[0], INDEX_2[0])
    assert result["direct"] == pytest.approx(0.0098) and result["fall_error"] is None
    assert result["error"] == pytest.approx(0.2 / 9.8) and result["passed"]


@pytest.mark.parametrize("damage, message", [
    (lambda record: record.update(error="Error: measure  q_vdd  failed"),
     "state 0, CLK rises: Error: measure  q_vdd"),
    (lambda record: record["values"].pop("q_vdd"), "state 0, CLK rises: no q_vdd"),
    (lambda record: record["values"].pop("f_q"), "state 0, CLK rises: no f_q"),
])
def test_second_method_with_a_failed_or_garbled_long_run_fails(monkeypatch, damage, message):
    with pytest.raises(power.PowerError, match=message):
        _second(monkeypatch, _energy_record([20e-15], 5e-15), [20e-15], damage=damage)
