# ----------------------------------------------------------------------------
# gating.py      Constraint tables against direct searches between points
# ----------------------------------------------------------------------------

from ..context import log
from . import grid
from .planning import ConstraintError, GateEntry, TablePlan
from .searching import (HALF_WIDTH_NS, LOWER_PASSES, MISSED, RESOLUTION_NS, UPPER, fill,
                        point_text, run_searches)

GATE_ROUNDS = 6
MOVED_NS    = 1e-4              # a table value that moved more than this is gated again


# ============================================================================
# Side states that ranking dropped
# ============================================================================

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
        for table, which, point, value in run_gate(context, wanted, f"{tag}_{round_number}"):
            table.covered.add((which, point))
            if value == MISSED and (id(table), which) not in joined:
                joined.add((id(table), which))
                table.kept = sorted(table.running + [which])
                log(f"constraint {cells[id(table)]} {table.name}: side state "
                    f"{table.scenarios[which].label} exceeds the table at {point_text(point)} "
                    "and joins the grid")
        if not joined:
            return
        fill(context, plans, f"{tag}_join{round_number}")


# ============================================================================
# Windows and verdicts at unseen points
# ============================================================================

def windows(table, which, points, confirmed):
    """Windows of one kept side state at unseen points.

    A point to confirm lies on the written table's interpolation v, with the bound b
    (5% or 2 ps of v) on each side and no floor. A searched point is centred on the side
    state's own interpolation; its window may keep a floor, because the search widens it
    where an end does not hold and the number found is judged against the bound.
    """
    own = TablePlan(table.check, table.edge, [table.scenarios[which]], table.index_1,
                    table.index_2, {0: table.values[which]})
    found = {}
    for point in points:
        if confirmed(point):
            centre = table.lookup(point)
            half = grid.bound(centre)
        else:
            centre = own.lookup(point)
            half = max(HALF_WIDTH_NS, grid.bound(centre))
        found[point] = (centre - half, centre + half, confirmed(point))
    return found



def upper_windows(table, points):
    """Side states that ranking dropped: one run each at the table's upper bound."""
    found = {}
    for point in points:
        top = table.lookup(point) + grid.bound(table.lookup(point))
        found[point] = (top - RESOLUTION_NS, top, UPPER)
    return found


def verdict(table, point, found):
    """GateEntry of one unseen point from the kept side states' results there.

    A searched point holds numbers: the slowest is the direct value, which the table must
    meet within 5% or 2 ps. A confirmed point holds the verdicts of its bound: every kept
    side state must hold at v + b, and at least one must fail at v - b, because the table
    holds the largest side state and a lower one may pass below it.
    """
    value = table.lookup(point)
    running = tuple(table.running)
    if set(found) != set(running):
        raise ConstraintError(f"{table.name} at {point_text(point)}: results for side states "
                         f"{sorted(found)}, kept {list(running)}")
    numbers = [item for item in found.values() if isinstance(item, float)]
    if numbers and len(numbers) == len(found):
        direct = max(numbers)
        limit = grid.bound(direct)
        return GateEntry(direct, value, limit, running, not grid.within(value, direct))
    if numbers:
        raise ConstraintError(f"{table.name} at {point_text(point)}: searched and confirmed "
                         "results mixed")
    unknown = [item for item in found.values() if item not in (None, MISSED, LOWER_PASSES)]
    if unknown:
        raise ConstraintError(f"{table.name} at {point_text(point)}: unknown verdicts {unknown}")
    missed = (any(item == MISSED for item in found.values())
              or all(item == LOWER_PASSES for item in found.values()))
    return GateEntry(None, value, grid.bound(value), running, missed)


def stale(table, point, entry):
    """An entry that no longer judges the table: a confirmed bound whose value moved, or
    a searched point whose kept side states changed."""
    if entry.direct is None:
        return abs(table.lookup(point) - entry.table) > MOVED_NS
    return tuple(table.running) != entry.running


def refreshed(table, point, entry):
    """A searched entry held against the table as it is now."""
    value = table.lookup(point)
    return GateEntry(entry.direct, value, entry.limit, entry.running,
                     not grid.within(value, entry.direct))


# ============================================================================
# Gate and refinement
# ============================================================================

