# Records, freshness and kit inputs
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells, characterize, job, kit, store
from oxsyncsheet.measure import tables

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json"


def test_missing_record_fails(tmp_path):
    with pytest.raises(store.RecordError, match="missing"):
        store.read_record(tmp_path / "none.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": ')
    with pytest.raises(store.RecordError, match="not valid JSON"):
        store.read_record(path)


def test_record_without_hashes_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"cell": "x", "corner": "tt_025C_1v80", "vdd": 1.8, "temp": 25}))
    with pytest.raises(store.RecordError, match="hashes"):
        store.read_record(path)


def test_atomic_write_leaves_no_partial_file(tmp_path):
    target = tmp_path / "out.txt"
    store.atomic_write(target, "first\n")
    store.atomic_write(target, "second\n")
    assert target.read_text() == "second\n"
    assert [path.name for path in tmp_path.iterdir()] == ["out.txt"]


def make_list(name):
    """A corner list of the Makefile, which make libraries and make committed write."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
    return line.split("=", 1)[1].split()


def committed_corners():
    return make_list("CORNERS")


@pytest.mark.parametrize("corner", committed_corners())
def test_committed_record_is_fresh(corner):
    print(f"comparing the committed record at {corner} with the tree, section by section")
    job.check_record(store.read_record(ROOT / "results" / corner / "sky130_fd_sc_hd__dfxtp_1.json"))


def test_committed_corners_agree():
    import tomllib
    listed, signed = make_list("CORNERS"), make_list("SIGNED")
    config = tomllib.loads((ROOT / "signoff" / "oxsyncsheet.toml").read_text())
    named = [corner["name"] for corner in config["corner"]]
    written = [corner["name"] for corner in config["corner"] if corner.get("lib")]
    folders = sorted(path.name for path in (ROOT / "results").iterdir() if path.is_dir() and path.name != "grid")
    samples = sorted(path.name.removeprefix("oxsyncsheet__").removesuffix(".lib") for path in (ROOT / "lib").glob("*.lib"))
    print(f"{len(listed)} corners replayed, {len(signed)} signed, {len(folders)} record folders, {len(samples)} libraries")
    assert sorted(listed) == sorted(named) and sorted(signed) == sorted(written) == samples
    assert set(signed) <= set(listed) <= set(folders) <= {point.name for point in kit.Kit().shipped_points()}

    # a corner left out of the library, or a committed record left out of signoff, is named in the pending list
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    shipped = next(row for row in rows if row.startswith("corners:shipped "))
    for corner in set(folders) - set(signed):
        assert corner in shipped, corner
