# Record a metastability sweep case
#
# Usage: PYTHONPATH=src .venv/bin/python tools/record_sweep.py [--out FILE]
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
CORNER = kit.Corner("tt_100C_1v80", "tt", 100.0, 1.8)
EDGE = "fall"
SLEW = metastability.SWEEP_SLEW
MISS_TDC = [10.0 ** -exponent for exponent in range(10, 17)]
COMMAND = "PYTHONPATH=src .venv/bin/python tools/record_sweep.py"


def main():
    parser = argparse.ArgumentParser(description="Record every run outcome of the falling-data sweep of dfxtp_1 at tt_100C_1v80")
    parser.add_argument("--out", default=f"tests/cases/sweep_dfxtp_1_{CORNER.name}_{EDGE}.json")
    parser.add_argument("--runs", default="build/runs/record_sweep")
    arguments = parser.parse_args()

    cell = cells.cell(CELL)
    netlist = kit.netlist(cell.name)
    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    print(f"building the {cell.name} bench at {CORNER.name}", flush=True)
    bench = benchmodule.Bench(cell, CORNER, netlist, arguments.runs, kit=kit.Kit())

    # record every sweep outcome in the order of the runs
    runs = []
    outcome = metastability.Sweep.outcome

    def recording(sweep, delta, stage):
        captured, time = outcome(sweep, delta, stage)
        runs.append([delta, stage, bool(captured), time])
        print(f"  {len(runs):3d} {stage}, delta {delta:.17g} s: {'captured' if captured else 'missed'}, "
              f"{'no crossing' if time is None else f'{time * 1e12:.3f} ps'}", flush=True)
        return captured, time

    metastability.Sweep.outcome = recording
    error = None
    try:
        print("measuring the master release", flush=True)
        released = release.measure(bench, "master")
        tau = released["tau"]
        bench.pace = benchmodule.pace(tau)
        print(f"release tau {tau * 1e12:.3f} ps, pace {bench.pace:.4g}", flush=True)

        print("measuring setup at the sweep slew", flush=True)
        limits = constraints.measure(bench, [SLEW], [SLEW], GRID_LOAD)
        setup = limits[f"setup_{EDGE}"][0][0]
        print(f"setup for {EDGE} data {setup * 1e12:.3f} ps", flush=True)

        print(f"running the {EDGE} data sweep", flush=True)
        try:
            result = metastability.measure(bench, EDGE, SLEW, SLEW, GRID_LOAD, setup, tau)
        except SimulationError as failure:
            error, result = str(failure), None
            print(f"the sweep failed: {error}", flush=True)
        measured = len(runs)

        # run the miss side at one Tdc per decade under the deep sweep's stage name, where a sweep forced to that side looks
        if result is not None:
            boundary = result["boundary"]
            sweep = metastability.Sweep(bench, EDGE, SLEW, SLEW, GRID_LOAD, result["window"], result["maxstep"])
            print(f"running the miss side of the boundary {boundary:.17g} s", flush=True)
            for tdc in MISS_TDC:
                sweep.outcome(boundary + tdc, "deep sweep")
    finally:
        metastability.Sweep.outcome = outcome
        bench.close()

    case = {
        "comment": f"Written by tools/record_sweep.py ({COMMAND}) from ngspice runs. Outcomes only, no waveforms.",
        "cell": CELL, "point": CORNER.name, "process": CORNER.process, "temp": CORNER.temp, "vdd": CORNER.vdd,
        "edge": EDGE, "clock_slew": SLEW, "data_slew": SLEW, "load": GRID_LOAD,
        "release_tau": tau, "pace": bench.pace, "setup": setup, "error": error,
        "columns": ["delta", "stage", "captured", "time"],
        "runs": runs[:measured], "miss_tdc": MISS_TDC, "miss_side": runs[measured:],
    }
    if result is not None:
        case["result"] = {key: result[key] for key in ("tco", "window", "maxstep", "boundary", "noise_floor", "side", "side_times",
                                                       "capture_time", "miss_time", "points", "absent", "runs")}

    # write one line per run and per point
    text = json.dumps(case, indent=1)
    text = re.sub(r"\[\s+(-?[0-9.e+-]+),\s+(\"[^\"]*\"),\s+(true|false),\s+(null|-?[0-9.e+-]+)\s+\]", r"[\1, \2, \3, \4]", text)
    text = re.sub(r"\{\s+\"tdc\": (\S+),\s+\"time\": (\S+)\s+\}", r'{"tdc": \1, "time": \2}', text)
    store.atomic_write(Path(arguments.out), text + "\n")
    print(f"{len(runs)} runs, {measured} by the sweep and {len(runs) - measured} on the miss side; wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
