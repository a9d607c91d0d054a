# ----------------------------------------------------------------------------
# test_clock_gate.py    Clock gate side states, pulse criterion, non-seq checks
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import kit, shipped
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, planning, searching
from cutoff_leakage_audit.timing.planning import ConstraintError

SLOW = "slow_1p08V_125C"
GATE = "sg13g2_slgcp_1"
SCAN = "sg13g2_sdfbbp_1"
VDD = 1.08


@pytest.fixture(scope="module")
def cell(kit_root, cell_states):
    def build(name):
        found, path = cell_states(name)
        liberty = kit.liberty_file(kit_root, SLOW)
        checks, skipped = planning.kit_checks(liberty, name)
        return SimpleNamespace(states=found, path=path, checks=checks, skipped=skipped,
                               network=SwitchNetwork(read_subckt(path, name)),
                               gate=planning.gate_pins(shipped.read_cell(liberty, name)))
    return build


def _sides(item, pin, timing_type, edge):
    (check,) = [check for check in item.checks if check.pin == pin and check.timing_type == timing_type]
    return planning.scenarios(item.network, item.states, check, edge, item.gate)


# ============================================================================
# Side states of the clock gate
# ============================================================================

def test_gate_pins_of_the_kit(cell):
    assert cell(GATE).gate == {"clock": "CLK", "output": "GCLK"}
    assert cell("sg13g2_dfrbp_1").gate is None


@pytest.mark.parametrize("pin, timing_type, edge, enabled, launch", [
    ("GATE", "setup_rising", "rise", True, 1),      # enable before the clock: a pulse
    ("GATE", "setup_rising", "fall", False, 0),     # disable before the clock: none
    ("GATE", "hold_rising", "rise", False, 0),      # enable after the clock: none
    ("GATE", "hold_rising", "fall", True, 0),       # disable after the clock: a pulse
    ("SCE", "setup_rising", "rise", True, 1),
    ("SCE", "hold_rising", "fall", True, 0),
])
def test_setup_and_hold_judge_the_clock_pulse(cell, pin, timing_type, edge, enabled, launch):
    (side,) = _sides(cell(GATE), pin, timing_type, edge)
    assert side.cycle["enabled"] is enabled and side.cycle["fall"] is None
    assert side.edges[side.cycle["rise"]] == planning.Edge("CLK", True)
    assert side.launch == launch
    assert side.changing == ({"GCLK": True} if enabled else {})
    assert side.final == {"GCLK": 0}
    other = {"GATE": "SCE", "SCE": "GATE"}[pin]
    assert side.start.inputs[other] == 0 and side.start.inputs["CLK"] == 0


def test_pulse_widths_of_the_clock(cell):
    high = _sides(cell(GATE), "CLK", "min_pulse_width", "rise")
    assert len(high) == 3
    assert all(side.cycle == {"rise": 0, "fall": 1, "enabled": True, "clock": "CLK",
                              "output": "GCLK"} for side in high)
    low = _sides(cell(GATE), "CLK", "min_pulse_width", "fall")
    disabled = [side for side in low if not side.cycle["enabled"]]
    assert len(low) == 7 and len(disabled) == 1
    (side,) = disabled
    assert side.start.inputs == {"CLK": 1, "GATE": 0, "SCE": 0} and side.start.outputs == {"GCLK": 1}
    assert side.changing == {"GCLK": False} and side.cycle["fall"] is None


def test_flip_flop_side_states_are_unchanged_without_a_gate(cell):
    item = cell("sg13g2_dfrbp_1")
    (check,) = [check for check in item.checks if check.pin == "D" and check.timing_type == "setup_rising"]
    (side,) = planning.scenarios(item.network, item.states, check, "rise")
    assert side.cycle is None and "cycle" not in side.spec()


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_of_unequal_gate_side_states_in_both_orders(cell, reverse):
    sides = _sides(cell(GATE), "CLK", "min_pulse_width", "fall")[:2]
    check = sides[0].check
    values = {0: {(0.1, None): 0.150, (0.5, None): 0.420},
              1: {(0.1, None): 0.160, (0.5, None): 0.400}}
    if reverse:
        values = {0: values[1], 1: values[0]}
    table = planning.TablePlan(check, "fall", sides, [0.1, 0.5], None, values)
    table.order = planning.rank({which: found[(0.5, None)] for which, found in values.items()})
    assert table.value((0.1, None)) == 0.160 and table.value((0.5, None)) == 0.420


# ============================================================================
# Trial of a clock gate: the clock's fall a high time after its rise
# ============================================================================

CONVENTIONS = SimpleNamespace(output_threshold={"rise": 0.5, "fall": 0.5})


