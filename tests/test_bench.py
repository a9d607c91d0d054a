# ----------------------------------------------------------------------------
# test_bench.py    Session benchmark: report and agreement check
# ----------------------------------------------------------------------------

import copy
import re

import pytest

from cutoff_leakage_audit import bench


@pytest.mark.spice
def test_short_bench_reports_both_methods(kit_root, ngspice, capsys, tmp_path):
    code = bench.run(kit_root, tmp_path, "sg13g2_dlhq_1", "slow_1p08V_125C",
                            [-40, 125], 1)
    text = capsys.readouterr().out
    assert code == 0, text

    # Both CPU figures
    one = re.search(r"^\s*one session\s+(\d+)\s+([\d.]+)$", text, re.M)
    each = re.search(r"^\s*per point\s+(\d+)\s+([\d.]+)$", text, re.M)
    assert one and each, text
    assert int(one.group(1)) == 1
    assert int(each.group(1)) == 6 * 2
    assert float(one.group(2)) > 0 and float(each.group(2)) > 0

    # Ratio and agreement
    # Each figure is printed to 0.01, so the ratio of the printed figures is
    # only known within the bounds that rounding leaves.
    ratio = re.search(r"CPU ratio, per point / one session: ([\d.]+)", text)
    assert ratio, text
    single, points = float(one.group(2)), float(each.group(2))
    low = (points - 0.005) / (single + 0.005) - 0.005
    high = (points + 0.005) / (single - 0.005) + 0.005
    assert low <= float(ratio.group(1)) <= high
    assert "agreement: 12 of 12 points within 1e-06 relative power, largest difference" in text
    assert text.rstrip().endswith("BENCH PASS")

    # Every point deck is its own folder
    points = list((tmp_path / "bench" / "sg13g2_dlhq_1__slow_1p08V_125C" / "point").iterdir())
    assert len(points) == 12


# ============================================================================
# Agreement check, no simulation
# ============================================================================

def _result(method, found, temps, power=1.0e-9):
    records = []
    for state in found.states:
        points = {f"{temp:g}": {"power_w": power * (state.index + 1), "error": None}
                  for temp in temps}
        records.append({"index": state.index, "label": state.label, "points": points})
    return {"method": method, "processes": 1, "cpu_s": 1.0, "error": None, "states": records}


@pytest.fixture
def pair(cell_states):
    found, _ = cell_states("sg13g2_dlhq_1")
    first = _result(bench.ONE_SESSION, found, [-40, 125])
    second = _result(bench.PER_POINT, found, [-40, 125])
    return first, second


def test_identical_results_agree(pair):
    first, second = pair
    assert bench.compare(first, second) == []
    _, code = bench.report("sg13g2_dlhq_1", "slow_1p08V_125C", [-40, 125], 1, first, second)
    assert code == 0


@pytest.mark.parametrize("swapped", [False, True])
def test_one_differing_point_fails(pair, swapped):
    first, second = copy.deepcopy(pair)
    point = second["states"][3]["points"]["125"]
    point["power_w"] *= 1 + 3e-6
    if swapped:
        first, second = second, first

    problems = bench.compare(first, second)
    assert len(problems) == 1
    assert problems[0].startswith("state 3 ") and " at 125 C: " in problems[0]

    text, code = bench.report("sg13g2_dlhq_1", "slow_1p08V_125C", [-40, 125], 1, first, second)
    assert code == 1
    assert "disagreement: 1 problem(s)" in text
    assert text.rstrip().endswith("BENCH FAIL")


def test_difference_inside_tolerance_agrees(pair):
    first, second = copy.deepcopy(pair)
    second["states"][3]["points"]["125"]["power_w"] *= 1 + 3e-7
    assert bench.compare(first, second) == []
    assert bench.compare(second, first) == []
    assert bench.largest_spread(first, second) == pytest.approx(3e-7, rel=1e-3)


@pytest.mark.parametrize("swapped", [False, True])
def test_failed_or_missing_point_fails(pair, swapped):
    first, second = copy.deepcopy(pair)
    second["states"][1]["points"]["-40"].update(power_w=None, error="state did not hold")
    del second["states"][2]["points"]["125"]
    if swapped:
        first, second = second, first

    problems = bench.compare(first, second)
    assert len(problems) == 2
    assert any("state 1 " in problem and "did not hold" in problem for problem in problems)
    assert any("state 2 " in problem and "no point from" in problem for problem in problems)
    _, code = bench.report("sg13g2_dlhq_1", "slow_1p08V_125C", [-40, 125], 1, first, second)
    assert code == 1


def test_ratio_is_per_point_over_one_session(pair):
    first, second = copy.deepcopy(pair)
    first["cpu_s"], second["cpu_s"] = 2.0, 7.0
    text, code = bench.report("sg13g2_dlhq_1", "slow_1p08V_125C", [-40, 125], 1, first, second)
    assert code == 0
    assert "CPU ratio, per point / one session: 3.50" in text
