# ----------------------------------------------------------------------------
# test_planning.py    Constraint plan of a kit cell
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from cutoff_leakage_audit import context, states
from cutoff_leakage_audit.timing import planning
from cutoff_leakage_audit.timing.planning import ConstraintError

SLOW = "slow_1p08V_125C"
CELL = "sg13g2_dlhq_1"

CELL_LINE   = re.compile(r"\s*cell\s*\(")
TIMING_LINE = re.compile(r"\s*timing\s*\(\s*\)\s*\{")
CONSTRAINTS = planning.BEFORE + planning.AFTER + planning.PULSE


@pytest.fixture(scope="module")
def latch(kit_root, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    run_context = context.Context(build, cells=[CELL], corners=[SLOW], jobs=1)
    states.run(run_context)
    return run_context


def _one_cell_library(liberty, cell, drop=(), rename=None):
    """The kit file's header and one cell, less the timing groups whose timing_type is in
    drop, with each template reference of rename (old, new) replaced."""
    lines = liberty.read_text().splitlines(keepends=True)
    first = next(number for number, line in enumerate(lines) if CELL_LINE.match(line))
    begin = next(number for number, line in enumerate(lines)
                 if re.match(rf"\s*cell\s*\(\s*\"?{cell}\"?\s*\)", line))
    kept, block, depth, block_depth = [], None, 0, 0
    for line in lines[begin:]:
        if block is None and TIMING_LINE.match(line):
            block, block_depth = [], depth
        depth += line.count("{") - line.count("}")
        if block is None:
            kept.append(line)
        else:
            block.append(line)
            if depth == block_depth:
                kind = re.search(r"timing_type\s*:\s*\"?(\w+)", "".join(block)).group(1)
                if kind not in drop:
                    kept += block
                block = None
        if depth == 0:
            break
    text = "".join(kept)
    if rename:
        text = text.replace(f"({rename[0]})", f"({rename[1]})")
    return "".join(lines[:first]) + text + "}\n"


def _corner_of(latch, tmp_path, text):
    path = tmp_path / "one_cell.lib"
    path.write_text(text)
    return dataclasses.replace(latch.corners[SLOW], liberty=path)


# ============================================================================
# Plan of the kit's latch
# ============================================================================

def test_plan_of_the_latch_holds_every_kit_check(latch):
    corner = latch.corners[SLOW]
    plan = planning.plan_cell(latch, CELL, corner)
    found = {table.name: [side.label for side in table.scenarios] for table in plan.tables}
    assert found == {
        "D setup_falling GATE rise_constraint": ["D=0 GATE=1 Q=0"],
        "D setup_falling GATE fall_constraint": ["D=1 GATE=1 Q=1"],
        "D hold_falling GATE rise_constraint":  ["D=0 GATE=1 Q=0"],
        "D hold_falling GATE fall_constraint":  ["D=1 GATE=1 Q=1"],
        "GATE min_pulse_width GATE rise_constraint": ["D=0 GATE=0 Q=1", "D=1 GATE=0 Q=0"],
    }
    assert plan.cell == CELL and plan.skipped == [] and plan.failures == []

    # Indices are the header's, a pulse width's with index_1 alone
    header = planning.templates(corner.liberty)
    for table in plan.tables:
        indices = header[table.check.template]["indices"]
        assert table.index_1 == indices[0]
        assert table.index_2 == (None if table.check.timing_type in planning.PULSE else indices[1])
    assert sorted(template["name"] for template in plan.templates) == sorted(
        {table.check.template for table in plan.tables})


def test_plan_of_the_latch_from_its_own_one_cell_library(latch, tmp_path):
    corner = _corner_of(latch, tmp_path, _one_cell_library(latch.corners[SLOW].liberty, CELL))
    plan = planning.plan_cell(latch, CELL, corner)
    assert len(plan.tables) == 5


# ============================================================================
# Cells the plan refuses
# ============================================================================

def test_cell_without_a_constraint_is_refused(latch, tmp_path):
    text = _one_cell_library(latch.corners[SLOW].liberty, CELL, drop=CONSTRAINTS)
    corner = _corner_of(latch, tmp_path, text)
    assert planning.kit_checks(corner.liberty, CELL) == ([], [])
    with pytest.raises(ConstraintError, match=f"{CELL}: the kit's Liberty lists no constraint"):
        planning.plan_cell(latch, CELL, corner)


def test_check_of_a_template_the_header_lacks_is_refused(latch, tmp_path):
    text = _one_cell_library(latch.corners[SLOW].liberty, CELL,
                             rename=("mpw_CONSTRAINT_4x4", "mpw_CONSTRAINT_9x9"))
    corner = _corner_of(latch, tmp_path, text)
    with pytest.raises(ConstraintError, match="template mpw_CONSTRAINT_9x9 is not in the header"):
        planning.plan_cell(latch, CELL, corner)


def test_plan_before_the_states_stage_fails(kit_root, tmp_path):
    run_context = context.Context(tmp_path, cells=[CELL], corners=[SLOW], jobs=1)
    with pytest.raises(context.StageError, match="run the 'states' stage first"):
        planning.plan_cell(run_context, CELL, run_context.corners[SLOW])
