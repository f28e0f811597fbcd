# Between-point check of the written setup and hold tables
import math
from pathlib import Path

import pytest

from oxsyncsheet import cells, constraintcheck, libread

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
CELL = cells.cell("sky130_fd_sc_hd__dfxtp_1")
PS = 1e-12


def test_points_of_a_three_by_three_table():
    print("check points of a 3 by 3 table")
    index = [10 * PS, 122.5 * PS, 1500 * PS]
    points = constraintcheck.check_points(index, index)
    assert len(points) == 16 and len(set(points)) == 16

    # the halfway points of both intervals along every row and column, the last interval's too
    last = (122.5 * PS + 1500 * PS) / 2
    first = (10 * PS + 122.5 * PS) / 2
    for fixed in index:
        assert (fixed, last) in points and (last, fixed) in points
        assert (fixed, first) in points and (first, fixed) in points

    # the centres of the four cells
    for clock in (first, last):
        for data in (first, last):
            assert (clock, data) in points
    assert not any(point[0] in index and point[1] in index for point in points)


def test_points_of_unequal_axes():
    print("check points of a 2 by 4 table")
    points = constraintcheck.check_points([1.0, 2.0], [1.0, 2.0, 4.0, 8.0])
    assert len(points) == 2 * 3 + 4 * 1 + 1 * 3
    assert (1.5, 8.0) in points and (2.0, 6.0) in points and (1.5, 6.0) in points


@pytest.mark.parametrize("direct, table, over", [
    (100 * PS, 105.01 * PS, True), (100 * PS, 104.99 * PS, False),
    (100 * PS, 94.99 * PS, True), (100 * PS, 95.01 * PS, False),
    (0.0, 2.01 * PS, True), (0.0, -1.99 * PS, False),
    (-100 * PS, -105.01 * PS, True), (-100 * PS, -104.99 * PS, False),
])
def test_error_ratio_just_past_the_bound(direct, table, over):
    print(f"direct {direct / PS:.2f} ps against table {table / PS:.2f} ps")
    assert (constraintcheck.error_ratio(table, direct) > 1.0) == over


def test_error_ratio_by_hand():
    print("table 376.4 ps against direct 414.8 ps: 38.4 ps over 5% of 414.8 ps")
    assert math.isclose(constraintcheck.error_ratio(376.4 * PS, 414.8 * PS), 38.4 / 20.74, rel_tol=1e-9)


def test_sense_of_an_error():
    print("a table value below the direct one is optimistic")
    assert constraintcheck.sense(10 * PS, 20 * PS) == "optimistic"
    assert constraintcheck.sense(20 * PS, 10 * PS) == "pessimistic"


def test_worst_in_both_orders():
    print("the worst of two unequal results, in both orders")
    small, large = {"ratio": 0.4}, {"ratio": 1.3}
    assert constraintcheck.worst([small, large]) is large
    assert constraintcheck.worst([large, small]) is large


def test_reads_the_four_tables_of_the_committed_library():
    print(f"reading {LIBRARY.name}")
    tables = constraintcheck.read_tables(LIBRARY, CELL)
    assert set(tables) == set(constraintcheck.ARCS)
    for table in tables.values():
        assert len(table["values"]) == len(table["clock_slew"])
        assert all(len(line) == len(table["data_slew"]) for line in table["values"])


def test_missing_library_fails(tmp_path):
    print("a missing library")
    with pytest.raises(libread.LibertyError):
        constraintcheck.read_tables(tmp_path / "absent.lib", CELL)


def test_library_without_a_hold_table_fails(tmp_path):
    print("a library whose hold group is renamed")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text().replace("hold_rising", "hold_falling"))
    with pytest.raises(libread.LibertyError, match="hold_rising"):
        constraintcheck.read_tables(garbled, CELL)


def test_garbled_table_values_fail(tmp_path):
    print("a library with a word among the setup values")
    text = LIBRARY.read_text()
    start = text.index("setup_rising")
    place = text.index("values (", start) + len('values ("')
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:place] + "late" + text[place:])
    with pytest.raises(libread.LibertyError, match="not a number"):
        constraintcheck.read_tables(garbled, CELL)


def test_needs_signoff_environment(monkeypatch):
    print("the check outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(constraintcheck.SimulationError, match="SIGNOFF_HEADER"):
        constraintcheck.from_environment(CELL.name)
