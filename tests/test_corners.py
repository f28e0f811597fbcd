# Kit error histograms and the corner document
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from oxsyncsheet import corners
from oxsyncsheet.corners import CornerError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    shutil.copy(CASES / f"reference.{TT}.csv", folder)
    return folder


def _report(tmp_path, change=None):
    report = json.loads((CASES / "report.json").read_text())
    if change:
        change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def _table(folder, corner, text):
    path = folder / f"reference.{corner}.csv"
    path.write_text(text)
    return path


def _arcs(report):
    return report["checks"]["arcs"]["items"]


# median over delays and slews

def test_median_by_hand_over_absolute_errors_of_delays_and_slews():
    print("reading the small reference table of the cases")
    reference = corners.read_reference(TT, CASES)

    # cell_rise 110/100 +10 %, cell_rise 235/250 -6 %, cell_fall 160/200 -20 %
    assert reference.delays == pytest.approx([10.0, -20.0, -6.0])

    # rise_transition 52/50 +4 %, fall_transition 39.2/40 -2 %
    assert reference.slews == pytest.approx([4.0, -2.0])

    # |error| sorted 2 4 6 10 20, so the median is 6; the two constraint rows are left out
    assert reference.median == pytest.approx(6.0)
    assert reference.left_out == 2
    assert len(reference.errors) == 5


def test_median_is_over_absolute_errors_and_not_signed_ones():
    reference = corners.read_reference(TT, CASES)

    # signed errors sorted -20 -6 -2 4 10 give -2; with the constraints (+150, +50) |error| would give 10
    assert sorted(reference.errors)[2] == pytest.approx(-2.0)
    assert reference.median == pytest.approx(6.0)
    assert reference.median != pytest.approx(-2.0) and reference.median != pytest.approx(10.0)


def test_rounding_span_holds_the_median_and_is_small():
    reference = corners.read_reference(TT, CASES)
    low, high = reference.span
    print(f"median 6 % lies in {low:.6f} to {high:.6f} %")

    # the widest shift is at fall_transition: half a unit of 0.001 ps on 39.2 and 40 ps, about 0.0025 %
    assert low < 6.0 < high
    assert high - low < 0.01


# worst arc item

def test_worst_arc_is_the_largest_absolute_error_of_its_corner():
    report = json.loads((CASES / "report.json").read_text())

    # delay 103 against 100 and 101: +3 % and +1.98 %; slew 19 against 20: -5 %; ss item +50 % is another corner
    name, error = corners.worst_arc(report, TT)
    assert name == f"{CELL}/{TT}/slew/CLK-Q/rise"
    assert error == pytest.approx(-5.0)


def test_worst_arc_pick_does_not_depend_on_the_order_of_items():
    for order in (1, -1):
        report = json.loads((CASES / "report.json").read_text())
        report["checks"]["arcs"]["items"] = _arcs(report)[::order]
        name, error = corners.worst_arc(report, TT)
        print(f"items in order {order}: {name} {error:+.3f} %")
        assert (name, round(error, 9)) == (f"{CELL}/{TT}/slew/CLK-Q/rise", -5.0)


def test_worst_arc_pick_does_not_depend_on_the_order_of_ngspice_values():
    for values, expected in (([100.0, 101.0], 3.0), ([101.0, 100.0], 3.0)):
        report = json.loads((CASES / "report.json").read_text())
        report["checks"]["arcs"]["items"] = [item for item in _arcs(report) if "/slew/" not in item["name"]]
        report["checks"]["arcs"]["items"][1]["ngspice_ps"] = values
        name, error = corners.worst_arc(report, TT)
        assert name == f"{CELL}/{TT}/delay/CLK-Q/fall"
        assert error == pytest.approx(expected)


def test_worst_arc_of_another_corner():
    report = json.loads((CASES / "report.json").read_text())
    assert corners.worst_arc(report, SS) == (f"{CELL}/{SS}/delay/CLK-Q/fall", pytest.approx(50.0))


# corner figures against signoff's own

def test_corner_figures_agree_with_the_report(models, tmp_path):
    figures, = corners.corner_figures([TT], models, _report(tmp_path))
    assert (figures.corner, figures.entries, figures.left_out) == (TT, 5, 2)
    assert figures.median == pytest.approx(6.0)
    assert figures.signoff_median == 6.0
    assert figures.worst_item == f"{CELL}/{TT}/slew/CLK-Q/rise"
    assert figures.worst_error == pytest.approx(-5.0)


