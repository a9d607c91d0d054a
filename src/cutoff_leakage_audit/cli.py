# ----------------------------------------------------------------------------
# cli.py    Command line parser and stage dispatch
# ----------------------------------------------------------------------------

import argparse
import sys
import time

from . import __version__
from . import audit, bench, capacitance, check, compare, context, counter, curves, fit
from . import library, liberty
from . import measure, netlist
from . import kit as kitmod
from . import paths, pending, pipeline, report, session, shipped, stack, states, thermal
from .timing import constraint, delay, power

ERRORS = (context.StageError, kitmod.KitError, netlist.NetlistError, states.StateError,
          session.SessionError, shipped.LibertyError, liberty.WriterError,
          capacitance.CapacitanceError, audit.AuditError, stack.StackError, curves.FitError,
          thermal.ThermalError, delay.TimingError, constraint.ConstraintError, power.PowerError,
          pending.PendingError, paths.PathError)


def _audit(run_context, args, command, stacks=None):
    failures, _ = report.run(run_context, command, stacks)
    if failures:
        raise context.StageError("audit failed:\n  " + "\n  ".join(failures))


def _fit(run_context, args):
    failures, _ = fit.run(run_context, args.at)
    if failures:
        raise context.StageError(f"{len(failures)} fit failure(s):\n  " + "\n  ".join(failures))


def _timing(run_context, args):
    cells = _timed(run_context)
    failures, left_out = delay.run(run_context, cells, related=_split(args.related))
    failures += pending.left_out_failures(cells, context.served_corners(run_context, "timing"),
                                           left_out)
    if failures:
        raise context.StageError("timing failed:\n  " + "\n  ".join(failures))


def _constraints(run_context, args):
    cells = _timed(run_context)
    failures, left_out = constraint.run(run_context, cells)
    failures += pending.left_out_failures(cells,
                                           context.served_corners(run_context, "constraints"),
                                           left_out)
    if failures:
        raise context.StageError("constraints failed:\n  " + "\n  ".join(failures))


def _power(run_context, args):
    cells = _timed(run_context)
    failures, left_out = power.run(run_context, cells)
    failures += pending.left_out_failures(cells, context.served_corners(run_context, "power"),
                                           left_out)
    if failures:
        raise context.StageError("power failed:\n  " + "\n  ".join(failures))


def _timed(run_context):
    cells = [cell for cell in run_context.cells if cell in context.TIMED_CELLS]
    if not cells:
        raise context.StageError(f"none of {', '.join(run_context.cells)} is characterised for "
                                 f"timing yet; timed cells: {', '.join(context.TIMED_CELLS)}")
    return cells


def _paths(run_context, args):
    failures = paths.run(run_context, args.library, args.write)
    if failures:
        raise context.StageError("paths of written cells failed:\n  " + "\n  ".join(failures))


def _counter(run_context, args):
    failures = counter.run(run_context, args.library)
    if failures:
        raise context.StageError("counter flow failed:\n  " + "\n  ".join(failures))


def _thermal(run_context, args):
    _, failures = thermal.run(run_context, args.blocks)
    if failures:
        raise context.StageError(f"{len(failures)} direct figure(s) failed:\n  "
                                 + "\n  ".join(failures))


# Subcommand to stage entry
STAGES = {
    "states":      lambda run_context, args: states.run(run_context),
    "measure":     lambda run_context, args: measure.run(run_context),
    "capacitance": lambda run_context, args: capacitance.run(run_context, run_context.cells),
    "stacks":      lambda run_context, args: stack.run(run_context),
    "audit":       lambda run_context, args: _audit(run_context, args, "audit"),
    "report":      lambda run_context, args: _audit(run_context, args, "report",
                                                    stack.load_sections(run_context)),
    "fit":         _fit,
    "thermal":     _thermal,
    "timing":      _timing,
    "constraints": _constraints,
    "power":       _power,
    "paths":       _paths,
    "liberty":     lambda run_context, args: library.run(run_context, args.sample),
    "check":       lambda run_context, args: check.run(run_context, args.sample,
                                                       path=args.library),
    "bench":       lambda run_context, args: bench.run(
        run_context.root, run_context.build, args.cell, args.corner,
        [float(item) for item in _split(args.temps)] or None, args.jobs or 1),
    "counter":     _counter,
    "compare":     lambda run_context, args: compare.run(run_context, args.old, args.new),
    "run":         lambda run_context, args: pipeline.run(run_context, args.publish, args.sample,
                                                      _split(args.rewrite) if args.rewrite
                                                      is not None else None),
}


def _split(text):
    return [item for item in (text or "").split(",") if item]


def _worker_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of workers") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers cannot run anything; give 1 or more")
    return count


