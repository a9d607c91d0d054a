# ----------------------------------------------------------------------------
# power.py    Internal energy of output arcs and input pins
# ----------------------------------------------------------------------------

import math
import re
import time
from dataclasses import dataclass

from .. import kit as kitmod
from .. import measure, session, shipped, states
from ..context import log, read_json, run_line, served_corners, write_json
from ..liberty import when_string
from ..netlist import read_subckt
from ..pending import left_out_key
from ..states import SwitchNetwork
from . import delay, grid

OUTPUT_TEMPLATE = "POWER_7x7ds1"
INPUT_TEMPLATE = "passive_POWER_7x1ds1"
EDGE_POWER = {"rise": "rise_power", "fall": "fall_power"}


class PowerError(Exception):
    """Internal energy that cannot be given; the message names it."""


# ============================================================================
# Templates and units
# ============================================================================

def power_templates(liberty_path):
    """power_lut_template groups of the kit's header: name -> (variables, indices)."""
    library = shipped.read_library(liberty_path)
    found = {}
    for group in library.get_groups("power_lut_template"):
        variables = [shipped.text(group[key]) for key in ("variable_1", "variable_2")
                     if group[key] is not None]
        indices = [shipped.numbers(group[key]) for key in ("index_1", "index_2")
                   if group[key] is not None]
        found[str(group.args[0]).strip('"')] = {"name": str(group.args[0]).strip('"'),
                                                "variables": variables, "indices": indices}
    for name in (OUTPUT_TEMPLATE, INPUT_TEMPLATE):
        if name not in found:
            raise PowerError(f"{liberty_path}: the header has no power_lut_template {name}")
    return found


def energy_unit(conventions, header):
    """Joules per Liberty energy unit: the capacitive load unit times the voltage unit squared."""
    volts = {"1V": 1.0, "1mV": 1e-3}.get(str(header.get("voltage_unit", "")).strip('"'))
    if volts is None:
        raise PowerError(f"voltage unit {header.get('voltage_unit')!r} is not one this writer knows")
    return conventions.load_unit * volts * volts


def leakage_w(context, cell, corner):
    """Leakage (W) drawn from VDD alone in every held state at the corner's temperature."""
    powers = measure.vdd_powers(measure.load_result(context, cell, corner.name), corner)
    missing = sorted(index for index, value in powers.items() if value is None)
    if missing:
        raise PowerError(f"{cell}: held states {missing} have no VDD leakage")
    return powers


def event_energy(values, start_outputs, load, conventions, vdd, where):
    """Supply energy (J) of one run less the charge the supply put on the loads. where names
    the run in the error of a missing value."""
    wanted = ["q_vdd"] + [f"f_{_safe(pin)}" for pin in start_outputs]
    absent = [key for key in wanted if key not in values]
    if absent:
        raise PowerError(f"{where}: no {', '.join(absent)}")
    charged = sum(load * conventions.load_unit * vdd
                  * max(0.0, values[f"f_{_safe(pin)}"] - vdd * level)
                  for pin, level in start_outputs.items())
    return -vdd * values["q_vdd"] - charged


# ============================================================================
# Output arcs: from the delay runs
# ============================================================================

def output_groups(timing, leakage, unit, checks=None):
    """internal_power groups of the outputs, from the delay record's energy tables.

    checks, where given, gains each table's worst centre against its interpolation.
    """
    groups = {}
    checks = [] if checks is None else checks
    for arc in timing["arcs"]:
        if not arc.get("energy"):
            raise PowerError(f"{_arc_name(arc)}: no energy in the delay record")

        # Arcs of one pin pair split by edge (clear and combinational_rise from RESET_B
        # of sg13g2_dllrq_1) share one group, as Liberty keys internal_power that way
        key = (arc["pin"], arc["related_pin"], arc.get("when"))
        group = groups.setdefault(key, {"pin": arc["pin"], "related_pin": arc["related_pin"],
                                        "when": arc.get("when"), "template": OUTPUT_TEMPLATE,
                                        "tables": {}})
        for edge, table in arc["energy"].items():
            if EDGE_POWER[edge] in group["tables"]:
                raise PowerError(f"{_arc_name(arc)}: a second {EDGE_POWER[edge]} for "
                                 f"{arc['related_pin']}->{arc['pin']}")

            # One event moves Q and Q_N alike; each output's group carries its share, so
            # that OpenSTA, which adds every output pin's internal power, counts it once
            values = [[_share(items, leakage) / unit for items in row] for row in table["values"]]
            group["tables"][EDGE_POWER[edge]] = {
                "index_1": table["index_1"], "index_2": table["index_2"], "values": values}
            check = table.get("check")
            if check:
                checks.append({"arc": _arc_name(arc), "edge": edge, **check})
    return list(groups.values())


def _share(items, leakage):
    """Mean over the side states of each event's energy less leakage, per output moved."""
    return sum((energy - leakage[start] * window) / moved
               for energy, window, start, moved in items) / len(items)


def worst_centre(centres):
    """The energy centre whose error is the largest share of its limit, or None."""
    return max(centres, key=lambda item: item["error"] / item["limit"], default=None)


# ============================================================================
# Second method: long runs at one point of each cell
# ============================================================================

SECOND_TOLERANCE = 0.05
LONG_RUN         = 2            # window doublings: four times the delay run's window


def _arc_name(arc):
    return (f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']}"
            + (f" when {arc['when']}" if arc.get("when") else ""))


