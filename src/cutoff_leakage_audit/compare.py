# ----------------------------------------------------------------------------
# compare.py    Constraint tables of two written libraries side by side
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from . import shipped
from .context import StageError, log
from .timing import grid
from .timing.planning import AFTER, BEFORE, PULSE

SHARED_NS = 0.0005              # shared grid points agree within this
ROUNDING  = 1e-12               # float noise of a difference, far under the files' digits
TABLES    = ("rise_constraint", "fall_constraint")


@dataclass
class Table:
    index_1: list
    index_2: list | None        # None for a pulse width's one index
    values: list                # rows over index_1; one value a row for one index

    def grid(self):
        if self.index_2 is None:
            return grid.Table(self.index_1, [0.0, 1.0], [[row[0], row[0]] for row in self.values])
        return grid.Table(self.index_1, self.index_2, self.values)

    def points(self):
        if self.index_2 is None:
            return [((first, None), row[0]) for first, row in zip(self.index_1, self.values)]
        return [((first, second), value) for first, row in zip(self.index_1, self.values)
                for second, value in zip(self.index_2, row)]

    def lookup(self, point):
        return self.grid().lookup(point[0], 0.0 if point[1] is None else point[1])


@dataclass
class Difference:
    """One table of two libraries: the worst shared point, the points of either index off
    the other's against its interpolation, and the index values that only one has."""
    name: str
    shared: tuple | None = None                     # (error ns, point)
    misses: list = field(default_factory=list)      # text of each point past its bound
    checked: int = 0                                # points off the other's index
    indices: list = field(default_factory=list)     # text of each index difference

    @property
    def differs(self):
        return bool(self.misses) or (self.shared is not None
                                     and self.shared[0] > SHARED_NS + ROUNDING)


def _text(point):
    return ", ".join(f"{value * 1000:.1f}" for value in point if value is not None) + " ps"


def _centre(value, index):
    """The cell of index whose centre value is, or the interval it lies in."""
    for low, high in zip(index, index[1:]):
        if low < value < high:
            where = "centre" if abs(value - (low + high) / 2) < 1e-9 else "inside"
            return f"{where} of {low * 1000:.1f} to {high * 1000:.1f} ps"
    return "outside the index"


def compare_tables(name, old, new):
    """Difference of two tables of one check: shared points within 0.5 ps, and at every
    point of one index that the other lacks, the other's interpolation within 5% or 2 ps
    of the value there."""
    found = Difference(name)
    old_points, new_points = dict(old.points()), dict(new.points())
    for point, value in new_points.items():
        if point in old_points:
            error = abs(value - old_points[point])
            if found.shared is None or error > found.shared[0]:
                found.shared = (error, point)
    for label, table, other in (("old", old, new), ("new", new, old)):
        others = dict(other.points())
        for point, value in table.points():
            if point in others:
                continue
            found.checked += 1
            interpolated = other.lookup(point)
            if not grid.within(interpolated, value):
                found.misses.append(
                    f"{label} point {_text(point)}: {value * 1000:.2f} ps, the other table "
                    f"{interpolated * 1000:.2f} ps, over {grid.bound(value) * 1000:.2f} ps")
    for axis, (old_index, new_index) in enumerate(((old.index_1, new.index_1),
                                                   (old.index_2, new.index_2)), start=1):
        if old_index is None or new_index is None:
            continue
        for value in new_index:
            if value not in old_index:
                found.indices.append(f"index_{axis} gains {value * 1000:.1f} ps, "
                                     f"{_centre(value, old_index)} of the old index")
        for value in old_index:
            if value not in new_index:
                found.indices.append(f"index_{axis} drops {value * 1000:.1f} ps, "
                                     f"{_centre(value, new_index)} of the new index")
    return found


