# ----------------------------------------------------------------------------
# test_paths.py    Written-cell paths: generator, reports, the 10% gate
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import cli, context, paths
from cutoff_leakage_audit.paths import PathError

DESCRIPTION = {"name": "chain", "clock": "clk", "inputs": ["din", "reset_n"], "output": "dout",
               "period": 5.0, "transition": 0.05, "captures": ["s2/D"],
               "instance": [{"name": "s1", "cell": "flop",
                             "pins": {"CLK": "clk", "D": "din", "RESET_B": "reset_n", "Q": "q1"}},
                            {"name": "l1", "cell": "latch",
                             "pins": {"D": "q1", "GATE": "1", "Q": "q2"}},
                            {"name": "s2", "cell": "flop",
                             "pins": {"CLK": "clk", "D": "q2", "RESET_B": "reset_n", "Q": "dout"}}],
               "wires": {"q1": 3.0, "dout": 25.0}}


# ============================================================================
# The 10% gate
# ============================================================================

@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_arrival_9_9_and_10_1_percent_off(share, passed, sign):
    spice = {("s2/D", edge): 0.800 for edge in paths.EDGES}
    sta = {key: value * (1 + sign * share) for key, value in spice.items()}
    rows, failures = paths.compare(sta, spice, DESCRIPTION)
    assert len(rows) == 2 and rows[0][4] == pytest.approx(share)
    assert (failures == []) is passed
    assert passed or "s2/D rise: OpenSTA" in failures[0]


@pytest.mark.parametrize("side", ["OpenSTA", "ngspice"])
def test_arrival_missing_from_either_side_fails(side):
    full = {("s2/D", "rise"): 0.8, ("s2/D", "fall"): 0.7}
    short = {("s2/D", "rise"): 0.8}
    sta, spice = (short, full) if side == "OpenSTA" else (full, short)
    _, failures = paths.compare(sta, spice, DESCRIPTION)
    assert failures == [f"s2/D fall: no arrival from {side}"]


# ============================================================================
# OpenSTA's report
# ============================================================================

def _section(capture, edge, arrival):
    return (f"=== arrival {capture} {edge}\nStartpoint: s1\n"
            f"  0.3554    0.5268 ^ s1/Q (flop)\n            {arrival}   data arrival time\n"
            "            9.9827   data required time\n")


def test_arrivals_are_read_per_capture_and_edge():
    text = _section("s2/D", "rise", "0.8697") + _section("s2/D", "fall", "0.7724") + "=== end\n"
    assert paths.sta_arrivals(text, DESCRIPTION) == {("s2/D", "rise"): 0.8697,
                                                     ("s2/D", "fall"): 0.7724}


@pytest.mark.parametrize("text, message", [
    (_section("s2/D", "rise", "0.8697") + "=== end\n", "no section for s2/D fall"),
    (_section("s2/D", "rise", "0.8697") + "=== arrival s2/D fall\nNo paths found.\n=== end\n",
     "no data arrival time at s2/D fall"),
    (_section("s2/D", "rise", "0.8697") + _section("s2/D", "fall", "0.77.24") + "=== end\n",
     "no data arrival time at s2/D fall"),
    (_section("s2/D", "rise", "0.8697") + _section("s2/D", "fall", "0.7724"), "no end marker"),
])
def test_missing_or_garbled_report_fails(text, message):
    with pytest.raises(PathError, match=message):
        paths.sta_arrivals(text, DESCRIPTION)


def test_sta_warning_fails(tmp_path, monkeypatch):
    script = tmp_path / "warn.tcl"
    script.write_text('puts "Warning: library cell not found"\n')
    with pytest.raises(PathError, match="OpenSTA: Warning: library cell not found"):
        paths.run_sta(script, [], tmp_path / "run")


# ============================================================================
# ngspice's crossings
# ============================================================================