def _written(groups, arc):
    """Written tables of an arc's group; none where the step convergence left it out."""
    found = [group for group in groups if group["pin"] == arc["pin"]
             and group.get("related_pin") == arc["related_pin"]
             and group.get("when") == arc.get("when")]
    if len(found) > 1:
        raise PowerError(f"{_arc_name(arc)}: {len(found)} written internal_power groups")
    return found[0]["tables"] if found else {}


def second_point(timing, groups):
    """The edge or combinational arc and grid point where the written rise_power and
    fall_power differ most, as |rise - fall| over the larger of the two, because a swapped
    edge shows most there. Where no such arc has both written, the arc, edge and grid point
    of the largest written energy, held alone."""
    best = None
    for arc in timing["arcs"]:
        if (arc["timing_type"] in ("clear", "preset")
                or set(arc.get("energy", {})) != {"rise", "fall"}):
            continue
        tables = _written(groups, arc)
        if "rise_power" not in tables or "fall_power" not in tables:
            continue
        rise, fall = tables["rise_power"], tables["fall_power"]
        for row, first in enumerate(rise["index_1"]):
            for column, second in enumerate(rise["index_2"]):
                if first not in fall["index_1"] or second not in fall["index_2"]:
                    continue
                rise_value = rise["values"][row][column]
                fall_value = fall["values"][fall["index_1"].index(first)][
                    fall["index_2"].index(second)]
                larger = max(abs(rise_value), abs(fall_value))
                difference = abs(rise_value - fall_value) / larger if larger else 0.0
                if best is None or difference > best["difference"]:
                    best = {"arc": arc, "edge": "rise", "slew": first, "load": second,
                            "written": rise_value, "rise": rise_value, "fall": fall_value,
                            "difference": difference}
    if best is not None:
        return best

    # Every pair left out: the largest written energy of any arc
    for arc in timing["arcs"]:
        tables = _written(groups, arc)
        for edge in sorted(arc.get("energy", {})):
            table = tables.get(EDGE_POWER[edge])
            if not table:
                continue
            for row, first in enumerate(table["index_1"]):
                for column, second in enumerate(table["index_2"]):
                    value = table["values"][row][column]
                    if best is None or abs(value) > abs(best["written"]):
                        best = {"arc": arc, "edge": edge, "slew": first, "load": second,
                                "written": value, "rise": value if edge == "rise" else None,
                                "fall": value if edge == "fall" else None, "difference": None}
    if best is None:
        raise PowerError("no arc carries a written rise_power or fall_power")
    return best


def second_method(context, cell, corner, conventions, timing, leakage, unit, groups):
    """The written rise_power at one point against runs four times as long.

    The point is that of second_point. Every kept side state of the rising edge is run
    again there with the window four times as long, so that every node has settled, and
    the mean of their shares must lie within 5% of the written value. The written
    fall_power is held against the same mean, so that a swapped edge shows.
    """
    point = second_point(timing, groups)
    arc, first, second, edge = point["arc"], point["slew"], point["load"], point["edge"]
    name = _arc_name(arc)
    table = arc["energy"][edge]
    if first not in table["index_1"] or second not in table["index_2"]:
        raise PowerError(f"{cell} {name}: the energy record lacks ({first:g}, {second:g})")
    items = table["values"][table["index_1"].index(first)][table["index_2"].index(second)]
    plan = delay.plan_cell(context, cell, corner, related=[arc["related_pin"]])
    envelope = next((item for item in plan.envelopes if item.arc.pin == arc["pin"]
                     and item.arc.timing_type == arc["timing_type"] and item.edge == edge
                     and item.arc.when == arc.get("when")), None)
    if envelope is None or not items:
        raise PowerError(f"{cell} {name}: no kept side state of the {edge} edge")
    by_start = {launch.start.index: launch for launch in envelope.launches}
    missing = [item[2] for item in items if item[2] not in by_start]
    if missing:
        raise PowerError(f"{cell} {name}: held states {missing} launch no rising edge")
    launches = [by_start[item[2]] for item in items]

    # One session per side state, each with a single long run
    nodes = [node["name"] for node in delay.initial_nodes(plan.cell_states)]
    version = kitmod.kit_version(context.root)
    jobs = []
    for number, launch in enumerate(launches):
        run = delay.make_run(0, launch, first, second, conventions, corner.vdd, nodes,
                             extension=LONG_RUN)
        jobs.append({"root": context.root, "build": context.build,
                     "cell_states": plan.cell_states, "corner": corner, "netlist": plan.netlist,
                     "kit_version": version, "runs": [run], "conventions": conventions,
                     "tag": f"power_second_{number}"})
    shares, cpu_s, simulated = [], 0.0, 0
    for launch, job, result in zip(launches, jobs,
                                   session.run_pool(delay.simulate, jobs, context.jobs)):
        record = result["runs"][0] if result.get("runs") else {"error": "no run"}
        if result.get("error") or record["error"]:
            raise PowerError(f"{cell} second method, {launch.label}: "
                             f"{result.get('error') or record['error']}")
        energy = event_energy(record["values"], launch.start.outputs, second, conventions,
                              corner.vdd, f"{cell} second method, {launch.label}")
        window = (job["runs"][0]["stop_ns"] - delay.T1_NS) * 1e-9
        shares.append((energy - leakage[launch.start.index] * window) / len(launch.outputs) / unit)
        if not result.get("cached"):
            cpu_s += result["cpu_s"]
            simulated += 1
    direct = sum(shares) / len(shares)
    error = abs(point["written"] - direct) / abs(direct)
    paired = point["difference"] is not None
    return {"arc": name, "edge": edge, "slew": first, "load": second, "written": point["written"],
            "rise": point["rise"], "fall": point["fall"], "difference": point["difference"],
            "side_states": [launch.start.label for launch in launches], "long_runs": shares,
            "direct": direct, "error": error,
            "fall_error": abs(point["fall"] - direct) / abs(direct) if paired else None,
            "limit": SECOND_TOLERANCE, "passed": error <= SECOND_TOLERANCE,
            "max_step_ps": jobs[0]["runs"][0]["max_step_ps"], "transients": simulated,
            "cpu_s": cpu_s}


