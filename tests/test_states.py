# ----------------------------------------------------------------------------
# test_states.py    Storage loops, static states and the function check
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit import kit, netlist, shipped, states

EXPECTED = {
    "sg13g2_dfrbp_1":  ([["net2", "net4", "net5", "net6"]], 12),
    "sg13g2_dfrbpq_2": ([["net2", "net4", "net5", "net6"]], 12),
    "sg13g2_sdfbbp_1": ([["DbLatchM", "DbbTG"], ["DbbLatch2", "pre_q"]], 80),
    "sg13g2_dlhq_1":   ([["qint", "qint_b"]], 6),
    "sg13g2_dllrq_1":  ([["qint", "qint_b"]], 10),
    "sg13g2_slgcp_1":  ([["int_GATE", "net6"]], 12),
}


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_storage_sets_and_counts(cell_states, cell):
    found, _ = cell_states(cell)
    storage, count = EXPECTED[cell]
    assert sorted(found.storage_sets) == sorted(storage)
    assert len(found.states) == count
    assert not found.dropped
    for state in found.states:
        assert state.sequence and state.sequence[-1] == state.inputs


def test_reset_leaves_only_q_low(cell_states):
    found, _ = cell_states("sg13g2_dfrbp_1")
    reset = [state for state in found.states if state.inputs["RESET_B"] == 0]
    assert len(reset) == 4
    assert all(state.outputs == {"Q": 0, "Q_N": 1} for state in reset)


def test_master_and_slave_differ_with_clock_low(cell_states):
    found, _ = cell_states("sg13g2_dfrbp_1")
    held = [state for state in found.states
            if state.inputs == {"CLK": 0, "D": 0, "RESET_B": 1}]
    assert sorted(state.outputs["Q"] for state in held) == [0, 1]
    assert all(state.storage["net6"] == 1 for state in held)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_function_check_clean(cell_states, kit_root, cell):
    found, _ = cell_states(cell)
    kit_cell = shipped.read_cell(kit.liberty_file(kit_root, "slow_1p08V_125C"), cell)
    assert states.check_function(found, kit_cell) == []


def test_function_check_finds_contradiction(cell_states, kit_root):
    found, _ = cell_states("sg13g2_dlhq_1")
    kit_cell = shipped.read_cell(kit.liberty_file(kit_root, "slow_1p08V_125C"), "sg13g2_dlhq_1")
    kit_cell.storage.attributes["data_in"] = shipped.parse_expr("!D")
    kinds = {kind for kind, _ in states.check_function(found, kit_cell)}
    kit_cell.storage.attributes["data_in"] = shipped.parse_expr("D")
    assert kinds == {"contradiction", "missing"}


def test_function_check_names_a_state_that_did_not_hold(cell_states, kit_root):
    found, _ = cell_states("sg13g2_dfrbp_1")
    kit_cell = shipped.read_cell(kit.liberty_file(kit_root, "slow_1p08V_125C"), "sg13g2_dfrbp_1")
    held = {state.index: True for state in found.states}
    broken = next(state for state in found.states
                  if state.inputs == {"CLK": 1, "D": 0, "RESET_B": 0})
    held[broken.index] = False
    findings = states.check_function(found, kit_cell, held)
    assert ("not held", f"state {broken.label} was not set or did not hold") in findings
    assert any(kind == "missing" for kind, _ in findings)


def test_dropped_stack_device_fails_by_name(cell_states, kit_root, tmp_path):
    # Without XN13 the reset can no longer pull net2 low through XN12.
    _, path = cell_states("sg13g2_dfrbp_1")
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not line.startswith("XN13 "))
    damaged = tmp_path / "sg13g2_dfrbp_1.sp"
    damaged.write_text(text.replace("XN12 net2 net5 net11 VSS", "XN12 net2 net5 net11x VSS"))
    found = states.list_states(netlist.read_subckt(damaged, "sg13g2_dfrbp_1"))
    kit_cell = shipped.read_cell(kit.liberty_file(kit_root, "slow_1p08V_125C"), "sg13g2_dfrbp_1")
    findings = states.check_function(found, kit_cell)
    assert findings, "a cell without its stack device must fail the function check"


def test_statetable_function_check(cell_states, kit_root):
    found, _ = cell_states("sg13g2_slgcp_1")
    kit_cell = shipped.read_cell(kit.liberty_file(kit_root, "slow_1p08V_125C"), "sg13g2_slgcp_1")
    assert kit_cell.storage.kind == "statetable"
    assert states.check_function(found, kit_cell) == []


def test_statetable_row_that_does_not_parse(kit_root, tmp_path):
    text = kit.liberty_file(kit_root, "slow_1p08V_125C").read_text()
    start = text.index("  cell (sg13g2_slgcp_1)")
    end = text.index("\n  cell (", start + 10)
    cell_text = text[start:end].replace("L H L : - : H,", "L H : H,")
    header = text[:text.index("  cell (")]
    path = tmp_path / "bad_statetable.lib"
    path.write_text(header + cell_text + "\n}\n")
    with pytest.raises(shipped.LibertyError, match="does not parse"):
        shipped.read_cell(path, "sg13g2_slgcp_1")


def test_no_storage_loop_fails(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text(".subckt inv A Y VDD VSS\n"
                    "XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n\n"
                    "XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n")
    with pytest.raises(states.StateError, match="no storage loop"):
        states.list_states(netlist.read_subckt(path, "inv"))


def test_state_file_round_trip(cell_states):
    found, _ = cell_states("sg13g2_dlhq_1")
    again = states.from_json(states.to_json(found))
    assert [state.label for state in again.states] == [state.label for state in found.states]
    assert again.storage_nodes == found.storage_nodes


def test_incomplete_state_file_fails():
    with pytest.raises(states.StateError, match="incomplete"):
        states.from_json({"cell": "sg13g2_dlhq_1", "states": [{}]})