def _spice_text(pin_rises, pin_falls):
    lines = [f"clock_{number + 1} = {(3.0 + 5.0 * number) * 1e-9:.6e}"
             for number in range(paths.CYCLES)]
    lines += [f"pin0_rise_{number + 1} = {when * 1e-9:.6e}" for number, when in enumerate(pin_rises)]
    lines += [f"pin0_fall_{number + 1} = {when * 1e-9:.6e}" for number, when in enumerate(pin_falls)]
    return "\n".join(lines)


def test_arrival_is_taken_from_the_latest_clock_rise():
    # Hand figures: a rise at 3.85 ns after the clock at 3 ns, a fall at 8.77 ns after the
    # clock at 8 ns; the rise at 0.4 ns comes before any clock edge and does not count
    found = paths.spice_arrivals(_spice_text([0.4, 3.85, 13.85], [8.77]), DESCRIPTION)
    assert found[("s2/D", "rise")] == pytest.approx(0.85)
    assert found[("s2/D", "fall")] == pytest.approx(0.77)


def test_edge_that_never_comes_fails():
    with pytest.raises(PathError, match="s2/D has no fall after the first clock rise"):
        paths.spice_arrivals(_spice_text([3.85], [0.5]), DESCRIPTION)


def test_missing_clock_crossing_fails():
    text = _spice_text([3.85], [8.77]).replace("clock_3 =", "clock_3 : ")
    with pytest.raises(PathError, match="no crossing of every clock rise"):
        paths.spice_arrivals(text, DESCRIPTION)


def test_clock_data_and_reset_waveforms():
    # Hand figures for a 50 ps transition: the full ramp is 83.3 ps
    found = {item["port"]: item["points"].split() for item in paths.sources(DESCRIPTION, 1.08,
                                                                            0.0833)}
    clock = found["clk"]
    assert clock[:6] == ["0n", "0", "2.95835n", "0", "3.04165n", "1.08"]
    assert clock[6:10] == ["5.45835n", "1.08", "5.54165n", "0"]
    data = found["din"]
    assert data[:6] == ["0n", "1.08", "5.45835n", "1.08", "5.54165n", "0"]
    assert found["reset_n"] == ["0n", "0", "0.95835n", "0", "1.04165n", "1.08"]


# ============================================================================
# Netlists from the description
# ============================================================================

PORTS = {"flop": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], "latch": ["Q", "D", "GATE", "VDD", "VSS"]}


def test_spice_follows_the_kit_port_order_and_ties():
    text = paths.spice(DESCRIPTION, PORTS, "chain.toml")
    assert ".subckt chain clk din reset_n dout VDD VSS" in text
    assert "Xs1 q1 clk din reset_n VDD VSS flop" in text
    assert "Xl1 q2 q1 VDD VDD VSS latch" in text
    assert "Cwire_dout dout VSS 25f" in text


def test_unconnected_pin_is_refused():
    ports = {**PORTS, "flop": PORTS["flop"] + ["Q_N"]}
    with pytest.raises(PathError, match="pin Q_N of flop is not connected"):
        paths.spice(DESCRIPTION, ports, "chain.toml")


def test_verilog_and_script_from_the_same_description():
    verilog = paths.verilog(DESCRIPTION, "chain.toml")
    assert "latch l1 (.D(q1), .GATE(1'b1), .Q(q2));" in verilog
    assert "module chain (clk, din, reset_n, dout);" in verilog
    script = paths.tcl(DESCRIPTION, "chain.toml")
    assert "set_load 0.025 [get_nets dout]" in script
    assert "report_checks -fall_to [get_pins s2/D] -path_delay max" in script
    assert script.index("set_propagated_clock") < script.index("report_checks")


def test_committed_description_is_well_formed():
    description = paths.load_description()
    assert description["inputs"] == ["din", "reset_n"]
    assert [item["port"] for item in paths.sources(description, 1.08, 0.0833)] == [
        "clk", "din", "reset_n"]
    assert description["captures"] == ["s2/D", "s3/D"]
    assert description["wires"]["q3"] >= 20.0


