# ----------------------------------------------------------------------------
# audit.py    Shipped leakage groups against measured states
# ----------------------------------------------------------------------------

import itertools
import math
import statistics
from dataclasses import dataclass

from .shipped import unit_watts

KIT_MEDIAN_LIMIT     = 0.40
VALUE_FACTOR         = 2.0
MISLABEL_FIT         = 0.03
MISLABEL_SEPARATION  = 3.0
MISLABEL_FLOOR       = 0.015   # above the 1.13% widest residual of clean cells
CELL_FIGURE_LIMIT    = 0.01
CORNER_SCALING_LIMIT = 0.25
PICOWATT             = 1e-12
GATE_DIGITS          = 9

MISS                 = "miss"
OVERLAP              = "overlap"
UNREACHABLE          = "unreachable"
MIXED                = "mixed operators"
VALUE                = "value"
MISLABEL             = "mislabel"
CELL_FIGURE          = "cell figure"
CORNER_SCALING       = "corner scaling"
NOT_COMPARED         = "not compared"

# Asynchronous pins are known by name only, each with its inactive level.
ASYNC_INACTIVE       = {"RESET_B": 1, "SET_B": 1}

# A state's stored value is the first of these found in its outputs, then in
# its storage nodes; the clock gate keeps its latch value on int_GATE.
STORED_NAMES         = ("Q", "int_GATE")


class AuditError(Exception):
    """Shipped groups that cannot be set against the cell's states."""


# ============================================================================
# Matching
# ============================================================================

@dataclass
class Matching:
    cell: str
    groups: list            # shipped groups, in file order
    states: list            # reachable states
    by_group: list          # matched states, one list per group
    by_state: dict          # state index -> matching groups


def _state_list(states):
    return list(getattr(states, "states", states))


def check_pins(cell, states):
    """Raise on a when string that names a pin the cell or its states lack."""
    for group in cell.groups:
        for name in sorted(group.expr.names):
            if name not in cell.pins:
                raise AuditError(f"{cell.name}: when '{group.when}' names pin '{name}', "
                                 f"which the cell does not have")
            for state in states:
                if name not in state.visible:
                    raise AuditError(f"{cell.name}: when '{group.when}' names pin '{name}', "
                                     f"which state {state.label} does not carry")


def match_groups(cell, states):
    states = _state_list(states)
    check_pins(cell, states)

    by_group = []
    by_state = {state.index: [] for state in states}
    for group in cell.groups:
        matched = [state for state in states if group.expr.eval(state.visible)]
        by_group.append(matched)
        for state in matched:
            by_state[state.index].append(group)
    return Matching(cell.name, list(cell.groups), states, by_group, by_state)


# ============================================================================
# Findings
# ============================================================================

@dataclass(frozen=True)
class Finding:
    kind: str
    subject: str            # when string or state label
    text: str


def _quoted(groups):
    return ", ".join(f"'{group.when}'" for group in groups)


def coverage_findings(matching):
    findings = []
    for state in matching.states:
        groups = matching.by_state[state.index]
        if not groups:
            findings.append(Finding(MISS, state.label,
                                    f"state {state.label} is matched by no when string"))
        elif len(groups) > 1:
            findings.append(Finding(OVERLAP, state.label,
                                    f"state {state.label} is matched by {len(groups)} when "
                                    f"strings: {_quoted(groups)}"))
    for group, matched in zip(matching.groups, matching.by_group):
        if not matched:
            findings.append(Finding(UNREACHABLE, group.when,
                                    f"when '{group.when}' matches no reachable state"))
    return findings


def operator_findings(matching):
    findings = []
    for group in matching.groups:
        if {"&", "*"} <= group.expr.and_ops:
            findings.append(Finding(MIXED, group.when, f"when '{group.when}' mixes '&' and '*'"))
    return findings


def cell_findings(cell, states, matching=None):
    if matching is None:
        matching = match_groups(cell, states)
    return coverage_findings(matching) + operator_findings(matching)


