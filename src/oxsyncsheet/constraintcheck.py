# Setup and hold of a written library against direct runs between its points
import os
import sys
from pathlib import Path

import oxsyncsheet

from . import cells, kit, libread
from .characterize import GRID_LOAD
from .measure import bench as benchmodule
from .measure import constraint_tables, constraints
from .ngspice import SimulationError

ARCS = constraint_tables.ARCS
SENSE = {"rise": "rise_constraint", "fall": "fall_constraint"}


def timing_type(kind, cell):
    return f"{kind}_{'rising' if cell.event == 'rise' else 'falling'}"


def check_points(clock_index, data_index):
    """The halfway point of every interval along every row and every column, and the centre of every cell."""
    points = []
    for clock in clock_index:
        points += [(clock, (low + high) / 2) for low, high in zip(data_index[:-1], data_index[1:])]
    for data in data_index:
        points += [((low + high) / 2, data) for low, high in zip(clock_index[:-1], clock_index[1:])]
    for low, high in zip(clock_index[:-1], clock_index[1:]):
        points += [((low + high) / 2, (early + late) / 2) for early, late in zip(data_index[:-1], data_index[1:])]
    return points


def error_ratio(table, direct):
    """Error of the table's value over the bound of the direct value, 5% or 2 ps, whichever is larger."""
    return abs(table - direct) / max(constraint_tables.BOUND_PERCENT / 100 * abs(direct), constraint_tables.BOUND_PS * 1e-12)


def sense(table, direct):
    """A table value below the direct one lets a failing capture pass, for setup and hold alike."""
    return "optimistic" if table < direct else "pessimistic"


def worst(misses):
    """The miss of the largest error ratio; the first of equal ones."""
    return max(misses, key=lambda miss: miss["ratio"])


def read_tables(liberty, cell):
    """The four setup and hold tables of the cell's data pin, each with its own index."""
    return {(kind, edge): libread.constraint(liberty, cell.name, cell.data, timing_type(kind, cell), SENSE[edge]) for kind, edge in ARCS}


def run(cell_name, liberty, header, netlist, corner, folder, out=sys.stdout):
    """Test every check point of the four tables by two runs at the ends of the bound, and bisect the points that miss."""
    cell = cells.cell(cell_name)
    tables = read_tables(liberty, cell)
    model = libread.metastability(liberty, cell.name, cell.data)
    bench = benchmodule.Bench(cell, corner, netlist, folder, header=header, load=GRID_LOAD)
    bench.pace = benchmodule.pace(model["release_master"])
    bench.set_load(GRID_LOAD)
    nominal, checked, misses = {}, {arc: 0 for arc in ARCS}, []
    try:
        for (kind, edge), table in tables.items():
            for clock, data in check_points(table["clock_slew"], table["data_slew"]):
                if clock not in nominal:
                    nominal[clock] = constraint_tables.nominal_at(bench, clock, constraints.SLEWS[0])
                written = libread.bilinear(table["clock_slew"], table["data_slew"], table["values"], clock, data)
                probe = constraint_tables.Probe(bench, kind, edge, clock, data, nominal[clock])
                low, high = constraint_tables.within(written, constraint_tables.BOUND_PERCENT, constraint_tables.BOUND_PS)
                checked[(kind, edge)] += 1
                where = f"  {kind} {edge} data, clock {clock * 1e12:.2f} ps, data {data * 1e12:.2f} ps: table {written * 1e12:.2f} ps"
                if probe.holds(low, high):
                    print(f"{where}, direct within {low * 1e12:.2f} to {high * 1e12:.2f} ps", file=out, flush=True)
                    continue
                direct = probe.value((low, high))
                miss = {"kind": kind, "edge": edge, "clock": clock, "data": data, "table": written, "direct": direct,
                        "ratio": error_ratio(written, direct)}
                misses.append(miss)
                print(f"{where}, direct {direct * 1e12:.2f} ps ({probe.runs} runs), error {(written - direct) * 1e12:+.2f} ps, "
                      f"ratio {miss['ratio']:.3f}, {sense(written, direct)}", file=out, flush=True)
    finally:
        bench.close()

    # judged figures, the misses of each table and of all four
    for kind, edge in ARCS:
        print(f"{kind}_{edge}_misses = {sum(1 for miss in misses if (miss['kind'], miss['edge']) == (kind, edge))}", file=out)
        print(f"{kind}_{edge}_points = {checked[(kind, edge)]}", file=out)
    if misses:
        found = worst(misses)
        print(f"worst miss: {found['kind']} {found['edge']} data at clock {found['clock'] * 1e12:.2f} ps, data {found['data'] * 1e12:.2f} ps, "
              f"ratio {found['ratio']:.3f}", file=out)
    print(f"constraint_points = {sum(checked.values())}", file=out)
    print(f"constraint_misses = {len(misses)}", file=out, flush=True)
    return checked, misses


def from_environment(cell_name, liberty=None):
    """The check as signoff starts it, with its header, netlist and corner in the environment."""
    # show which tree runs, because a fault planted in a copy must run the copy's code
    print(f"loaded oxsyncsheet from {Path(oxsyncsheet.__file__).resolve().parent}", flush=True)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the constraint check needs {', '.join(missing)} from signoff")
    name = os.environ["SIGNOFF_CORNER"]
    corner = kit.Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    liberty = liberty or f"build/lib/{name}/oxsyncsheet__{name}.lib"
    if not Path(liberty).is_file():
        raise SimulationError(f"the constraint check at {name} needs the library {liberty}, which is missing")
    return run(cell_name, liberty, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, os.environ["SIGNOFF_DIR"])
