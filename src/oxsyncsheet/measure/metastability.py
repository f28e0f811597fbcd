# Metastability sweep
import math
from typing import NamedTuple, Optional

import numpy as np

from ..ngspice import SimulationError
from .bench import CAPTURE_START, EDGE_MARGIN, STEP_BUDGET, StepRule, check_budget, crossings, kind_of, until_captured

# data and clock slew of the sweep, the middle of the constraint tables
SWEEP_SLEW = 122.5e-12

COARSE_STEP = 20e-12
COARSE_LIMIT = 50
# the coarse bracket is narrowed to this width, never scaled by the pace, before the data-edge window is fixed on it
BRACKET = 20e-12
NARROWING_LIMIT = 40
FLOOR = 1e-19
BISECTION_LIMIT = 64
DEEPEST = 1e-10
PER_DECADE = 4
FLOOR_MARGIN = 100
WINDOW_TAUS = 30
STEP_TAUS = 73
# steps per slew inside the windows around the input edges and the capture
EDGE_STEPS = 16
CONVERGENCE_BRACKET = 1e-15
CONVERGENCE_WIDENINGS = 12
CONVERGENCE_POINTS = 3
AGREE_PERCENT = 2.0
AGREE_PS = 1.0


class Outcome(NamedTuple):
    """One sweep run: whether the new value was held, the master's time and the output's time, from the event."""
    captured: bool
    master: Optional[float]
    q: Optional[float]


def master_time(time, difference, vdd, event):
    """The last crossing of half the supply by the master nodes' difference over the whole run, from the event.

    A master that flipped before the event gives a negative time, and one
    that never reaches half the supply gives None.
    """
    found = crossings(time, np.abs(difference), vdd / 2)
    return found[-1][0] - event if found else None


class Sweep:
    """One data edge of one cell at a fixed stimulus, with every run counted.

    The step rule of a run is maxstep outside its windows and edge_step inside
    them: around each input edge and over the capture span after the sampling
    event. The sampling data edge's window covers data_span, a pair of data
    arrivals relative to the sampling event, or the edge itself when data_span
    is None. The sweep fixes data_span once the boundary is bracketed, and
    every later run, the replay's too, steps on that one grid.
    """

    def __init__(self, bench, edge, clock_slew, data_slew, load, window, maxstep, edge_step=None, capture=CAPTURE_START,
                 data_span=None):
        self.bench, self.edge = bench, edge
        self.clock_slew, self.data_slew, self.load, self.window = clock_slew, data_slew, load, window
        self.maxstep = maxstep
        self.edge_step = edge_step_for(clock_slew, data_slew) if edge_step is None else edge_step
        self.capture = capture
        self.data_span = data_span
        self.runs = 0
        self.steps = 0

    def timeline(self, delta):
        bench = self.bench
        return kind_of(bench.cell).Timeline(bench.cell, bench.vdd, self.clock_slew, self.data_slew, delta, self.edge, self.window,
                                            pace=bench.pace)

    def rule(self, timeline):
        return StepRule(self.maxstep, self.edge_step, timeline.windows(self.capture, self.data_span))

    def outcome(self, delta, stage):
        """Capture, the master's last crossing and the output's last 50% crossing after the event."""
        bench = self.bench
        timeline = self.timeline(delta)
        what = f"{bench.cell.name} metastability {self.edge} data, {stage}, delta {delta:.17g} s"
        waves = bench.transient(what, timeline.clock, timeline.data, timeline.stop, self.rule(timeline), "metastability",
                                vectors=bench.latch_vectors("master"))
        self.runs += 1
        self.steps += bench.session.steps
        time, volts = waves["time"], bench.output(waves)
        captured = abs(volts[-1] - timeline.new) < abs(volts[-1] - timeline.old)
        master = master_time(time, bench.latch_difference(waves, "master"), bench.vdd, timeline.event)
        after = [moment - timeline.event for moment, _ in crossings(time, volts, bench.vdd / 2) if moment > timeline.event]
        return Outcome(bool(captured), master, after[-1] if after else None)


def nominal(sweep, setup, where):
    """The run at the setup arrival, its capture window doubled until the output crosses inside it.

    The sweep's capture span is then the nominal clock-to-output, for every
    later run.
    """
    sweep.data_span = None

    def run_once():
        run = sweep.outcome(-setup, "nominal at setup")
        if not run.captured or run.q is None:
            raise SimulationError(f"{where}: no capture at the setup arrival")
        if run.q > sweep.capture:
            return None, f"the output crosses {run.q:.4g} s after the event, outside the capture window"
        sweep.capture = run.q
        return run, None

    return until_captured(sweep, run_once, where)


