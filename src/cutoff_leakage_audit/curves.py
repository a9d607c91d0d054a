# ----------------------------------------------------------------------------
# curves.py    ln P against temperature, fitted per state
# ----------------------------------------------------------------------------

import bisect
import math
import statistics
from dataclasses import dataclass

import numpy

from . import session

# Temperature lists (C)
FIT_TEMPS          = tuple(float(temp) for temp in session.FIT_TEMPS)
HELD_OUT_TEMPS     = tuple(float(temp) for temp in session.HELD_OUT_TEMPS)
EXTRAPOLATED_TEMPS = tuple(float(temp) for temp in session.EXTRAPOLATED_TEMPS)
RANGE              = (min(FIT_TEMPS), max(FIT_TEMPS))

# Candidate forms, in order of preference on equal leave-one-out error
FORMS = ("spline", "cubic", "floor")

# Unseen-temperature gate
UNSEEN_RELATIVE = 0.05
UNSEEN_ABSOLUTE = 1e-12         # W

# Per-kelvin coefficient
BETA_TEMPS     = (25.0, 85.0, 125.0)
SLOPE_SPAN     = (25.0, 125.0)
REFERENCE_BETA = (0.05, 0.07)   # per kelvin

# Cubic in scaled temperature
CUBIC_CENTRE = 42.5
CUBIC_SCALE  = 82.5

# Floor plus exponential: a rate grid, then a finer one around its best
RATE_GRID    = numpy.geomspace(1e-3, 0.3, 241)
RATE_FINE    = 81
RATE_ORIGIN  = 125.0


class FitError(Exception):
    """A state whose fit-list records cannot be fitted; the message names it."""


# ============================================================================
# Curves
# ============================================================================

class Curve:
    """ln P against T in one form, continued linearly in ln P beyond its points."""

    def __init__(self, form, temps, logs):
        self.form = form
        self.temps = tuple(float(temp) for temp in temps)
        self.logs = tuple(float(value) for value in logs)
        self.low, self.high = min(self.temps), max(self.temps)
        x = numpy.array(self.temps)
        y = numpy.array(self.logs)
        if form == "spline":
            self.spline = NaturalSpline(x, y)
            self.params = {}
        elif form == "cubic":
            self.coefficients = numpy.polyfit((x - CUBIC_CENTRE) / CUBIC_SCALE, y, 3)
            self.params = {"coefficients": [float(value) for value in self.coefficients]}
        elif form == "floor":
            floor, scale, rate = floor_fit(x, y)
            self.params = {"floor_w": floor, "scale_w": scale, "rate_per_k": rate}
        else:
            raise FitError(f"unknown form '{form}'")

    def _value(self, temp):
        if self.form == "spline":
            return self.spline.value(temp)
        if self.form == "cubic":
            return numpy.polyval(self.coefficients, (temp - CUBIC_CENTRE) / CUBIC_SCALE)
        floor, scale, rate = self.params["floor_w"], self.params["scale_w"], self.params["rate_per_k"]
        return numpy.log(floor + scale * numpy.exp(rate * (temp - RATE_ORIGIN)))

    def _slope(self, temp):
        if self.form == "spline":
            return self.spline.slope(temp)
        if self.form == "cubic":
            return numpy.polyval(numpy.polyder(self.coefficients),
                                 (temp - CUBIC_CENTRE) / CUBIC_SCALE) / CUBIC_SCALE
        floor, scale, rate = self.params["floor_w"], self.params["scale_w"], self.params["rate_per_k"]
        term = scale * numpy.exp(rate * (temp - RATE_ORIGIN))
        return rate * term / (floor + term)

    def log_power(self, temp):
        """ln P at a temperature or an array of them; linear in T beyond the end points."""
        if self.form == "spline" and not numpy.ndim(temp):
            return self.spline.scalar_log(float(temp))
        temp = numpy.asarray(temp, dtype=float)
        inside = numpy.clip(temp, self.low, self.high)
        value = self._value(inside) + self._slope(inside) * (temp - inside)
        return float(value) if value.ndim == 0 else value

    def power(self, temp):
        return numpy.exp(self.log_power(temp)) if numpy.ndim(temp) else math.exp(self.log_power(temp))

    def beta(self, temp):
        """d ln P / dT, per kelvin; constant beyond the end points."""
        inside = min(max(float(temp), self.low), self.high)
        if self.form == "spline":
            return self.spline.scalar_slope(inside)
        return float(self._slope(inside))