# ============================================================================
# Step convergence: every output table against runs at a quarter of its step
# ============================================================================

STEP_TOLERANCE = 0.01
STEP_DIVISOR   = 4


def convergence_points(table, name):
    """(slew, load, step) of a table's convergence runs: every slew of the lightest and the
    heaviest load of each distinct maximum step of its index.

    The lightest load of a step is run too, because at one step the error grows as the
    load falls: at 20 ps the heaviest load of the kit's index converges within 0.83% at
    every slew of sg13g2_dfrbp_1's CLK to Q rise while its 1 fF row misses by 1.20%.
    """
    steps = table.get("max_step_ps")
    if not isinstance(steps, list) or len(steps) != len(table["index_2"]):
        raise PowerError(f"{name}: the energy record gives no maximum step for each load; "
                         "run the timing stage again")
    ends = {}
    for load, step in zip(table["index_2"], steps):
        low, high = ends.get(step, (load, load))
        ends[step] = (min(low, load), max(high, load))
    loads = sorted({(step, load) for step, pair in ends.items() for load in pair})
    return [(slew, load, step) for step, load in loads for slew in table["index_1"]]


def step_error(written, direct, name):
    """Relative distance of the energy at a table's step from the quarter step's."""
    for value in (written, direct):
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise PowerError(f"{name}: energy {value!r} is not a number")
    if direct == 0:
        raise PowerError(f"{name}: the quarter step's energy is zero")
    return abs(written - direct) / abs(direct)


def _envelope_of(plan, arc, edge):
    found = [item for item in plan.envelopes if item.arc.pin == arc["pin"]
             and item.arc.related == arc["related_pin"]
             and item.arc.timing_type == arc["timing_type"]
             and item.arc.when == arc.get("when") and item.edge == edge]
    if len(found) != 1:
        raise PowerError(f"{_arc_name(arc)} {edge}: {len(found)} side-state sets among the "
                         "cell's arcs")
    return found[0]


def _items(table, slew, load, name):
    try:
        return table["values"][table["index_1"].index(slew)][table["index_2"].index(load)]
    except (ValueError, IndexError, KeyError, TypeError):
        raise PowerError(f"{name}: no energy at ({slew:g}, {load:g}) in the delay record") from None


def _quarter_runs(context, plan, corner, conventions, wanted, tag="power_step"):
    """Run every (launch, point) of wanted at its step, one session per launch. A run
    whose output had not crossed by its stop is run again with its window doubled."""
    nodes = [node["name"] for node in delay.initial_nodes(plan.cell_states)]
    version = kitmod.kit_version(context.root)
    pending = [(launch, point, step, (0, 0)) for launch, points in wanted.values()
               for point, step in points.items()]
    found, failures = {}, []
    cost = {"transients": 0, "cpu_s": 0.0}
    for extension in range(delay.EXTENSIONS + 2):
        by_launch = {}
        for launch, point, step, level in pending:
            by_launch.setdefault(launch.key, (launch, []))[1].append((point, step, level))
        ordered = list(by_launch.values())
        jobs = []
        for number, (launch, items) in enumerate(ordered):
            runs = [delay.make_run(index, launch, point[0], point[1], conventions, corner.vdd,
                                   nodes, level[0], step, nudges=level[1])
                    for index, (point, step, level) in enumerate(items)]
            jobs.append({"root": context.root, "build": context.build,
                         "cell_states": plan.cell_states, "corner": corner,
                         "netlist": plan.netlist, "kit_version": version, "runs": runs,
                         "conventions": conventions, "tag": f"{tag}{extension}_{number}"})
        pending = []
        done = session.run_pool(delay.simulate, jobs, context.jobs)
        for (launch, items), job, result in zip(ordered, jobs, done):
            if not result.get("cached"):
                cost["transients"] += result.get("transients", 0)
                cost["cpu_s"] += result.get("cpu_s", 0.0)
            if result.get("error"):
                failures.append(f"{plan.cell} step convergence, {launch.label}: {result['error']}")
            records = result.get("runs") or []
            for index, ((point, step, level), run) in enumerate(zip(items, job["runs"])):
                record = records[index] if index < len(records) else {"error": "no output"}
                if not record["error"]:
                    found[(launch.key, *point)] = record["values"]
                elif delay.SHORT_WINDOW in record["error"] and level[0] < delay.EXTENSIONS:
                    pending.append((launch, point, step, (level[0] + 1, level[1])))
                elif delay.failed_at_stop(record["error"], run["stop_ns"]) and level[1] == 0:
                    pending.append((launch, point, step, (level[0], 1)))
                else:
                    failures.append(f"{plan.cell} step convergence, {run['label']}: "
                                    f"{record['error']}")
        if not pending:
            break
    return found, failures, cost


