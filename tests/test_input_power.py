# ----------------------------------------------------------------------------
# test_input_power.py    Input pins' internal energy worked by hand
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import context, kit, session, states
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import SwitchNetwork
from cutoff_leakage_audit.timing import delay, power

SLOW = "slow_1p08V_125C"
CELL = "sg13g2_dlhq_1"

# Held-state leakage given to the stage (W by state index), unequal so that a figure
# taken from the wrong state shows
LEAKAGE = {index: (index + 1) * 1e-9 for index in range(6)}


@pytest.fixture(scope="module")
def latch(kit_root, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    run_context = context.Context(build, cells=[CELL], corners=[SLOW], jobs=1)
    states.run(run_context)
    corner = run_context.corners[SLOW]
    header = kit.read_header(corner.liberty)
    conventions = delay.read_conventions(header)
    return SimpleNamespace(context=run_context, corner=corner, conventions=conventions,
                           template=power.power_templates(corner.liberty)[power.INPUT_TEMPLATE],
                           unit=power.energy_unit(conventions, header),
                           states={state.label: state for state in states.load(run_context, CELL).states})


def _groups(latch):
    return power.input_groups(latch.context, CELL, latch.corner, latch.conventions,
                              latch.template, LEAKAGE, latch.unit)


def _table(groups, pin, when, kind):
    (group,) = [group for group in groups if group["pin"] == pin and group["when"] == when]
    return group["tables"][kind], group["states"][kind]


def _run_of(jobs, results, start, pin, rising, slew):
    """The job's run and its record for one event at one slew."""
    for job, result in zip(jobs, results):
        for run, record in zip(job["runs"], result["runs"]):
            if run["key"] == [start.index, pin, rising] and run["slew"] == slew:
                return run, record
    raise AssertionError(f"no run of {start.label}, {pin} at slew {slew:g}")


def _by_hand(latch, run, record, start):
    """Supply energy less the charge put on Q and the held state's leakage over the window,
    in the library's energy unit."""
    vdd = latch.corner.vdd
    supply = -vdd * record["values"]["q_vdd"]
    rise = max(0.0, record["values"]["f_q"] - vdd * start.outputs["Q"])
    charged = run["load_pf"] * 1e-12 * vdd * rise
    leaked = LEAKAGE[start.index] * (run["stop_ns"] - delay.T1_NS) * 1e-9
    return (supply - charged - leaked) / latch.unit, charged, leaked


# ============================================================================
# Recorded runs in place of ngspice
# ============================================================================

def _recorded(monkeypatch, values, damage=None):
    """session.run_pool replaced by recorded values(run), each record spoilt by damage(run,
    record) where given. The jobs and results are kept for the hand sum."""
    seen = SimpleNamespace(jobs=[], results=[])

    def pool(function, jobs, workers=None, progress=None):
        results = []
        for job in jobs:
            records = [{"number": run["number"], "error": None, "values": values(run)}
                       for run in job["runs"]]
            if damage:
                for run, record in zip(job["runs"], records):
                    damage(run, record)
            results.append({"runs": records, "transients": len(records), "cpu_s": 0.0,
                            "cached": False, "error": None})
        seen.jobs += jobs
        seen.results += results
        return results
    monkeypatch.setattr(power.session, "run_pool", pool)
    return seen


def _glitched(latch):
    """Supply charge that grows with the run's number, and Q ending 50 mV above a low level."""
    def values(run):
        low = run["initial"]["Q"] == 0
        return {"q_vdd": -(2.0 + 0.25 * run["number"]) * 1e-15,
                "f_q": 0.05 if low else latch.corner.vdd}
    return values


@pytest.mark.parametrize("pin, label, rising, kind, when, column", [
    ("D",    "D=0 GATE=0 Q=0", True,  "rise_power", "!GATE&!Q", 2),
    ("GATE", "D=0 GATE=1 Q=0", False, "fall_power", "!D&!Q",    6),
])
def test_input_energy_by_hand_from_recorded_runs(latch, monkeypatch, pin, label, rising, kind,
                                                 when, column):
    seen = _recorded(monkeypatch, _glitched(latch))
    groups, failures, _ = _groups(latch)
    assert failures == []
    table, held = _table(groups, pin, when, kind)
    assert held == label and table["index_1"] == latch.template["indices"][0]

    start = latch.states[label]
    slew = table["index_1"][column]
    run, record = _run_of(seen.jobs, seen.results, start, pin, rising, slew)
    expected, charged, leaked = _by_hand(latch, run, record, start)

    # A sign error in either term moves the figure by twice that term
    assert charged > 0 and leaked > 0
    assert 2 * min(charged, leaked) / latch.unit > 1e-6 * abs(expected)
    assert table["values"][column] == pytest.approx(expected, rel=1e-9, abs=0)


def test_run_with_an_error_is_listed_and_gives_no_table(latch, monkeypatch):
    start = latch.states["D=0 GATE=0 Q=0"]

    def damage(run, record):
        if run["key"] == [start.index, "D", True] and run["number"] == 3:
            record["error"] = "Error: measure  q_vdd  failed"
    _recorded(monkeypatch, _glitched(latch), damage)
    groups, failures, _ = _groups(latch)
    assert len(failures) == 1
    assert failures[0].startswith(f"{CELL} D=0 GATE=0 Q=0, D rises, slew ")
    assert failures[0].endswith("Error: measure  q_vdd  failed")
    (group,) = [group for group in groups if group["pin"] == "D" and group["when"] == "!GATE&!Q"]
    assert "rise_power" not in group["tables"] and "fall_power" in group["tables"]


def test_run_without_its_output_voltage_is_named(latch, monkeypatch):
    def damage(run, record):
        if run["number"] == 3:
            del record["values"]["f_q"]
    _recorded(monkeypatch, _glitched(latch), damage)
    try:
        _, failures, _ = _groups(latch)
    except power.PowerError as error:
        failures = [str(error)]
    assert failures and all("f_q" in failure for failure in failures)


# ============================================================================
# One real run of each event
# ============================================================================

@pytest.mark.spice
def test_input_energy_by_hand_from_a_real_run(latch, ngspice, monkeypatch):
    # Two events keep the session at 14 runs
    network = SwitchNetwork(read_subckt(latch.context.netlist(CELL), CELL))
    every = power.input_events(network, states.load(latch.context, CELL))
    chosen = [event for event in every if (event.pin, event.start.label) in
              (("D", "D=0 GATE=0 Q=0"), ("GATE", "D=0 GATE=1 Q=0"))]
    assert len(chosen) == 2
    monkeypatch.setattr(power, "input_events", lambda network, cell_states: chosen)
    seen = SimpleNamespace(jobs=[], results=[])
    pool = session.run_pool

    def spy(function, jobs, workers=None, progress=None):
        results = pool(function, jobs, 1, progress)
        seen.jobs += jobs
        seen.results += results
        return results
    monkeypatch.setattr(power.session, "run_pool", spy)
    groups, failures, _ = _groups(latch)
    assert failures == []

    start = latch.states["D=0 GATE=0 Q=0"]
    table, _ = _table(groups, "D", "!GATE&!Q", "rise_power")
    run, record = _run_of(seen.jobs, seen.results, start, "D", True, table["index_1"][0])
    expected, _, leaked = _by_hand(latch, run, record, start)
    assert record["error"] is None and leaked > 0
    assert table["values"][0] == pytest.approx(expected, rel=1e-9, abs=0)

    start = latch.states["D=0 GATE=1 Q=0"]
    table, _ = _table(groups, "GATE", "!D&!Q", "fall_power")
    run, record = _run_of(seen.jobs, seen.results, start, "GATE", False, table["index_1"][-1])
    expected, _, _ = _by_hand(latch, run, record, start)
    assert table["values"][-1] == pytest.approx(expected, rel=1e-9, abs=0)