# ============================================================================
# Comparison table
# ============================================================================

@dataclass
class Row:
    cell: str
    when: str
    shipped_pw: float
    states: list            # matched state labels
    measured_pw: float | None
    error: float | None     # |shipped - measured| / shipped
    reason: str | None = None

    @property
    def name(self):
        return f"{self.cell}: {self.when}"


def compare(cell, states, measured, reasons=None, matching=None):
    """One row per shipped group; measured maps state index to watts or None."""
    if matching is None:
        matching = match_groups(cell, states)
    reasons = reasons or {}
    scale = unit_watts(cell.leakage_power_unit) / PICOWATT

    rows = []
    for group, matched in zip(matching.groups, matching.by_group):
        shipped = group.value * scale
        row = Row(cell.name, group.when, shipped, [state.label for state in matched], None, None)
        rows.append(row)
        if not matched:
            row.reason = "no reachable state matches"
            continue

        lacking = [state for state in matched if measured.get(state.index) is None]
        if lacking:
            row.reason = "; ".join(
                f"state {state.label}: {reasons.get(state.index, 'no measurement')}"
                for state in lacking)
            continue

        row.measured_pw = statistics.fmean(measured[state.index] for state in matched) / PICOWATT
        if shipped > 0:
            row.error = abs(shipped - row.measured_pw) / shipped
        else:
            row.reason = f"shipped value {shipped:g} pW gives no relative error"
    return rows


# ============================================================================
# Kit median gate
# ============================================================================

@dataclass
class GateResult:
    name: str
    passed: bool
    median: float | None
    population: int
    failing: list           # row names without a per-group error
    worst: str | None       # row name with the largest error
    limit: float = KIT_MEDIAN_LIMIT


def _error_key(row):
    return math.inf if row.error is None else row.error


def median_gate(rows, name, limit=KIT_MEDIAN_LIMIT):
    # A group that no reachable state matches is the unreachable finding on
    # the kit. The switch-level states fix that before any run, so leaving it
    # out of the population cannot be caused by a failed measurement.
    rows = [row for row in rows if row.states]
    if not rows:
        return GateResult(name, False, None, 0, [], None, limit)

    # A group without an error enters the median as infinitely wrong, so the
    # population keeps its size, and it also fails the gate by name.
    failing = sorted(row.name for row in rows if row.error is None)
    median = statistics.median(sorted(_error_key(row) for row in rows))
    worst = min(rows, key=lambda row: (-_error_key(row), row.name)).name

    # Round before the comparison: unit conversion leaves residue in the last
    # bits, which would fail a median that sits on the limit.
    passed = not failing and round(median, GATE_DIGITS) <= limit
    return GateResult(name, passed, median, len(rows), failing, worst, limit)


@dataclass
class CornerGate:
    corner: str
    cells: dict             # cell -> GateResult
    together: GateResult

    @property
    def passed(self):
        return self.together.passed and all(gate.passed for gate in self.cells.values())


def corner_gate(corner, tables, limit=KIT_MEDIAN_LIMIT):
    """Gate each cell's rows alone and all rows of the corner together."""
    cells = {cell: median_gate(rows, cell, limit) for cell, rows in tables.items()}
    together = median_gate([row for rows in tables.values() for row in rows], corner, limit)
    return CornerGate(corner, cells, together)


# ============================================================================
# Measured numbers
# ============================================================================

