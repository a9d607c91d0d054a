# ----------------------------------------------------------------------------
# gating.py      Constraint tables against direct searches between points
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..context import log
from . import grid
from .planning import ConstraintError, GateEntry
from .searching import (ABOVE, HALF_WIDTH_NS, LOWER_PASSES, MISSED, RESOLUTION_NS, UPPER, fill,
                        point_text, run_searches)

GATE_ROUNDS = 6
MOVED_NS    = 1e-4              # a table value that moved more than this is gated again


def above(value):
    """Window of a side state that failed its trial at value: searched from there up."""
    return (value, value + max(HALF_WIDTH_NS, grid.bound(value)), ABOVE)


def trial_at(value):
    """Window of one trial at exactly value."""
    return (value - RESOLUTION_NS, value, UPPER)


# ============================================================================
# Other side states at the grid points
# ============================================================================

def settle(context, plans, tag):
    """Every other side state is tried once at the table's value of every grid point.

    A side state that fails its trial is searched at that point, the table takes the
    larger value, and the others are tried again at it, until every point is settled.
    A table still unsettled after as many rounds as it has side states fails by name.
    """
    tables = [(plan, table) for plan in plans for table in plan.tables]
    rounds = max((len(table.scenarios) for _, table in tables), default=0)
    for round_number in range(rounds + 1):
        wanted = []
        for plan, table in tables:
            if table.problems or table.ranked is None:
                continue
            by_side = {}
            for point in table.points():
                value = table.value(point)
                if value is None:
                    continue
                for which in table.unverified(point):
                    by_side.setdefault(which, {})[point] = trial_at(value)
            wanted += [(plan, table, which, list(windows), windows)
                       for which, windows in sorted(by_side.items())]
        if not wanted:
            return
        if round_number == rounds:
            break
        failed = {}
        tried = {(id(table), which): windows for _, table, which, _, windows in wanted}
        for table, which, point, verdict in run_gate(context, wanted, f"{tag}_{round_number}"):
            value = tried[(id(table), which)][point][1]
            if verdict is None:
                table.passed[(which, point)] = value
            elif verdict == MISSED:
                failed.setdefault((id(table), which), {})[point] = above(value)
            else:
                table.problems.append(f"{table.name} at {point_text(point)}: trial of "
                                      f"{table.scenarios[which].label} gave {verdict}")
        owners = {id(table): (plan, table) for plan, table in tables}
        searches = []
        for (key, which), windows in sorted(failed.items(), key=lambda item: item[0][1]):
            plan, table = owners[key]
            searches.append((plan, table, which, list(windows), windows))
            log(f"constraint {plan.cell} {table.name}: side state "
                f"{table.scenarios[which].label} fails at the table's value at "
                f"{'; '.join(point_text(point) for point in windows)} and is searched there")
        run_searches(context, searches, f"{tag}_{round_number}_above")
    for plan, table in tables:
        unsettled = table.settled()
        if unsettled and not table.problems:
            table.problems.append(f"{table.name}: still unsettled after {rounds} rounds: "
                                  + "; ".join(unsettled))


# ============================================================================
# Evidence at unseen points
# ============================================================================

