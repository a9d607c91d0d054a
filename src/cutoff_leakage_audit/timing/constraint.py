# ----------------------------------------------------------------------------
# constraint.py    Setup, hold, recovery, removal and pulse-width searches
# ----------------------------------------------------------------------------

import json
import re
import time
from dataclasses import dataclass, field

from .. import kit as kitmod
from .. import session, shipped, states
from ..context import WRITTEN_CORNERS, log, read_json, run_line, write_json
from ..netlist import read_subckt
from ..states import SwitchNetwork
from . import delay, grid

RECORD = "constraint record 6"

# Liberty's constraint kinds: the constrained edge comes before the related
# one (setup, recovery), after it (hold, removal), or both edges are the
# constrained pin's own (a pulse)
BEFORE     = ("setup_rising", "setup_falling", "recovery_rising", "recovery_falling")
AFTER      = ("hold_rising", "hold_falling", "removal_rising", "removal_falling")
PULSE      = ("min_pulse_width",)
NOT_BUILT  = ("non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising",
              "non_seq_hold_falling", "skew_rising", "skew_falling", "nochange_high_high",
              "nochange_high_low", "nochange_low_high", "nochange_low_low", "minimum_period")
EDGE_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint"}
VARIABLES  = ("constrained_pin_transition", "related_pin_transition")

# Pass criterion: the right value stored and each output's delay from the
# launching edge within 10% of the delay with the other edge far away
PUSHOUT = 0.10

# Search: ends when the interval is 0.5 ps wide; a window that does not hold
# is widened this many times, each four times wider, before it is an error
RESOLUTION_NS  = 0.0005
MAX_HALVINGS   = 24
WIDENINGS      = 3
HALF_WIDTH_NS  = 0.008          # least half-width of a predicted window
HALF_SHARE     = 0.10           # and this share of the step from the nearest result
EDGE_SHARE     = 0.4            # or of the slew step, with one neighbour known
PULSE_FLOOR_NS = 0.001          # a pulse is never narrower than this
MISSED         = "missed"       # a confirmed bound whose end did not hold
UPPER          = "upper"        # a window to run at its upper end alone

# Trial transient
PAD_NS        = 0.05            # before the first ramp starts
SETTLE_NS     = 0.1             # after the last deadline, before the stored value is read
STAY_NS       = 1.5             # after the last edge, where no output may move
REF_WINDOW_NS = 1.5             # after the launching ramp, in a reference run
MAX_STEP_PS   = 10.0            # also on slow ramps: a 1% step gave 3 ps of delay noise
LOAD_PF       = 0.001           # every output, as in the smallest delay-table load

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(?:\s|$)")
_ECHO = re.compile(r"^ngspice \d+ -> ")
_NO_CROSSING = (re.compile(r"^Error: measure\s+(\w+)\s+when\(WHEN\) : out of interval$"),
                re.compile(r"^meas tran (\w+) when .* failed!$"))


class ConstraintError(Exception):
    """A constraint that cannot be characterised; the message names it."""


class BracketError(ConstraintError):
    """A search whose window does not hold after its widenings."""


# ============================================================================
# Kit's constraint arcs
# ============================================================================

@dataclass
class Check:
    pin: str                    # constrained pin
    related: str
    timing_type: str
    when: str | None
    sdf_cond: str | None
    edges: list                 # "rise" and or "fall": the constrained pin's edge (pulse: first)
    template: str

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.related}" + (f" when {self.when}" if self.when else "")


def kit_checks(liberty_path, cell):
    """Constraint arcs the kit lists for the cell, and the kinds this tool does not build."""
    library = shipped.read_library(liberty_path)
    group = library.get_group("cell", cell)
    if group is None:
        raise ConstraintError(f"{liberty_path}: no cell {cell}")
    found, skipped = [], []
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            timing_type = shipped.text(timing["timing_type"])
            if timing_type not in BEFORE + AFTER + PULSE:
                if timing_type in NOT_BUILT:
                    skipped.append(f"{cell} {name} {timing_type} {shipped.text(timing['related_pin'])}")
                continue
            tables = {table.group_name: table for table in timing.groups}
            edges = [edge for edge, kind in EDGE_TABLE.items() if kind in tables]
            if not edges:
                raise ConstraintError(f"{cell} {name}: a {timing_type} arc without tables")
            template = str(tables[EDGE_TABLE[edges[0]]].args[0]).strip('"')
            found.append(Check(name, shipped.text(timing["related_pin"]), timing_type,
                               shipped.text(timing["when"]), shipped.text(timing["sdf_cond"]), edges, template))
    return found, skipped


def templates(liberty_path):
    """Table templates of the header: name -> name, variables and indices (one or two)."""
    library = shipped.read_library(liberty_path)
    found = {}
    for group in library.get_groups("lu_table_template"):
        name = str(group.args[0]).strip('"')
        found[name] = {"name": name,
                       "variables": [shipped.text(group[key]) for key in ("variable_1", "variable_2")
                                     if group[key] is not None],
                       "indices": [shipped.numbers(group[key]) for key in ("index_1", "index_2")
                                   if group[key] is not None]}
    return found


# ============================================================================
# Side states: held states from which the two edges decide a stored value
# ============================================================================

@dataclass
class Edge:
    pin: str
    rising: bool


@dataclass
class Scenario:
    """One side state of one constraint table.

    edges[0] and edges[1] are in the order that x measures: x is the time
    from the 50% point of edges[0] to that of edges[1]. The right outcome is
    that of the order the constraint demands, whose output edges are launched
    by edges[launch].
    """
    check: Check
    edge: str
    start: object               # states.State
    edges: list                 # two Edge
    launch: int
    before_launch: object       # held state just before the launching edge
    final: dict                 # output -> level of the right outcome
    changing: dict              # output -> True where it rises at the launch

    @property
    def label(self):
        return self.start.label

    def spec(self):
        return {"start": self.start.index, "before_launch": self.before_launch.index,
                "edges": [[edge.pin, edge.rising] for edge in self.edges],
                "launch": self.launch, "final": self.final, "changing": self.changing}


def _arrive(network, cell_states, state, inputs):
    """The held state reached from state after an input change, or None."""
    values = network.propagate(inputs, state.nodes)
    if values is None:
        return None
    arrived = [other for other in cell_states.states if other.inputs == inputs
               and all(values[node] == level for node, level in other.storage.items())]
    return arrived[0] if len(arrived) == 1 else None


