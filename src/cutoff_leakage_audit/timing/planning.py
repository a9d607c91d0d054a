# ----------------------------------------------------------------------------
# planning.py    Constraint arcs, side states, tables and ranking
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .. import kit as kitmod
from .. import shipped, states
from ..netlist import read_subckt
from ..states import SwitchNetwork
from . import delay, grid

# Liberty's constraint kinds
BEFORE     = ("setup_rising", "setup_falling", "recovery_rising", "recovery_falling",
              "non_seq_setup_rising", "non_seq_setup_falling")
AFTER      = ("hold_rising", "hold_falling", "removal_rising", "removal_falling",
              "non_seq_hold_rising", "non_seq_hold_falling")
PULSE      = ("min_pulse_width",)
NOT_BUILT  = ("skew_rising", "skew_falling", "nochange_high_high", "nochange_high_low",
              "nochange_low_high", "nochange_low_low", "minimum_period")
EDGE_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint"}
VARIABLES  = ("constrained_pin_transition", "related_pin_transition")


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
    cycle: dict | None = None   # clock gate: the clock pulse judged, see gate_scenario

    @property
    def label(self):
        return self.start.label

    def spec(self):
        spec = {"start": self.start.index, "before_launch": self.before_launch.index,
                "edges": [[edge.pin, edge.rising] for edge in self.edges],
                "launch": self.launch, "final": self.final, "changing": self.changing}
        if self.cycle is not None:
            spec["cycle"] = self.cycle
        return spec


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


def scenarios(network, cell_states, check, edge, gate=None):
    """Side states of one constraint table: the order of its two edges decides the outcome.

    gate, for a clock gate, names its clock and output pins; its side states are then
    those of gate_scenario.
    """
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
        if gate is not None:
            item = gate_scenario(network, cell_states, check, edge, gate, start, pair, middle, end)
            if item is not None:
                found.append(item)
            continue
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


def gate_scenario(network, cell_states, check, edge, gate, start, pair, middle, end):
    """Side state of a clock gate's table, judged on the clock pulse that the rise of its
    clock pin starts, or None where the two orders give the same pulse.

    The cycle is enabled where the output rises with that clock edge in the right order,
    and disabled where it stays low. A trial whose two edges are not the pulse itself (a
    setup, a hold, the low pulse width) gains the clock's fall a fixed high time after
    its rise, so that the whole pulse is judged.
    """
    clock, output = gate["clock"], gate["output"]
    if end is None:
        return None
    rises = [index for index, item in enumerate(pair) if item.pin == clock and item.rising]
    if len(rises) != 1:
        raise ConstraintError(f"{check.name} {edge}: a clock gate's check needs one rise of "
                              f"{clock}, not {pair}")
    rise = rises[0]
    falls = [index for index, item in enumerate(pair)
             if item.pin == clock and not item.rising and index > rise]
    after_rise = middle if rise == 0 else end
    enabled = after_rise.outputs[output] == 1
    if check.timing_type in PULSE:
        if not enabled and end.outputs == start.outputs:
            return None
    else:
        other = _apply(network, cell_states, start, pair[1])
        wrong = other and _apply(network, cell_states, other, pair[0])
        if wrong is None:
            return None
        wrong_after_rise = other if pair[1].pin == clock else wrong
        if (wrong_after_rise.outputs[output] == 1) == enabled:
            return None
    before_rise = start if rise == 0 else middle
    if enabled:
        launch, changing, before_launch = rise, {output: True}, before_rise
    else:
        moved = {pin: bool(level) for pin, level in middle.outputs.items()
                 if level != start.outputs[pin]}
        launch, changing, before_launch = 0, (moved if rise == 1 else {}), start
    final = end if falls else _apply(network, cell_states, end, Edge(clock, False))
    if final is None:
        raise ConstraintError(f"{check.name} {edge}: {clock} cannot fall after {end.label}")
    return Scenario(check, edge, start, pair, launch, before_launch, dict(final.outputs),
                    changing, {"rise": rise, "fall": falls[0] if falls else None,
                               "enabled": enabled, "clock": clock, "output": output})