@dataclass
class Evidence:
    """Runs of every side state at one unseen point of a table.

    A searched point gathers numbers: the top side state's search, then one trial of
    every other at the largest number so far, and a search of each that fails. A
    confirmed point gathers verdicts at the ends of the band of direct values that the
    written table's value v meets (grid.band): every side state at its upper end, and at
    its lower end the top one first, then the others in rank order until one fails.
    """
    table: object
    point: tuple
    searched: bool
    value: float                # the table's interpolation when gated
    numbers: dict = field(default_factory=dict)     # side state -> ns
    passes: dict = field(default_factory=dict)      # side state -> ns it passed at
    upper: dict = field(default_factory=dict)       # side state -> held at v + b
    lower: dict = field(default_factory=dict)       # side state -> held at v - b
    searching: dict = field(default_factory=dict)   # side state -> window of its next search

    @property
    def band(self):
        return grid.band(self.value)

    def direct(self):
        return max(self.numbers.values()) if self.numbers else None

    def wanted(self):
        """(side state, window) of the next runs; empty when the point is decided."""
        ranked, top = self.table.ranked, self.table.top
        if self.searched:
            if top not in self.numbers:
                return [(top, self.searching.get(top) or own_window(self.table, top,
                                                                   self.point))]
            if self.searching:
                return sorted(self.searching.items())
            direct = self.direct()
            return [(which, trial_at(direct)) for which in ranked
                    if which not in self.numbers and self.passes.get(which) != direct]
        low, high = self.band
        unrun = [which for which in ranked if which not in self.upper]
        if unrun:
            return [(which, (low, high, True) if which == top else trial_at(high))
                    for which in unrun]
        if not all(self.upper.values()) or not all(self.lower.values()):
            return []
        following = [which for which in ranked if which not in self.lower]
        return [(following[0], trial_at(low))] if following else []

    def absorb(self, which, window, result):
        """One side state's result at this point, for the window it was run in."""
        kind = window[2]
        if self.searched:
            if kind in (False, ABOVE):
                self.searching.pop(which, None)
                self.numbers[which] = result
            elif result is None:
                self.passes[which] = window[1]
            elif result == MISSED:
                self.searching[which] = above(window[1])
            else:
                raise ConstraintError(f"{self.table.name} at {point_text(self.point)}: "
                                      f"unknown verdict {result}")
            return
        if kind is True:
            if result not in (None, MISSED, LOWER_PASSES):
                raise ConstraintError(f"{self.table.name} at {point_text(self.point)}: "
                                      f"unknown verdict {result}")
            self.upper[which] = result != MISSED
            if result != MISSED:
                self.lower[which] = result == LOWER_PASSES
        elif result not in (None, MISSED):
            raise ConstraintError(f"{self.table.name} at {point_text(self.point)}: "
                                  f"unknown verdict {result}")
        elif which not in self.upper:
            self.upper[which] = result is None
        else:
            self.lower[which] = result is None

    def entry(self):
        """GateEntry of the decided point.

        A searched point is missed where its direct value lies outside the table's
        bound. A confirmed one is missed where a side state fails at v + b, or where
        every side state holds at v - b too, because then the table is high.
        """
        if self.wanted():
            raise ConstraintError(f"{self.table.name} at {point_text(self.point)}: "
                                  "runs still wanted")
        if self.searched:
            direct = self.direct()
            return GateEntry(direct, self.value, grid.bound(direct),
                             not grid.within(self.value, direct))
        if set(self.upper) != set(self.table.ranked):
            raise ConstraintError(f"{self.table.name} at {point_text(self.point)}: results "
                                  f"for side states {sorted(self.upper)}, expected "
                                  f"{sorted(self.table.ranked)}")
        missed = not all(self.upper.values()) or (
            len(self.lower) == len(self.upper) and all(self.lower.values()))
        return GateEntry(None, self.value, grid.bound(self.value), missed)


def own_window(table, which, point):
    """Search window of a side state at an unseen point, centred on its own table."""
    own = type(table)(table.check, table.edge, [table.scenarios[which]], table.index_1,
                      table.index_2, {0: table.values[which]})
    centre = own.lookup(point)
    half = max(HALF_WIDTH_NS, grid.bound(centre))
    return (centre - half, centre + half, False)


def gather(context, items, tag):
    """Evidence of every (plan, table, point, searched) item, run in rounds of sessions
    until each point is decided; the table's values are left as they were.

    A table with a problem (a run that failed) gets no more runs, and its points are left
    out of the result; a point still undecided after the last round fails its table.
    """
    evidence = [(plan, Evidence(table, point, searched, table.lookup(point)))
                for plan, table, point, searched in items]
    rounds = 2 * max((len(item.table.scenarios) for _, item in evidence), default=0) + 2
    for round_number in range(rounds):
        by_side = {}
        for plan, item in evidence:
            if item.table.problems:
                continue
            for which, window in item.wanted():
                key = (id(item.table), which)
                entry = by_side.setdefault(key, (plan, item.table, which, {}, {}))
                entry[3][item.point] = window
                entry[4][item.point] = item
        if not by_side:
            break
        wanted = [(plan, table, which, list(windows), windows)
                  for plan, table, which, windows, _ in by_side.values()]
        for table, which, point, result in run_gate(context, wanted, f"{tag}_{round_number}"):
            _, _, _, windows, owners = by_side[(id(table), which)]
            try:
                owners[point].absorb(which, windows[point], result)
            except ConstraintError as error:
                table.problems.append(str(error))
    found = {}
    for _, item in evidence:
        if item.table.problems:
            continue
        if item.wanted():
            item.table.problems.append(f"{item.table.name} at {point_text(item.point)}: "
                                       f"undecided after {rounds} rounds of gate runs")
            continue
        found[(id(item.table), item.point)] = item
    return found


