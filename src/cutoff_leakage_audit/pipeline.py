# ----------------------------------------------------------------------------
# pipeline.py    Every stage in order, and publishing
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

from . import capacitance, check, library, measure, report, stack, states
from .context import SAMPLE_CELLS, StageError, log


def run(context, publish=False, sample=False):
    states.run(context)
    measure.run(context)
    stack.run(context)
    failures, missed = report.run(context, "run", stack.load_sections(context))
    libraries = [True] if sample else [False, True]
    if not set(SAMPLE_CELLS) <= set(context.cells):
        libraries = [False]
    capacitance.run(context, [cell for cell in context.cells if cell not in missed])
    for item in libraries:
        library.run(context, item, excluded=missed)
        check.run(context, item, excluded=missed)
    if publish:
        publish_files(context)
    check.run_committed(context)
    if failures:
        raise StageError("audit failed; left out of the written library: "
                         + (", ".join(missed) or "none") + "\n  " + "\n  ".join(failures))


def publish_files(context):
    """Copy the written libraries and the summary into the project for committing."""
    for folder, target in ((context.path("liberty"), Path("liberty")),
                           (context.path("liberty", "sample"), Path("liberty", "sample"))):
        for path in sorted(folder.glob("*.lib")):
            target.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target / path.name)
            log(f"published {target / path.name}")
    summary = context.path("report", "summary.md")
    if summary.is_file():
        Path("reports").mkdir(exist_ok=True)
        shutil.copyfile(summary, Path("reports", "audit_summary.md"))
        log("published reports/audit_summary.md")
