# ----------------------------------------------------------------------------
# test_pipeline.py    Publishing, left-out parts and written corners
# ----------------------------------------------------------------------------

import hashlib
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import cli, pending, pipeline
from cutoff_leakage_audit import context as context_module
from cutoff_leakage_audit.context import StageError
from cutoff_leakage_audit.pending import left_out_key

CELL = "sg13g2_dfrbp_1"
SUMMARY_PARTS = ("summary.md", "fit_summary.md", "thermal_summary.md", "timing_summary.md",
                 "constraints_summary.md", "power_summary.md")


# ============================================================================
# Publishing only a run with no failure
# ============================================================================

def _stub_stages(monkeypatch, failures=(), left_out=()):
    for module, name in ((pipeline.states, "run"), (pipeline.measure, "run"),
                         (pipeline.stack, "run"),
                         (pipeline.capacitance, "run"), (pipeline.library, "run"),
                         (pipeline.check, "run"), (pipeline.check, "run_committed")):
        monkeypatch.setattr(module, name, lambda *args, **kwargs: None)
    monkeypatch.setattr(pipeline.stack, "load_sections", lambda context: None)
    monkeypatch.setattr(pipeline.report, "run", lambda *args, **kwargs: (list(failures), []))
    monkeypatch.setattr(pipeline.fit, "run", lambda *args, **kwargs: ([], []))
    monkeypatch.setattr(pipeline.thermal, "run", lambda *args, **kwargs: ([], []))
    monkeypatch.setattr(pipeline.delay, "run", lambda *args, **kwargs: ([], []))
    monkeypatch.setattr(pipeline.constraint, "run", lambda *args, **kwargs: ([], list(left_out)))
    monkeypatch.setattr(pipeline.power, "run", lambda *args, **kwargs: ([], []))


def _project(tmp_path, pending_rows=""):
    for folder, name, text in (("liberty", "cla_sg13g2_slow_1p08V_125C.lib", "committed lib"),
                               ("liberty/sample", "cla_sg13g2_slow_1p08V_125C.lib", "committed"),
                               ("reports", "audit_summary.md", "committed summary"),
                               ("build/liberty", "cla_sg13g2_slow_1p08V_125C.lib", "new lib"),
                               ("build/liberty/sample", "cla_sg13g2_slow_1p08V_125C.lib", "new")):
        Path(tmp_path, folder).mkdir(parents=True, exist_ok=True)
        Path(tmp_path, folder, name).write_text(text)
    Path(tmp_path, "build/report").mkdir(parents=True)
    for part in SUMMARY_PARTS:
        Path(tmp_path, "build/report", part).write_text(f"new {part}\n")
    Path(tmp_path, "signoff").mkdir()
    Path(tmp_path, "signoff/pending").write_text(pending_rows)
    return SimpleNamespace(cells=[CELL, "sg13g2_dlhq_1"], corners={"slow_1p08V_125C": None},
                           corner_names=["slow_1p08V_125C"],
                           path=lambda *parts: Path(tmp_path, "build", *parts))


def _digest(root):
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for folder in ("liberty", "reports") for path in sorted(Path(root, folder).rglob("*"))
            if path.is_file()}


def test_run_with_a_failing_gate_publishes_nothing(tmp_path, monkeypatch):
    context = _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch, failures=["kit median gate: slow_1p08V_125C 41.0% > 40%"])
    before = _digest(tmp_path)
    with pytest.raises(StageError, match="kit median gate"):
        pipeline.run(context, publish=True)
    assert _digest(tmp_path) == before


def test_run_without_failure_publishes(tmp_path, monkeypatch):
    context = _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch)
    pipeline.run(context, publish=True)
    assert Path("liberty/cla_sg13g2_slow_1p08V_125C.lib").read_text() == "new lib"
    assert Path("reports/audit_summary.md").read_text().startswith("new summary.md")


# ============================================================================
# Left-out parts and the pending list
# ============================================================================

SLOW = "slow_1p08V_125C"
HOLD = {"key": left_out_key(CELL, SLOW, "D", "hold_rising", "CLK"),
        "text": f"{CELL} D hold_rising CLK: table 30.00 ps, direct 33.10 ps"}


