# ----------------------------------------------------------------------------
# power.py    Internal energy of output arcs and input pins
# ----------------------------------------------------------------------------

import re
import time
from dataclasses import dataclass

from .. import kit as kitmod
from .. import measure, session, shipped, states
from ..context import log, read_json, run_line, served_corners, write_json
from ..liberty import when_string
from ..netlist import read_subckt
from ..states import SwitchNetwork
from . import delay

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
    found = [group for group in groups if group["pin"] == arc["pin"]
             and group.get("related_pin") == arc["related_pin"]
             and group.get("when") == arc.get("when")]
    if len(found) != 1:
        raise PowerError(f"{_arc_name(arc)}: {len(found)} written internal_power groups")
    return found[0]["tables"]


def second_point(timing, groups):
    """The edge or combinational arc and grid point where the written rise_power and
    fall_power differ most, as |rise - fall| over the larger of the two, because a swapped
    edge shows most there."""
    best = None
    for arc in timing["arcs"]:
        if (arc["timing_type"] in ("clear", "preset")
                or set(arc.get("energy", {})) != {"rise", "fall"}):
            continue
        tables = _written(groups, arc)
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
                    best = {"arc": arc, "slew": first, "load": second, "rise": rise_value,
                            "fall": fall_value, "difference": difference}
    if best is None:
        raise PowerError("no edge or combinational arc carries both rise_power and fall_power")
    return best


def second_method(context, cell, corner, conventions, timing, leakage, unit, groups):
    """The written rise_power at one point against runs four times as long.

    The point is that of second_point. Every kept side state of the rising edge is run
    again there with the window four times as long, so that every node has settled, and
    the mean of their shares must lie within 5% of the written value. The written
    fall_power is held against the same mean, so that a swapped edge shows.
    """
    point = second_point(timing, groups)
    arc, first, second = point["arc"], point["slew"], point["load"]
    name = _arc_name(arc)
    table = arc["energy"]["rise"]
    if first not in table["index_1"] or second not in table["index_2"]:
        raise PowerError(f"{cell} {name}: the energy record lacks ({first:g}, {second:g})")
    items = table["values"][table["index_1"].index(first)][table["index_2"].index(second)]
    plan = delay.plan_cell(context, cell, corner, related=[arc["related_pin"]])
    envelope = next((item for item in plan.envelopes if item.arc.pin == arc["pin"]
                     and item.arc.timing_type == arc["timing_type"] and item.edge == "rise"
                     and item.arc.when == arc.get("when")), None)
    if envelope is None or not items:
        raise PowerError(f"{cell} {name}: no kept side state of the rising edge")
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
        values = record["values"]
        wanted = ["q_vdd"] + [f"f_{_safe(pin)}" for pin in launch.start.outputs]
        absent = [key for key in wanted if key not in values]
        if absent:
            raise PowerError(f"{cell} second method, {launch.label}: no {', '.join(absent)}")
        charged = sum(second * conventions.load_unit * corner.vdd
                      * max(0.0, values[f"f_{_safe(pin)}"] - corner.vdd * level)
                      for pin, level in launch.start.outputs.items())
        window = (job["runs"][0]["stop_ns"] - delay.T1_NS) * 1e-9
        energy = -corner.vdd * values["q_vdd"] - charged
        shares.append((energy - leakage[launch.start.index] * window) / len(launch.outputs) / unit)
        if not result.get("cached"):
            cpu_s += result["cpu_s"]
            simulated += 1
    direct = sum(shares) / len(shares)
    error = abs(point["rise"] - direct) / abs(direct)
    return {"arc": name, "slew": first, "load": second, "rise": point["rise"],
            "fall": point["fall"], "difference": point["difference"],
            "side_states": [launch.start.label for launch in launches], "long_runs": shares,
            "direct": direct, "error": error, "fall_error": abs(point["fall"] - direct) / abs(direct),
            "limit": SECOND_TOLERANCE, "passed": error <= SECOND_TOLERANCE,
            "transients": simulated, "cpu_s": cpu_s}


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
    failures, groups, cost = [], {}, {"transients": 0, "cpu_s": 0.0}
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
            charged = sum(load * conventions.load_unit * corner.vdd
                          * max(0.0, record["values"][f"f_{_safe(pin)}"] - corner.vdd * level)
                          for pin, level in event.start.outputs.items())
            window = (run["stop_ns"] - delay.T1_NS) * 1e-9
            energy = -corner.vdd * record["values"]["q_vdd"] - charged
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
    """Internal power of the cells at the written corners: outputs from the delay record."""
    started = time.monotonic()
    failures, results = [], []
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
            centres = []
            outputs = output_groups(delay.load(context, cell, name), leakage, unit, centres)
            worst = worst_centre(centres)
            inputs, problems, cost = input_groups(context, cell, corner, conventions,
                                                  found[INPUT_TEMPLATE], leakage, unit)
            failures += problems
            second = second_method(context, cell, corner, conventions, delay.load(context, cell, name),
                                   leakage, unit, outputs)
            if not second["passed"]:
                failures.append(f"{cell} {second['arc']} rise_power at slew {second['slew']:g}, "
                                f"load {second['load']:g}: written {second['rise']:.5g}, runs four "
                                f"times as long {second['direct']:.5g}")
            result = {"cell": cell, "corner": name, "outputs": outputs, "inputs": inputs,
                      "templates": [found[OUTPUT_TEMPLATE], found[INPUT_TEMPLATE]],
                      "unit_j": unit, "second_method": second, "centres": worst, **cost}
            write_json(context.path("power", f"{cell}__{name}.json"), result)
            results.append(result)
            log(f"power {cell:18s} {name:16s} {len(outputs)} output and {len(inputs)} input "
                f"groups, {cost['transients']} transients simulated in {cost['cpu_s']:.1f} s "
                "ngspice CPU")
    write_reports(context, results, command)
    log(f"power done in {time.monotonic() - started:.1f} s")
    return failures


