# ----------------------------------------------------------------------------
# searching.py   Constraint trials, bisection and search sessions
# ----------------------------------------------------------------------------

import json
import math
import re

from .. import kit as kitmod
from .. import session
from . import delay, grid
from .planning import PULSE, BracketError, ConstraintError

RECORD = "constraint record 8"

# Pass criterion: output delay pushed out by at most 10%
PUSHOUT = 0.10

# Search limits
RESOLUTION_NS  = 0.0005
MAX_STEPS      = 24
SAME_SIDE      = 2              # steps moving one end before the window is halved
NUDGE          = 0.25           # share of the resolution a trial lies past the interpolation
INSIDE         = 0.75           # share of the resolution a level's point lies inside an end
REACH          = 2.0            # resolutions past an end from which a level's point is moved in
WIDENINGS      = 3
HALF_WIDTH_NS  = 0.008          # least half-width of a predicted window
HALF_SHARE     = 0.10           # and this share of the step from the nearest result
EDGE_SHARE     = 0.4            # or of the slew step, with one neighbour known
PULSE_FLOOR_NS = 0.001          # a pulse is never narrower than this
MISSED         = "missed"       # a bound whose upper end did not hold
LOWER_PASSES   = "lower passes" # a bound whose lower end held too
UPPER          = "upper"        # a window to run at its upper end alone
ABOVE          = "above"        # a window whose lower end already failed, searched from it

# Trial transient
PAD_NS        = 0.05            # before the first ramp starts
SETTLE_NS     = 0.1             # after the last deadline, before the stored value is read
STAY_NS       = 1.5             # after the last edge, where no output may move
REF_WINDOW_NS = 1.5             # after the launching ramp, in a reference run
MAX_STEP_PS   = 10.0            # also on slow ramps: a 1% step gave 3 ps of delay noise
LOAD_PF       = 0.001           # every output, as in the smallest delay-table load

# Storage level: where a storage node stands after it first crosses mid-rail
SAMPLES_NS    = (0.3, 0.6, 1.2) # reads this long after the crossing
MID_SHARE     = 0.5             # the limit, as a share of VDD from the right rail
OFF_RAIL      = 0.05            # a level nearer a rail than this share has settled

# Clock gate: the clock pulse of a trial and the criterion on its output pulse
HIGH_EXTRA_NS = 0.5             # high time of the clock: its full ramp plus this
GATE_PEAK     = 0.90            # an enabled pulse rises above this share of VDD
GATE_WIDTH    = 0.90            # and stays there this share of the reference pulse's time
GATE_QUIET    = 0.10            # a disabled cycle keeps the output below this share
PULSE_REASON  = "pulse: "       # a verdict of the pulse criterion alone
WRONG_VALUE   = "stored the wrong value"

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(?:\s|$)")
_ECHO = re.compile(r"^ngspice \d+ -> ")
_NO_CROSSING = (re.compile(r"^Error: measure\s+(\w+)\s+when\(WHEN\) : out of interval$"),
                re.compile(r"^meas tran (\w+) when .* failed!$"))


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


def wave(level, edges):
    """PWL of one input with any number of ramps: pwl's parameters for up to two, else the
    points of the first two as pwl joins them and each later ramp in turn."""
    if len(edges) <= 2:
        return pwl(level, edges)
    l0, l1, l2, ta, tb, tc, td = pwl(level, edges[:2])
    points = [(0.0, l0), (ta, l0), (tb, l1), (tc, l1), (td, l2)]
    for start, end, target in edges[2:]:
        if start < points[-1][0] + 1e-6:
            raise ConstraintError(f"a ramp at {start:g} ns starts before the one before it ends")
        points += [(start, points[-1][1]), (end, target)]
    return tuple(points)


def high_time(ramp):
    """Clock high time (ns, 50% to 50%) of a clock gate's trial at a clock ramp."""
    return ramp + HIGH_EXTRA_NS