def test_key_of_a_left_out_part():
    assert HOLD["key"] == "cla:left_out:sg13g2_dfrbp_1/slow_1p08V_125C/D/hold_rising/CLK"
    assert left_out_key("sg13g2_sdfbbp_1", "fast_1p65V_m40C", "Q", "rising_edge", "CLK",
                        "!SCE & D") == \
        "cla:left_out:sg13g2_sdfbbp_1/fast_1p65V_m40C/Q/rising_edge/CLK/!SCE&D"


def test_listed_left_out_part_does_not_fail(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{HOLD['key']}  left out: table 30.00 ps, direct 33.10 ps at 0.27, 0.27\n")
    assert pending.left_out_failures([CELL], [SLOW], [HOLD], path) == []


def test_unlisted_left_out_part_fails_by_name(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cla:flow:counter  not built yet\n")
    (failure,) = pending.left_out_failures([CELL], [SLOW], [HOLD], path)
    assert "D hold_rising CLK" in failure and HOLD["key"] in failure


def test_row_of_a_part_this_run_wrote_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{HOLD['key']}  left out earlier\n")
    (failure,) = pending.left_out_failures([CELL], [SLOW], [], path)
    assert "remove the row" in failure


def test_row_of_a_cell_this_run_did_not_characterise_stands(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cla:left_out:sg13g2_sdfbbp_1/slow_1p08V_125C/D/hold_rising/CLK  left out "
                    "earlier\n")
    assert pending.left_out_failures([CELL], [SLOW], [], path) == []


def test_row_of_a_corner_this_run_did_not_characterise_stands(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{left_out_key(CELL, 'fast_1p65V_m40C', 'D', 'hold_rising', 'CLK')}  left "
                    "out there\n")
    assert pending.left_out_failures([CELL], [SLOW], [], path) == []
    (failure,) = pending.left_out_failures([CELL], [SLOW, "fast_1p65V_m40C"], [], path)
    assert "remove the row" in failure


def test_missing_or_garbled_pending_list_fails(tmp_path):
    with pytest.raises(Exception, match="no pending list"):
        pending.left_out_failures([CELL], [SLOW], [HOLD], tmp_path / "absent")
    path = tmp_path / "pending"
    path.write_text("not a key at all\n")
    with pytest.raises(Exception, match="cannot read"):
        pending.left_out_failures([CELL], [SLOW], [HOLD], path)


def test_run_with_an_unlisted_left_out_part_fails(tmp_path, monkeypatch):
    context = _project(tmp_path)
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch, left_out=[HOLD])
    with pytest.raises(StageError, match="not listed in signoff/pending"):
        pipeline.run(context, publish=True)


def test_run_with_a_listed_left_out_part_passes(tmp_path, monkeypatch):
    context = _project(tmp_path, f"{HOLD['key']}  left out: 33.10 ps against 30.00 ps\n")
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch, left_out=[HOLD])
    pipeline.run(context, publish=False)


# ============================================================================
# Stages served only at the written corner
# ============================================================================

@pytest.mark.parametrize("stage", ["timing", "constraints", "power"])
def test_timing_stage_at_a_corner_not_written_fails_by_name(kit_root, tmp_path, capsys, monkeypatch,
                                                           stage):
    # every kit corner is written once the library is whole, so the written list is narrowed
    monkeypatch.setattr(context_module, "WRITTEN_CORNERS", ("slow_1p08V_125C",))
    code = cli.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "typ_1p20V_25C",
                     stage])
    assert code == 1
    assert "written corner(s) slow_1p08V_125C" in capsys.readouterr().err


# ============================================================================
# The sample at its own corner among several written corners
# ============================================================================

FAST = "fast_1p32V_m40C"


def _two_corner_context(tmp_path):
    context = _project(tmp_path)
    context.corners = {"slow_1p08V_125C": None, FAST: None}
    context.corner_names = ["slow_1p08V_125C", FAST]

    def narrowed(names):
        return SimpleNamespace(**{**vars(context), "corner_names": [
            name for name in context.corner_names if name in names]})
    context.narrowed = narrowed
    return context


