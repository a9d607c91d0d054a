# ----------------------------------------------------------------------------
# thermal.py    Electrothermal operating point of a block
# ----------------------------------------------------------------------------

import bisect
import itertools
import math
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import audit, fit, measure, plots, session, states
from . import kit as kitmod
from .context import StageError, log, run_line
from .curves import RANGE, extrapolated

WEIGHTINGS = ("equal", "worst", "best", "park", "states", "pins")
SUM_TOLERANCE = 1e-9

# Search counts
STEP_K            = 1.0         # first step above ambient, doubled up to the span
DOUBLINGS         = 11          # 2048 K above ambient at most
BISECTIONS        = 60          # 2048 K / 2^60 leaves 2e-15 K
THETA_START       = 1.0         # K/W, doubled or halved until the test changes
THETA_STEPS       = 120
THETA_BISECTIONS  = 50          # geometric, on a factor of 2: 6e-16 relative

COLD_C = RANGE[0]               # temperature of the cold corners

BLOCK_KEYS = {"name", "reason", "ambient_c", "theta_k_per_w", "dynamic_w", "process", "vdd",
              "weightings", "cells"}
CELL_KEYS  = {"cell", "count", "weighting", "pins", "stored", "states"}


class ThermalError(Exception):
    """A block that cannot be read or solved; the message names the key or the case."""


# ============================================================================
# Leakage of a block
# ============================================================================

class BlockLeakage:
    """Pleak(T) as the weighted sum of per-state curves, each continued beyond -40 to 125 C."""

    def __init__(self, terms):
        self.terms = [(weight, curve) for weight, curve in terms if weight > 0]

    def power(self, temp):
        return sum(weight * curve.power(temp) for weight, curve in self.terms)

    def slope(self, temp):
        return sum(weight * curve.power(temp) * curve.beta(temp) for weight, curve in self.terms)


class ExponentialLeakage:
    """P0·exp(β(T - T0)): the reference's form, for tests and hand checks."""

    def __init__(self, p0, beta, t0):
        self.p0, self.beta, self.t0 = p0, beta, t0

    def power(self, temp):
        return self.p0 * math.exp(self.beta * (temp - self.t0))

    def slope(self, temp):
        return self.beta * self.power(temp)


class ConstantLeakage:
    def __init__(self, watts):
        self.watts = watts

    def power(self, temp):
        return self.watts

    def slope(self, temp):
        return 0.0


# ============================================================================
# Solver
# ============================================================================

@dataclass
class Point:
    theta: float
    runaway: bool
    temperature: float | None   # operating point, C
    leakage_w: float | None     # Pleak at the operating point
    margin: float | None        # θ·dPleak/dT at the operating point
    tangent: float | None       # where θ·dPleak/dT = 1, C
    gap_at_tangent: float | None
    ambient: float
    dynamic_w: float

    @property
    def self_heating_k(self):
        return None if self.leakage_w is None else self.theta * self.leakage_w

    @property
    def rise_k(self):
        return None if self.temperature is None else self.temperature - self.ambient

    @property
    def flags(self):
        reported = [("operating point", self.temperature), ("tangent", self.tangent)]
        return [f"{name} {value:.2f} C extrapolated (outside -40 to 125 C)"
                for name, value in reported if value is not None and extrapolated(value)]


def _bisect(function, low, high, steps=BISECTIONS):
    """Sign change of function between low and high, by a fixed count of halvings."""
    low_value = function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if (function(middle) > 0) == (low_value > 0):
            low, low_value = middle, function(middle)
        else:
            high = middle
    return (low + high) / 2


def _tangent(ambient, theta, leakage):
    """Where θ·dPleak/dT first reaches 1 above ambient, or None within the span."""
    def tilt(temp):
        return theta * leakage.slope(temp) - 1

    samples = [(ambient, tilt(ambient))]
    step = STEP_K
    for _ in range(DOUBLINGS + 1):
        if samples[-1][1] >= 0:
            break
        samples.append((ambient + step, tilt(ambient + step)))
        step *= 2
    for (_, first), (temp, second) in zip(samples, samples[1:]):
        if second < first:
            raise ThermalError(f"dPleak/dT falls at {temp:.1f} C, so Pleak is not convex there "
                               "and the runaway test would not be exact")
    if samples[-1][1] < 0:
        return None
    if len(samples) == 1:
        return ambient
    return _bisect(tilt, samples[-2][0], samples[-1][0])


def _gap(ambient, theta, dynamic_w, leakage, temp):
    return ambient + theta * (dynamic_w + leakage.power(temp)) - temp


def runs_away(ambient, theta, dynamic_w, leakage):
    """The exact test alone: g above zero at its tangent."""
    tangent = _tangent(ambient, theta, leakage)
    return tangent is not None and _gap(ambient, theta, dynamic_w, leakage, tangent) > 0