def layout(scenario, x, ramps):
    """50% times of the edges (ns) for a trial at x; a clock gate's appended fall of the
    clock comes a high time after its rise."""
    first = PAD_NS + max(ramps[0] / 2, ramps[1] / 2 - x)
    times = [first, first + x]
    if len(ramps) > 2:
        rise = scenario.cycle["rise"]
        times.append(times[rise] + high_time(ramps[rise]))
    return times


def trial_edges(scenario):
    """The scenario's edges, with a clock gate's appended fall of the clock."""
    edges = list(scenario.edges)
    if scenario.cycle and scenario.cycle["fall"] is None:
        edges.append(type(edges[0])(scenario.cycle["clock"], False))
    return edges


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
            lines = [line for pin in self.inputs if not _points(waves[pin])
                     for line in _alter(pin, waves[pin])]
            lines += [f"alterparam {name.lower()}={value}" for name, value in initial.items()]
            lines += ["reset", f"option temp={self.temp:g}"]

            # The deck's sources have two ramps; a wave with more is altered after the reset
            return lines + [_source(pin, waves[pin], self.vdd) for pin in self.inputs
                            if _points(waves[pin])]
        lines = []
        for pin in self.inputs:
            if waves[pin] != self.waves.get(pin):
                lines.append(_source(pin, waves[pin], self.vdd))
                self.waves[pin] = waves[pin]
        return lines


def _source(pin, params, vdd):
    """alter line of one input's PWL, from the same parameters as the deck's or from the
    points of a wave with more ramps."""
    if _points(params):
        points = list(params)
    else:
        l0, l1, l2, ta, tb, tc, td = params
        points = [(0.0, l0), (ta, l0), (tb, l1), (tc, l1), (td, l2)]
    text = " ".join(f"{time:.9g}n {level * vdd:.9g}" for time, level in points)
    return f"alter @V{pin}[pwl] = [ {text} ]"


def trial_commands(scenario, x, ramps, refs, conventions, drive, initial, outputs, storage=()):
    """Source, tran and meas lines of one trial; also its stop and launch times (ns).

    storage names the storage nodes whose first crossing of mid-rail is measured, so that
    sample_commands can read their level at fixed times later.
    """
    times = layout(scenario, x, ramps)
    vdd = drive.vdd
    by_pin = {}
    for edge, centre, ramp in zip(trial_edges(scenario), times, ramps):
        by_pin.setdefault(edge.pin, []).append((centre - ramp / 2, centre + ramp / 2,
                                                1 if edge.rising else 0))
    waves = {pin: wave(scenario.start.inputs[pin], sorted(by_pin.get(pin, [])))
             for pin in drive.inputs}
    lines = drive.lines(initial, waves)
    launch_time = times[scenario.launch]
    last_end = max(centre + ramp / 2 for centre, ramp in zip(times, ramps))
    if scenario.changing:
        # The stored value is read once a clock-to-output time has passed after the
        # last edge too, because a cell disturbed at the margin can fall back late
        delays = [refs[pin] for pin in scenario.changing]
        delays += [value for key, value in refs.items() if key.startswith("fall:")]
        late = (1 + PUSHOUT) * max(delays)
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
    if scenario.cycle:
        rise = scenario.cycle["rise"]
        lines += pulse_measures(scenario.cycle, times[rise] - ramps[rise] / 2, stop, vdd)
    begin = min(centre - ramp / 2 for centre, ramp in zip(times, ramps))
    for node in storage:
        lines.append(f"meas tran c_{_safe(node)} when v({_probe(node)})={vdd / 2:.6g} cross=1 "
                     f"td={begin:.6g}n")
    return lines, {"stop": stop, "launch": launch_time}


def _probe(node):
    return f"xdut.{node}"


def read_before(at, stop):
    """Whether a read at a time (ns) lies before the stop as the deck writes both.

    ngspice finds no value at the stop itself ("out of interval"), and a read just short
    of the stop is written as the stop when both are given to six digits.
    """
    return float(f"{at:.6g}") < float(f"{stop:.6g}")


