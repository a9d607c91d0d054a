# ----------------------------------------------------------------------------
# delay.py    Delay and slew tables of output arcs
# ----------------------------------------------------------------------------

import re
import time
from dataclasses import dataclass, field

from .. import kit as kitmod
from .. import session, shipped, states
from ..context import log, read_json, run_line, served_corners, write_json
from ..netlist import read_subckt
from ..pending import left_out_key
from ..states import SwitchNetwork
from . import grid

RECORD = "delay record 2"

# Output arcs and the tables each edge fills
ARC_TYPES = ("rising_edge", "falling_edge", "clear", "preset", "combinational",
             "combinational_rise", "combinational_fall")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# Transient of one run
T1_NS            = 0.05         # ramp start; the held state is set by .ic at time zero
WINDOW_NS        = 0.6          # after the ramp, plus the load's share below
WINDOW_NS_PER_PF = 12.0

# Maximum time step: 4.3 ps at 1 fF, rising with the load to 15 ps. meas
# interpolates linearly, so a 25 ps edge needs 5 ps steps to stay within 0.3 ps.
# The cap is set by the energy, which at 30 ps came up to 0.85% from a quarter
# step and at 15 ps within 0.3% (sg13g2_dfrbp_1 at 300 fF, typ_1p20V_25C).
STEP_MIN_PS      = 4.0
STEP_MAX_PS      = 15.0
STEP_PS_PER_FF   = 0.3

REFINE_ROUNDS = 2

# A run whose output has not crossed by the stop time is run again with the
# window doubled, at most this many times, before it is an error
EXTENSIONS    = 2
SHORT_WINDOW  = "out of interval"

# ngspice can end a run at its stop time with "Timestep too small", when the last step
# left to the stop is below its least step (seen once at 7.5 ps); the run is made again
# with its stop 0.1 ps later
STOP_NUDGE_NS = 1e-4
LAST_STEP     = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def failed_at_stop(error, stop_ns):
    """Whether a run's error is ngspice's least step reached at the run's own stop."""
    found = LAST_STEP.search(error or "")
    return bool(found) and abs(float(found.group(1)) - stop_ns * 1e-9) < 1e-15

_MARKER = re.compile(r"^@@ run (\d+)\s*$")


class TimingError(Exception):
    """An arc that cannot be characterised; the message names it."""


# ============================================================================
# Kit header: units, thresholds, templates and arcs
# ============================================================================

_TIME = {"1ns": 1e-9, "1ps": 1e-12}
_CAPACITANCE = {"1,pf": 1e-12, "1,ff": 1e-15}


@dataclass
class Conventions:
    time_unit: float            # seconds per Liberty time unit
    load_unit: float            # farads per Liberty capacitance unit
    input_threshold: dict       # edge -> fraction of vdd
    output_threshold: dict
    slew_low: dict
    slew_high: dict
    derate: float

    def ramp(self, slew, edge):
        """Full 0-100% ramp, in Liberty time units, whose thresholds span slew."""
        return slew / self.derate / (self.slew_high[edge] - self.slew_low[edge])


def read_conventions(header):
    def number(key):
        if key not in header:
            raise TimingError(f"the kit header lacks {key}")
        return float(header[key])

    time_text = header.get("time_unit", "").strip('"').replace(" ", "")
    load_text = header.get("capacitive_load_unit", "").replace(" ", "").lower()
    if time_text not in _TIME or load_text not in _CAPACITANCE:
        raise TimingError(f"units {time_text!r} and {load_text!r} are not ones this writer knows")
    edges = ("rise", "fall")
    return Conventions(
        _TIME[time_text], _CAPACITANCE[load_text],
        {edge: number(f"input_threshold_pct_{edge}") / 100 for edge in edges},
        {edge: number(f"output_threshold_pct_{edge}") / 100 for edge in edges},
        {edge: number(f"slew_lower_threshold_pct_{edge}") / 100 for edge in edges},
        {edge: number(f"slew_upper_threshold_pct_{edge}") / 100 for edge in edges},
        number("slew_derate_from_library"))


@dataclass
class Template:
    name: str
    variables: tuple
    index_1: list
    index_2: list


def templates(liberty_path):
    library = shipped.read_library(liberty_path)
    found = {}
    for group in library.get_groups("lu_table_template"):
        name = str(group.args[0]).strip('"')
        variables = tuple(shipped.text(group[key]) for key in ("variable_1", "variable_2")
                          if group[key] is not None)
        indices = [shipped.numbers(value) for value in (group["index_1"], group["index_2"])
                   if value is not None]
        if len(indices) == 2:
            found[name] = Template(name, variables, indices[0], indices[1])
    return found


@dataclass
class Arc:
    pin: str
    related: str
    timing_type: str
    when: str | None
    sdf_cond: str | None
    edges: list                 # "rise" and or "fall", as the kit's tables give
    template: str

    @property
    def name(self):
        return (f"{self.related}->{self.pin} {self.timing_type}"
                + (f" when {self.when}" if self.when else ""))


