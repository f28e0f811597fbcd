# Replay of the interpolated V/T model at a point off the grid
import math
import os
import sys
from pathlib import Path

import oxsyncsheet

from . import cells, kit
from .characterize import GRID_LOAD, GRID_SLEW
from .measure import bench as benchmodule
from .measure import constraints, metastability, tables
from .ngspice import SimulationError
from .replay import TDC, allowance

EDGES = ("rise", "fall")


def textra_ratio(predicted, simulated, reference):
    """The master time's error over the allowance of the simulated Textra, taken from the reference measured at this point."""
    return abs(predicted - simulated) / allowance(simulated - reference)


def predicted_time(values, edge, tdc):
    """Interpolated master reference plus the interpolated model's Textra."""
    return values[f"reference_{edge}"] + values[f"tau_{edge}"] * math.log(values[f"tw_{edge}"] / tdc)


class Comparison:
    """Simulated against interpolated figures, each as an error over its allowance."""

    def __init__(self, out):
        self.out = out
        self.rows = []

    def add(self, kind, name, simulated, predicted, beside=""):
        if not (math.isfinite(simulated) and math.isfinite(predicted)):
            raise SimulationError(f"{name}: simulated {simulated!r} s and interpolated {predicted!r} s must both be finite")
        error = predicted - simulated
        ratio = abs(error) / allowance(simulated)
        self.rows.append((kind, name, simulated, predicted, ratio))
        print(f"  {name}: simulated {simulated * 1e12:.2f} ps, interpolated {predicted * 1e12:.2f} ps, "
              f"error {error * 1e12:+.2f} ps, ratio {ratio:.3f}{f'; {beside}' if beside else ''}", file=self.out, flush=True)

    def worst(self, kind=None):
        rows = [row for row in self.rows if kind is None or row[0] == kind]
        if not rows:
            raise SimulationError(f"no {kind or ''} figure was compared".replace("  ", " "))
        return max(rows, key=lambda row: row[4])


def boundary_of(sweep, setup):
    """Capture boundary at this point, found afresh by the sweep's own stages.

    The coarse bracket is narrowed and the data-edge window fixed on it, so
    the bisection, the side choice and the points that follow step on one
    window, as the sweep's do. The replayed Tdc values must lie the sweep's
    margin above the final bracket, as the deep sweep's points do.
    """
    capture, miss = metastability.coarse(sweep, setup)
    capture, miss = metastability.narrow(sweep, capture, miss)
    seeds = metastability.fix_window(sweep, capture, miss)
    low, high, _, _ = metastability.bisect(sweep, capture, miss, "boundary", seeds)
    if metastability.FLOOR_MARGIN * (high - low) > min(TDC):
        raise SimulationError(f"{sweep.bench.cell.name} {sweep.edge} data: the bisection stopped at a bracket of {high - low:.3g} s, "
                              f"too wide for Tdc {min(TDC):.3g} s")
    return (low + high) / 2


class Replay:
    """The figures of one replay: every comparison, the worst Textra ratio and the runs."""

    def __init__(self, comparison, textra, runs):
        self.comparison = comparison
        self.textra = textra
        self.runs = runs

    @property
    def ratio(self):
        return self.comparison.worst()[4]

    @property
    def worst(self):
        return self.comparison.worst()[1]