def _apply(network, cell_states, state, edge):
    level = 1 if edge.rising else 0
    if state.inputs[edge.pin] == level:
        return None
    return _arrive(network, cell_states, state, {**state.inputs, edge.pin: level})


def scenarios(network, cell_states, check, edge):
    """Side states of one constraint table: the order of its two edges decides the outcome."""
    when = shipped.parse_expr(check.when) if check.when else None
    rising = edge == "rise"
    constrained = Edge(check.pin, rising)
    if check.timing_type in PULSE:
        pair = [constrained, Edge(check.pin, not rising)]
    else:
        related = Edge(check.related, check.timing_type.endswith("_rising"))
        pair = [constrained, related] if check.timing_type in BEFORE else [related, constrained]
    right_first = pair[0]
    found = []
    for start in cell_states.states:
        if when is not None and not when.eval(start.visible):
            continue
        middle = _apply(network, cell_states, start, right_first)
        if middle is None:
            continue
        end = _apply(network, cell_states, middle, pair[1])
        if end is None or end.outputs == start.outputs and check.timing_type not in AFTER:
            continue
        if check.timing_type not in PULSE:
            # The wrong order must store otherwise, or the constraint decides nothing
            other = _apply(network, cell_states, start, pair[1])
            wrong = other and _apply(network, cell_states, other, pair[0])
            if wrong is not None and wrong.outputs == end.outputs:
                continue
        moved_first = {pin: bool(level) for pin, level in middle.outputs.items()
                       if level != start.outputs[pin]}
        moved_second = {pin: bool(level) for pin, level in end.outputs.items()
                        if level != middle.outputs[pin]}
        if moved_first and moved_second:
            continue
        launch = 1 if moved_second else 0
        if check.timing_type in AFTER and not moved_first and not moved_second:
            launch = 0
        found.append(Scenario(check, edge, start, pair, launch,
                              middle if launch == 1 else start, dict(end.outputs),
                              moved_second or moved_first))
    # Hold and removal: where some side state moves an output, those are the
    # side states; the ones that only keep their value are used where none does
    if check.timing_type in AFTER and any(item.changing for item in found):
        found = [item for item in found if item.changing]
    return found


# ============================================================================
# Trials: waveforms, measures and the pass criterion
# ============================================================================

def pwl(levels, edges):
    """PWL parameters of one input: (l0, l1, l2, ta, tb, tc, td) in V fractions and ns.

    edges lists (start, end, level) of at most two ramps. A second ramp that
    starts before the first ends cuts it: the two lines meet at a peak.
    """
    l0 = levels
    if not edges:
        return (l0, l0, l0, 0.001, 0.002, 0.003, 0.004)
    (ta, tb, l1), *rest = edges
    if not rest:
        return (l0, l1, l1, ta, tb, tb + 0.001, tb + 0.002)
    (tc, td, l2), = rest
    if tc < tb:
        rise_a = (l1 - l0) / (tb - ta)
        rise_c = (l2 - l1) / (td - tc)
        meet = (l1 - l0 + rise_a * ta - rise_c * tc) / (rise_a - rise_c)
        peak = l0 + rise_a * (meet - ta)
        return (l0, peak, l2, ta, meet, meet + 1e-6, td)
    if tc - tb < 1e-6:
        tc = tb + 1e-6
    return (l0, l1, l2, ta, tb, tc, td)


def layout(scenario, x, ramps):
    """50% times of the two edges (ns) for a trial at x, and each ramp's start."""
    first = PAD_NS + max(ramps[0] / 2, ramps[1] / 2 - x)
    return [first, first + x]


def _safe(pin):
    return re.sub(r"\W", "_", pin).lower()


class Drive:
    """Inputs and held state of a session as last sent.

    A new held state needs alterparam and a reset, which costs about a third of a short
    transient, so trials from the same held state only alter the sources that change.
    """

    def __init__(self, inputs, vdd, temp):
        self.inputs, self.vdd, self.temp = inputs, vdd, temp
        self.initial, self.waves = None, {}

    def lines(self, initial, waves):
        if initial != self.initial:
            self.initial, self.waves = dict(initial), dict(waves)
            lines = [line for pin in self.inputs for line in _alter(pin, waves[pin])]
            lines += [f"alterparam {name.lower()}={value}" for name, value in initial.items()]
            return lines + ["reset", f"option temp={self.temp:g}"]
        lines = []
        for pin in self.inputs:
            if waves[pin] != self.waves.get(pin):
                lines.append(_source(pin, waves[pin], self.vdd))
                self.waves[pin] = waves[pin]
        return lines


def _source(pin, params, vdd):
    """alter line of one input's PWL, from the same parameters as the deck's."""
    l0, l1, l2, ta, tb, tc, td = params
    points = [(0.0, l0), (ta, l0), (tb, l1), (tc, l1), (td, l2)]
    text = " ".join(f"{time:.9g}n {level * vdd:.9g}" for time, level in points)
    return f"alter @V{pin}[pwl] = [ {text} ]"


def trial_commands(scenario, x, ramps, refs, conventions, drive, initial, outputs):
    """Source, tran and meas lines of one trial; also its stop and launch times (ns)."""
    times = layout(scenario, x, ramps)
    vdd = drive.vdd
    by_pin = {}
    for edge, centre, ramp in zip(scenario.edges, times, ramps):
        by_pin.setdefault(edge.pin, []).append((centre - ramp / 2, centre + ramp / 2,
                                                1 if edge.rising else 0))
    waves = {pin: pwl(scenario.start.inputs[pin], sorted(by_pin.get(pin, [])))
             for pin in drive.inputs}
    lines = drive.lines(initial, waves)
    launch_time = times[scenario.launch]
    last_end = max(centre + ramp / 2 for centre, ramp in zip(times, ramps))
    if scenario.changing:
        # The stored value is read once a clock-to-output time has passed after the
        # last edge too, because a cell disturbed at the margin can fall back late
        late = (1 + PUSHOUT) * max(refs[pin] for pin in scenario.changing)
        stop = max(launch_time, last_end) + late + SETTLE_NS
    else:
        stop = last_end + STAY_NS
    lines.append(f"tran 1p {stop:.6g}n 0 {MAX_STEP_PS:g}p")
    start = launch_time - ramps[scenario.launch] / 2
    for pin in outputs:
        safe = _safe(pin)
        if pin in scenario.changing:
            edge = "rise" if scenario.changing[pin] else "fall"
            lines.append(f"meas tran x_{safe} when v({pin})={vdd * conventions.output_threshold[edge]:.6g} "
                         f"{edge}=1 td={start:.6g}n")
        else:
            kind = "max" if scenario.final[pin] == 0 else "min"
            lines.append(f"meas tran m_{safe} {kind} v({pin}) from=0 to={stop:.6g}n")
        lines.append(f"meas tran f_{safe} find v({pin}) at={stop - 0.001:.6g}n")
    return lines, {"stop": stop, "launch": launch_time}


