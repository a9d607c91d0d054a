# ----------------------------------------------------------------------------
# measure.py    Leakage stage over cells and corners
# ----------------------------------------------------------------------------

from . import kit as kitmod
from . import session, shipped, states
from .context import StageError, log, read_json, write_json

LISTED_ERRORS = 40


def run(context):
    """One session per cell and corner, then the function check with the transient's verdict."""
    version = session.ngspice_version()
    kit_version = kitmod.kit_version(context.root)
    jobs = []
    for cell in context.cells:
        cell_states = states.load(context, cell)
        for corner in context.corners.values():
            jobs.append({
                "root": str(context.root), "build": str(context.build),
                "cell_states": cell_states, "corner": corner, "netlist": str(context.netlist(cell)),
                "ports": cell_states.ports, "kit_version": kit_version,
                "temps": session.ALL_TEMPS, "ngspice": version,
            })
    # Largest sessions first, so that a small one closes the pool's tail
    jobs.sort(key=lambda job: -len(job["cell_states"].states))
    started = session.children_cpu()

    def progress(number, total, result):
        note = "cached" if result.get("cached") else "simulated"
        log(f"measure {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{len(result['states']):3d} states {note}")

    results = session.run_jobs(jobs, context.jobs, progress)
    errors = []
    for result in results:
        write_json(context.path("results", f"{result['cell']}__{result['corner']}.json"), result)
        errors += point_errors(result)
    simulated = [result for result in results if not result.get("cached")]
    count = sum(len(result["states"]) for result in simulated)
    spent = session.children_cpu() - started
    if count:
        log(f"measure ngspice CPU {spent:.1f} s for {count} simulated states "
            f"({spent / count:.2f} s per state over {len(session.ALL_TEMPS)} temperatures)")
    if errors:
        raise StageError(f"{len(errors)} point(s) failed:\n  "
                         + "\n  ".join(errors[:LISTED_ERRORS]))
    check_function(context)


def point_errors(result):
    """Every failed point of one session's result, as text lines."""
    errors = []
    if result.get("error"):
        errors.append(f"{result['cell']} {result['corner']}: {result['error']}")
    for record in result["states"]:
        for temp, point in record["points"].items():
            if point["error"]:
                errors.append(f"{result['cell']} {result['corner']} {record['label']} "
                              f"{temp} C: {point['error']}")
    return errors


def check_function(context):
    """Function check with the transient's verdict on each state."""
    failures = []
    for cell in context.cells:
        cell_states = states.load(context, cell)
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


# ============================================================================
# Results of the build
# ============================================================================

def load_result(context, cell, corner):
    return read_json(context.path("results", f"{cell}__{corner}.json"), "measure")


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


def vdd_powers(result, corner):
    key = f"{float(corner.temp):g}"
    return {record["index"]: record["points"].get(key, {}).get("power_vdd_w")
            for record in result["states"]}
