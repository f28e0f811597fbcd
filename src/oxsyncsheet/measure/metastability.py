# Metastability sweep
import math
from typing import NamedTuple, Optional

import numpy as np

from ..ngspice import SimulationError
from .bench import CAPTURE_DOUBLINGS, CAPTURE_START, EDGE_MARGIN, STEP_BUDGET, StepBudget, StepRule, Timeline, crossings

# data and clock slew of the sweep, the middle of the constraint tables
SWEEP_SLEW = 122.5e-12

COARSE_STEP = 20e-12
COARSE_LIMIT = 50
FLOOR = 1e-19
BISECTION_LIMIT = 64
DEEPEST = 1e-10
PER_DECADE = 4
FLOOR_MARGIN = 100
WINDOW_TAUS = 30
STEP_TAUS = 73
# steps per slew inside the windows around the input edges and the capture
EDGE_STEPS = 8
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
    event. The sampling data edge's window covers data_span, which each stage
    of the sweep fixes, or the edge itself when data_span is None.
    """

    def __init__(self, bench, edge, clock_slew, data_slew, load, window, maxstep, edge_step=None, capture=CAPTURE_START):
        self.bench, self.edge = bench, edge
        self.clock_slew, self.data_slew, self.load, self.window = clock_slew, data_slew, load, window
        self.maxstep = maxstep
        self.edge_step = edge_step_for(clock_slew, data_slew) if edge_step is None else edge_step
        self.capture = capture
        self.data_span = None
        self.runs = 0
        self.steps = 0

    def near(self, boundary):
        """Fix the data edge's window over every run of the deep sweep around this boundary."""
        self.data_span = (boundary - DEEPEST, boundary + DEEPEST)

    def outcome(self, delta, stage):
        """Capture, the master's last crossing and the output's last 50% crossing after the event."""
        bench = self.bench
        timeline = Timeline(bench.cell, bench.vdd, self.clock_slew, self.data_slew, delta, self.edge, self.window, pace=bench.pace)
        what = f"{bench.cell.name} metastability {self.edge} data, {stage}, delta {delta:.17g} s"
        rule = StepRule(self.maxstep, self.edge_step, timeline.windows(self.capture, self.data_span))
        waves = bench.transient(what, timeline.clock, timeline.data, timeline.stop, rule, "metastability",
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
    for _ in range(CAPTURE_DOUBLINGS + 1):
        run = sweep.outcome(-setup, "nominal at setup")
        if not run.captured or run.q is None:
            raise SimulationError(f"{where}: no capture at the setup arrival")
        if run.q <= sweep.capture:
            sweep.capture = run.q
            return run
        sweep.capture *= 2
    raise SimulationError(f"{where}: the output crosses {run.q:.4g} s after the event, outside the capture window "
                          f"after {CAPTURE_DOUBLINGS} doublings")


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


def bisect(sweep, capture, miss, stage):
    """Narrow the capture boundary to the floor, or until a halving changes nothing in the master or the output.

    Returns the final bracket and the master times of its two ends.
    """
    ends = {True: (capture, None), False: (miss, None)}
    for _ in range(BISECTION_LIMIT):
        (low, _), (high, _) = ends[True], ends[False]
        if high - low <= FLOOR:
            break
        middle = (low + high) / 2
        if middle in (low, high):
            break
        sweep.data_span = (low, high)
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
    sweep.near(boundary)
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
    sweep.near(boundary)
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


def step_for(release_tau, edge_step=math.inf):
    """Maximum timestep of the sweep outside the edge windows.

    It is the release tau over 73, the same count of steps per tau at every
    point, but never above the edge step. At tt_025C_1v20 the hover at tau/73
    (65 ps) gave deep points whose Textra moved 2.1% at Tdc 1e-17 s and whose
    tau moved 4.2% at half the step, the same with a fine step through the
    first 10 taus of the hover; at 30 ps tau still moved 4.8%, and at 15 ps
    the whole convergence check passed.
    """
    return min(release_tau / STEP_TAUS, edge_step)


def edge_step_for(clock_slew, data_slew):
    """Maximum timestep inside the windows around the input edges and the capture."""
    return min(clock_slew, data_slew) / EDGE_STEPS


def measure(bench, edge, clock_slew, data_slew, load, setup, release_tau):
    bench.set_load(load)
    edge_step = edge_step_for(clock_slew, data_slew)
    maxstep = step_for(release_tau, edge_step)
    sweep = Sweep(bench, edge, clock_slew, data_slew, load, window=0.0, maxstep=maxstep, edge_step=edge_step)
    where = f"{bench.cell.name} at {bench.point}, {edge} data"

    # nominal clock-to-output at the setup arrival, which also sets the capture window
    sweep.window = 3e-9 * bench.pace
    nominal_run = nominal(sweep, setup, where)
    tco = nominal_run.q
    nominal_runs = sweep.runs
    sweep.window = tco + WINDOW_TAUS * release_tau

    # refuse the sweep now if its convergence runs at half the step would pass the budget
    timeline = Timeline(bench.cell, bench.vdd, clock_slew, data_slew, -setup, edge, sweep.window, pace=bench.pace)
    planned = StepRule(maxstep / 2, edge_step / 2, timeline.windows(sweep.capture)).planned(timeline.stop)
    if planned > STEP_BUDGET:
        raise StepBudget(f"{where}: a run of the convergence check at half the step plans {planned} steps over "
                         f"{timeline.stop:.4g} s, above the budget of {STEP_BUDGET}")

    # boundary, stepping later from the nominal arrival
    capture, miss = coarse(sweep, setup)
    coarse_runs = sweep.runs
    low, high, capture_time, miss_time = bisect(sweep, capture, miss, "bisection")
    bisection_runs = sweep.runs - coarse_runs
    floor, boundary = high - low, (low + high) / 2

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
    deep_runs = sweep.runs - coarse_runs - bisection_runs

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

    # repeat at half the time step from a bracket widened up to the boundary's agreement bound
    sweep.maxstep, sweep.edge_step = maxstep / 2, edge_step / 2
    width, bound = CONVERGENCE_BRACKET, agreement_bound(boundary)
    for _ in range(CONVERGENCE_WIDENINGS):
        sweep.near(boundary)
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
    sweep.maxstep, sweep.edge_step = maxstep, edge_step
    convergence = {
        "maxstep": maxstep / 2, "edge_step": edge_step / 2, "boundary": half_boundary, "noise_floor": half_high - half_low, "points": repeated,
        "tau_full": inverse_slope(deepest), "tau_half": inverse_slope(repeated),
    }
    checks = [("boundary", boundary, half_boundary), ("tau", convergence["tau_full"], convergence["tau_half"])]
    checks += [(f"Textra at Tdc {full['tdc']:.3g} s", full["master"] - reference["time"], half["master"] - reference["time"])
               for full, half in zip(deepest, repeated)]
    failed = [f"{name} {first:.6g} against {second:.6g} s" for name, first, second in checks if not agree(first, second)]
    convergence["passed"] = not failed
    if failed:
        raise SimulationError(f"{where}: convergence check missed at half the time step: {'; '.join(failed)}")

    return {
        "data_slew": data_slew, "clock_slew": clock_slew, "load": load, "setup": setup,
        "tco": tco, "nominal_master": nominal_run.master,
        "window": sweep.window, "release_tau": release_tau, "boundary": boundary, "noise_floor": floor,
        "side": side, "side_times": {name: {"master": run.master, "q": run.q} for name, run in side_runs.items()},
        "capture_time": capture_time, "miss_time": miss_time,
        "reference": reference, "wrong_side_tdc": wrong_side, "below_floor": below_floor,
        "maxstep": maxstep, "edge_step": edge_step, "capture": sweep.capture, "edge_margin": EDGE_MARGIN,
        "step_budget": STEP_BUDGET, "steps": sweep.steps, "pace": bench.pace,
        "points": points, "absent": absent, "convergence": convergence,
        "runs": {"nominal": nominal_runs, "coarse": coarse_runs - nominal_runs, "bisection": bisection_runs, "deep": deep_runs,
                 "convergence": sweep.runs - coarse_runs - bisection_runs - deep_runs, "total": sweep.runs},
    }
