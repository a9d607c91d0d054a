# ----------------------------------------------------------------------------
# test_flows.py    OpenSTA reads the committed clock gate as one
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cutoff_leakage_audit import shipped
from cutoff_leakage_audit.timing import grid

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "cla_sg13g2_slow_1p08V_125C.lib"
SCRIPT = ROOT / "flows" / "clock_gate" / "gated_register.tcl"


def _sta(library):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is needed and is not on PATH")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          env={"PATH": shutil.which("sta").rsplit("/", 1)[0], "LIBERTY": str(library)},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    text = done.stdout + done.stderr
    sections = dict(re.findall(r"=== (.+?)\n(.*?)(?==== )", text, re.S))
    assert "end" in text.splitlines()[-1], "the script did not reach its end"
    return text, sections


def _tables(library, pin, timing_type):
    group = shipped.read_library(library).get_group("cell", "sg13g2_slgcp_1")
    for item in group.get_groups("pin"):
        if str(item.args[0]).strip('"') != pin:
            continue
        for timing in item.get_groups("timing"):
            if shipped.text(timing["timing_type"]) == timing_type:
                return {table.group_name: table for table in timing.groups}
    return {}


def test_gate_setup_and_hold_on_a_gated_register():
    text, sections = _sta(LIBRARY)
    assert not re.search(r"^(Warning|Error)", text, re.M), text
    setup, hold = sections["report_checks to gate/GATE, max"], sections["report_checks to gate/GATE, min"]
    for report, kind in ((setup, "setup"), (hold, "hold")):
        assert "clock gating-check end-point" in report
        assert re.search(rf"-?\d+\.\d+\s+-?\d+\.\d+\s+library {kind} time", report), report
        assert "slack (MET)" in report
    assert _tables(LIBRARY, "GATE", "setup_rising") and _tables(LIBRARY, "GATE", "hold_rising")
    assert "report_check_types" in sections


@pytest.mark.parametrize("section, kind", [("report_checks to gate/GATE, max", "setup"),
                                           ("report_checks to gate/GATE, min", "hold")])
def test_reported_check_is_the_written_table_at_the_slews(section, kind):
    # Hand figure: the written constraint of GATE's edge on the reported path (rise_constraint
    # for ^, fall_constraint for v) at its 50 ps slew and the clock's 50 ps, interpolated
    # between the grid points; OpenSTA reports a setup negated
    _, sections = _sta(LIBRARY)
    reported = float(re.search(rf"(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time",
                               sections[section]).group(1))
    edge = re.search(r"\s([v^])\s+gate/GATE\s", sections[section]).group(1)
    name = "rise_constraint" if edge == "^" else "fall_constraint"
    table = _tables(LIBRARY, "GATE", f"{kind}_rising")[name]
    index_1, index_2 = (shipped.numbers(table[key]) for key in ("index_1", "index_2"))
    values = [[float(value) for value in row] for row in table.get_array("values")]
    expected = grid.Table(index_1, index_2, values).lookup(0.05, 0.05)
    assert (-reported if kind == "setup" else reported) == pytest.approx(expected, abs=1e-4)
