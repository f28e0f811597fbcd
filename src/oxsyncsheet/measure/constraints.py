# Setup and hold by bisection
import numpy as np

from ..ngspice import SimulationError
from .bench import StepRule, crossing, kind_of, until_captured

# clock and data slews of the tables, and the load as a point of the delay tables' index
SLEWS = [10e-12, 122.5e-12, 1.5e-9]
LOAD_POINT = 2

PUSH_OUT = 0.10
GLITCH = 0.10
RESOLUTION = 1e-12
FIRST_BRACKET = (-0.5e-9, 0.5e-9)
SEEDED_HALF_WIDTH = 10e-12
WIDENINGS = 6
MAXSTEP = 5e-12


def stores(time, volts, timeline, nominal, what):
    """The output switches to the stored value with a push-out below the limit, and stays there.

    Setup stores the new data value. Hold stores the old one, from an output
    that held the new value before the event.
    """
    vdd, target = timeline.vdd, timeline.stored
    direction = 1 if target > vdd / 2 else -1
    moment = crossing(time, volts, vdd / 2, direction, timeline.event, what, may_lack=True)
    if moment is None:
        return False
    settled = abs(volts[-1] - target) < GLITCH * vdd
    back = crossing(time, volts, vdd / 2, -direction, moment, what, may_lack=True)
    return bool(settled and back is None and moment - timeline.event <= (1 + PUSH_OUT) * nominal)


def step_rule(bench, timeline, capture):
    """MAXSTEP around the input edges and over the capture span after the sampling event, MAXSTEP times the pace elsewhere."""
    return StepRule(MAXSTEP * bench.pace, MAXSTEP, timeline.windows(capture))


def nominal_delay(bench, clock_slew, data_slew, edge, window):
    """Clock-to-output with the data settled long before the sampling event.

    The capture span doubles until the output crosses inside it.
    """
    early = -(data_slew / 0.6 + 0.5e-9 * bench.pace)
    timeline = kind_of(bench.cell).Timeline(bench.cell, bench.vdd, clock_slew, data_slew, early, edge, window, pace=bench.pace)
    what = f"nominal {edge} data, clock slew {clock_slew:.4g} s"
    direction = 1 if timeline.new > timeline.old else -1

    def run_once():
        rule = step_rule(bench, timeline, bench.capture)
        waves = bench.transient(what, timeline.clock, timeline.data, timeline.stop, rule, "constraints")
        moment = crossing(waves["time"], bench.output(waves), bench.vdd / 2, direction, timeline.event, f"{bench.cell.name} {what}")
        if not rule.resolves([moment]):
            return None, "the output crosses outside the capture window"
        return moment - timeline.event, None

    return until_captured(bench, run_once, f"{bench.cell.name} {what}")


def bisect(passes, bracket, limit):
    """Least passing value of a monotone test: passes(x) holds for large x. Returns (value, runs)."""
    known = {}

    def test(value):
        if value not in known:
            known[value] = passes(value)
        return known[value]

    # make the bracket hold, shifting it outward and doubling it by count
    low, high = bracket
    width = high - low
    for _ in range(WIDENINGS + 1):
        high_ok = test(high)
        low_ok = test(low) if high_ok else False
        if high_ok and not low_ok:
            break
        width *= 2
        if not high_ok:
            low, high = high, high + width
        else:
            low, high = low - width, low
    else:
        raise SimulationError(f"{limit}: no bracket holds after {WIDENINGS} widenings from {bracket[0]:.4g} to {bracket[1]:.4g} s")

    # halve to the resolution
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high, len(known)


def snake(rows, columns):
    """Grid order in which each point after the first is next to the one before."""
    for row in range(rows):
        order = range(columns) if row % 2 == 0 else reversed(range(columns))
        for column in order:
            yield row, column


def measure(bench, clock_slews, data_slews, load):
    """Setup and hold tables for both data edges, one row per clock slew and one column per data slew."""
    bench.set_load(load)
    cell = bench.cell
    stimulus = kind_of(cell)
    result = {"index_clock_slew": list(clock_slews), "index_data_slew": list(data_slews), "load": load,
              "push_out": PUSH_OUT, "glitch": GLITCH, "resolution": RESOLUTION}
    nominal = {}
    for edge in ("rise", "fall"):
        nominal[edge] = {slew: nominal_delay(bench, slew, data_slews[0], edge, 3e-9 * bench.pace + slew) for slew in clock_slews}
        result[f"nominal_{edge}"] = [nominal[edge][slew] for slew in clock_slews]
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for kind in ("setup", "hold"):
            table = [[None] * len(data_slews) for _ in clock_slews]
            previous = None
            for row, column in snake(len(clock_slews), len(data_slews)):
                clock_slew, data_slew = clock_slews[row], data_slews[column]
                window = 2 * max(nominal["rise"][clock_slew], nominal["fall"][clock_slew]) + 0.3e-9 * bench.pace
                what = f"{cell.name} {kind} {edge} data, clock slew {clock_slew:.4g} s, data slew {data_slew:.4g} s"

                # hold stores the old value, whose output edge is the other data edge's
                reference = nominal[edge if kind == "setup" else other][clock_slew]

                def passes(value, kind=kind, clock_slew=clock_slew, data_slew=data_slew, window=window, what=what, reference=reference):
                    delta = -value if kind == "setup" else value
                    timeline = stimulus.Timeline(cell, bench.vdd, clock_slew, data_slew, delta, edge, window, prepare=kind == "hold",
                                                 pace=bench.pace)
                    # the capture span holds any output that passes the push-out limit
                    rule = step_rule(bench, timeline, 2 * reference)
                    waves = bench.transient(f"{what} at {value:.6g} s", timeline.clock, timeline.data, timeline.stop, rule, "constraints")
                    return stores(waves["time"], bench.output(waves), timeline, reference, what)

                first = (FIRST_BRACKET[0] * bench.pace, FIRST_BRACKET[1] * bench.pace)
                bracket = first if previous is None else (previous - SEEDED_HALF_WIDTH, previous + SEEDED_HALF_WIDTH)
                value, _ = bisect(passes, bracket, what)
                table[row][column] = value
                previous = value
            result[f"{kind}_{edge}"] = table
    return result
