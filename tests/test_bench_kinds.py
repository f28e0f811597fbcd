# Testbench kinds, record hashes per kind and the latch check with held pins
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oxsyncsheet import cells, characterize, kit
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import dff
from oxsyncsheet.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
RESET_CELL = "sky130_fd_sc_hd__dfrtp_2"
RESET_NETLIST = ROOT / "build" / "extracted" / f"{RESET_CELL}.spice"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # move to the tree, since the netlist is found by a relative path
    monkeypatch.chdir(ROOT)


# kind table

@pytest.mark.parametrize("name", sorted(cells.load()))
def test_every_cell_has_a_bench_module_or_a_clear_refusal(name):
    cell = cells.cell(name)
    print(f"{cell.short}: kind {cell.kind}")
    if cell.kind == "dff":
        assert benchmodule.kind_of(cell) is dff
        assert benchmodule.kind_source(cell) == Path(dff.__file__)
    else:
        with pytest.raises(SimulationError, match=rf"{cell.name} is a cell of kind {cell.kind}, whose bench module is not built yet"):
            benchmodule.kind_of(cell)


def test_bench_of_another_kind_is_refused_before_it_opens_a_session(tmp_path):
    cell = cells.cell(RESET_CELL)
    with pytest.raises(SimulationError, match="kind dffr, whose bench module is not built yet"):
        benchmodule.Bench(cell, kit.parse_corner("tt_025C_1v80"), tmp_path / "absent.spice", tmp_path)
    assert not any(tmp_path.iterdir())


# capture window doubling

class Holder:
    def __init__(self, capture):
        self.capture = capture
        self.seen = []


def test_capture_doubles_until_the_output_lies_inside():
    holder = Holder(1e-9)

    def run_once():
        holder.seen.append(holder.capture)
        if holder.capture < 5e-9:
            return None, "the output crosses outside the capture window"
        return holder.capture, None

    found = benchmodule.until_captured(holder, run_once, "stand-in")
    print(f"capture spans tried: {holder.seen}")
    assert holder.seen == [1e-9, 2e-9, 4e-9, 8e-9] and found == 8e-9


def test_capture_gives_up_after_the_doublings():
    holder = Holder(1e-9)

    def run_once():
        holder.seen.append(holder.capture)
        return None, f"the output crosses {len(holder.seen)} s after the event, outside the capture window"

    doublings = benchmodule.CAPTURE_DOUBLINGS
    with pytest.raises(SimulationError, match=rf"^stand-in: the output crosses {doublings + 1} s after the event, outside the "
                                              rf"capture window after {doublings} doublings$"):
        benchmodule.until_captured(holder, run_once, "stand-in")
    assert len(holder.seen) == doublings + 1


# record hashes per kind

def copy_package(tmp_path):
    source = tmp_path / "src"
    shutil.copytree(ROOT / "src" / "oxsyncsheet", source / "oxsyncsheet", ignore=shutil.ignore_patterns("__pycache__"))
    return source / "oxsyncsheet"


def hashes_of(source):
    """The section hashes of the dfxtp_1 record, full and grid, computed by the package under source."""
    script = (
        "import json\n"
        "from oxsyncsheet import cells, characterize, kit\n"
        f"cell = cells.cell({CELL!r})\n"
        "netlist = kit.netlist(cell.name)\n"
        "digest = kit.file_hash(netlist)\n"
        "print(json.dumps({'full': characterize.section_hashes(cell, digest, netlist=netlist),\n"
        "                  'grid': characterize.section_hashes(cell, digest, grid=True, netlist=netlist)}))\n"
    )
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env={**os.environ, "PYTHONPATH": str(source)},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_another_kind_leaves_the_hashes_and_the_core_changes_them(tmp_path):
    cell = cells.cell(CELL)
    netlist = kit.netlist(CELL)
    package = copy_package(tmp_path)
    first = hashes_of(package.parent)
    assert first["full"] == characterize.section_hashes(cell, kit.file_hash(netlist), netlist=netlist)
    print(f"hashes of the copy: {first['full']}")

    # add the bench module and the deck of another kind
    (package / "measure" / "latch.py").write_text("# Latch stimulus\n\n\nclass Timeline:\n    pass\n")
    (package / "decks" / "latch.sp.j2").write_text("* oxsyncsheet latch testbench {{ cell }}\n.end\n")
    second = hashes_of(package.parent)
    print("after a latch module and deck:", "unchanged" if second == first else "changed")
    assert second == first

    # edit the core
    core = package / "measure" / "bench.py"
    core.write_text(core.read_text() + "\n# edited\n")
    third = hashes_of(package.parent)
    changed = [f"{kind} {name}" for kind in first for name in first[kind] if third[kind][name] != first[kind][name]]
    print(f"after a core edit, changed: {changed}")
    assert all(third[kind][name] != first[kind][name] for kind in first for name in first[kind])


