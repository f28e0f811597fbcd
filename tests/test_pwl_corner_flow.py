# Clock corner at ss_n40C_1v60
import json
import time
from pathlib import Path

import pytest

from oxsyncsheet import cells, kit
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import tables

pytestmark = pytest.mark.flow

CASE = json.loads((Path(__file__).parent / "cases" / "pwl_corner_dfxtp_1_ss_n40C_1v60.json").read_text())


def test_arc_run_steps_onto_the_clock_corner(tmp_path):
    """The arc run that failed as a timestep too small at the end of a clock ramp now passes in one transient."""
    cell = cells.cell(CASE["cell"])
    corner = kit.parse_corner(CASE["corner"])
    bench = benchmodule.Bench(cell, corner, kit.netlist(cell.name), tmp_path, kit=kit.Kit())
    bench.pace, bench.capture = CASE["pace"], CASE["capture"]

    # keep the time points of every transient
    kept = []
    transient = bench.transient

    def keeping(*arguments, **options):
        waves = transient(*arguments, **options)
        kept.append(waves["time"])
        return waves

    bench.transient = keeping
    print(f"running {cell.name} at {CASE['corner']}, slew {CASE['slew']:g} s, load {CASE['load']:g} F, "
          f"pace {CASE['pace']:.4f}, capture {CASE['capture']:g} s")
    started = time.monotonic()
    try:
        arcs = tables.arc_run(bench, CASE["slew"], CASE["load"])
    finally:
        bench.close()
    print(f"{len(kept)} transient, {len(kept[-1])} points in {time.monotonic() - started:.1f} s: "
          + ", ".join(f"{name} {value * 1e9:.4f} ns" for name, value in arcs.items()))
    assert len(kept) == 1 and bench.capture == CASE["capture"]

    # the corner where the run failed is a time point
    gap = abs(kept[-1] - CASE["failure"]["corner"]).min()
    print(f"nearest point to the clock corner at {CASE['failure']['corner']!r} s is {gap:.3g} s away")
    assert gap < 1e-21
    for name, value in CASE["arcs"].items():
        assert arcs[name] == pytest.approx(value, rel=1e-3)
