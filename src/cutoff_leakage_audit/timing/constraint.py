# ----------------------------------------------------------------------------
# constraint.py    Constraint stage: tables, gate figures and reports
# ----------------------------------------------------------------------------

import time

from ..context import log, read_json, run_line, served_corners, write_json
from ..pending import left_out_key
from . import delay, grid
from .gating import check_and_refine, settle
from .planning import (EDGE_TABLE, ConstraintError, apply_ranking, plan_cell,
                       ranking_requests)
from .searching import MAX_STEP_PS, fill, point_text, run_searches

# ============================================================================
# Stage
# ============================================================================

def result_of(plan):
    """Constraint groups per check, ready for the writer, with the gate and those left out."""
    checks, left_out = [], []
    for check in {id(table.check): table.check for table in plan.tables}.values():
        mine = [table for table in plan.tables if table.check is check]
        problems = [problem for table in mine for problem in table.problems]
        tables, gates, sides, rejects = {}, {}, {}, {}
        for table in mine:
            try:
                grid_table = table.table()
            except (ConstraintError, grid.GridError) as error:
                problems.append(str(error))
                continue
            tables[EDGE_TABLE[table.edge]] = {
                "index_1": list(table.index_1),
                "index_2": None if table.index_2 is None else list(table.index_2),
                "values": [row[0] for row in grid_table.values] if table.index_2 is None
                else grid_table.values}
            searched = [(point, entry) for point, entry in table.gate.items()
                        if entry.direct is not None]
            worst = worst_entry(searched)
            gates[table.edge] = None if worst is None else {
                "point": [value for value in worst[0] if value is not None],
                "direct": worst[1].direct, "table": worst[1].table, "error": worst[1].error,
                "limit": worst[1].limit, "points": len(searched),
                "confirmed": len(table.gate) - len(searched), "added": table.added,
                "others_searched": others_searched(table), "trials": table.trials}
            if worst is None:
                problems.append(f"{table.name}: no point between the grid was checked")
            sides[table.edge] = [table.scenarios[which].label for which in table.ranked]
            if any(scenario.cycle for scenario in table.scenarios):
                rejects[table.edge] = pulse_rejects(table)
        item = {"pin": check.pin, "related_pin": check.related, "timing_type": check.timing_type,
                "when": check.when, "sdf_cond": check.sdf_cond, "template": check.template,
                "tables": tables, "gate": gates, "side_states": sides}
        if rejects:
            item["pulse_rejects"] = rejects
        if problems:
            left_out.append({"key": left_out_key(plan.cell, plan.corner.name, check.pin,
                                                 check.timing_type, check.related, check.when),
                             "text": f"{plan.cell} {check.name}: " + "; ".join(problems)})
        else:
            checks.append(item)
    return {"cell": plan.cell, "corner": plan.corner.name, "checks": checks,
            "templates": plan.templates, "left_out": left_out, "not_built": plan.skipped,
            "transients": plan.transients, "cpu_s": plan.cpu_s, "searches": plan.searches,
            "single": plan.single}


def others_searched(table):
    """Grid points, the ranking point aside, where a side state other than the top one
    failed its trial at the table's value and was searched."""
    rank = table.rank_point()
    return len({point for which, found in table.values.items() if which != table.top
                for point in found if point != rank})


def pulse_rejects(table):
    """Trials of a clock gate's table that stored the right value in time and failed the
    pulse criterion alone: their count, and the side states and points that had any."""
    found = {}
    for which, point, trials in table.pulse_rejects:
        key = (table.scenarios[which].label, tuple(value for value in point if value is not None))
        found[key] = found.get(key, 0) + len(trials)
    places = sorted(found.items(), key=lambda item: (-item[1], item[0]))
    return {"trials": sum(found.values()),
            "at": [{"side_state": label, "point": list(point), "trials": count}
                   for (label, point), count in places]}


def worst_entry(searched):
    """(point, GateEntry) of the searched points with the largest error over its limit."""
    return max(searched, key=lambda item: item[1].error / item[1].limit, default=None)


def worst_gate(gates):
    """The gate figure with the largest error over its limit, or None."""
    return max((gate for gate in gates if gate), key=lambda gate: gate["error"] / gate["limit"],
               default=None)


def run(context, cells, command="constraints"):
    """Constraint tables of the cells at the written corners, with their gate."""
    started = time.monotonic()
    failures, left_out, results = [], [], []
    for name in served_corners(context, "constraints"):
        if not cells:
            continue
        corner = context.corners[name]
        plans = [plan_cell(context, cell, corner) for cell in cells]
        run_searches(context, ranking_requests(plans), "rank")
        apply_ranking(plans)
        fill(context, plans, "grid")
        settle(context, plans, "settle")
        check_and_refine(context, plans)
        for plan in plans:
            result = result_of(plan)
            write_json(context.path("constraints", f"{plan.cell}__{name}.json"), result)
            results.append(result)
            failures += plan.failures
            left_out += result["left_out"]
            log(f"constraints {plan.cell:18s} {name:16s} {len(result['checks'])} checks, "
                f"{plan.searches} searches, {plan.single} single trials, "
                f"{plan.transients} transients simulated in "
                f"{plan.cpu_s:.1f} s ngspice CPU"
                + (f", {len(result['left_out'])} check(s) left out" if result["left_out"] else ""))
    write_reports(context, results, left_out, command)
    log(f"constraints done in {time.monotonic() - started:.1f} s")
    return failures, left_out


def load(context, cell, corner):
    return read_json(context.path("constraints", f"{cell}__{corner}.json"), "constraints")


def _ps(value):
    return f"{value * 1000:.2f} ps"


