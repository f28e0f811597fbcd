# Liberty reader tests
import json
import math
import re
from pathlib import Path

import pytest

from oxsyncsheet import cells, kit, libread, mtbftable
from oxsyncsheet.write import liberty
from test_liberty import MODELS, RECORD as SYNTHETIC, windowed

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
RECORD = ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
EXAMPLE = ROOT / "tests" / "cases" / "mtbf_example.toml"

# corners 1, 8, 6, 9 all differ and the middle breaks any plane through them
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [
    [1.0, 3.0, 8.0],
    [2.0, 7.0, 5.0],
    [6.0, 4.0, 9.0],
]

SWAPPED = """library ("swapped") {
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
    lu_table_template ("data_first") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("50, 500");
    }
    cell ("nocell") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("data_first") {
                    index_1 ("20, 200, 800");
                    values ("11, 12", \\
                            "13, 14", \\
                            "15, 16");
                }
            }
        }
    }
}
"""


def write(tmp_path, text, name="library.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def damaged(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert text.count(old) == 1, old
    return write(tmp_path, text.replace(old, new), "damaged.lib")


def line_of(path, text):
    """Number of the line of a file on which text starts."""
    whole = path.read_text()
    return whole[:whole.index(text)].count("\n") + 1


# interpolation

def test_bilinear_at_grid_points():
    print("checking that every grid point returns its own value exactly")
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert libread.bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[row][column]


@pytest.mark.parametrize("x1, x2, expected", [
    # first intervals, weights 0.25 on index_1 and 0.5 on index_2
    # row 0: 1 * 0.5 + 3 * 0.5 = 2.0, row 1: 2 * 0.5 + 7 * 0.5 = 4.5
    # 2.0 * 0.75 + 4.5 * 0.25 = 2.625
    (1.25, 15.0, 2.625),
    # last intervals, weights (3.5 - 2) / 2 = 0.75 and (41 - 20) / 30 = 0.7
    # row 1: 7 * 0.3 + 5 * 0.7 = 5.6, row 2: 4 * 0.3 + 9 * 0.7 = 7.5
    # 5.6 * 0.25 + 7.5 * 0.75 = 7.025
    (3.5, 41.0, 7.025),
    # first interval of index_1 and last of index_2, weights 0.5 and 0.5
    # row 0: 3 * 0.5 + 8 * 0.5 = 5.5, row 1: 7 * 0.5 + 5 * 0.5 = 6.0
    # 5.5 * 0.5 + 6.0 * 0.5 = 5.75
    (1.5, 35.0, 5.75),
    # on the index_1 grid line 2.0, weight (26 - 20) / 30 = 0.2 on index_2
    # 7 * 0.8 + 5 * 0.2 = 6.6
    (2.0, 26.0, 6.6),
])
def test_bilinear_off_the_grid(x1, x2, expected):
    print(f"interpolating at ({x1}, {x2})")
    assert libread.bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12, abs=0)


def test_bilinear_catches_swaps():
    # a transposed table gives 1 * 0.5 + 2 * 0.5 = 1.5 and 3 * 0.5 + 7 * 0.5 = 5.0, then 2.375
    # swapped weights on index_1 give 2.0 * 0.25 + 4.5 * 0.75 = 3.875
    print("checking that the transposed and reversed-weight answers differ from the right one")
    right = libread.bilinear(INDEX_1, INDEX_2, VALUES, 1.25, 15.0)
    transposed = [list(column) for column in zip(*VALUES)]
    assert libread.bilinear(INDEX_1, INDEX_2, transposed, 1.25, 15.0) == pytest.approx(2.375, rel=1e-12, abs=0)
    assert right != pytest.approx(2.375, rel=1e-6, abs=0)
    assert right != pytest.approx(3.875, rel=1e-6, abs=0)


@pytest.mark.parametrize("x1, x2", [
    (math.nextafter(1.0, 0.0), 20.0),
    (math.nextafter(4.0, 5.0), 20.0),
    (2.0, math.nextafter(10.0, 0.0)),
    (2.0, math.nextafter(50.0, 60.0)),
    (0.999, 9.99),
    (float("nan"), 20.0),
])
def test_bilinear_outside_raises(x1, x2):
    print(f"checking that ({x1!r}, {x2!r}) is refused")
    with pytest.raises(libread.LibertyError, match="outside"):
        libread.bilinear(INDEX_1, INDEX_2, VALUES, x1, x2)


