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