def sample_commands(storage, measured, missing, stop):
    """meas lines reading each storage node at SAMPLES_NS after its first crossing of
    mid-rail, as far as they lie before the stop (ns).

    A node that did not cross is not read. A crossing neither printed nor reported missing
    raises ConstraintError.
    """
    lines = []
    for node in storage:
        name = f"c_{_safe(node)}"
        if name in missing:
            continue
        if name not in measured:
            raise ConstraintError(f"no value of {name} was printed")
        for number, delay_ns in enumerate(SAMPLES_NS):
            at = measured[name] * 1e9 + delay_ns
            if read_before(at, stop):
                lines.append(f"meas tran s{number}_{_safe(node)} find v({_probe(node)}) "
                             f"at={at:.6g}n")
    return lines


def storage_levels(storage, measured, missing, stop, vdd):
    """Levels of each storage node read by sample_commands: (distances from the right rail
    at each read, limit), all as a share of VDD, the limit at mid-rail.

    Near the boundary between storing the right value and the wrong one the level moves
    smoothly through mid-rail, because the loop has not yet resolved a short time after
    the disturbance. A node that was not read has no levels; a read that was not printed
    raises ConstraintError.
    """
    levels = {}
    for node, right in storage.items():
        safe = _safe(node)
        if f"c_{safe}" in missing:
            continue
        if f"c_{safe}" not in measured:
            raise ConstraintError(f"no value of c_{safe} was printed")
        found = []
        for number, delay_ns in enumerate(SAMPLES_NS):
            if not read_before(measured[f"c_{safe}"] * 1e9 + delay_ns, stop):
                break
            name = f"s{number}_{safe}"
            if name not in measured:
                raise ConstraintError(f"no value of {name} was printed")
            level = measured[name] / vdd
            found.append(1 - level if right else level)
        if found:
            levels[node] = (tuple(found), MID_SHARE)
    return levels


def right_storage(scenario, cell_states):
    """Level of each storage node in the held state that the right order ends in; a node
    that the inputs and outputs there leave open is left out."""
    inputs = dict(scenario.start.inputs)
    for edge in trial_edges(scenario):
        inputs[edge.pin] = 1 if edge.rising else 0
    found = [state for state in cell_states.states
             if state.inputs == inputs and state.outputs == scenario.final]
    if not found:
        raise ConstraintError(f"no held state has the inputs and outputs that "
                              f"{scenario.label} ends in")
    return {node: found[0].storage[node] for node in cell_states.storage_nodes
            if len({state.storage[node] for state in found}) == 1}


def pulse_measures(cycle, begin, stop, vdd):
    """Measures of a clock gate's output over the clock pulse from begin (ns): its peak and
    the first rise and last fall through 90% of VDD where enabled, its peak where not."""
    safe = _safe(cycle["output"])
    pin = cycle["output"]
    if not cycle["enabled"]:
        return [f"meas tran g_{safe} max v({pin}) from={begin:.6g}n to={stop:.6g}n"]
    level = vdd * GATE_PEAK
    return [f"meas tran p_{safe} max v({pin}) from={begin:.6g}n to={stop:.6g}n",
            f"meas tran u_{safe} when v({pin})={level:.6g} rise=1 td={begin:.6g}n",
            f"meas tran d_{safe} when v({pin})={level:.6g} fall=LAST"]


def _points(params):
    """A wave given as PWL points, not as the deck's parameters."""
    return isinstance(params[0], tuple)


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
        if crossing and crossing.group(1).lower()[:2] in ("x_", "w_", "u_", "d_", "c_"):
            missing.add(crossing.group(1).lower())
            continue
        if session.ERROR_LINE.search(stripped):
            return values, missing, stripped
        match = _VALUE.match(stripped)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, missing, None