def test_setup_trial_appends_the_clock_fall(cell):
    item = cell(GATE)
    (side,) = _sides(item, "GATE", "setup_rising", "rise")
    ramps = [0.031, 0.031, 0.031]
    drive = searching.Drive(item.states.inputs, VDD, 125.0)
    initial = {node["param"]: 0 for node in delay.initial_nodes(item.states)}
    refs = {"GCLK": 0.100, "fall:GCLK": 0.120, "up:GCLK": 0.400}
    lines, times = searching.trial_commands(side, 0.2, ramps, refs, CONVENTIONS, drive, initial,
                                            item.states.outputs)
    rise = searching.PAD_NS + 0.031 / 2 + 0.2
    assert times["launch"] == pytest.approx(rise)
    fall = rise + searching.high_time(0.031)
    assert fall == pytest.approx(rise + 0.031 + 0.5)
    assert times["stop"] == pytest.approx(fall + 0.031 / 2 + 1.1 * 0.120 + searching.SETTLE_NS)
    assert f"alterparam tc_clk={fall - 0.031 / 2:.9g}n" in lines
    assert f"alterparam td_clk={fall + 0.031 / 2:.9g}n" in lines
    names = [line.split()[2] for line in lines if line.startswith("meas")]
    assert names == ["x_gclk", "f_gclk", "p_gclk", "u_gclk", "d_gclk"]


def test_low_pulse_trial_gives_the_clock_three_ramps(cell):
    # The deck's sources have two ramps, so the clock is altered after the reset
    item = cell(GATE)
    side = next(side for side in _sides(item, "CLK", "min_pulse_width", "fall")
                if not side.cycle["enabled"])
    ramps = [0.031, 0.031, 0.031]
    drive = searching.Drive(item.states.inputs, VDD, 125.0)
    initial = {node["param"]: 0 for node in delay.initial_nodes(item.states)}
    lines, times = searching.trial_commands(side, 0.3, ramps, {"GCLK": 0.1}, CONVENTIONS, drive,
                                            initial, item.states.outputs)
    rise = searching.PAD_NS + 0.031 / 2 + 0.3
    fall = rise + searching.high_time(0.031)
    assert lines.index("reset") < lines.index(next(line for line in lines
                                                   if line.startswith("alter @VCLK")))
    (source,) = [line for line in lines if line.startswith("alter @VCLK")]
    assert source.endswith(f"{fall - 0.031 / 2:.9g}n 1.08 {fall + 0.031 / 2:.9g}n 0 ]")
    assert not any(line.startswith("alterparam ta_clk") for line in lines)
    names = [line.split()[2] for line in lines if line.startswith("meas")]
    assert names == ["x_gclk", "f_gclk", "g_gclk"]


def test_three_ramps_make_points_and_two_keep_the_deck_parameters():
    assert searching.wave(0, [(0.1, 0.2, 1), (0.5, 0.6, 0)]) == searching.pwl(0, [(0.1, 0.2, 1),
                                                                              (0.5, 0.6, 0)])
    points = searching.wave(1, [(0.1, 0.2, 0), (0.3, 0.4, 1), (1.0, 1.1, 0)])
    assert points[-2:] == ((1.0, 1), (1.1, 0)) and points[0] == (0.0, 1)
    with pytest.raises(ConstraintError, match="starts before"):
        searching.wave(1, [(0.1, 0.2, 0), (0.3, 0.4, 1), (0.35, 0.5, 0)])


# ============================================================================
# Pulse criterion at its limits
# ============================================================================

ENABLED = {"rise": 1, "fall": None, "enabled": True, "clock": "CLK", "output": "GCLK"}
DISABLED = {**ENABLED, "enabled": False}
REFS = {"GCLK": 0.1, "fall:GCLK": 0.1, "up:GCLK": 0.400}


def _enabled(peak=1.0, up=1.0):
    return {"p_gclk": peak * VDD, "u_gclk": 1.0e-9, "d_gclk": (1.0 + up * 0.400) * 1e-9}


@pytest.mark.parametrize("peak, passed", [(0.89, False), (0.91, True)])
def test_enabled_pulse_peaking_at_89_and_91_percent(peak, passed):
    verdict, reason = searching.judge_pulse(ENABLED, _enabled(peak=peak), set(), REFS, VDD)
    assert verdict is passed
    assert passed or reason.startswith(searching.PULSE_REASON)


@pytest.mark.parametrize("share, passed", [(0.89, False), (0.91, True)])
def test_enabled_pulse_89_and_91_percent_as_long_as_the_reference(share, passed):
    verdict, reason = searching.judge_pulse(ENABLED, _enabled(up=share), set(), REFS, VDD)
    assert verdict is passed
    assert passed or "under 360.00 ps" in reason