class NaturalSpline:
    """Cubic spline through every point with zero curvature at both ends."""

    def __init__(self, x, y):
        self.x = numpy.asarray(x, dtype=float)
        self.y = numpy.asarray(y, dtype=float)
        if len(self.x) < 3 or numpy.any(numpy.diff(self.x) <= 0):
            raise FitError("a spline needs three or more points in rising order")
        widths = numpy.diff(self.x)
        rises = numpy.diff(self.y) / widths
        count = len(self.x) - 2
        system = numpy.zeros((count, count))
        for row in range(count):
            system[row, row] = 2 * (widths[row] + widths[row + 1])
            if row > 0:
                system[row, row - 1] = widths[row]
            if row < count - 1:
                system[row, row + 1] = widths[row + 1]
        curvature = numpy.zeros(len(self.x))
        curvature[1:-1] = numpy.linalg.solve(system, 6 * numpy.diff(rises))
        self.widths, self.rises, self.curvature = widths, rises, curvature
        self.points, self.value_list = self.x.tolist(), self.y.tolist()
        self.width_list, self.rise_list = widths.tolist(), rises.tolist()
        self.curvature_list = curvature.tolist()

    # Scalar path, without numpy's per-call cost, for the thermal solver's loops
    def _scalar_parts(self, temp):
        index = min(max(bisect.bisect_right(self.points, temp) - 1, 0), len(self.points) - 2)
        width = self.width_list[index]
        return (index, width, self.points[index + 1] - temp, temp - self.points[index],
                self.curvature_list[index], self.curvature_list[index + 1])

    def scalar_value(self, temp):
        index, width, left, right, low, high = self._scalar_parts(temp)
        return ((low * left ** 3 + high * right ** 3) / (6 * width)
                + (self.value_list[index] / width - low * width / 6) * left
                + (self.value_list[index + 1] / width - high * width / 6) * right)

    def scalar_slope(self, temp):
        index, width, left, right, low, high = self._scalar_parts(temp)
        return ((high * right ** 2 - low * left ** 2) / (2 * width) + self.rise_list[index]
                - (high - low) * width / 6)

    def scalar_log(self, temp):
        inside = min(max(temp, self.points[0]), self.points[-1])
        return self.scalar_value(inside) + self.scalar_slope(inside) * (temp - inside)

    def _parts(self, temp):
        temp = numpy.asarray(temp, dtype=float)
        index = numpy.clip(numpy.searchsorted(self.x, temp, side="right") - 1, 0, len(self.x) - 2)
        width = self.widths[index]
        return (width, self.x[index + 1] - temp, temp - self.x[index],
                self.curvature[index], self.curvature[index + 1], index)

    def value(self, temp):
        width, left, right, low, high, index = self._parts(temp)
        return (low * left ** 3 + high * right ** 3) / (6 * width) \
            + (self.y[index] / width - low * width / 6) * left \
            + (self.y[index + 1] / width - high * width / 6) * right

    def slope(self, temp):
        width, left, right, low, high, index = self._parts(temp)
        return (high * right ** 2 - low * left ** 2) / (2 * width) + self.rises[index] \
            - (high - low) * width / 6