def _refused(tmp_path, change, message):
    data = tomllib.loads(paths.DESCRIPTION.read_text())
    change(data)
    lines = []
    for key, value in data.items():
        if key in ("instance", "wires"):
            continue
        lines.append(f"{key} = {value!r}".replace("'", '"'))
    for item in data["instance"]:
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in item["pins"].items())
        lines += ["[[instance]]", f'name = "{item["name"]}"', f'cell = "{item["cell"]}"',
                  f"pins = {{ {pins} }}"]
    lines.append("[wires]")
    lines += [f"{net} = {value}" for net, value in data["wires"].items()]
    path = tmp_path / "broken.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PathError, match=re.escape(message)):
        paths.load_description(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(captures=["s9/D"]), "capture s9/D"),
    (lambda data: data["wires"].update(nowhere=1.0), "wire nowhere"),
    (lambda data: data.pop("clock"), "no 'clock'"),
])
def test_broken_description_is_refused(tmp_path, change, message):
    _refused(tmp_path, change, message)


SHAPE = "inputs must be the data port and then the reset port"


@pytest.mark.parametrize("inputs, message", [
    (["din"], SHAPE),                                   # the reset missing
    (["reset_n"], SHAPE),                               # the data missing
    ([], SHAPE),
    (["din", "reset_n", "scan"], SHAPE),                # an extra input last
    (["scan", "din", "reset_n"], SHAPE),                # an extra input first
    (["din", "din"], SHAPE),                            # one port twice
    ("din", SHAPE),                                     # not a list
    (["reset_n", "din"], "the data input reset_n drives s1/RESET_B, s2/RESET_B, s3/RESET_B"),
    (["din", "clk"], "input clk is also the clock"),
    (["din", "dout"], "input dout is also the output"),
    (["din", "scan"], "input scan is on no pin"),
])
def test_inputs_other_than_data_and_reset_are_refused(tmp_path, inputs, message):
    _refused(tmp_path, lambda data: data.update(inputs=inputs), message)


def test_reset_input_on_a_data_pin_is_refused(tmp_path):
    def change(data):
        data["instance"][2]["pins"]["D"] = "reset_n"
    _refused(tmp_path, change, "the reset input reset_n drives l1/D, which is no RESET_B or "
                               "SET_B pin")


def test_garbled_description_is_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("name = \n")
    with pytest.raises(PathError, match="cannot be read"):
        paths.load_description(path)
    with pytest.raises(PathError, match="no path description"):
        paths.load_description(tmp_path / "absent.toml")


# ============================================================================
# Written corners
# ============================================================================

ROOT = Path(__file__).resolve().parents[1]
SLOW, FAST, TYPICAL = "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p20V_25C"
CELLS = ["sg13g2_dfrbp_1"]


def _project_copy(folder, corners):
    """A folder holding flows/paths and, for each corner given, a written library."""
    shutil.copytree(ROOT / "flows" / "paths", folder / "flows" / "paths")
    (folder / "liberty").mkdir()
    for name in corners:
        shutil.copy(ROOT / "liberty" / f"cla_sg13g2_{SLOW}.lib",
                    folder / "liberty" / f"cla_sg13g2_{name}.lib")
    return folder


def _fake_tools(monkeypatch):
    """OpenSTA and ngspice replaced by figures 1.25% apart; the calls are listed."""
    calls = []

    def run_sta(script, libraries, run_dir):
        calls.append(("OpenSTA", [str(item) for item in libraries]))
        description = paths.load_description()
        return "".join(_section(capture, edge, "0.8100") for capture in description["captures"]
                       for edge in paths.EDGES) + "=== end\n"

    def simulate(run_context, description, netlist, run_dir, corner_name):
        calls.append(("ngspice", corner_name))
        return {(capture, edge): 0.8 for capture in description["captures"]
                for edge in paths.EDGES}, 0.0

    monkeypatch.setattr(paths, "run_sta", run_sta)
    monkeypatch.setattr(paths, "simulate", simulate)
    return calls