@pytest.mark.parametrize("index_1, index_2, values, problem", [
    ([2.0], INDEX_2, [VALUES[1]], "at least 2"),
    (INDEX_1, [20.0], [[3.0], [7.0], [4.0]], "at least 2"),
    ([1.0, 4.0, 2.0], INDEX_2, VALUES, "ascending"),
    (INDEX_1, [10.0, 10.0, 50.0], VALUES, "ascending"),
    (INDEX_1, INDEX_2, VALUES[:2], "rows"),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1][:2], VALUES[2]], "rows"),
])
def test_bilinear_bad_grid_raises(index_1, index_2, values, problem):
    print(f"checking that a grid is refused for {problem}")
    with pytest.raises(libread.LibertyError, match=problem):
        libread.bilinear(index_1, index_2, values, index_1[0], index_2[0])


# constraint tables of the committed library

@pytest.mark.parametrize("kind, expected, other", [
    ("rise_constraint", 0.07191406e-9, 0.1266797e-9),
    ("fall_constraint", 0.1266797e-9, 0.07191406e-9),
])
def test_committed_setup_at_middle_slews(kind, expected, other):
    print(f"reading setup_rising {kind} at 0.1225 ns clock and data slew")
    table = libread.constraint(COMMITTED, FLOP, "D", "setup_rising", kind)
    value = libread.bilinear(table["clock_slew"], table["data_slew"], table["values"], 0.1225e-9, 0.1225e-9)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)
    assert value != pytest.approx(other, rel=1e-3, abs=0)


def test_committed_setup_axes_and_corners():
    table = libread.constraint(COMMITTED, FLOP, "D", "setup_rising", "rise_constraint")
    stored = json.loads(RECORD.read_text())["constraints"]["setup_rise"]
    print(f"checking the axes and the corners of setup_rising rise_constraint, {len(table['clock_slew'])} by {len(table['data_slew'])}")
    assert table["clock_slew"] == pytest.approx(stored["index_clock_slew"], rel=1e-6, abs=0)
    assert table["data_slew"] == pytest.approx(stored["index_data_slew"], rel=1e-6, abs=0)
    for row, column in ((0, 0), (0, -1), (-1, 0), (-1, -1)):
        assert table["values"][row][column] == pytest.approx(stored["values"][row][column], rel=1e-6, abs=1e-18)

    # fast clock with slow data is the larger setup
    assert table["values"][0][-1] > table["values"][-1][0]


def test_committed_hold_differs_from_setup():
    setup = libread.constraint(COMMITTED, FLOP, "D", "setup_rising", "rise_constraint")
    hold = libread.constraint(COMMITTED, FLOP, "D", "hold_rising", "rise_constraint")
    print("checking that hold_rising is read from its own timing group")
    stored = json.loads(RECORD.read_text())["constraints"]["hold_rise"]
    assert hold["values"][0][0] == pytest.approx(stored["values"][0][0], rel=1e-6, abs=0)
    assert hold["values"] != setup["values"]


# constraint template with swapped variables

def test_swapped_template_variables(tmp_path):
    table = libread.constraint(write(tmp_path, SWAPPED), "nocell", "D", "setup_rising", "rise_constraint")
    print("checking a template whose variable_1 is constrained_pin_transition")

    # index_1 of the table (data slew) overrides the template's, index_2 (clock slew) comes from the template
    assert table["data_slew"] == pytest.approx([20e-12, 200e-12, 800e-12], rel=1e-12, abs=0)
    assert table["clock_slew"] == pytest.approx([50e-12, 500e-12], rel=1e-12, abs=0)

    # rows in the file are data slews, so the returned rows are its columns
    assert table["values"] == [pytest.approx([11e-12, 13e-12, 15e-12], rel=1e-12, abs=0),
                               pytest.approx([12e-12, 14e-12, 16e-12], rel=1e-12, abs=0)]

    # clock 500 ps and data 800 ps is the last value of the file, 16 ps
    value = libread.bilinear(table["clock_slew"], table["data_slew"], table["values"], 500e-12, 800e-12)
    assert value == pytest.approx(16e-12, rel=1e-12, abs=0)


