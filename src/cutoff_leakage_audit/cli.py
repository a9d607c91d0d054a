# ----------------------------------------------------------------------------
# cli.py    Command line and stage driver
# ----------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from . import __version__
from . import kit as kitmod
from . import audit, capacitance, liberty, netlist, pending, report, session, shipped, stack, states

DEFAULT_CELLS = kitmod.CELLS
SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
DEFAULT_CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C",
                   "fast_1p32V_m40C", "fast_1p65V_m40C")
WRITTEN_CORNERS = ("slow_1p08V_125C",)


class StageError(Exception):
    """A stage that cannot go on; its message names what failed."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# ============================================================================
# Context
# ============================================================================

class Context:
    def __init__(self, args):
        self.args = args
        self.build = Path(args.build)
        self.root = kitmod.kit_root(args.kit)
        self.cells = _split(args.cells) or list(DEFAULT_CELLS)
        self.corner_names = _split(args.corners) or list(DEFAULT_CORNERS)
        self.jobs = args.jobs or len(os.sched_getaffinity(0))
        table = kitmod.corner_table(self.root)
        missing = [name for name in self.corner_names if name not in table]
        if missing:
            raise kitmod.KitError(f"corner(s) {', '.join(missing)} not in the kit "
                                  f"({', '.join(sorted(table))})")
        self.corners = {name: table[name] for name in self.corner_names}
        for cell in self.cells:
            if cell not in kitmod.CELLS:
                raise kitmod.KitError(f"unknown cell '{cell}'; known: {', '.join(kitmod.CELLS)}")

    def path(self, *parts):
        return self.build.joinpath(*parts)

    def netlist(self, cell):
        return kitmod.write_netlist_copy(self.root, cell, self.path("netlists"))


def _split(text):
    return [item for item in (text or "").split(",") if item]


def _write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def _read_json(path, stage):
    if not path.is_file():
        raise StageError(f"{path} is missing; run the '{stage}' stage first")
    return json.loads(path.read_text())


# ============================================================================
# Stages
# ============================================================================

def stage_states(context):
    failures = []
    for cell in context.cells:
        path = context.netlist(cell)
        subckt = netlist.read_subckt(path, cell)
        cell_states = states.list_states(subckt)
        reference = next(iter(context.corners.values()))
        kit_cell = shipped.read_cell(reference.liberty, cell)
        findings = states.check_function(cell_states, kit_cell)
        for kind, text in findings:
            failures.append(f"{cell}: {kind}: {text}")
        _write_json(context.path("states", f"{cell}.json"), states.to_json(cell_states))
        log(f"states  {cell:18s} {len(cell_states.states):3d} states, storage "
            f"{' '.join('{' + ', '.join(group) + '}' for group in cell_states.storage_sets)}"
            + (f", {len(cell_states.dropped)} dropped" if cell_states.dropped else ""))
    if failures:
        raise StageError("function check failed:\n  " + "\n  ".join(failures))


def load_states(context, cell):
    return states.from_json(_read_json(context.path("states", f"{cell}.json"), "states"))


def stage_measure(context):
    version = session.ngspice_version()
    kit_version = kitmod.kit_version(context.root)
    jobs = []
    for cell in context.cells:
        cell_states = load_states(context, cell)
        for corner in context.corners.values():
            jobs.append({
                "root": str(context.root), "build": str(context.build),
                "cell_states": cell_states, "corner": corner, "netlist": str(context.netlist(cell)),
                "ports": cell_states.ports, "kit_version": kit_version,
                "temps": session.ALL_TEMPS, "ngspice": version,
            })
    started = session.children_cpu()
    errors = []

    def progress(number, total, result):
        states_done = len(result["states"])
        note = "cached" if result.get("cached") else "simulated"
        log(f"measure {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{states_done:3d} states {note}")

    results = session.run_jobs(jobs, context.jobs, progress)
    for result in results:
        _write_json(context.path("results", f"{result['cell']}__{result['corner']}.json"), result)
        if result.get("error"):
            errors.append(f"{result['cell']} {result['corner']}: {result['error']}")
        for record in result["states"]:
            for temp, point in record["points"].items():
                if point["error"]:
                    errors.append(f"{result['cell']} {result['corner']} {record['label']} "
                                  f"{temp} C: {point['error']}")
    simulated = [result for result in results if not result.get("cached")]
    count = sum(len(result["states"]) for result in simulated)
    spent = session.children_cpu() - started
    if count:
        log(f"measure ngspice CPU {spent:.1f} s for {count} simulated states "
            f"({spent / count:.2f} s per state over {len(session.ALL_TEMPS)} temperatures)")
    if errors:
        raise StageError(f"{len(errors)} point(s) failed:\n  " + "\n  ".join(errors[:40]))


def load_result(context, cell, corner):
    return _read_json(context.path("results", f"{cell}__{corner}.json"), "measure")


def corner_powers(result, corner):
    """State index to watts at the corner's own temperature; None where it failed."""
    key = f"{float(corner.temp):g}"
    powers, reasons = {}, {}
    for record in result["states"]:
        point = record["points"].get(key)
        if point is None or point["error"] or point["power_w"] is None:
            powers[record["index"]] = None
            reasons[record["index"]] = point["error"] if point else f"no point at {key} C"
        else:
            powers[record["index"]] = point["power_w"]
    return powers, reasons