def constraint_tables(path):
    """(cell, pin, timing_type, related pin, when, table kind) -> Table of a Liberty file."""
    library = shipped.read_library(path)
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                timing_type = shipped.text(timing["timing_type"])
                if timing_type not in BEFORE + AFTER + PULSE:
                    continue
                for group in timing.groups:
                    if group.group_name not in TABLES:
                        continue
                    key = (cell_name, pin_name, timing_type, shipped.text(timing["related_pin"]),
                           shipped.text(timing["when"]) or "", group.group_name)
                    if key in found:
                        raise StageError(f"{path}: {' '.join(key)} is written twice")
                    try:
                        index_1 = shipped.numbers(group["index_1"])
                        index_2 = (None if group["index_2"] is None
                                   else shipped.numbers(group["index_2"]))
                        rows = [[float(value) for value in row]
                                for row in group.get_array("values")]
                    except (TypeError, ValueError) as error:
                        raise StageError(f"{path}: {' '.join(key)} cannot be read "
                                         f"({error})") from None
                    if index_2 is None and len(rows) == 1 and len(rows[0]) == len(index_1):
                        rows = [[value] for value in rows[0]]
                    if len(rows) != len(index_1) or any(
                            len(row) != (1 if index_2 is None else len(index_2)) for row in rows):
                        raise StageError(f"{path}: {' '.join(key)} has values that do not "
                                         "fit its index")
                    found[key] = Table(index_1, index_2, rows)
    return found


def compare_files(old_path, new_path):
    """Differences of every constraint table the two files share, and the keys only one has."""
    old, new = constraint_tables(old_path), constraint_tables(new_path)
    differences = [compare_tables(" ".join(part for part in key if part), old[key], new[key])
                   for key in sorted(set(old) & set(new))]
    lone = [f"only in {label}: {' '.join(key)}"
            for label, mine, other in (("old", old, new), ("new", new, old))
            for key in sorted(set(mine) - set(other))]
    return differences, lone


def report(differences, lone, old_path, new_path):
    lines = ["# Constraint tables side by side", "",
             f"Old: `{old_path}`. New: `{new_path}`. Shared grid points must agree within "
             f"{SHARED_NS * 1000:g} ps; at every point of one index that the other lacks, the "
             "other's interpolation must lie within 5% or 2 ps of the value there.", "",
             "| check | worst shared point | points off the other index | past the bound "
             "| index differences |", "|---|---|---|---|---|"]
    for item in differences:
        shared = "none" if item.shared is None else \
            f"{item.shared[0] * 1000:.2f} ps at {_text(item.shared[1])}"
        lines.append(f"| {item.name} | {shared} | {item.checked} | {len(item.misses)} | "
                     + ("; ".join(item.indices) or "none") + " |")
    differing = [item for item in differences if item.differs]
    lines += ["", "Tables that differ more:", ""]
    for item in differing:
        lines.append(f"- {item.name}: " + "; ".join(
            ([f"shared point {_text(item.shared[1])} {item.shared[0] * 1000:.2f} ps apart"]
             if item.shared and item.shared[0] > SHARED_NS + ROUNDING else []) + item.misses))
    if not differing:
        lines.append("- none")
    lines += ["", "Checks in one file only:", ""] + [f"- {text}" for text in lone or ["none"]]
    return "\n".join(lines) + "\n"


def run(context, old_path, new_path):
    """Report of two libraries' constraint tables in build/report/; the tables that differ
    more are listed, and the stage fails only where a file cannot be read."""
    for path in (old_path, new_path):
        if not Path(path).is_file():
            raise StageError(f"{path}: no such Liberty file")
    differences, lone = compare_files(old_path, new_path)
    if not differences:
        raise StageError(f"{old_path} and {new_path} share no constraint table")
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    text = report(differences, lone, old_path, new_path)
    (folder / "compare.md").write_text(text)
    differing = sum(item.differs for item in differences)
    log(f"compare: {len(differences)} shared tables, {differing} differ more; "
        f"{len(lone)} in one file only; report in {folder / 'compare.md'}")
    return 0
