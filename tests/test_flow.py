# Flow tests on the written library
import os
import subprocess
import sys
from pathlib import Path

import pytest

from oxsyncsheet import cells, kit, libread, store
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import constraints, dff
from oxsyncsheet.write import synthcheck

pytestmark = pytest.mark.flow

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
BUILT = ROOT / "build" / "lib" / CORNER / f"oxsyncsheet__{CORNER}.lib"
COMMITTED = ROOT / "lib" / f"oxsyncsheet__{CORNER}.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_committed_library_is_written_from_the_committed_records(tmp_path):
    out = tmp_path / "fresh.lib"
    environment = dict(os.environ, PYTHONPATH="src")
    done = subprocess.run([sys.executable, "-m", "oxsyncsheet", "liberty", "--corner", CORNER, "--results", "results", "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == COMMITTED.read_text(), "lib/ is not the library of results/: run make committed"


def test_yosys_maps_the_synchronizer_with_the_built_library():
    print(f"mapping the 2-stage synchronizer with {BUILT}")
    mapped = synthcheck.map_synchronizer(BUILT)
    assert len(mapped["stages"]) == 2 and mapped["flop"] == CELL


def test_built_library_carries_the_metastability_model():
    model = libread.metastability(BUILT, CELL, cells.cell(CELL).data)
    releases = (model["release_master"], model["release_slave"])
    print(f"release tau {releases[0] * 1e12:.2f} ps master, {releases[1] * 1e12:.2f} ps slave")
    for edge in ("rise", "fall"):
        figures = model[edge]
        print(f"{edge}: tau {figures['tau'] * 1e12:.2f} ps, Tw {figures['tw'] * 1e12:.3f} ps, Q tau {figures['q_tau'] * 1e12:.2f} ps, "
              f"MTBF tau {figures['mtbf_tau'] * 1e12:.2f} ps, MTBF Tw {figures['mtbf_tw'] * 1e12:.3f} ps, side {figures['side']}")
        assert 20e-12 < figures["tau"] < 200e-12
        assert figures["side"] in ("capture", "miss")

        # the MTBF's tau is the largest of the fitted and release taus, each written to seven digits
        assert figures["mtbf_tau"] == pytest.approx(max(figures["tau"], *releases), rel=1e-6, abs=0)
        assert 0 < figures["reference_tdc"] <= 1e-10 * (1 + 1e-6)


def test_mtbf_reads_the_built_library_as_the_committed_one():
    environment = dict(os.environ, PYTHONPATH="src")
    tables = {}
    for name, library in (("built", "build/lib/{corner}/oxsyncsheet__{corner}.lib"), ("committed", "lib/oxsyncsheet__{corner}.lib")):
        print(f"oxsyncsheet mtbf on the {name} library")
        done = subprocess.run([sys.executable, "-m", "oxsyncsheet", "mtbf", "tests/cases/mtbf_example.toml", "--library", library],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        tables[name] = done.stdout.replace(library.format(corner=CORNER), "LIBRARY")
    assert tables["built"] == tables["committed"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    cell = cells.cell(CELL)
    corner = kit.parse_corner(CORNER)
    opened = benchmodule.Bench(cell, corner, kit.netlist(CELL), tmp_path_factory.mktemp("constraints"))
    yield opened
    opened.close()


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_constraint_works_at_its_value_and_fails_30_percent_short(bench, kind, edge):
    record = store.read_record(ROOT / "results" / CORNER / f"{CELL}.json")
    limits = record["constraints"]
    table = limits[f"{kind}_{edge}"]
    clock_slew = data_slew = 122.5e-12
    value = table["values"][table["index_clock_slew"].index(clock_slew)][table["index_data_slew"].index(data_slew)]
    row = limits["nominal_clock_slew"].index(clock_slew)
    other = "fall" if edge == "rise" else "rise"
    nominal = limits[f"nominal_{edge if kind == 'setup' else other}"][row]
    bench.set_load(limits["load"])
    # shorten by 30% of the value or by 10% of the clock-to-output delay, whichever is more
    short = value - max(0.3 * abs(value), 0.1 * nominal)
    outcomes = {}
    for name, trial in (("at value", value), ("short", short)):
        delta = -trial if kind == "setup" else trial
        window = 2 * max(limits["nominal_rise"][row], limits["nominal_fall"][row]) + 0.3e-9
        timeline = dff.Timeline(bench.cell, bench.vdd, clock_slew, data_slew, delta, edge, window, prepare=kind == "hold")
        waves = bench.transient(f"{kind} {edge} replay {name}", timeline.clock, timeline.data, timeline.stop, constraints.MAXSTEP, "replay")
        outcomes[name] = constraints.stores(waves["time"], bench.output(waves), timeline, nominal, f"{kind} {edge}")
        print(f"{kind} {edge} at {trial * 1e12:.1f} ps ({name}): {'stores' if outcomes[name] else 'fails'}")
    assert outcomes == {"at value": True, "short": False}


def test_deck_states_its_temperature(bench):
    # the deck's own .temp is 25 C, away from the ngspice default of 27 C
    from oxsyncsheet.measure import tables
    arcs = tables.arc_run(bench, 122.5e-12, 3.434e-15)
    print(f"at 25 C: cell_rise {arcs['cell_rise'] * 1e12:.2f} ps, read back at {bench.session.temperature} C")
    # return to the deck's temperature even when the hot run fails, because later tests share the bench
    bench.set_temperature(100)
    try:
        hot = tables.arc_run(bench, 122.5e-12, 3.434e-15)
    finally:
        bench.set_temperature(25)
    print(f"at 100 C: cell_rise {hot['cell_rise'] * 1e12:.2f} ps")
    assert hot["cell_rise"] != arcs["cell_rise"]


def test_load_check_fails_on_a_stale_load(bench):
    from oxsyncsheet.ngspice import SimulationError
    bench.set_load(3.434e-15)
    # the circuit keeps 3.434 fF while the point claims 5 fF
    bench.load = 5e-15
    try:
        with pytest.raises(SimulationError, match="load check failed.*3.434e-15 F in the circuit, 5e-15 F at the point"):
            bench.run("op", "stale load", [], "probe")
    finally:
        bench.set_load(3.434e-15)
