# ----------------------------------------------------------------------------
# check.py    Written libraries read back against the build
# ----------------------------------------------------------------------------

from pathlib import Path

from . import capacitance
from . import kit as kitmod
from . import liberty, library, measure, shipped, states
from .timing import constraint, delay, power
from .context import SAMPLE_CELLS, SAMPLE_CORNER, TIMED_CELLS, WRITTEN_CORNERS, StageError, log


def check_library(context, path, corner_name, cells, timing_required=True):
    """The written file read back against this build's measurements, as problem lines."""
    if not Path(path).is_file():
        raise StageError(f"{path} is missing; run the 'liberty' stage first")
    corner = context.corners[corner_name]
    problems = []
    present = shipped.cell_names(path)
    for cell in present:
        if cell not in cells:
            problems.append(f"{path}: cell {cell} is written but was not measured in this build")
    for cell in cells:
        if cell not in present:
            problems.append(f"{path}: cell {cell} is missing")
            continue
        cell_states = states.load(context, cell)
        powers, _ = measure.corner_powers(measure.load_result(context, cell, corner_name), corner)
        arcs = timing_arcs(context, cell, corner_name, path, timing_required)
        problems += liberty.dont_use_problems(path, cell, corner.liberty)
        problems += liberty.check_cell(path, cell_states, powers,
                                       capacitance.load(context, cell, corner_name),
                                       None if arcs is None else arcs[0],
                                       None if arcs is None else arcs[1])
    return problems


def timing_arcs(context, cell, corner_name, path, required=True):
    """Characterised timing groups (output arcs and constraints) and internal_power groups
    of a timed cell.

    A library written in this build must have them. For a committed library
    a cell this build did not characterise gives None, and the log says so.
    """
    if cell not in TIMED_CELLS:
        return [], []
    records = [context.path(stage, f"{cell}__{corner_name}.json")
               for stage in ("timing", "constraints", "power")]
    missing = [record for record in records if not record.is_file()]
    if missing and required:
        raise StageError(f"{path}: {', '.join(map(str, missing))} missing, so the timing of "
                         f"{cell} cannot be read back")
    if missing:
        log(f"check: {path}: timing of {cell} not read back, because this build did not "
            "characterise it")
        return None
    energy = power.load(context, cell, corner_name)
    return (delay.load(context, cell, corner_name)["arcs"]
            + constraint.load(context, cell, corner_name)["checks"],
            energy["outputs"] + energy["inputs"])


def run(context, sample=False, excluded=(), path=None, rewrite=None):
    """Read back this build's library, or the Liberty file given, which may be committed."""
    if path is None:
        cells, folder, corners = library.targets(context, sample, rewrite)
        cells = [cell for cell in cells if cell not in excluded]
        targets = [(folder / f"{liberty.library_name(name)}.lib", name, cells)
                   for name in corners]
    else:
        names = [name for name in WRITTEN_CORNERS if liberty.library_name(name) == Path(path).stem]
        if not names or names[0] not in context.corners:
            raise StageError(f"{path}: not a library of a written corner in this run")
        targets = [(Path(path), names[0], list(context.cells))]
    problems = []
    for target, name, cells in targets:
        problems += check_library(context, target, name, cells, timing_required=path is None)
    if problems:
        raise StageError("written library does not read back as measured:\n  " + "\n  ".join(problems))
    for target, _, cells in targets:
        log(f"check: {target} reads back as measured ({len(cells)} cells: when strings, "
            "leakage, pin capacitance, and the timing, constraint and internal power tables "
            "characterised here)")


def run_committed(context):
    """The committed libraries against this build's measurements."""
    if sorted(context.cells) != sorted(kitmod.CELLS):
        log("check: committed libraries not checked, because this run measured only "
            + ", ".join(context.cells))
        return
    for name in WRITTEN_CORNERS:
        if name not in context.corners:
            continue
        run(context, path=Path("liberty") / f"{liberty.library_name(name)}.lib")
        if name != SAMPLE_CORNER:
            continue
        sample = Path("liberty", "sample") / f"{liberty.library_name(name)}.lib"
        problems = check_library(context, sample, name, list(SAMPLE_CELLS), timing_required=False)
        if problems:
            raise StageError(f"{sample} does not read back as measured:\n  " + "\n  ".join(problems))
        log(f"check: {sample} reads back as measured")