def floor_fit(temps, logs):
    """Floor, scale and rate of P = floor + scale·exp(rate·(T - 125)) in least squares of ln P.

    For each rate the floor and scale come from least squares of relative
    error, which is linear; the rate is the best of a fixed grid, refined on a
    finer grid between its neighbours.
    """
    temps = numpy.asarray(temps, dtype=float)
    logs = numpy.asarray(logs, dtype=float)
    unit = math.exp(float(numpy.max(logs)))
    powers = numpy.exp(logs) / unit

    def solve(rates):
        rates = numpy.atleast_1d(rates)
        terms = numpy.exp(rates[:, None] * (temps[None, :] - RATE_ORIGIN))
        weights = 1 / powers ** 2
        # Normal equations of the weighted least squares in (floor, scale)
        weight_sum = weights.sum()
        cross_sum = (weights * terms).sum(axis=1)
        term_square_sum = (weights * terms ** 2).sum(axis=1)
        power_sum = (weights * powers).sum()
        term_power_sum = (weights * terms * powers).sum(axis=1)
        determinant = weight_sum * term_square_sum - cross_sum ** 2
        with numpy.errstate(divide="ignore", invalid="ignore"):
            floor = (power_sum * term_square_sum - term_power_sum * cross_sum) / determinant
            scale = (weight_sum * term_power_sum - cross_sum * power_sum) / determinant
            negative = floor < 0
            floor = numpy.where(negative, 0.0, floor)
            scale = numpy.where(negative, term_power_sum / term_square_sum, scale)
            model = floor[:, None] + scale[:, None] * terms
            cost = numpy.where((model > 0).all(axis=1) & (scale > 0),
                               ((numpy.log(numpy.where(model > 0, model, 1.0)) - logs[None, :]
                                 + math.log(unit)) ** 2).sum(axis=1),
                               numpy.inf)
        return floor, scale, cost

    floor, scale, cost = solve(RATE_GRID)
    best = int(numpy.argmin(cost))
    if not numpy.isfinite(cost[best]):
        raise FitError("no positive floor-plus-exponential curve fits these points")
    fine = numpy.linspace(RATE_GRID[max(best - 1, 0)],
                          RATE_GRID[min(best + 1, len(RATE_GRID) - 1)], RATE_FINE)
    floor, scale, cost = solve(fine)
    best = int(numpy.argmin(cost))
    floor, scale, rate = floor[best:best + 1], scale[best:best + 1], fine[best]
    return float(floor[0] * unit), float(scale[0] * unit), float(rate)


# ============================================================================
# One state
# ============================================================================

@dataclass
class StateFit:
    form: str
    curve: Curve
    loo: dict                   # form -> worst relative leave-one-out error (None: no fit)


def fit_points(record, where):
    """Fit-list temperature to watts from one state's record; nothing else is passed on."""
    points = {}
    for temp in FIT_TEMPS:
        point = record["points"].get(f"{temp:g}")
        if point is None:
            raise FitError(f"{where}: no record at {temp:g} C of the fit list")
        if point.get("error"):
            raise FitError(f"{where}: {temp:g} C failed: {point['error']}")
        points[temp] = point.get("power_w")
    return points


def fit_state(points, where="state"):
    """Choose the form by leave-one-out over the interior fit points, then fit all eight.

    points maps temperature to watts and may hold fit-list temperatures only,
    so a held-out record can never reach the fit or the choice of form.
    """
    for temp in points:
        if float(temp) not in FIT_TEMPS:
            raise FitError(f"{where}: {temp:g} C is not on the fit list and may not reach the fit")
    temps, logs = [], []
    for temp in FIT_TEMPS:
        if temp not in points:
            raise FitError(f"{where}: no record at {temp:g} C of the fit list")
        value = points[temp]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise FitError(f"{where}: {temp:g} C: power {value!r} is not a positive number")
        temps.append(temp)
        logs.append(math.log(value))

    loo = {}
    for form in FORMS:
        try:
            loo[form] = leave_one_out(form, temps, logs)
        except FitError:
            loo[form] = None
    usable = [form for form in FORMS if loo[form] is not None]
    if not usable:
        raise FitError(f"{where}: no form fits")
    form = min(usable, key=lambda name: (loo[name], FORMS.index(name)))
    return StateFit(form, Curve(form, temps, logs), loo)