def kit_arcs(liberty_path, cell):
    """Output arcs that the kit's Liberty lists for the cell, logic only."""
    library = shipped.read_library(liberty_path)
    group = library.get_group("cell", cell)
    if group is None:
        raise TimingError(f"{liberty_path}: no cell {cell}")
    arcs = []
    for pin in group.get_groups("pin"):
        if shipped.text(pin["direction"]) != "output":
            continue
        for timing in pin.get_groups("timing"):
            timing_type = shipped.text(timing["timing_type"]) or "combinational"
            if timing_type not in ARC_TYPES:
                continue
            tables = {table.group_name: table for table in timing.groups}
            edges = [edge for edge, (delay, _) in EDGE_TABLES.items() if delay in tables]
            if not edges:
                raise TimingError(f"{cell} {pin.args[0]}: a {timing_type} arc without tables")
            template = str(tables[EDGE_TABLES[edges[0]][0]].args[0]).strip('"')
            arcs.append(Arc(str(pin.args[0]).strip('"'), shipped.text(timing["related_pin"]),
                            timing_type, shipped.text(timing["when"]), shipped.text(timing["sdf_cond"]),
                            edges, template))
    return arcs


# ============================================================================
# Side states: held states from which the related pin launches the edge
# ============================================================================

@dataclass
class Launch:
    start: object               # states.State before the edge
    pin: str
    rising: bool                # the related pin's edge
    end: dict                   # input vector after the edge
    outputs: dict               # output -> True where it rises, False where it falls

    @property
    def key(self):
        return (self.start.index, self.pin, self.rising)

    @property
    def label(self):
        return f"{self.start.label}, {self.pin} {'rises' if self.rising else 'falls'}"


def forcing(storage):
    """The storage group's clear and preset expressions (parsed by shipped); none without
    a storage group."""
    if storage is None:
        return []
    return [storage.attributes[key] for key in ("clear", "preset") if key in storage.attributes]


def launches(network, cell_states, arc, edge, storage=None):
    """Held states from which an edge of the related pin moves arc.pin in edge's direction.

    A clear or preset arc is timed with every other asynchronous control released: a
    state that holds one asserted across the edge (SET_B falling while RESET_B is low)
    gives the output that clear_preset_var names, which is not the arc's own.
    """
    when = shipped.parse_expr(arc.when) if arc.when else None
    held = forcing(storage) if arc.timing_type in ("clear", "preset") else []
    found = []
    for state in cell_states.states:
        if arc.related not in state.inputs:
            raise TimingError(f"{cell_states.cell}: related pin {arc.related} is not an input")
        rising = state.inputs[arc.related] == 0
        if arc.timing_type == "rising_edge" and not rising:
            continue
        if arc.timing_type == "falling_edge" and rising:
            continue
        if when is not None and not when.eval(state.visible):
            continue
        end = {**state.inputs, arc.related: 1 - state.inputs[arc.related]}
        if any(expr.eval(state.inputs) and expr.eval(end) for expr in held):
            continue
        values = network.propagate(end, state.nodes)
        if values is None:
            continue
        arrived = [other for other in cell_states.states if other.inputs == end
                   and all(values[node] == level for node, level in other.storage.items())]
        if len(arrived) != 1:
            continue
        outputs = {pin: bool(level) for pin, level in arrived[0].outputs.items()
                   if level != state.outputs[pin]}
        if arc.pin in outputs and outputs[arc.pin] == (edge == "rise"):
            found.append(Launch(state, arc.related, rising, end, outputs))
    return found


def function_type(arc, storage, by_edge):
    """Liberty's timing type of an arc as the cell's function gives it.

    A clear or preset arc must assert its asynchronous pin. Where every side state's
    edge releases it instead (Q of sg13g2_dllrq_1 rising as RESET_B rises with the latch
    open and D high), the output follows its data through the open latch, so the arc is
    combinational on the edge it moves.
    """
    if arc.timing_type not in ("clear", "preset") or storage is None:
        return arc.timing_type
    items = [launch for edge_launches in by_edge.values() for launch in edge_launches]
    if not items or any(expr.eval(launch.end) for expr in forcing(storage) for launch in items):
        return arc.timing_type
    if len(by_edge) != 1:
        return "combinational"
    return f"combinational_{next(iter(by_edge))}"


def timing_sense(arc, by_edge):
    if arc.timing_type in ("rising_edge", "falling_edge"):
        return "non_unate"
    follows = {launch.rising == launch.outputs[arc.pin]
               for edge_launches in by_edge.values() for launch in edge_launches}
    if follows == {True}:
        return "positive_unate"
    if follows == {False}:
        return "negative_unate"
    return "non_unate"


# ============================================================================
# Runs and sessions
# ============================================================================

def max_step_ps(load_pf):
    return min(STEP_MAX_PS, max(STEP_MIN_PS, STEP_MIN_PS + STEP_PS_PER_FF * load_pf * 1000))


def step_at(load, conventions):
    """Maximum time step (ps) of a run at a load in Liberty units."""
    return max_step_ps(load * conventions.load_unit / 1e-12)