def load(context, cell, corner):
    return read_json(context.path("power", f"{cell}__{corner}.json"), "power")


def write_reports(context, results, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    intro = ("Internal energy is the supply's energy over the run, less the leakage of the held "
             "state over the same time and less the charge the supply put on the output loads "
             "(their capacitance times VDD times each output's actual rise). Output arcs take it "
             "from the delay runs, as the mean over the kept side states at each point of the delay "
             "table's index, shared equally by the outputs the event moves; input pins from their own "
             "runs of every held state whose edge moves no output, one group per pin and when.")
    lines = ["# Internal power", "", line, "", intro]
    rows = []
    for result in results:
        corner_row = [result["cell"], result["corner"], len(result["outputs"]),
                      len(result["inputs"]), result["transients"], f"{result['cpu_s']:.1f} s"]
        rows.append(corner_row)
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  "The first point of each output table (the least slew and load) is given below, "
                  "in the library's energy unit.", ""]
        lines += delay.markdown_table(["pin", "related pin", "when", "rise_power", "fall_power"], [
            [group["pin"], group["related_pin"], group["when"] or "",
             *[f"{group['tables'][kind]['values'][0][0]:.5g}" if kind in group["tables"]
               else "none" for kind in ("rise_power", "fall_power")]]
            for group in result["outputs"]])
    checks = []
    for result in results:
        item = result["second_method"]
        checks.append([result["cell"], item["arc"], f"{item['slew']:g}, {item['load']:g}",
                       f"{item['rise']:.5g}", f"{item['fall']:.5g}",
                       f"{100 * item['difference']:.1f}%", len(item["side_states"]),
                       f"{item['direct']:.5g}", f"{100 * item['error']:.2f}%",
                       f"{100 * item['fall_error']:.2f}%", "pass" if item["passed"] else "FAIL"])
    second = ["The second method is given below. At the edge or combinational arc and grid "
              "point where the written rise_power and fall_power differ most, every kept side "
              "state of the rising output is run again with a window four times as long; the written "
              "rise_power must lie within 5% of the mean of those runs. The fall_power's distance "
              "from the same mean shows what a swapped edge would give.", ""]
    second += delay.markdown_table(["cell", "arc", "slew, load", "rise_power", "fall_power",
                                    "rise and fall differ", "side states", "long runs' mean",
                                    "rise_power error", "fall_power error", "result"], checks)
    lines += [""] + second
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
    lines += [""] + centres
    summary = ["## Internal power", "", line, ""]
    if rows:
        table = delay.markdown_table(["cell", "corner", "output groups", "input groups",
                                      "transients", "ngspice CPU"], rows)
        summary += ["The groups and the cost of the input pins' own runs are given below (output "
                    "groups come from the delay runs; cached sessions count zero).", ""] + table
        lines += ["", "The cost of the input pins' own runs is given below.", ""] + table
        summary += [""] + second + [""] + centres
    else:
        summary.append("No timed cell was characterised in this run.")
    (folder / "power.md").write_text("\n".join(lines) + "\n")
    (folder / "power_summary.md").write_text("\n".join(summary) + "\n")