def _alter(pin, params):
    """alterparam lines of one input; typed commands keep their case, the deck's names do not."""
    names = ("l0", "l1", "l2", "ta", "tb", "tc", "td")
    return [f"alterparam {name}_{pin.lower()}={value:.9g}" + ("n" if name.startswith("t") else "")
            for name, value in zip(names, params)]


def read_measures(lines, sent):
    """Values printed by meas; names whose crossing was not found; and the first error line."""
    values, missing = {}, set()
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if _ECHO.match(stripped):
            if _ECHO.sub("", stripped) not in sent:
                return values, missing, f"unexpected echo: {stripped}"
            continue
        crossing = next((pattern.match(stripped) for pattern in _NO_CROSSING
                         if pattern.match(stripped)), None)
        if crossing and crossing.group(1).lower().startswith("x_"):
            missing.add(crossing.group(1).lower())
            continue
        if session.ERROR_LINE.search(stripped):
            return values, missing, stripped
        match = _VALUE.match(stripped)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, missing, None


def judge(scenario, measured, missing, times, refs, vdd, conventions):
    """True where the trial stored the right value in time; the reason where not.

    A garbled or incomplete set of measures raises ConstraintError.
    """
    for pin, level in scenario.final.items():
        safe = _safe(pin)
        name = f"f_{safe}"
        if name not in measured:
            raise ConstraintError(f"no value of {name} was printed")
        edge = "rise" if level else "fall"
        threshold = vdd * conventions.output_threshold[edge]
        if pin in scenario.changing:
            name = f"x_{safe}"
            if name in missing:
                return False, f"{pin} did not move"
            if name not in measured:
                raise ConstraintError(f"no value of {name} was printed")
            late = (measured[name] * 1e9 - times["launch"]) - (1 + PUSHOUT) * refs[pin]
            if late > 0:
                return False, f"{pin} {late * 1000:.2f} ps late"
        else:
            name = f"m_{safe}"
            if name not in measured:
                raise ConstraintError(f"no value of {name} was printed")
            if (measured[name] > threshold) != bool(level):
                return False, f"{pin} was disturbed"
        if (measured[f"f_{safe}"] > threshold) != bool(level):
            return False, f"{pin} stored the wrong value"
    return True, "stored in time"


# ============================================================================
# Search
# ============================================================================

def search(trial, low, high, floor=None, resolution=RESOLUTION_NS, halvings=MAX_HALVINGS,
           widenings=WIDENINGS):
    """Least passing x, to resolution, by bisection of a confirmed window.

    trial(x) is True where the cell passes; passing is taken to hold for every
    larger x. Returns (value, trials). The window's ends are run first: an end
    that does not hold moves outward, four times the width each time, and
    after `widenings` moves the search fails by name.
    """
    runs = []

    def run(x):
        verdict = trial(x)
        runs.append((x, verdict))
        return verdict

    if not high > low:
        raise ConstraintError(f"window {low:g} to {high:g} is empty")
    width = high - low
    moved = 0
    low_failed = False
    while not run(high):
        if moved == widenings:
            raise BracketError(f"the upper end {high * 1000:.2f} ps still fails after "
                               f"{widenings} widenings")
        low, high, moved, width = high, high + 4 * width, moved + 1, 4 * width
        low_failed = True

    # A failed upper end is the new lower end, and is not run again
    moved = 0
    while not low_failed and run(low):
        if moved == widenings or (floor is not None and low <= floor):
            raise BracketError(f"the lower end {low * 1000:.2f} ps still passes after "
                               f"{moved} widenings")
        high, low, moved, width = low, low - 4 * width, moved + 1, 4 * width
        if floor is not None:
            low = max(low, floor)
    for _ in range(halvings):
        if high - low <= resolution:
            return high, runs
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    if high - low <= resolution:
        return high, runs
    raise ConstraintError(f"{halvings} halvings left {(high - low) * 1000:.2f} ps, "
                          f"more than {resolution * 1000:g} ps")


def predict(index_1, index_2, known, point):
    """Window centre and half-width for a point, from results already found.

    Inside a full table of known values it is the table's interpolation;
    otherwise an extrapolation from the nearest known points of its row and
    column. Returns None where nothing is known.
    """
    first, second = point
    if index_2 is None:
        line = sorted(item for item in known.items())
        if not line:
            return None
        if len(line) >= 2 and line[0][0][0] <= first <= line[-1][0][0]:
            xs = [item[0][0] for item in line]
            ys = [item[1] for item in line]
            value = _line(xs, ys, first)
            return value, _half(value - min(ys, key=lambda y: abs(y - value)), value)
        nearest = sorted(line, key=lambda item: abs(item[0][0] - first))[:2]
        if len(nearest) == 1:
            return nearest[0][1], _half(nearest[0][1], nearest[0][1])
        (x0, y0), (x1, y1) = [(item[0][0], item[1]) for item in nearest]
        value = y0 + (y1 - y0) * (first - x0) / (x1 - x0)
        return value, _half(value - y0, value)
    full = all((a, b) in known for a in index_1 for b in index_2)
    if full and index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]:
        table = grid.Table(index_1, index_2, [[known[(a, b)] for b in index_2] for a in index_1])
        value = table.lookup(first, second)
        return value, max(HALF_WIDTH_NS, grid.bound(value))
    row = sorted(((b, value) for (a, b), value in known.items() if a == first),
                 key=lambda item: abs(item[0] - second))
    column = sorted(((a, value) for (a, b), value in known.items() if b == second),
                    key=lambda item: abs(item[0] - first))
    if row and column:
        b0, v_row = row[0]
        a0, v_col = column[0]
        if (a0, b0) in known:
            value = v_row + v_col - known[(a0, b0)]
            return value, _half(value - v_row, value)
    for items, coordinate in ((row, second), (column, first)):
        if len(items) >= 2:
            (c0, v0), (c1, v1) = items[:2]
            value = v0 + (v1 - v0) * (coordinate - c0) / (c1 - c0)
            return value, _half(value - v0, value)
    if row or column:
        # One neighbour: the constraint moves by up to about half the ramps' change
        (coordinate, value), other = (row[0], second) if row else (column[0], first)
        return value, max(_half(0.1, value), EDGE_SHARE * abs(other - coordinate))
    return None