def step_convergence(context, cell, corner, conventions, timing, leakage, unit):
    """Every output table's energy at its step against runs at a quarter of that step.

    A table is held at every slew of the lightest and the heaviest load of each distinct step
    of its index.
    Every kept side state is run there again at a quarter of the step, and the mean of
    their shares must lie within 1% of the table's. Tables of one event (Q and Q_N) share
    their runs. A table with a run missing fails, and the failures name it.
    """
    plan = delay.plan_cell(context, cell, corner)
    tables, wanted = [], {}
    for arc in timing["arcs"]:
        for edge, table in sorted(arc.get("energy", {}).items()):
            name = f"{cell} {_arc_name(arc)} {EDGE_POWER[edge]}"
            envelope = _envelope_of(plan, arc, edge)
            by_start = {launch.start.index: launch for launch in envelope.launches}
            points = []
            for slew, load, step in convergence_points(table, name):
                items = _items(table, slew, load, name)
                if not items:
                    raise PowerError(f"{name}: no side state at ({slew:g}, {load:g})")
                launches = []
                for item in items:
                    if item[2] not in by_start:
                        raise PowerError(f"{name}: held state {item[2]} launches no {edge}")
                    launch = by_start[item[2]]
                    launches.append(launch)
                    points_of = wanted.setdefault(launch.key, (launch, {}))[1]
                    points_of[(slew, load)] = step / STEP_DIVISOR
                points.append((slew, load, step, items, launches))
            tables.append((arc, edge, name, points))
    runs, failures, cost = _quarter_runs(context, plan, corner, conventions, wanted)
    cost["steps_ps"] = sorted({step for _, points in wanted.values() for step in points.values()})

    results = []
    for arc, edge, name, points in tables:
        checked, missing = [], []
        for slew, load, step, items, launches in points:
            quarter = []
            for launch, item in zip(launches, items):
                values = runs.get((launch.key, slew, load))
                if values is None:
                    missing.append(f"no run of {launch.label} at ({slew:g}, {load:g}) at "
                                   f"{step / STEP_DIVISOR:g} ps")
                    continue
                where = f"{name}, {launch.label} at {step / STEP_DIVISOR:g} ps"
                energy = event_energy(values, launch.start.outputs, load, conventions,
                                      corner.vdd, where)
                quarter.append([energy, *item[1:]])
            if len(quarter) != len(items):
                continue
            written, direct = _share(items, leakage) / unit, _share(quarter, leakage) / unit
            checked.append({"slew": slew, "load": load, "step_ps": step,
                            "quarter_ps": step / STEP_DIVISOR, "written": written,
                            "direct": direct, "error": step_error(written, direct, name)})
        worst = max(checked, key=lambda item: item["error"], default=None)
        failures += [f"{name}: {text}" for text in missing]
        if worst is None and not missing:
            failures.append(f"{name}: no point was held against a quarter step")
        results.append({"arc": _arc_name(arc), "pin": arc["pin"], "related_pin": arc["related_pin"],
                        "when": arc.get("when"), "edge": edge, "kind": EDGE_POWER[edge],
                        "steps_ps": sorted({point[2] for point in points}),
                        "points": checked, "missing": missing, "worst": worst,
                        "limit": STEP_TOLERANCE,
                        "passed": not missing and worst is not None
                        and worst["error"] <= STEP_TOLERANCE})
    return results, failures, cost


# ============================================================================
# Refinement: a table that misses its step convergence, at half its step
# ============================================================================

REFINE_DIVISOR = 2
REFINE_ROUNDS  = 2              # at the 15 ps cap: 7.5 ps, then 3.75 ps


def missed_tables(convergence):
    """Tables of the step convergence that were held at every point and missed."""
    return [item for item in convergence
            if not item["passed"] and not item["missing"] and item["worst"] is not None]


def _arc_of(timing, item):
    found = [arc for arc in timing["arcs"] if _arc_name(arc) == item["arc"]
             and EDGE_POWER.get(item["edge"]) == item["kind"] and item["edge"] in arc["energy"]]
    if len(found) != 1:
        raise PowerError(f"{item['arc']} {item['kind']}: {len(found)} arcs in the delay record")
    return found[0]