# ============================================================================
# Tables of cells
# ============================================================================

@dataclass
class GateEntry:
    """One unseen point of a table as last gated.

    A searched point has the direct value, the largest over the side states; a
    confirmed one has none, its bound having been run at both ends around the table's
    value then.
    """
    direct: float | None
    table: float                # the table's interpolation when it was gated
    limit: float                # 5% or 2 ps: of the direct value, or of the table's
    missed: bool = False

    @property
    def error(self):
        return None if self.direct is None else abs(self.table - self.direct)


@dataclass
class TablePlan:
    """One constraint table: the largest of its side states at every point.

    The side state with the largest value at the ranking point (the top one) is
    searched at every grid point. Every other side state has one trial at the table's
    value there, which it must pass, or a search of its own where it failed one.
    """
    check: Check
    edge: str
    scenarios: list
    index_1: list
    index_2: list | None        # None for a pulse width's one index
    values: dict = field(default_factory=dict)      # side state -> {point: ns}, searched
    passed: dict = field(default_factory=dict)      # (side state, point) -> ns it passed at
    gate: dict = field(default_factory=dict)        # point -> GateEntry
    problems: list = field(default_factory=list)
    added: int = 0
    order: list | None = None   # side states by value at the ranking point, largest first
    trials: int = 0             # transients of its searches in this run, references aside
    pulse_rejects: list = field(default_factory=list)   # failed by a gate's pulse alone

    @property
    def name(self):
        return f"{self.check.name} {EDGE_TABLE[self.edge]}"

    def points(self):
        if self.index_2 is None:
            return [(first, None) for first in self.index_1]
        return [(first, second) for first in self.index_1 for second in self.index_2]

    @property
    def ranked(self):
        """Every side state, the top one first."""
        if self.order is not None:
            return list(self.order)
        if len(self.scenarios) == 1:
            return [0]
        return None

    @property
    def top(self):
        ranked = self.ranked
        return None if ranked is None else ranked[0]

    def value(self, point):
        """Largest searched value at a grid point, or None before the top one's search."""
        if self.top is None or point not in self.values.get(self.top, {}):
            return None
        return max(found[point] for found in self.values.values() if point in found)

    def unverified(self, point):
        """Side states with neither a search nor a passing trial at the table's value."""
        value = self.value(point)
        return [which for which in self.ranked if point not in self.values.get(which, {})
                and self.passed.get((which, point)) != value]

    def table(self):
        """grid.Table of the largest side state; a pulse width's one index is doubled."""
        for point in self.points():
            if self.value(point) is None:
                raise ConstraintError(f"{self.name}: a point has no number")
        if self.index_2 is None:
            row = [self.value(point) for point in self.points()]
            return grid.Table(list(self.index_1), [0.0, 1.0], [[item, item] for item in row])
        rows = [[self.value((first, second)) for second in self.index_2]
                for first in self.index_1]
        return grid.Table(list(self.index_1), list(self.index_2), rows)

    def settled(self):
        """Grid points where a side state has neither a search nor a passing trial at the
        table's value, by name; an empty list where every point is settled."""
        return [f"{self.scenarios[which].label} at {', '.join(f'{value:g}' for value in point if value is not None)}"
                for point in self.points() if self.value(point) is not None
                for which in self.unverified(point)]

    def lookup(self, point):
        return self.table().lookup(point[0], 0.0 if point[1] is None else point[1])

    def rank_point(self):
        return (self.index_1[1], None if self.index_2 is None else self.index_2[1])

    def gate_points(self):
        """Unseen points: the centre of every cell (off the grid in both axes, the last
        interval included) and the midpoint of every grid edge (off the grid in one axis,
        on a grid line of the other). A pulse width's one index has its interval midpoints
        alone. The first cell's centre, where the tables bend most, is searched to 0.5 ps;
        the others have their bound confirmed by a run at each end."""
        if self.index_2 is None:
            return [((a + b) / 2, None) for a, b in zip(self.index_1, self.index_1[1:])]
        return grid.population(self.index_1, self.index_2)

    def on_grid(self, point):
        """A point whose every coordinate is a grid value."""
        return not any(grid.off_axes(point, self.index_1, self.index_2))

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
    single: int = 0             # points judged by one trial or a bound's two ends