def test_template_with_other_variable_raises(tmp_path):
    text = SWAPPED.replace('variable_2 : "related_pin_transition"', 'variable_2 : "total_output_net_capacitance"')
    print("checking that a template without related_pin_transition is refused")
    with pytest.raises(libread.LibertyError, match="variable_2 total_output_net_capacitance"):
        libread.constraint(write(tmp_path, text), "nocell", "D", "setup_rising", "rise_constraint")


# damaged constraint tables

def setup_table():
    """Template name, opening and rows of setup_rising's rise_constraint in the committed library, as written."""
    text = COMMITTED.read_text()
    begin = text.index("rise_constraint (", text.index('timing_type : "setup_rising";'))
    end = text.index(");", text.index("values (", begin)) + 2
    table = text[begin:end]
    rows = re.findall(r'"([^"]*)"', table[table.index("values ("):])
    return table[table.index('"') + 1:table.index('")')], table[:table.index("\n", table.index("index_1"))], rows, table


TEMPLATE, OPENING, ROWS, TABLE = setup_table()
LAST_TWO = TABLE[TABLE.index(f'"{ROWS[-2]}"'):]
SECOND = f'"{ROWS[1]}"'
SHORT = '"' + ", ".join(ROWS[1].split(", ")[:-1]) + '"'


@pytest.mark.parametrize("old, new, problem", [
    (LAST_TWO, f'"{ROWS[-2]}");', f"{len(ROWS) - 1} rows of values"),
    (SECOND, SHORT, f"row 2 has {len(ROWS[1].split(', ')) - 1} values"),
    (SECOND, SECOND.replace(", ", ", 0.0719x, ", 1).replace(", " + ROWS[1].split(", ")[1], "", 1), "'0.0719x', not a number"),
    (SECOND, SECOND.replace(ROWS[1].split(", ")[1], "nan", 1), "not a finite number"),
    (f'lu_table_template ("{TEMPLATE}")', 'lu_table_template ("other")', f"lu_table_template {TEMPLATE}"),
    ('timing_type : "setup_rising";', 'timing_type : "setup_falling";', "no timing group of timing_type setup_rising"),
])
def test_damaged_setup_table_raises(tmp_path, old, new, problem):
    path = damaged(tmp_path, old, new)
    print(f"checking that the damaged table is refused for {problem}")
    with pytest.raises(libread.LibertyError, match=problem) as caught:
        libread.constraint(path, FLOP, "D", "setup_rising", "rise_constraint")
    assert FLOP in str(caught.value) and str(path) in str(caught.value)


@pytest.mark.parametrize("cell, pin, timing_type, kind, problem", [
    ("nocell", "D", "setup_rising", "rise_constraint", "no cell nocell"),
    (FLOP, "nopin", "setup_rising", "rise_constraint", "no pin nopin"),
    (FLOP, "D", "setup_falling", "rise_constraint", "no timing group"),
    (FLOP, "Q", "setup_rising", "rise_constraint", "no timing group"),
    (FLOP, "D", "setup_rising", "cell_rise", "no cell_rise table"),
])
def test_missing_constraint_raises(cell, pin, timing_type, kind, problem):
    print(f"checking that {cell} {pin} {timing_type} {kind} is refused")
    with pytest.raises(libread.LibertyError, match=problem):
        libread.constraint(COMMITTED, cell, pin, timing_type, kind)


# metastability attributes of the data pin