def refine_tables(context, cell, corner, conventions, timing, items):
    """The energy tables of items run again at a finer step.

    Every grid point and cell centre of each table is run again, each kept side state at
    the table's maximum step over REFINE_DIVISOR, and the table's energies, steps and centre
    check are replaced in timing. The delay and slew tables keep the delay runs. Tables of
    one event (Q and Q_N) share their runs. A run missing fails. Returns the failures and
    the cost.
    """
    plan = delay.plan_cell(context, cell, corner)
    tables, wanted = [], {}
    for item in items:
        arc = _arc_of(timing, item)
        edge = item["edge"]
        table = arc["energy"][edge]
        name = f"{cell} {_arc_name(arc)} {EDGE_POWER[edge]}"
        steps = table.get("max_step_ps")
        if not isinstance(steps, list) or len(steps) != len(table["index_2"]):
            raise PowerError(f"{name}: the energy record gives no maximum step for each load")
        envelope = _envelope_of(plan, arc, edge)
        by_start = {launch.start.index: launch for launch in envelope.launches}
        starts = sorted({entry[2] for row in table["values"] for items_ in row
                         for entry in items_})
        if not starts or any(start not in by_start for start in starts):
            raise PowerError(f"{name}: held states {starts} launch no {edge}")

        # The rule's step at each load, over the divisor the table has reached
        ratio = steps[0] / delay.step_at(table["index_2"][0], conventions) / REFINE_DIVISOR
        points = [(slew, load) for slew in table["index_1"] for load in table["index_2"]]
        points += grid.centres(table["index_1"], table["index_2"])
        for point in points:
            step = delay.step_at(point[1], conventions) * ratio
            for start in starts:
                launch = by_start[start]
                wanted.setdefault(launch.key, (launch, {}))[1][point] = step
        tables.append((arc, edge, table, name, starts, by_start, ratio))
    runs, failures, cost = _quarter_runs(context, plan, corner, conventions, wanted,
                                         tag="power_refine")

    for arc, edge, table, name, starts, by_start, ratio in tables:
        def energies(slew, load):
            found = []
            for start in starts:
                launch = by_start[start]
                values = runs.get((launch.key, slew, load))
                if values is None:
                    failures.append(f"{name}: no run of {launch.label} at ({slew:g}, {load:g}) "
                                    f"at {delay.step_at(load, conventions) * ratio:g} ps")
                    return None
                energy = event_energy(values, launch.start.outputs, load, conventions,
                                      corner.vdd, f"{name}, {launch.label}")
                if not math.isfinite(energy):
                    failures.append(f"{name}: energy {energy!r} of {launch.label} at "
                                    f"({slew:g}, {load:g}) is not a number")
                    return None
                found.append(energy)
            return found
        complete = True
        for row, slew in zip(table["values"], table["index_1"]):
            for column, load in enumerate(table["index_2"]):
                found = energies(slew, load)
                if found is None:
                    complete = False
                    continue
                by_index = dict(zip(starts, found))
                row[column] = [[by_index[entry[2]], *entry[1:]] for entry in row[column]]
        if not complete:
            continue
        table["max_step_ps"] = [delay.step_at(load, conventions) * ratio
                                for load in table["index_2"]]
        lookup = grid.Table(list(table["index_1"]), list(table["index_2"]),
                            [[sum(entry[0] for entry in items_) / len(items_) for items_ in row]
                             for row in table["values"]])
        directs = []
        for point in grid.centres(table["index_1"], table["index_2"]):
            found = energies(*point)
            if found is not None:
                directs.append((point, sum(found) / len(found)))
        worst = delay.worst_energy_centre(lookup, directs)
        if worst is not None:
            table["check"] = worst
    return failures, cost


def converge(context, cell, corner, conventions, timing, leakage, unit):
    """The step convergence, with each table that misses run again at a finer step, up to
    REFINE_ROUNDS times, and held again at a quarter of its new step. Returns the
    convergence of every table, the failures, the cost and the tables refined."""
    tables, failures, cost = step_convergence(context, cell, corner, conventions, timing,
                                              leakage, unit)
    refined = []
    for round_number in range(1, REFINE_ROUNDS + 1):
        missed = missed_tables(tables)
        if not missed:
            break
        problems, spent = refine_tables(context, cell, corner, conventions, timing, missed)
        failures += problems
        if problems:
            break
        names = {(item["arc"], item["kind"]) for item in missed}
        arcs = []
        for arc in timing["arcs"]:
            edges = {edge: table for edge, table in arc.get("energy", {}).items()
                     if (_arc_name(arc), EDGE_POWER[edge]) in names}
            if edges:
                arcs.append({**arc, "energy": edges})
        again, problems, held = step_convergence(context, cell, corner, conventions,
                                                 {"arcs": arcs}, leakage, unit)
        failures += problems
        by_name = {(item["arc"], item["kind"]): item for item in again}
        for item in missed:
            refined.append({"arc": item["arc"], "kind": item["kind"], "round": round_number,
                            "before": item["worst"], "after": by_name[(item["arc"],
                                                                        item["kind"])]["worst"],
                            "steps_ps": by_name[(item["arc"], item["kind"])]["steps_ps"]})
        tables = [by_name.get((item["arc"], item["kind"]), item) for item in tables]
        for key in ("transients", "cpu_s"):
            cost[key] += spent[key] + held[key]
        cost["steps_ps"] = sorted(set(cost["steps_ps"]) | set(held["steps_ps"]))
        cost["refine_transients"] = cost.get("refine_transients", 0) + spent["transients"]
    return tables, failures, cost, refined


