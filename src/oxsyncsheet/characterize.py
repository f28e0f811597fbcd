# One cell at one operating point
import os
import time
from pathlib import Path

from . import cells, kit, store
from .measure import bench as benchmodule
from .measure import constraints, metastability, release, tables
# The summary and the tau agreement live with the fit, because an edit to this
# file makes every grid record stale.
from .fit import TAU_AGREEMENT, summary  # noqa: F401
from .ngspice import SimulationError

PACKAGE = Path(__file__).resolve().parent
COMMON = [PACKAGE / "ngspice.py", PACKAGE / "measure" / "bench.py"]

# what each section of a record depends on, besides the core, the cell's kind module, its deck, the cell row and the netlist
SECTIONS = {
    "tables": [PACKAGE / "measure" / "tables.py"],
    "constraints": [PACKAGE / "measure" / "constraints.py"],
    "release": [PACKAGE / "measure" / "release.py"],
    "metastability": [PACKAGE / "measure" / "metastability.py", PACKAGE / "measure" / "constraints.py", PACKAGE / "measure" / "release.py"],
}


class StaleRecord(RuntimeError):
    pass


def section_hashes(cell, netlist_hash, grid=False, netlist=None):
    """One hash per section; a grid record also covers the code that measures a grid point.

    The deck is hashed as rendered for the cell, with placeholders for the
    corner, the machine and the paths, so that a template of another kind of
    cell leaves the hashes alone. netlist gives the port order of the deck and
    defaults to the cell's extracted netlist.
    """
    sections = {**SECTIONS, "point": [Path(__file__).resolve()]} if grid else SECTIONS
    ports = kit.subckt_ports(netlist or kit.netlist(cell.name), cell.name)
    common = COMMON + [benchmodule.kind_source(cell)]
    extra = [benchmodule.hashed_deck(cell, ports), cell.row_hash(), netlist_hash]
    return {name: benchmodule.source_hash(common + sources, extra) for name, sources in sections.items()}


def check_fresh(record, cell=None, netlist=None):
    """Raise when a section of the record was made by other code, decks, cell row or netlist than the tree's."""
    cell = cell or cells.cell(record["cell"])
    netlist = netlist or kit.netlist(cell.name)
    netlist_hash = kit.file_hash(netlist)
    if record.get("netlist") != netlist_hash:
        raise StaleRecord(f"the record of {cell.name} at {record['corner']} was measured on another netlist: characterise it again")
    current = section_hashes(cell, netlist_hash, grid=record.get("kind") == "grid", netlist=netlist)
    stale = [name for name, value in current.items() if record["hashes"].get(name) != value]
    if stale:
        raise StaleRecord(f"the record of {cell.name} at {record['corner']} is stale in {', '.join(stale)}: "
                          f"the measurement code, decks or cell row changed since, so characterise it again")


def reporter(label, every=25):
    started = time.monotonic()

    def report(session):
        if session.runs % every == 0:
            print(f"  {label}: {session.runs} runs, {time.monotonic() - started:.0f} s", flush=True)
    return report


