# Latch release (second tau)
import numpy as np

from ..ngspice import SimulationError

OFFSET_RANGE = (-0.3, 0.3)
OFFSET_RESOLUTION = 1e-6
SEARCH_LIMIT = 40
DISPLACEMENT = 1e-3
FIT_RANGE = (5e-3, 100e-3)
RELEASE_AT = 1e-9
SPAN = 4e-9
MAXSTEP = 1e-12
SPAN_DOUBLINGS = 12


def hold(bench, latch, closed, stop):
    """Hold the clock at the level that closes the latch, the data low and the switch as given."""
    cell, vdd = bench.cell, bench.vdd
    level = cell.hold_closed if latch == "master" else 1 - cell.hold_closed
    bench.session.alter("@vclock[pwl]", [0.0, level * vdd, stop, level * vdd])
    bench.session.alter("@vdata[pwl]", [0.0, 0.0, stop, 0.0])
    switch = [0.0, 1.0, stop, 1.0] if closed else [0.0, 1.0, RELEASE_AT, 1.0, RELEASE_AT + 1e-12, 0.0, stop, 0.0]
    bench.session.alter(f"@vopen_{latch}[pwl]", switch)


def open_switch(bench, latch):
    bench.session.alter(f"@vopen_{latch}[pwl]", [0.0, 0.0, 1.0, 0.0])
    bench.session.alter(f"voffset_{latch}", 0.0)


def switch_current(bench, latch, offset):
    bench.session.alter(f"voffset_{latch}", float(offset))
    waves = bench.run("op", f"{latch} latch offset {offset:.6g} V", [f"voffset_{latch}#branch", f"v({latch}_a)", f"v({latch}_b)"], "release")
    return waves[f"voffset_{latch}#branch"][0], waves[f"v({latch}_a)"][0], waves[f"v({latch}_b)"][0]


def equilibrium(bench, latch):
    """Offset at which the closed switch carries no current, by bisection."""
    low, high = OFFSET_RANGE
    hold(bench, latch, True, 1e-9)
    low_current, *_ = switch_current(bench, latch, low)
    high_current, *_ = switch_current(bench, latch, high)
    if np.sign(low_current) == np.sign(high_current):
        raise SimulationError(f"{bench.cell.name} {latch} latch: the switch current keeps its sign from {low} to {high} V, so no equilibrium lies between")
    for _ in range(SEARCH_LIMIT):
        if high - low <= OFFSET_RESOLUTION:
            break
        middle = (low + high) / 2
        current, *_ = switch_current(bench, latch, middle)
        if np.sign(current) == np.sign(low_current):
            low = middle
        else:
            high = middle
    else:
        raise SimulationError(f"{bench.cell.name} {latch} latch: the offset search did not reach {OFFSET_RESOLUTION} V in {SEARCH_LIMIT} steps")
    offset = (low + high) / 2
    _, node_a, node_b = switch_current(bench, latch, offset)
    return offset, node_a, node_b


def slope_tau(time, difference, what):
    """Tau as the inverse slope of ln|dV| while |dV| lies in the fit range."""
    magnitude = np.abs(difference)
    after = time > RELEASE_AT
    inside = after & (magnitude >= FIT_RANGE[0]) & (magnitude <= FIT_RANGE[1])
    if not (magnitude[after] > FIT_RANGE[1]).any():
        raise SimulationError(f"{what}: |dV| never rises above {FIT_RANGE[1]} V, so the latch does not diverge")
    if inside.sum() < 5:
        raise SimulationError(f"{what}: only {inside.sum()} samples lie between {FIT_RANGE[0]} and {FIT_RANGE[1]} V")
    first = np.argmax(inside)
    last = len(inside) - 1 - np.argmax(inside[::-1])
    if not inside[first:last + 1].all():
        raise SimulationError(f"{what}: |dV| leaves the fit range and comes back, so the latch does not diverge cleanly")
    slope, intercept = np.polyfit(time[inside], np.log(magnitude[inside]), 1)
    if slope <= 0:
        raise SimulationError(f"{what}: |dV| shrinks after the release")
    return 1.0 / slope, time[inside], magnitude[inside]


def diverge(bench, latch, offset, sign, what):
    """Release the latch from its equilibrium displaced by sign, doubling the span until |dV| leaves the fit range.

    A latch at a low supply takes nanoseconds per tau, so the span grows with
    it, and the step with the span, to keep the count of steps per tau.
    """
    span = SPAN
    for _ in range(SPAN_DOUBLINGS + 1):
        stop = RELEASE_AT + span
        maxstep = MAXSTEP * span / SPAN
        hold(bench, latch, False, stop)
        bench.session.alter(f"voffset_{latch}", float(offset + sign * DISPLACEMENT))
        waves = bench.run(f"tran 1e-12 {stop:.6g} 0 {maxstep:.6g}", f"{what}, span {span:.3g} s",
                          ["time", f"v({latch}_a)", f"v({latch}_b)"], "release")
        difference = waves[f"v({latch}_a)"] - waves[f"v({latch}_b)"] - offset
        if abs(difference[-1]) > FIT_RANGE[1]:
            return waves["time"], difference, span
        span *= 2
    return waves["time"], difference, span / 2


def measure(bench, latch="master"):
    nodes = bench.latches[latch]
    offset, node_a, node_b = equilibrium(bench, latch)
    result = {"nodes": nodes, "offset": offset, "node_a": node_a, "node_b": node_b, "displacement": DISPLACEMENT,
              "release_at": RELEASE_AT, "fit_range": list(FIT_RANGE), "maxstep": MAXSTEP}
    for name, sign in (("plus", 1), ("minus", -1)):
        what = f"{bench.cell.name} {latch} latch release, offset {name} {DISPLACEMENT * 1e3:g} mV"
        time, difference, span = diverge(bench, latch, offset, sign, what)
        tau, times, magnitudes = slope_tau(time, difference, what)
        picks = np.linspace(0, len(times) - 1, min(12, len(times))).astype(int)
        result[name] = {"tau": tau, "span": span, "maxstep": MAXSTEP * span / SPAN,
                        "time": [float(times[i]) for i in picks], "dv": [float(magnitudes[i]) for i in picks]}
    result["tau"] = max(result["plus"]["tau"], result["minus"]["tau"])
    open_switch(bench, latch)
    return result