def judge(scenario, measured, missing, times, refs, vdd, conventions):
    """Verdict, reason and measures of one trial.

    The measures map each output to (measure, limit): the delay push-out and 10% of
    the reference delay for an output the launching edge moves, and the excursion toward
    the other rail and half the swing for one that must not move. A trial passes where
    every measure is within its limit, every output stores the right value and a clock
    gate's pulse holds. The measures are given where only a limit failed, or none did,
    and are None for a wrong value, an output that did not move or a failed pulse.
    A garbled or incomplete set of measures raises ConstraintError.
    """
    measures, failed = {}, None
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
                return False, f"{pin} did not move", None
            if name not in measured:
                raise ConstraintError(f"no value of {name} was printed")
            delay = measured[name] * 1e9 - times["launch"]
            measures[pin] = (delay - refs[pin], PUSHOUT * refs[pin])
            if measures[pin][0] > measures[pin][1] and failed is None:
                failed = f"{pin} {(measures[pin][0] - measures[pin][1]) * 1000:.2f} ps late"
        else:
            name = f"m_{safe}"
            if name not in measured:
                raise ConstraintError(f"no value of {name} was printed")
            extreme = measured[name]
            measures[pin] = (vdd - extreme, vdd - threshold) if level else (extreme, threshold)
            if (extreme > threshold) != bool(level) and failed is None:
                failed = f"{pin} was disturbed"
        if (measured[f"f_{safe}"] > threshold) != bool(level):
            return False, f"{pin} {WRONG_VALUE}", None
    if scenario.cycle:
        verdict, reason = judge_pulse(scenario.cycle, measured, missing, refs, vdd)
        if not verdict:
            return verdict, reason, None
    if failed:
        return False, failed, measures
    return True, "stored in time", measures


def judge_pulse(cycle, measured, missing, refs, vdd):
    """A clock gate's output over the clock pulse: where enabled, it must rise above 90% of
    VDD and, under a clock of the fixed high time, stay there at least 90% of the
    reference pulse's time; where disabled, it must stay below 10% of VDD."""
    safe = _safe(cycle["output"])
    pin = cycle["output"]
    names = ["g_"] if not cycle["enabled"] else ["p_", "u_", "d_"]
    for name in names:
        if name + safe not in measured and name + safe not in missing:
            raise ConstraintError(f"no value of {name}{safe} was printed")
    if not cycle["enabled"]:
        if measured["g_" + safe] >= GATE_QUIET * vdd:
            return False, f"{PULSE_REASON}{pin} glitched to {measured['g_' + safe] / vdd:.1%} of VDD"
        return True, "stored in time"
    if measured["p_" + safe] <= GATE_PEAK * vdd:
        return False, f"{PULSE_REASON}{pin} peaked below {GATE_PEAK:.0%} of VDD"
    if "u_" + safe in missing or "d_" + safe in missing:
        return False, f"{PULSE_REASON}{pin} did not pass {GATE_PEAK:.0%} of VDD both ways"
    if cycle["fall"] is None:
        up = (measured["d_" + safe] - measured["u_" + safe]) * 1e9
        wanted = GATE_WIDTH * refs[f"up:{pin}"]
        if up < wanted:
            return False, (f"{PULSE_REASON}{pin} was high {up * 1000:.2f} ps, under "
                           f"{wanted * 1000:.2f} ps")
    return True, "stored in time"


# ============================================================================
# Search
# ============================================================================

def outcome(result):
    """(verdict, push-outs, storage levels) of a trial that returns the three, the first
    two, or a bare verdict."""
    if isinstance(result, tuple):
        verdict, pushes, *levels = result
        return bool(verdict), pushes, (levels[0] if levels else None)
    return bool(result), None, None


def interpolate(low, low_pushes, high, high_pushes):
    """x at which the binding output's measure reaches its limit, or None.

    Each output past its limit at the failing end is placed on the line between the two
    ends, in the logarithm of its measure (a delay push-out or an excursion) where both
    are positive, since near the limit it falls about exponentially with x, and in the
    measure itself elsewhere. The binding output is the one with the largest x.
    """
    if not low_pushes or not high_pushes:
        return None
    roots = []
    for pin, (push_high, limit) in high_pushes.items():
        if pin not in low_pushes:
            return None
        push_low = low_pushes[pin][0]
        if push_low <= limit:
            continue
        if push_low > 0 and push_high > 0 and limit > 0:
            first, second, target = math.log(push_low), math.log(push_high), math.log(limit)
        else:
            first, second, target = push_low, push_high, limit
        if first == second:
            return None
        roots.append(low + (first - target) * (high - low) / (first - second))
    return max(roots) if roots else None


