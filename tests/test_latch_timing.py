# ----------------------------------------------------------------------------
# test_latch_timing.py    Latch arcs, side states and pass criterion
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import kit, shipped, states
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, planning, searching
from cutoff_leakage_audit.timing.planning import ConstraintError

from latch_cells import make_states

SLOW = "slow_1p08V_125C"
HIGH = "sg13g2_dlhq_1"
LOW = "sg13g2_dllrq_1"


@pytest.fixture(scope="module")
def latch(kit_root, cell_states):
    """Network, states, output arcs, constraint checks and logic group of a kit latch."""
    def build(cell):
        found, path = cell_states(cell)
        liberty = kit.liberty_file(kit_root, SLOW)
        checks, _ = planning.kit_checks(liberty, cell)
        return SimpleNamespace(states=found, path=path,
                               network=SwitchNetwork(read_subckt(path, cell)),
                               arcs={arc.name: arc for arc in delay.kit_arcs(liberty, cell)},
                               checks=checks, storage=shipped.read_cell(liberty, cell).storage)
    return build


def _by_edge(item, arc):
    return {edge: delay.launches(item.network, item.states, arc, edge, item.storage)
            for edge in arc.edges}


# ============================================================================
# Output arcs and their timing types
# ============================================================================

@pytest.mark.parametrize("cell, expected", [
    (HIGH, {"D->Q combinational": ("combinational", "positive_unate", {"rise": 1, "fall": 1}),
            "GATE->Q rising_edge": ("rising_edge", "non_unate", {"rise": 1, "fall": 1})}),
    (LOW, {"D->Q combinational": ("combinational", "positive_unate", {"rise": 1, "fall": 1}),
           "GATE_N->Q falling_edge": ("falling_edge", "non_unate", {"rise": 1, "fall": 1}),
           "RESET_B->Q clear": ("clear", "positive_unate", {"fall": 3}),
           "RESET_B->Q preset": ("combinational_rise", "positive_unate", {"rise": 1})}),
])
def test_latch_arcs_as_the_function_gives_them(latch, cell, expected):
    item = latch(cell)
    assert set(item.arcs) == set(expected)
    for name, (written, sense, counts) in expected.items():
        arc = item.arcs[name]
        by_edge = _by_edge(item, arc)
        assert {edge: len(found) for edge, found in by_edge.items()} == counts, name
        assert delay.timing_sense(arc, by_edge) == sense, name
        assert delay.function_type(arc, item.storage, by_edge) == written, name


def test_release_of_reset_launches_q_through_the_open_latch(latch):
    item = latch(LOW)
    (launch,) = delay.launches(item.network, item.states, item.arcs["RESET_B->Q preset"], "rise")
    assert launch.start.inputs == {"D": 1, "GATE_N": 0, "RESET_B": 0}
    assert launch.rising and launch.outputs == {"Q": True}


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"])
def test_asynchronous_arcs_of_flip_flops_keep_their_types(latch, cell):
    item = latch(cell)
    for name, arc in item.arcs.items():
        assert delay.function_type(arc, item.storage, _by_edge(item, arc)) == arc.timing_type, name


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_transparent_arc_starts_with_the_latch_open(latch, cell):
    item = latch(cell)
    open_level = {HIGH: ("GATE", 1), LOW: ("GATE_N", 0)}[cell]
    for edge in ("rise", "fall"):
        (launch,) = delay.launches(item.network, item.states, item.arcs["D->Q combinational"], edge)
        assert launch.start.inputs[open_level[0]] == open_level[1]
        assert launch.outputs == {"Q": edge == "rise"}


class _Launch:
    def __init__(self, number):
        self.key, self.label = (number, "D", True), f"side state {number}"


