# ----------------------------------------------------------------------------
# searching.py   Constraint trials, bisection and search sessions
# ----------------------------------------------------------------------------

import json
import re

from .. import kit as kitmod
from .. import session
from . import delay, grid
from .planning import PULSE, BracketError, ConstraintError

RECORD = "constraint record 7"

# Pass criterion: output delay pushed out by at most 10%
PUSHOUT = 0.10

# Search limits
RESOLUTION_NS  = 0.0005
MAX_HALVINGS   = 24
WIDENINGS      = 3
HALF_WIDTH_NS  = 0.008          # least half-width of a predicted window
HALF_SHARE     = 0.10           # and this share of the step from the nearest result
EDGE_SHARE     = 0.4            # or of the slew step, with one neighbour known
PULSE_FLOOR_NS = 0.001          # a pulse is never narrower than this
MISSED         = "missed"       # a bound whose upper end did not hold
LOWER_PASSES   = "lower passes" # a bound whose lower end held too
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
            "settings": [PUSHOUT, RESOLUTION_NS, MAX_HALVINGS, WIDENINGS, HALF_WIDTH_NS,
                         HALF_SHARE, EDGE_SHARE, PAD_NS, SETTLE_NS, STAY_NS, REF_WINDOW_NS, MAX_STEP_PS,
                         LOAD_PF]}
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

    def trial(x):
        lines, times = trial_commands(scenario, x, ramps, ref, conventions, job["drive"], initial,
                                      cell_states.outputs)
        values, missing, error = read_measures(pipe.send(lines), lines)
        job["transients"] += 1
        if error:
            raise ConstraintError(f"trial at {x * 1000:.2f} ps: {error}")
        verdict, _ = judge(scenario, values, missing, times, ref, corner.vdd, conventions)
        return verdict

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
    verdicts = [trial(high)]
    if not verdicts[0]:
        return MISSED, verdicts
    if confirm == UPPER:
        return None, verdicts
    verdicts.append(trial(low))
    return (LOWER_PASSES if verdicts[1] else None), verdicts


# ============================================================================
# Pool of sessions
# ============================================================================

def run_searches(context, wanted, tag):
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
    run_searches(context, wanted, tag)