def stage_function(context):
    """Function check with the transient's verdict on each state."""
    failures = []
    for cell in context.cells:
        cell_states = load_states(context, cell)
        for corner in context.corners.values():
            result = load_result(context, cell, corner.name)
            held = {record["index"]: all(point["held"] for point in record["points"].values())
                    for record in result["states"]}
            kit_cell = shipped.read_cell(corner.liberty, cell)
            for kind, text in states.check_function(cell_states, kit_cell, held):
                failures.append(f"{cell} {corner.name}: {kind}: {text}")
    if failures:
        raise StageError("function check failed:\n  " + "\n  ".join(failures))
    log(f"function check: {len(context.cells)} cell(s) agree with the kit's logic, every state held")


def _capacitance_job(job):
    return capacitance.measure_capacitance(job["root"], job["build"], job["cell_states"],
                                           job["corner"], job["netlist"], pins=[job["pin"]])


def stage_capacitance(context, cells):
    """Pin capacitance at the written corners, one session per pin."""
    jobs = []
    for cell in cells:
        cell_states = load_states(context, cell)
        for name in WRITTEN_CORNERS:
            if name in context.corners:
                for pin in cell_states.inputs:
                    jobs.append({"root": context.root, "build": context.build,
                                 "cell_states": cell_states, "corner": context.corners[name],
                                 "netlist": context.netlist(cell), "pin": pin})

    def progress(number, total, result):
        pin, values = next(iter(result["pins"].items()))
        log(f"capacitance {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{pin:8s} {values['capacitance'] * 1e15:.3f} fF")

    merged = {}
    for result in session.run_pool(_capacitance_job, jobs, context.jobs, progress):
        key = (result["cell"], result["corner"])
        if key not in merged:
            merged[key] = {field: result[field] for field in
                           ("cell", "corner", "kit", "ngspice", "slew_s", "vdd", "temp")}
            merged[key]["pins"] = {}
            merged[key]["decks"] = []
        merged[key]["pins"].update(result["pins"])
        merged[key]["decks"].append(result["deck_sha256"])
    for (cell, corner), data in merged.items():
        _write_json(context.path("capacitance", f"{cell}__{corner}.json"), data)


def _stack_job(job):
    return stack.stack_table(job["root"], job["build"], job["cell_states"], job["corner"],
                             job["netlist"])


def stage_stacks(context):
    """Off series stacks per state at the written corner, one session per cell."""
    jobs = []
    for cell in context.cells:
        for name in WRITTEN_CORNERS:
            if name in context.corners:
                jobs.append({"root": context.root, "build": context.build,
                             "cell_states": load_states(context, cell),
                             "corner": context.corners[name], "netlist": context.netlist(cell)})

    def progress(number, total, result):
        count = sum(len(record["stacks"]) for record in result["states"])
        log(f"stacks  {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{count:3d} stacks over {len(result['states'])} states")

    for result in session.run_pool(_stack_job, jobs, context.jobs, progress):
        _write_json(context.path("stacks", f"{result['cell']}__{result['corner']}.json"), result)