def leave_out(cell, corner, groups, convergence):
    """Groups with a table that missed its step convergence are taken out whole, and every
    table of them is keyed for the pending list, each with its own figure.

    A group keeps no single table, because a timer counts the missing edge's energy as
    zero.
    """
    left_out, missed = [], {}
    for item in convergence:
        if item["passed"] or item["missing"] or item["worst"] is None:
            continue
        missed.setdefault((item["pin"], item["related_pin"], item["when"]), []).append(item)
        worst = item["worst"]
        when = f" when {item['when']}" if item["when"] else ""
        left_out.append({
            "key": left_out_key(cell, corner, item["pin"], item["kind"], item["related_pin"],
                                item["when"]),
            "text": (f"{cell} {item['pin']} {item['kind']} from {item['related_pin']}{when} at "
                     f"{corner}: {worst['written']:.5g} at a {worst['step_ps']:g} ps step against "
                     f"{worst['direct']:.5g} at {worst['quarter_ps']:g} ps, "
                     f"{100 * worst['error']:.2f}% apart at slew {worst['slew']:g}, load "
                     f"{worst['load']:g} (limit {100 * STEP_TOLERANCE:g}%)")})

    # The other tables of those groups go with them
    held = {(item["pin"], item["related_pin"], item["when"], item["kind"]): item
            for item in convergence}
    kept = []
    for group in groups:
        key = (group["pin"], group.get("related_pin"), group.get("when"))
        if key not in missed:
            kept.append(group)
            continue
        failed = {item["kind"] for item in missed[key]}
        when = f" when {key[2]}" if key[2] else ""
        for kind in sorted(set(group["tables"]) - failed):
            own = held.get((*key, kind))
            figure = ("" if own is None or own["worst"] is None else
                      f", its own {100 * own['worst']['error']:.2f}% from a quarter step "
                      "within the limit")
            left_out.append({
                "key": left_out_key(cell, corner, key[0], kind, key[1], key[2]),
                "text": (f"{cell} {key[0]} {kind} from {key[1]}{when} at {corner}: left out "
                         f"with its group, whose {' and '.join(sorted(failed))} missed{figure}")})
    groups[:] = kept
    return left_out


# ============================================================================
# Input pins: edges that move no output
# ============================================================================

@dataclass
class Event:
    pin: str
    rising: bool
    start: object
    when: str

    def launch(self):
        end = {**self.start.inputs, self.pin: 1 if self.rising else 0}
        return delay.Launch(self.start, self.pin, self.rising, end, {})


def input_events(network, cell_states):
    """Each held state and input edge that moves no output, with its when over the rest."""
    events = []
    for state in cell_states.states:
        for pin in cell_states.inputs:
            rising = state.inputs[pin] == 0
            end = {**state.inputs, pin: 1 if rising else 0}
            values = network.propagate(end, state.nodes)
            if values is None:
                continue
            arrived = [other for other in cell_states.states if other.inputs == end
                       and all(values[node] == level for node, level in other.storage.items())]
            if len(arrived) != 1 or arrived[0].outputs != state.outputs:
                continue
            others = [name for name in cell_states.inputs if name != pin]
            visible = {name: value for name, value in state.visible.items() if name != pin}
            events.append(Event(pin, rising, state,
                                when_string(visible, others, cell_states.outputs)))
    return events


def input_groups(context, cell, corner, conventions, template, leakage, unit, tag="power"):
    """internal_power groups of the input pins, one per pin and when, from their own runs."""
    cell_states = states.load(context, cell)
    netlist = context.netlist(cell)
    network = SwitchNetwork(read_subckt(netlist, cell))
    events = input_events(network, cell_states)
    slews = template["indices"][0]
    # Outputs carry the least load of the kit's delay index, as in the delay runs
    arc = delay.kit_arcs(corner.liberty, cell)[0]
    load = min(delay.templates(corner.liberty)[arc.template].index_2)
    nodes = [node["name"] for node in delay.initial_nodes(cell_states)]
    version = kitmod.kit_version(context.root)
    jobs = []
    for number, event in enumerate(events):
        runs = [delay.make_run(index, event.launch(), slew, load, conventions, corner.vdd, nodes)
                for index, slew in enumerate(slews)]
        jobs.append({"root": context.root, "build": context.build, "cell_states": cell_states,
                     "corner": corner, "netlist": netlist, "kit_version": version, "runs": runs,
                     "conventions": conventions, "tag": f"{tag}_{number}"})
    failures, groups = [], {}
    cost = {"transients": 0, "cpu_s": 0.0, "max_step_ps": delay.step_at(load, conventions)}
    for event, job, result in zip(events, jobs, session.run_pool(delay.simulate, jobs, context.jobs)):
        if not result.get("cached"):
            cost["transients"] += result["transients"]
            cost["cpu_s"] += result["cpu_s"]
        if result.get("error"):
            failures.append(f"{cell} {event.pin} from {event.start.label}: {result['error']}")
            continue
        values = []
        for run, record in zip(job["runs"], result["runs"]):
            if record["error"]:
                failures.append(f"{cell} {run['label']}: {record['error']}")
                break
            try:
                energy = event_energy(record["values"], event.start.outputs, load, conventions,
                                      corner.vdd, f"{cell} {run['label']}")
            except PowerError as error:
                failures.append(str(error))
                break
            window = (run["stop_ns"] - delay.T1_NS) * 1e-9
            values.append((energy - leakage[event.start.index] * window) / unit)
        else:
            group = groups.setdefault((event.pin, event.when),
                                      {"pin": event.pin, "when": event.when,
                                       "template": template["name"], "tables": {}, "states": {}})
            kind = "rise_power" if event.rising else "fall_power"
            if kind in group["tables"]:
                failures.append(f"{cell} {event.pin} when {event.when}: two held states give "
                                f"its {kind}")
                continue
            group["tables"][kind] = {"index_1": list(slews), "values": values}
            group["states"][kind] = event.start.label
    return list(groups.values()), failures, cost


def _safe(pin):
    return re.sub(r"[^0-9A-Za-z_]", "_", pin).lower()


# ============================================================================
# Stage
# ============================================================================