def coarse(sweep, setup):
    """Step the data later from the setup arrival, where the nominal run captured, until the new value is lost."""
    sweep.data_span = None
    delta = -setup
    step = COARSE_STEP * sweep.bench.pace
    for _ in range(COARSE_LIMIT):
        later = delta + step
        if not sweep.outcome(later, "coarse sweep").captured:
            return delta, later
        delta = later
    raise SimulationError(f"{sweep.bench.cell.name} {sweep.edge} data: still captured {COARSE_LIMIT} coarse steps after the setup arrival")


def narrow(sweep, capture, miss):
    """Halve the coarse bracket, on the edge's own window, until it is no wider than BRACKET."""
    sweep.data_span = None
    for _ in range(NARROWING_LIMIT):
        if miss - capture <= BRACKET:
            return capture, miss
        middle = (capture + miss) / 2
        if sweep.outcome(middle, "bracket narrowing").captured:
            capture = middle
        else:
            miss = middle
    raise SimulationError(f"{sweep.bench.cell.name} {sweep.edge} data: the coarse bracket is still wider than {BRACKET:g} s "
                          f"after {NARROWING_LIMIT} halvings")


def data_window(capture, miss):
    """The data arrivals that the data edge's window spans, from a bracket no wider than BRACKET."""
    return (capture - DEEPEST, miss + DEEPEST)


def fix_window(sweep, capture, miss):
    """Fix the data-edge window on the narrowed bracket and run both ends again under it.

    Returns the outcomes of the two ends, which seed the bisection.
    """
    sweep.data_span = data_window(capture, miss)
    early = sweep.outcome(capture, "bracket under the data-edge window")
    late = sweep.outcome(miss, "bracket under the data-edge window")
    if not early.captured or late.captured:
        raise SimulationError(f"{sweep.bench.cell.name} at {sweep.bench.point}, {sweep.edge} data: under the data-edge window the "
                              f"bracket {capture:.6g} to {miss:.6g} s no longer holds the boundary: "
                              f"{'captured' if early.captured else 'lost'} at its early end, {'captured' if late.captured else 'lost'} at its late end")
    return early, late


def bisect(sweep, capture, miss, stage, seeds=(None, None)):
    """Narrow the capture boundary to the floor, or until a halving changes nothing in the master or the output.

    Every run steps on the sweep's fixed data-edge window. seeds are the
    outcomes already run at the two ends, if any. Returns the final bracket
    and the master times of its two ends.
    """
    ends = {True: (capture, seeds[0]), False: (miss, seeds[1])}
    for _ in range(BISECTION_LIMIT):
        (low, _), (high, _) = ends[True], ends[False]
        if high - low <= FLOOR:
            break
        middle = (low + high) / 2
        if middle in (low, high):
            break
        run = sweep.outcome(middle, stage)
        previous = ends[run.captured][1]
        ends[run.captured] = (middle, run)
        if previous is not None and run.master is not None and (run.master, run.q) == (previous.master, previous.q):
            break
    else:
        raise SimulationError(f"{sweep.bench.cell.name} {sweep.edge} data: the bisection did not stop within {BISECTION_LIMIT} runs")
    (low, low_run), (high, high_run) = ends[True], ends[False]
    return low, high, low_run and low_run.master, high_run and high_run.master


def late_side(capture_time, miss_time):
    """The side of the boundary whose master crosses later, so that its time grows as Tdc shrinks."""
    capture_time = -math.inf if capture_time is None else capture_time
    miss_time = -math.inf if miss_time is None else miss_time
    if capture_time == miss_time == -math.inf:
        raise SimulationError("the master latch crosses half the supply on neither side of the boundary")
    return "capture" if capture_time >= miss_time else "miss"


def choose_side(sweep, boundary):
    """The late side from one run on each side at the shallowest deep-sweep Tdc, on the master's times.

    The last bisection runs are too close to the boundary to tell: a miss-side
    run there can cross late although no deeper miss-side run crosses at all.
    Returns the side and the outcomes of both runs.
    """
    runs = {}
    for side in ("capture", "miss"):
        delta = boundary - DEEPEST if side == "capture" else boundary + DEEPEST
        runs[side] = sweep.outcome(delta, f"side choice, {side} side")
        if runs[side].captured != (side == "capture"):
            raise SimulationError(f"{sweep.bench.cell.name} at {sweep.bench.point}, {sweep.edge} data: the run {DEEPEST:g} s on the "
                                  f"{side} side of the boundary {'lost' if side == 'capture' else 'kept'} the new value")
    try:
        side = late_side(runs["capture"].master, runs["miss"].master)
    except SimulationError as error:
        raise SimulationError(f"{sweep.bench.cell.name} at {sweep.bench.point}, {sweep.edge} data: {error} at Tdc {DEEPEST:g} s") from None
    return side, runs


