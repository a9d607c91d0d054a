# ----------------------------------------------------------------------------
# test_capacitance.py    Input pin capacitance by transient and AC
# ----------------------------------------------------------------------------

import os
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import capacitance, cli, kit, session
from cutoff_leakage_audit.capacitance import CapacitanceError
from cutoff_leakage_audit.netlist import read_subckt
from cutoff_leakage_audit.states import list_states

CELL        = "sg13g2_dlhq_1"
CORNER      = "slow_1p08V_125C"
LOWEST_F    = 0.5e-15
HIGHEST_F   = 10e-15
AGREEMENT   = 0.10
MIN_POINTS  = 11


def _kit_or_fail():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(pdk_root) / kit.KIT_NAME).is_dir():
        pytest.fail(f"{Path(pdk_root) / kit.KIT_NAME} is absent")
    return kit.kit_root()


def _cell(root, build):
    corner = kit.read_corner(root, CORNER)
    netlist_path = kit.write_netlist_copy(root, CELL, Path(build) / "netlists")
    return corner, netlist_path, list_states(read_subckt(netlist_path, CELL))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = _kit_or_fail()
    build = tmp_path_factory.mktemp("capacitance")
    corner, netlist_path, cell_states = _cell(root, build)
    start = time.perf_counter()
    result = capacitance.measure_capacitance(root, build, cell_states, corner, netlist_path,
                                             use_cache=False)
    seconds = time.perf_counter() - start
    print(f"\n{CELL} {CORNER}: {seconds:.1f} s")
    return SimpleNamespace(root=root, build=build, corner=corner, netlist=netlist_path,
                           cell_states=cell_states, result=result, seconds=seconds)


# ============================================================================
# Transient charge over swing
# ============================================================================

@pytest.mark.spice
def test_every_input_gets_a_plausible_capacitance(measured):
    pins = measured.result["pins"]
    assert sorted(pins) == sorted(measured.cell_states.inputs)
    for pin, record in pins.items():
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert LOWEST_F < record[key] < HIGHEST_F, f"{pin} {key} = {record[key]:.4g} F"
        low, high = record["capacitance_range"]
        assert LOWEST_F < low <= record["capacitance"] <= high < HIGHEST_F
        held = [vector["held"] for vector in record["vectors"]]
        assert held == capacitance.held_vectors(measured.cell_states, pin)
        for vector in record["vectors"]:
            assert vector["rise_charge"] > 0 > vector["fall_charge"]


@pytest.mark.spice
def test_cached_result_is_the_stored_one(measured):
    again = capacitance.measure_capacitance(measured.root, measured.build, measured.cell_states,
                                            measured.corner, measured.netlist)
    assert again["cached"]
    assert again["pins"] == measured.result["pins"]


# ============================================================================
# Small-signal check
# ============================================================================

@pytest.mark.spice
def test_small_signal_charge_agrees_with_transient(measured):
    # Hold the latch transparent: with its loop open every bias point has one operating point
    held = {"GATE": 1}
    check = capacitance.ac_capacitance(measured.root, measured.build, measured.cell_states,
                                       measured.corner, measured.netlist, "D", held,
                                       use_cache=False)
    assert len(check["voltages"]) >= MIN_POINTS
    assert check["voltages"][0] == 0.0
    assert check["voltages"][-1] == pytest.approx(measured.corner.vdd)
    assert min(check["capacitances"]) > 0

    vector = next(vector for vector in measured.result["pins"]["D"]["vectors"]
                  if vector["held"] == held)
    for key in ("rise_capacitance", "fall_capacitance"):
        assert vector[key] == pytest.approx(check["capacitance"], rel=AGREEMENT), key
    print(f"\nD with GATE=1: transient rise {vector['rise_capacitance']:.4g} F, "
          f"fall {vector['fall_capacitance']:.4g} F, small-signal {check['capacitance']:.4g} F")


