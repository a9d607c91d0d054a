# ----------------------------------------------------------------------------
# pipeline.py    Every stage in order, and publishing
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

from . import capacitance, check, fit, library, measure, pending, report, stack, states
from . import thermal
from .context import SAMPLE_CELLS, SAMPLE_CORNER, TIMED_CELLS, WRITTEN_CORNERS, StageError, log
from .context import served_corners
from .timing import constraint, delay, power


def run(context, publish=False, sample=False, rewrite=None):
    """Every stage in order; a run with any failure raises before it publishes anything.

    The sample characterises its stacks and timing at the sample corner alone, and rewrite
    at the written corners it names; leakage and capacitance are measured at every corner
    of the run, so that the committed libraries of every written corner are read back
    against them.
    """
    if rewrite is not None:
        unknown = [name for name in rewrite if name not in WRITTEN_CORNERS
                   or name not in context.corners]
        if unknown or not rewrite:
            raise StageError(f"--rewrite takes written corners of the run "
                             f"({', '.join(name for name in WRITTEN_CORNERS if name in context.corners)}); "
                             f"it gave {', '.join(unknown) or 'none'}")
        if sample:
            raise StageError("--rewrite and --sample cannot be given together")
    characterised = (context.narrowed([SAMPLE_CORNER]) if sample
                     else context.narrowed(rewrite) if rewrite else context)
    states.run(context)
    measure.run(context)
    stack.run(characterised)
    failures, missed = report.run(context, "run", stack.load_sections(characterised))
    fit_failures, fit_missed = fit.run(context, command="run")
    failures += fit_failures
    missed = sorted(set(missed) | set(fit_missed))
    _, thermal_failures = thermal.run(
        context, command="run",
        blocked="the temperature fit failed, so the blocks have no Pleak(T)" if fit_failures
        else None)
    failures += thermal_failures
    libraries = [True] if sample else [False, True]
    if not set(SAMPLE_CELLS) <= set(context.cells) or (rewrite and SAMPLE_CORNER not in rewrite):
        libraries = [False]
    capacitance.run(context, [cell for cell in context.cells if cell not in missed])
    timed = [cell for cell in context.cells if cell in TIMED_CELLS and cell not in missed
             and (not sample or cell in SAMPLE_CELLS)]
    if any(name in characterised.corners for name in WRITTEN_CORNERS):
        timing_failures, arcs_out = delay.run(characterised, timed, command="run")
        constraint_failures, checks_out = constraint.run(characterised, timed, command="run")
        power_failures, tables_out = power.run(characterised, timed, command="run")
        failures += timing_failures + constraint_failures + power_failures
        failures += pending.left_out_failures(timed, served_corners(characterised, "timing"),
                                              arcs_out + checks_out + tables_out)
    else:
        log("timing, constraints and internal power not characterised: none of the run's "
            f"corners is a written corner ({', '.join(WRITTEN_CORNERS)})")
    for item in libraries:
        library.run(context, item, excluded=missed, rewrite=rewrite)
        check.run(context, item, excluded=missed, rewrite=rewrite)
    if failures:
        raise StageError("audit failed; left out of the written library: "
                         + (", ".join(missed) or "none") + "\n  " + "\n  ".join(failures))

    # Published files replace the committed ones, which are then read back as they stand
    if publish:
        publish_files(context)
    check.run_committed(context)


def publish_files(context):
    """Copy the written libraries and the summary into the project for committing."""
    for folder, target in ((context.path("liberty"), Path("liberty")),
                           (context.path("liberty", "sample"), Path("liberty", "sample"))):
        for path in sorted(folder.glob("*.lib")):
            target.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target / path.name)
            log(f"published {target / path.name}")
    parts = [context.path("report", name)
             for name in ("summary.md", "fit_summary.md", "thermal_summary.md",
                          "timing_summary.md", "constraints_summary.md", "power_summary.md")]
    missing = [str(part) for part in parts if not part.is_file()]
    if missing:
        raise StageError(f"cannot publish the summary: {', '.join(missing)} missing")
    Path("reports").mkdir(exist_ok=True)
    Path("reports", "audit_summary.md").write_text("\n".join(part.read_text() for part in parts))
    log("published reports/audit_summary.md")