@pytest.mark.parametrize("slower", [0, 1])
def test_transparent_arc_keeps_the_slower_side_state_in_both_orders(latch, monkeypatch, slower):
    arc = latch(HIGH).arcs["D->Q combinational"]
    launches = [_Launch(0), _Launch(1)]
    index = [0.0186, 0.0966, 0.2517, 0.5164, 0.9519, 1.5, 2.5074]
    series = {}
    for number, launch in enumerate(launches):
        scale = 1.10 if number == slower else 1.0
        series[launch.key] = delay.Series(launch, {
            (a, b): {"d_q": scale * (0.2 + a + 10 * b), "s_q": 0.1 + a}
            for a in index for b in index})
    envelope = delay.Envelope(arc, "rise", list(launches), [], index, index)
    plan = SimpleNamespace(template=SimpleNamespace(index_1=index, index_2=index),
                           envelopes=[envelope], series=series)
    monkeypatch.setattr(delay, "_simulate", lambda *args: None)
    delay.rank(None, [plan])
    assert envelope.kept == [launches[slower]]
    envelope.kept = list(launches)
    assert envelope.table(series, 0).values[2][3] == pytest.approx(1.10 * (0.2 + 0.2517 + 5.164))


# ============================================================================
# Constraint side states: the launching edge moves Q in the right order
# ============================================================================

def _check(item, pin, timing_type):
    (check,) = [check for check in item.checks if check.pin == pin and check.timing_type == timing_type]
    return check


def test_setup_of_the_open_latch_is_launched_by_d(latch):
    item = latch(HIGH)
    (side,) = planning.scenarios(item.network, item.states, _check(item, "D", "setup_falling"), "rise")
    assert side.start.inputs == {"D": 0, "GATE": 1} and side.launch == 0
    assert side.edges == [planning.Edge("D", True), planning.Edge("GATE", False)]
    assert side.changing == {"Q": True} and side.final == {"Q": 1}


def test_hold_of_the_closed_latch_moves_nothing(latch):
    item = latch(HIGH)
    (side,) = planning.scenarios(item.network, item.states, _check(item, "D", "hold_falling"), "fall")
    assert side.edges == [planning.Edge("GATE", False), planning.Edge("D", False)]
    assert side.changing == {} and side.final == {"Q": 1}


def test_recovery_is_launched_by_the_release_of_reset(latch):
    item = latch(LOW)
    (side,) = planning.scenarios(item.network, item.states,
                                 _check(item, "RESET_B", "recovery_rising"), "rise")
    assert side.start.inputs == {"D": 1, "GATE_N": 0, "RESET_B": 0} and side.start.outputs == {"Q": 0}
    assert side.edges[side.launch] == planning.Edge("RESET_B", True)
    assert side.before_launch is side.start and side.changing == {"Q": True}

    # The launch time is the release's 50% point, the closing edge x later
    drive = searching.Drive(item.states.inputs, 1.08, 125.0)
    conventions = SimpleNamespace(output_threshold={"rise": 0.5, "fall": 0.5})
    initial = {node["param"]: 0 for node in delay.initial_nodes(item.states)}
    _, times = searching.trial_commands(side, 0.2, [0.031, 0.031], {"Q": 0.3}, conventions, drive,
                                        initial, item.states.outputs)
    assert times["launch"] == pytest.approx(searching.PAD_NS + 0.031 / 2)
    assert times["stop"] == pytest.approx(times["launch"] + 0.2 + 0.031 / 2 + 1.1 * 0.3
                                          + searching.SETTLE_NS)


def test_removal_keeps_q_low_and_the_pulse_of_the_open_gate_moves_it(latch):
    item = latch(LOW)
    (side,) = planning.scenarios(item.network, item.states,
                                 _check(item, "RESET_B", "removal_rising"), "rise")
    assert side.changing == {} and side.final == {"Q": 0}
    pulses = planning.scenarios(item.network, item.states,
                                _check(item, "GATE_N", "min_pulse_width"), "fall")
    assert len(pulses) == 2
    for pulse in pulses:
        assert pulse.start.outputs == {"Q": 1 - pulse.start.inputs["D"]} and pulse.launch == 0
        assert pulse.changing == {"Q": pulse.start.inputs["D"] == 1}