def make_run(number, launch, slew, load, conventions, vdd, nodes, extension=0, step_ps=None,
             nudges=0):
    """One transient: the launch's edge at an input slew and a load, in Liberty units, at
    the load's maximum step unless step_ps is given, its stop moved nudges times by
    STOP_NUDGE_NS."""
    pin_edge = "rise" if launch.rising else "fall"
    ramp = conventions.ramp(slew, pin_edge)
    ramp_ns = ramp * conventions.time_unit / 1e-9
    load_pf = load * conventions.load_unit / 1e-12
    measures = []
    for output, rises in launch.outputs.items():
        edge = "rise" if rises else "fall"
        safe = re.sub(r"\W", "_", output).lower()
        measures.append({"name": f"d_{safe}", "trig": launch.pin,
                         "trig_v": vdd * conventions.input_threshold[pin_edge], "trig_edge": pin_edge,
                         "targ": output, "targ_v": vdd * conventions.output_threshold[edge],
                         "targ_edge": edge})
        first, second = ((conventions.slew_low[edge], conventions.slew_high[edge]) if rises
                         else (conventions.slew_high[edge], conventions.slew_low[edge]))
        measures.append({"name": f"s_{safe}", "trig": output, "trig_v": vdd * first,
                         "trig_edge": edge, "targ": output, "targ_v": vdd * second,
                         "targ_edge": edge})
    # Supply charge from the ramp's start to the stop, and each output's
    # final voltage, for the internal energy of timing/power.py
    stop_ns = (T1_NS + ramp_ns + (WINDOW_NS + WINDOW_NS_PER_PF * load_pf) * 2 ** extension
               + nudges * STOP_NUDGE_NS)
    measures.append({"name": "q_vdd", "raw": True, "supply": "VVDD", "from_ns": T1_NS})
    for output in launch.start.outputs:
        safe = re.sub(r"\W", "_", output).lower()
        measures.append({"name": f"f_{safe}", "raw": True,
                         "text": f"find v({output}) at={stop_ns - 0.001:.6g}n"})
    storage = {**launch.start.storage, **launch.start.outputs}
    step = max_step_ps(load_pf) if step_ps is None else step_ps
    label = f"{launch.label}, slew {slew:g}, load {load:g}"
    return {
        "number": number, "label": label + ("" if step_ps is None else f", step {step:g} ps"),
        "key": list(launch.key), "slew": slew, "load": load,
        "ramp_ns": ramp_ns, "load_pf": load_pf,
        "stop_ns": stop_ns,
        "extension": extension,
        "max_step_ps": step,
        "start": dict(launch.start.inputs), "end": dict(launch.end),
        "initial": {node: storage[node] for node in nodes}, "measures": measures,
    }


def initial_nodes(cell_states):
    nodes = []
    for node in cell_states.storage_nodes:
        nodes.append({"name": node, "probe": f"xdut.{node}", "param": "ic_" + re.sub(r"\W", "_", node)})
    for pin in cell_states.outputs:
        nodes.append({"name": pin, "probe": pin, "param": "icout_" + re.sub(r"\W", "_", pin)})
    return nodes


def delay_deck(cell_states, corner, netlist_text, kit_version, runs):
    return session.render(
        "delay.sp", cell=cell_states.cell, corner=corner, kit_version=kit_version,
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp",
        inputs=cell_states.inputs, outputs=cell_states.outputs, ports=cell_states.ports,
        initial_nodes=initial_nodes(cell_states), t1_ns=T1_NS, runs=runs)


def parse_runs(text, runs, conventions, log_path="deck.log"):
    """Delay and transition of every measured output per run, in Liberty time units."""
    blocks, ended, before = session.split_blocks(text, _MARKER)
    void = session.first_error("\n".join(before))
    records = []
    for run in runs:
        record = {"number": run["number"], "values": {}, "error": None}
        records.append(record)
        lines = blocks.get((str(run["number"]),))
        if void:
            record["error"] = f"before the first run: {void}"
            continue
        if lines is None:
            record["error"] = "no output" + ("" if ended else " (session ended early)")
            continue
        found = {}
        for line in lines:
            if session.ERROR_LINE.search(line):
                record["error"] = f"{line.strip()} (see {log_path})"
                break
            match = session._VALUE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        if record["error"]:
            continue
        for measure in run["measures"]:
            if measure["name"] not in found:
                record["error"] = f"no value of {measure['name']} was printed (see {log_path})"
                break
            if measure.get("raw"):
                record["values"][measure["name"]] = found[measure["name"]]
                continue
            scale = conventions.derate if measure["name"].startswith("s_") else 1.0
            record["values"][measure["name"]] = found[measure["name"]] * scale / conventions.time_unit
        if not record["error"]:
            for name, value in record["values"].items():
                if name.startswith("s_") and value <= 0:
                    record["error"] = f"{name} is {value:g}, not a transition"
    return records


RECORD_SPEC = {"cell": str, "corner": str, "runs": [{"number": int, "values": {"*": session.NUMBER},
                                                     "error": type(None)}]}


def simulate(job):
    """Worker entry: one session of runs, every output loaded alike."""
    cell_states = job["cell_states"]
    corner = job["corner"]
    netlist_path = job["netlist"]
    netlist_text = netlist_path.read_text()
    deck = delay_deck(cell_states, corner, netlist_text, job["kit_version"], job["runs"])
    hit = session.cached(job["build"], deck, RECORD, RECORD_SPEC)
    if hit is not None:
        hit["cached"] = True
        return hit
    run_dir = job["build"] / "run" / f"{cell_states.cell}__{corner.name}__delay_{job['tag']}"
    started = session.children_cpu()
    code, text, command = session.run_ngspice(deck, run_dir, job["root"], {"cell.sp": netlist_path})
    records = parse_runs(text, job["runs"], job["conventions"], run_dir / "deck.log")
    result = {"cell": cell_states.cell, "corner": corner.name, "command": command,
              "deck_sha256": session.deck_key(deck), "cpu_s": session.children_cpu() - started,
              "transients": len(job["runs"]), "runs": records, "cached": False,
              "error": None if code == 0 else f"ngspice exited with code {code}; see {run_dir / 'deck.log'}"}
    if not result["error"] and not any(record["error"] for record in records):
        session.store(job["build"], deck, result, RECORD)
    return result


