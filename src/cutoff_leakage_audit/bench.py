# ----------------------------------------------------------------------------
# bench.py    One leakage session against one process per point
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil
from pathlib import Path

from . import kit as kitmod
from . import netlist, session, states

DEFAULT_CELL   = "sg13g2_dfrbp_1"
DEFAULT_CORNER = "slow_1p08V_125C"
DEFAULT_JOBS   = 1
REL_TOLERANCE  = 1e-6

ONE_SESSION = "one session"
PER_POINT   = "per point"


# ============================================================================
# Running decks
# ============================================================================

def _run_deck(task):
    """Render, run and parse one leakage deck; the cache is never read or written."""
    cell_states = task["cell_states"]
    corner = task["corner"]
    netlist_path = Path(task["netlist"])
    deck = session.leakage_deck(cell_states, corner, cell_states.ports, netlist_path.read_text(),
                                task["kit_version"], temps=task["temps"], states=task["states"])

    # Take the difference around this one run: a pool worker's children total
    # also holds every run it did before.
    before = session.children_cpu()
    code, text, _ = session.run_ngspice(deck, task["run_dir"], task["root"],
                                        {"cell.sp": netlist_path})
    cpu = session.children_cpu() - before

    records = session.parse_leakage(text, cell_states, corner, task["temps"], task["states"])
    error = None
    if code != 0:
        error = f"ngspice exited with code {code}; see {Path(task['run_dir']) / 'deck.log'}"
        for record in records:
            for point in record["points"].values():
                point["error"] = point["error"] or error
    return {"records": records, "error": error, "cpu_s": cpu}


def _padded(state, steps):
    """The state with its last vector repeated up to the session's clock-in length.

    A deck pads every sequence to its longest one, so a state alone would get a
    shorter transient than it has in the session; padding it here keeps the
    two clock-ins point for point the same.
    """
    extra = [state.sequence[-1]] * (steps - len(state.sequence))
    return dataclasses.replace(state, sequence=state.sequence + extra)


# ============================================================================
# The two methods
# ============================================================================

def _method_result(method, runs, records):
    errors = [run["error"] for run in runs if run["error"]]
    return {
        "method":    method,
        "processes": len(runs),
        "cpu_s":     sum(run["cpu_s"] for run in runs),
        "error":     "; ".join(errors) if errors else None,
        "states":    records,
    }


def one_session(base, cell_states, temps, jobs, folder):
    task = {**base, "temps": list(temps), "states": cell_states.states,
            "run_dir": str(folder / "session")}
    runs = session.run_pool(_run_deck, [task], jobs)
    return _method_result(ONE_SESSION, runs, runs[0]["records"])


def per_point(base, cell_states, temps, jobs, folder):
    steps = max(len(state.sequence) for state in cell_states.states)
    tasks = []
    for state in cell_states.states:
        alone = _padded(state, steps)
        for temp in temps:
            tasks.append({**base, "temps": [temp], "states": [alone],
                          "run_dir": str(folder / "point" / f"state{state.index:02d}_{temp:g}C")})
    runs = session.run_pool(_run_deck, tasks, jobs)

    # Merge points back into one record per state
    merged = {}
    for run in runs:
        for record in run["records"]:
            target = merged.setdefault(record["index"], {"index": record["index"],
                                                         "label": record["label"], "points": {}})
            target["points"].update(record["points"])
    records = [merged[state.index] for state in cell_states.states if state.index in merged]
    return _method_result(PER_POINT, runs, records)


def run_bench(root, build, cell=DEFAULT_CELL, corner_name=DEFAULT_CORNER, temps=None,
              jobs=DEFAULT_JOBS):
    """Both methods on one cell at one corner; returns (one session, per point)."""
    temps = list(session.ALL_TEMPS if temps is None else temps)
    root = Path(root)
    corner = kitmod.read_corner(root, corner_name)

    # Fresh folder and netlist from the kit, away from the main build's copies
    folder = Path(build) / "bench" / f"{cell}__{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)
    netlist_path = kitmod.write_netlist_copy(root, cell, folder / "netlist")
    cell_states = states.list_states(netlist.read_subckt(netlist_path, cell))

    base = {"root": str(root), "cell_states": cell_states, "corner": corner,
            "netlist": str(netlist_path), "kit_version": kitmod.kit_version(root)}
    first = one_session(base, cell_states, temps, jobs, folder)
    session.log(f"bench {ONE_SESSION}: {first['processes']} process(es), "
                f"{first['cpu_s']:.2f} s CPU")
    second = per_point(base, cell_states, temps, jobs, folder)
    session.log(f"bench {PER_POINT}: {second['processes']} process(es), "
                f"{second['cpu_s']:.2f} s CPU")
    return first, second


# ============================================================================
# Agreement and report
# ============================================================================