def load_stacks(context):
    sections = {}
    for cell in context.cells:
        for name in WRITTEN_CORNERS:
            path = context.path("stacks", f"{cell}__{name}.json")
            if name in context.corners and path.is_file():
                table = json.loads(path.read_text())
                sections[cell] = [
                    f"The off series stacks of each state at {name} are listed below, each with "
                    "the current of a lone off device of the same size at the same bias.", "",
                    stack.markdown(table).rstrip("\n")]
    return sections


def _run_line(context, command):
    return (f"Made by `cutoff-leakage-audit {command}` "
            f"(cells {', '.join(context.cells)}; corners {', '.join(context.corner_names)}) "
            f"on {time.strftime('%Y-%m-%d')}, kit {kitmod.kit_version(context.root)}, "
            f"ngspice {session.ngspice_version()}.")


def stage_audit(context, command="audit", stacks=None):
    """Audit every corner and write the reports.

    Returns the failures (gate misses and finding checks that could not run)
    and the cells that miss the kit median gate.
    """
    audits = {}
    results = {}
    kit_cells = {}
    for corner in context.corners.values():
        audits[corner.name] = {}
        for cell in context.cells:
            cell_states = load_states(context, cell)
            result = load_result(context, cell, corner.name)
            results[(cell, corner.name)] = result
            powers, reasons = corner_powers(result, corner)
            kit_cell = shipped.read_cell(corner.liberty, cell)
            kit_cells[(cell, corner.name)] = kit_cell
            audits[corner.name][cell] = report.audit_cell(
                kit_cell, cell_states, powers, reasons, vdd_powers(result, corner), corner.name)
    scaling = {}
    scaling_errors = {}
    if len(context.corners) > 1:
        for cell in context.cells:
            cell_states = load_states(context, cell)
            try:
                scaling[cell] = audit.corner_scaling_findings(
                    {name: kit_cells[(cell, name)] for name in context.corners},
                    cell_states,
                    {name: audits[name][cell].powers for name in context.corners})
            except audit.AuditError as error:
                scaling[cell] = ([], [audit.Finding(audit.NOT_COMPARED, cell, str(error))])
                scaling_errors[cell] = str(error)
    built = report.build(audits, scaling, results, _run_line(context, command), stacks)
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(built.markdown)
    (folder / "summary.md").write_text(built.summary)
    for name, text in built.csv.items():
        (folder / name).write_text(text)
    for corner, gate in built.gates.items():
        for item in list(gate.cells.values()) + [gate.together]:
            log(f"kit median {corner:16s} {report.gate_text(item)}")
    log(f"report {folder / 'report.md'}, {folder / 'summary.md'} and "
        f"{', '.join(sorted(built.csv))}")
    return (built.gate_failures + report.unchecked(audits, scaling_errors),
            built.failed_cells)


def vdd_powers(result, corner):
    key = f"{float(corner.temp):g}"
    return {record["index"]: record["points"].get(key, {}).get("power_vdd_w")
            for record in result["states"]}


def _cell_model(context, cell, corner):
    cell_states = load_states(context, cell)
    result = load_result(context, cell, corner.name)
    powers, reasons = corner_powers(result, corner)
    missing = [f"{index}: {reason}" for index, reason in reasons.items()]
    if missing:
        raise StageError(f"{cell} {corner.name}: states without a number: {'; '.join(missing)}")
    measured = _read_json(context.path("capacitance", f"{cell}__{corner.name}.json"), "measure")
    kit_cell = shipped.read_cell(corner.liberty, cell)
    functions = {}
    for pin in cell_states.outputs:
        if pin not in kit_cell.pins or kit_cell.pins[pin].function is None:
            raise StageError(f"{cell}: output {pin} has no function in the kit's Liberty")
        functions[pin] = kit_cell.pins[pin].function.text
    return liberty.CellModel(
        name=cell, area=kitmod.cell_area(context.root, cell),
        inputs=cell_states.inputs, outputs=cell_states.outputs, storage=kit_cell.storage,
        functions=functions, groups=liberty.leakage_groups(cell_states, powers),
        capacitance={pin: {"capacitance": values["capacitance"],
                           "rise": values["rise_capacitance"],
                           "fall": values["fall_capacitance"]}
                     for pin, values in measured["pins"].items()},
        pin_flags={name: pin.flags for name, pin in kit_cell.pins.items() if pin.flags},
        internal_pins=[name for name, pin in kit_cell.pins.items() if pin.direction == "internal"],
        state_functions=[name for name, pin in kit_cell.pins.items() if pin.state_function],
        clock_gating=kit_cell.clock_gating)