def test_each_written_corner_runs_on_its_committed_library(kit_root, tmp_path, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    monkeypatch.chdir(_project_copy(tmp_path, [SLOW, FAST]))
    calls = _fake_tools(monkeypatch)
    run_context = context.Context(tmp_path / "build", cells=CELLS, corners=[TYPICAL, FAST, SLOW])
    assert paths.run(run_context) == []
    assert calls == [("OpenSTA", [f"liberty/cla_sg13g2_{SLOW}.lib"]), ("ngspice", SLOW),
                     ("OpenSTA", [f"liberty/cla_sg13g2_{FAST}.lib"]), ("ngspice", FAST)]
    for name in (SLOW, FAST):
        record = json.loads((tmp_path / "build" / "paths" / name / "result.json").read_text())
        assert record["corner"] == name and len(record["rows"]) == 4
        assert (tmp_path / "build" / "report" / f"paths_{name}.md").is_file()


def test_missing_library_of_a_written_corner_fails_by_name(kit_root, tmp_path, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    monkeypatch.chdir(_project_copy(tmp_path, [SLOW]))
    calls = _fake_tools(monkeypatch)
    run_context = context.Context(tmp_path / "build", cells=CELLS, corners=[FAST, SLOW])
    assert paths.run(run_context) == [f"{FAST}: no Liberty file liberty/cla_sg13g2_{FAST}.lib"]
    assert calls == [("OpenSTA", [f"liberty/cla_sg13g2_{SLOW}.lib"]), ("ngspice", SLOW)]
    record = json.loads((tmp_path / "build" / "paths" / FAST / "result.json").read_text())
    assert record["rows"] == [] and record["failures"]


def test_library_is_read_at_the_one_written_corner(kit_root, tmp_path, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    monkeypatch.chdir(_project_copy(tmp_path, [SLOW]))
    calls = _fake_tools(monkeypatch)
    Path("fault.lib").write_text("library (fault) {}\n")
    given = [f"liberty/cla_sg13g2_{SLOW}.lib", "fault.lib"]
    run_context = context.Context(tmp_path / "build", cells=CELLS, corners=[TYPICAL, SLOW])
    assert paths.run(run_context, given) == []
    assert calls == [("OpenSTA", given), ("ngspice", SLOW)]


def test_library_with_two_written_corners_is_refused(kit_root, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    library = str(ROOT / "liberty" / f"cla_sg13g2_{SLOW}.lib")
    options = ["--build", str(tmp_path), "--cells", CELLS[0], "--corners", f"{FAST},{SLOW}"]
    assert cli.main(options + ["paths", "--library", library]) == 1
    assert (f"paths --library is read at one written corner, and --corners gave the written "
            f"corners {SLOW}, {FAST}") in capsys.readouterr().err
    assert not (tmp_path / "paths").exists()


def test_run_without_a_written_corner_fails_by_name(kit_root, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    options = ["--build", str(tmp_path), "--cells", CELLS[0], "--corners", TYPICAL]
    assert cli.main(options + ["paths"]) == 1
    assert (f"paths is characterised only at the written corner(s) {SLOW}, {FAST}, and "
            f"--corners gave {TYPICAL}") in capsys.readouterr().err
    assert not (tmp_path / "paths").exists()


def test_committed_script_reads_only_the_libraries_given(tmp_path):
    script = ROOT / paths.FLOW / "shift_register.tcl"
    assert ".lib" not in script.read_text() and "cla_sg13g2" not in script.read_text()
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is needed and is not on PATH")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          env={"PATH": os.environ["PATH"]}, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "shift_register.tcl needs the environment variable LIBERTY" in done.stdout + done.stderr
