# Clock-to-output tables and pin capacitance
import numpy as np

from ..ngspice import SimulationError
from .bench import RAMP_SHARE, StepRule, crossing, kind_of, ramp, until_captured

SLEW_RANGE = (10e-12, 1.5e-9)
LOAD_RANGE = (0.5e-15, 162e-15)
BASE_POINTS = 7
DATA_SLEW = 50e-12
MAXSTEP = 5e-12

# refine where interpolation misses half the arcs bound, to leave room for the between-point check
REFINE_PERCENT = 2.5
REFINE_PS = 1.0
REFINE_ROUNDS = 3
SETTLED = 0.02


def log_index(low, high, count):
    return list(np.geomspace(low, high, count))


def settle_time(load):
    return 0.5e-9 + 25e-12 * load / 1e-15


def arc_run(bench, slew, load):
    """Clock a 1, a 0 and a 1 through the cell; the last two events give the fall and rise arcs.

    The step is MAXSTEP around every input edge and over the capture span
    after each active clock edge, and MAXSTEP times the pace elsewhere. The
    capture span doubles until every output crossing that is measured lies
    inside it.
    """
    cell, vdd = bench.cell, bench.vdd
    stimulus = kind_of(cell).ClockToOutput(cell, vdd, slew, DATA_SLEW, settle_time(load) * bench.pace, pace=bench.pace)
    events, full = stimulus.events, stimulus.full
    bench.set_load(load)
    what = f"{cell.name} clock-to-output, slew {slew:.4g} s, load {load:.4g} F"
    low, high = 0.2 * vdd, 0.8 * vdd

    def run_once():
        rule = StepRule(MAXSTEP * bench.pace, MAXSTEP, stimulus.windows(bench.capture))
        waves = bench.transient(what, stimulus.clock, stimulus.data, stimulus.stop, rule, "tables")
        time, volts = waves["time"], bench.output(waves)

        # check each event starts from a settled output
        for event, level in ((events[1], vdd), (events[2], 0.0)):
            before = np.interp(event - full / 2, time, volts)
            if abs(before - level) > SETTLED * vdd:
                raise SimulationError(f"{what}: the output is at {before:.3f} V before the event at {event:.4g} s, not settled")

        fall = crossing(time, volts, vdd / 2, -1, events[1] - full / 2, what)
        fall_low = crossing(time, volts, low, -1, events[1] - full / 2, what)
        fall_high = crossing(time, volts, high, -1, events[1] - full / 2, what)
        rise = crossing(time, volts, vdd / 2, 1, events[2] - full / 2, what)
        rise_low = crossing(time, volts, low, 1, events[2] - full / 2, what)
        rise_high = crossing(time, volts, high, 1, events[2] - full / 2, what)
        if not rule.resolves([fall, fall_low, fall_high, rise, rise_low, rise_high]):
            return None, "the output's crossings lie outside the capture window"
        return {"cell_fall": fall - events[1], "cell_rise": rise - events[2],
                "fall_transition": fall_low - fall_high, "rise_transition": rise_high - rise_low}, None

    return until_captured(bench, run_once, what)


NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def interpolation_misses(measured, left, right, share):
    """Names whose straight-line value between two neighbours misses the refinement bound."""
    misses = []
    for name in NAMES:
        guess = left[name] + share * (right[name] - left[name])
        bound = max(REFINE_PERCENT / 100 * abs(measured[name]), REFINE_PS * 1e-12)
        if abs(guess - measured[name]) > bound:
            misses.append(name)
    return misses


def measure(bench):
    slews = log_index(*SLEW_RANGE, BASE_POINTS)
    loads = log_index(*LOAD_RANGE, BASE_POINTS)
    grid = {}

    def point(slew, load):
        key = (slew, load)
        if key not in grid:
            grid[key] = arc_run(bench, slew, load)
        return grid[key]

    # refine each axis at its halfway points along both edges of the table
    added = {"slew": [], "load": []}
    for _ in range(REFINE_ROUNDS):
        grown = False
        for axis, index, other in (("slew", slews, loads), ("load", loads, slews)):
            new = []
            for low, high in zip(index[:-1], index[1:]):
                middle = (low + high) / 2
                for fixed in (other[0], other[-1]):
                    pair = (lambda value: (value, fixed)) if axis == "slew" else (lambda value: (fixed, value))
                    if interpolation_misses(point(*pair(middle)), point(*pair(low)), point(*pair(high)), 0.5):
                        new.append(middle)
                        break
            if new:
                index[:] = sorted(index + new)
                added[axis] += new
                grown = True
        if not grown:
            break

    # fill the grid
    tables = {name: [[point(slew, load)[name] for load in loads] for slew in slews] for name in NAMES}
    return {"index_slew": slews, "index_load": loads, "data_slew": DATA_SLEW, "added": added, **tables}


def capacitance(bench, pin, slew=50e-12):
    """Input capacitance of a pin as charge over swing, for its rising and falling edge."""
    cell, vdd = bench.cell, bench.vdd
    full, settle = slew / RAMP_SHARE, 0.6e-9
    rise_at, fall_at = full / 2 + 0.3e-9, full * 1.5 + 0.3e-9 + settle
    stop = fall_at + full / 2 + settle
    moving = ramp(rise_at, slew, 0.0, vdd) + ramp(fall_at, slew, vdd, 0.0)
    still = [(1e-12, 0.0)]
    source = "vclock" if pin == cell.clock else "vdata"
    clock, data = (moving, still) if pin == cell.clock else (still, moving)
    what = f"{cell.name} capacitance of {pin}"
    waves = bench.transient(what, clock, data, stop, 2e-12, "capacitance", vectors=(f"{source}#branch",))
    time, current = waves["time"], waves[f"{source}#branch"]
    result = {}
    for name, start, end in (("rise", rise_at - full / 2, fall_at - full / 2 - 1e-12), ("fall", fall_at - full / 2, stop)):
        window = (time >= start) & (time <= end)
        charge = np.trapezoid(current[window], time[window])
        result[name] = abs(charge) / vdd
    return result
