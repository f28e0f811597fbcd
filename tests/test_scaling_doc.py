# Generated scaling documents against a fresh report
from pathlib import Path

import pytest

from oxsyncsheet import scaling

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    print("writing the scaling report of the committed grid records afresh")
    out = tmp_path_factory.mktemp("scaling")
    scaling.report(CELL, ["tt", "ss", "ff"], ROOT / "results" / "grid", out)
    return out


def test_committed_grid_documents_match_a_fresh_report(fresh):
    for generated, committed in ((f"{CELL}.summary.rst", "scaling_grid.rst"), (f"{CELL}.inversion.rst", "scaling_inversion.rst")):
        text = (fresh / generated).read_text()
        assert text.startswith(scaling.GENERATED)
        assert text == (ROOT / "doc" / committed).read_text(), f"run make scaling-doc to rewrite doc/{committed}"


def test_pending_list_holds_every_grid_row(fresh):
    rows = (fresh / f"{CELL}.pending").read_text().splitlines()
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in pending if line.startswith(f"scaling:{CELL}/")]
    print(f"{len(rows)} grid rows from the records, {len(listed)} in signoff/pending")
    assert rows and listed == rows


# The committed interval check (design review V1 and V6)

def fresh_tables(fresh):
    from oxsyncsheet import vtmodel
    return {process: vtmodel.read_model(fresh / f"{CELL}.{process}.model.json") for process in ("tt", "ss", "ff")
            if (fresh / f"{CELL}.{process}.model.json").is_file()}


def test_committed_interval_check_holds_for_the_records_models_and_code(fresh):
    from oxsyncsheet import intervals
    check = intervals.read_check(CELL)
    changed = intervals.stale(check, fresh_tables(fresh))
    print(f"{len(check.results)} centres in the committed check, made by {check.run}")
    assert not changed, f"the interval check is stale, run make intervals: {changed}"


def test_every_interval_with_four_modelled_corners_has_its_centre_ratios(fresh):
    from oxsyncsheet import intervals
    check = intervals.read_check(CELL)
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    for process, table in fresh_tables(fresh).items():
        found = intervals.states(check, table)
        kinds = {kind: sum(1 for state in found if state.kind == kind) for kind in ("served", "missed", "unchecked", "unmodelled")}
        print(process, kinds)
        assert kinds["unchecked"] == 0, [state.interval.name for state in found if state.kind == "unchecked"]
        for state in found:
            if state.kind == "missed":
                assert any(line.startswith(f"{state.row}  ") for line in pending), state.row
            if state.kind == "served":
                result = check.results[state.interval.key]
                assert result["vt_error_ratio"] <= 1.0 and result["vt_textra_error_ratio"] <= 1.0


def test_committed_interval_report_matches_the_check(fresh):
    from oxsyncsheet import intervals
    text = scaling.intervals_rst(intervals.read_check(CELL), fresh_tables(fresh))
    assert text == (ROOT / "doc" / "scaling_intervals.rst").read_text(), "run make intervals to rewrite doc/scaling_intervals.rst"


def test_every_committed_split_follows_the_rule_from_a_miss(fresh):
    from oxsyncsheet import intervals
    check = intervals.read_check(CELL)
    tables = fresh_tables(fresh)
    print(f"{len(check.splits)} splits in the committed check")
    for interval, axis, at in check.splits:
        result = check.results.get(interval.key)
        assert result is not None and not intervals.passed(result), interval.name
        table = tables[interval.process]
        assert axis == intervals.split_axis(table, interval), interval.name
        assert at == pytest.approx(intervals.split_point(interval, axis), rel=0, abs=1e-9), interval.name