def leave_one_out(form, temps, logs):
    """Worst relative error at each interior point, fitted without it."""
    worst = 0.0
    for left in range(1, len(temps) - 1):
        kept = [index for index in range(len(temps)) if index != left]
        curve = Curve(form, [temps[index] for index in kept], [logs[index] for index in kept])
        worst = max(worst, abs(math.expm1(curve.log_power(temps[left]) - logs[left])))
    return worst


# ============================================================================
# Unseen and extrapolated temperatures
# ============================================================================

def bound(direct):
    """Allowed distance from a direct run: 5% or 1 pW, whichever is larger."""
    return max(UNSEEN_RELATIVE * direct, UNSEEN_ABSOLUTE)


def within_bound(fitted, direct):
    return abs(fitted - direct) <= bound(direct)


def extrapolated(temp):
    return not RANGE[0] <= float(temp) <= RANGE[1]


@dataclass
class Comparison:
    temp: float
    fitted: float
    direct: float | None
    error: str | None = None     # why there is no direct number

    @property
    def relative(self):
        return None if self.direct is None else (self.fitted - self.direct) / self.direct

    @property
    def passed(self):
        return self.direct is not None and within_bound(self.fitted, self.direct)


def compare(curve, record, temps):
    rows = []
    for temp in temps:
        point = record["points"].get(f"{temp:g}")
        fitted = curve.power(temp)
        if point is None:
            rows.append(Comparison(temp, fitted, None, f"no record at {temp:g} C"))
        elif point.get("error") or point.get("power_w") is None:
            rows.append(Comparison(temp, fitted, None, point.get("error") or "no number"))
        else:
            rows.append(Comparison(temp, fitted, float(point["power_w"])))
    return rows


# ============================================================================
# Per-kelvin coefficient
# ============================================================================

def betas(curve):
    """β at each of BETA_TEMPS and the single-exponential slope between 25 and 125 C."""
    figures = {f"beta_{temp:g}": curve.beta(temp) for temp in BETA_TEMPS}
    low, high = SLOPE_SPAN
    figures["slope_25_125"] = (curve.log_power(high) - curve.log_power(low)) / (high - low)
    return figures


@dataclass
class Spread:
    least: float
    least_label: str
    median: float
    greatest: float
    greatest_label: str
    inside: int                 # count within the reference's range
    count: int


def spread(values):
    """Least, median and greatest of (label, value) pairs; the first of equals is named."""
    if not values:
        raise FitError("no values to summarise")
    least = min(values, key=lambda item: item[1])
    greatest = max(values, key=lambda item: item[1])
    inside = sum(1 for _, value in values if REFERENCE_BETA[0] <= value <= REFERENCE_BETA[1])
    return Spread(least[1], least[0], statistics.median(value for _, value in values),
                  greatest[1], greatest[0], inside, len(values))


# ============================================================================
# Level offset and apparent temperature of a shipped corner
# ============================================================================

LEVEL_FLOOR      = 0.02          # |u| above which a corner can be flagged
LEVEL_SPREADS    = 3.0           # and above this many interquartile half-ranges
ROOT_GRID_K      = 1.0
ROOT_STEPS       = 40


@dataclass
class GroupLevel:
    name: str
    log_ratio: float            # ln(shipped / measured at the corner's temperature)
    apparent: float | None      # C, None where no temperature in range gives the shipped value
    beta: float                 # d ln G / dT at the corner's temperature
    note: str = ""
    side: int = 0               # +1 above the fit's range, -1 below, 0 solved

    @property
    def rank(self):
        """The apparent temperature for ranking: beyond every number where there is none."""
        return self.apparent if self.apparent is not None else self.side * math.inf


def group_power(curves, temp):
    return statistics.fmean(curve.power(temp) for curve in curves)


def group_beta(curves, temp):
    powers = [curve.power(temp) for curve in curves]
    return sum(power * curve.beta(temp) for power, curve in zip(powers, curves)) / sum(powers)