def _library_targets(context, sample):
    cells = [cell for cell in context.cells if not sample or cell in SAMPLE_CELLS]
    if sample and sorted(cells) != sorted(SAMPLE_CELLS):
        raise StageError(f"the sample needs {', '.join(SAMPLE_CELLS)}; --cells gave {', '.join(cells)}")
    folder = context.path("liberty", "sample") if sample else context.path("liberty")
    return cells, folder


def stage_liberty(context, sample=False, excluded=()):
    cells, folder = _library_targets(context, sample)
    written = []
    for name in WRITTEN_CORNERS:
        if name not in context.corners:
            continue
        corner = context.corners[name]
        header = kitmod.read_header(corner.liberty)
        models = [_cell_model(context, cell, corner) for cell in cells if cell not in excluded]
        path = folder / f"{liberty.library_name(name)}.lib"
        liberty.write_library(path, corner, header, models,
                              f"cutoff-leakage-audit {__version__}")
        written.append(path)
        log(f"liberty {path} ({len(models)} cells)")
    return written


def _measured_capacitance(context, cell, corner_name):
    measured = _read_json(context.path("capacitance", f"{cell}__{corner_name}.json"), "capacitance")
    return {pin: {"capacitance": values["capacitance"], "rise": values["rise_capacitance"],
                  "fall": values["fall_capacitance"]}
            for pin, values in measured["pins"].items()}


def check_library(context, path, corner_name, cells):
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
        cell_states = load_states(context, cell)
        powers, _ = corner_powers(load_result(context, cell, corner_name), corner)
        problems += liberty.check_cell(path, cell_states, powers,
                                       _measured_capacitance(context, cell, corner_name))
    return problems


def stage_check(context, sample=False, excluded=(), path=None):
    if path is None:
        cells, folder = _library_targets(context, sample)
        cells = [cell for cell in cells if cell not in excluded]
        targets = [(folder / f"{liberty.library_name(name)}.lib", name, cells)
                   for name in WRITTEN_CORNERS if name in context.corners]
    else:
        names = [name for name in WRITTEN_CORNERS if liberty.library_name(name) == Path(path).stem]
        if not names or names[0] not in context.corners:
            raise StageError(f"{path}: not a library of a written corner in this run")
        targets = [(Path(path), names[0], list(context.cells))]
    problems = []
    for target, name, cells in targets:
        problems += check_library(context, target, name, cells)
    if problems:
        raise StageError("written library does not read back as measured:\n  " + "\n  ".join(problems))
    for target, _, cells in targets:
        log(f"check: {target} reads back as measured ({len(cells)} cells: when strings, "
            f"leakage and pin capacitance)")


def stage_check_committed(context):
    """The committed libraries against this build's measurements."""
    if sorted(context.cells) != sorted(kitmod.CELLS):
        log("check: committed libraries not checked, because this run measured only "
            + ", ".join(context.cells))
        return
    for name in WRITTEN_CORNERS:
        if name not in context.corners:
            continue
        stage_check(context, path=Path("liberty") / f"{liberty.library_name(name)}.lib")
        sample = Path("liberty", "sample") / f"{liberty.library_name(name)}.lib"
        problems = check_library(context, sample, name, list(SAMPLE_CELLS))
        if problems:
            raise StageError(f"{sample} does not read back as measured:\n  " + "\n  ".join(problems))
        log(f"check: {sample} reads back as measured")


# ============================================================================
# Command line
# ============================================================================

