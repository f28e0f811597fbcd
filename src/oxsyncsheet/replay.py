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
    """Stored master reference time plus the model's Textra."""
    return stored["reference"] + stored["tau"] * math.log(stored["tw"] / tdc)


def mtbf_line(stored, tdc):
    """The MTBF's output time, tco + tau_MTBF ln(Tw_MTBF / Tdc)."""
    return stored["tco"] + stored["mtbf_tau"] * math.log(stored["mtbf_tw"] / tdc)


def worse_edge(figures, key):
    """The edge whose figure is worse: the larger error ratio, the tau ratio farther from 1 or the smaller margin."""
    if key == "holdout_error_ratio":
        return max(figures, key=lambda edge: figures[edge][key])
    if key == "mtbf_margin":
        return min(figures, key=lambda edge: figures[edge][key])
    return max(figures, key=lambda edge: abs(math.log(figures[edge][key])))


def replay_edge(bench, edge, stored, model, release_tau, out):
    """Confirm the boundary, then time the master and Q at the unseen points against the model and the MTBF line."""
    where = f"{bench.cell.name} {edge} data"
    window = stored["tco"] + metastability.WINDOW_TAUS * max(release_tau, stored["tau"])
    sweep = metastability.Sweep(bench, edge, model["clock_slew"], model["data_slew"], model["load"], window, model["maxstep"],
                                edge_step=model["edge_step"], capture=stored["capture"], data_span=stored["data_window"])
    boundary, side = stored["boundary"], stored["side"]
    early = sweep.outcome(boundary - CONFIRM, "boundary confirmation").captured
    late = sweep.outcome(boundary + CONFIRM, "boundary confirmation").captured
    if not early or late:
        raise SimulationError(f"{where}: the stored boundary {boundary:.15g} s does not hold: "
                              f"{'captured' if early else 'lost'} {CONFIRM:g} s before it, {'captured' if late else 'lost'} {CONFIRM:g} s after")

    # time the master against the model and Q against the MTBF line
    worst, least = 0.0, math.inf
    for tdc in TDC:
        run = metastability.point(sweep, boundary, side, tdc, "replay")
        if run.q is None:
            raise SimulationError(f"{where}: no output crossing at Tdc {tdc:.3g} s, so the MTBF line has nothing to bound")
        expected = predicted_time(stored, tdc)
        error = expected - run.master
        ratio = abs(error) / allowance(run.master - stored["reference"])
        line = mtbf_line(stored, tdc)
        margin = line - run.q
        worst, least = max(worst, ratio), min(least, margin)
        print(f"  {edge} Tdc {tdc:.3e} s: master {run.master * 1e12:.2f} ps, predicted {expected * 1e12:.2f} ps, "
              f"error {error * 1e12:+.2f} ps, ratio {ratio:.3f}; Q {run.q * 1e12:.2f} ps, MTBF line {line * 1e12:.2f} ps, "
              f"margin {margin * 1e12:+.2f} ps", file=out, flush=True)
    return {"holdout_error_ratio": worst, "mtbf_margin": least}


def run(cell_name, liberty, header, netlist, corner, folder, out=sys.stdout):
    cell = cells.cell(cell_name)
    model = libread.metastability(liberty, cell.name, cell.data)
    bench = benchmodule.Bench(cell, corner, netlist, folder, header=header, load=model["load"])
    bench.pace = benchmodule.pace(model["release_master"])
    try:
        released = release.measure(bench, "master")
        bench.set_load(model["load"])
        figures = {edge: replay_edge(bench, edge, model[edge], model, released["tau"], out) for edge in ("rise", "fall")}
    finally:
        bench.close()

    # judged figures, the worse edge under the plain names
    for edge in ("rise", "fall"):
        figures[edge]["tau_ratio"] = released["tau"] / model[edge]["tau"]
        print(f"holdout_error_ratio_{edge} = {figures[edge]['holdout_error_ratio']:.6g}", file=out)
        print(f"tau_ratio_{edge} = {figures[edge]['tau_ratio']:.6g}", file=out)
        print(f"tau_fit_ps_{edge} = {model[edge]['tau'] * 1e12:.6g}", file=out)
        print(f"q_tau_ps_{edge} = {model[edge]['q_tau'] * 1e12:.6g}", file=out)
        print(f"mtbf_margin_ps_{edge} = {figures[edge]['mtbf_margin'] * 1e12:.6g}", file=out)
    holdout_edge = worse_edge(figures, "holdout_error_ratio")
    tau_edge = worse_edge(figures, "tau_ratio")
    margin_edge = worse_edge(figures, "mtbf_margin")
    print(f"tau_release_ps = {released['tau'] * 1e12:.6g}", file=out)
    print(f"holdout_error_ratio = {figures[holdout_edge]['holdout_error_ratio']:.6g}", file=out)
    print(f"tau_ratio = {figures[tau_edge]['tau_ratio']:.6g}", file=out)
    print(f"tau_fit_ps = {model[tau_edge]['tau'] * 1e12:.6g}", file=out)
    print(f"mtbf_margin_ps = {figures[margin_edge]['mtbf_margin'] * 1e12:.6g}", file=out, flush=True)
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
