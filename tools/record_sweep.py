# Record a metastability sweep case
#
# Usage: PYTHONPATH=src .venv/bin/python tools/record_sweep.py [--point tt_100C_1v80] [--edge fall] [--out FILE]
import argparse
import json
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from oxsyncsheet import cells, kit, store
from oxsyncsheet.characterize import GRID_LOAD
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import constraints, metastability, release
from oxsyncsheet.ngspice import SimulationError

CELL = "sky130_fd_sc_hd__dfxtp_1"
SLEW = metastability.SWEEP_SLEW
MISS_TDC = [10.0 ** -exponent for exponent in range(10, 17)]
COMMAND = "PYTHONPATH=src .venv/bin/python tools/record_sweep.py"
RESULT_KEYS = ("tco", "nominal_master", "window", "data_window", "maxstep", "edge_step", "capture", "boundary", "noise_floor", "side", "side_times", "capture_time",
               "miss_time", "reference", "points", "absent", "wrong_side_tdc", "below_floor", "convergence", "runs")


def picoseconds(time):
    return "none" if time is None else f"{time * 1e12:.3f} ps"


def last_bracket(runs):
    """Boundary from the last captured and the last missed delta before the side choice."""
    before = [run for run in runs if run[1] in ("bracket under the data-edge window", "bisection")]
    low = [delta for delta, _, captured, _, _ in before if captured][-1]
    high = [delta for delta, _, captured, _, _ in before if not captured][-1]
    return (low + high) / 2


def last_window(runs):
    """The data-edge window that a failed sweep fixed, from the two runs that fixed it."""
    ends = [delta for delta, stage, _, _, _ in runs if stage == "bracket under the data-edge window"]
    if len(ends) != 2:
        raise SimulationError(f"the sweep failed before it fixed its data-edge window ({len(ends)} runs under it)")
    return metastability.data_window(*ends)


def compact(text):
    """Put every list or object that holds no other one on a line of its own."""
    return re.sub(r"[\[{][^\[\]{}]*[\]}]", lambda match: " ".join(match[0].split()), text)


def main():
    parser = argparse.ArgumentParser(description="Record every run outcome of one metastability sweep of dfxtp_1")
    parser.add_argument("--point", default="tt_100C_1v80")
    parser.add_argument("--edge", default="fall", choices=("rise", "fall"))
    parser.add_argument("--out")
    parser.add_argument("--runs", default="build/runs/record_sweep")
    arguments = parser.parse_args()
    corner, edge = kit.parse_corner(arguments.point), arguments.edge
    out = Path(arguments.out or f"tests/cases/sweep_dfxtp_1_{corner.name}_{edge}.json")

    cell = cells.cell(CELL)
    netlist = kit.netlist(cell.name)
    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    print(f"building the {cell.name} bench at {corner.name}", flush=True)
    bench = benchmodule.Bench(cell, corner, netlist, arguments.runs, kit=kit.Kit())

    # record every sweep outcome in the order of the runs
    runs = []
    outcome = metastability.Sweep.outcome

    def recording(sweep, delta, stage):
        run = outcome(sweep, delta, stage)
        runs.append([delta, stage, run.captured, run.master, run.q])
        print(f"  {len(runs):3d} {stage}, delta {delta:.17g} s: {'captured' if run.captured else 'missed'}, "
              f"master {picoseconds(run.master)}, output {picoseconds(run.q)}", flush=True)
        return run

    metastability.Sweep.outcome = recording
    error, result, missed = None, None, None
    try:
        print("measuring the master release", flush=True)
        tau = release.measure(bench, "master")["tau"]
        bench.pace = benchmodule.pace(tau)
        print(f"release tau {tau * 1e12:.3f} ps, pace {bench.pace:.4g}", flush=True)

        print("measuring setup at the sweep slew", flush=True)
        limits = constraints.measure(bench, [SLEW], [SLEW], GRID_LOAD)
        setup = limits[f"setup_{edge}"][0][0]
        print(f"setup for {edge} data {setup * 1e12:.3f} ps", flush=True)

        print(f"running the {edge} data sweep", flush=True)
        try:
            result = metastability.measure(bench, edge, SLEW, SLEW, GRID_LOAD, setup, tau)
        except SimulationError as failure:
            error = str(failure)
            missed = getattr(failure, "result", None)
            print(f"the sweep failed: {error}", flush=True)
        measured = len(runs)

        # run the miss side at one Tdc per decade under the deep sweep's stage name, where a sweep forced to that side looks
        if result is not None:
            boundary, window, maxstep = result["boundary"], result["window"], result["maxstep"]
        else:
            boundary = last_bracket(runs)
            window = runs[0][4] + metastability.WINDOW_TAUS * tau
            maxstep = metastability.step_for(tau)
        span = result["data_window"] if result is not None else last_window(runs)
        sweep = metastability.Sweep(bench, edge, SLEW, SLEW, GRID_LOAD, window, maxstep, data_span=tuple(span))
        print(f"running the miss side of the boundary {boundary:.17g} s", flush=True)
        for tdc in MISS_TDC:
            sweep.outcome(boundary + tdc, "deep sweep")
    finally:
        metastability.Sweep.outcome = outcome
        bench.close()

    case = {
        "comment": f"Written by tools/record_sweep.py ({COMMAND} --point {corner.name} --edge {edge}) from ngspice runs. "
                   "Outcomes only, no waveforms. Times are from the sampling event.",
        "cell": CELL, "point": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
        "edge": edge, "clock_slew": SLEW, "data_slew": SLEW, "load": GRID_LOAD,
        "release_tau": tau, "pace": bench.pace, "setup": setup, "error": error,
        "columns": ["delta", "stage", "captured", "master", "q"],
        "runs": runs[:measured], "miss_boundary": boundary, "miss_tdc": MISS_TDC, "miss_side": runs[measured:],
        "result": None if result is None else {key: result[key] for key in RESULT_KEYS},
        "missed_result": None if missed is None else {key: missed[key] for key in RESULT_KEYS},
    }
    store.atomic_write(out, compact(json.dumps(case, indent=1)) + "\n")
    print(f"{len(runs)} runs, {measured} by the sweep and {len(runs) - measured} on the miss side; wrote {out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