def interpolate_levels(low, low_levels, high, high_levels):
    """x at which a storage node's level reaches mid-rail, on the line between a trial
    that stored the wrong value at low and a pass at high, or None.

    The level is taken as it is, not in its logarithm, because it passes through mid-rail
    about linearly with x. A node gives an x inside the window from the first read at
    which it stands on the wrong side of mid-rail at low and on the right side at high,
    off both rails at both ends where a read does. A later read has a longer linear part
    near the boundary and a shorter one away from it. The largest of those x is taken.
    Where no node lies across mid-rail at any read, because the level at the boundary lies
    a little off it, the x nearest the window from the first read is taken, where that
    read stands farther from the right rail at low than at high; it lies outside the
    window.
    """
    if not low_levels or not high_levels:
        return None
    across, beside = [], []
    for node, (far_high, limit) in high_levels.items():
        if node not in low_levels:
            continue
        pairs = list(zip(low_levels[node][0], far_high))
        straddling = [pair for pair in pairs if pair[0] > limit >= pair[1]]
        clear = [pair for pair in straddling
                 if OFF_RAIL < min(pair) and max(pair) < 1 - OFF_RAIL]
        if straddling:
            far_low, far = (clear or straddling)[0]
            across.append(low + (far_low - limit) * (high - low) / (far_low - far))
        elif pairs and pairs[0][0] > pairs[0][1]:
            far_low, far = pairs[0]
            beside.append(low + (far_low - limit) * (high - low) / (far_low - far))
    if across:
        return max(across)
    if beside:
        return min(beside, key=lambda x: max(low - x, x - high))
    return None