def _parser():
    parser = argparse.ArgumentParser(prog="cutoff-leakage-audit",
                                     description="Per-state leakage audit of SG13G2 sequential cells")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--kit", default=kitmod.KIT_NAME, help="process kit (default: ihp-sg13g2)")
    parser.add_argument("--cells", help="comma-separated cells (default: the cells built so far)")
    parser.add_argument("--corners", help="comma-separated kit corners")
    parser.add_argument("--jobs", type=int, help="parallel ngspice sessions (default: usable cores)")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("states", help="list static states and check them against the function")
    commands.add_parser("measure", help="measure leakage of every state and check the function")
    commands.add_parser("capacitance", help="measure input pin capacitance at the written corner")
    commands.add_parser("audit", help="audit the kit's leakage_power groups")
    commands.add_parser("stacks", help="off series stacks of every state at the written corner")
    commands.add_parser("report", help="the audit report in Markdown and CSV")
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
    pending_command = commands.add_parser("pending", help="print the pending list; fail on a gate")
    pending_command.add_argument("path", nargs="?", default="signoff/pending")
    run = commands.add_parser("run", help="every stage in order")
    run.add_argument("--publish", action="store_true",
                     help="copy the written libraries to liberty/ for committing")
    run.add_argument("--sample", action="store_true",
                     help="write only the CI sample library; every cell is still measured "
                          "and the committed libraries are checked against the measurements")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    started = time.time()
    if args.command == "pending":
        return _pending(args.path)
    try:
        context = Context(args)
        if args.command == "states":
            stage_states(context)
        elif args.command == "measure":
            stage_measure(context)
            stage_function(context)
        elif args.command == "capacitance":
            stage_capacitance(context, context.cells)
        elif args.command == "stacks":
            stage_stacks(context)
        elif args.command == "report":
            failures, _ = stage_audit(context, "report", load_stacks(context))
            if failures:
                raise StageError("audit failed:\n  " + "\n  ".join(failures))
        elif args.command == "bench":
            from . import bench
            return bench.main_bench(context.root, context.build, args.cell, args.corner,
                                    [float(item) for item in _split(args.temps)] or None,
                                    args.jobs or 1)
        elif args.command == "audit":
            failures, _ = stage_audit(context)
            if failures:
                raise StageError("audit failed:\n  " + "\n  ".join(failures))
        elif args.command == "liberty":
            stage_liberty(context, args.sample)
        elif args.command == "check":
            stage_check(context, args.sample, path=args.library)
        elif args.command == "run":
            stage_states(context)
            stage_measure(context)
            stage_function(context)
            stage_stacks(context)
            failures, missed = stage_audit(context, "run", load_stacks(context))
            libraries = [True] if args.sample else [False, True]
            if not set(SAMPLE_CELLS) <= set(context.cells):
                libraries = [False]
            stage_capacitance(context, [cell for cell in context.cells if cell not in missed])
            for sample in libraries:
                stage_liberty(context, sample, excluded=missed)
                stage_check(context, sample, excluded=missed)
            if args.publish:
                _publish(context)
            stage_check_committed(context)
            if failures:
                raise StageError("audit failed; left out of the written library: "
                                 + (", ".join(missed) or "none") + "\n  " + "\n  ".join(failures))
    except (StageError, kitmod.KitError, netlist.NetlistError, states.StateError,
            session.SessionError, shipped.LibertyError, liberty.WriterError,
            capacitance.CapacitanceError, audit.AuditError, stack.StackError) as error:
        log(f"cutoff-leakage-audit {args.command}: FAILED: {error}")
        return 1
    log(f"cutoff-leakage-audit {args.command}: done in {time.time() - started:.1f} s")
    return 0


def _pending(path):
    try:
        rows = pending.read_rows(path)
    except pending.PendingError as error:
        log(f"cutoff-leakage-audit pending: FAILED: {error}")
        return 1
    print(f"Pending list {path}: {len(rows)} row(s)")
    for key, reason, _ in rows:
        print(f"  {key:40s} {reason}")
    gates = pending.gate_rows(rows)
    for key, gate, number in gates:
        print(f"{path}:{number}: {key} names an accuracy gate ({gate}), which may never be pending")
    return 1 if gates else 0


def _publish(context):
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


if __name__ == "__main__":
    sys.exit(main())