def check_and_refine(context, plans):
    """Direct searches at unseen points against each table; points added where one misses.

    Every centre is gated in a round. A centre whose entry went stale (the table moved
    there after a side state joined) is gated again in the next round, and one still
    stale or ungated after the last round fails its table by name.
    """
    pending = {id(table): (plan, table, table.gate_points()) for plan in plans
               for table in plan.tables}
    for round_number in range(GATE_ROUNDS + 1):
        last = round_number == GATE_ROUNDS
        wanted = []
        for plan, table, points in pending.values():
            if table.problems:
                continue
            for which in table.running:
                wanted.append((plan, table, which, points,
                               windows(table, which, points,
                                       lambda point, table=table: not table.searched(point))))
            for which in table.others:
                wanted.append((plan, table, which, points, upper_windows(table, points)))
        direct, dropped = {}, {}
        for table, which, point, value in run_gate(context, wanted, f"gate{round_number}"):
            if which in table.running:
                direct.setdefault((id(table), point), {})[which] = value
            elif value == MISSED:
                dropped.setdefault(id(table), set()).add(which)

        # Verdicts of tables whose side states stayed below
        splits = []
        for plan, table, points in pending.values():
            if table.problems or dropped.get(id(table)):
                continue
            misses = []
            for point in points:
                found = direct.get((id(table), point), {})
                if set(found) != set(table.running):
                    table.problems.append(f"{table.name} at {point_text(point)}: no gate "
                                          "result for every kept side state")
                    continue
                table.gate[point] = verdict(table, point, found)
                if table.gate[point].missed:
                    misses.append(point)

            # Earlier searched points against the table now
            for point, entry in list(table.gate.items()):
                if point in points or entry.direct is None or stale(table, point, entry):
                    continue
                table.gate[point] = refreshed(table, point, entry)
                if table.gate[point].missed:
                    misses.append(point)
            if misses and not last:
                splits.append((plan, table, misses))
            elif misses:
                table.problems += [_miss_text(table, point) for point in misses]

        # Joined side states: the whole table again
        following = {}
        for plan, table, points in pending.values():
            if not dropped.get(id(table)):
                continue
            table.kept = sorted(set(table.running) | dropped[id(table)])
            table.gate = {}
            log(f"constraint {plan.cell} {table.name}: {len(dropped[id(table)])} side "
                "state(s) above the table between its points join the grid")
            if last:
                table.problems.append(f"{table.name}: side states joined in the last round "
                                      "and were not gated")
            following[id(table)] = (plan, table, table.gate_points())
        if dropped:
            fill(context, plans, f"joined{round_number}")
            cover(context, plans, f"joined_cover{round_number}")

        if splits:
            axes = probe_axes(context, splits, round_number)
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
                following[id(table)] = (plan, table, [
                    point for point in table.gate_points() if not _old_gate(point, old_1, old_2)])
            fill(context, plans, f"refine{round_number}")
            cover(context, plans, f"cover{round_number}")

        # Moved centres
        for plan in plans:
            for table in plan.tables:
                if table.problems:
                    continue
                again = [point for point in table.gate_points()
                         if point in table.gate and stale(table, point, table.gate[point])]
                if not again:
                    continue
                log(f"constraint {plan.cell} {table.name}: {len(again)} centre(s) moved after "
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
                        f"{table.name}: centre(s) {'; '.join(map(point_text, points))} moved "
                        f"after their gate and were not gated again in {GATE_ROUNDS + 1} rounds")
            break
        pending = following
    finish(plans)


def _order(point):
    return tuple(-1.0 if value is None else value for value in point)


def probe_axes(context, splits, round_number):
    """Which axis to split at each missed centre: (first, second) as booleans.

    The table is probed along each axis alone, at the centre's coordinate on that axis
    and the lower grid value of the other, by its bound run at both ends around the
    written table, as a centre is confirmed. An axis whose probe misses is split; where
    neither misses, the bend lies across the cell and both are split. A pulse width's one
    index is always split.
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
                           windows(table, which, points, lambda point: True)))
    found = {}
    for table, which, point, value in run_gate(context, wanted, f"axis{round_number}"):
        found.setdefault((id(table), point), {})[which] = value
    tables = {id(table): table for _, table, _ in splits}
    axes = {}
    for (key, point), pair in probes.items():
        if pair is None:
            axes[(key, point)] = (True, False)
            continue
        missed = []
        for probe in pair:
            results = found.get((key, probe), {})
            if set(results) != set(tables[key].running):
                # A probe without every result says nothing: split both axes
                missed.append(True)
                continue
            missed.append(verdict(tables[key], probe, results).missed)
        axes[(key, point)] = (missed[0] or not missed[1], missed[1] or not missed[0])
    return axes


def _miss_text(table, point):
    entry = table.gate[point]
    if entry.direct is None:
        return (f"{table.name} at {point_text(point)}: the cell is outside the table's "
                f"{entry.table * 1000:.2f} ps +- {entry.limit * 1000:.2f} ps")
    return (f"{table.name} at {point_text(point)}: table {entry.table * 1000:.2f} ps, direct "
            f"{entry.direct * 1000:.2f} ps")


def finish(plans):
    """Every centre of every final table has a live entry, or the table fails by name.

    Searched points are held against the final table again; entries at points that are no
    longer centres (their cell was split) are dropped.
    """
    for plan in plans:
        for table in plan.tables:
            if table.problems:
                continue
            centres = table.gate_points()
            for point, entry in list(table.gate.items()):
                if point in centres:
                    continue

                # A searched point whose cell was split is still an unseen point
                if entry.direct is None or stale(table, point, entry):
                    del table.gate[point]
                    continue
                table.gate[point] = refreshed(table, point, table.gate[point])
                if table.gate[point].missed:
                    table.problems.append(_miss_text(table, point))
            ungated = []
            for point in centres:
                entry = table.gate.get(point)
                if entry is None or stale(table, point, entry):
                    ungated.append(point)
                    continue
                if entry.direct is not None:
                    table.gate[point] = refreshed(table, point, entry)
                if table.gate[point].missed:
                    table.problems.append(_miss_text(table, point))
            if ungated:
                table.problems.append(f"{table.name}: centre(s) "
                                      f"{'; '.join(map(point_text, ungated))} not gated")


def _old_gate(point, index_1, index_2):
    first, second = point
    inside = any(abs(first - (a + b) / 2) < 1e-12 for a, b in zip(index_1, index_1[1:]))
    if second is None:
        return inside
    return inside and any(abs(second - (c + d) / 2) < 1e-12 for c, d in zip(index_2, index_2[1:]))


def run_gate(context, wanted, tag):
    """Gate searches must not enter the table's values: their points are off the grid."""
    saved = [(table, which, dict(table.values.get(which, {}))) for _, table, which, _, _ in wanted]
    found = run_searches(context, wanted, tag)
    for table, which, values in saved:
        table.values[which] = values
    return found