def _parser():
    parser = argparse.ArgumentParser(prog="cutoff-leakage-audit",
                                     description="Per-state leakage audit of SG13G2 sequential cells")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--kit", default=kitmod.KIT_NAME, help="process kit (default: ihp-sg13g2)")
    parser.add_argument("--cells", help="comma-separated cells: any cell of the kit's Liberty "
                                        "with an ff, latch or statetable group (default: the six)")
    parser.add_argument("--corners", help="comma-separated kit corners")
    parser.add_argument("--jobs", type=_worker_count,
                        help="parallel ngspice sessions, 1 or more (default: usable cores)")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("states", help="list static states and check them against the function")
    commands.add_parser("measure", help="measure leakage of every state and check the function")
    commands.add_parser("capacitance", help="measure input pin capacitance at the written corner")
    commands.add_parser("audit", help="audit the kit's leakage_power groups")
    commands.add_parser("stacks", help="off series stacks of every state at the written corner")
    commands.add_parser("report", help="the audit report in Markdown and CSV")
    fit_command = commands.add_parser(
        "fit", help="fit ln P against temperature per state, gate the unseen temperatures")
    fit_command.add_argument("--at", type=float, metavar="T",
                             help="also print every state's fitted leakage at T (C)")
    timing_command = commands.add_parser(
        "timing", help="delay and slew tables of the timed cells' output arcs")
    timing_command.add_argument("--related", help="characterise again only the arcs from these "
                                                  "pins; the others stay as this build has them")
    commands.add_parser("constraints", help="setup, hold, recovery, removal and pulse-width "
                                            "tables of the timed cells, with their gate")
    commands.add_parser("power", help="internal power of the timed cells' outputs and inputs")
    paths_command = commands.add_parser(
        "paths", help="data arrival of written-cell paths, OpenSTA against ngspice")
    paths_command.add_argument("--library", action="append",
                               help="Liberty file read by OpenSTA, in order; repeat for more; "
                                    "only with one written corner in --corners (default: each "
                                    "written corner's committed library)")
    paths_command.add_argument("--write", action="store_true",
                               help="write the netlists and script of flows/paths/ from its "
                                    "description")
    thermal_command = commands.add_parser(
        "thermal", help="operating point, margin or runaway and θc of blocks")
    thermal_command.add_argument("blocks", nargs="*",
                                 help="block files (default: every blocks/*.toml)")
    bench_command = commands.add_parser(
        "bench", help="one session against one ngspice process per state and temperature")
    bench_command.add_argument("--cell", default="sg13g2_dfrbp_1")
    bench_command.add_argument("--corner", default="slow_1p08V_125C")
    bench_command.add_argument("--temps", help="comma-separated temperatures (default: all 17)")
    for name in ("liberty", "check"):
        item = commands.add_parser(name, help={"liberty": "write the Liberty library",
                                               "check": "read the written library back"}[name])
        item.add_argument("--sample", action="store_true", help="the CI sample library")
        if name == "check":
            item.add_argument("--library", help="check this Liberty file instead")
    counter_command = commands.add_parser(
        "counter", help="map the 8-bit counter with Yosys, time it and check its flip-flops' "
                        "leakage in OpenSTA")
    counter_command.add_argument("--library", help="written Liberty to map and time; only with "
                                                   "one written corner in --corners (default: "
                                                   "liberty/cla_sg13g2_CORNER.lib at each "
                                                   "written corner)")
    compare_command = commands.add_parser(
        "compare", help="constraint tables of two written libraries side by side")
    compare_command.add_argument("old", help="Liberty file, such as the committed library")
    compare_command.add_argument("new", help="Liberty file, such as one just written")
    pending_command = commands.add_parser("pending", help="print the pending list; fail on a gate")
    pending_command.add_argument("path", nargs="?", default="signoff/pending")
    run = commands.add_parser("run", help="every stage in order")
    run.add_argument("--publish", action="store_true",
                     help="copy the written libraries to liberty/ for committing")
    run.add_argument("--sample", action="store_true",
                     help="write only the CI sample library; every cell is still measured "
                          "and the committed libraries are checked against the measurements")
    run.add_argument("--rewrite", metavar="CORNERS",
                     help="comma-separated written corners: characterise the timing and write "
                          "the library again only there; leakage is still measured at every "
                          "corner of --corners and every committed library is read back")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    started = time.time()
    if args.command == "pending":
        return pending.run(args.path)
    try:
        run_context = context.Context(args.build, args.kit, _split(args.cells),
                                      _split(args.corners), args.jobs)
        code = STAGES[args.command](run_context, args)
    except ERRORS as error:
        context.log(f"cutoff-leakage-audit {args.command}: FAILED: {error}")
        return 1
    context.log(f"cutoff-leakage-audit {args.command}: done in {time.time() - started:.1f} s")
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