def run(context, cells, command="power"):
    """Internal power of the cells at the written corners: outputs from the delay record.

    Returns the failures and the tables left out by the step convergence.
    """
    started = time.monotonic()
    failures, left_out, results = [], [], []
    for name in served_corners(context, "power"):
        if not cells:
            continue
        corner = context.corners[name]
        header = kitmod.read_header(corner.liberty)
        conventions = delay.read_conventions(header)
        found = power_templates(corner.liberty)
        unit = energy_unit(conventions, header)
        for cell in cells:
            leakage = leakage_w(context, cell, corner)
            timing = delay.load(context, cell, name)
            inputs, problems, cost = input_groups(context, cell, corner, conventions,
                                                  found[INPUT_TEMPLATE], leakage, unit)
            failures += problems

            # Step convergence first, with a finer step where a table misses, so that the
            # groups take the refined energies and the long window judges written tables only
            tables, problems, step_cost, refined = converge(context, cell, corner, conventions,
                                                            timing, leakage, unit)
            if problems:
                raise PowerError("; ".join(problems))
            centres = []
            outputs = output_groups(timing, leakage, unit, centres)
            worst = worst_centre(centres)
            cell_out = leave_out(cell, name, outputs, tables)
            left_out += cell_out

            second = second_method(context, cell, corner, conventions, timing, leakage, unit,
                                   outputs)
            if not second["passed"]:
                failures.append(f"{cell} {second['arc']} {EDGE_POWER[second['edge']]} at slew "
                                f"{second['slew']:g}, "
                                f"load {second['load']:g}: written {second['written']:.5g}, runs four "
                                f"times as long {second['direct']:.5g}")
            result = {"cell": cell, "corner": name, "outputs": outputs, "inputs": inputs,
                      "templates": [found[OUTPUT_TEMPLATE], found[INPUT_TEMPLATE]],
                      "unit_j": unit, "second_method": second, "centres": worst,
                      "step_convergence": {"tables": tables, "refined": refined, **step_cost},
                      "left_out": cell_out, **cost}
            write_json(context.path("power", f"{cell}__{name}.json"), result)
            results.append(result)
            log(f"power {cell:18s} {name:16s} {len(outputs)} output and {len(inputs)} input "
                f"groups, {cost['transients']} transients simulated in {cost['cpu_s']:.1f} s "
                f"ngspice CPU; step convergence {step_cost['transients']} transients in "
                f"{step_cost['cpu_s']:.1f} s"
                + (f", {len(refined)} table refinement(s)" if refined else "")
                + (f", {len(cell_out)} table(s) left out"
                                                   if cell_out else ""))
    write_reports(context, results, left_out, command)
    log(f"power done in {time.monotonic() - started:.1f} s")
    return failures, left_out


def load(context, cell, corner):
    return read_json(context.path("power", f"{cell}__{corner}.json"), "power")


def _steps(values):
    return ", ".join(f"{value:.4g}" for value in values) + " ps" if values else "none"


def _worst_text(worst):
    if worst is None:
        return "n/a"
    return (f"{100 * worst['error']:.3f}% at {worst['slew']:g}, {worst['load']:g}, "
            f"{worst['step_ps']:.4g} ps")


def _convergence_rows(results):
    rows = []
    for result in results:
        for item in result["step_convergence"]["tables"]:
            worst = item["worst"]
            outcome = ("no run" if item["missing"] else "pass" if item["passed"]
                       else "left out")
            rows.append([result["cell"], f"{item['arc']} {item['kind']}", _steps(item["steps_ps"]),
                         len(item["points"]),
                         "n/a" if worst is None else f"{100 * worst['error']:.3f}%",
                         "" if worst is None else
                         f"{worst['slew']:g}, {worst['load']:g} at {worst['step_ps']:.4g} ps",
                         "" if worst is None else f"{worst['written']:.5g}",
                         "" if worst is None else f"{worst['direct']:.5g}", outcome])
    return rows


