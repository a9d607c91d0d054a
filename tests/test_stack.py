# ----------------------------------------------------------------------------
# test_stack.py    Off series stacks, lone devices and the hand check
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from cutoff_leakage_audit import netlist, stack, states

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"
RESET = {"CLK": 0, "D": 0, "RESET_B": 0}


def _subckt(path, cell=CELL):
    return netlist.read_subckt(path, cell)


def _unequal_state():
    return states.State(cell="stack_unequal", index=0, inputs={"A": 0, "B": 0},
                        outputs={"Y": 1, "Z": 1}, storage={},
                        nodes={"Y": 1, "Z": 1, "n1": None, "n2": None})


@pytest.fixture(scope="module")
def measured(kit_root, ngspice, slow_corner, cell_states, tmp_path_factory):
    found, path = cell_states(CELL)
    build = tmp_path_factory.mktemp("stack")
    table = stack.stack_table(kit_root, build, found, slow_corner, path, use_cache=False)
    return found, path, build, table


# ============================================================================
# Switch-level stacks
# ============================================================================

def test_reset_states_hold_the_xn12_xn13_stack(cell_states):
    found, path = cell_states(CELL)
    subckt = _subckt(path)
    reset = [state for state in found.states if state.inputs["RESET_B"] == 0]
    assert len(reset) == 4
    for state in reset:
        assert state.nodes["net2"] == 1 and state.nodes["net5"] == 0
        stacks, singles = stack.find_stacks(subckt, state)
        found_stacks = [item for item in stacks if item.devices == ["XN12", "XN13"]]
        assert len(found_stacks) == 1
        item = found_stacks[0]
        assert (item.kind, item.high, item.low, item.inner) == ("n", "net2", "VSS", ["net11"])
        assert not {"XN12", "XN13"} & {single.device for single in singles}


def test_some_states_have_no_stack_through_xn13(cell_states):
    found, path = cell_states(CELL)
    subckt = _subckt(path)
    without = [state for state in found.states
               if not any("XN13" in item.devices for item in stack.find_stacks(subckt, state)[0])]
    assert without
    assert all(state.inputs["RESET_B"] == 1 for state in without)


def test_stack_devices_are_off_and_singles_span_the_rails(cell_states):
    found, path = cell_states(CELL)
    subckt = _subckt(path)
    devices = {device.name: device for device in subckt.devices}
    for state in found.states:
        levels = stack.node_levels(subckt, state)
        stacks, singles = stack.find_stacks(subckt, state)
        for item in stacks:
            assert len(item.devices) >= 2
            assert (levels[item.high], levels[item.low]) == (1, 0)
            for name in item.devices:
                device = devices[name]
                assert device.kind == item.kind
                assert levels[device.gate] == 1 - stack.ON_LEVEL[device.kind]
            assert all(levels[node] is None for node in item.inner)
        for single in singles:
            assert (levels[single.high], levels[single.low]) == (1, 0)


def test_three_device_stack_in_reset(cell_states):
    found, path = cell_states(CELL)
    state = next(state for state in found.states if state.inputs == RESET)
    stacks, _ = stack.find_stacks(_subckt(path), state)
    chains = {tuple(item.devices): (item.high, item.low) for item in stacks}
    assert chains[("XN5", "XN6", "XN7")] == ("net6", "VSS")
    assert chains[("XN0", "XN1")] == ("Db", "VSS")


# ============================================================================
# Picks in both orders
# ============================================================================

def test_lone_device_takes_the_widest_in_both_orders():
    subckt = _subckt(CASES / "stack_unequal.sp", "stack_unequal")
    stacks, singles = stack.find_stacks(subckt, _unequal_state())
    assert {tuple(item.devices): item.lone for item in stacks} == {
        ("XN1", "XN2"): "XN1",
        ("XN3", "XN4"): "XN4",
    }
    assert singles == []
    wide, narrow = stack.find_device(subckt, "XN1"), stack.find_device(subckt, "XN2")
    assert stack.lone_pattern([wide, narrow]) is wide
    assert stack.lone_pattern([narrow, wide]) is wide


def test_largest_single_in_both_orders():
    small = {"device": "XN1", "current": 1e-12}
    large = {"device": "XP1", "current": 3e-12}
    assert stack.largest_single([small, large]) is large
    assert stack.largest_single([large, small]) is large
    assert stack.largest_single([]) is None