@pytest.mark.parametrize("sample, characterised", [
    (True, [["slow_1p08V_125C"]] * 4),
    (False, [["slow_1p08V_125C", FAST]] * 4),
])
def test_sample_characterises_at_its_corner_alone(monkeypatch, tmp_path, sample, characterised):
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch)
    monkeypatch.setattr(pipeline, "WRITTEN_CORNERS", ("slow_1p08V_125C", FAST))
    seen = []
    for module in (pipeline.stack, pipeline.delay, pipeline.constraint):
        monkeypatch.setattr(module, "run", lambda context, *args, **kwargs:
                            seen.append(list(context.corner_names)) or ([], []))
    monkeypatch.setattr(pipeline.power, "run", lambda context, *args, **kwargs:
                        seen.append(list(context.corner_names)) or ([], []))
    pipeline.run(_two_corner_context(tmp_path), sample=sample)
    assert seen == characterised


@pytest.mark.parametrize("sample, corners", [(True, ["slow_1p08V_125C"]),
                                             (False, ["slow_1p08V_125C", FAST])])
def test_library_targets_of_the_sample_and_the_library(monkeypatch, tmp_path, sample, corners):
    monkeypatch.setattr(pipeline.library, "WRITTEN_CORNERS", ("slow_1p08V_125C", FAST))
    context = _two_corner_context(tmp_path)
    cells, folder, found = pipeline.library.targets(context, sample)
    assert found == corners
    assert folder == tmp_path / ("build/liberty/sample" if sample else "build/liberty")


# ============================================================================
# Table entries under the gate's 2 ps floor
# ============================================================================

def test_entries_under_two_picoseconds_by_kind():
    arc = {"tables": {"cell_rise": {"values": [[0.0019, 0.0021], [0.0100, 0.2]]},
                      "rise_transition": {"values": [[0.0015, 0.003]]}}}
    check = {"tables": {"rise_constraint": {"values": [[-0.0019, -0.002], [0.0, 0.3]]},
                        "fall_constraint": {"values": [0.001, 0.0025]}}}
    models = [SimpleNamespace(timing=[arc], constraints=[check]),
              SimpleNamespace(timing=None, constraints=None)]
    assert pipeline.library.small_entries(models) == {
        "delay": [1, 4], "slew": [1, 2], "constraint": [3, 6]}


# ============================================================================
# Rewriting some written corners
# ============================================================================

@pytest.mark.parametrize("rewrite, characterised, libraries", [
    (["slow_1p08V_125C"], [["slow_1p08V_125C"]] * 4, [False, True]),
    ([FAST], [[FAST]] * 4, [False]),
])
def test_rewrite_characterises_and_writes_its_corners_alone(monkeypatch, tmp_path, rewrite,
                                                            characterised, libraries):
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch)
    monkeypatch.setattr(pipeline, "WRITTEN_CORNERS", ("slow_1p08V_125C", FAST))
    seen, written = [], []
    for module in (pipeline.stack, pipeline.delay, pipeline.constraint):
        monkeypatch.setattr(module, "run", lambda context, *args, **kwargs:
                            seen.append(list(context.corner_names)) or ([], []))
    monkeypatch.setattr(pipeline.power, "run", lambda context, *args, **kwargs:
                        seen.append(list(context.corner_names)) or ([], []))
    monkeypatch.setattr(pipeline.library, "run", lambda context, sample, **kwargs:
                        written.append((sample, kwargs["rewrite"])))
    pipeline.run(_two_corner_context(tmp_path), rewrite=rewrite)
    assert seen == characterised
    assert written == [(sample, rewrite) for sample in libraries]


@pytest.mark.parametrize("rewrite", [["nokit_corner"], [], ["typ_1p20V_25C"]])
def test_rewrite_of_a_corner_the_run_does_not_write_fails(monkeypatch, tmp_path, rewrite):
    monkeypatch.chdir(tmp_path)
    _stub_stages(monkeypatch)
    monkeypatch.setattr(pipeline, "WRITTEN_CORNERS", ("slow_1p08V_125C", FAST))
    with pytest.raises(StageError, match="--rewrite takes written corners"):
        pipeline.run(_two_corner_context(tmp_path), rewrite=rewrite)


def test_library_targets_narrowed_by_rewrite(monkeypatch, tmp_path):
    monkeypatch.setattr(pipeline.library, "WRITTEN_CORNERS", ("slow_1p08V_125C", FAST))
    context = _two_corner_context(tmp_path)
    assert pipeline.library.targets(context, False, [FAST])[2] == [FAST]
    assert pipeline.library.targets(context, True, [FAST])[2] == ["slow_1p08V_125C"]
