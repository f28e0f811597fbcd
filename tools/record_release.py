# Record a latch release case
"""Save the master latch release of dfxtp_1 at tt_025C_1v80 for the unit tests.

The file holds the closed switch's current against the offset source and the
two release transients, cut to the fit range and thinned, so that the release
code can be tested on real waveforms without ngspice.

    PYTHONPATH=src .venv/bin/python tools/record_release.py [--out tests/cases/release_dfxtp_1_master.json]
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OMP_NUM_THREADS", "1")

from oxsyncsheet import cells, kit, store
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import release

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LATCH = "master"
COARSE_OFFSETS = np.linspace(-0.3, 0.3, 25)
FINE_STEP = 1e-3
FINE_HALF_WIDTH = 10e-3
THIN = 2
KEEP_FROM = 0.95e-9
KEEP_UNTIL = 0.2


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tests/cases/release_dfxtp_1_master.json")
    parser.add_argument("--runs", default="build/runs/record_release")
    arguments = parser.parse_args()

    cell = cells.cell(CELL)
    corner = kit.parse_corner(CORNER)
    library = kit.Kit()
    netlist = kit.netlist(cell.name)
    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    bench = benchmodule.Bench(cell, corner, netlist, arguments.runs, kit=library)

    # keep the waveforms of every transient that the release measurement runs
    transients = []
    run = bench.run

    def recording(analysis, stimulus, vectors, kind):
        waves = run(analysis, stimulus, vectors, kind)
        if analysis.startswith("tran"):
            transients.append(waves)
        return waves

    bench.run = recording
    try:
        print("measuring the release as the product does", flush=True)
        measured = release.measure(bench, LATCH)
        offset = measured["offset"]

        # record the switch current on a coarse grid and a fine one around the equilibrium
        fine = offset + np.arange(-FINE_HALF_WIDTH, FINE_HALF_WIDTH + FINE_STEP / 2, FINE_STEP)
        grid = np.unique(np.concatenate([COARSE_OFFSETS, fine]))
        release.hold(bench, LATCH, True, 1e-9)
        current = []
        for value in grid:
            amps, volts_a, volts_b = release.switch_current(bench, LATCH, value)
            current.append([float(value), float(amps), float(volts_a), float(volts_b)])
        release.open_switch(bench, LATCH)
        print(f"recorded the switch current at {len(grid)} offsets", flush=True)
    finally:
        bench.close()

    # keep the samples from just before the release until the difference leaves the fit range
    kept = {}
    for name, waves in zip(("plus", "minus"), transients, strict=True):
        time, volts_a, volts_b = waves["time"], waves[f"v({LATCH}_a)"], waves[f"v({LATCH}_b)"]
        magnitude = np.abs(volts_a - volts_b - offset)
        beyond = np.flatnonzero((time > release.RELEASE_AT) & (magnitude > KEEP_UNTIL))
        end = beyond[0] + 1 if len(beyond) else len(time)
        keep = np.flatnonzero(time[:end] >= KEEP_FROM)[::THIN]
        tau = measured[name]["tau"]
        kept[name] = {"tau_full_resolution": float(tau), "time": [float(f"{value:.12g}") for value in time[keep]],
                      "a": [float(f"{value:.10g}") for value in volts_a[keep]],
                      "b": [float(f"{value:.10g}") for value in volts_b[keep]]}
        print(f"{name}: tau {tau * 1e12:.3f} ps on the full trace, {len(keep)} samples kept", flush=True)

    case = {
        "generator": "tools/record_release.py",
        "source": f"ngspice run of {CELL} at {CORNER}, {LATCH} latch, one sample in {THIN} kept",
        "cell": CELL, "corner": CORNER, "latch": LATCH, "nodes": list(cell.master),
        "hold_closed": cell.hold_closed, "vdd": corner.vdd,
        "release_at": release.RELEASE_AT, "displacement": release.DISPLACEMENT,
        "equilibrium": {"offset": float(offset), "node_a": float(measured["node_a"]), "node_b": float(measured["node_b"])},
        "current": {"columns": ["offset", "current", "a", "b"], "rows": current},
        "transients": kept,
    }
    # write one line per list of numbers
    text = re.sub(r"\[[-+0-9.e,\s]+\]", lambda match: " ".join(match[0].split()), json.dumps(case, indent=1))
    store.atomic_write(Path(arguments.out), text + "\n")
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