def plain(value):
    """JSON-ready copy with numpy scalars turned into floats."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if hasattr(value, "item"):
        return value.item()
    return value


# grid points of the voltage and temperature scaling
GRID_LOAD = tables.log_index(*tables.LOAD_RANGE, tables.BASE_POINTS)[constraints.LOAD_POINT]
GRID_SLEW = metastability.SWEEP_SLEW


def measure_point(bench, point, counts, measured):
    """Release, clock-to-Q, setup and hold at the middle slew, and both sweeps, at one grid point.

    Each result goes into measured as soon as it exists, so that a point that
    fails keeps what it measured before. The fits are made where the records
    are read, so a change of the fit never makes a record stale.
    """
    bench.set_supply(point["vdd"])
    bench.set_temperature(point["temp"])
    bench.point = point["name"]
    bench.pace = 1.0
    bench.capture = benchmodule.CAPTURE_START

    def section(name, work):
        before, steps_before, started = bench.session.runs, sum(bench.session.step_counts.values()), time.monotonic()
        try:
            return work()
        finally:
            counts[name] = bench.session.runs - before
            measured.setdefault("steps", {})[name] = sum(bench.session.step_counts.values()) - steps_before
            measured.setdefault("section_seconds", {})[name] = round(time.monotonic() - started, 1)

    released = section("release", lambda: {latch: release.measure(bench, latch) for latch in bench.latches})
    measured.update({"release": released["master"], "release_slave": released.get("slave")})
    tau = released["master"]["tau"]
    bench.pace = benchmodule.pace(tau)
    edge_step = metastability.edge_step_for(GRID_SLEW, GRID_SLEW)
    measured.update({"maxstep": metastability.step_for(tau), "edge_step": edge_step, "pace": bench.pace})
    arcs = section("tables", lambda: tables.arc_run(bench, GRID_SLEW, GRID_LOAD))
    measured["clock_to_q"] = {"clock_slew": GRID_SLEW, "data_slew": tables.DATA_SLEW, "load": GRID_LOAD, **arcs}
    limits = section("constraints", lambda: constraints.measure(bench, [GRID_SLEW], [GRID_SLEW], GRID_LOAD))
    measured["constraints"] = limits

    # sweep both edges, so that one edge's failure keeps the other's data
    sweeps, missed = {}, []
    for edge in ("rise", "fall"):
        setup = limits[f"setup_{edge}"][0][0]
        try:
            sweeps[edge] = section(f"metastability {edge}", lambda edge=edge, setup=setup: metastability.measure(
                bench, edge, GRID_SLEW, GRID_SLEW, GRID_LOAD, setup, tau))
        except SimulationError as error:
            missed.append(str(error))
            # keep the figures of a sweep that missed its convergence check, never fitted
            if getattr(error, "result", None) is not None:
                measured.setdefault("missed_sweeps", {})[edge] = error.result
        measured["metastability"] = dict(sweeps)
    measured["readback"] = {"temperature": bench.session.temperature, "supply": bench.vdd, "load": bench.read_load()}
    if missed:
        raise SimulationError("; ".join(missed))


def characterize_points(cell_name, process, points, out, runs_folder="build/runs", kit_name="sky130_fd_sc_hd", label=None):
    """Measure grid points of one process in one session, stepping supply by alter and temperature by option temp.

    A point that cannot be measured is written as a failed record with its
    reason, and the session goes on with the next point.
    """
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    cell = cells.cell(cell_name)
    library = kit.Kit(kit_name)
    netlist = kit.netlist(cell.name)
    netlist_hash = kit.file_hash(netlist)
    hashes = section_hashes(cell, netlist_hash, grid=True, netlist=netlist)
    label = label or f"{process}_{points[0]['vdd']:.2f}v"
    folder = Path(runs_folder) / "grid" / label / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    first = points[0]
    corner = kit.Corner(first["name"], process, first["temp"], first["vdd"])
    print(f"scaling {cell.name}, {process}, {len(points)} points in one session ({label})", flush=True)
    bench = benchmodule.Bench(cell, corner, netlist, folder, kit=library, progress=reporter(f"{cell.short} {label}", every=50))
    outcomes = []
    try:
        for point in points:
            started, before = time.monotonic(), bench.session.runs
            counts = {}
            record = {
                "kind": "grid", "cell": cell.name, "corner": point["name"], "process": process,
                "vdd": point["vdd"], "temp": point["temp"], "extrapolated": point["extrapolated"],
                "netlist": netlist_hash, "hashes": hashes,
            }
            measured = {}
            try:
                measure_point(bench, point, counts, measured)
                record.update({"status": "measured", "reason": None, **measured})
            except SimulationError as error:
                # keep what was measured apart from the figures, which a failed point never has
                reason = str(error)
                if not reason.startswith(cell.name):
                    reason = f"{cell.name} at {point['name']}: {reason}"
                record.update({"status": "failed", "reason": reason, "partial": measured})
            record["runs"] = {**counts, "total": bench.session.runs - before}
            record["seconds"] = round(time.monotonic() - started, 1)
            path = store.write_record(out, plain(record))
            outcomes.append((point["name"], record["status"], record["reason"], record["runs"]["total"]))
            state = record["status"] if record["reason"] is None else f"failed: {record['reason']}"
            print(f"  {point['name']}: {record['runs']['total']} runs in {record['seconds']:.0f} s, {state}; wrote {path}", flush=True)
    finally:
        bench.close()
    return outcomes
