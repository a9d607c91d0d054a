# ----------------------------------------------------------------------------
# grid.py    Table index, interpolation and refinement
# ----------------------------------------------------------------------------

import bisect
from dataclasses import dataclass

# Between-point bound: 5% or 2 ps, whichever is larger (ns)
RELATIVE = 0.05
ABSOLUTE = 0.002


class GridError(Exception):
    """A table or index that cannot be used; the message names it."""


def bound(direct):
    return max(RELATIVE * abs(direct), ABSOLUTE)


def within(table_value, direct):
    return abs(table_value - direct) <= bound(direct)


def band(table_value):
    """Least and greatest direct values that the table's value meets within their bound.

    The bound belongs to the direct value, so the band is not symmetric: where 5% governs
    it runs from v / 1.05 to v / 0.95 for a positive v. Each end is one of the four values
    at which the bound is met with equality.
    """
    candidates = [table_value - ABSOLUTE, table_value + ABSOLUTE]
    candidates += [table_value / (1 + RELATIVE), table_value / (1 - RELATIVE)]
    inside = [value for value in candidates
              if abs(table_value - value) <= bound(value) * (1 + 1e-12)]
    return min(inside), max(inside)


@dataclass
class Table:
    """Values over (index_1, index_2), as Liberty's values group holds them."""
    index_1: list
    index_2: list
    values: list                # one row per index_1 entry

    def __post_init__(self):
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise GridError(f"{name} {index} needs two or more rising values")
        if len(self.values) != len(self.index_1) or \
                any(len(row) != len(self.index_2) for row in self.values):
            raise GridError(f"values are not {len(self.index_1)} x {len(self.index_2)}")

    def lookup(self, first, second):
        """Bilinear interpolation, continued linearly beyond the edges as OpenSTA does."""
        row = _interval(self.index_1, first)
        column = _interval(self.index_2, second)
        x0, x1 = self.index_1[row], self.index_1[row + 1]
        y0, y1 = self.index_2[column], self.index_2[column + 1]
        u = (first - x0) / (x1 - x0)
        v = (second - y0) / (y1 - y0)
        values = self.values
        return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
                + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def _interval(index, value):
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def centres(index_1, index_2):
    """Points off the grid in both axes: the middle of every cell of the table."""
    return [((a + b) / 2, (c + d) / 2)
            for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]


def edge_midpoints(index_1, index_2):
    """Points off the grid in one axis only: the middle of every grid edge, those along
    index_1 first."""
    along_1 = [((a + b) / 2, c) for a, b in zip(index_1, index_1[1:]) for c in index_2]
    along_2 = [(a, (c + d) / 2) for a in index_1 for c, d in zip(index_2, index_2[1:])]
    return along_1 + along_2


def population(index_1, index_2):
    """Unseen points of a gate: every cell centre, then every grid-edge midpoint."""
    return centres(index_1, index_2) + edge_midpoints(index_1, index_2)


def on_index(value, index):
    return any(abs(value - item) <= 1e-12 * max(1.0, abs(item)) for item in index)


def off_axes(point, index_1, index_2):
    """(first, second) as booleans: the axes in which point lies between grid values."""
    return (not on_index(point[0], index_1),
            point[1] is not None and not on_index(point[1], index_2))


def insert(index, value):
    """index with value added in order; a value already present is refused."""
    if on_index(value, index):
        raise GridError(f"{value} is already on the index {index}")
    return sorted(index + [value])


def refine(index_1, index_2, misses):
    """New indices from the unseen points that missed.

    misses lists (first, second, axis) with axis 1 or 2 naming the axis whose
    interval is to be split at the point's coordinate. A value already on the index,
    cut by another miss of the same round, is passed over.
    """
    first, second = list(index_1), list(index_2)
    for point_1, point_2, axis in misses:
        if axis == 1 and not on_index(point_1, first):
            first = insert(first, point_1)
        elif axis == 2 and not on_index(point_2, second):
            second = insert(second, point_2)
        elif axis not in (1, 2):
            raise GridError(f"axis {axis} is not 1 or 2")
    return first, second