def test_committed_release_taus():
    record = json.loads(RECORD.read_text())
    model = libread.metastability(COMMITTED, FLOP, "D")
    print(f"checking the release taus against the record, {record['release']['tau']:.4g} and {record['release_slave']['tau']:.4g} s")
    # seven significant digits in the file
    assert model["release_master"] == pytest.approx(record["release"]["tau"], rel=1e-6, abs=0)
    assert model["release_slave"] == pytest.approx(record["release_slave"]["tau"], rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    source = kit.Kit()
    record = windowed(json.loads(SYNTHETIC.read_text()))
    text = liberty.render_library("tt_025C_1v80", source.header("tt_025C_1v80"), [
        {"cell": cells.cell(FLOP), "record": record, "area": source.area(FLOP), "models": MODELS}])
    path = tmp_path_factory.mktemp("written") / "written.lib"
    print(f"writing the synthetic library to {path}")
    return liberty.write_library(path, text)


def edited(tmp_path, library, old, new):
    text = library.read_text()
    assert text.count(old) == 1, old
    return write(tmp_path, text.replace(old, new), "edited.lib")


def test_written_attributes_by_hand(written):
    model = libread.metastability(written, FLOP, "D")
    print("checking the hand models read back from pin D")
    assert model["time_scale"] == 1e-9
    assert model["rise"]["tau"] == pytest.approx(70e-12, rel=1e-12, abs=0)
    assert model["fall"]["reference"] == pytest.approx(-12e-12, rel=1e-12, abs=0)
    assert model["rise"]["mtbf_tw"] == pytest.approx(52e-12, rel=1e-12, abs=0)
    assert model["fall"]["boundary"] == pytest.approx(-145.2e-12, rel=1e-12, abs=0)
    assert model["rise"]["data_window"] == pytest.approx((-181.6e-12, 38.4e-12), rel=1e-12, abs=0)
    assert model["fall"]["data_window"] == pytest.approx((-255.2e-12, -35.2e-12), rel=1e-12, abs=0)
    assert (model["rise"]["side"], model["fall"]["side"]) == ("capture", "miss")
    assert model["release_slave"] == pytest.approx(65e-12, rel=1e-12, abs=0)
    assert model["load"] == pytest.approx(3e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["metastability_tw_fall", "metastability_reference_tdc_rise", "metastability_side_fall",
                                  "metastability_release_tau_slave", "metastability_maxstep", "metastability_edge_step",
                                  "metastability_capture_fall", "metastability_window_early_rise", "metastability_window_late_fall"])
def test_missing_attribute_raises(tmp_path, written, name):
    text = written.read_text()
    path = write(tmp_path, "\n".join(line for line in text.splitlines() if f" {name} :" not in line), "stripped.lib")
    print(f"checking that a library without {name} is refused")
    with pytest.raises(libread.LibertyError, match=f"cell {FLOP} pin D has no attribute {name}$") as caught:
        libread.metastability(path, FLOP, "D")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("name, value, problem", [
    ("metastability_tau_rise", "fast", "not a number"),
    ("metastability_tw_fall", "0.036x", "not a number"),
    ("metastability_mtbf_tau_fall", "nan", "not a number"),
    ("metastability_q_tau_rise", "0", "not a positive number"),
    ("metastability_release_tau_master", "-0.071", "not a positive number"),
    ("metastability_side_rise", '"both"', "not capture or miss"),
    ("metastability_capture_rise", "-0.37", "not a positive number"),
    ("metastability_edge_step", "15ps", "not a number"),
    ("metastability_window_late_rise", "0.0384x", "not a number"),
    ("metastability_window_early_fall", "-inf", "not a number"),
])
def test_garbled_attribute_raises(tmp_path, written, name, value, problem):
    line = re.search(rf"^\s*{name} : [^;]+;", written.read_text(), re.M)[0]
    path = edited(tmp_path, written, line, line.split(":")[0] + f": {value};")
    print(f"checking that {name} : {value} is refused")
    with pytest.raises(libread.LibertyError, match=f"cell {FLOP} pin D: attribute {name} is .*{problem}") as caught:
        libread.metastability(path, FLOP, "D")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("edge, changes, problem", [
    ("rise", {"early": "0.05"},
     "attribute metastability_window_early_rise is '0.05', not before metastability_window_late_rise '0.0384'"),
    ("fall", {"late": "-0.2552"},
     "attribute metastability_window_early_fall is '-0.2552', not before metastability_window_late_fall '-0.2552'"),
    ("rise", {"early": "-0.05"},
     "attributes metastability_window_early_rise '-0.05' and metastability_window_late_rise '0.0384' "
     "do not hold metastability_boundary_rise '-0.0716'"),
    ("fall", {"early": "-0.3", "late": "-0.2"},
     "attributes metastability_window_early_fall '-0.3' and metastability_window_late_fall '-0.2' "
     "do not hold metastability_boundary_fall '-0.1452'"),
])
def test_garbled_data_window_raises(tmp_path, written, edge, changes, problem):
    path = written
    for end, value in changes.items():
        line = re.search(rf"^\s*metastability_window_{end}_{edge} : [^;]+;", path.read_text(), re.M)[0]
        path = edited(tmp_path, path, line, line.split(":")[0] + f": {value};")
    print(f"checking that the {edge} data-edge window {changes} is refused")
    with pytest.raises(libread.LibertyError, match=re.escape(f"cell {FLOP} pin D: {problem}")) as caught:
        libread.metastability(path, FLOP, "D")
    assert str(path) in str(caught.value)


def test_negative_reference_and_boundary_are_read(tmp_path, written):
    path = edited(tmp_path, written, "metastability_reference_rise : 0.153;", "metastability_reference_rise : -0.153;")
    model = libread.metastability(path, FLOP, "D")
    assert model["rise"]["reference"] == pytest.approx(-153e-12, rel=1e-12, abs=0)
    assert model["rise"]["boundary"] < 0


def test_attribute_on_the_cell_is_not_read(tmp_path, written):
    # an attribute of the cell group does not stand in for the pin's own
    line = re.search(r"^\s*metastability_load : [^;]+;\n", written.read_text(), re.M)[0]
    moved = edited(tmp_path, written, line, "")
    text = moved.read_text().replace("        area : ", line.strip() + "\n        area : ", 1)
    path = write(tmp_path, text, "moved.lib")
    with pytest.raises(libread.LibertyError, match="pin D has no attribute metastability_load"):
        libread.metastability(path, FLOP, "D")


def test_missing_or_repeated_pin_raises(tmp_path, written):
    with pytest.raises(libread.LibertyError, match=f"cell {FLOP} has no pin nopin"):
        libread.metastability(written, FLOP, "nopin")
    with pytest.raises(libread.LibertyError, match=f"cell {FLOP} pin CLK has no attribute metastability_tau_rise"):
        libread.metastability(written, FLOP, "CLK")
    path = edited(tmp_path, written, 'pin ("CLK") {', 'pin ("D") {')
    with pytest.raises(libread.LibertyError, match=f"cell {FLOP} has 2 pin groups named D"):
        libread.metastability(path, FLOP, "D")


def test_missing_cell_raises(written):
    with pytest.raises(libread.LibertyError, match="has no cell sky130_fd_sc_hd__nocell_1"):
        libread.metastability(written, "sky130_fd_sc_hd__nocell_1", "D")


# units of the library group

TIME_UNIT = 'time_unit : "1ns";'
LOAD_UNIT = 'capacitive_load_unit (1, "pf");'


def test_kit_header_of_the_committed_library(tmp_path):
    # the committed library opens with a comment, which the kit's header reader skips
    print("checking that the kit's header reader and the Liberty reader agree on the committed units")
    header, library = kit.read_header(COMMITTED), libread.read(COMMITTED)
    assert header["time_scale"] == library["time_scale"] == 1e-9
    assert header["capacitance_scale"] == library["capacitance_scale"] == 1e-12

    # a file of comments alone is still no library
    with pytest.raises(kit.KitError, match="does not start with a library group"):
        kit.read_header(write(tmp_path, '/* library ("none") { */\ntime_unit : "1ns";\n', "comment.lib"))


def refused(reading, error=libread.LibertyError):
    with pytest.raises(error) as caught:
        reading()
    return str(caught.value)


@pytest.mark.parametrize("old, new, problem", [
    (TIME_UNIT, 'time_unit : "1pf";', "time_unit '1pf' is not"),
    (LOAD_UNIT, 'capacitive_load_unit (1, "ns");', 'capacitive_load_unit (1, "ns") is not'),
    (LOAD_UNIT, 'capacitive_load_unit (1, "af");', 'capacitive_load_unit (1, "af") is not'),
])
def test_unit_of_another_kind_raises(tmp_path, old, new, problem):
    path = damaged(tmp_path, old, new)
    line = line_of(path, new)
    print(f"checking that {new} is refused on line {line}, read alone and for the MTBF table")
    for reading in (lambda: libread.read(path), lambda: mtbftable.run(EXAMPLE, str(path))):
        message = refused(reading)
        assert message.startswith(f"{path} line {line}: {problem}"), message


@pytest.mark.parametrize("old, new, problem", [
    (TIME_UNIT, 'time_unit : "1 parsec";', "time_unit '1 parsec' is not"),
    (TIME_UNIT, 'time_unit : "";', "time_unit '' is not"),
    (TIME_UNIT, 'time_unit : "1.2.3ns";', "time_unit '1.2.3ns' is not"),
    (TIME_UNIT, 'time_unit : "0ns";', "time_unit '0ns' is not"),
    (TIME_UNIT, 'time_unit : "1e999ns";', "time_unit '1e999ns' is not"),
    (LOAD_UNIT, 'capacitive_load_unit (1, "");', 'capacitive_load_unit (1, "") is not'),
    (LOAD_UNIT, 'capacitive_load_unit (1.2.3, "pf");', 'capacitive_load_unit (1.2.3, "pf") is not'),
    (LOAD_UNIT, 'capacitive_load_unit ("pf");', 'capacitive_load_unit ("pf") is not'),
])
def test_garbled_unit_raises(tmp_path, old, new, problem):
    path = damaged(tmp_path, old, new)
    line = line_of(path, new)
    print(f"checking that {new} is refused on line {line}")
    message = refused(lambda: libread.read(path))
    assert message.startswith(f"{path} line {line}: {problem}"), message


@pytest.mark.parametrize("old, again", [
    (TIME_UNIT, 'time_unit : "1ps";'),
    (LOAD_UNIT, 'capacitive_load_unit (1, "ff");'),
])
def test_repeated_unit_raises(tmp_path, old, again):
    path = damaged(tmp_path, old, f"{old}\n    {again}")
    name = old.split()[0]
    first = line_of(path, old)
    print(f"checking that {name} on lines {first} and {first + 1} is refused by the reader and the kit")
    message = refused(lambda: libread.read(path))
    assert message == f"{path}: library oxsyncsheet__tt_025C_1v80 gives {name} on line {first} and again on line {first + 1}"
    header = damaged(tmp_path, old, f"{old}\n    {again}")
    assert refused(lambda: kit.read_header(header), kit.KitError) == f"the header of {header} gives {name} 2 times"


@pytest.mark.parametrize("unit, scale", [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10)])
def test_time_unit_is_read(tmp_path, unit, scale):
    new = f'time_unit : "{unit}";'
    print(f"checking that {unit} is {scale} s in the kit, the reader and the header")
    assert kit.time_scale(unit) == pytest.approx(scale, rel=1e-12, abs=0)
    assert libread.read(damaged(tmp_path, TIME_UNIT, new))["time_scale"] == pytest.approx(scale, rel=1e-12, abs=0)
    assert kit.read_header(damaged(tmp_path, TIME_UNIT, new))["time_scale"] == pytest.approx(scale, rel=1e-12, abs=0)