# ============================================================================
# Characterisation of cells
# ============================================================================

# Side states kept for the whole grid: those within this share of the slowest
# at any ranking point, which is a 3 x 3 subset of the kit's index
RANK_POSITIONS = (0, 3, 6)
RANK_MARGIN    = 0.03


def _name(kind, pin):
    return f"{kind}_{re.sub(r'[^0-9A-Za-z_]', '_', pin).lower()}"


@dataclass
class Series:
    """Every run of one launch, by (slew, load)."""
    launch: Launch
    values: dict = field(default_factory=dict)


@dataclass
class Envelope:
    """The slowest of its side states at every point of its index, for one arc edge."""
    arc: Arc
    edge: str
    launches: list              # every side state its when allows
    kept: list                  # those run over the whole grid
    index_1: list
    index_2: list
    misses: list = field(default_factory=list)
    checked: dict = field(default_factory=dict)     # (point, measure) -> (error, limit)

    @property
    def measures(self):
        return _name("d", self.arc.pin), _name("s", self.arc.pin)

    def every(self, series, point, launches=None):
        """(delay, slew, launch label) of each launch at point, or None if one lacks it."""
        delay, slew = self.measures
        found = []
        for launch in launches or self.kept:
            values = series[launch.key].values.get(point)
            if values is None:
                return None
            if delay not in values or slew not in values:
                raise TimingError(f"{self.arc.name} {self.edge}: the run of {launch.label} at "
                                  f"({point[0]:g}, {point[1]:g}) has no {delay} or {slew}")
            found.append((values[delay], values[slew], launch.label))
        return found

    def points(self):
        return [(first, second) for first in self.index_1 for second in self.index_2]

    def table(self, series, position):
        """Delay (position 0) or slew (1): the largest over the kept side states at each point."""
        rows = []
        for first in self.index_1:
            row = []
            for second in self.index_2:
                found = self.every(series, (first, second))
                if found is None:
                    raise TimingError(f"{self.arc.name} {self.edge}: no number at ({first:g}, {second:g})")
                row.append(max(item[position] for item in found))
            rows.append(row)
        return grid.Table(list(self.index_1), list(self.index_2), rows)

    def worst(self):
        """Per measure, the checked unseen point (cell centre or grid-edge midpoint) whose
        error is the largest share of its limit."""
        population = set(grid.population(self.index_1, self.index_2))
        found = {}
        for (point, measure), (error, limit) in self.checked.items():
            if point in population and (measure not in found
                                     or error / limit > found[measure][0] / found[measure][1]):
                found[measure] = (error, limit, point)
        return found


@dataclass
class CellPlan:
    cell: str
    corner: object
    cell_states: object
    netlist: object
    conventions: Conventions
    template: Template
    arcs: list
    envelopes: list
    series: dict = field(default_factory=dict)      # launch key -> Series
    failures: list = field(default_factory=list)
    transients: int = 0
    cpu_s: float = 0.0


def stored(cell_states, error=TimingError):
    """The cell's states, refused where its netlist stores no value: a latch or flip-flop
    without a storage loop has no held state for an edge to launch from."""
    if not cell_states.storage_nodes:
        raise error(f"{cell_states.cell}: the netlist stores no value (no storage loop), so "
                    "there is no held state to time")
    return cell_states


def plan_cell(context, cell, corner, related=None):
    cell_states = stored(states.load(context, cell))
    netlist = context.netlist(cell)
    network = SwitchNetwork(read_subckt(netlist, cell))
    arcs = [arc for arc in kit_arcs(corner.liberty, cell) if not related or arc.related in related]
    if not arcs:
        raise TimingError(f"{cell}: the kit's Liberty lists no output arc"
                          + (f" from {', '.join(related)}" if related else ""))
    found = templates(corner.liberty)
    names = {arc.template for arc in arcs}
    if len(names) != 1 or next(iter(names)) not in found:
        raise TimingError(f"{cell}: arcs use templates {sorted(names)}, expected one of the header's")
    template = found[next(iter(names))]
    storage = shipped.read_cell(corner.liberty, cell).storage
    envelopes, series = [], {}
    for arc in arcs:
        by_edge = {}
        for edge in arc.edges:
            items = launches(network, cell_states, arc, edge, storage)
            if not items:
                raise TimingError(f"{cell}: no held state launches {arc.pin} {edge} through {arc.name}")
            by_edge[edge] = items
            envelopes.append(Envelope(arc, edge, items, [], list(template.index_1),
                                      list(template.index_2)))
            for launch in items:
                series.setdefault(launch.key, Series(launch))
        arc.timing_type = function_type(arc, storage, by_edge)
    return CellPlan(cell, corner, cell_states, netlist,
                    read_conventions(kitmod.read_header(corner.liberty)), template, arcs, envelopes,
                    series)