def _reject_rows(result):
    """Per table: trials rejected, the points that had any, and the three with the most."""
    rows = []
    for item in result["checks"]:
        for edge, found in item.get("pulse_rejects", {}).items():
            most = [f"{place['side_state']} at {point_text(place['point'])} ({place['trials']})"
                    for place in found["at"][:3]]
            rows.append([f"{item['pin']} {item['timing_type']} {item['related_pin']}",
                         EDGE_TABLE[edge], found["trials"], len(found["at"]),
                         "; ".join(most) or "none"])
    return rows


def write_reports(context, results, left_out, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    intro = ("Each constraint is the least time, searched to 0.5 ps, at which the cell stores "
             "the right value and every output's delay from the launching edge stays within 10% "
             "of its delay with the other edge far away. Between a trial in time and a late one "
             "the next trial lies where the delay push-out interpolates to that limit. Every "
             "side state is searched at one grid point, and the largest there is searched at "
             "every grid point. Each other side state gets one trial at the table's value at "
             "each grid point, and one that fails is searched there, so the table holds the "
             "largest side state at every point. At the centre of every cell of every table (off "
             "the grid in both axes, the last interval included) and at the midpoint of every "
             "grid edge (off the grid in one axis, on a grid line of the other), the side states "
             "are run against the written table. At the first cell's centre, where the tables "
             "bend most, the largest side state is searched, every other one is tried at that "
             "direct value and searched where it fails, and the largest is the direct value. "
             "Elsewhere, with v the table's interpolation and b its bound (5% of v or 2 ps, with "
             "no floor), every side state must hold at v + b, and at v - b the largest side "
             "state, then the others in rank order, are run until one fails. Where an edge "
             "midpoint, or the midpoint of a pulse width's interval, misses, its interval is "
             "split there. Where a centre misses, the edge midpoints of its lower and left "
             "edges, judged the same way, decide which interval is split.")
    lines = ["# Constraint tables", "", line, "", intro]
    summary = ["## Constraint tables", "", line, ""]
    if not results:
        lines += ["", "No timed cell was characterised in this run."]
        summary += ["No timed cell was characterised in this run."]
    cost, worst_rows = [], []
    for result in results:
        rows = []
        for item in result["checks"]:
            for edge, gate in item["gate"].items():
                table = item["tables"][EDGE_TABLE[edge]]
                size = f"{len(table['index_1'])}" + (f" x {len(table['index_2'])}"
                                                      if table["index_2"] else "")
                rows.append([f"{item['pin']} {item['timing_type']} {item['related_pin']}",
                             EDGE_TABLE[edge], len(item["side_states"][edge]),
                             gate["others_searched"], size,
                             gate["added"], gate["points"], gate["confirmed"],
                             f"{_ps(gate['error'])} of {_ps(gate['limit'])}", gate["trials"]])
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  "The tables are given below with their side states, the grid points where "
                  "another side state than the largest failed its trial and was searched, the "
                  "index, the rounds that added points, the unseen points searched (the first cells' "
                  "centres), those whose bound was confirmed by a run at each end (every other "
                  "centre and edge midpoint of the final grid), the worst error of a searched "
                  "point against its limit, and "
                  "the transients of the table's searches in this run (references aside; cached "
                  "sessions count zero).", ""]
        lines += delay.markdown_table(["check", "table", "side states",
                                       "grid points searched again", "index",
                               "rounds adding points", "unseen points searched",
                               "unseen bounds confirmed", "worst unseen error",
                               "search transients"], rows)
        rejected = _reject_rows(result)
        if rejected:
            lines += ["", "Trials that stored the right value in time but failed the clock "
                      "gate's pulse criterion alone are counted below, with the number of points "
                      "(grid, ranking and gate searches) where any fell and the three points "
                      "with the most (slews in ns).", ""]
            lines += delay.markdown_table(["check", "table", "trials rejected", "points",
                                           "most at"], rejected)
        if result["not_built"]:
            lines += ["", "Kinds the kit lists that are not built: "
                      + "; ".join(result["not_built"]) + "."]
        worst = worst_gate(gate for item in result["checks"] for gate in item["gate"].values())
        worst_rows.append([result["cell"], result["corner"], "n/a" if worst is None else
                           f"{_ps(worst['error'])} of {_ps(worst['limit'])}"])
        cost.append([result["cell"], result["corner"], len(result["checks"]), result["searches"],
                     result["single"], result["transients"], f"{MAX_STEP_PS:g} ps",
                     f"{result['cpu_s']:.1f} s",
                     delay.per_transient(result["cpu_s"], result["transients"])])
    if results:
        table = delay.markdown_table(["cell", "corner", "checks", "searches", "single trials",
                                      "transients", "maximum step", "ngspice CPU",
                                      "CPU per transient"], cost)
        lines += ["", "The cost of each cell is given below (cached sessions count zero).", ""] + table
        summary += ["The cost of each characterised cell is given below (searches and transients "
                    "simulated in this run and their ngspice CPU; cached sessions count zero).",
                    ""] + table
        summary += ["", "The worst unseen error of each cell against its limit is given below.",
                    ""] + delay.markdown_table(["cell", "corner", "worst unseen error"],
                                               worst_rows)
    lines += ["", "Checks left out of the library:", ""] + ([f"- {item['text']} ({item['key']})"
                                                             for item in left_out]
                                                           or ["- none"])
    summary += ["", "Checks left out of the library: "
                + ("; ".join(item["text"] for item in left_out) or "none") + "."]
    (folder / "constraints.md").write_text("\n".join(lines) + "\n")
    (folder / "constraints_summary.md").write_text("\n".join(summary) + "\n")