@pytest.mark.parametrize("inside, unit, scale", [
    ('1, "pf"', (1.0, "pf"), 1e-12),
    ('1, "ff"', (1.0, "ff"), 1e-15),
    ('0.1, "ff"', (0.1, "ff"), 1e-16),
    ('1.0000000000, "PF"', (1.0, "pf"), 1e-12),
])
def test_load_unit_is_read(tmp_path, inside, unit, scale):
    new = f"capacitive_load_unit ({inside});"
    print(f"checking that ({inside}) is {scale} F in the kit, the reader and the header")
    assert kit.load_unit(inside) == unit
    assert libread.read(damaged(tmp_path, LOAD_UNIT, new))["capacitance_scale"] == pytest.approx(scale, rel=1e-12, abs=0)
    header = kit.read_header(damaged(tmp_path, LOAD_UNIT, new))
    assert header["capacitive_load_unit"] == unit
    assert header["capacitance_scale"] == pytest.approx(scale, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, problem", [
    (TIME_UNIT, 'time_unit : "1pf";', "time_unit '1pf' is not"),
    (LOAD_UNIT, 'capacitive_load_unit (1, "ns");', 'capacitive_load_unit (1, "ns") is not'),
    (TIME_UNIT, 'time_unit : "1 parsec";', "time_unit '1 parsec' is not"),
    (LOAD_UNIT, 'capacitive_load_unit (1, "");', 'capacitive_load_unit (1, "") is not'),
])
def test_kit_header_refuses_unit(tmp_path, old, new, problem):
    path = damaged(tmp_path, old, new)
    print(f"checking that the kit's header reader refuses {new}")
    message = refused(lambda: kit.read_header(path), kit.KitError)
    assert str(path) in message and problem in message, message