def _simulate(context, wanted, tag):
    """Run every (plan, launch key, point) not yet in its series, one session per launch.

    A run whose output had not crossed by its stop time is run again with its
    window doubled, at most EXTENSIONS times.
    """
    version = kitmod.kit_version(context.root)
    pending = []
    for plan in {id(plan): plan for plan, _, _ in wanted}.values():
        by_key = {}
        for owner, key, point in wanted:
            if owner is plan and point not in plan.series[key].values:
                by_key.setdefault(key, [])
                if point not in by_key[key]:
                    by_key[key].append(point)
        pending += [(plan, key, point, 0) for key, points in by_key.items() for point in points]
    for extension in range(EXTENSIONS + 1):
        requests = {}
        for plan, key, point, level in pending:
            requests.setdefault((id(plan), key), (plan, key, []))[2].append((point, level))
        ordered = list(requests.values())
        jobs = []
        for number, (plan, key, items) in enumerate(ordered):
            nodes = [node["name"] for node in initial_nodes(plan.cell_states)]
            launch = plan.series[key].launch
            runs = [make_run(index, launch, first, second, plan.conventions, plan.corner.vdd, nodes, level)
                    for index, ((first, second), level) in enumerate(items)]
            jobs.append({"root": context.root, "build": context.build,
                         "cell_states": plan.cell_states, "corner": plan.corner,
                         "netlist": plan.netlist, "kit_version": version, "runs": runs,
                         "conventions": plan.conventions, "tag": f"{tag}{extension}_{number}"})
        pending = []
        for (plan, key, items), job, result in zip(ordered, jobs,
                                                   session.run_pool(simulate, jobs, context.jobs)):
            if not result.get("cached"):
                plan.transients += result["transients"]
                plan.cpu_s += result["cpu_s"]
            if result.get("error"):
                plan.failures.append(f"{plan.cell} {tag}: {result['error']}")
            for (point, level), run, record in zip(items, job["runs"], result["runs"]):
                if not record["error"]:
                    plan.series[key].values[point] = record["values"]
                elif SHORT_WINDOW in record["error"] and level < EXTENSIONS:
                    pending.append((plan, key, point, level + 1))
                else:
                    plan.failures.append(f"{plan.cell} {run['label']}: {record['error']}")
        if not pending:
            return


def rank(context, plans):
    """Side states kept for the grid: near the slowest at some ranking point."""
    wanted = []
    for plan in plans:
        points = [(plan.template.index_1[first], plan.template.index_2[second])
                  for first in RANK_POSITIONS for second in RANK_POSITIONS]
        for envelope in plan.envelopes:
            if len(envelope.launches) > 1:
                wanted += [(plan, launch.key, point) for launch in envelope.launches
                           for point in points]
    _simulate(context, wanted, "rank")
    for plan in plans:
        points = [(plan.template.index_1[first], plan.template.index_2[second])
                  for first in RANK_POSITIONS for second in RANK_POSITIONS]
        for envelope in plan.envelopes:
            if len(envelope.launches) == 1:
                envelope.kept = list(envelope.launches)
                continue
            delay, _ = envelope.measures
            kept = set()
            for point in points:
                found = [(plan.series[launch.key].values.get(point, {}).get(delay), number)
                         for number, launch in enumerate(envelope.launches)]
                if any(value is None for value, _ in found):
                    continue
                top = max(value for value, _ in found)
                kept.update(number for value, number in found if value >= (1 - RANK_MARGIN) * top)
            envelope.kept = [envelope.launches[number] for number in sorted(kept)]


def fill(context, plans, tag):
    wanted = [(plan, launch.key, point) for plan in plans for envelope in plan.envelopes
              for launch in envelope.kept for point in envelope.points()]
    _simulate(context, wanted, tag)


def _compare(plan, envelope, points):
    """Points where the table misses the slowest of every side state, with the measure."""
    misses = []
    tables = {measure: envelope.table(plan.series, position)
              for position, measure in enumerate(envelope.measures)}
    delay, slew = envelope.measures
    for point in points:
        found = envelope.every(plan.series, point, envelope.launches)
        if found is None:
            missing = next(launch for launch in envelope.launches
                           if point not in plan.series[launch.key].values)
            raise TimingError(f"{envelope.arc.name} {envelope.edge}: no run of {missing.label} "
                              f"at ({point[0]:g}, {point[1]:g})")

        # Delay: the slowest side state's
        slowest = max(found, key=lambda item: item[0])
        value, truth = tables[delay].lookup(*point), slowest[0]
        envelope.checked[(point, delay)] = (abs(value - truth), grid.bound(truth))
        if not grid.within(value, truth):
            misses.append((point, delay, value, truth, slowest[2]))

        # Slew: within the side states' range. The table holds the largest at
        # its points, but between them the slew of any side state is accepted,
        # as by the sign-off command, because where the largest passes from one
        # side state to another its kink would otherwise cost whole rows.
        value = tables[slew].lookup(*point)
        low = min(found, key=lambda item: item[1])
        high = max(found, key=lambda item: item[1])
        nearest = low if value < low[1] else high if value > high[1] else None
        error = 0.0 if nearest is None else abs(value - nearest[1])
        limit = grid.bound(nearest[1] if nearest else low[1])
        envelope.checked[(point, slew)] = (error, limit)
        if error > limit:
            misses.append((point, slew, value, nearest[1], nearest[2]))
    return misses


def promote(plan, envelope, points):
    """Side states outside the kept set that are the worst at a checked point join it."""
    delay, slew = envelope.measures
    joined = []
    for point in points:
        found = envelope.every(plan.series, point, envelope.launches)
        if found is None:
            continue
        for position in (0, 1):
            label = max(found, key=lambda item: item[position])[2]
            launch = next(item for item in envelope.launches if item.label == label)
            if launch not in envelope.kept and launch not in joined:
                joined.append(launch)
    envelope.kept += joined
    return joined


