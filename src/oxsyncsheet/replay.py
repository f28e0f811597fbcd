# Replay of the stored metastability model
import math
import os
import sys
from pathlib import Path

import oxsyncsheet

from . import cells, kit, libread
from .measure import bench as benchmodule
from .measure import metastability, release
from .ngspice import SimulationError

# Tdc values midway between the sweep's quarter-decade points, so the fit never saw them
TDC = [10 ** (-12.625), 10 ** (-13.625), 10 ** (-14.625), 10 ** (-15.625)]
CONFIRM = 1e-17
ALLOWANCE_PERCENT = 5.0
ALLOWANCE_PS = 2.0


def allowance(textra):
    return max(ALLOWANCE_PERCENT / 100 * abs(textra), ALLOWANCE_PS * 1e-12)


def predicted_time(stored, tdc):
    """Stored nominal clock-to-output plus the model's Textra."""
    return stored["tco"] - stored["tau"] * math.log(tdc / stored["tw"])


def worse_edge(ratios, key):
    """The edge whose figure is worse: the larger error ratio, or the tau ratio farther from 1."""
    if key == "holdout_error_ratio":
        return max(ratios, key=lambda edge: ratios[edge][key])
    return max(ratios, key=lambda edge: abs(math.log(ratios[edge][key])))


def replay_edge(bench, edge, stored, model, release_tau, out):
    """Confirm the boundary and compare absolute output times at the unseen points."""
    window = stored["tco"] + metastability.WINDOW_TAUS * max(release_tau, stored["tau"])
    sweep = metastability.Sweep(bench, edge, model["clock_slew"], model["data_slew"], model["load"], window, model["maxstep"])
    boundary, side = stored["boundary"], stored["side"]
    early, _ = sweep.outcome(boundary - CONFIRM, "boundary confirmation")
    late, _ = sweep.outcome(boundary + CONFIRM, "boundary confirmation")
    if not early or late:
        raise SimulationError(f"{bench.cell.name} {edge} data: the stored boundary {boundary:.15g} s does not hold: "
                              f"{'captured' if early else 'lost'} {CONFIRM:g} s before it, {'captured' if late else 'lost'} {CONFIRM:g} s after")
    worst = 0.0
    for tdc in TDC:
        time = metastability.point(sweep, boundary, side, tdc, "replay")
        if time is None:
            raise SimulationError(f"{bench.cell.name} {edge} data: no output crossing at Tdc {tdc:.3g} s")
        expected = predicted_time(stored, tdc)
        error = expected - time
        ratio = abs(error) / allowance(time - stored["tco"])
        worst = max(worst, ratio)
        print(f"  {edge} Tdc {tdc:.3e} s: simulated {time * 1e12:.2f} ps, predicted {expected * 1e12:.2f} ps, "
              f"error {error * 1e12:+.2f} ps, ratio {ratio:.3f}", file=out, flush=True)
    return worst


def run(cell_name, liberty, header, netlist, corner, folder, out=sys.stdout):
    cell = cells.cell(cell_name)
    model = libread.metastability(liberty, cell.name)
    bench = benchmodule.Bench(cell, corner, netlist, folder, header=header, load=model["load"])
    bench.pace = benchmodule.pace(model["maxstep"] * metastability.STEP_TAUS)
    try:
        released = release.measure(bench, "master")
        bench.set_load(model["load"])
        figures = {}
        for edge in ("rise", "fall"):
            figures[edge] = {"holdout_error_ratio": replay_edge(bench, edge, model[edge], model, released["tau"], out)}
    finally:
        bench.close()

    # judged figures, the worse edge under the plain names
    for edge in ("rise", "fall"):
        figures[edge]["tau_ratio"] = released["tau"] / model[edge]["tau"]
        print(f"holdout_error_ratio_{edge} = {figures[edge]['holdout_error_ratio']:.6g}", file=out)
        print(f"tau_ratio_{edge} = {figures[edge]['tau_ratio']:.6g}", file=out)
        print(f"tau_fit_ps_{edge} = {model[edge]['tau'] * 1e12:.6g}", file=out)
    holdout_edge = worse_edge(figures, "holdout_error_ratio")
    tau_edge = worse_edge(figures, "tau_ratio")
    print(f"tau_release_ps = {released['tau'] * 1e12:.6g}", file=out)
    print(f"holdout_error_ratio = {figures[holdout_edge]['holdout_error_ratio']:.6g}", file=out)
    print(f"tau_ratio = {figures[tau_edge]['tau_ratio']:.6g}", file=out)
    print(f"tau_fit_ps = {model[tau_edge]['tau'] * 1e12:.6g}", file=out, flush=True)
    return figures, released


def from_environment(cell_name, liberty=None):
    """The replay as signoff starts it, with its header, netlist and corner in the environment."""
    # show which tree runs, because a fault planted in a copy must run the copy's code
    print(f"loaded oxsyncsheet from {Path(oxsyncsheet.__file__).resolve().parent}", flush=True)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the replay needs {', '.join(missing)} from signoff")
    name = os.environ["SIGNOFF_CORNER"]
    corner = kit.Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    liberty = liberty or f"build/lib/{name}/oxsyncsheet__{name}.lib"
    return run(cell_name, liberty, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, os.environ["SIGNOFF_DIR"])