def solve(ambient, theta, dynamic_w, leakage):
    """Lowest root of g(T) = Ta + θ(Pdyn + Pleak(T)) - T, or runaway, decided exactly.

    g is convex where Pleak is, so if g is still above zero where its slope
    reaches zero (θ·dPleak/dT = 1) there is no root: the block runs away. The
    slope is checked to rise at every sampled point, because the test is only
    exact on a convex Pleak.
    """
    if theta < 0:
        raise ThermalError(f"thermal resistance {theta} K/W is below zero")

    def gap(temp):
        return _gap(ambient, theta, dynamic_w, leakage, temp)

    tangent = _tangent(ambient, theta, leakage)
    if tangent is not None:
        at_tangent = gap(tangent)
        if at_tangent > 0:
            return Point(theta, True, None, None, None, tangent, at_tangent, ambient, dynamic_w)
        high = tangent
    else:
        # g falls everywhere sampled: bracket its root by doubling
        step, high = STEP_K, None
        for _ in range(DOUBLINGS + 1):
            if gap(ambient + step) <= 0:
                high = ambient + step
                break
            step *= 2
        if high is None:
            raise ThermalError(f"no operating point within {STEP_K * 2 ** DOUBLINGS:g} K of "
                               "ambient, and g has no tangent there")
    temperature = ambient if gap(ambient) <= 0 else _bisect(gap, ambient, high)
    return Point(theta, False, temperature, leakage.power(temperature),
                 theta * leakage.slope(temperature), tangent,
                 None if tangent is None else gap(tangent), ambient, dynamic_w)


def critical_theta(ambient, dynamic_w, leakage):
    """Least θ at which the block runs away, by bisection on the exact test; None if never."""
    def test(theta):
        return runs_away(ambient, theta, dynamic_w, leakage)

    theta = THETA_START
    if test(theta):
        for _ in range(THETA_STEPS):
            theta /= 2
            if not test(theta):
                break
        else:
            return theta
        low, high = theta, 2 * theta
    else:
        for _ in range(THETA_STEPS):
            theta *= 2
            if test(theta):
                break
        else:
            return None
        low, high = theta / 2, theta
    for _ in range(THETA_BISECTIONS):
        middle = math.sqrt(low * high)
        if middle in (low, high):
            break
        if test(middle):
            high = middle
        else:
            low = middle
    return high


# ============================================================================
# State weights
# ============================================================================

def _check_sum(weights, where):
    total = sum(weights.values())
    if abs(total - 1) > SUM_TOLERANCE:
        raise ThermalError(f"{where}: weights sum to {total:.12g}, not 1")
    return weights


def state_weights(cell_states, weighting, powers=None, pins=None, stored=0.5, chosen=None):
    """State index to weight for one cell; every weighting sums to 1.

    powers (state index to watts at the block's corner temperature) pick the
    worst, best and parking states as the audit does. Under pin
    probabilities the stored value has a probability of its own only under
    a vector where the cell holds; elsewhere the vector's whole weight goes
    to the one state that the function leaves.
    """
    where = f"{cell_states.cell}, weighting '{weighting}'"
    items = cell_states.states
    if weighting == "equal":
        return _check_sum({state.index: 1 / len(items) for state in items}, where)
    if weighting in ("worst", "best", "park"):
        if powers is None:
            raise ThermalError(f"{where}: needs the measured powers at the corner")
        picks = audit.parking(cell_states, powers)
        if weighting in ("worst", "best"):
            label = (picks.worst if weighting == "worst" else picks.best).label
            return _check_sum({state.index: float(state.label == label) for state in items}, where)
        members = [state for state in items if state.label in picks.keeps.states]
        by_value = {}
        for state in members:
            by_value.setdefault(audit.stored_value(state), []).append(state)
        weights = {state.index: 0.0 for state in items}
        for value, group in by_value.items():
            for state in group:
                weights[state.index] = 1 / len(by_value) / len(group)
        return _check_sum(weights, where)
    if weighting == "states":
        labels = {state.label: state.index for state in items}
        unknown = sorted(set(chosen or {}) - set(labels))
        if unknown:
            raise ThermalError(f"{where}: unknown state(s) {', '.join(unknown)}")
        weights = {state.index: 0.0 for state in items}
        for label, probability in (chosen or {}).items():
            if not 0 <= probability <= 1:
                raise ThermalError(f"{where}: probability of {label} is {probability}, "
                                   "outside 0 to 1")
            weights[labels[label]] = probability
        return _check_sum(weights, where)
    if weighting == "pins":
        return _pin_weights(cell_states, pins or {}, stored, where)
    raise ThermalError(f"{where}: unknown weighting; use one of {', '.join(WEIGHTINGS)}")


