# ----------------------------------------------------------------------------
# test_compare.py    Constraint tables of two libraries side by side
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cutoff_leakage_audit import compare
from cutoff_leakage_audit.context import StageError

INDEX_1 = [0.1, 0.5, 1.3]
INDEX_2 = [0.2, 0.6, 1.0]
ROWS    = [[0.100, 0.120, 0.150], [0.200, 0.230, 0.270], [0.400, 0.440, 0.500]]


def _table(rows=ROWS, index_1=INDEX_1, index_2=INDEX_2):
    return compare.Table(list(index_1), None if index_2 is None else list(index_2),
                         [list(row) for row in rows])


def _moved(first, second, by):
    rows = [list(row) for row in ROWS]
    rows[first][second] += by
    return _table(rows)


@pytest.mark.parametrize("by, differs", [(0.0005, False), (0.00051, True),
                                         (-0.0005, False), (-0.00051, True)])
def test_shared_point_at_half_a_picosecond_and_just_past(by, differs):
    found = compare.compare_tables("setup", _table(), _moved(2, 1, by))
    assert found.shared[1] == (1.3, 0.6)
    assert found.shared[0] == pytest.approx(abs(by))
    assert found.differs is differs


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shared_point_in_both_orders(order):
    old, new = (_moved(0, 0, 0.0003), _moved(2, 2, -0.0004))[::order]
    found = compare.compare_tables("setup", old, new)
    assert found.shared[0] == pytest.approx(0.0004)
    assert found.shared[1] == (1.3, 1.0)


def _added(value_at_point, index_1=(0.1, 0.3, 0.5, 1.3)):
    # A new point in the last interval of index_1 and off the old grid in index_2 too
    rows, index_2 = [], [0.2, 0.6, 0.8, 1.0]
    old = _table()
    for first in index_1:
        rows.append([old.lookup((first, second)) for second in index_2])
    rows[1][2] = value_at_point
    return _table(rows, index_1, index_2)


def test_point_off_the_other_index_by_its_interpolation():
    # The old table at (0.3, 0.8), in both axes off its grid, interpolates by hand to
    # 0.5 * 0.5 * (0.120 + 0.150 + 0.230 + 0.270) = 0.1925; 5% of 0.2 ns is 10 ps
    old = _table()
    assert old.lookup((0.3, 0.8)) == pytest.approx(0.1925)
    inside = compare.compare_tables("setup", old, _added(0.2015))
    past = compare.compare_tables("setup", old, _added(0.2030))
    assert inside.misses == [] and not inside.differs
    assert len(past.misses) == 1 and past.differs and "new point 300.0, 800.0 ps" in past.misses[0]


def test_point_in_the_last_interval_of_both_axes():
    # The new table equals the old one continued linearly past its last points, but at
    # (2.5, 2.0), where the old one lies 1 ps more than 5% of the new value below it
    old = _table()
    index_1, index_2 = INDEX_1 + [2.5], INDEX_2 + [2.0]
    rows = [[old.lookup((first, second)) for second in index_2] for first in index_1]
    rows[-1][-1] = (rows[-1][-1] + 0.001) / 0.95
    found = compare.compare_tables("setup", old, _table(rows, index_1, index_2))
    assert found.checked == 7 and len(found.misses) == 1
    assert "new point 2500.0, 2000.0 ps" in found.misses[0]


def test_index_differences_name_their_centre():
    found = compare.compare_tables("setup", _table(), _added(0.1925))
    assert "index_1 gains 300.0 ps, centre of 100.0 to 500.0 ps of the old index" in found.indices
    assert "index_2 gains 800.0 ps, centre of 600.0 to 1000.0 ps of the old index" in found.indices


def test_one_index_tables():
    old = _table([[0.30], [0.20], [0.15]], index_2=None)
    new = _table([[0.30], [0.24], [0.20], [0.15]], [0.1, 0.3, 0.5, 1.3], None)
    found = compare.compare_tables("pulse", old, new)
    # Old interpolation at 0.3 ns: 0.25 ns; the new 0.24 ns lies within 12 ps
    assert found.checked == 1 and found.misses == [] and found.shared[0] == 0.0


LIBRARY = """library (test) {
  cell (one) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.1, 0.5");
          index_2 ("0.2, 0.6");
          values ("0.1, 0.2", "0.3, %s");
        }
      }
    }
  }
}
"""


def test_files_compared_and_a_garbled_value_fails(tmp_path):
    good, bad = tmp_path / "good.lib", tmp_path / "bad.lib"
    good.write_text(LIBRARY % "0.4")
    bad.write_text(LIBRARY % "0.4x")
    differences, lone = compare.compare_files(good, good)
    assert len(differences) == 1 and lone == [] and not differences[0].differs
    with pytest.raises(StageError, match="cannot be read"):
        compare.compare_files(good, bad)


def test_missing_file_fails(tmp_path):
    context = SimpleNamespace(path=lambda *parts: tmp_path.joinpath(*parts))
    (tmp_path / "good.lib").write_text(LIBRARY % "0.4")
    with pytest.raises(StageError, match="no such Liberty file"):
        compare.run(context, tmp_path / "good.lib", tmp_path / "absent.lib")