def check_and_refine(context, plans):
    """Direct runs of every side state at every unseen point, each cell centre and grid-edge
    midpoint; points are added where the table misses.

    Each round runs the points not run before and holds the whole population against the
    table as it is then, because a side state that joins the grid, or a split, moves the
    table at points that passed earlier. The runs are kept, so this costs no transient.
    """
    pending = [(plan, envelope, grid.population(envelope.index_1, envelope.index_2))
               for plan in plans for envelope in plan.envelopes]
    for round_number in range(REFINE_ROUNDS + 1):
        _simulate(context, [(plan, launch.key, point) for plan, envelope, points in pending
                            for launch in envelope.launches for point in points],
                  f"check{round_number}")
        joined = [(plan, envelope, promote(plan, envelope, points))
                  for plan, envelope, points in pending]
        for plan, envelope, launches in joined:
            if launches:
                log(f"timing {plan.cell} {envelope.arc.name} {envelope.edge}: "
                    f"{len(launches)} side state(s) worst at an unseen point join the grid")
        fill(context, plans, f"join{round_number}")
        splits = []
        for plan, envelope, _ in pending:
            envelope.checked = {}
            try:
                misses = _compare(plan, envelope,
                                  grid.population(envelope.index_1, envelope.index_2))
            except TimingError as error:
                envelope.misses = [str(error)]
                continue
            envelope.misses = [f"at slew {point[0]:g}, load {point[1]:g}: {measure} table "
                               f"{value:.5g}, direct {truth:.5g} from {label}"
                               for point, measure, value, truth, label in misses]
            if misses and round_number < REFINE_ROUNDS:
                splits.append((plan, envelope, sorted({point for point, *_ in misses})))
        if not splits:
            return

        next_pending = []
        for plan, envelope, points in splits:
            before = set(grid.population(envelope.index_1, envelope.index_2))
            envelope.index_1, envelope.index_2 = grid.refine(envelope.index_1, envelope.index_2,
                                                             _cuts(envelope, points))
            log(f"timing {plan.cell} {envelope.arc.name} {envelope.edge}: index grows to "
                f"{len(envelope.index_1)} x {len(envelope.index_2)} after {len(points)} missed "
                "point(s): " + "; ".join(f"{first:g}, {second:g}" for first, second in points))
            next_pending.append((plan, envelope, [
                point for point in grid.population(envelope.index_1, envelope.index_2)
                if point not in before]))
        fill(context, plans, f"refine{round_number}")
        pending = next_pending


def _cuts(envelope, missed):
    """(first, second, axis) cuts for grid.refine from the points that missed in a round.

    A grid-edge midpoint lies off the grid in one axis, which is cut at its coordinate. A
    centre is judged by the edge midpoints of its lower and left edges, held against the
    same table in the same round: an axis whose edge midpoint missed is cut, and both are
    cut where neither missed, because the bend then lies across the cell.
    """
    missed = set(missed)
    cuts = []
    for point in sorted(missed):
        first, second = point
        off_1, off_2 = grid.off_axes(point, envelope.index_1, envelope.index_2)
        if not (off_1 and off_2):
            cuts.append((first, second, 1 if off_1 else 2))
            continue
        low_1 = max(value for value in envelope.index_1 if value <= first)
        low_2 = max(value for value in envelope.index_2 if value <= second)
        first_misses = (first, low_2) in missed
        second_misses = (low_1, second) in missed
        if first_misses or not second_misses:
            cuts.append((first, second, 1))
        if second_misses or not first_misses:
            cuts.append((first, second, 2))
    return cuts


# ============================================================================
# Stage
# ============================================================================

def result_of(plan):
    """Tables per arc, ready for the writer, with checks and the arcs left out."""
    arcs, left_out = [], []
    for arc in plan.arcs:
        tables, problems, checks, sides, energy = {}, [], {}, {}, {}
        mine = [envelope for envelope in plan.envelopes if envelope.arc is arc]
        for envelope in mine:
            problems += envelope.misses
            try:
                for position, kind in enumerate(EDGE_TABLES[envelope.edge]):
                    table = envelope.table(plan.series, position)
                    tables[kind] = {"index_1": table.index_1, "index_2": table.index_2,
                                    "values": table.values}
            except TimingError as error:
                problems.append(str(error))
            try:
                energy[envelope.edge] = energy_table(plan, envelope)
            except TimingError as error:
                problems.append(str(error))
            checks[envelope.edge] = {measure: {"error": error, "limit": limit, "point": list(point)}
                                     for measure, (error, limit, point) in envelope.worst().items()}
            sides[envelope.edge] = {"side_states": len(envelope.launches),
                                    "kept": [launch.label for launch in envelope.kept]}
        item = {"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
                "template": arc.template,
                "timing_sense": timing_sense(arc, {envelope.edge: envelope.launches
                                                   for envelope in mine}),
                "when": arc.when, "sdf_cond": arc.sdf_cond, "tables": tables, "checks": checks,
                "side_states": sides, "energy": energy}
        if problems:
            left_out.append({"key": left_out_key(plan.cell, plan.corner.name, arc.pin,
                                                 arc.timing_type, arc.related, arc.when),
                             "text": f"{plan.cell} {arc.name}: " + "; ".join(problems)})
        else:
            arcs.append(item)
    loads = _loads(arcs)
    return {"cell": plan.cell, "corner": plan.corner.name,
            "template": {"name": plan.template.name, "variables": list(plan.template.variables),
                         "index_1": plan.template.index_1, "index_2": plan.template.index_2},
            "arcs": arcs, "left_out": left_out, "max_capacitance": loads,
            "transients": plan.transients, "cpu_s": plan.cpu_s}