def _pin_weights(cell_states, pins, stored, where):
    missing = [pin for pin in cell_states.inputs if pin not in pins]
    unknown = [pin for pin in pins if pin not in cell_states.inputs]
    if missing or unknown:
        raise ThermalError(f"{where}: pins must give exactly {', '.join(cell_states.inputs)}"
                           + (f"; missing {', '.join(missing)}" if missing else "")
                           + (f"; not an input: {', '.join(unknown)}" if unknown else ""))
    for name, value in list(pins.items()) + [("stored", stored)]:
        if not 0 <= value <= 1:
            raise ThermalError(f"{where}: probability of {name} is {value}, outside 0 to 1")
    by_vector = {}
    for state in cell_states.states:
        by_vector.setdefault(tuple(state.inputs[pin] for pin in cell_states.inputs), []).append(state)
    weights = {state.index: 0.0 for state in cell_states.states}
    for vector in itertools.product((0, 1), repeat=len(cell_states.inputs)):
        share = math.prod(pins[pin] if level else 1 - pins[pin]
                          for pin, level in zip(cell_states.inputs, vector))
        members = by_vector.get(vector, [])
        if not members:
            if share > 0:
                raise ThermalError(f"{where}: input vector {vector} has no state")
            continue
        values = {audit.stored_value(state) for state in members}
        for state in members:
            if len(values) == 1:
                part = 1 / len(members)
            else:
                value = audit.stored_value(state)
                same = sum(1 for other in members if audit.stored_value(other) == value)
                part = (stored if value else 1 - stored) / same
            weights[state.index] += share * part
    return _check_sum(weights, where)


# ============================================================================
# Block files
# ============================================================================

@dataclass
class CellEntry:
    cell: str
    count: int
    weighting: str | None
    pins: dict = field(default_factory=dict)
    stored: float = 0.5
    states: dict = field(default_factory=dict)


@dataclass
class Block:
    name: str
    path: Path
    reason: str
    ambient: float
    theta: float
    dynamic_w: float
    process: str
    vdd: float
    weightings: list
    cells: list