def depths(floor):
    values, step = [], 0
    while True:
        tdc = DEEPEST * 10 ** (-step / PER_DECADE)
        if tdc < FLOOR_MARGIN * floor:
            return values
        values.append(tdc)
        step += 1


class WrongSide(SimulationError):
    """A run that lands on the other side of the boundary than its Tdc places it."""


def point(sweep, boundary, side, tdc, stage):
    """The outcome at a distance Tdc from the boundary on the late side.

    Only the shallowest Tdc may leave the master uncrossed, and the sweep
    takes that run from the side choice, so a run here without a master
    crossing fails.
    """
    delta = boundary - tdc if side == "capture" else boundary + tdc
    run = sweep.outcome(delta, stage)
    if run.captured != (side == "capture"):
        raise WrongSide(f"{sweep.bench.cell.name} at {sweep.bench.point}, {sweep.edge} data: the point at Tdc {tdc:.3g} s "
                        f"lies on the wrong side of the boundary")
    if run.master is None:
        raise SimulationError(f"{sweep.bench.cell.name} at {sweep.bench.point}, {sweep.edge} data: the master latch does not cross "
                              f"half the supply at Tdc {tdc:.3g} s on the {side} side")
    return run


def inverse_slope(points):
    """Tau from the master times of the deepest points, as the slope against -ln(Tdc)."""
    tdc = np.array([p["tdc"] for p in points])
    time = np.array([p["master"] for p in points])
    slope, _ = np.polyfit(-np.log(tdc), time, 1)
    return slope


def agreement_bound(value):
    return max(AGREE_PERCENT / 100 * abs(value), AGREE_PS * 1e-12)


def agree(first, second):
    return abs(first - second) <= agreement_bound(first)


def step_for(release_tau):
    """Maximum timestep of the sweep outside the edge windows: the release tau over 73, with no cap.

    It gives the same count of steps per tau of hover at every point. The
    windows keep the edge step around every input edge and the capture, and
    the data edge's window is the one fixed on the bracket, so that the
    bisection, the deep sweep and the convergence runs step on one grid.
    """
    return release_tau / STEP_TAUS


def edge_step_for(clock_slew, data_slew):
    """Maximum timestep inside the windows around the input edges and the capture."""
    return min(clock_slew, data_slew) / EDGE_STEPS