def stale(table, point, entry):
    """A confirmed bound whose table value moved since it was gated."""
    if entry.direct is None:
        return abs(table.lookup(point) - entry.table) > MOVED_NS
    return False


def refreshed(table, point, entry):
    """A searched entry held against the table as it is now."""
    value = table.lookup(point)
    return GateEntry(entry.direct, value, entry.limit, not grid.within(value, entry.direct))


# ============================================================================
# Gate and refinement
# ============================================================================

def check_and_refine(context, plans):
    """Direct runs at unseen points against each table; points added where one misses.

    The first round gates every cell centre and grid-edge midpoint. After a split, the
    next round gates the points of the new grid that were not gated before, and every
    point whose entry went stale (the table moved there); one still stale or ungated
    after the last round fails its table by name.
    """
    pending = {id(table): (plan, table, table.gate_points()) for plan in plans
               for table in plan.tables}
    for round_number in range(GATE_ROUNDS + 1):
        last = round_number == GATE_ROUNDS
        items = [(plan, table, point, table.searched(point))
                 for plan, table, points in pending.values() if not table.problems
                 for point in points]
        found = gather(context, items, f"gate{round_number}")

        # Verdicts
        splits, missed = [], []
        for plan, table, points in pending.values():
            if table.problems:
                continue
            misses = []
            for point in points:
                table.gate[point] = found[(id(table), point)].entry()
                if table.gate[point].missed:
                    misses.append(point)

            # Earlier searched points against the table now
            for point, entry in list(table.gate.items()):
                if point in points or entry.direct is None:
                    continue
                table.gate[point] = refreshed(table, point, entry)
                if table.gate[point].missed:
                    misses.append(point)
            if misses and not last:
                splits.append((plan, table, misses))
            elif misses:
                missed.append((plan, table, misses))
        if missed:
            measure_misses(context, missed, f"gate{round_number}_measured")

        following = {}
        if splits:
            axes = probe_axes(context, splits, round_number)
            for plan, table, misses in splits:
                before = set(table.gate_points())
                for point in misses:
                    cut_1, cut_2 = axes[(id(table), point)]
                    if cut_1 and not grid.on_index(point[0], table.index_1):
                        table.index_1 = grid.insert(table.index_1, point[0])
                    if cut_2 and not grid.on_index(point[1], table.index_2):
                        table.index_2 = grid.insert(table.index_2, point[1])
                table.added += 1
                forget_grid_points(table)
                log(f"constraint {plan.cell} {table.name}: index grows to {len(table.index_1)}"
                    + (f" x {len(table.index_2)}" if table.index_2 else "")
                    + f" after {len(misses)} missed point(s): "
                    + "; ".join(map(point_text, misses)))
                following[id(table)] = (plan, table, [point for point in table.gate_points()
                                                      if point not in before])
            fill(context, plans, f"refine{round_number}")
            settle(context, plans, f"settle{round_number}")

        # Moved points
        for plan in plans:
            for table in plan.tables:
                if table.problems:
                    continue
                again = [point for point in table.gate_points()
                         if point in table.gate and stale(table, point, table.gate[point])]
                if not again:
                    continue
                log(f"constraint {plan.cell} {table.name}: {len(again)} point(s) moved after "
                    "their gate and are gated again")
                owner, _, points = following.get(id(table), (plan, table, []))
                following[id(table)] = (owner, table, sorted(set(points) | set(again),
                                                             key=_order))
        if not following:
            break
        if last:
            for plan, table, points in following.values():
                if not table.problems:
                    table.problems.append(
                        f"{table.name}: point(s) {'; '.join(map(point_text, points))} moved "
                        f"after their gate and were not gated again in {GATE_ROUNDS + 1} rounds")
            break
        pending = following
    finish(plans)


def _order(point):
    return tuple(-1.0 if value is None else value for value in point)