def _number(data, key, where, low=None):
    if key not in data:
        raise ThermalError(f"{where}: key '{key}' is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThermalError(f"{where}: key '{key}' is {value!r}, not a number")
    if low is not None and value < low:
        raise ThermalError(f"{where}: key '{key}' is {value}, below {low:g}")
    return float(value)


def read_block(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ThermalError(f"{path}: no such block file") from None
    except tomllib.TOMLDecodeError as error:
        raise ThermalError(f"{path}: not TOML ({error})") from None
    where = str(path)
    unknown = sorted(set(data) - BLOCK_KEYS)
    if unknown:
        raise ThermalError(f"{where}: unknown key(s) {', '.join(unknown)}")
    for key in ("reason", "process"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise ThermalError(f"{where}: key '{key}' is missing or empty")
    weightings = data.get("weightings", [])
    if not isinstance(weightings, list) or any(item not in WEIGHTINGS for item in weightings):
        raise ThermalError(f"{where}: key 'weightings' must list some of {', '.join(WEIGHTINGS)}")
    if not isinstance(data.get("cells"), list) or not data["cells"]:
        raise ThermalError(f"{where}: key 'cells' is missing or empty")
    cells = []
    for number, entry in enumerate(data["cells"], start=1):
        at = f"{where}: cells[{number}]"
        if not isinstance(entry, dict):
            raise ThermalError(f"{at} is not a table")
        unknown = sorted(set(entry) - CELL_KEYS)
        if unknown:
            raise ThermalError(f"{at}: unknown key(s) {', '.join(unknown)}")
        if not isinstance(entry.get("cell"), str):
            raise ThermalError(f"{at}: key 'cell' is missing")
        count = entry.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ThermalError(f"{at}: key 'count' is {count!r}, not a whole number of 1 or more")
        weighting = entry.get("weighting")
        if weighting is None and not weightings:
            raise ThermalError(f"{at}: key 'weighting' is missing and the block lists no weightings")
        if weighting is not None and weighting not in WEIGHTINGS:
            raise ThermalError(f"{at}: key 'weighting' is '{weighting}'; "
                               f"use one of {', '.join(WEIGHTINGS)}")
        pins = entry.get("pins", {})
        chosen = entry.get("states", {})
        if not isinstance(pins, dict) or not isinstance(chosen, dict):
            raise ThermalError(f"{at}: keys 'pins' and 'states' must be tables")
        for key, value in list(pins.items()) + list(chosen.items()):
            _number({key: value}, key, at)
        stored = _number(entry, "stored", at) if "stored" in entry else 0.5
        cells.append(CellEntry(entry["cell"], count, weighting, dict(pins), stored, dict(chosen)))
    return Block(
        name=data.get("name", path.stem), path=path, reason=data["reason"].strip(),
        ambient=_number(data, "ambient_c", where, -273.15),
        theta=_number(data, "theta_k_per_w", where, 0.0),
        dynamic_w=_number(data, "dynamic_w", where, 0.0),
        process=data["process"], vdd=_number(data, "vdd", where, 0.0),
        weightings=list(weightings) or [None], cells=cells)


# ============================================================================
# Stage
# ============================================================================

@dataclass
class Solved:
    block: Block
    weighting: str | None
    corner: str
    picks: dict                 # cell -> text of the states weighted
    point: Point
    theta_c: float | None
    at_ambient_w: float
    at_cold_w: float
    leakage: object
    parts: list = field(default_factory=list)   # (cell, state index, count × weight)
    direct: object = None       # Direct, or the text of why it failed


def block_corner(context, block):
    for corner in context.corners.values():
        if corner.section == block.process and abs(corner.vdd - block.vdd) < 1e-9:
            return corner
    measured = ", ".join(f"{corner.section} {corner.vdd:g} V" for corner in context.corners.values())
    raise ThermalError(f"{block.path}: keys 'process' and 'vdd' give {block.process} at "
                       f"{block.vdd:g} V, which no measured corner has (measured: {measured})")


def block_leakage(context, block, corner, weighting):
    """Pleak(T) of a block under one weighting, the states each cell weights, and their weights."""
    terms, picks, parts = [], {}, []
    for entry in block.cells:
        if entry.cell not in context.cells:
            raise ThermalError(f"{block.path}: cell '{entry.cell}' was not measured in this run "
                               f"(cells: {', '.join(context.cells)})")
        cell_states = states.load(context, entry.cell)
        powers, _ = measure.corner_powers(measure.load_result(context, entry.cell, corner.name),
                                          corner)
        chosen = entry.weighting or weighting
        weights = state_weights(cell_states, chosen, powers, entry.pins, entry.stored,
                                entry.states)
        curves = fit.load(context, entry.cell, corner.name)
        for index, weight in weights.items():
            if weight > 0 and index not in curves:
                raise ThermalError(f"{block.path}: {entry.cell} state {index} has no fit")
            terms.append((entry.count * weight, curves.get(index)))
            if weight > 0:
                parts.append((entry.cell, index, entry.count * weight))
        named = [state.label for state in cell_states.states if weights[state.index] > 0]
        picks[entry.cell] = (f"{entry.count} × {chosen}: " + (
            "; ".join(named) if len(named) <= 3 else f"{len(named)} states"))
    return BlockLeakage(terms), picks, parts


def solve_block(context, block, weighting):
    corner = block_corner(context, block)
    leakage, picks, parts = block_leakage(context, block, corner, weighting)
    point = solve(block.ambient, block.theta, block.dynamic_w, leakage)
    return Solved(block, weighting, corner.name, picks, point,
                  critical_theta(block.ambient, block.dynamic_w, leakage),
                  leakage.power(block.ambient), leakage.power(COLD_C), leakage, parts)


WEIGHTING_NAMES = {"pins": "pin probabilities", "states": "state probabilities"}


def weighting_label(block, weighting):
    """Name of a block's weighting: the one asked for, or those its cells give."""
    names = [weighting] if weighting else sorted({entry.weighting for entry in block.cells})
    return ", ".join(WEIGHTING_NAMES.get(name, name) for name in names)


def default_blocks():
    return sorted(Path("blocks").glob("*.toml"))


def unsolvable(context, block):
    """Why a block cannot be solved from this run's measurements, or None."""
    try:
        block_corner(context, block)
    except ThermalError as error:
        return str(error)
    missing = [entry.cell for entry in block.cells if entry.cell not in context.cells]
    if missing:
        return f"cell(s) {', '.join(missing)} were not measured in this run"
    return None


def run(context, paths=None, command="thermal", blocked=None):
    """Solve every block under each of its weightings and write the reports.

    Given no paths, the committed blocks are solved, and one whose corner or
    cells this run did not measure is listed as not solved. blocked names a
    reason that stops every block, such as a failed fit; it is written into
    the report in place of the figures. A block whose point or tangent on
    the fit lies past 125 C is solved again on direct runs. Returns the
    solved cases and the direct figures that could not be made.
    """
    started = time.monotonic()
    explicit = bool(paths)
    paths = list(paths or default_blocks())
    if not paths:
        raise StageError("no block file given and none in blocks/")
    solved, skipped = [], []
    for path in paths:
        block = read_block(path)
        reason = blocked or (None if explicit else unsolvable(context, block))
        if reason:
            skipped.append((block, reason))
            log(f"thermal {block.name:16s} not solved: {reason}")
            continue
        for weighting in block.weightings:
            item = solve_block(context, block, weighting)
            solved.append(item)
            point = item.point
            state = ("runs away" if point.runaway else
                     f"T {point.temperature:.3f} C, margin {point.margin:.3g}")
            log(f"thermal {block.name:16s} {weighting_label(block, weighting):8s} {state}, θc "
                + ("none" if item.theta_c is None else f"{item.theta_c:.4g} K/W"))
    failures = direct_runs(context, solved)
    for item in solved:
        if isinstance(item.direct, Direct):
            log(f"thermal {item.block.name:16s} {weighting_label(item.block, item.weighting):8s} direct θc "
                + ("none" if item.direct.theta_c is None else f"{item.direct.theta_c:.4g} K/W")
                + f" over {item.direct.temps[0]:g} to {item.direct.temps[-1]:g} C"
                + ("" if item.direct.covers_tangent else
                   f", tangent at θ past the list ({_temp(item.point.tangent).replace('°', '')}"
                   " on the fit, extrapolated)"))
    for failure in failures:
        log(f"thermal direct FAILED: {failure}")
    write_reports(context, solved, skipped, run_line(context, command), failures)
    log(f"thermal {len(solved)} case(s) solved, {len(skipped)} block(s) not solved, "
        f"{len(failures)} direct case(s) failed, {time.monotonic() - started:.1f} s with reports")
    return solved, failures


# ============================================================================
# Direct runs past 125 C
# ============================================================================

DIRECT_FIRST_C = 130.0          # first temperature of a direct list
DIRECT_STEP_K  = 10.0
DIRECT_REACH_K = 50.0           # past the tangent at θc on the fit
DIRECT_POINTS  = 40             # 130 to 520 C at most


class DirectLeakage:
    """Pleak(T) on the fit up to 125 C and on direct runs above it.

    Above 125 C ln Pleak is linear in T between neighbouring measured
    temperatures, with the fit's value at 125 C as the first point, so each
    interval is one exponential. Past the last direct point the last
    interval's slope goes on; no reported temperature may lie there.
    """

    def __init__(self, fitted, temps, powers):
        if len(temps) != len(powers) or not temps:
            raise ThermalError(f"{len(temps)} direct temperatures against {len(powers)} powers")
        if any(later <= earlier for earlier, later in zip([RANGE[1]] + list(temps), temps)):
            raise ThermalError(f"direct temperatures {', '.join(f'{t:g}' for t in temps)} C "
                               f"must rise from above {RANGE[1]:g} C")
        for temp, watts in zip(temps, powers):
            if isinstance(watts, bool) or not isinstance(watts, (int, float)) \
                    or not math.isfinite(watts) or watts <= 0:
                raise ThermalError(f"direct Pleak at {temp:g} C is {watts!r}, not a positive number")
        self.fitted = fitted
        self.temps = [RANGE[1]] + [float(temp) for temp in temps]
        self.logs = [math.log(fitted.power(RANGE[1]))] + [math.log(watts) for watts in powers]
        self.rates = [(high - low) / (right - left) for left, right, low, high in
                      zip(self.temps, self.temps[1:], self.logs, self.logs[1:])]

    @property
    def top(self):
        return self.temps[-1]

    def _interval(self, temp):
        return min(bisect.bisect_right(self.temps, temp) - 1, len(self.rates) - 1)

    def power(self, temp):
        if temp <= RANGE[1]:
            return self.fitted.power(temp)
        index = self._interval(temp)
        return math.exp(self.logs[index] + self.rates[index] * (temp - self.temps[index]))

    def slope(self, temp):
        if temp <= RANGE[1]:
            return self.fitted.slope(temp)
        return self.rates[self._interval(temp)] * self.power(temp)


def check_reach(temps, reach):
    """Refuse a direct list that does not reach DIRECT_REACH_K past the reach temperature."""
    wanted = reach + DIRECT_REACH_K
    if not temps or max(temps) < wanted:
        last = f"ends at {max(temps):g} C" if temps else "is empty"
        raise ThermalError(f"the direct list {last}, short of {wanted:.1f} C "
                           f"({DIRECT_REACH_K:g} K past {reach:.2f} C)")


def direct_temps(reach):
    """Every DIRECT_STEP_K from DIRECT_FIRST_C to DIRECT_REACH_K past the reach temperature."""
    count = math.ceil((reach + DIRECT_REACH_K - DIRECT_FIRST_C) / DIRECT_STEP_K - 1e-9) + 1
    if count > DIRECT_POINTS:
        raise ThermalError(f"reaching {DIRECT_REACH_K:g} K past {reach:.2f} C "
                           f"needs {count} direct temperatures, more than {DIRECT_POINTS}")
    temps = [DIRECT_FIRST_C + DIRECT_STEP_K * step for step in range(max(count, 1))]
    check_reach(temps, reach)
    return temps


def direct_powers(parts, records, temps, where):
    """Block watts at each direct temperature, the weighted sum over its states.

    parts are (cell, state index, weight); records maps each cell to its
    direct session's result. Any point without a held number fails the
    whole sum, named by the lowest temperature that failed.
    """
    found = []
    for cell, index, weight in parts:
        result = records.get(cell)
        if result is None:
            raise ThermalError(f"{where}: {cell} has no direct session")
        if result.get("error"):
            raise ThermalError(f"{where}: {cell}: {result['error']}")
        record = next((item for item in result.get("states") or []
                       if isinstance(item, dict) and item.get("index") == index), None)
        if record is None:
            raise ThermalError(f"{where}: {cell} state {index} has no direct record")
        found.append((cell, record, weight))

    totals, errors = [], []
    for temp in temps:
        total = 0.0
        for cell, record, weight in found:
            name = f"{cell} {record.get('label', record['index'])} at {float(temp):g} C"
            points = record.get("points")
            point = points.get(f"{float(temp):g}") if isinstance(points, dict) else None
            watts = point.get("power_w") if isinstance(point, dict) else None
            if not isinstance(point, dict):
                errors.append(f"{name}: no direct record")
            elif point.get("error"):
                errors.append(f"{name}: {point['error']}")
            elif point.get("held") is not True:
                errors.append(f"{name}: the state is not recorded as held")
            elif isinstance(watts, bool) or not isinstance(watts, (int, float)) \
                    or not math.isfinite(watts) or watts <= 0:
                errors.append(f"{name}: power {watts!r} is not a positive number")
            else:
                total += weight * watts
        totals.append(total)
    if errors:
        more = f" ({len(errors) - 1} more point(s) failed)" if len(errors) > 1 else ""
        raise ThermalError(f"{where}: {errors[0]}{more}")
    return totals


@dataclass
class Direct:
    temps: list
    leakage: DirectLeakage
    point: Point                # at the block's θ, on the direct runs
    theta_c: float | None
    fit_tangent_c: float | None # tangent at θc, on the fit
    tangent_c: float | None     # tangent at the direct θc
    sessions: str               # cached or simulated, per cell

    @property
    def covers_tangent(self):
        """The tangent at the block's θ on the direct runs lies within them."""
        return self.point.tangent is not None and self.point.tangent <= self.leakage.top


def _where(item):
    return f"{item.block.name}, {weighting_label(item.block, item.weighting)} weighting"


def fit_reach(item):
    """Temperature the direct list must pass by DIRECT_REACH_K, or None if none is needed.

    Direct runs are needed where the fit puts the operating point or the
    tangent at θ above 125 C. The list then serves the direct θc, so it
    reaches past the tangent at θc on the fit, and past the operating
    point where that lies above 125 C. The tangent at θ is left out,
    because well below θc it lies far higher, where states stop holding.
    """
    point = item.point
    if not any(temp is not None and temp > RANGE[1] for temp in (point.temperature, point.tangent)):
        return None
    temps = []
    if item.theta_c is not None:
        temps.append(_tangent(item.block.ambient, item.theta_c, item.leakage))
    if point.temperature is not None and point.temperature > RANGE[1]:
        temps.append(point.temperature)
    temps = [temp for temp in temps if temp is not None]
    if not temps:
        raise ThermalError(f"{_where(item)}: the fit gives no θc and no operating point above "
                           f"{RANGE[1]:g} C, so the direct list has nothing to reach")
    return max(temps)


def solve_direct(item, temps, records, sessions=""):
    """θc, operating point and tangent of one solved case on its direct runs.

    The operating point and the tangent at θc must lie within the direct
    runs. The tangent at θ may lie past them, where it has no direct
    figure, but only while the block is stable with θ below the direct θc.
    """
    block = item.block
    where = _where(item)
    reach = fit_reach(item)
    if reach is not None:
        check_reach(temps, reach)
    leakage = DirectLeakage(item.leakage, temps,
                            direct_powers(item.parts, records, temps, where))
    point = solve(block.ambient, block.theta, block.dynamic_w, leakage)
    theta_c = critical_theta(block.ambient, block.dynamic_w, leakage)
    tangent_c = None if theta_c is None else _tangent(block.ambient, theta_c, leakage)
    reported = [("operating point", point.temperature), ("tangent at θc", tangent_c)]
    if point.runaway:
        reported.append(("tangent at θ", point.tangent))
    for name, temp in reported:
        if temp is not None and temp > leakage.top:
            raise ThermalError(f"{where}: the direct {name} {temp:.2f} C lies past the last "
                               f"direct run at {leakage.top:g} C")
    fit_tangent_c = (None if item.theta_c is None
                     else _tangent(block.ambient, item.theta_c, item.leakage))
    direct = Direct(list(temps), leakage, point, theta_c, fit_tangent_c, tangent_c, sessions)
    if not point.runaway and not direct.covers_tangent \
            and (theta_c is None or block.theta >= theta_c):
        raise ThermalError(f"{where}: the direct runs to {leakage.top:g} C hold neither the "
                           f"tangent at θ = {block.theta:g} K/W nor a θc above it")
    return direct


def direct_runs(context, solved):
    """Direct figures of every case whose point or tangent on the fit lies past 125 C.

    One session per cell of such a block at its corner measures the states
    that any of those cases weights, over one list that reaches past the
    highest of their reaches (fit_reach). A case whose figures cannot be
    made keeps the reason in place of them. Returns those reasons.
    """
    by_block = {}
    for item in solved:
        by_block.setdefault(item.block.path, []).append(item)
    version, kit_version = session.ngspice_version(), kitmod.kit_version(context.root)
    jobs, plans, failures = [], [], []
    for cases in by_block.values():
        block = cases[0].block
        items, reaches = [], []
        for item in cases:
            try:
                reach = fit_reach(item)
            except ThermalError as error:
                item.direct = str(error)
                failures.append(item.direct)
                continue
            if reach is not None:
                items.append(item)
                reaches.append(reach)
        if not items:
            continue
        try:
            temps = direct_temps(max(reaches))
        except ThermalError as error:
            for item in items:
                item.direct = f"{block.name}: {error}"
                failures.append(item.direct)
            continue
        corner = context.corners[items[0].corner]
        wanted = {}
        for item in items:
            for cell, index, _ in item.parts:
                wanted.setdefault(cell, set()).add(index)
        first = len(jobs)
        for cell, indices in wanted.items():
            cell_states = states.load(context, cell)
            jobs.append({
                "root": str(context.root), "build": str(context.build),
                "cell_states": cell_states, "corner": corner,
                "netlist": str(context.netlist(cell)), "ports": cell_states.ports,
                "kit_version": kit_version, "temps": temps, "ngspice": version,
                "states": [state for state in cell_states.states if state.index in indices],
                "tag": f"direct_{block.name}"})
        plans.append((items, temps, list(wanted), first))

    def progress(number, total, result):
        log(f"thermal direct {number}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{len(result['states']):3d} states {'cached' if result.get('cached') else 'simulated'}")

    results = session.run_jobs(jobs, context.jobs, progress) if jobs else []
    for items, temps, cells, first in plans:
        records = dict(zip(cells, results[first:first + len(cells)]))
        sessions = ", ".join(f"{cell} {'cached' if records[cell].get('cached') else 'simulated'}"
                             for cell in cells)
        for item in items:
            try:
                item.direct = solve_direct(item, temps, records, sessions)
            except ThermalError as error:
                item.direct = str(error)
                failures.append(item.direct)
    return failures


# ============================================================================
# Report
# ============================================================================

def _watts(value):
    if value is None:
        return "n/a"
    for scale, unit in ((1, "W"), (1e-3, "mW"), (1e-6, "µW"), (1e-9, "nW")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-12:.4g} pW"


def _row(item):
    point = item.point
    if point.runaway:
        state = (f"runs away: g = {point.gap_at_tangent:.3g} K > 0 at the tangent "
                 f"{point.tangent:.2f} °C")
        figures = ["none", "n/a", "n/a", "n/a", state]
    else:
        figures = [f"{point.temperature:.3f} °C", _watts(point.leakage_w),
                   f"{point.self_heating_k:.4g} K", f"{point.rise_k:.4g} K",
                   f"{point.margin:.4g}"]
    ratios = ["n/a", "n/a"] if point.runaway else [
        f"{point.leakage_w / item.at_ambient_w:.4g}", f"{point.leakage_w / item.at_cold_w:.4g}"]
    return ([item.block.name, weighting_label(item.block, item.weighting), item.corner,
             f"{item.block.ambient:g} °C", f"{item.block.theta:g} K/W", _watts(item.block.dynamic_w)]
            + figures
            + ["never" if item.theta_c is None else f"{item.theta_c:.4g} K/W"] + ratios
            + ["; ".join(point.flags) or "none"])


HEADER = ["block", "weighting", "corner", "Ta", "θ", "Pdyn", "T", "Pleak(T)", "θ·Pleak",
          "T - Ta", "margin θ·dPleak/dT", "θc", "Pleak(T)/Pleak(Ta)", "Pleak(T)/Pleak(-40 °C)",
          "flags"]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _skipped(skipped):
    if not skipped:
        return []
    return ["", "Blocks not solved in this run:", ""] + [f"- {block.name}: {reason}"
                                                         for block, reason in skipped]


DIRECT_HEADER = ["block", "weighting", "direct runs", "θc on fit", "θc on direct runs",
                 "difference", "tangent at θc, fit / direct", "Pleak there, fit against direct",
                 "tangent at θ, fit / direct", "Pleak there, fit against direct",
                 "operating point, direct"]

DIRECT_TEXT = ("Where the operating point or the tangent on the fit lies above 125 °C, the states "
               "that the block weights are measured directly at its corner, every "
               f"{DIRECT_STEP_K:g} K from {DIRECT_FIRST_C:g} °C to at least {DIRECT_REACH_K:g} K "
               "past the tangent at θc on the fit, and past the operating point where that lies "
               "above 125 °C, in one ngspice session per cell. Above 125 °C Pleak is then the "
               "weighted sum of those runs, with ln Pleak linear in T between the measured "
               "temperatures and the fit's value at 125 °C as the first point. At and below "
               "125 °C the fit is kept. θc, the operating point and the tangents are solved "
               "again with the same runaway test, and the fit's extension is held against Pleak "
               "on the direct runs at the fit's two tangents, as (fit - direct) / direct. The "
               "list is not stretched to the tangent at the block's own θ. Where that tangent "
               "lies past the last direct run it has no direct figure, and only the fit's "
               "value is given, marked as extrapolated beyond the direct runs.")


def _temp(value):
    return "none" if value is None else f"{value:.2f} °C"


def _theta(value):
    return "never" if value is None else f"{value:.4g} K/W"


def _apart(item, temp):
    if temp is None:
        return "n/a"
    if temp > item.direct.leakage.top:
        return f"not measured (past the last direct run at {item.direct.leakage.top:g} °C)"
    fitted, direct = item.leakage.power(temp), item.direct.leakage.power(temp)
    return f"{_watts(fitted)} against {_watts(direct)} ({fitted / direct - 1:+.2%})"


def _own_tangent(item):
    direct = item.direct
    if direct.covers_tangent:
        return f"{_temp(item.point.tangent)} / {_temp(direct.point.tangent)}"
    return (f"{_temp(item.point.tangent)} / none, past the last direct run at "
            f"{direct.leakage.top:g} °C (fit figure only, extrapolated)")


def _beyond(item):
    """Plain statement for a case whose tangent at θ has no direct figure."""
    direct = item.direct
    return (f"{item.block.name}, {weighting_label(item.block, item.weighting)} weighting: the tangent at "
            f"θ = {item.block.theta:g} K/W lies at {_temp(item.point.tangent)} on the fit, "
            f"beyond the direct runs, which end at {direct.leakage.top:g} °C. That figure is the "
            "fit's extension only and was not measured directly. The direct runs still show "
            f"the block stable at θ, which lies below its direct θc of {_theta(direct.theta_c)}.")


def _direct_row(item):
    head = [item.block.name, weighting_label(item.block, item.weighting)]
    direct = item.direct
    if isinstance(direct, str):
        return head + ["FAIL (listed below)"] + ["n/a"] * (len(DIRECT_HEADER) - 3)
    point = direct.point
    if direct.theta_c is None or item.theta_c is None:
        difference = "n/a"
    else:
        difference = (f"{direct.theta_c - item.theta_c:+.4g} K/W "
                      f"({direct.theta_c / item.theta_c - 1:+.2%})")
    return head + [
        f"{direct.temps[0]:g} to {direct.temps[-1]:g} °C, {len(direct.temps)} points "
        f"({direct.sessions})",
        _theta(item.theta_c), _theta(direct.theta_c), difference,
        f"{_temp(direct.fit_tangent_c)} / {_temp(direct.tangent_c)}",
        _apart(item, direct.fit_tangent_c),
        _own_tangent(item),
        _apart(item, item.point.tangent),
        "runs away" if point.runaway else
        f"{point.temperature:.3f} °C, margin {point.margin:.4g}"]


def _direct(solved, failures):
    rows = [_direct_row(item) for item in solved if item.direct is not None]
    if not solved:
        return []
    if not rows:
        return ["", "No block has its operating point or tangent above 125 °C on the fit, so "
                    "none is measured directly."]
    lines = ["", DIRECT_TEXT, "", "The figures on the fit and on the direct runs are given "
                                  "below.", ""] + _table(DIRECT_HEADER, rows)
    beyond = [_beyond(item) for item in solved
              if isinstance(item.direct, Direct) and not item.direct.covers_tangent]
    if beyond:
        lines += ["", "Tangents at θ extrapolated beyond the direct runs:", ""]
        lines += [f"- {text}" for text in beyond]
    if failures:
        lines += ["", "Direct figures that could not be made:", ""]
        lines += [f"- {failure}" for failure in failures]
    return lines


def write_reports(context, solved, skipped, line, failures=()):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    intro = ("Each block is solved for the lowest root of g(T) = Ta + θ(Pdyn + Pleak(T)) - T, where "
             "Pleak is the weighted sum of the fitted per-state leakage of its cells at its process "
             "and supply. Where g stays above zero at the tangent temperature (θ·dPleak/dT = 1) the "
             "block runs away. The margin θ·dPleak/dT must be below 1 at a stable point. θc is the "
             "least thermal resistance at which the block runs away with its Ta and Pdyn. "
             "Temperatures outside -40 to 125 °C use the fit's exponential continuation and are "
             "flagged.")
    lines = ["# Thermal operating points", "", line, "", intro, "",
             "The operating point of each block and weighting is given below.", ""]
    lines += _table(HEADER, [_row(item) for item in solved])
    lines += _skipped(skipped)
    lines += _direct(solved, failures)
    for item in solved:
        tag = f"{item.block.name}__{item.weighting or 'cells'}"
        lines += ["", f"## {item.block.name}, {weighting_label(item.block, item.weighting)} weighting", "",
                  item.block.reason, "", "The states weighted per cell are listed below.", ""]
        lines += [f"- {cell}: {text}" for cell, text in item.picks.items()]
        lines += ["", f"Plot of g(T): `plots/thermal__{tag}.png`."]
    (folder / "thermal.md").write_text("\n".join(lines) + "\n")
    summary = ["## Thermal operating points", "", line, "",
               "The committed blocks are solved below; a runaway block has no operating point.", ""]
    summary += _table(HEADER, [_row(item) for item in solved])
    summary += _skipped(skipped)
    summary += _direct(solved, failures)
    (folder / "thermal_summary.md").write_text("\n".join(summary) + "\n")
    for item in solved:
        tag = f"{item.block.name}__{item.weighting or 'cells'}"
        plots.thermal_plot(folder / "plots" / f"thermal__{tag}.png",
                           f"{item.block.name}, {weighting_label(item.block, item.weighting)} weighting",
                           item.block.ambient, item.block.theta, item.block.dynamic_w,
                           item.leakage, item.point)