def write_reports(context, results, left_out, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    intro = ("Internal energy is the supply's energy over the run, less the leakage of the held "
             "state over the same time and less the charge the supply put on the output loads "
             "(their capacitance times VDD times each output's actual rise). The supply's charge "
             "is the trapezoid sum of its current over the solver's own time points. Output arcs "
             "take it from the delay runs, as the mean over the kept side states at each point of "
             "the delay table's index, shared equally by the outputs the event moves; input pins "
             "from their own runs of every held state whose edge moves no output, one group per "
             "pin and when.")
    lines = ["# Internal power", "", line, "", intro]
    rows, step_rows = [], []
    for result in results:
        rows.append([result["cell"], result["corner"], len(result["outputs"]),
                     len(result["inputs"]), result["transients"],
                     _steps([result["max_step_ps"]]) if "max_step_ps" in result else "n/a",
                     f"{result['cpu_s']:.1f} s",
                     delay.per_transient(result["cpu_s"], result["transients"])])
        convergence = result["step_convergence"]
        step_rows.append([result["cell"], result["corner"], len(convergence["tables"]),
                          convergence["transients"], _steps(convergence["steps_ps"]),
                          f"{convergence['cpu_s']:.1f} s",
                          delay.per_transient(convergence["cpu_s"], convergence["transients"])])
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  "The first point of each output table (the least slew and load) is given below, "
                  "in the library's energy unit.", ""]
        lines += delay.markdown_table(["pin", "related pin", "when", "rise_power", "fall_power"], [
            [group["pin"], group["related_pin"], group["when"] or "",
             *[f"{group['tables'][kind]['values'][0][0]:.5g}" if kind in group["tables"]
               else "none" for kind in ("rise_power", "fall_power")]]
            for group in result["outputs"]])

    convergence = ["The step convergence is given below. Every output table is held at every "
                   "slew of the lightest and the heaviest load of each distinct maximum step of its "
                   "index: each "
                   "kept side state is run again there at a quarter of the step, and the table's "
                   "value must lie within 1% of the mean of those runs. The worst point of each "
                   "table is given, in the library's energy unit; a table that misses is left out "
                   "of the library.", ""]
    convergence += delay.markdown_table(["cell", "power table", "steps", "points", "worst error",
                                         "at (slew, load, step)", "table value",
                                         "quarter step's value", "result"],
                                        _convergence_rows(results))
    refined = [[result["cell"], f"{item['arc']} {item['kind']}", item["round"],
                _steps(item["steps_ps"]), _worst_text(item["before"]), _worst_text(item["after"])]
               for result in results for item in result["step_convergence"].get("refined", [])]
    if refined:
        convergence += ["", "A table that missed was run again at every grid point and cell "
                        f"centre at 1/{REFINE_DIVISOR} of its step, up to {REFINE_ROUNDS} times, "
                        "and held again at a quarter of its new step; its delay and slew tables "
                        "keep the delay runs. The tables run again are given below.", ""]
        convergence += delay.markdown_table(["cell", "power table", "round", "steps after",
                                             "worst before", "worst after"], refined)
    else:
        convergence += ["", "No table was run again at a finer step."]
    step_cost = ["The cost of the step convergence is given below (transients at a quarter of "
                 "each table's step; cached sessions count zero).", ""]
    step_cost += delay.markdown_table(["cell", "corner", "tables", "transients",
                                       "maximum steps", "ngspice CPU", "CPU per transient"],
                                      step_rows)

    checks = []
    for result in results:
        item = result["second_method"]
        paired = item.get("difference") is not None
        checks.append([result["cell"], item["arc"], f"{item['slew']:g}, {item['load']:g}",
                       "left out" if item["rise"] is None else f"{item['rise']:.5g}",
                       "left out" if item["fall"] is None else f"{item['fall']:.5g}",
                       f"{100 * item['difference']:.1f}%" if paired else "n/a",
                       len(item["side_states"]),
                       f"{item['direct']:.5g}", f"{100 * item['error']:.2f}%",
                       f"{100 * item['fall_error']:.2f}%" if paired else "n/a",
                       _steps([item["max_step_ps"]]) if "max_step_ps" in item else "n/a",
                       item.get("transients", "n/a"), "pass" if item["passed"] else "FAIL"])
    second = ["The long window is given below. At the edge or combinational arc and grid "
              "point where the written rise_power and fall_power differ most, every kept side "
              "state of the rising output is run again with a window four times as long; the written "
              "rise_power must lie within 5% of the mean of those runs. The fall_power's distance "
              "from the same mean shows what a swapped edge would give. Where every such "
              "pair was left out, the table and point of the largest written energy of any arc "
              "are held alone, and the error column gives that table's.", ""]
    second += delay.markdown_table(["cell", "arc", "slew, load", "rise_power", "fall_power",
                                    "rise and fall differ", "side states", "long runs' mean",
                                    "rise_power error", "fall_power error", "maximum step",
                                    "transients", "result"], checks)
    centre_rows = [[result["cell"], "none" if not result["centres"] else
                    f"{result['centres']['arc']} {result['centres']['edge']}",
                    "" if not result["centres"] else
                    f"{result['centres']['point'][0]:g}, {result['centres']['point'][1]:g}",
                    "" if not result["centres"] else
                    f"{result['centres']['error'] * 1e15:.3f} fJ of "
                    f"{result['centres']['limit'] * 1e15:.3f} fJ"
                    + ("" if result["centres"]["error"] <= result["centres"]["limit"]
                       else " (miss)")] for result in results]
    centres = ["Between the grid points, the event energy at every cell centre that the delay "
               "check ran is held against the table's interpolation within 5% or 0.1 fJ. The "
               "centre of each cell whose error is the largest share of its limit is given below; "
               "a miss is reported here and is not an accuracy gate of the specification.", ""]
    centres += delay.markdown_table(["cell", "table", "centre (slew, load)", "error against its limit"],
                            centre_rows)
    left = (["", "Tables left out of the library:", ""]
            + ([f"- {item['text']} ({item['key']})" for item in left_out] or ["- none"]))
    summary = ["## Internal power", "", line, ""]
    if rows:
        table = delay.markdown_table(["cell", "corner", "output groups", "input groups",
                                      "transients", "maximum step", "ngspice CPU",
                                      "CPU per transient"], rows)
        summary += ["The groups and the cost of the input pins' own runs are given below (output "
                    "groups come from the delay runs; cached sessions count zero).", ""] + table
        lines += ["", "The cost of the input pins' own runs is given below.", ""] + table
        for part in (convergence, step_cost, second, centres):
            lines += [""] + part
            summary += [""] + part
        lines += left
        summary += left
    else:
        summary.append("No timed cell was characterised in this run.")
    (folder / "power.md").write_text("\n".join(lines) + "\n")
    (folder / "power_summary.md").write_text("\n".join(summary) + "\n")