def test_cached_small_signal_session_is_marked_cached(monkeypatch, tmp_path):
    netlist_path = tmp_path / "cell.sp"
    netlist_path.write_text(".subckt cell D GATE Q VDD VSS\n.ends\n")
    deck = "* small-signal deck of cell\n"
    rows = [{"index": 0, "voltage": 0.0}, {"index": 1, "voltage": 1.08}]

    # A stored record keeps the cached False of the session that wrote it
    stored = {"cell": "cell", "corner": "corner", "pin": "D", "capacitance": 1.5e-15,
              "charge": 1.62e-15, "deck_sha256": session.deck_key(deck), "cached": False,
              "error": None}
    session.store(tmp_path, deck, stored, capacitance.AC_RECORD)
    monkeypatch.setattr(capacitance, "ac_deck", lambda *args: (deck, rows))
    monkeypatch.setattr(capacitance.kitmod, "kit_version", lambda root: "test")
    monkeypatch.setattr(session, "run_ngspice", lambda *args: pytest.fail("ngspice was run"))

    corner = SimpleNamespace(name="corner", vdd=1.08)
    hit = capacitance.ac_capacitance(None, tmp_path, None, corner, netlist_path, "D", {"GATE": 1})
    assert hit["cached"] is True
    assert hit["capacitance"] == stored["capacitance"]


# ============================================================================
# Garbled input
# ============================================================================

@pytest.mark.spice
@pytest.mark.parametrize("pin", ["DATA", "Q", "VDD"])
def test_unknown_pin_raises(tmp_path, pin):
    root = _kit_or_fail()
    with pytest.raises(CapacitanceError, match="not an input pin"):
        capacitance.cell_capacitance(root, tmp_path, CELL, CORNER, pins=[pin])
    assert not (tmp_path / "run").exists()


@pytest.mark.spice
def test_netlist_copy_without_the_cell_raises(tmp_path):
    root = _kit_or_fail()
    corner, netlist_path, cell_states = _cell(root, tmp_path)
    other, _ = kit.subckt_text(kit.spice_file(root), "sg13g2_inv_1")
    netlist_path.write_text(other)
    with pytest.raises(CapacitanceError, match="ngspice"):
        capacitance.measure_capacitance(root, tmp_path, cell_states, corner, netlist_path,
                                        use_cache=False)
    assert not list((tmp_path / "cache").glob("*.json"))


@pytest.mark.spice
def test_small_signal_without_the_cell_raises(tmp_path):
    root = _kit_or_fail()
    corner, netlist_path, cell_states = _cell(root, tmp_path)
    other, _ = kit.subckt_text(kit.spice_file(root), "sg13g2_inv_1")
    netlist_path.write_text(other)
    with pytest.raises(CapacitanceError, match="ngspice"):
        capacitance.ac_capacitance(root, tmp_path, cell_states, corner, netlist_path, "D",
                                   {"GATE": 1}, use_cache=False)
    assert not list((tmp_path / "cache").glob("*.json"))


# ============================================================================
# Output parsing
# ============================================================================

_RUNS = [{"index": 0, "pin": "D", "label": "GATE=1", "held": {"GATE": 1}, "state": 2,
          "rise": [1.38333e-08, 1.58333e-08], "fall": [1.58333e-08, 1.78333e-08]}]
_CORNER = SimpleNamespace(vdd=1.08)
_GOOD = """@@ run 0
charge_rise         =  -2.85435e-15 from=  1.38333e-08 to=  1.58333e-08
charge_fall         =  2.86453e-15 from=  1.58333e-08 to=  1.78333e-08
charge_rise = -2.85435e-15
charge_fall = 2.86453e-15
@@ end
"""


def test_parse_gives_capacitance_from_charge_over_swing():
    record, = capacitance.parse_capacitance(_GOOD, _RUNS, _CORNER)
    assert record["rise_charge"] == pytest.approx(2.85435e-15, rel=1e-6, abs=0)
    assert record["rise_capacitance"] == pytest.approx(2.85435e-15 / 1.08, rel=1e-6, abs=0)
    assert record["fall_capacitance"] == pytest.approx(2.86453e-15 / 1.08, rel=1e-6, abs=0)