def apparent_temperature(curves, shipped, near):
    """Temperature in -40 to 125 C at which the group's fitted mean equals shipped.

    Returns (temperature or None, note, side): side is +1 where the shipped
    value lies above the fit's range, -1 below it and 0 where a root exists.
    Of several roots the one nearest to near is taken.
    """
    target = math.log(shipped)

    def gap(temp):
        return math.log(group_power(curves, temp)) - target

    grid = numpy.arange(RANGE[0], RANGE[1] + ROOT_GRID_K / 2, ROOT_GRID_K)
    gaps = list(numpy.log(numpy.mean([curve.power(grid) for curve in curves], axis=0)) - target)
    roots = []
    for index in range(len(grid) - 1):
        low, high = float(grid[index]), float(grid[index + 1])
        low_gap, high_gap = gaps[index], gaps[index + 1]
        if low_gap == 0:
            roots.append(low)
            continue
        if low_gap * high_gap > 0:
            continue
        for _ in range(ROOT_STEPS):
            middle = (low + high) / 2
            if (gap(middle) > 0) == (low_gap > 0):
                low, low_gap = middle, gap(middle)
            else:
                high = middle
        roots.append((low + high) / 2)
    if gaps[-1] == 0:
        roots.append(float(grid[-1]))
    if not roots:
        side = -1 if gaps[0] > 0 else 1
        return None, (f"the shipped value lies {'below' if side < 0 else 'above'} the fit's range "
                      f"({group_power(curves, RANGE[0]) / 1e-12:.4g} to "
                      f"{group_power(curves, RANGE[1]) / 1e-12:.4g} pW), so no temperature gives it"), side
    return min(roots, key=lambda root: (abs(root - near), root)), "", 0


def rank_quantile(values, share):
    """Quantile of numbers that may include -inf and +inf for values beyond the range.

    Linear between ranks where both neighbours are numbers; where one is
    infinite, the nearer rank is taken (the lower one halfway), so the result
    is never made up.
    """
    ordered = sorted(values)
    if not ordered:
        raise FitError("no values to rank")
    position = share * (len(ordered) - 1)
    low, high = math.floor(position), math.ceil(position)
    if math.isfinite(ordered[low]) and math.isfinite(ordered[high]):
        return ordered[low] + (ordered[high] - ordered[low]) * (position - low)
    return ordered[low] if position - low <= high - position else ordered[high]


@dataclass
class CornerLevel:
    corner: str
    groups: list                # GroupLevel
    median_log: float
    quartiles: tuple            # (Q1, Q3) of the log ratios
    apparent_median: float      # C; -inf or +inf where the median group has no solution
    apparent_quartiles: tuple
    unsolved: int
    beta: float                 # median group beta at the corner's temperature
    kelvin: float               # ln(1 + u) / beta
    flagged: bool

    @property
    def offset(self):
        return math.expm1(self.median_log)


def corner_level(corner, groups):
    """Level offset, apparent temperature and the flag of one shipped corner."""
    if not groups:
        raise FitError(f"{corner}: no shipped group to place")
    logs = [group.log_ratio for group in groups]
    median = statistics.median(logs)
    first, third = (float(value) for value in numpy.percentile(logs, [25, 75]))
    ranks = [group.rank for group in groups]
    beta = statistics.median(group.beta for group in groups)
    flagged = abs(math.expm1(median)) > LEVEL_FLOOR and abs(median) > LEVEL_SPREADS * (third - first) / 2
    return CornerLevel(
        corner=corner, groups=groups, median_log=median, quartiles=(first, third),
        apparent_median=rank_quantile(ranks, 0.5),
        apparent_quartiles=(rank_quantile(ranks, 0.25), rank_quantile(ranks, 0.75)),
        unsolved=sum(1 for group in groups if group.apparent is None), beta=beta,
        kelvin=median / beta, flagged=flagged)