@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_disabled_cycle_reaching_9_and_11_percent(share, passed):
    verdict, reason = searching.judge_pulse(DISABLED, {"g_gclk": share * VDD}, set(), REFS, VDD)
    assert verdict is passed
    assert passed or "glitched" in reason


def test_pulse_width_is_judged_on_its_peak_alone():
    # A pulse width's own high time is its x, so no reference of the same high time exists
    cycle = {**ENABLED, "rise": 0, "fall": 1}
    verdict, _ = searching.judge_pulse(cycle, _enabled(up=0.5), set(), {"GCLK": 0.1}, VDD)
    assert verdict is True


@pytest.mark.parametrize("measured, missing, message", [
    ({"p_gclk": VDD, "u_gclk": 1e-9}, set(), "no value of d_gclk"),
    ({}, set(), "no value of g_gclk"),
])
def test_missing_pulse_measure_is_an_error(measured, missing, message):
    cycle = DISABLED if "g_" in message else ENABLED
    with pytest.raises(ConstraintError, match=message):
        searching.judge_pulse(cycle, measured, missing, REFS, VDD)


def test_pulse_that_never_reached_90_percent_fails():
    measured = {"p_gclk": 0.95 * VDD}
    verdict, reason = searching.judge_pulse(ENABLED, measured, {"u_gclk", "d_gclk"}, REFS, VDD)
    assert verdict is False and "both ways" in reason


@pytest.mark.spice
def test_setup_of_gate_in_ngspice(kit_root, ngspice, slow_corner, cell, tmp_path):
    # GATE rising 0.5 ns before the clock passes a full pulse; rising 0.3 ns after it
    # leaves the cycle disabled, so the trial fails
    item = cell(GATE)
    (side,) = _sides(item, "GATE", "setup_rising", "rise")
    point = (0.0186, 0.0186)
    job = {"root": kit_root, "build": tmp_path, "cell_states": item.states, "corner": slow_corner,
           "netlist": item.path, "kit_version": "test", "scenario": side,
           "conventions": delay.read_conventions(kit.read_header(slow_corner.liberty)),
           "index_1": [0.0186, 0.5164], "index_2": [0.0186, 0.5164], "known": {},
           "points": [list(point)], "windows": {point: (-0.3, 0.5, True)}, "tag": "gate"}
    result = searching.characterise(job)
    assert result["error"] is None
    (search,) = result["searches"]
    assert search["error"] is None and search["value"] is None and search["trials"] == 2


# ============================================================================
# Non-sequential setup and hold of the scan flip-flop
# ============================================================================

def test_non_sequential_checks_are_built(cell):
    item = cell(SCAN)
    assert not any("non_seq" in text for text in item.skipped)
    setup = _sides(item, "SET_B", "non_seq_setup_rising", "rise")
    hold = _sides(item, "SET_B", "non_seq_hold_rising", "rise")
    assert len(setup) == 16 and len(hold) == 16

    # Both pins low hold Q high; released in the setup's order, the clear wins
    for side in setup:
        assert side.start.inputs["SET_B"] == 0 and side.start.inputs["RESET_B"] == 0
        assert side.edges == [planning.Edge("SET_B", True), planning.Edge("RESET_B", True)]
        assert side.launch == 0 and side.changing == {"Q": False, "Q_N": True}
        assert side.final == {"Q": 0, "Q_N": 1}

    # In the hold's order the preset is released last and Q stays high
    for side in hold:
        assert side.edges == [planning.Edge("RESET_B", True), planning.Edge("SET_B", True)]
        assert side.changing == {} and side.final == {"Q": 1, "Q_N": 0}


# ============================================================================
# Trials that only the pulse criterion rejected
# ============================================================================

@pytest.mark.parametrize("reverse", [False, True])
def test_pulse_rejects_are_summed_per_side_state_and_point(reverse):
    from cutoff_leakage_audit.timing import constraint
    sides = [SimpleNamespace(label="first"), SimpleNamespace(label="second")]
    found = [(0, (0.1, 0.2), [0.01, 0.02]), (1, (0.1, 0.2), [0.03]),
             (0, (0.1, 0.2), [0.04, 0.05, 0.06]), (1, (0.5, None), [0.07, 0.08])]
    table = SimpleNamespace(scenarios=sides, pulse_rejects=found[::-1] if reverse else found)
    result = constraint.pulse_rejects(table)
    assert result["trials"] == 8
    assert result["at"] == [{"side_state": "first", "point": [0.1, 0.2], "trials": 5},
                            {"side_state": "second", "point": [0.5], "trials": 2},
                            {"side_state": "second", "point": [0.1, 0.2], "trials": 1}]
