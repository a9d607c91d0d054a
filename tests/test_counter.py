# ----------------------------------------------------------------------------
# test_counter.py    Counter flow: leakage hand sum, tool logs, reports
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cutoff_leakage_audit import cli, context, counter, shipped

ROOT = Path(__file__).resolve().parents[1]
SLOW = "slow_1p08V_125C"
WRITTEN = ROOT / "liberty" / "cla_sg13g2_slow_1p08V_125C.lib"
FLOP = "sg13g2_dfrbpq_2"


@pytest.fixture(scope="module")
def tools():
    # A missing tool fails the test; it is never a skip.
    for name in ("yosys", "sta"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is needed and is not on PATH")


@pytest.fixture(scope="module")
def flow(tools, kit_root, tmp_path_factory):
    """The whole flow on the committed library, once, with what it wrote."""
    build = tmp_path_factory.mktemp("counter")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        run_context = context.Context(build, cells=[FLOP], corners=[SLOW])
        failures = counter.run(run_context)
    folder = build / "counter" / SLOW
    output = (folder / "sta.log").read_text()
    report, unread = counter.read_report(output)
    assert not unread, unread
    models = {FLOP: counter.leakage_model(WRITTEN, FLOP)}
    return {"failures": failures, "build": build, "folder": folder, "output": output,
            "report": report, "models": models,
            "reported": sum(values[2] for values in report.register_power.values()),
            "hand": sum(counter.hand_leakages(report, models).values())}


# ============================================================================
# Whole flow
# ============================================================================

def test_flow_passes_on_the_committed_library(flow):
    assert flow["failures"] == []
    assert (flow["folder"] / "counter_mapped.v").read_text() == \
        (ROOT / "flows" / "counter" / "counter_mapped.v").read_text()
    report = flow["report"]
    assert len(report.registers) == counter.BITS
    assert {library for _, library in report.registers.values()} == {"cla_sg13g2_slow_1p08V_125C"}
    assert all(path.verdict == "MET" for paths in report.checks.values() for path in paths)
    assert flow["hand"] == pytest.approx(flow["reported"], rel=1e-5)
    markdown = (flow["build"] / "report" / f"counter_{SLOW}.md").read_text()
    assert markdown.count("slack (MET)") == len(report.checks["max"]) + len(report.checks["min"])
    for heading in ("## Worst paths", "## Power", "## Flip-flop leakage", "Reach:"):
        assert heading in markdown
    assert re.search(r"^\| Total \| (\S+ \| ){3}\S+ \|$", markdown, re.M)
    assert markdown.rstrip().endswith("- none")


def test_every_register_pin_has_the_duty_it_was_given(flow):
    for item in flow["report"].activity.values():
        assert sorted(item["pins"]) == ["CLK", "D", "Q", "RESET_B"]
        for annotated, used, origin in item["pins"].values():
            assert used == pytest.approx(annotated, abs=counter.DUTY_TOLERANCE)
            assert origin in ("user", "clock")


def test_flow_time_fits(flow):
    record = (flow["folder"] / "counter.json").read_text()
    seconds = float(re.search(r'"seconds": ([\d.]+)', record).group(1))
    assert seconds < 60


# ============================================================================
# Leakage comparison and hand sum
# ============================================================================

@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
def test_leakage_at_its_limit_and_just_past_it(ratio, passes):
    hand = 2.0e-8
    error, failures = counter.compare_leakage(hand * ratio, hand)
    assert error == pytest.approx(ratio - 1)
    assert (failures == []) is passes
    assert passes or "beyond 1%" in failures[0]


MADE_UP = """library (made_up) {
  leakage_power_unit : "1pW";
  cell (probe) {
    cell_leakage_power : 100;
    leakage_power () { when : "!A&B"; value : 10; }
    leakage_power () { when : "A&!B"; value : 20; }
    leakage_power () { when : "A&B&Q"; value : 40; }
    leakage_power () { when : "A&B&!Q"; value : 30; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Q) { direction : output; function : "A&B"; }
  }
}
"""


def test_hand_sum_of_a_made_up_cell(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(MADE_UP)
    model = counter.leakage_model(path, "probe")
    duties = {"A": 0.3, "B": 0.6, "Q": 0.8}

    # By hand: each when's probability, and the uncovered states at cell_leakage_power
    first = 10 * (0.7 * 0.6)            # 4.2
    second = 20 * (0.3 * 0.4)           # 2.4
    third = 40 * (0.3 * 0.6 * 0.8)      # 5.76
    fourth = 30 * (0.3 * 0.6 * 0.2)     # 1.08
    rest = 100 * (1 - 0.42 - 0.12 - 0.144 - 0.036)      # 28
    assert counter.hand_leakage(model, duties) == pytest.approx(
        (first + second + third + fourth + rest) * 1e-12)
    assert counter.hand_leakage(model, duties) == pytest.approx(41.44e-12, rel=1e-12, abs=0)


# Cells whose groups overlap, are zero, lack a when, or use an or
PROBES = {
    "overlap": ('cell_leakage_power : 100;', [("A", 10), ("B", 0), ("A&B", 5)]),
    "zero":    ('cell_leakage_power : 100;', [("A&B", 5), ("!A", 0)]),
    "either":  ('cell_leakage_power : 100;', [("A|B", 5), ("(A&B)|(!A&!B)", 7)]),
    "mixed":   ('cell_leakage_power : 100;', [(None, 50), ("A&B", 5)]),
    "bare":    ('', [("A&B", 5), ("!A", 3)]),
    "plain":   ('cell_leakage_power : 100;', [(None, 50), (None, 20)]),
    "none":    ('cell_leakage_power : 100;', []),
}


def _probe_library():
    cells = []
    for name, (figure, groups) in PROBES.items():
        lines = [f"  cell ({name}) {{", "    area : 1;", f"    {figure}"]
        for when, value in groups:
            lines.append("    leakage_power () { " + (f'when : "{when}"; ' if when else "")
                         + f"value : {value}; }}")
        lines += ["    pin (A) { direction : input; capacitance : 0.001; }",
                  "    pin (B) { direction : input; capacitance : 0.001; }",
                  '    pin (Y) { direction : output; function : "A&B"; }', "  }"]
        cells += lines
    return "\n".join(['library (probe) {', '  delay_model : table_lookup;',
                      '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
                      '  capacitive_load_unit (1,pf);', '  leakage_power_unit : "1pW";',
                      '  nom_voltage : 1.08;'] + cells + ["}"]) + "\n"


def test_opensta_computes_leakage_as_the_hand_sum(tools, tmp_path):
    (tmp_path / "probe.lib").write_text(_probe_library())
    ports = ", ".join(f"y_{name}" for name in PROBES)
    (tmp_path / "probe.v").write_text(
        f"module top (a, b, {ports});\n  input a, b;\n  output {ports};\n"
        + "".join(f"  {name} u_{name} (.A(a), .B(b), .Y(y_{name}));\n" for name in PROBES)
        + "endmodule\n")
    (tmp_path / "probe.tcl").write_text(
        "read_liberty probe.lib\nread_verilog probe.v\nlink_design top\n"
        "set_power_activity -input_ports a -density 1e6 -duty 0.6\n"
        "set_power_activity -input_ports b -density 1e6 -duty 0.7\n"
        "report_power -instances [get_cells *] -digits 8\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "probe.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not counter.log_problems(done.stdout + done.stderr, "sta")
    reported = {name: float(leakage) for leakage, name in
                re.findall(r"^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+u_(\w+)\s*$", done.stdout, re.M)}
    assert sorted(reported) == sorted(PROBES)
    for name in PROBES:
        model = counter.leakage_model(tmp_path / "probe.lib", name)
        hand = counter.hand_leakage(model, {"A": 0.6, "B": 0.7})
        assert reported[name] == pytest.approx(hand, rel=1e-5, abs=1e-17), name

    # The uncovered share is not clamped: 'overlap' and 'either' go below their groups
    assert reported["either"] < 0


# ============================================================================
# Faults that must show
# ============================================================================

def test_swapped_state_fails(flow):
    report, models = flow["report"], flow["models"]
    first, second = counter.twin_states(models[FLOP], report, {"Q"})
    assert (first, second) == ("!CLK&D&RESET_B&!Q", "!CLK&D&RESET_B&Q")
    changed = {FLOP: counter.swapped(models[FLOP], first, second)}
    hand = sum(counter.hand_leakages(report, changed).values())
    _, failures = counter.compare_leakage(flow["reported"], hand)
    assert failures and "flip-flop leakage" in failures[0]


@pytest.mark.parametrize("reported_factor, hand_factor", [(2, 1), (1, 2)])
def test_factor_of_two_fails(flow, reported_factor, hand_factor):
    error, failures = counter.compare_leakage(flow["reported"] * reported_factor,
                                              flow["hand"] * hand_factor)
    assert failures and abs(error) > 0.4


def _without(output, name):
    return re.sub(rf"^=== {re.escape(name)}\n.*?(?=^=== )", "", output, flags=re.M | re.S)


@pytest.mark.parametrize("name", ["registers", "activity", "report_checks max",
                                  "report_checks min", "report_power", "report_power registers"])
def test_missing_section_fails(flow, name):
    report, failures = counter.read_report(_without(flow["output"], name))
    assert report is None
    assert failures == [f"OpenSTA output: section '{name}' is missing"]


def test_cut_output_fails(flow):
    cut = flow["output"][:flow["output"].index("=== report_power registers") + 40]
    report, failures = counter.read_report(cut)
    assert report is None and "section 'end' is missing" in failures[0]


@pytest.mark.parametrize("pattern, replacement, section", [
    (r"^Total\s+\S+", "Total   n/a", "report_power"),
    (r"\d+\.\d+   slack \(MET\)", "slack unknown", "report_checks max"),
    (r" (\d) CLK ", r" \1 CLK  ", None),
    (r"^(_\d+_ \d+ D) \S+", r"\1 high", "activity"),
    (r"^(\s*\S+\s+\S+\s+)\S+(\s+\S+\s+_\d+_)$", r"\1-\2", "report_power registers"),
])
def test_garbled_section_fails(flow, pattern, replacement, section):
    garbled = re.sub(pattern, replacement, flow["output"], count=1, flags=re.M)
    assert garbled != flow["output"]
    report, failures = counter.read_report(garbled)
    if section is None:
        # Spacing alone is no garbling
        assert report is not None and not failures
    else:
        assert report is None
        assert any(f"section '{section}' cannot be read" in failure for failure in failures)


def test_repeated_section_fails(flow):
    output = flow["output"].replace("=== end", "=== report_power\n=== end")
    report, failures = counter.read_report(output)
    assert report is None and "appears twice" in failures[0]


def test_duty_other_than_annotated_fails(flow):
    output = re.sub(r"^(_\d+_ \d+ Q \S+) \S+", r"\1 0.500", flow["output"], count=1, flags=re.M)
    report, _ = counter.read_report(output)
    flops = {name: cell for name, (cell, _) in report.registers.items()}
    failures = counter.check_report(report, flops, "cla_sg13g2_slow_1p08V_125C")
    assert len(failures) == 1 and "uses duty 0.500" in failures[0]


def test_register_of_another_library_fails(flow):
    report = flow["report"]
    flops = {name: cell for name, (cell, _) in report.registers.items()}
    failures = counter.check_report(report, flops, "sg13g2_stdcell_slow_1p08V_125C")
    links = [failure for failure in failures if "links to" in failure]
    assert len(links) == counter.BITS and "not to sg13g2_stdcell" in links[0]


def test_kit_read_first_fails(flow):
    first, second = flow["output"].split("=== libraries\n")[1].splitlines()[:2]
    output = flow["output"].replace(f"{first}\n{second}", f"{second}\n{first}")
    report, _ = counter.read_report(output)
    flops = {name: cell for name, (cell, _) in report.registers.items()}
    (failure,) = counter.check_report(report, flops, "cla_sg13g2_slow_1p08V_125C")
    assert "must come first" in failure


@pytest.mark.parametrize("line", ["Warning: Replacing memory \\mem with list of registers.",
                                  "ABC: Warning: The network is combinational.",
                                  "ERROR: Command syntax error.",
                                  "Warnings: 1 unique messages, 1 total"])
def test_yosys_log_with_a_warning_fails(flow, line):
    text = (flow["folder"] / "yosys.log").read_text()
    assert counter.log_problems(text, "Yosys log") == []
    lines = text.splitlines()
    lines.insert(len(lines) // 2, line)
    assert counter.log_problems("\n".join(lines), "Yosys log") == [f"Yosys log: {line}"]


def test_full_kit_liberty_warns_and_replaces_the_written_flops(flow, tmp_path, kit_root):
    # The kit's copies of the written cells take over the flip-flops' tables
    from cutoff_leakage_audit import kit
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        report, failures = counter.time_and_power(WRITTEN, kit.liberty_file(kit_root, SLOW),
                                                  flow["folder"] / "counter_mapped.v", tmp_path,
                                                  "cla_sg13g2_slow_1p08V_125C")
    assert any("Warning 1110" in failure for failure in failures)
    reported = sum(values[2] for values in report.register_power.values())
    assert reported != pytest.approx(flow["hand"], rel=1e-3)


def test_kit_copy_drops_the_written_cells_alone(flow, kit_root):
    from cutoff_leakage_audit import kit
    copy = flow["folder"] / "kit_less_written_cells.lib"
    written = set(shipped.cell_names(WRITTEN))
    kept = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", copy.read_text(), re.M))
    source = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)",
                            kit.liberty_file(kit_root, SLOW).read_text(), re.M))
    assert kept == source - written and written <= source


def test_changed_netlist_fails_by_name(flow, tmp_path):
    fresh = tmp_path / "counter_mapped.v"
    text = (flow["folder"] / "counter_mapped.v").read_text()
    fresh.write_text(text.replace("sg13g2_nor2_1", "sg13g2_nor2_2", 1))
    (failure,) = counter.compare_netlist(fresh, ROOT / "flows" / "counter" / "counter_mapped.v")
    assert str(fresh) in failure and "differs from the committed" in failure


def test_first_line_names_the_generating_command():
    first = (ROOT / "flows" / "counter" / "counter_mapped.v").read_text().splitlines()[0]
    assert first == counter.HEADER and "cutoff-leakage-audit counter" in first


@pytest.mark.parametrize("command, message", [(["no_such_tool_here"], "not on PATH"),
                                              (["sleep", "5"], "no end within")])
def test_missing_tool_or_time_out_fails(command, message):
    _, failures = counter.run_tool(command, {}, "tool", timeout=0.2)
    assert len(failures) == 1 and message in failures[0]


def test_counter_command_takes_a_library():
    assert cli._parser().parse_args(["counter"]).library is None
    assert cli._parser().parse_args(["counter", "--library", "a.lib"]).library == "a.lib"
    assert "counter" in cli.STAGES


# ============================================================================
# Written corners
# ============================================================================

FAST = "fast_1p32V_m40C"
TYPICAL = "typ_1p20V_25C"


def _project_copy(folder):
    """A folder holding flows/counter and the committed slow library alone."""
    shutil.copytree(ROOT / "flows" / "counter", folder / "flows" / "counter")
    (folder / "liberty").mkdir()
    shutil.copy(WRITTEN, folder / "liberty" / WRITTEN.name)
    return folder


def test_missing_library_of_a_written_corner_fails_by_name(tools, kit_root, tmp_path,
                                                           monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    monkeypatch.chdir(_project_copy(tmp_path))
    run_context = context.Context(tmp_path / "build", cells=[FLOP], corners=[TYPICAL, SLOW, FAST])
    failures = counter.run(run_context)
    assert failures == [f"{FAST}: liberty/cla_sg13g2_{FAST}.lib is missing"]

    # Each corner keeps its own record and report
    assert '"failures": []' in (tmp_path / "build" / "counter" / SLOW / "counter.json").read_text()
    assert f"cla_sg13g2_{FAST}.lib is missing" in \
        (tmp_path / "build" / "report" / f"counter_{FAST}.md").read_text()
    assert not (tmp_path / "build" / "counter" / TYPICAL).exists()


def test_mapping_is_held_against_the_file_of_its_corner(tools, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(_project_copy(tmp_path))
    shared = Path("flows", "counter", "counter_mapped.v")
    own = Path("flows", "counter", f"counter_mapped_{SLOW}.v")
    own.write_text(shared.read_text().replace("sg13g2_nor2_1", "sg13g2_nor2_2", 1))
    run_context = context.Context(tmp_path / "build", cells=[FLOP], corners=[SLOW])
    (failure,) = counter.run(run_context)
    assert failure.startswith(f"{SLOW}: mapped netlist: ")
    assert f"differs from the committed {own} from line" in failure

    own.unlink()
    assert counter.run(run_context) == []


def test_committed_netlist_of_each_corner(tmp_path):
    shared = tmp_path / "counter_mapped.v"
    shared.write_text("module counter;\n")
    assert counter.committed_netlist(FAST, tmp_path) == shared
    own = tmp_path / f"counter_mapped_{FAST}.v"
    own.write_text("module counter;\n")
    assert counter.committed_netlist(FAST, tmp_path) == own
    assert counter.committed_netlist(SLOW, tmp_path) == shared


def test_changed_netlist_against_the_shared_file_names_the_corner_file(tmp_path):
    fresh, shared = tmp_path / "fresh.v", tmp_path / "counter_mapped.v"
    fresh.write_text("module counter;\n  sg13g2_nor2_2 _1_ (\n")
    shared.write_text("module counter;\n  sg13g2_nor2_1 _1_ (\n")
    (failure,) = counter.compare_netlist(fresh, shared, FAST)
    assert f"differs from the committed {shared} from line 2" in failure
    assert str(tmp_path / f"counter_mapped_{FAST}.v") in failure


def test_run_without_a_written_corner_fails_by_name(kit_root, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    options = ["--build", str(tmp_path), "--cells", FLOP, "--corners", TYPICAL]
    assert cli.main(options + ["counter"]) == 1
    assert (f"counter is characterised only at the written corner(s) {SLOW}, {FAST}, and "
            f"--corners gave {TYPICAL}") in capsys.readouterr().err
    assert not (tmp_path / "counter").exists()


def test_library_with_two_written_corners_is_refused(kit_root, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    options = ["--build", str(tmp_path), "--cells", FLOP, "--corners", f"{SLOW},{FAST}"]
    assert cli.main(options + ["counter", "--library", str(WRITTEN)]) == 1
    assert (f"counter --library is read at one written corner, and --corners gave the written "
            f"corners {SLOW}, {FAST}") in capsys.readouterr().err
    assert not (tmp_path / "counter").exists()


def test_library_is_read_at_the_one_written_corner(kit_root, tmp_path, monkeypatch):
    monkeypatch.setattr(context, "WRITTEN_CORNERS", (SLOW, FAST))
    calls = []

    def flow(run_context, corner_name, library=None):
        calls.append((corner_name, library))
        return counter.FlowResult(corner_name, Path(library), failures=["made up"])

    monkeypatch.setattr(counter, "flow", flow)
    run_context = context.Context(tmp_path, cells=[FLOP], corners=[TYPICAL, SLOW])
    assert counter.run(run_context, "fault.lib") == [f"{SLOW}: made up"]
    assert calls == [(SLOW, "fault.lib")]