# ============================================================================
# Garbled or missing input
# ============================================================================

def test_unknown_device_name_raises(kit_root, slow_corner, cell_states, tmp_path):
    found, path = cell_states(CELL)
    subckt = _subckt(path)
    with pytest.raises(stack.StackError, match="no device 'XN99'"):
        stack.find_device(subckt, "XN99")
    with pytest.raises(stack.StackError, match="no device 'XN99'"):
        stack.subthreshold_fit(kit_root, tmp_path, slow_corner, subckt, "XN99")
    assert not (tmp_path / "run").exists()


@pytest.mark.spice
def test_unknown_stack_raises(measured):
    found, _, _, table = measured
    reset = next(state for state in found.states if state.inputs == RESET)
    with pytest.raises(stack.StackError, match="no stack XN12/XN99"):
        stack.find_stack(table, reset.index, ["XN12", "XN99"])
    with pytest.raises(stack.StackError, match="no stack XN13/XN12"):
        stack.find_stack(table, reset.index, ["XN13", "XN12"])
    with pytest.raises(stack.StackError, match="no state 99"):
        stack.find_stack(table, 99, ["XN12", "XN13"])


def test_netlist_without_the_cell_raises(kit_root, slow_corner, cell_states, tmp_path):
    found, _ = cell_states(CELL)
    with pytest.raises(netlist.NetlistError, match="has no .subckt"):
        stack.stack_table(kit_root, tmp_path, found, slow_corner, CASES / "stack_other_cell.sp")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        stack.stack_table(kit_root, tmp_path, found, slow_corner, CASES / "stack_missing.sp")


def test_garbled_netlist_raises():
    with pytest.raises(netlist.NetlistError, match="stack_garbled.sp:6"):
        _subckt(CASES / "stack_garbled.sp", "stack_garbled")


def test_state_without_a_node_raises():
    subckt = _subckt(CASES / "stack_unequal.sp", "stack_unequal")
    state = _unequal_state()
    del state.nodes["n1"]
    with pytest.raises(stack.StackError, match="no level for n1"):
        stack.find_stacks(subckt, state)


@pytest.mark.spice
def test_failed_session_raises_and_is_not_cached(kit_root, ngspice, slow_corner, cell_states,
                                                 tmp_path):
    found, path = cell_states(CELL)
    corner = dataclasses.replace(slow_corner, section="mos_missing")
    with pytest.raises(stack.StackError, match="exited with code"):
        stack.stack_table(kit_root, tmp_path, found, corner, path)
    assert not list((tmp_path / "cache").glob("*.json"))


@pytest.mark.spice
def test_garbled_output_raises(measured, slow_corner):
    found, path, build, _ = measured
    subckt = _subckt(path)
    plans, _ = stack.plan_states(subckt, found)
    log = build / "run" / f"{CELL}__{slow_corner.name}__stack" / "deck.log"
    text = log.read_text()
    stack.parse_stacks(text, subckt, found, slow_corner, plans)

    # One printed current dropped
    lines = text.splitlines()
    dropped = [line for line in lines if not line.startswith("@n.xdut.xn13.")]
    assert len(dropped) < len(lines)
    with pytest.raises(stack.StackError, match=r"printed no @n\.xdut\.xn13"):
        stack.parse_stacks("\n".join(dropped), subckt, found, slow_corner, plans)

    # An error line, and a session cut before its end
    with pytest.raises(stack.StackError, match="singular matrix"):
        stack.parse_stacks(text + "\nError: singular matrix\n", subckt, found, slow_corner, plans)
    with pytest.raises(stack.StackError, match="ended early"):
        stack.parse_stacks(text.replace("@@ end", ""), subckt, found, slow_corner, plans)


# ============================================================================
# Measured stacks
# ============================================================================

@pytest.mark.spice
def test_measured_stacks_leak_less_than_lone_devices(measured):
    _, _, _, table = measured
    assert table["temp"] == 125 and not table["cached"]
    factors = {}
    for record in table["states"]:
        for item in record["stacks"]:
            assert 0 < item["current"] < item["lone_current"]
            assert item["factor"] > 1
            # A 1 passed through an nmos (net9 via XN5) sits a threshold low
            assert 0.8 * table["vdd"] < item["vds"] < 1.001 * table["vdd"]
            for voltage in item["inner_voltages"].values():
                assert 0 < voltage < table["vdd"]
            # Inner-node junctions add to the device away from the body rail only
            currents = item["device_currents"]
            assert item["current"] == max(currents.values())
            assert max(currents.values()) / min(currents.values()) < 1.2
            factors[tuple(item["devices"])] = item["factor"]
        for single in record["singles"]:
            assert single["current"] > 0
    assert factors[("XN5", "XN6", "XN7")] > factors[("XN12", "XN13")]


