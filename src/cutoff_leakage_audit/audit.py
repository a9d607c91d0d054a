# ----------------------------------------------------------------------------
# audit.py    Shipped leakage groups against measured states
# ----------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass

from .shipped import unit_watts

KIT_MEDIAN_LIMIT = 0.40
PICOWATT         = 1e-12
GATE_DIGITS      = 9

MISS             = "miss"
OVERLAP          = "overlap"
UNREACHABLE      = "unreachable"
MIXED            = "mixed operators"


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
    rows = list(rows)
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