def probe_axes(context, splits, round_number):
    """Which axis to split at each missed point: (first, second) as booleans.

    A grid-edge midpoint, and a pulse width's interval midpoint, lie off the grid in one
    axis, and that axis is split with no probe. A centre is probed along each axis
    alone, at its coordinate on that axis and the lower grid value of the other, by its
    bound run at both ends around the written table, as a centre is confirmed. An axis
    whose probe misses is split; where neither misses, the bend lies across the cell and
    both are split. Both probes are edge midpoints of the cell, so a current gate entry
    there is the probe's verdict, and only a probe without one is run.
    """
    items, probes, axes = [], {}, {}
    for plan, table, misses in splits:
        wanted = set()
        for point in misses:
            off = grid.off_axes(point, table.index_1, table.index_2)
            if not all(off):
                axes[(id(table), point)] = off
                continue
            first, second = point
            low_1 = max(value for value in table.index_1 if value <= first)
            low_2 = max(value for value in table.index_2 if value <= second)
            pair = ((first, low_2), (low_1, second))
            probes[(id(table), point)] = (table, pair)
            wanted.update(probe for probe in pair if not _current(table, probe))
        items += [(plan, table, probe, False) for probe in sorted(wanted)]
    found = gather(context, items, f"axis{round_number}")
    for key, (table, pair) in probes.items():
        missed = []
        for probe in pair:
            if _current(table, probe):
                missed.append(table.gate[probe].missed)
                continue
            evidence = found.get((id(table), probe))
            if evidence is None:
                # A probe without every result says nothing: split both axes
                missed.append(True)
                continue
            missed.append(evidence.entry().missed)
        axes[key] = (missed[0] or not missed[1], missed[1] or not missed[0])
    return axes


def _current(table, point):
    """A gate entry at point that holds against the table as it is now."""
    entry = table.gate.get(point)
    return entry is not None and not stale(table, point, entry)


def forget_grid_points(table):
    """Gate entries at points that a split put on the grid are dropped: a grid point is
    searched, not gated."""
    for point in [point for point in table.gate if table.on_grid(point)]:
        del table.gate[point]


def measure_misses(context, missed, tag):
    """A table that still misses after the last round fails by name with its measured
    error: each missed point that was only confirmed is searched, so that its direct
    value is known; a point that the search finds within the bound is gated there."""
    items = [(plan, table, point, True) for plan, table, points in missed for point in points
             if table.gate[point].direct is None]
    found = gather(context, items, tag) if items else {}
    for plan, table, points in missed:
        for point in points:
            evidence = found.get((id(table), point))
            if evidence is not None:
                table.gate[point] = evidence.entry()
        table.problems += [_miss_text(table, point) for point in points
                           if table.gate[point].missed]


def _miss_text(table, point):
    entry = table.gate[point]
    if entry.direct is None:
        return (f"{table.name} at {point_text(point)}: the cell is outside the table's "
                f"{entry.table * 1000:.2f} ps +- {entry.limit * 1000:.2f} ps")
    return (f"{table.name} at {point_text(point)}: table {entry.table * 1000:.2f} ps, direct "
            f"{entry.direct * 1000:.2f} ps, {entry.error * 1000:.2f} ps apart against "
            f"{entry.limit * 1000:.2f} ps")


def finish(plans):
    """Every unseen point of every final table has a live entry, or the table fails by
    name.

    Entries at points that a split put on the grid are dropped, and searched points are
    held against the final table again. Any other entry outside the final population is
    dropped where it was confirmed and judged again where it was searched.
    """
    for plan in plans:
        for table in plan.tables:
            if table.problems:
                continue
            forget_grid_points(table)
            population = table.gate_points()
            for point, entry in list(table.gate.items()):
                if point in population:
                    continue
                if entry.direct is None:
                    del table.gate[point]
                    continue
                table.gate[point] = refreshed(table, point, table.gate[point])
                if table.gate[point].missed:
                    table.problems.append(_miss_text(table, point))
            ungated = []
            for point in population:
                entry = table.gate.get(point)
                if entry is None or stale(table, point, entry):
                    ungated.append(point)
                    continue
                if entry.direct is not None:
                    table.gate[point] = refreshed(table, point, entry)
                if table.gate[point].missed:
                    table.problems.append(_miss_text(table, point))
            if ungated:
                table.problems.append(f"{table.name}: point(s) "
                                      f"{'; '.join(map(point_text, ungated))} not gated")


def run_gate(context, wanted, tag):
    """Runs that must not enter the table's values: off the grid, or single trials."""
    saved = [(table, which, dict(table.values.get(which, {}))) for _, table, which, _, _ in wanted]
    found = run_searches(context, wanted, tag)
    for table, which, values in saved:
        table.values[which] = values
    return found