@pytest.mark.spice
def test_measured_factor_agrees_with_hand_calculation(measured, kit_root, slow_corner):
    # Measured 3.80, by hand 3.57: the compact form leaves out the body effect
    # on the upper device, so it sits about 7 % low, inside HAND_AGREEMENT (1.25).
    found, path, build, table = measured
    reset = next(state for state in found.states if state.inputs == RESET)
    item = stack.find_stack(table, reset.index, ["XN12", "XN13"])
    assert item["factor"] > 1

    fit = stack.subthreshold_fit(kit_root, build, slow_corner, _subckt(path), item["lone_size"])
    assert fit["vt"] == pytest.approx(0.03431, rel=1e-3)
    assert 1.0 < fit["n"] < 2.0
    assert 0.0 < fit["eta"] < 0.2
    assert fit["worst_log_residual"] < 0.1
    hand = stack.hand_factor(fit, item["vds"])
    assert hand["factor"] > 1
    assert stack.agrees(item["factor"], hand["factor"])
    assert hand["vx"] == pytest.approx(item["inner_voltages"]["net11"], rel=0.25)


@pytest.mark.spice
def test_hand_check_catches_a_swapped_device_and_a_factor_of_two(measured, kit_root, slow_corner):
    found, path, build, table = measured
    reset = next(state for state in found.states if state.inputs == RESET)
    item = stack.find_stack(table, reset.index, ["XN12", "XN13"])
    subckt = _subckt(path)
    nmos = stack.subthreshold_fit(kit_root, build, slow_corner, subckt, "XN12")
    pmos = stack.subthreshold_fit(kit_root, build, slow_corner, subckt, "XP10")
    hand = stack.hand_factor(nmos, item["vds"])
    swapped = stack.hand_factor(pmos, item["vds"])
    assert not stack.agrees(item["factor"], swapped["factor"])
    assert not stack.agrees(2 * item["factor"], hand["factor"])
    assert not stack.agrees(item["factor"] / 2, hand["factor"])


@pytest.mark.spice
def test_cached_table_and_markdown(measured, kit_root, slow_corner):
    found, path, build, table = measured
    again = stack.stack_table(kit_root, build, found, slow_corner, path)
    assert again["cached"]
    assert again["states"] == table["states"]

    text = stack.markdown(table)
    assert text.startswith(f"#### {CELL} at {slow_corner.name}")
    rows = [line for line in text.splitlines() if line.startswith("| ") and "XN12 / XN13" in line]
    assert len(rows) == 4
    assert "single off devices, largest" in text


@pytest.mark.spice
def test_cold_stack_with_disagreeing_ends_gives_no_factor(kit_root, ngspice, slow_corner,
                                                          cell_states, tmp_path):
    # At mos_ss and -40 C the inner node net9 of XN5/XN6 is fed by more than
    # XN5's channel: XN5 carries about 3 aA, XN6 about 530 aA.
    found, path = cell_states("sg13g2_dfrbp_1")
    cold = dataclasses.replace(slow_corner, temp=-40.0)
    state = next(item for item in found.states
                 if item.inputs == {"CLK": 0, "D": 0, "RESET_B": 1} and item.outputs["Q"] == 0)
    table = stack.stack_table(kit_root, tmp_path, found, cold, path)
    record = next(item for item in table["states"] if item["index"] == state.index)
    item = next(entry for entry in record["stacks"] if entry["devices"] == ["XN5", "XN6"])
    assert item["end_spread"] > stack.END_AGREEMENT
    assert item["factor"] is None
    assert "not given" in stack.markdown(table)


# Hand calculation at the edge of its range
def test_hand_calculation_refuses_zero_and_negative_drain_voltage():
    fit = {"n": 1.33, "vt": 0.0343, "eta": 0.047, "i_zero": 5e-11}
    for vds in (0.0, -0.1):
        with pytest.raises(stack.StackError, match="positive drain-source voltage"):
            stack.hand_factor(fit, vds)
    assert stack.hand_factor(fit, 1e-3)["factor"] > 1.0