def _line(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def _half(step, value):
    return max(HALF_WIDTH_NS, HALF_SHARE * abs(step), 0.02 * abs(value))


def first_window(scenario, ramps):
    """Window of a search with nothing known: the two ramps and a clock-to-output's span."""
    span = ramps[0] + ramps[1]
    if scenario.check.timing_type in PULSE:
        return PULSE_FLOOR_NS, span + 1.0
    return -span - 0.3, span + 1.0


# ============================================================================
# Sessions: one ngspice process per side state of a table
# ============================================================================

REF_EXTENSIONS = 2
RECORD_SPEC = {"cell": str, "corner": str, "searches": [{"point": list,
                                                        "value": (int, float, str, type(None)),
                                                        "trials": int, "error": type(None)}],
               "transients": int, "error": type(None)}


def _ramps(job, point):
    """Full ramps (ns) of the scenario's two edges at an index point."""
    conventions, scenario = job["conventions"], job["scenario"]
    ramps = []
    for edge in scenario.edges:
        slew = point[0] if edge.pin == scenario.check.pin else point[1]
        ramps.append(conventions.ramp(slew, "rise" if edge.rising else "fall") * conventions.time_unit / 1e-9)
    return ramps


def _initial(state, nodes):
    storage = {**state.storage, **state.outputs}
    return {node["param"]: storage[node["name"]] for node in nodes}


def reference(pipe, job, ramp, nodes):
    """Delay (ns) of each output the launching edge moves, with the other edge far away."""
    scenario, conventions, corner = job["scenario"], job["conventions"], job["corner"]
    start = scenario.before_launch
    edge = scenario.edges[scenario.launch]
    centre = PAD_NS + ramp / 2
    for extension in range(REF_EXTENSIONS + 1):
        stop = centre + ramp / 2 + REF_WINDOW_NS * 2 ** extension
        ramps = [(centre - ramp / 2, centre + ramp / 2, 1 if edge.rising else 0)]
        waves = {pin: pwl(start.inputs[pin], ramps if pin == edge.pin else [])
                 for pin in job["cell_states"].inputs}
        lines = job["drive"].lines(_initial(start, nodes), waves)
        lines.append(f"tran 1p {stop:.6g}n 0 {MAX_STEP_PS:g}p")
        for pin, rises in scenario.changing.items():
            kind = "rise" if rises else "fall"
            lines.append(f"meas tran x_{_safe(pin)} when v({pin})="
                         f"{corner.vdd * conventions.output_threshold[kind]:.6g} {kind}=1 "
                         f"td={centre - ramp / 2:.6g}n")
        values, missing, error = read_measures(pipe.send(lines), lines)
        job["transients"] += 1
        if error:
            raise ConstraintError(f"reference run: {error}")
        if missing:
            continue
        found = {}
        for pin in scenario.changing:
            name = f"x_{_safe(pin)}"
            if name not in values:
                raise ConstraintError(f"reference run: no value of {name} was printed")
            found[pin] = values[name] * 1e9 - centre
        return found
    raise ConstraintError(f"reference run: {', '.join(sorted(missing))} did not cross "
                          f"within {REF_WINDOW_NS * 2 ** REF_EXTENSIONS:g} ns")


def characterise(job):
    """Worker entry: the searches of one side state of one table, in one ngspice session."""
    cell_states, corner, scenario = job["cell_states"], job["corner"], job["scenario"]
    netlist_text = job["netlist"].read_text()
    nodes = delay.initial_nodes(cell_states)
    deck = session.render(
        "constraint.sp", cell=cell_states.cell, corner=corner, kit_version=job["kit_version"],
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp",
        inputs=cell_states.inputs, outputs=cell_states.outputs, ports=cell_states.ports,
        initial_nodes=nodes)
    spec = {"check": scenario.check.name, "edge": scenario.edge, "scenario": scenario.spec(),
            "points": job["points"], "known": sorted([list(point), value]
                                                     for point, value in job["known"].items()),
            "index": [job["index_1"], job["index_2"]],
            "settings": [PUSHOUT, RESOLUTION_NS, MAX_HALVINGS, WIDENINGS, HALF_WIDTH_NS,
                         HALF_SHARE, EDGE_SHARE, PAD_NS, SETTLE_NS, STAY_NS, REF_WINDOW_NS, MAX_STEP_PS,
                         LOAD_PF]}
    key = deck + "* job " + json.dumps(spec, sort_keys=True) + "\n"
    hit = session.cached(job["build"], key, RECORD, RECORD_SPEC)
    if hit is not None:
        hit["cached"] = True
        return hit
    run_dir = job["build"] / "run" / f"{cell_states.cell}__{corner.name}__{job['tag']}"
    job["transients"] = 0
    searches, error = [], None
    with session.Pipe(deck, run_dir, job["root"], {"cell.sp": job["netlist"]}) as pipe:
        try:
            void = session.first_error("\n".join(line for line in pipe.loading
                                                  if not _ECHO.match(line.strip())))
            if void:
                raise ConstraintError(f"loading the deck: {void}")
            pipe.send([f"alterparam load={LOAD_PF:g}p"])
            job["drive"] = Drive(cell_states.inputs, corner.vdd, corner.temp)
            known = dict(job["known"])

            # References first, so that the trials share one held state
            refs, failed = {}, {}
            for point in [tuple(item) for item in job["points"]]:
                launch_ramp = _ramps(job, point)[scenario.launch]
                if scenario.changing and launch_ramp not in refs and launch_ramp not in failed:
                    try:
                        refs[launch_ramp] = reference(pipe, job, launch_ramp, nodes)
                    except ConstraintError as problem:
                        failed[launch_ramp] = problem
            for point in [tuple(item) for item in job["points"]]:
                ramps = _ramps(job, point)
                launch_ramp = ramps[scenario.launch]
                try:
                    if launch_ramp in failed:
                        raise failed[launch_ramp]
                    ref = refs.get(launch_ramp, {})
                    value, runs = _search_point(pipe, job, point, ramps, ref, nodes, known)
                    if isinstance(value, float):
                        known[point] = value
                    searches.append({"point": list(point), "value": value, "trials": len(runs),
                                     "error": None})
                except ConstraintError as problem:
                    searches.append({"point": list(point), "value": 0.0, "trials": 0,
                                     "error": f"{scenario.check.name} {scenario.edge} from "
                                              f"{scenario.label} at {_point_text(point)}: {problem}"})
        except session.SessionError as problem:
            error = str(problem)
        code, cpu = pipe.close()
    if code != 0 and not error:
        error = f"ngspice exited with code {code}; see {run_dir / 'deck.log'}"
    result = {"cell": cell_states.cell, "corner": corner.name, "command": pipe.command,
              "deck_sha256": session.deck_key(key), "cpu_s": cpu, "transients": job["transients"],
              "searches": searches, "error": error, "cached": False}
    if not error and not any(item["error"] for item in searches):
        session.store(job["build"], key, result, RECORD)
    return result


def _point_text(point):
    return ", ".join(f"{value:g}" for value in point if value is not None)


def _search_point(pipe, job, point, ramps, ref, nodes, known):
    scenario, conventions, corner = job["scenario"], job["conventions"], job["corner"]
    cell_states = job["cell_states"]
    initial = _initial(scenario.start, nodes)
    window = job.get("windows", {}).get(tuple(point))
    confirm = False
    if window is None:
        guess = predict(job["index_1"], job["index_2"], known, point)
        if guess is None:
            window = first_window(scenario, ramps)
        else:
            window = (guess[0] - guess[1], guess[0] + guess[1])
    else:
        window, confirm = window[:2], window[2]
    floor = PULSE_FLOOR_NS if scenario.check.timing_type in PULSE else None
    low = window[0] if floor is None else max(window[0], floor)

    def trial(x):
        lines, times = trial_commands(scenario, x, ramps, ref, conventions, job["drive"], initial,
                                      cell_states.outputs)
        values, missing, error = read_measures(pipe.send(lines), lines)
        job["transients"] += 1
        if error:
            raise ConstraintError(f"trial at {x * 1000:.2f} ps: {error}")
        verdict, _ = judge(scenario, values, missing, times, ref, corner.vdd, conventions)
        return verdict

    # A bound to confirm: both ends hold, and no number inside is needed; an end that
    # does not hold is a miss, which adds points whatever the number
    if confirm == UPPER:
        verdict = trial(window[1])
        return (None if verdict else MISSED), [verdict]
    if confirm:
        verdicts = [trial(window[1])]
        if verdicts[0]:
            verdicts.append(trial(low))
        return (None if verdicts[0] and not verdicts[-1] else MISSED), verdicts
    return search(trial, low, window[1], floor)


# ============================================================================
# Tables of cells
# ============================================================================

GATE_ROUNDS = 4


@dataclass
class TablePlan:
    """One constraint table: the slowest of its side states at every point."""
    check: Check
    edge: str
    scenarios: list
    index_1: list
    index_2: list | None        # None for a pulse width's one index
    values: dict = field(default_factory=dict)      # scenario number -> {point: ns}
    gate: dict = field(default_factory=dict)        # point -> (direct, table, error, limit)
    problems: list = field(default_factory=list)
    added: int = 0
    kept: list | None = None    # side states run over the grid; all where None
    covered: set = field(default_factory=set)       # (side state, point) held below the table
    trials: int = 0             # transients of its searches in this run, references aside

    @property
    def name(self):
        return f"{self.check.name} {EDGE_TABLE[self.edge]}"

    def points(self):
        if self.index_2 is None:
            return [(first, None) for first in self.index_1]
        return [(first, second) for first in self.index_1 for second in self.index_2]

    @property
    def running(self):
        return list(range(len(self.scenarios))) if self.kept is None else self.kept

    def value(self, point):
        found = [self.values.get(number, {}).get(point) for number in self.running]
        if any(item is None for item in found):
            return None
        return max(found)

    def table(self):
        """grid.Table of the slowest side state; a pulse width's one index is doubled."""
        if self.index_2 is None:
            row = [self.value(point) for point in self.points()]
            if any(item is None for item in row):
                raise ConstraintError(f"{self.name}: a point has no number")
            return grid.Table(list(self.index_1), [0.0, 1.0], [[item, item] for item in row])
        rows = []
        for first in self.index_1:
            row = [self.value((first, second)) for second in self.index_2]
            if any(item is None for item in row):
                raise ConstraintError(f"{self.name}: a point has no number")
            rows.append(row)
        return grid.Table(list(self.index_1), list(self.index_2), rows)

    def lookup(self, point):
        return self.table().lookup(point[0], 0.0 if point[1] is None else point[1])

    def rank_point(self):
        return (self.index_1[1], None if self.index_2 is None else self.index_2[1])

    @property
    def others(self):
        return [which for which in range(len(self.scenarios)) if which not in self.running]

    def gate_points(self):
        """Unseen points: the centre of every cell, off the grid in both axes and in the
        last interval too. The first cell's centre, where the tables bend most, is searched
        to 0.5 ps; the others have their bound confirmed by a run at each end."""
        if self.index_2 is None:
            return [((a + b) / 2, None) for a, b in zip(self.index_1, self.index_1[1:])]
        return grid.centres(self.index_1, self.index_2)

    def searched(self, point):
        first = (self.index_1[0] + self.index_1[1]) / 2
        if abs(point[0] - first) > 1e-12:
            return False
        return self.index_2 is None or abs(point[1] - (self.index_2[0] + self.index_2[1]) / 2) < 1e-12


@dataclass
class CellPlan:
    cell: str
    corner: object
    cell_states: object
    netlist: object
    conventions: object
    tables: list
    skipped: list
    templates: list
    failures: list = field(default_factory=list)
    transients: int = 0
    cpu_s: float = 0.0
    searches: int = 0


def check_template(template, pulse, where):
    """The template binds index_1 to the constrained pin's slew and index_2 to the related
    pin's, as the searches read them; a pulse width has index_1 alone."""
    wanted = list(VARIABLES[:1 if pulse else 2])
    if template["variables"] != wanted or len(template["indices"]) != len(wanted):
        raise ConstraintError(f"{where}: template {template['name']} has variables "
                              f"{template['variables']} over {len(template['indices'])} "
                              f"indices, expected {wanted}")


def plan_cell(context, cell, corner):
    cell_states = states.load(context, cell)
    netlist = context.netlist(cell)
    network = SwitchNetwork(read_subckt(netlist, cell))
    checks, skipped = kit_checks(corner.liberty, cell)
    if not checks:
        raise ConstraintError(f"{cell}: the kit's Liberty lists no constraint")
    found = templates(corner.liberty)
    tables = []
    for check in checks:
        if check.template not in found:
            raise ConstraintError(f"{cell} {check.name}: template {check.template} is not in the header")
        indices = found[check.template]["indices"]
        pulse = check.timing_type in PULSE
        check_template(found[check.template], pulse, f"{cell} {check.name}")
        for edge in check.edges:
            items = scenarios(network, cell_states, check, edge)
            if not items:
                raise ConstraintError(f"{cell}: no held state is decided by {check.name} {edge}")
            tables.append(TablePlan(check, edge, items, list(indices[0]),
                                    None if pulse else list(indices[1])))
    used = [found[name] for name in sorted({check.template for check in checks})]
    return CellPlan(cell, corner, cell_states, netlist,
                    delay.read_conventions(kitmod.read_header(corner.liberty)), tables, skipped, used)


def _run(context, wanted, tag):
    """wanted: (plan, table, scenario number, points, windows); results go into the tables."""
    version = kitmod.kit_version(context.root)
    jobs = []
    for number, (plan, table, which, points, windows) in enumerate(wanted):
        jobs.append({"root": context.root, "build": context.build, "cell_states": plan.cell_states,
                     "corner": plan.corner, "netlist": plan.netlist, "kit_version": version,
                     "conventions": plan.conventions, "scenario": table.scenarios[which],
                     "index_1": table.index_1, "index_2": table.index_2,
                     "known": dict(table.values.get(which, {})), "points": [list(p) for p in points],
                     "windows": windows, "tag": f"constraint_{tag}_{number}"})
    found = []
    for (plan, table, which, points, _), result in zip(wanted, session.run_pool(characterise, jobs,
                                                                               context.jobs)):
        if not result.get("cached"):
            plan.transients += result["transients"]
            plan.cpu_s += result["cpu_s"]
        plan.searches += len(result["searches"])
        if not result.get("cached"):
            table.trials += sum(item["trials"] for item in result["searches"])
        if result.get("error"):
            plan.failures.append(f"{plan.cell} {table.name}: {result['error']}")
        for item in result["searches"]:
            point = tuple(item["point"])
            if item["error"]:
                table.problems.append(item["error"])
            else:
                table.values.setdefault(which, {})[point] = item["value"]
                found.append((table, which, point, item["value"]))
    return found


def fill(context, plans, tag):
    wanted = []
    for plan in plans:
        for table in plan.tables:
            for which in table.running:
                points = [point for point in table.points()
                          if point not in table.values.get(which, {})]
                if points:
                    wanted.append((plan, table, which, points, {}))
    _run(context, wanted, tag)


def cover(context, plans, tag):
    """Side states that ranking dropped must pass at the table's value at every grid point.

    One run each, at the table's value; a side state that fails there joins the kept ones
    and is searched over the whole grid, until none fails.
    """
    for round_number in range(max(len(table.scenarios) for plan in plans
                                  for table in plan.tables)):
        wanted = []
        for plan in plans:
            for table in plan.tables:
                if table.problems:
                    continue
                for which in table.others:
                    points = [point for point in table.points()
                              if (which, point) not in table.covered]
                    windows = {point: (table.value(point) - RESOLUTION_NS, table.value(point),
                                       UPPER) for point in points}
                    if points:
                        wanted.append((plan, table, which, points, windows))
        if not wanted:
            return
        joined = set()
        cells = {id(table): plan.cell for plan in plans for table in plan.tables}
        for table, which, point, value in _run_gate(context, wanted, f"{tag}_{round_number}"):
            table.covered.add((which, point))
            if value == MISSED and (id(table), which) not in joined:
                joined.add((id(table), which))
                table.kept = sorted(table.running + [which])
                log(f"constraint {cells[id(table)]} {table.name}: side state "
                    f"{table.scenarios[which].label} exceeds the table at {_point_text(point)} "
                    "and joins the grid")
        if not joined:
            return
        fill(context, plans, f"{tag}_join{round_number}")


RANK_MARGIN = 0.03


def rank(context, plans):
    """Side states kept for the grid: within 3% or 2 ps of the largest at the second point
    of each index."""
    wanted = []
    for plan in plans:
        for table in plan.tables:
            if len(table.scenarios) > 1:
                wanted += [(plan, table, which, [table.rank_point()], {})
                           for which in range(len(table.scenarios))]
    _run(context, wanted, "rank")
    for plan in plans:
        for table in plan.tables:
            if len(table.scenarios) < 2:
                continue
            point = table.rank_point()
            found = {which: table.values.get(which, {}).get(point)
                     for which in range(len(table.scenarios))}
            if any(value is None for value in found.values()):
                continue
            table.kept = keep(found)


def keep(found):
    """Side states within 3% or 2 ps of the largest value, by number."""
    top = max(found.values())
    return sorted(which for which, value in found.items()
                  if value >= top - max(grid.ABSOLUTE, RANK_MARGIN * abs(top)))


def _windows(table, which, points, confirm):
    """Windows at points: one side state's own table there, plus and minus its bound."""
    own = TablePlan(table.check, table.edge, [table.scenarios[which]], table.index_1,
                    table.index_2, {0: table.values[which]})
    windows = {}
    for point in points:
        centre = own.lookup(point)
        half = max(HALF_WIDTH_NS, grid.bound(centre))
        windows[point] = (centre - half, centre + half, confirm(point))
    return windows


def check_and_refine(context, plans):
    """Direct searches at unseen points against each table; points added where one misses."""
    pending = [(plan, table, table.gate_points()) for plan in plans for table in plan.tables]
    for round_number in range(GATE_ROUNDS + 1):
        wanted = []
        for plan, table, points in pending:
            if table.problems:
                continue
            for which in table.running:
                windows = _windows(table, which, points, lambda point: not table.searched(point))
                wanted.append((plan, table, which, points, windows))

            # Side states that ranking dropped must pass at the table's upper bound
            for which in table.others:
                windows = {}
                for point in points:
                    top = table.lookup(point) + grid.bound(table.lookup(point))
                    windows[point] = (top - RESOLUTION_NS, top, UPPER)
                wanted.append((plan, table, which, points, windows))
        direct, dropped = {}, {}
        for table, which, point, value in _run_gate(context, wanted, f"gate{round_number}"):
            if which in table.running:
                direct.setdefault((id(table), point), {})[which] = value
            elif value == MISSED:
                dropped.setdefault(id(table), set()).add(which)

        # A dropped side state above a table joins it, and the whole table is gated again
        regated = []
        for plan, table, points in pending:
            if not dropped.get(id(table)):
                continue
            table.kept = sorted(set(table.running) | dropped[id(table)])
            table.gate = {}
            log(f"constraint {plan.cell} {table.name}: {len(dropped[id(table)])} side "
                "state(s) above the table between its points join the grid")
            if round_number == GATE_ROUNDS:
                table.problems.append(f"{table.name}: side states joined in the last round "
                                      "and were not gated")
            regated.append((plan, table, table.gate_points()))
        if dropped:
            fill(context, plans, f"joined{round_number}")
            cover(context, plans, f"joined_cover{round_number}")
        splits = []
        for plan, table, points in pending:
            if table.problems or dropped.get(id(table)):
                continue
            misses = []
            for point in points:
                found = direct.get((id(table), point), {})
                if len(found) != len(table.running):
                    continue
                value = table.lookup(point)
                if any(item == MISSED for item in found.values()):
                    table.gate[point] = (None, value, None, grid.bound(value))
                    misses.append(point)
                    continue
                if any(item is None for item in found.values()):
                    # Bound confirmed at both ends, with no number inside it
                    table.gate[point] = (None, value, None, grid.bound(value))
                    continue
                truth = max(found.values())
                table.gate[point] = (truth, value, abs(value - truth), grid.bound(truth))
                if not grid.within(value, truth):
                    misses.append(point)

            # Points searched in earlier rounds, against the table as it is now
            for point, (truth, _, _, _) in list(table.gate.items()):
                if point in points or truth is None:
                    continue
                value = table.lookup(point)
                table.gate[point] = (truth, value, abs(value - truth), grid.bound(truth))
                if not grid.within(value, truth):
                    misses.append(point)
            if misses and round_number < GATE_ROUNDS:
                splits.append((plan, table, misses))
            elif misses:
                table.problems += [_miss_text(table, point) for point in misses]
        if not splits and not regated:
            _regate(plans)
            return
        axes = _axes(context, splits, round_number) if splits else {}
        pending = list(regated)
        for plan, table, misses in splits:
            old_1, old_2 = list(table.index_1), table.index_2 and list(table.index_2)
            for first, second in misses:
                cut_1, cut_2 = axes[(id(table), (first, second))]
                if cut_1 and first not in table.index_1:
                    table.index_1 = grid.insert(table.index_1, first)
                if cut_2 and second not in table.index_2:
                    table.index_2 = grid.insert(table.index_2, second)
            table.added += 1
            log(f"constraint {plan.cell} {table.name}: index grows to {len(table.index_1)}"
                + (f" x {len(table.index_2)}" if table.index_2 else "")
                + f" after {len(misses)} missed point(s)")
            pending.append((plan, table, [point for point in table.gate_points()
                                          if not _old_gate(point, old_1, old_2)]))
        if splits:
            fill(context, plans, f"refine{round_number}")
            cover(context, plans, f"cover{round_number}")
    _regate(plans)


def _axes(context, splits, round_number):
    """Which axis to split at each missed centre: (first, second) as booleans.

    The table is probed along each axis alone, at the centre's coordinate on that axis
    and the lower grid value of the other, by a run at each end of the bound. An axis
    whose probe misses is split; where neither misses, the bend lies across the cell and
    both are split. A pulse width's one index is always split.
    """
    wanted, probes = [], {}
    for plan, table, misses in splits:
        if table.index_2 is None:
            for point in misses:
                probes[(id(table), point)] = None
            continue
        for first, second in misses:
            low_1 = max(value for value in table.index_1 if value <= first)
            low_2 = max(value for value in table.index_2 if value <= second)
            probes[(id(table), (first, second))] = ((first, low_2), (low_1, second))
        points = sorted({probe for (key, _), pair in probes.items() if key == id(table) and pair
                         for probe in pair})
        for which in table.running:
            wanted.append((plan, table, which, points,
                           _windows(table, which, points, lambda point: True)))
    found = {}
    for table, which, point, value in _run_gate(context, wanted, f"axis{round_number}"):
        found.setdefault((id(table), point), {})[which] = value
    tables = {id(table): table for _, table, _ in splits}
    axes = {}
    for (key, point), pair in probes.items():
        if pair is None:
            axes[(key, point)] = (True, False)
            continue
        missed = []
        for probe in pair:
            values = list(found.get((key, probe), {}).values())
            numbers = [value for value in values if isinstance(value, float)]
            missed.append(MISSED in values or bool(numbers) and not grid.within(
                tables[key].lookup(probe), max(numbers)))
        axes[(key, point)] = (missed[0] or not missed[1], missed[1] or not missed[0])
    return axes


def _miss_text(table, point):
    truth, value, _, limit = table.gate[point]
    if truth is None:
        return (f"{table.name} at {_point_text(point)}: the cell is outside the table's "
                f"{value * 1000:.2f} ps +- {limit * 1000:.2f} ps")
    return (f"{table.name} at {_point_text(point)}: table {value * 1000:.2f} ps, direct "
            f"{truth * 1000:.2f} ps")


def _regate(plans):
    """Unseen points against the final tables: searched ones again, confirmed bounds kept
    only where the table there did not move."""
    for plan in plans:
        for table in plan.tables:
            if table.problems:
                continue
            for point, (truth, old, _, limit) in list(table.gate.items()):
                value = table.lookup(point)
                if truth is not None:
                    table.gate[point] = (truth, value, abs(value - truth), grid.bound(truth))
                elif abs(value - old) > 1e-4:
                    del table.gate[point]


def _old_gate(point, index_1, index_2):
    first, second = point
    inside = any(abs(first - (a + b) / 2) < 1e-12 for a, b in zip(index_1, index_1[1:]))
    if second is None:
        return inside
    return inside and any(abs(second - (c + d) / 2) < 1e-12 for c, d in zip(index_2, index_2[1:]))


def _run_gate(context, wanted, tag):
    """Gate searches must not enter the table's values: their points are off the grid."""
    saved = [(table, which, dict(table.values.get(which, {}))) for _, table, which, _, _ in wanted]
    found = _run(context, wanted, tag)
    for table, which, values in saved:
        table.values[which] = values
    return found


# ============================================================================
# Stage
# ============================================================================

def result_of(plan):
    """Constraint groups per check, ready for the writer, with the gate and those left out."""
    checks, left_out = [], []
    for check in {id(table.check): table.check for table in plan.tables}.values():
        mine = [table for table in plan.tables if table.check is check]
        problems = [problem for table in mine for problem in table.problems]
        tables, gates, sides = {}, {}, {}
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
            searched = [item for item in table.gate.items() if item[1][0] is not None]
            worst = max(searched, key=lambda item: item[1][2] / item[1][3], default=None)
            gates[table.edge] = None if worst is None else {
                "point": [value for value in worst[0] if value is not None],
                "direct": worst[1][0], "table": worst[1][1], "error": worst[1][2],
                "limit": worst[1][3], "points": len(searched),
                "confirmed": len(table.gate) - len(searched), "added": table.added,
                "kept": len(table.running), "trials": table.trials}
            if worst is None:
                problems.append(f"{table.name}: no point between the grid was checked")
            sides[table.edge] = [scenario.label for scenario in table.scenarios]
        item = {"pin": check.pin, "related_pin": check.related, "timing_type": check.timing_type,
                "when": check.when, "sdf_cond": check.sdf_cond, "template": check.template,
                "tables": tables, "gate": gates, "side_states": sides}
        if problems:
            left_out.append(f"{plan.cell} {check.name}: " + "; ".join(problems))
        else:
            checks.append(item)
    return {"cell": plan.cell, "corner": plan.corner.name, "checks": checks,
            "templates": plan.templates, "left_out": left_out, "not_built": plan.skipped, "transients": plan.transients,
            "cpu_s": plan.cpu_s, "searches": plan.searches}


def run(context, cells, command="constraints"):
    """Constraint tables of the cells at the written corners, with their gate."""
    started = time.monotonic()
    failures, left_out, results = [], [], []
    for name in WRITTEN_CORNERS:
        if name not in context.corners or not cells:
            continue
        corner = context.corners[name]
        plans = [plan_cell(context, cell, corner) for cell in cells]
        rank(context, plans)
        fill(context, plans, "grid")
        cover(context, plans, "cover")
        check_and_refine(context, plans)
        for plan in plans:
            result = result_of(plan)
            write_json(context.path("constraints", f"{plan.cell}__{name}.json"), result)
            results.append(result)
            failures += plan.failures
            left_out += result["left_out"]
            log(f"constraints {plan.cell:18s} {name:16s} {len(result['checks'])} checks, "
                f"{plan.searches} searches, {plan.transients} transients simulated in "
                f"{plan.cpu_s:.1f} s ngspice CPU"
                + (f", {len(result['left_out'])} check(s) left out" if result["left_out"] else ""))
    write_reports(context, results, left_out, command)
    log(f"constraints done in {time.monotonic() - started:.1f} s")
    return failures, left_out


def load(context, cell, corner):
    return read_json(context.path("constraints", f"{cell}__{corner}.json"), "constraints")


def _ps(value):
    return f"{value * 1000:.2f} ps"


def write_reports(context, results, left_out, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    intro = ("Each constraint is the least time, found by bisection to 0.5 ps, at which the cell "
             "stores the right value and every output's delay from the launching edge stays "
             "within 10% of its delay with the other edge far away. Side states are ranked at "
             "one grid point and kept where they come within 3% or 2 ps of the largest, and a "
             "table holds the largest of those kept. At the centre of every cell of every table, "
             "off the grid in both axes and in the last interval too, the kept side states are "
             "run against the table's interpolation: in the first cell, where the tables bend "
             "most, by a direct search, elsewhere by a run at each end of the 5% or 2 ps bound. "
             "Side states that ranking dropped must pass at the table's value at every grid "
             "point and at its upper bound at every centre, or they join the grid. Where a "
             "centre misses, a probe along each axis decides which interval is split.")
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
                             EDGE_TABLE[edge],
                             f"{gate['kept']} of {len(item['side_states'][edge])}", size,
                             gate["added"], gate["points"], gate["confirmed"],
                             f"{_ps(gate['error'])} of {_ps(gate['limit'])}", gate["trials"]])
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  "The tables are given below with their side states, index, the rounds that "
                  "added points, the unseen points searched to 0.5 ps (the first cells' "
                  "centres), those whose bound was confirmed by a run at each end (every other "
                  "cell's centre), the worst error of a searched point against its limit, and "
                  "the transients of the table's searches in this run (references aside; cached "
                  "sessions count zero).", ""]
        lines += delay.markdown_table(["check", "table", "side states kept", "index",
                               "rounds adding points", "unseen points searched",
                               "unseen bounds confirmed", "worst unseen error",
                               "search transients"], rows)
        if result["not_built"]:
            lines += ["", "Kinds the kit lists that are not built: "
                      + "; ".join(result["not_built"]) + "."]
        worst = max(((gate["error"] / gate["limit"], gate) for item in result["checks"]
                     for gate in item["gate"].values()), key=lambda item: item[0], default=None)
        worst_rows.append([result["cell"], "n/a" if worst is None else
                           f"{_ps(worst[1]['error'])} of {_ps(worst[1]['limit'])}"])
        cost.append([result["cell"], len(result["checks"]), result["searches"],
                     result["transients"], f"{result['cpu_s']:.1f} s"])
    if results:
        table = delay.markdown_table(["cell", "checks", "searches", "transients", "ngspice CPU"], cost)
        lines += ["", "The cost of each cell is given below (cached sessions count zero).", ""] + table
        summary += ["The cost of each characterised cell is given below (searches and transients "
                    "simulated in this run and their ngspice CPU; cached sessions count zero).",
                    ""] + table
        summary += ["", "The worst unseen error of each cell against its limit is given below.",
                    ""] + delay.markdown_table(["cell", "worst unseen error"], worst_rows)
    lines += ["", "Checks left out of the library:", ""] + ([f"- {text}" for text in left_out]
                                                           or ["- none"])
    summary += ["", "Checks left out of the library: " + ("; ".join(left_out) or "none") + "."]
    (folder / "constraints.md").write_text("\n".join(lines) + "\n")
    (folder / "constraints_summary.md").write_text("\n".join(summary) + "\n")