def measure(bench, edge, clock_slew, data_slew, load, setup, release_tau):
    bench.set_load(load)
    edge_step = edge_step_for(clock_slew, data_slew)
    maxstep = step_for(release_tau)
    sweep = Sweep(bench, edge, clock_slew, data_slew, load, window=0.0, maxstep=maxstep, edge_step=edge_step)
    where = f"{bench.cell.name} at {bench.point}, {edge} data"

    # nominal clock-to-output at the setup arrival, which also sets the capture window
    sweep.window = 3e-9 * bench.pace
    nominal_run = nominal(sweep, setup, where)
    tco = nominal_run.q
    nominal_runs = sweep.runs
    sweep.window = tco + WINDOW_TAUS * release_tau

    # refuse the sweep now if its convergence runs at half the step would pass the budget,
    # with the data-edge window as wide as it will be, placed at the setup arrival
    timeline = sweep.timeline(-setup)
    planned = StepRule(maxstep / 2, edge_step / 2, timeline.windows(sweep.capture, data_window(-setup, -setup + BRACKET)))
    check_budget(planned, timeline.stop, f"{where}: a run of the convergence check at half the step")

    # boundary, stepping later from the nominal arrival, narrowed to BRACKET, then under one data-edge window
    capture, miss = coarse(sweep, setup)
    coarse_runs = sweep.runs
    capture, miss = narrow(sweep, capture, miss)
    narrowing_runs = sweep.runs - coarse_runs
    seeds = fix_window(sweep, capture, miss)
    low, high, capture_time, miss_time = bisect(sweep, capture, miss, "bisection", seeds)
    bisection_runs = sweep.runs - coarse_runs - narrowing_runs
    floor, boundary = high - low, (low + high) / 2
    before_deep = sweep.runs

    # late side, then the deep sweep on it, whose first point is the side run
    side, side_runs = choose_side(sweep, boundary)
    points, absent, wrong_side = [], [], None
    for tdc in depths(floor):
        try:
            run = side_runs[side] if tdc == DEEPEST else point(sweep, boundary, side, tdc, "deep sweep")
        except WrongSide:
            # the simulator's own noise reaches this Tdc, so the floor is at least this large
            wrong_side = tdc
            break
        if run.master is None:
            # only the side run at the shallowest Tdc gets here, and it is not fitted
            absent.append(tdc)
        else:
            points.append({"tdc": tdc, "master": run.master, "q": run.q})
    deep_runs = sweep.runs - before_deep

    # keep the fitted points a margin above a floor that a wrong-side run revealed
    below_floor = []
    if wrong_side is not None:
        below_floor = [p for p in points if p["tdc"] < FLOOR_MARGIN * wrong_side]
        points = [p for p in points if p["tdc"] >= FLOOR_MARGIN * wrong_side]
    if len(points) < CONVERGENCE_POINTS:
        raise SimulationError(f"{where}: the deep sweep on the {side} side timed {len(points)} points, "
                              f"fewer than the {CONVERGENCE_POINTS} that the convergence check needs ({len(absent)} without a master crossing"
                              + (f", a run at Tdc {wrong_side:.3g} s on the wrong side" if wrong_side is not None else "") + ")")

    # Textra is taken from the master's time at the shallowest timed point
    reference = {"tdc": points[0]["tdc"], "time": points[0]["master"]}

    # repeat at half the time step, on the same data-edge window, from a bracket widened up to the boundary's agreement bound
    sweep.maxstep, sweep.edge_step = maxstep / 2, edge_step / 2
    width, bound = CONVERGENCE_BRACKET, agreement_bound(boundary)
    for _ in range(CONVERGENCE_WIDENINGS):
        low_captured = sweep.outcome(boundary - width, "convergence bracket").captured
        high_captured = sweep.outcome(boundary + width, "convergence bracket").captured
        if low_captured and not high_captured:
            break
        if width >= bound:
            raise SimulationError(f"{where}: at half the time step the boundary moves more than {bound:.3g} s, the agreement bound")
        width = min(width * 10, bound)
    else:
        raise SimulationError(f"{where}: at half the time step no bracket holds the boundary after {CONVERGENCE_WIDENINGS} widenings")
    half_low, half_high, _, _ = bisect(sweep, boundary - width, boundary + width, "convergence bisection")
    half_boundary = (half_low + half_high) / 2
    deepest = points[-CONVERGENCE_POINTS:]
    repeated = []
    for full in deepest:
        run = point(sweep, half_boundary, side, full["tdc"], "convergence point")
        repeated.append({"tdc": full["tdc"], "master": run.master, "q": run.q})
    # the reference point at half the step too, to tell a moved reference from a moved tail; it is not part of the check
    tdc = reference["tdc"]
    run = sweep.outcome(half_boundary - tdc if side == "capture" else half_boundary + tdc, "convergence reference")
    reference_half = run.master if run.captured == (side == "capture") else None
    sweep.maxstep, sweep.edge_step = maxstep, edge_step
    convergence = {
        "maxstep": maxstep / 2, "edge_step": edge_step / 2, "boundary": half_boundary, "noise_floor": half_high - half_low, "points": repeated,
        "tau_full": inverse_slope(deepest), "tau_half": inverse_slope(repeated), "reference_time": reference_half,
    }
    checks = [("boundary", boundary, half_boundary), ("tau", convergence["tau_full"], convergence["tau_half"])]
    checks += [(f"Textra at Tdc {full['tdc']:.3g} s", full["master"] - reference["time"], half["master"] - reference["time"])
               for full, half in zip(deepest, repeated)]
    failed = [f"{name} {first:.6g} against {second:.6g} s" for name, first, second in checks if not agree(first, second)]
    convergence["passed"] = not failed
    result = {
        "data_slew": data_slew, "clock_slew": clock_slew, "load": load, "setup": setup,
        "tco": tco, "nominal_master": nominal_run.master,
        "window": sweep.window, "data_window": list(sweep.data_span), "release_tau": release_tau, "boundary": boundary, "noise_floor": floor,
        "side": side, "side_times": {name: {"master": run.master, "q": run.q} for name, run in side_runs.items()},
        "capture_time": capture_time, "miss_time": miss_time,
        "reference": reference, "wrong_side_tdc": wrong_side, "below_floor": below_floor,
        "maxstep": maxstep, "edge_step": edge_step, "capture": sweep.capture, "edge_margin": EDGE_MARGIN,
        "step_budget": STEP_BUDGET, "steps": sweep.steps, "pace": bench.pace,
        "points": points, "absent": absent, "convergence": convergence,
        "runs": {"nominal": nominal_runs, "coarse": coarse_runs - nominal_runs, "narrowing": narrowing_runs, "bisection": bisection_runs,
                 "deep": deep_runs, "convergence": sweep.runs - before_deep - deep_runs, "total": sweep.runs},
    }
    if failed:
        # the figures of a missed check travel with its error, for the reports that list the miss
        error = SimulationError(f"{where}: convergence check missed at half the time step: {'; '.join(failed)}")
        error.result = result
        raise error
    return result