def compare(first, second, rel=REL_TOLERANCE):
    """Every point where the two results fail or differ in power; empty when they agree."""
    problems = []
    for result in (first, second):
        if result["error"]:
            problems.append(f"{result['method']}: {result['error']}")

    records = ({record["index"]: record for record in first["states"]},
               {record["index"]: record for record in second["states"]})
    for index in sorted(set(records[0]) | set(records[1])):
        pair = (records[0].get(index), records[1].get(index))
        label = next(record["label"] for record in pair if record is not None)
        where = f"state {index} ({label})"
        missing = [result["method"] for result, record in zip((first, second), pair) if record is None]
        if missing:
            problems.append(f"{where}: no record from {missing[0]}")
            continue
        keys = set(pair[0]["points"]) | set(pair[1]["points"])
        for key in sorted(keys, key=float):
            points = [record["points"].get(key) for record in pair]
            spot = f"{where} at {key} C"
            failed = False
            for result, point in zip((first, second), points):
                if point is None:
                    problems.append(f"{spot}: no point from {result['method']}")
                    failed = True
                elif point["error"] or point["power_w"] is None:
                    problems.append(f"{spot}: {result['method']}: "
                                    f"{point['error'] or 'no power'}")
                    failed = True
            if failed:
                continue
            powers = [point["power_w"] for point in points]
            if not math.isclose(powers[0], powers[1], rel_tol=rel, abs_tol=0.0):
                spread = abs(powers[0] - powers[1]) / max(abs(powers[0]), abs(powers[1]))
                problems.append(f"{spot}: {first['method']} {powers[0]:.9e} W, "
                                f"{second['method']} {powers[1]:.9e} W (relative {spread:.2e})")
    return problems


def _point_count(result):
    return sum(len(record["points"]) for record in result["states"])


def largest_spread(first, second):
    """Largest relative power difference over the points both methods measured."""
    others = {record["index"]: record["points"] for record in second["states"]}
    largest = 0.0
    for record in first["states"]:
        for key, point in record["points"].items():
            other = others.get(record["index"], {}).get(key)
            if other is None or point["power_w"] is None or other["power_w"] is None:
                continue
            powers = (point["power_w"], other["power_w"])
            scale = max(abs(powers[0]), abs(powers[1]))
            if scale > 0:
                largest = max(largest, abs(powers[0] - powers[1]) / scale)
    return largest


def report(cell, corner_name, temps, jobs, first, second, rel=REL_TOLERANCE):
    """Report text and exit code; any failed or differing point fails the benchmark."""
    problems = compare(first, second, rel)
    state_count = len({record["index"] for result in (first, second) for record in result["states"]})
    points = state_count * len(temps)
    lines = [
        f"Benchmark {cell} {corner_name}: {state_count} states x {len(temps)} temperatures "
        f"= {points} points, {jobs} worker(s)",
        f"  {'method':12s} {'ngspice processes':>18s} {'ngspice CPU (s)':>16s}",
    ]
    for result in (first, second):
        lines.append(f"  {result['method']:12s} {result['processes']:18d} {result['cpu_s']:16.2f}")
    if first["cpu_s"] > 0:
        lines.append(f"  CPU ratio, {second['method']} / {first['method']}: "
                     f"{second['cpu_s'] / first['cpu_s']:.2f}")
    else:
        lines.append(f"  CPU ratio, {second['method']} / {first['method']}: "
                     f"n/a ({first['method']} used no CPU)")

    if problems:
        lines.append(f"  disagreement: {len(problems)} problem(s) over {points} points")
        lines += [f"    {problem}" for problem in problems]
        lines.append("BENCH FAIL")
        return "\n".join(lines) + "\n", 1
    agreed = min(_point_count(first), _point_count(second))
    lines.append(f"  agreement: {agreed} of {points} points within {rel:g} relative power, "
                 f"largest difference {largest_spread(first, second):.1e}")
    lines.append("BENCH PASS")
    return "\n".join(lines) + "\n", 0


def run(root, build, cell=DEFAULT_CELL, corner_name=DEFAULT_CORNER, temps=None,
        jobs=DEFAULT_JOBS):
    """Run the benchmark and print its report; 0 when both methods agree, else 1."""
    temps = list(session.ALL_TEMPS if temps is None else temps)
    jobs = jobs or DEFAULT_JOBS
    if not temps:
        session.log("bench: FAILED: no temperature given")
        return 1
    try:
        first, second = run_bench(root, build, cell, corner_name, temps, jobs)
    except (kitmod.KitError, netlist.NetlistError, states.StateError,
            session.SessionError) as error:
        session.log(f"bench: FAILED: {error}")
        return 1
    text, code = report(cell, corner_name, temps, jobs, first, second)
    print(text, end="", flush=True)
    return code