def test_deck_hash_follows_the_template_and_the_row_not_the_corner(tmp_path, monkeypatch):
    cell = cells.cell(CELL)
    ports = kit.subckt_ports(kit.netlist(CELL), CELL)
    deck = benchmodule.hashed_deck(cell, ports)
    print(deck)
    assert "<vdd>" in deck and "<netlist>" in deck and "sky130_fd_sc_hd__dfxtp_1_latch" in deck
    assert "master_a master_b slave_a slave_b" in deck

    # a held pin keeps its level against the supply's placeholder
    held = cells.cell(RESET_CELL)
    assert "Vheld_reset_b held_reset_b 0 1*<vdd>" in benchmodule.hashed_deck(held, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])

    # a changed template changes the deck
    folder = tmp_path / "decks"
    shutil.copytree(benchmodule.DECKS, folder)
    template = folder / "testbench.sp.j2"
    template.write_text(template.read_text().replace(".option {{ options }}", ".option {{ options }} abstol=1e-12"))
    assert "abstol" in template.read_text()
    monkeypatch.setattr(benchmodule._templates, "loader", benchmodule.jinja2.FileSystemLoader(str(folder)))
    benchmodule._templates.cache.clear()
    try:
        assert benchmodule.hashed_deck(cell, ports) != deck
    finally:
        benchmodule._templates.cache.clear()


# latch check with held side pins

NAND = CASES / "nand_latch_cell.spice"


def test_nand_fed_latch_passes_with_the_side_pin_high():
    assert benchmodule.check_latch(NAND, "oxs_test_nand_latch", ["n1", "n2"], {"EN": 1})


@pytest.mark.parametrize("held", [{}, {"EN": 0}], ids=["not held", "held low"])
def test_nand_fed_latch_is_refused_unless_the_side_pin_opens_it(held):
    with pytest.raises(SimulationError, match="n2 does not drive n1 through an inverting stage in oxs_test_nand_latch"):
        benchmodule.check_latch(NAND, "oxs_test_nand_latch", ["n1", "n2"], held)


@pytest.mark.parametrize("netlist, cell, held", [(NAND, "oxs_test_nand_latch", {"EN": 1}), (CASES / "latch_cell.spice", "oxs_test_latch", {})],
                         ids=["nand latch", "plain latch"])
def test_nodes_that_form_no_latch_are_still_refused(netlist, cell, held):
    with pytest.raises(SimulationError, match=f"n3 does not drive n2 through an inverting stage in {cell}, so the two nodes form no latch"):
        benchmodule.check_latch(netlist, cell, ["n2", "n3"], held)


def test_held_pin_that_ties_a_latch_node_to_a_rail_is_refused(tmp_path):
    netlist = tmp_path / "tied.spice"
    text = NAND.read_text().replace("X10 IN VPWR n1", "X10 VGND EN n1")
    netlist.write_text(text)
    with pytest.raises(SimulationError, match="join n1 or n2 to a rail"):
        benchmodule.check_latch(netlist, "oxs_test_nand_latch", ["n1", "n2"], {"EN": 1})


def test_held_pin_off_the_table_levels_is_refused():
    with pytest.raises(SimulationError, match="held pin EN of oxs_test_nand_latch is at level 0.5, not 0 or 1"):
        benchmodule.check_latch(NAND, "oxs_test_nand_latch", ["n1", "n2"], {"EN": 0.5})


@pytest.mark.flow
def test_reset_flop_master_passes_with_reset_high():
    # extract the kit layout when it is missing, as a bench would
    cell = cells.cell(RESET_CELL)
    assert kit.netlist(RESET_CELL, config=str(ROOT / "signoff" / "oxsyncsheet.toml"), folder=str(RESET_NETLIST.parent)) == RESET_NETLIST
    print(f"{cell.short} master {cell.master}, held {cell.held}")
    with pytest.raises(SimulationError, match=f"a_761_289 does not drive a_543_47 through an inverting stage in {RESET_CELL}, "
                                              "so the two nodes form no latch"):
        benchmodule.check_latch(RESET_NETLIST, RESET_CELL, cell.master)
    assert benchmodule.check_latch(RESET_NETLIST, RESET_CELL, cell.master, cell.held)
    with pytest.raises(SimulationError, match="a_761_289 does not drive a_543_47"):
        benchmodule.check_latch(RESET_NETLIST, RESET_CELL, cell.master, {"RESET_B": 0})
