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
    assert power.energy_unit(CONVENTIONS, {"voltage_unit": '"1V"'}) == pytest.approx(1e-12)
    assert power.energy_unit(CONVENTIONS, {"voltage_unit": "1mV"}) == pytest.approx(1e-18)


@pytest.mark.parametrize("header", [{}, {"voltage_unit": "1kV"}])
def test_unknown_voltage_unit_is_refused(header):
    with pytest.raises(power.PowerError, match="voltage unit"):
        power.energy_unit(CONVENTIONS, header)


def test_share_is_the_mean_per_output_less_leakage():
    leakage = {3: 2e-9, 7: 4e-9}
    items = [[40e-15, 1e-9, 3, 2], [30e-15, 2e-9, 7, 1]]
    # Hand value: ((40 fJ - 2 nW x 1 ns) / 2 + (30 fJ - 4 nW x 2 ns) / 1) / 2
    expected = ((40e-15 - 2e-18) / 2 + (30e-15 - 8e-18)) / 2
    assert power._share(items, leakage) == pytest.approx(expected, rel=1e-12)
    assert power._share(list(reversed(items)), leakage) == pytest.approx(expected, rel=1e-12)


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