# repeated attributes

MTBF_TW = "metastability_mtbf_tw_rise : 0.01952861;"


def test_repeated_pin_attribute_raises(tmp_path):
    path = damaged(tmp_path, MTBF_TW, f"{MTBF_TW}\n            metastability_mtbf_tw_rise : 1.952844;")
    first = line_of(path, MTBF_TW)
    print(f"checking that metastability_mtbf_tw_rise on lines {first} and {first + 1} of pin D is refused")
    expected = f"{path}: cell {FLOP} pin D gives metastability_mtbf_tw_rise on line {first} and again on line {first + 1}"
    for reading in (lambda: libread.metastability(path, FLOP, "D"), lambda: mtbftable.run(EXAMPLE, str(path))):
        assert refused(reading) == expected


def test_repeated_cell_attribute_raises(tmp_path):
    path = damaged(tmp_path, "area : 20.0192;", "area : 20.0192;\n        area : 11.26;")
    first = line_of(path, "area : 20.0192;")
    print(f"checking that area on lines {first} and {first + 1} of the cell is refused")
    message = refused(lambda: libread.attributes(libread.read(path), FLOP))
    assert message == f"{path}: cell {FLOP} gives area on line {first} and again on line {first + 1}"


def test_nested_groups_are_not_repeats(tmp_path):
    path = damaged(tmp_path, "area : 20.0192;", 'area : 20.0192;\n        direction : "inout";')
    library = libread.read(path)
    print("checking that the cell, its pins and their timing groups each keep their own attributes")
    assert libread.attributes(library, FLOP)["direction"] == "inout"
    pin = libread.pin_attributes(library, FLOP, "D")
    assert pin["direction"] == "input" and "timing_type" not in pin
    assert libread.metastability(library, FLOP, "D")["rise"]["mtbf_tw"] == pytest.approx(0.01952861e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, again, name, group", [
    ('timing_type : "setup_rising";', 'timing_type : "hold_rising";', "timing_type", f"cell {FLOP} pin D timing group"),
    (f'lu_table_template ("{TEMPLATE}") {{\n        variable_1 : "related_pin_transition";', 'variable_1 : "constrained_pin_transition";',
     "variable_1", f"lu_table_template {TEMPLATE}"),
])
def test_repeated_attribute_of_a_constraint_raises(tmp_path, old, again, name, group):
    path = damaged(tmp_path, old, f"{old}\n                {again}")
    first = line_of(path, old) + old.count("\n")
    print(f"checking that {name} on lines {first} and {first + 1} is refused by the setup lookup")
    message = refused(lambda: libread.constraint(path, FLOP, "D", "setup_rising", "rise_constraint"))
    assert message == f"{path}: {group} gives {name} on line {first} and again on line {first + 1}"


