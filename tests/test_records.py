# Records, freshness and kit inputs
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells, characterize, kit, store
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


def test_committed_record_is_fresh():
    print("comparing the committed record's section hashes with the tree")
    characterize.check_fresh(store.read_record(RECORD))


@pytest.mark.parametrize("section", ["tables", "metastability"])
def test_changed_section_hash_is_stale(section):
    record = copy.deepcopy(store.read_record(RECORD))
    record["hashes"][section] = "0" * 64
    with pytest.raises(characterize.StaleRecord, match=section):
        characterize.check_fresh(record)


def test_other_netlist_is_stale():
    record = copy.deepcopy(store.read_record(RECORD))
    record["netlist"] = "0" * 64
    with pytest.raises(characterize.StaleRecord, match="another netlist"):
        characterize.check_fresh(record)


def test_section_hash_follows_the_cell_row():
    cell = cells.cell("sky130_fd_sc_hd__dfxtp_1")
    changed = cells.Cell(**{**cell.row, "master": list(reversed(cell.master))}, row={**cell.row, "master": list(reversed(cell.master))})
    assert characterize.section_hashes(cell, "n") != characterize.section_hashes(changed, "n")


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="no cell 'nocell_1'"):
        cells.cell("nocell_1")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* not a cell\n.subckt other A B\n.ends other\n")
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.subckt_ports(path, "sky130_fd_sc_hd__dfxtp_1")


def test_missing_cell_cannot_be_extracted(tmp_path):
    with pytest.raises(kit.KitError, match="could not make the netlist"):
        kit.netlist("sky130_fd_sc_hd__nocell_1", folder=tmp_path)


def test_corner_names():
    assert kit.parse_corner("ss_n40C_1v60") == kit.Corner("ss_n40C_1v60", "ss", -40.0, 1.6)
    assert kit.corner_name("tt", 25, 1.8) == "tt_025C_1v80"
    assert kit.corner_name("ss", -40, 1.6) == "ss_n40C_1v60"
    with pytest.raises(kit.KitError):
        kit.parse_corner("typical")


def test_shipped_corners_come_from_the_kit():
    shipped = kit.Kit().shipped_corners()
    assert "tt_025C_1v80" in shipped and all(name[:2] in ("tt", "ss", "ff") for name in shipped)


class ChargeBench:
    """A pin that is a plain 2 fF capacitor, so charge over swing is known by hand."""

    def __init__(self, farads=2e-15):
        self.farads = farads
        self.vdd = 1.8
        self.cell = cells.cell("sky130_fd_sc_hd__dfxtp_1")

    def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
        time = np.linspace(0, stop, 20001)
        corners = clock if len(clock) > 1 else data
        volts = np.interp(time, [point[0] for point in corners], [point[1] for point in corners])
        current = -self.farads * np.gradient(volts, time)
        return {"time": time, vectors[0]: current}


def test_capacitance_by_hand():
    found = tables.capacitance(ChargeBench(), "CLK")
    print(f"charge over swing: rise {found['rise'] * 1e15:.4f} fF, fall {found['fall'] * 1e15:.4f} fF")
    assert found["rise"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found["fall"] == pytest.approx(2e-15, rel=1e-3, abs=0)


def test_atomic_write_gives_the_mode_of_a_plain_open(tmp_path):
    import os
    import stat
    plain = tmp_path / "plain.txt"
    plain.write_text("plain\n")
    written = tmp_path / "record.json"
    store.atomic_write(written, "{}\n")
    modes = [stat.S_IMODE(os.stat(path).st_mode) for path in (plain, written)]
    print(f"plain open {modes[0]:o}, atomic write {modes[1]:o}")
    assert modes[1] == modes[0]