def _usable(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def _lacking(states, measured, what):
    """Labels of states without a number; raises on a number that is not a power."""
    garbled = [f"{state.label} ({measured[state.index]!r})" for state in states
               if measured.get(state.index) is not None and not _usable(measured[state.index])]
    if garbled:
        raise AuditError(f"{what}: measured power is not a positive number for "
                         f"state(s) {'; '.join(garbled)}")
    return [state.label for state in states if measured.get(state.index) is None]


def _numbers(states, measured, what):
    """Measured watts by state index; raises naming every state without a number."""
    lacking = _lacking(states, measured, what)
    if lacking:
        raise AuditError(f"{what}: no measured number for state(s) {'; '.join(lacking)}")
    return {state.index: float(measured[state.index]) for state in states}


def _shipped(cell, group):
    if not _usable(group.value):
        raise AuditError(f"{cell.name}: when '{group.when}' ships {group.value!r}, "
                         f"which is not a positive power")
    return group.value * unit_watts(cell.leakage_power_unit)


def _rounded(value):
    return round(value, GATE_DIGITS)


def median_ratio(cell, states, measured, matching=None):
    """Median shipped/measured ratio over the groups that match a state."""
    if matching is None:
        matching = match_groups(cell, states)
    ratios = []
    for group, matched in zip(matching.groups, matching.by_group):
        if matched:
            powers = _numbers(matched, measured, f"{cell.name}: when '{group.when}'")
            ratios.append(_shipped(cell, group) / statistics.fmean(powers.values()))
    if not ratios:
        raise AuditError(f"{cell.name}: no group matches a state, so there is no "
                         f"shipped/measured ratio")
    return statistics.median(ratios)


# ============================================================================
# Value and mislabel findings
# ============================================================================

def value_findings(cell, states, measured, matching=None):
    """Groups whose shipped value is off the mean of their states by over VALUE_FACTOR."""
    if matching is None:
        matching = match_groups(cell, states)

    findings = []
    for group, matched in zip(matching.groups, matching.by_group):
        # Unreachable groups carry their own finding
        if not matched:
            continue
        powers = _numbers(matched, measured, f"{cell.name}: when '{group.when}'")
        mean = statistics.fmean(powers.values())
        shipped = _shipped(cell, group)
        factor = max(shipped / mean, mean / shipped)
        if _rounded(factor) > VALUE_FACTOR:
            side = "above" if shipped > mean else "below"
            findings.append(Finding(VALUE, group.when,
                                    f"when '{group.when}' ships {shipped / PICOWATT:.1f} pW, "
                                    f"{factor:.2f} times {side} the measured mean of "
                                    f"{mean / PICOWATT:.1f} pW over {len(matched)} state(s)"))
    return findings


def _owner(matching, state):
    groups = matching.by_state[state.index]
    return f"claimed by {_quoted(groups)}" if groups else "matched by no when string"


def mislabel_findings(cell, states, measured, matching=None):
    """Groups whose scaled value fits a state outside their when string far better."""
    if matching is None:
        matching = match_groups(cell, states)
    powers = _numbers(matching.states, measured, cell.name)
    ratio = median_ratio(cell, states, measured, matching)
    fit = math.log1p(MISLABEL_FIT)

    findings = []
    for group, own in zip(matching.groups, matching.by_group):
        shipped = _shipped(cell, group)
        scaled = shipped / ratio
        own_indices = {state.index for state in own}
        distance = {index: abs(math.log(scaled / power)) for index, power in powers.items()}

        # Own states win a tie, so a group is never flagged for a state it fits as well
        best = min(matching.states, key=lambda state: (_rounded(distance[state.index]),
                                                        state.index not in own_indices,
                                                        state.label))
        if best.index in own_indices or _rounded(distance[best.index]) > _rounded(fit):
            continue
        # The own states must also lie beyond the floor: in sg13g2_sdfbbp_1
        # states lie 0.01% apart, and the separation alone flagged a group
        # whose own state fits within 0.03%.
        limit = max(MISLABEL_SEPARATION * distance[best.index], math.log1p(MISLABEL_FLOOR))
        if any(_rounded(distance[state.index]) < _rounded(limit) for state in own):
            continue

        own_text = ", ".join(f"{state.label} at {powers[state.index] / PICOWATT:.1f} pW"
                             for state in own) or "none"
        findings.append(Finding(MISLABEL, group.when,
                                f"when '{group.when}' ships {shipped / PICOWATT:.1f} pW, "
                                f"{scaled / PICOWATT:.1f} pW at the cell's median ratio "
                                f"{ratio:.3f}, which fits state {best.label} at "
                                f"{powers[best.index] / PICOWATT:.1f} pW "
                                f"({scaled / powers[best.index] - 1:+.2%}), "
                                f"{_owner(matching, best)}; its own states: {own_text}"))
    return findings


# ============================================================================
# Cell figure
# ============================================================================

@dataclass
class CellFigure:
    cell: str
    shipped_pw: float       # cell_leakage_power
    states_pw: float        # equal-weight mean of shipped values over states
    measured_pw: float      # equal-weight mean of measured states
    filled: list            # missed state labels, filled from measurement
    agrees: bool
    limit: float = CELL_FIGURE_LIMIT


def cell_figure(cell, states, measured, matching=None):
    """Findings and the agreement record of cell_leakage_power against its states."""
    if matching is None:
        matching = match_groups(cell, states)
    if not _usable(cell.cell_leakage_power):
        raise AuditError(f"{cell.name}: cell_leakage_power is {cell.cell_leakage_power!r}, "
                         f"not a positive power")
    powers = _numbers(matching.states, measured, cell.name)
    if not powers:
        raise AuditError(f"{cell.name}: no reachable state to average")

    # Shipped value of each state
    values = []
    filled = []
    ratio = None
    for state in matching.states:
        groups = matching.by_state[state.index]
        if groups:
            values.append(_shipped(cell, groups[0]))
            continue
        if ratio is None:
            ratio = median_ratio(cell, states, measured, matching)
        values.append(powers[state.index] * ratio)
        filled.append(state.label)

    figure = cell.cell_leakage_power * unit_watts(cell.leakage_power_unit)
    states_mean = statistics.fmean(values)
    measured_mean = statistics.fmean(powers.values())
    deviation = figure / states_mean - 1
    agrees = _rounded(abs(deviation)) <= CELL_FIGURE_LIMIT
    record = CellFigure(cell.name, figure / PICOWATT, states_mean / PICOWATT,
                        measured_mean / PICOWATT, filled, agrees)
    if agrees:
        return [], record

    fill_text = ""
    if filled:
        fill_text = (f", {len(filled)} missed state(s) filled with their measured value "
                     f"times the median ratio {ratio:.3f}")
    text = (f"cell_leakage_power {record.shipped_pw:.1f} pW is {deviation:+.1%} from "
            f"{record.states_pw:.1f} pW, the equal-weight mean of the shipped values over "
            f"{len(values)} states{fill_text}; the measured mean is {record.measured_pw:.1f} pW")
    return [Finding(CELL_FIGURE, "cell_leakage_power", text)], record


# ============================================================================
# Corner scaling
# ============================================================================

def _corner_table(corner, cell, states, measured):
    """When string to (shipped W, measured mean W or None, reason)."""
    matching = match_groups(cell, states)
    table = {}
    for group, matched in zip(matching.groups, matching.by_group):
        if group.when in table:
            raise AuditError(f"{cell.name} at {corner}: when '{group.when}' appears twice, "
                             f"so it cannot be matched across corners")
        shipped = _shipped(cell, group)
        if not matched:
            table[group.when] = (shipped, None, f"no reachable state matches at {corner}")
            continue
        lacking = _lacking(matched, measured, f"{cell.name} at {corner}: when '{group.when}'")
        if lacking:
            table[group.when] = (shipped, None,
                                 f"no number at {corner} for state(s) {'; '.join(lacking)}")
            continue
        mean = statistics.fmean(float(measured[state.index]) for state in matched)
        table[group.when] = (shipped, mean, None)
    return table


def corner_scaling_findings(cells, states, measured):
    """Findings and not-compared entries of group ratios between every pair of corners.

    cells maps corner name to the cell read from that corner's Liberty file;
    measured maps corner name to state powers at that corner's own temperature.
    """
    if set(measured) != set(cells):
        raise AuditError(f"corner scaling: measured corners {list(measured)} do not "
                         f"match the Liberty corners {list(cells)}")
    tables = {corner: _corner_table(corner, cell, states, measured[corner])
              for corner, cell in cells.items()}
    whens = list(dict.fromkeys(when for table in tables.values() for when in table))
    limit = math.log1p(CORNER_SCALING_LIMIT)

    findings = []
    not_compared = []
    for first, second in itertools.combinations(cells, 2):
        for when in whens:
            pair = f"{first} to {second}"

            # Without a number at either corner
            reasons = []
            for corner in (first, second):
                entry = tables[corner].get(when)
                if entry is None:
                    reasons.append(f"absent at {corner}")
                elif entry[1] is None:
                    reasons.append(entry[2])
            if reasons:
                not_compared.append(Finding(NOT_COMPARED, when,
                                            f"when '{when}' {pair}: {'; '.join(reasons)}"))
                continue

            shipped_ratio = tables[first][when][0] / tables[second][when][0]
            measured_ratio = tables[first][when][1] / tables[second][when][1]
            apart = math.log(shipped_ratio / measured_ratio)
            if _rounded(abs(apart)) > _rounded(limit):
                findings.append(Finding(CORNER_SCALING, when,
                                        f"when '{when}' {pair}: shipped ratio "
                                        f"{shipped_ratio:.3f}, measured ratio "
                                        f"{measured_ratio:.3f}, apart by "
                                        f"{math.exp(abs(apart)) - 1:.1%}"))
    return findings, not_compared


# ============================================================================
# Parking
# ============================================================================

@dataclass(frozen=True)
class Pick:
    label: str              # state label or input vector
    power_pw: float
    states: tuple = ()      # state labels behind a vector's mean


@dataclass
class Parking:
    cell: str
    worst: Pick             # highest state
    best: Pick              # lowest state, contents may be lost
    keeps: Pick             # lowest held vector that keeps both stored values
    stored: tuple           # stored values the cell can hold

    @property
    def loses(self):
        return self.best


def stored_value(state):
    for name in STORED_NAMES:
        for nodes in (state.outputs, state.storage):
            if name in nodes:
                return nodes[name]
    raise AuditError(f"state {state.label} carries none of {', '.join(STORED_NAMES)}, "
                     f"so its stored value is unknown")


def _vector_label(inputs):
    return " ".join(f"{pin}={value}" for pin, value in inputs.items())


def _lowest(picks):
    return min(picks, key=lambda pick: (_rounded(pick.power_pw), pick.label))


def parking(states, measured):
    """Worst, best and best content-keeping parking of one cell at one corner."""
    states = _state_list(states)
    if not states:
        raise AuditError("parking: no states")
    cell = states[0].cell
    powers = _numbers(states, measured, f"{cell} parking")
    picks = [Pick(state.label, powers[state.index] / PICOWATT) for state in states]
    worst = min(picks, key=lambda pick: (-_rounded(pick.power_pw), pick.label))

    # Held vectors with the asynchronous pins inactive
    vectors = {}
    for state in states:
        if all(state.inputs.get(pin, level) == level for pin, level in ASYNC_INACTIVE.items()):
            vectors.setdefault(_vector_label(state.inputs), []).append(state)
    stored = tuple(sorted({stored_value(state) for state in states}))

    # Only vectors under which every stored value is static
    keeping = []
    for label, members in vectors.items():
        by_value = {}
        for state in members:
            by_value.setdefault(stored_value(state), []).append(powers[state.index])
        if set(by_value) != set(stored):
            continue
        mean = statistics.fmean(statistics.fmean(by_value[value]) for value in stored)
        keeping.append(Pick(label, mean / PICOWATT,
                            tuple(sorted(state.label for state in members))))
    if not keeping:
        raise AuditError(f"{cell} parking: no held vector with "
                         f"{', '.join(f'{pin}={level}' for pin, level in ASYNC_INACTIVE.items())} "
                         f"keeps every stored value {stored}")
    return Parking(cell, worst, _lowest(picks), _lowest(keeping), stored)
