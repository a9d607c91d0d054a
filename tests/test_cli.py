# ----------------------------------------------------------------------------
# test_cli.py    Command line: options, cell choice and stage failures
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from cutoff_leakage_audit import (cli, context, counter, fit, paths, report, session, stack,
                                  states, thermal)
from cutoff_leakage_audit.timing import constraint, delay, power

CASES = Path(__file__).parent / "cases"
SLOW = "slow_1p08V_125C"


# Worker count
@pytest.mark.parametrize("count", ["0", "-1"])
def test_worker_count_below_one_is_refused(count, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--jobs", count, "states"])
    assert stop.value.code == 2
    assert "give 1 or more" in capsys.readouterr().err


def test_worker_count_that_is_no_number_is_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--jobs", "two", "states"])
    assert "not a whole number" in capsys.readouterr().err


def test_worker_count_of_one_is_taken():
    assert cli._parser().parse_args(["--jobs", "1", "states"]).jobs == 1


# Cell choice
@pytest.mark.parametrize("cell, count", [("sg13g2_dfrbpq_1", 12), ("sg13g2_lgcp_1", 6)])
def test_other_sequential_cells_are_taken(kit_root, tmp_path, cell, count):
    # lgcp_1: the latch follows GATE while CLK is low (2 states) and holds
    # either value while CLK is high (4 states).
    code = cli.main(["--build", str(tmp_path), "--cells", cell, "--corners", SLOW, "states"])
    assert code == 0
    data = json.loads((tmp_path / "states" / f"{cell}.json").read_text())
    assert len(data["states"]) == count
    assert not data["dropped"]


@pytest.mark.parametrize("cell, reason", [
    ("sg13g2_inv_1", "no ff, latch or statetable group"),
    ("sg13g2_nocell", "has no such cell"),
])
def test_cell_without_storage_or_unknown_is_refused(kit_root, tmp_path, capsys, cell, reason):
    code = cli.main(["--build", str(tmp_path), "--cells", cell, "--corners", SLOW, "states"])
    assert code == 1
    err = capsys.readouterr().err
    assert cell in err and reason in err
    assert not (tmp_path / "states").exists()


# Measure stage through a failed point
def test_measure_lists_its_failed_points(kit_root, tmp_path, capsys, monkeypatch):
    build = ["--build", str(tmp_path), "--cells", "sg13g2_dlhq_1", "--corners", SLOW]
    assert cli.main(build + ["states"]) == 0
    found = states.from_json(json.loads((tmp_path / "states" / "sg13g2_dlhq_1.json").read_text()))

    def failing(jobs, workers=None, progress=None):
        records = []
        for state in found.states:
            point = {"power_w": None, "power_vdd_w": None, "voltages": {}, "currents": {},
                     "held": False, "error": "state did not hold: Q=0.500 V, expected 1"}
            records.append({"index": state.index, "label": state.label, "points": {"125": point}})
        return [{"cell": "sg13g2_dlhq_1", "corner": SLOW, "states": records, "error": None,
                 "cached": False}]

    monkeypatch.setattr(session, "run_jobs", failing)
    assert cli.main(build + ["measure"]) == 1
    err = capsys.readouterr().err
    assert f"{len(found.states)} point(s) failed" in err
    assert f"sg13g2_dlhq_1 {SLOW} {found.states[0].label} 125 C: state did not hold" in err


# Audit on one corner
def _results_from_case(build, found, case):
    powers = {item["label"]: item["power_w"] for item in case["states"]}
    records = []
    for state in found.states:
        power = powers[state.label]
        point = {"power_w": power, "power_vdd_w": power, "voltages": {}, "currents": {},
                 "held": True, "error": None}
        records.append({"index": state.index, "label": state.label, "points": {"125": point}})
    path = Path(build) / "results" / f"{found.cell}__{SLOW}.json"
    context.write_json(path, {"cell": found.cell, "corner": SLOW, "states": records,
                              "error": None})


def test_one_corner_audit_makes_no_scaling_finding(kit_root, tmp_path):
    run_context = context.Context(tmp_path, cells=["sg13g2_slgcp_1"], corners=[SLOW])
    states.run(run_context)
    found = states.load(run_context, "sg13g2_slgcp_1")
    case = json.loads((CASES / f"slgcp_1_{SLOW}_leakage.json").read_text())
    _results_from_case(tmp_path, found, case)
    failures, missed = report.run(run_context)
    assert failures == [] and missed == []
    markdown = (tmp_path / "report" / "report.md").read_text()
    assert f"corner scaling: not compared, because this run measured one corner ({SLOW})" in markdown
    findings = (tmp_path / "report" / "findings.csv").read_text()
    assert "corner scaling" not in findings


# Stages through the command line
def test_liberty_and_check_exit_zero(kit_root, tmp_path, monkeypatch):
    # One-cell library of a sequential cell without timing, from the dfrbpq_1 case file
    run_context = context.Context(tmp_path, cells=["sg13g2_dfrbpq_1"], corners=[SLOW])
    states.run(run_context)
    found = states.load(run_context, "sg13g2_dfrbpq_1")
    case = json.loads((CASES / f"dfrbpq_1_{SLOW}_leakage.json").read_text())
    _results_from_case(tmp_path, found, case)
    pins = {pin: {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}
            for pin in found.inputs}
    context.write_json(tmp_path / "capacitance" / f"sg13g2_dfrbpq_1__{SLOW}.json", {"pins": pins})
    options = ["--build", str(tmp_path), "--cells", "sg13g2_dfrbpq_1", "--corners", SLOW]
    assert cli.main(options + ["liberty"]) == 0
    assert cli.main(options + ["check"]) == 0


def test_read_back_of_a_written_library_needs_its_timing(kit_root, tmp_path):
    from cutoff_leakage_audit import check
    run_context = context.Context(tmp_path, cells=["sg13g2_dfrbp_1"], corners=[SLOW])
    with pytest.raises(context.StageError, match="cannot be read back"):
        check.timing_arcs(run_context, "sg13g2_dfrbp_1", SLOW, "written.lib")
    assert check.timing_arcs(run_context, "sg13g2_dfrbp_1", SLOW, "committed.lib", False) is None
    assert check.timing_arcs(run_context, "sg13g2_dfrbpq_1", SLOW, "written.lib") == ([], [])


# Stage failures through the command line
FAILURES = ["first failure", "second failure"]
STAGE_FAILURES = [
    ("timing",      delay,      (FAILURES, []), "timing failed:"),
    ("constraints", constraint, (FAILURES, []), "constraints failed:"),
    ("power",       power,      (FAILURES, []), "power failed:"),
    ("paths",       paths,      FAILURES,       "paths of written cells failed:"),
    ("counter",     counter,    FAILURES,       "counter flow failed:"),
    ("audit",       report,     (FAILURES, []), "audit failed:"),
    ("report",      report,     (FAILURES, []), "audit failed:"),
    ("fit",         fit,        (FAILURES, []), "2 fit failure(s):"),
    ("thermal",     thermal,    ([], FAILURES), "2 direct figure(s) failed:"),
]


@pytest.mark.parametrize("stage, module, returned, heading",
                         [pytest.param(*row, id=row[0]) for row in STAGE_FAILURES])
def test_failing_stage_exits_one_with_its_failures(kit_root, tmp_path, capsys, monkeypatch,
                                                   stage, module, returned, heading):
    monkeypatch.setattr(module, "run", lambda *args, **kwargs: returned)
    monkeypatch.setattr(cli.pending, "left_out_failures", lambda cells, corners, left_out: [])
    monkeypatch.setattr(stack, "load_sections", lambda run_context: None)
    options = ["--build", str(tmp_path), "--cells", "sg13g2_dfrbp_1", "--corners", SLOW]
    assert cli.main(options + [stage]) == 1
    err = capsys.readouterr().err
    assert (f"cutoff-leakage-audit {stage}: FAILED: {heading}\n  first failure\n  second failure\n"
            in err)