def test_signoff_median_past_the_rounding_span_fails(models, tmp_path):
    def shift(report):
        report["figures"][f"kit_median_error_{TT}_extracted_pct"] = 6.01
    with pytest.raises(CornerError, match=f"{TT}: median .* signoff states 6.010000"):
        corners.corner_figures([TT], models, _report(tmp_path, shift))


def test_signoff_median_with_constraints_fails(models, tmp_path):
    def constraints(report):
        report["figures"][f"kit_median_error_{TT}_extracted_pct"] = 10.0
    with pytest.raises(CornerError, match=TT):
        corners.corner_figures([TT], models, _report(tmp_path, constraints))


def test_signoff_entry_count_that_differs_fails(models, tmp_path):
    def count(report):
        report["checks"]["reference"]["items"][0]["text"] = "6.0000 % (at most 10), the median of 7 entries"
    with pytest.raises(CornerError, match=f"{TT}: .* 5 delays and slews, signoff's reference check counted 7"):
        corners.corner_figures([TT], models, _report(tmp_path, count))


# failures of the reference table

@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (HEADER, "holds a header and no entry"),
    ("cell,arc,timing_type,table,index,own_ps\n" f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,110.0\n", "no column kit_ps"),
    (HEADER + f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,11O.0,100.0\n", "own_ps '11O.0' is not a number"),
    (HEADER + f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,110.0,\n", "kit_ps '' is not a number"),
    (HEADER + f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,nan,80.0\n", "own_ps 'nan' is not a finite number"),
    (HEADER + f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,110.0,0.000\n", "kit_ps of cell_rise is zero"),
    (HEADER + f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,110.0\n", "line 2 has 7 columns in its header"),
    (HEADER + f"{CELL},CLK-Q,rising_edge,cell_rise,0 0,110.0,100.0,3\n", "line 2 has 7 columns in its header"),
    (HEADER + f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,200.0,80.0\n", "no delay or slew entry, and 1 entries of other tables"),
])
def test_garbled_reference_table_fails_naming_the_corner(tmp_path, text, message):
    _table(tmp_path, SS, text)
    with pytest.raises(CornerError, match=f"^{SS}: .*{message}") as caught:
        corners.read_reference(SS, tmp_path)
    print(caught.value)


def test_corner_without_its_table_fails():
    with pytest.raises(CornerError, match="^nokit: no reference table .*reference.nokit.csv"):
        corners.read_reference("nokit", CASES)


def test_histogram_reads_every_corner_before_drawing(models, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(CornerError, match="^nokit: no reference table"):
        corners.histogram([TT, "nokit"], models, out)
    assert not out.exists()


# failures of the report

def test_corner_without_arcs_item_fails(models, tmp_path):
    shutil.copy(CASES / f"reference.{TT}.csv", models / f"reference.{SS}.csv")

    def ss_only(report):
        report["figures"][f"kit_median_error_{SS}_extracted_pct"] = 6.0
        report["checks"]["reference"]["items"].append({"name": f"{SS}/extracted", "text": "6.0000 %, the median of 5 entries"})
        report["checks"]["arcs"]["items"] = [item for item in _arcs(report) if f"/{SS}/" not in item["name"]]
    with pytest.raises(CornerError, match=f"^{SS}: .* no arcs item with table_ps and ngspice_ps"):
        corners.corner_figures([TT, SS], models, _report(tmp_path, ss_only))


def test_report_without_arcs_check_fails(models, tmp_path):
    def no_arcs(report):
        del report["checks"]["arcs"]
    with pytest.raises(CornerError, match="has no arcs check"):
        corners.corner_figures([TT], models, _report(tmp_path, no_arcs))


def test_garbled_report_fails(models, tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "report.json").read_text()[:200])
    with pytest.raises(CornerError, match="report.json is garbled"):
        corners.corner_figures([TT], models, path)


def test_missing_report_fails(models, tmp_path):
    with pytest.raises(CornerError, match="cannot read signoff's report"):
        corners.corner_figures([TT], models, tmp_path / "report.json")


@pytest.mark.parametrize("field, value, message", [
    ("ngspice_ps", [], "ngspice_ps \\[\\], not a list of numbers"),
    ("ngspice_ps", [100.0, "x"], "ngspice_ps \\[100.0, 'x'\\], not a list of numbers"),
    ("ngspice_ps", [0.0], "an ngspice value of zero"),
    ("table_ps", None, "table_ps None, not a number"),
])
def test_garbled_arcs_item_fails_naming_corner_and_item(models, tmp_path, field, value, message):
    def garble(report):
        item = _arcs(report)[1]
        if value is None:
            del item[field]
        else:
            item[field] = value
    with pytest.raises(CornerError, match=f"^{TT}: arcs item {CELL}/{TT}/delay/CLK-Q/fall has {message}"):
        corners.corner_figures([TT], models, _report(tmp_path, garble))


def test_missing_signoff_figure_fails(models, tmp_path):
    def no_figure(report):
        del report["figures"][f"kit_median_error_{TT}_extracted_pct"]
    with pytest.raises(CornerError, match=f"^{TT}: .* no figure kit_median_error_{TT}_extracted_pct"):
        corners.corner_figures([TT], models, _report(tmp_path, no_figure))


def test_missing_signoff_entry_count_fails(models, tmp_path):
    def no_count(report):
        report["checks"]["reference"]["items"] = []
    with pytest.raises(CornerError, match=f"^{TT}: .* states no entry count"):
        corners.corner_figures([TT], models, _report(tmp_path, no_count))


# outputs

def test_histogram_writes_a_png_per_corner(models, tmp_path):
    shutil.copy(CASES / f"reference.{TT}.csv", models / f"reference.{SS}.csv")
    paths = corners.histogram([TT, SS], models, tmp_path / "out")
    assert [path.name for path in paths] == [f"kit_error.{TT}.png", f"kit_error.{SS}.png"]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) > 10000


def test_document_names_command_report_commit_and_figures(models, tmp_path):
    report = _report(tmp_path)
    figures = corners.corner_figures([TT], models, report)
    out = corners.write_document(figures, report, tmp_path / "corners.rst", "oxsyncsheet corners-doc", root=ROOT)
    text = out.read_text()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(f".. Generated by oxsyncsheet corners-doc from {report} at commit {commit}")
    row = text.split(f"   * - {TT}\n")[1].splitlines()[:7]
    assert row == ["     - 6.0000", "     - 5", "     - 2", "     - 6.0000", row[4], f"     - ``{CELL}/{TT}/slew/CLK-Q/rise``", "     - -5.000"]


def test_source_state_outside_a_repository_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot name the commit"):
        corners.source_state(tmp_path)


def test_default_corners_come_from_both_signoff_files(tmp_path):
    run = tmp_path / "run.toml"
    run.write_text(f'[[corner]]\nname = "{TT}"\nlib = ["a.lib"]\n\n[[corner]]\nname = "{SS}"\n\n'
                   f'[[corner]]\nname = "ff_n40C_1v95"\nlib = ["b.lib"]\n')
    limits = tmp_path / "limits.toml"
    limits.write_text(f'kind = "models"\n\n[[corner]]\nname = "{SS}"\nvdd = 1.6\n\n[[corner]]\nname = "{TT}"\n')
    assert corners.signoff_corners([run, limits]) == [TT, "ff_n40C_1v95"]

    # a lib given in the second file counts as well
    limits.write_text(f'kind = "models"\n\n[[corner]]\nname = "{SS}"\nlib = ["c.lib"]\n')
    assert corners.signoff_corners([run, limits]) == [TT, SS, "ff_n40C_1v95"]

    # the project's own files name the typical corner once
    names = corners.signoff_corners([ROOT / name for name in corners.CONFIGS])
    print(f"corners of signoff: {', '.join(names)}")
    assert TT in names and len(set(names)) == len(names)


def test_signoff_files_without_corners_fail(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\] with a lib"):
        corners.signoff_corners([empty])
    unwritten = tmp_path / "unwritten.toml"
    unwritten.write_text(f'[[corner]]\nname = "{TT}"\n')
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\] with a lib"):
        corners.signoff_corners([unwritten])
    nameless = tmp_path / "nameless.toml"
    nameless.write_text("[[corner]]\nvdd = 1.8\n")
    with pytest.raises(CornerError, match="nameless.toml: a \\[\\[corner\\]\\] without a name"):
        corners.signoff_corners([nameless])
    with pytest.raises(CornerError, match="cannot read the corners of .*missing.toml"):
        corners.signoff_corners([tmp_path / "missing.toml"])