@pytest.mark.spice
def test_recovery_trial_in_ngspice(kit_root, ngspice, slow_corner, latch, tmp_path):
    # The release 0.5 ns before the latch closes stores the 1 that it launches; a release
    # 0.3 ns after the latch has closed leaves Q low, so the trial fails
    item = latch(LOW)
    (side,) = planning.scenarios(item.network, item.states,
                                 _check(item, "RESET_B", "recovery_rising"), "rise")
    point = (0.0186, 0.0186)
    job = {"root": kit_root, "build": tmp_path, "cell_states": item.states, "corner": slow_corner,
           "netlist": item.path, "kit_version": "test", "scenario": side,
           "conventions": delay.read_conventions(kit.read_header(slow_corner.liberty)),
           "index_1": [0.0186, 0.5164], "index_2": [0.0186, 0.5164], "known": {},
           "points": [list(point)], "windows": {point: (-0.3, 0.5, True)}, "tag": "recovery"}
    result = searching.characterise(job)
    assert result["error"] is None
    (search,) = result["searches"]
    assert search["error"] is None and search["value"] is None and search["trials"] == 2


# ============================================================================
# Pass criterion on latch trials
# ============================================================================

VDD = 1.08
CONVENTIONS = SimpleNamespace(output_threshold={"rise": 0.5, "fall": 0.5})
TIMES = {"launch": 1.0, "stop": 3.0}
REFERENCE_NS = 0.250


@pytest.mark.parametrize("pushout, passed", [(0.099, True), (0.101, False)])
def test_latch_delay_pushed_out_at_the_limit_and_just_past(latch, pushout, passed):
    item = latch(HIGH)
    (side,) = planning.scenarios(item.network, item.states, _check(item, "D", "setup_falling"), "rise")
    measured = {"x_q": (TIMES["launch"] + REFERENCE_NS * (1 + pushout)) * 1e-9, "f_q": VDD}
    verdict, reason, _ = searching.judge(side, measured, set(), TIMES, {"Q": REFERENCE_NS}, VDD,
                                      CONVENTIONS)
    assert verdict is passed
    assert passed or "late" in reason


@pytest.mark.parametrize("cell, pin, timing_type, edge", [
    (HIGH, "D", "hold_falling", "fall"),            # Q held high
    (HIGH, "D", "hold_falling", "rise"),            # Q held low
    (LOW, "RESET_B", "removal_rising", "rise"),     # Q held low by the reset
])
@pytest.mark.parametrize("share", [0.49, 0.51])
def test_output_that_must_not_move_at_49_and_51_percent(latch, cell, pin, timing_type, edge, share):
    item = latch(cell)
    (side,) = planning.scenarios(item.network, item.states, _check(item, pin, timing_type), edge)
    level = side.final["Q"]
    extreme = VDD * (share if level == 0 else 1 - share)
    verdict, reason, _ = searching.judge(side, {"m_q": extreme, "f_q": VDD * level}, set(), TIMES,
                                      {}, VDD, CONVENTIONS)
    assert verdict is (share < 0.5)
    assert verdict or "disturbed" in reason


# ============================================================================
# A latch whose netlist stores no value
# ============================================================================

def _stateless():
    return states.CellStates(cell="test_latch", inputs=["D", "EN"], outputs=["Q"], storage_sets=[],
                             states=make_states(), dropped=[], internal=[],
                             ports=["D", "EN", "Q", "VDD", "VSS"])


def test_latch_without_storage_is_refused_by_name(monkeypatch):
    monkeypatch.setattr(states, "load", lambda context, cell: _stateless())
    with pytest.raises(delay.TimingError, match="test_latch: the netlist stores no value"):
        delay.plan_cell(None, "test_latch", None)
    with pytest.raises(ConstraintError, match="test_latch: the netlist stores no value"):
        planning.plan_cell(None, "test_latch", None)