@pytest.mark.parametrize("garbled", [
    _GOOD.replace("charge_fall = 2.86453e-15\n", ""),
    _GOOD.replace("@@ end\n", ""),
    _GOOD.replace("@@ run 0", "@@ run 1"),
    _GOOD.replace("from=  1.38333e-08", "from=  nan"),
    _GOOD.replace("to=  1.78333e-08", "to=  1.6e-08"),
    _GOOD.replace("-2.85435e-15", "0.000000e+00"),
    _GOOD.replace("charge_rise         =", "charge_rise failed ="),
    "Error: unknown subckt: xdut q d gate vdd vss sg13g2_dlhq_1\n" + _GOOD,
], ids=["missing print", "no end", "missing run", "nan window", "wrong window",
        "zero charge", "failed measure", "error line"])
def test_parse_rejects_garbled_output(garbled):
    with pytest.raises(CapacitanceError):
        capacitance.parse_capacitance(garbled, _RUNS, _CORNER)


def test_parallel_pins_keep_their_own_runs(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    # Two pins of one cell in two workers: each result must be its own pin's.
    found, path = cell_states("sg13g2_dlhq_1")
    jobs = [{"root": kit_root, "build": tmp_path, "cell_states": found, "corner": slow_corner,
             "netlist": path, "pin": pin} for pin in ("D", "GATE")]
    results = session.run_pool(capacitance._job, jobs, 2)
    assert [list(result["pins"]) for result in results] == [["D"], ["GATE"]]
    alone = capacitance.measure_capacitance(kit_root, tmp_path / "alone", found, slow_corner,
                                            path, pins=["GATE"])
    assert results[1]["pins"]["GATE"]["capacitance"] == alone["pins"]["GATE"]["capacitance"]


# ============================================================================
# Functional vectors
# ============================================================================

@pytest.mark.parametrize("pin, held, functional", [
    ("D",       {"CLK": 0, "RESET_B": 1},                     True),
    ("D",       {"CLK": 0, "RESET_B": 0},                     False),
    ("RESET_B", {"CLK": 1, "D": 0},                           True),
    ("D",       {"CLK": 1, "SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}, True),
    ("D",       {"CLK": 1, "SCD": 0, "SCE": 1, "RESET_B": 1, "SET_B": 1}, False),
    ("SCD",     {"CLK": 1, "D": 0, "SCE": 1, "RESET_B": 1, "SET_B": 1},   True),
    ("SCD",     {"CLK": 1, "D": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1},   False),
    ("SCE",     {"CLK": 1, "D": 0, "SCD": 1, "RESET_B": 1, "SET_B": 1},   True),
    ("RESET_B", {"CLK": 1, "D": 0, "SCD": 0, "SCE": 0, "SET_B": 0},       False),
])
def test_functional_vectors(pin, held, functional):
    assert capacitance.normal_operation(pin, held) == functional


def test_dfrbp_d_is_measured_out_of_reset(cell_states):
    found, _ = cell_states("sg13g2_dfrbp_1")
    vectors = capacitance.held_vectors(found, "D")
    assert sorted(vector["CLK"] for vector in vectors) == [0, 1]
    assert all(vector["RESET_B"] == 1 for vector in vectors)


@pytest.mark.spice
def test_small_signal_agrees_on_dfrbp_d(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    # Second simulation where the load depends on another input: D with
    # RESET_B high also switches the NAND node Db.
    found, path = cell_states("sg13g2_dfrbp_1")
    held = {"CLK": 0, "RESET_B": 1}
    result = capacitance.measure_capacitance(kit_root, tmp_path, found, slow_corner, path,
                                             pins=["D"])
    vector = next(item for item in result["pins"]["D"]["vectors"] if item["held"] == held)
    check = capacitance.ac_capacitance(kit_root, tmp_path, found, slow_corner, path, "D", held)
    for key in ("rise_capacitance", "fall_capacitance"):
        assert vector[key] == pytest.approx(check["capacitance"], rel=AGREEMENT), key
    assert result["pins"]["D"]["capacitance"] > 1.4e-15


# Edge windows at the ends of the simulated steps
def test_edge_past_the_last_step_is_refused():
    steps = 8
    window = capacitance._edge_window(steps - 1, steps)
    assert window[1] - window[0] == pytest.approx(capacitance.STEP_S)
    for step in (0, steps, steps + 1):
        with pytest.raises(CapacitanceError, match=f"edge into step {step} lies outside"):
            capacitance._edge_window(step, steps)