def replay(cell, values, bench, out=sys.stdout):
    """Simulate at the bench's supply and temperature and compare with the interpolated values."""
    comparison = Comparison(out)
    corner = bench.corner

    # clock-to-Q at the sweep's slew and load
    arcs = tables.arc_run(bench, GRID_SLEW, GRID_LOAD)
    for name in ("cell_rise", "cell_fall"):
        comparison.add("clock_to_q", name, arcs[name], values[name])

    # setup and hold at the middle slew
    limits = constraints.measure(bench, [GRID_SLEW], [GRID_SLEW], GRID_LOAD)
    for kind in ("setup", "hold"):
        for edge in EDGES:
            comparison.add(kind, f"{kind}_{edge}", limits[f"{kind}_{edge}"][0][0], values[f"{kind}_{edge}"])

    # master times at Tdc values off the sweep's points, with the interpolated step outside the edge windows
    textra_worst = 0.0
    for edge in EDGES:
        where = f"{cell.name} at {corner.vdd:g} V, {corner.temp:g} C, {edge} data"
        setup = limits[f"setup_{edge}"][0][0]
        sweep = metastability.Sweep(bench, edge, GRID_SLEW, GRID_SLEW, GRID_LOAD, 3e-9 * bench.pace, values["maxstep"])
        nominal = metastability.nominal(sweep, setup, where)
        sweep.window = nominal.q + metastability.WINDOW_TAUS * values["release_tau"]
        boundary = boundary_of(sweep, setup)

        # take this point's own reference from the late side's run at the shallowest Tdc, as the sweep does
        side, runs = metastability.choose_side(sweep, boundary)
        reference = runs[side].master
        if reference is None:
            raise SimulationError(f"{where}: the master latch does not cross half the supply at Tdc {metastability.DEEPEST:g} s "
                                  f"on the {side} side, so the point has no reference for Textra")
        print(f"  {edge} data reference: master {reference * 1e12:.2f} ps at Tdc {metastability.DEEPEST:g} s on the {side} side, "
              f"interpolated {values[f'reference_{edge}'] * 1e12:.2f} ps", file=out, flush=True)
        for tdc in TDC:
            run = metastability.point(sweep, boundary, side, tdc, "replay")
            predicted = predicted_time(values, edge, tdc)
            textra = textra_ratio(predicted, run.master, reference)
            q = "no Q crossing" if run.q is None else f"Q {run.q * 1e12:.2f} ps"
            comparison.add("time", f"{edge} data master time at Tdc {tdc:.3e} s", run.master, predicted,
                           beside=f"Textra {(run.master - reference) * 1e12:.2f} ps, ratio {textra:.3f}; {q}")
            textra_worst = max(textra_worst, textra)
    return Replay(comparison, textra_worst, bench.session.runs)


def bench_for(cell, values, header, netlist, corner, folder):
    """The replay's bench, at the grid's load and the interpolated pace; the kit's models when no header is given."""
    bench = benchmodule.Bench(cell, corner, netlist, folder, header=header, load=GRID_LOAD)
    bench.pace = benchmodule.pace(values["release_tau"])
    return bench


def print_figures(result, out):
    """The worst of each kind, then the judged figures, as signoff reads them."""
    comparison = result.comparison
    for kind in ("time", "clock_to_q", "setup", "hold"):
        print(f"vt_error_ratio_{kind} = {comparison.worst(kind)[4]:.6g}", file=out)
    print(f"vt_textra_error_ratio = {result.textra:.6g}", file=out)
    print(f"worst: {result.worst}", file=out)
    print(f"runs = {result.runs}", file=out)
    print(f"vt_error_ratio = {result.ratio:.6g}", file=out, flush=True)


def run(cell_name, model, header, netlist, corner, folder, out=sys.stdout):
    """Replay the served model at one point, which must lie in an interval whose centre replay passed."""
    from . import intervals
    cell = cells.cell(cell_name)
    estimate = intervals.estimate(cell.name, corner.process, corner.vdd, corner.temp, model=model)
    values = estimate.values
    used = ", ".join(f"{name} ({weight:.3f})" for name, weight in estimate.points)
    print(f"{cell.name} at {corner.vdd:g} V, {corner.temp:g} C, process {corner.process}, from {used}", file=out, flush=True)

    bench = bench_for(cell, values, header, netlist, corner, folder)
    try:
        result = replay(cell, values, bench, out)
    finally:
        bench.close()
    print_figures(result, out)
    return result.comparison


def from_environment(cell_name, model=None):
    """The V/T replay as signoff starts it, at the row's supply and temperature."""
    print(f"loaded oxsyncsheet from {Path(oxsyncsheet.__file__).resolve().parent}", flush=True)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the V/T replay needs {', '.join(missing)} from signoff")
    process = os.environ["SIGNOFF_PROCESS"]
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(os.environ[name])
        except ValueError:
            raise SimulationError(f"{name} is '{os.environ[name]}', not a number") from None
        if not math.isfinite(numbers[name]):
            raise SimulationError(f"{name} is '{os.environ[name]}', not a finite number")
    vdd, temp = numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"]
    corner = kit.Corner(kit.corner_name(process, temp, vdd), process, temp, vdd)
    model = model or f"build/scaling/{cell_name}.{process}.model.json"
    return run(cell_name, model, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, os.environ["SIGNOFF_DIR"])
