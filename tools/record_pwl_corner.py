# Record a PWL corner case
"""Save the steps of ngspice runs that the step limit would end just short of a PWL corner.

The case is written from ngspice runs of dfxtp_1's clock-to-output arcs at
ss_n40C_1v60, clock slew 1.5 ns and load 162 fF, the last point of its table.
Write it again with

    PYTHONPATH=src .venv/bin/python tools/record_pwl_corner.py [--out tests/cases/pwl_corner_dfxtp_1_ss_n40C_1v60.json]

The pace comes from the master latch's release, measured first as in a
characterisation. The arcs are then run twice. In the first run ngspice's
proposal is held to the limit before the callback sees it, as the callback
did before it left ngspice room to aim at a corner, and the run fails. The
second run uses the callback as it is. Every accepted step after which the
limit would end the next step less than END_GAP short of a clock or data
corner is kept, with the step that ngspice proposed, the step that it then
aimed at the corner and the step that was taken.
"""
import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")

from oxsyncsheet import cells, kit, ngspice, store
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import release, tables

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
SLEW = tables.SLEW_RANGE[1]
LOAD = tables.LOAD_RANGE[1]

# Before this point the table measures points at 162 fF and smaller slews, and
# at a slew of 10 ps their output crossings need the capture doubled three times.
CAPTURE = 8e-9


def report(steps):
    for step in steps:
        print(f"  at {step['time']!r} s the limit of {step['limit']:g} s ends {step['short']:.4g} s short of {step['corner']!r} s; "
              f"ngspice aimed {step['aimed']!r} s, {step['taken']!r} s was taken", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tests/cases/pwl_corner_dfxtp_1_ss_n40C_1v60.json")
    parser.add_argument("--runs", default="build/runs/record_pwl_corner")
    parser.add_argument("--capture", type=float, default=CAPTURE)
    arguments = parser.parse_args()

    # watch every step of the run against the corners of its stimulus
    corners, pending, found = [], {}, []
    held = False
    callback = ngspice.Session._on_sync

    def watching(session, moment, delta, old_delta, redo, ident, location, user):
        proposed = delta[0]
        if session.step_limit is None:
            return callback(session, moment, delta, old_delta, redo, ident, location, user)
        limit = session.step_limit(moment)
        if held and location == 1 and not redo:
            delta[0] = min(proposed, limit)
        status = callback(session, moment, delta, old_delta, redo, ident, location, user)
        if location == 1 and not redo:
            pending.clear()
            near = [corner for corner in corners if 0 < corner - (moment + limit) < ngspice.END_GAP]
            if near:
                pending.update(time=moment, proposed=proposed, limit=limit, corner=near[0],
                               short=near[0] - (moment + limit), held=delta[0])
        elif location == 0 and pending.get("time") == moment:
            found.append({**pending, "aimed": proposed, "taken": delta[0]})
            pending.clear()
        return status

    ngspice.Session._on_sync = watching

    cell = cells.cell(CELL)
    corner = kit.parse_corner(CORNER)
    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    bench = benchmodule.Bench(cell, corner, kit.netlist(cell.name), arguments.runs, kit=kit.Kit())
    transient = bench.transient
    stops = []

    def keeping(stimulus, clock, data, stop, rule, kind, vectors=()):
        corners[:] = sorted(float(moment) for moment, _ in clock + data)
        stops.append(stop)
        return transient(stimulus, clock, data, stop, rule, kind, vectors)

    bench.transient = keeping
    try:
        print(f"measuring the master release of {CELL} at {CORNER}", flush=True)
        tau = release.measure(bench, "master")["tau"]
        bench.pace = benchmodule.pace(tau)
        bench.capture = arguments.capture
        print(f"tau {tau * 1e9:.4f} ns, pace {bench.pace:.4f}; running the arcs at slew {SLEW:g} s, load {LOAD:g} F, "
              f"capture {bench.capture:g} s", flush=True)

        # run with the proposal held to the limit, which must fail
        held = True
        try:
            tables.arc_run(bench, SLEW, LOAD)
        except ngspice.SimulationError as error:
            message = str(error)
        else:
            raise SystemExit("the run with the proposal held to the limit did not fail, so there is no case to record")
        failure = found[-1]
        print(f"held to the limit: {message}", flush=True)
        report(found[-1:])

        # run with the callback as it is
        held = False
        found.clear()
        before, started = len(stops), time.monotonic()
        arcs = tables.arc_run(bench, SLEW, LOAD)
        seconds = time.monotonic() - started
    finally:
        bench.close()
    print(f"callback as it is: arcs in {seconds:.1f} s with {len(stops) - before} transients, "
          f"{len(found)} steps ending just short of a corner", flush=True)
    report(found)

    case = {
        "generator": "tools/record_pwl_corner.py",
        "source": f"ngspice run of {CELL} clock-to-output arcs at {CORNER}, clock slew {SLEW:g} s, load {LOAD:g} F",
        "cell": CELL, "corner": CORNER, "slew": SLEW, "load": LOAD,
        "tau": float(tau), "pace": float(bench.pace), "capture": float(arguments.capture), "stop": float(stops[-1]),
        "end_gap": ngspice.END_GAP,
        "message": message,
        "failure": {name: float(value) for name, value in failure.items()},
        "arcs": {name: float(value) for name, value in arcs.items()},
        "steps": [{name: float(value) for name, value in step.items()} for step in found],
    }
    # write one line per step
    text = re.sub(r"\{[^{}\[\]]+\}", lambda match: " ".join(match[0].split()), json.dumps(case, indent=1))
    store.atomic_write(Path(arguments.out), text + "\n")
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