ENERGY_FLOOR_J = 1e-16          # between-point bound of the energy: 5% or 0.1 fJ


def _energy(plan, envelope, point, launches):
    """Event energy (J) of each of launches at point, each with its window (s), start state
    and the number of outputs the edge moves; None where a run is missing.

    The window is that of the run's first length. A run lengthened for a slow output
    integrated longer, so its leakage is taken off short by a few nW times a few ns,
    under 1e-3 of the smallest event energy here.
    """
    vdd = plan.corner.vdd
    found = []
    for launch in launches:
        values = plan.series[launch.key].values.get(point)
        if values is None:
            return None
        wanted = ["q_vdd"] + [_name("f", pin) for pin in launch.start.outputs]
        absent = [name for name in wanted if name not in values]
        if absent:
            raise TimingError(f"{envelope.arc.name} {envelope.edge}: no {', '.join(absent)} in the "
                              f"run of {launch.label} at ({point[0]:g}, {point[1]:g})")
        charged = 0.0
        for pin, level in launch.start.outputs.items():
            final = values[_name("f", pin)]
            charged += point[1] * plan.conventions.load_unit * vdd * max(0.0, final - vdd * level)
        run = make_run(0, launch, point[0], point[1], plan.conventions, vdd, [])
        found.append([-vdd * values["q_vdd"] - charged, (run["stop_ns"] - T1_NS) * 1e-9,
                      launch.start.index, len(launch.outputs)])
    return found


def _mean(items):
    return sum(item[0] for item in items) / len(items)


def worst_energy_centre(table, directs):
    """Of (centre, direct mean energy in J) pairs, the one whose distance from the table's
    interpolation is the largest share of its limit, 5% or 0.1 fJ; None for no pair."""
    worst = None
    for point, direct in directs:
        error = abs(table.lookup(*point) - direct)
        limit = max(grid.RELATIVE * abs(direct), ENERGY_FLOOR_J)
        if worst is None or error / limit > worst["error"] / worst["limit"]:
            worst = {"point": list(point), "table": table.lookup(*point), "direct": direct,
                     "error": error, "limit": limit}
    return worst


def energy_table(plan, envelope):
    """Supply energy (J) less the charge that the supply put on the loads, of every kept
    side state at each point of the delay table's index, with the window (s), its start
    state and the number of outputs the edge moves. Leakage over the window is left for
    timing/power.py to take off, which writes the side states' mean. Each load's maximum
    step is kept beside the index for the step convergence of timing/power.py.

    The mean is also held against the one at every cell centre, as the delay is, within
    5% or 0.1 fJ; the centre whose error is the largest share of its limit is returned
    with it. The delay check ran every side state at every centre, so a centre without
    its runs is an error.
    """
    rows = []
    for first in envelope.index_1:
        row = []
        for second in envelope.index_2:
            items = _energy(plan, envelope, (first, second), envelope.kept)
            if items is None:
                raise TimingError(f"{envelope.arc.name} {envelope.edge}: no run at "
                                  f"({first:g}, {second:g})")
            row.append(items)
        rows.append(row)
    table = grid.Table(list(envelope.index_1), list(envelope.index_2),
                       [[_mean(items) for items in row] for row in rows])
    directs = []
    for point in grid.centres(envelope.index_1, envelope.index_2):
        items = _energy(plan, envelope, point, envelope.kept)
        if items is None:
            raise TimingError(f"{envelope.arc.name} {envelope.edge}: no run at the centre "
                              f"({point[0]:g}, {point[1]:g})")
        directs.append((point, _mean(items)))
    worst = worst_energy_centre(table, directs)
    return {"index_1": list(envelope.index_1), "index_2": list(envelope.index_2),
            "max_step_ps": [step_at(load, plan.conventions) for load in envelope.index_2],
            "values": rows, "check": worst}


def _loads(arcs):
    """Largest load measured on each output."""
    loads = {}
    for item in arcs:
        for table in item["tables"].values():
            loads[item["pin"]] = max(loads.get(item["pin"], 0.0), max(table["index_2"]))
    return loads


def run(context, cells, command="timing", related=None):
    """Delay and slew tables of every output arc of the cells at the written corners.

    With related pins given, only their arcs are characterised again and the
    cell's other arcs are taken from this build's earlier record.
    """
    started = time.monotonic()
    failures, left_out, results = [], [], []
    for name in served_corners(context, "timing"):
        if not cells:
            continue
        corner = context.corners[name]
        earlier = {cell: load(context, cell, name) for cell in cells} if related else {}
        plans = [plan_cell(context, cell, corner, related) for cell in cells]
        rank(context, plans)
        fill(context, plans, "grid")
        check_and_refine(context, plans)
        for plan in plans:
            result = result_of(plan)
            if related:
                kept = [arc for arc in earlier[plan.cell]["arcs"] if arc["related_pin"] not in related]
                result["arcs"] = kept + result["arcs"]
                result["max_capacitance"] = _loads(result["arcs"])
            write_json(context.path("timing", f"{plan.cell}__{name}.json"), result)
            results.append(result)
            failures += plan.failures
            left_out += result["left_out"]
            log(f"timing {plan.cell:18s} {name:16s} {len(result['arcs'])} arcs, "
                f"{plan.transients} transients simulated in {plan.cpu_s:.1f} s ngspice CPU"
                + (f", {len(result['left_out'])} arc(s) left out" if result["left_out"] else ""))
    write_reports(context, results, left_out, command)
    log(f"timing done in {time.monotonic() - started:.1f} s")
    return failures, left_out