def check_template(template, pulse, where):
    """The template binds index_1 to the constrained pin's slew and index_2 to the related
    pin's, as the searches read them; a pulse width has index_1 alone."""
    wanted = list(VARIABLES[:1 if pulse else 2])
    if template["variables"] != wanted or len(template["indices"]) != len(wanted):
        raise ConstraintError(f"{where}: template {template['name']} has variables "
                              f"{template['variables']} over {len(template['indices'])} "
                              f"indices, expected {wanted}")


def gate_pins(kit_cell):
    """Clock and output pins of an integrated clock gate, or None for another cell."""
    if not kit_cell.clock_gating:
        return None
    found = {}
    for role, flag in (("clock", "clock_gate_clock_pin"), ("output", "clock_gate_out_pin")):
        pins = [name for name, pin in kit_cell.pins.items()
                if str(pin.flags.get(flag, "")).lower() == "true"]
        if len(pins) != 1:
            raise ConstraintError(f"{kit_cell.name}: a clock gate needs one {flag}, found {pins}")
        found[role] = pins[0]
    return found


def plan_cell(context, cell, corner):
    cell_states = delay.stored(states.load(context, cell), ConstraintError)
    netlist = context.netlist(cell)
    network = SwitchNetwork(read_subckt(netlist, cell))
    checks, skipped = kit_checks(corner.liberty, cell)
    if not checks:
        raise ConstraintError(f"{cell}: the kit's Liberty lists no constraint")
    found = templates(corner.liberty)
    gate = gate_pins(shipped.read_cell(corner.liberty, cell))
    tables = []
    for check in checks:
        if check.template not in found:
            raise ConstraintError(f"{cell} {check.name}: template {check.template} is not in the header")
        indices = found[check.template]["indices"]
        pulse = check.timing_type in PULSE
        check_template(found[check.template], pulse, f"{cell} {check.name}")
        for edge in check.edges:
            items = scenarios(network, cell_states, check, edge, gate)
            if not items:
                raise ConstraintError(f"{cell}: no held state is decided by {check.name} {edge}")
            tables.append(TablePlan(check, edge, items, list(indices[0]),
                                    None if pulse else list(indices[1])))
    used = [found[name] for name in sorted({check.template for check in checks})]
    return CellPlan(cell, corner, cell_states, netlist,
                    delay.read_conventions(kitmod.read_header(corner.liberty)), tables,
                    skipped, used)


def ranking_requests(plans):
    """Searches that rank side states: every side state of a table with more than one, at
    the second point of each index."""
    wanted = []
    for plan in plans:
        for table in plan.tables:
            if len(table.scenarios) > 1:
                wanted += [(plan, table, which, [table.rank_point()], {})
                           for which in range(len(table.scenarios))]
    return wanted


def apply_ranking(plans):
    """Side states of each table in order of their value at the ranking point."""
    for plan in plans:
        for table in plan.tables:
            if len(table.scenarios) < 2:
                continue
            point = table.rank_point()
            found = {which: table.values.get(which, {}).get(point)
                     for which in range(len(table.scenarios))}
            if any(value is None for value in found.values()):
                continue
            table.order = rank(found)


def rank(found):
    """Side-state numbers by value, largest first; equal values by number."""
    return sorted(found, key=lambda which: (-found[which], which))