def test_repeated_table_index_raises(tmp_path):
    text = COMMITTED.read_text()
    old = OPENING
    assert text.count(old) >= 1 and text.index(old) == text.index(TABLE)
    path = write(tmp_path, text.replace(old, old + '\n                    index_1 ("0.02, 0.1225, 1.5");', 1), "damaged.lib")
    first = line_of(path, old) + 1
    print(f"checking that index_1 on lines {first} and {first + 1} of the setup table is refused")
    message = refused(lambda: libread.constraint(path, FLOP, "D", "setup_rising", "rise_constraint"))
    assert message.endswith(f"gives index_1 on line {first} and again on line {first + 1}"), message


@pytest.mark.parametrize("kind, name", [("cell", FLOP), ("lu_table_template", "oxs_delay_template_7x7")])
def test_repeated_group_name_raises(tmp_path, kind, name):
    text = COMMITTED.read_text()
    old = f'{kind} ("{name}") {{'
    start = text.index(old)
    body = text[start:text.index("\n    }\n", start) + 7]
    path = write(tmp_path, text.replace(body, body + "    " + body), "damaged.lib")
    first = line_of(path, old)
    second = first + body.count("\n")
    print(f"checking that {kind} {name} on lines {first} and {second} is refused")
    assert refused(lambda: libread.read(path)) == f"{path} gives {kind} {name} on line {first} and again on line {second}"