# ============================================================================
# Report
# ============================================================================

def _ps(value):
    return f"{value * 1000:.2f} ps"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _arc_rows(result):
    rows = []
    template = result["template"]
    for arc in result["arcs"]:
        name = (f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']}"
                + (f" when {arc['when']}" if arc.get("when") else ""))
        for edge, check in arc["checks"].items():
            delay_kind, slew_kind = EDGE_TABLES[edge]
            table = arc["tables"][delay_kind]
            added = (len(table["index_1"]) - len(template["index_1"]),
                     len(table["index_2"]) - len(template["index_2"]))
            sides = arc["side_states"][edge]
            worst = [f"{_ps(item['error'])} of {_ps(item['limit'])}" for item in
                     (check.get(_name("d", arc["pin"])), check.get(_name("s", arc["pin"])))
                     if item]
            rows.append([name, edge, f"{len(sides['kept'])} of {sides['side_states']}",
                         f"{len(table['index_1'])} x {len(table['index_2'])}",
                         f"+{added[0]} slew, +{added[1]} load" if any(added) else "none",
                         worst[0] if worst else "n/a", worst[1] if len(worst) > 1 else "n/a"])
    return rows


def worst_text(result, kind):
    """The error of a cell's arcs, delay (d) or slew (s), that is the largest share of its
    limit, with its arc and point; n/a where no unseen point was checked."""
    found = [(item["error"] / item["limit"], item, arc, edge)
             for arc in result["arcs"] for edge, check in arc["checks"].items()
             for item in [check.get(_name(kind, arc["pin"]))] if item]
    if not found:
        return "n/a"
    _, item, arc, edge = max(found, key=lambda entry: entry[0])
    point = ", ".join(f"{value:g}" for value in item["point"])
    return (f"{_ps(item['error'])} of {_ps(item['limit'])} "
            f"({arc['related_pin']}->{arc['pin']} {edge} at {point})")


def step_text(result):
    """Range of the maximum time steps over the loads of a cell's tables."""
    steps = [step for arc in result["arcs"] for table in arc.get("energy", {}).values()
             for step in table.get("max_step_ps", [])]
    if not steps:
        return "n/a"
    low, high = min(steps), max(steps)
    return f"{low:.3g} ps" if low == high else f"{low:.3g} to {high:.3g} ps"


def per_transient(cpu_s, transients):
    return f"{cpu_s / transients:.3f} s" if transients else "n/a"


def write_reports(context, results, left_out, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    intro = ("Each delay table holds, at every point, the slowest side state that the arc's when "
             "allows; its slew table holds that side state's slew. Every output is loaded alike, "
             "and the input is a straight ramp whose 20 to 80% time is the index slew. Side states "
             "are ranked at nine points of the kit's index and kept for the whole grid where they "
             "come within 3% of the slowest. At the centre of every cell of the table (off the grid "
             "in both axes, the last intervals included) and at the midpoint of every grid edge "
             "(off the grid in one axis, on a grid line of the other), every side state is run "
             "directly. Where the table misses the slowest delay, or the side states' range of "
             "slews, by more than 5% or 2 ps, points are added to the index: an edge midpoint "
             "splits the interval it lies in, and a centre the interval of each axis whose "
             "lower or left edge midpoint missed, or both where neither did.")
    lines = ["# Delay and slew tables", "", line, "", intro]
    summary = ["## Delay and slew tables", "", line, ""]
    if not results:
        lines += ["", "No timed cell was characterised in this run."]
        summary += ["No timed cell was characterised in this run."]
    cost = []
    for result in results:
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  "The arcs are given below with their side states, index and, for delay and "
                  "slew, the error at the unseen point (cell centre or grid-edge midpoint) that "
                  "is the largest share of its limit.", ""]
        lines += markdown_table(["arc", "edge", "side states kept", "index", "points added",
                         "worst delay error", "worst slew error"], _arc_rows(result))
        cost.append([result["cell"], result["corner"], len(result["arcs"]),
                     result["transients"], step_text(result), f"{result['cpu_s']:.1f} s",
                     per_transient(result["cpu_s"], result["transients"])]
                    + [worst_text(result, kind) for kind in ("d", "s")])
    if results:
        header = ["cell", "corner", "arcs", "transients", "maximum step", "ngspice CPU",
                  "CPU per transient", "worst delay error", "worst slew error"]
        summary += ["The cost of each characterised cell is given below (transients simulated in "
                    "this run, the maximum time step over their loads, and their ngspice CPU; "
                    "cached sessions count zero), with the unseen point whose delay or slew error "
                    "is the largest share of its limit.", ""]
        summary += markdown_table(header, cost)
        lines += ["", "The cost of each cell is given below.", ""]
        lines += markdown_table(header, cost)
    lines += ["", "Arcs left out of the library:", ""] + ([f"- {item['text']} ({item['key']})"
                                                          for item in left_out]
                                                         or ["- none"])
    summary += ["", "Arcs left out of the library: "
                + ("; ".join(item["text"] for item in left_out) or "none") + "."]
    (folder / "timing.md").write_text("\n".join(lines) + "\n")
    (folder / "timing_summary.md").write_text("\n".join(summary) + "\n")


def load(context, cell, corner):
    return read_json(context.path("timing", f"{cell}__{corner}.json"), "timing")