def search(trial, low, high, floor=None, resolution=RESOLUTION_NS, steps=MAX_STEPS,
           widenings=WIDENINGS, low_failed=False):
    """Least passing x, to resolution, in a confirmed window.

    trial(x) is True where the cell passes, or gives (verdict, push-outs) as judge does,
    or (verdict, push-outs, storage levels); passing is taken to hold for every larger x.
    The window's ends are run first: an end that does not hold moves outward, four times
    the width each time, and after `widenings` moves the search fails by name. low_failed
    says that the lower end has failed already and is not run again.

    Between a passing end and one that failed a limit alone (a late or a disturbed
    output), the next trial is placed where the measure interpolates to its limit, a
    quarter of the resolution past it away from the end that moved last, so that the
    window closes from both sides. Where the failing end stored the wrong value, the next
    trial is placed in the same way where a storage node's level interpolates to mid-rail,
    and a point less than REACH resolutions outside the window, or closer than INSIDE to
    an end, is moved to INSIDE of the resolution inside that end. The window is halved
    where neither gives a point (an output that did not move, a failed pulse), where the
    interpolation lands outside, and after two steps that moved the same end.
    Returns (value, runs).
    """
    runs = []

    def run(x):
        verdict, pushes, levels = outcome(trial(x))
        runs.append((x, verdict))
        return verdict, pushes, levels

    if not high > low:
        raise ConstraintError(f"window {low:g} to {high:g} is empty")
    width = high - low
    moved = 0
    low_pushes = low_levels = None
    while True:
        passed, high_pushes, high_levels = run(high)
        if passed:
            break
        if moved == widenings:
            raise BracketError(f"the upper end {high * 1000:.2f} ps still fails after "
                               f"{widenings} widenings")
        low, low_pushes, low_levels = high, high_pushes, high_levels
        high, moved, width = high + 4 * width, moved + 1, 4 * width
        low_failed = True

    # A failed upper end is the new lower end, and is not run again
    moved = 0
    while not low_failed:
        passed, pushes, levels = run(low)
        if not passed:
            low_pushes, low_levels = pushes, levels
            break
        if moved == widenings or (floor is not None and low <= floor):
            raise BracketError(f"the lower end {low * 1000:.2f} ps still passes after "
                               f"{moved} widenings")
        high, high_pushes, high_levels = low, pushes, levels
        low, moved, width = low - 4 * width, moved + 1, 4 * width
        if floor is not None:
            low = max(low, floor)

    last, same = None, 0
    for _ in range(steps):
        if high - low <= resolution:
            return high, runs
        x = None
        if same < SAME_SIDE:
            if low_pushes is None:
                x = interpolate_levels(low, low_levels, high, high_levels)
                reach = REACH * resolution
            else:
                x = interpolate(low, low_pushes, high, high_pushes)
                reach = 0.0
            if x is not None and last is not None:
                x += NUDGE * resolution if last == "low" else -NUDGE * resolution

            # The level at the boundary lies up to a few hundredths of VDD off mid-rail, so
            # a point just past an end is moved inside it, where one trial can close the window
            if x is not None and reach and low - reach < x < high + reach:
                x = min(max(x, low + INSIDE * resolution), high - INSIDE * resolution)
            if x is not None and not low < x < high:
                x = None
        if x is None:
            x, same = (low + high) / 2, 0
        passed, pushes, levels = run(x)
        side = "high" if passed else "low"
        if passed:
            high, high_pushes, high_levels = x, pushes, levels
        else:
            low, low_pushes, low_levels = x, pushes, levels
        same = same + 1 if side == last else 1
        last = side
    if high - low <= resolution:
        return high, runs
    raise ConstraintError(f"{steps} steps left {(high - low) * 1000:.2f} ps, "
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
    for edge in trial_edges(scenario):
        slew = point[0] if edge.pin == scenario.check.pin else point[1]
        ramps.append(conventions.ramp(slew, "rise" if edge.rising else "fall") * conventions.time_unit / 1e-9)
    return ramps


def _fall_ramp(job, point):
    """Ramp (ns) of a clock gate's clock falling after an enabled rise, for its reference;
    None for any other side state."""
    scenario, conventions = job["scenario"], job["conventions"]
    cycle = scenario.cycle
    if not cycle or not cycle["enabled"] or scenario.launch != cycle["rise"]:
        return None
    clock = scenario.edges[cycle["rise"]]
    slew = point[0] if clock.pin == scenario.check.pin else point[1]
    return conventions.ramp(slew, "fall") * conventions.time_unit / 1e-9


def _initial(state, nodes):
    storage = {**state.storage, **state.outputs}
    return {node["param"]: storage[node["name"]] for node in nodes}


def reference(pipe, job, ramp, nodes, fall_ramp=None):
    """Delay (ns) of each output the launching edge moves, with the other edge far away.

    For a clock gate's enabled cycle (fall_ramp given) the clock falls a high time after
    its rise, and the output's fall delay and time above 90% of VDD are given too, under
    the keys fall:PIN and up:PIN.
    """
    scenario, conventions, corner = job["scenario"], job["conventions"], job["corner"]
    start = scenario.before_launch
    edge = scenario.edges[scenario.launch]
    centre = PAD_NS + ramp / 2
    for extension in range(REF_EXTENSIONS + 1):
        ramps = [(centre - ramp / 2, centre + ramp / 2, 1 if edge.rising else 0)]
        end = centre + ramp / 2
        if fall_ramp is not None:
            fall = centre + high_time(ramp)
            ramps.append((fall - fall_ramp / 2, fall + fall_ramp / 2, 0))
            end = fall + fall_ramp / 2
        stop = end + REF_WINDOW_NS * 2 ** extension
        waves = {pin: pwl(start.inputs[pin], ramps if pin == edge.pin else [])
                 for pin in job["cell_states"].inputs}
        lines = job["drive"].lines(_initial(start, nodes), waves)
        lines.append(f"tran 1p {stop:.6g}n 0 {MAX_STEP_PS:g}p")
        for pin, rises in scenario.changing.items():
            kind = "rise" if rises else "fall"
            lines.append(f"meas tran x_{_safe(pin)} when v({pin})="
                         f"{corner.vdd * conventions.output_threshold[kind]:.6g} {kind}=1 "
                         f"td={centre - ramp / 2:.6g}n")
        if fall_ramp is not None:
            pin = scenario.cycle["output"]
            lines.append(f"meas tran w_{_safe(pin)} when v({pin})="
                         f"{corner.vdd * conventions.output_threshold['fall']:.6g} fall=1 "
                         f"td={fall - fall_ramp / 2:.6g}n")
            lines += pulse_measures(scenario.cycle, centre - ramp / 2, stop, corner.vdd)[1:]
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
        if fall_ramp is not None:
            pin = scenario.cycle["output"]
            names = [f"{kind}_{_safe(pin)}" for kind in ("w", "u", "d")]
            absent = [name for name in names if name not in values]
            if absent:
                raise ConstraintError(f"reference run: no value of {', '.join(absent)} was printed")
            found[f"fall:{pin}"] = values[names[0]] * 1e9 - fall
            found[f"up:{pin}"] = (values[names[2]] - values[names[1]]) * 1e9
        return found
    raise ConstraintError(f"reference run: {', '.join(sorted(missing))} did not cross "
                          f"within {REF_WINDOW_NS * 2 ** REF_EXTENSIONS:g} ns")


def search_key(deck, job):
    """Cache key of a job: its deck and everything that decides its runs, windows included,
    because a cover or bound run's window comes from other side states' results."""
    scenario = job["scenario"]
    spec = {"check": scenario.check.name, "edge": scenario.edge, "scenario": scenario.spec(),
            "points": job["points"], "known": sorted([list(point), value]
                                                     for point, value in job["known"].items()),
            "index": [job["index_1"], job["index_2"]],
            "windows": sorted([list(point), list(window)]
                              for point, window in job.get("windows", {}).items()),
            "settings": [PUSHOUT, RESOLUTION_NS, MAX_STEPS, SAME_SIDE, NUDGE, PULSE_FLOOR_NS,
                         WIDENINGS, HALF_WIDTH_NS,
                         HALF_SHARE, EDGE_SHARE, PAD_NS, SETTLE_NS, STAY_NS, REF_WINDOW_NS, MAX_STEP_PS,
                         LOAD_PF, SAMPLES_NS, MID_SHARE, OFF_RAIL, INSIDE, REACH]}
    if scenario.cycle:
        spec["settings"] += [HIGH_EXTRA_NS, GATE_PEAK, GATE_WIDTH, GATE_QUIET]
    return deck + "* job " + json.dumps(spec, sort_keys=True) + "\n"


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
    key = search_key(deck, job)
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
                        refs[launch_ramp] = reference(pipe, job, launch_ramp, nodes,
                                                      _fall_ramp(job, point))
                    except ConstraintError as problem:
                        failed[launch_ramp] = problem
            for point in [tuple(item) for item in job["points"]]:
                ramps = _ramps(job, point)
                launch_ramp = ramps[scenario.launch]
                try:
                    if launch_ramp in failed:
                        raise failed[launch_ramp]
                    ref = refs.get(launch_ramp, {})
                    job["pulse_rejects"] = []
                    value, runs = _search_point(pipe, job, point, ramps, ref, nodes, known)
                    if isinstance(value, float):
                        known[point] = value
                    searches.append({"point": list(point), "value": value, "trials": len(runs),
                                     "error": None})
                    if scenario.cycle:
                        searches[-1]["pulse_rejects"] = job["pulse_rejects"]
                except ConstraintError as problem:
                    searches.append({"point": list(point), "value": 0.0, "trials": 0,
                                     "error": f"{scenario.check.name} {scenario.edge} from "
                                              f"{scenario.label} at {point_text(point)}: {problem}"})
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


def point_text(point):
    return ", ".join(f"{value:g}" for value in point if value is not None)


def _search_point(pipe, job, point, ramps, ref, nodes, known):
    scenario, conventions, corner = job["scenario"], job["conventions"], job["corner"]
    cell_states = job["cell_states"]
    initial = _initial(scenario.start, nodes)
    storage = right_storage(scenario, cell_states)

    def trial(x):
        lines, times = trial_commands(scenario, x, ramps, ref, conventions, job["drive"], initial,
                                      cell_states.outputs, storage)
        values, missing, error = read_measures(pipe.send(lines), lines)
        job["transients"] += 1
        if error:
            raise ConstraintError(f"trial at {x * 1000:.2f} ps: {error}")

        # Storage levels are read from the same transient once their crossings are known
        samples = sample_commands(storage, values, missing, times["stop"])
        if samples:
            read, _, error = read_measures(pipe.send(samples), samples)
            if error:
                raise ConstraintError(f"trial at {x * 1000:.2f} ps: {error}")
            values.update(read)
        verdict, reason, pushes = judge(scenario, values, missing, times, ref, corner.vdd,
                                        conventions)
        levels = storage_levels(storage, values, missing, times["stop"], corner.vdd)
        if not verdict and not reason.endswith(WRONG_VALUE):
            levels = None
        if reason.startswith(PULSE_REASON):
            job["pulse_rejects"].append(x)
        return verdict, pushes, levels

    return resolve(trial, job, point, ramps, known)


def resolve(trial, job, point, ramps, known):
    """One point of a job: a search in a window, or the ends of a bound to confirm.

    The window is the job's own for the point where it gives one; otherwise it is
    predicted from the side state's known results, or spans the ramps.
    """
    scenario = job["scenario"]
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
    if confirm == ABOVE:
        return search(trial, window[0], window[1], floor, low_failed=True)
    if confirm:
        return decide(trial, window, confirm)
    low = window[0] if floor is None else max(window[0], floor)
    return search(trial, low, window[1], floor)


def decide(trial, window, confirm):
    """Verdict on a bound, run at its ends with no number inside: None where the upper end
    holds and the lower does not, LOWER_PASSES where both hold, MISSED where the upper
    end fails. UPPER runs the upper end alone. The lower end is run exactly where it lies,
    with no floor, because the bound is the gate's own."""
    low, high = window
    verdicts = [outcome(trial(high))[0]]
    if not verdicts[0]:
        return MISSED, verdicts
    if confirm == UPPER:
        return None, verdicts
    verdicts.append(outcome(trial(low))[0])
    return (LOWER_PASSES if verdicts[1] else None), verdicts


# ============================================================================
# Pool of sessions
# ============================================================================

def run_searches(context, wanted, tag):
    """wanted: (plan, table, scenario number, points, windows); results go into the tables.

    A point whose window is a bound or a single trial counts as a trial, any other as a
    search.
    """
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
    for (plan, table, which, points, windows), result in zip(
            wanted, session.run_pool(characterise, jobs, context.jobs)):
        if not result.get("cached"):
            plan.transients += result["transients"]
            plan.cpu_s += result["cpu_s"]
            table.trials += sum(item["trials"] for item in result["searches"])
        for item in result["searches"]:
            window = windows.get(tuple(item["point"]))
            if window is not None and window[2] in (True, UPPER):
                plan.single += 1
            else:
                plan.searches += 1
        if result.get("error"):
            plan.failures.append(f"{plan.cell} {table.name}: {result['error']}")
        for item in result["searches"]:
            point = tuple(item["point"])
            if item.get("pulse_rejects"):
                table.pulse_rejects.append((which, point, list(item["pulse_rejects"])))
            if item["error"]:
                table.problems.append(item["error"])
            else:
                table.values.setdefault(which, {})[point] = item["value"]
                found.append((table, which, point, item["value"]))
    return found


def fill(context, plans, tag):
    """The top side state of every table searched at each grid point it lacks."""
    wanted = []
    for plan in plans:
        for table in plan.tables:
            if table.problems or table.top is None:
                continue
            points = [point for point in table.points()
                      if point not in table.values.get(table.top, {})]
            if points:
                wanted.append((plan, table, table.top, points, {}))
    run_searches(context, wanted, tag)
