# Metastability sweep on a stand-in testbench
import math

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import metastability
from oxsyncsheet.ngspice import SimulationError

CELL = cells.cell("sky130_fd_sc_hd__dfxtp_1")
VDD = 1.8
LOAD = 3.44e-15
SLEW = metastability.SWEEP_SLEW
TCO = 0.37e-9
TAU = 70e-12
TW = 30e-12
BOUNDARY = -51.234567e-12
SETUP = 72e-12
RELEASE_TAU = 73e-12
RAMP = 60e-12
GAP = 100e-12


class StandIn:
    """Synthetic flip-flop in place of the testbench, not taken from a simulation.

    The data is captured when delta lies before the boundary. The output's 50%
    time after the event is tco + tau ln(1 + Tw / distance), which stays near
    tco far from the boundary and grows as tau ln(Tw / distance) close to it.
    At half the time step the boundary moves by shift and every output time
    grows by the share stretch. The shape "bounce" returns the captured output
    to the old value and switches it again, and "glitch" lets the missed output
    swing through 50% and come back.
    """

    def __init__(self, boundary=BOUNDARY, shape="clean", shift=0.0, stretch=0.0):
        self.cell, self.vdd, self.load = CELL, VDD, None
        self.boundary, self.shape, self.shift, self.stretch = boundary, shape, shift, stretch
        self.deltas, self.runs = [], 0

    def set_load(self, farads):
        self.load = farads

    def delay(self, distance, half=False):
        time = TCO + TAU * math.log(1 + TW / distance)
        return time * (1 + self.stretch) if half else time

    def transient(self, stimulus, clock, data, stop, maxstep, kind):
        # refuse a stop time as the simulator would
        if stop <= 0:
            raise SimulationError(f"{stimulus}: transient stop time {stop:.6g} s is not positive")

        # read delta from the 50% times of the last clock and data edges
        event = (clock[-2][0] + clock[-1][0]) / 2
        delta = (data[-2][0] + data[-1][0]) / 2 - event
        old, new = data[-2][1], data[-1][1]
        self.deltas.append(delta)
        self.runs += 1

        # place the output edges
        half = maxstep < 1e-12
        boundary = self.boundary + (self.shift if half else 0.0)
        captured = delta < boundary
        moment = event + self.delay(max(abs(boundary - delta), 1e-30), half)
        if captured:
            levels = [old, new, old, new] if self.shape == "bounce" else [old, new]
        else:
            levels = [old, new, old] if self.shape == "glitch" else [old]
        corners = [(0.0, old)]
        for index, (start, end) in enumerate(zip(levels, levels[1:])):
            middle = moment + index * GAP
            corners += [(middle - RAMP / 2, start), (middle + RAMP / 2, end)]

        # sample only up to the stop time
        times, volts = zip(*corners)
        grid = np.array([0.0, *(time for time in times if 0 < time < stop), stop])
        return {"time": grid, "v(out_q)": np.interp(grid, times, volts)}

    def output(self, waves):
        return waves["v(out_q)"]


def measured(**options):
    bench = StandIn(**options)
    return bench, metastability.measure(bench, "rise", SLEW, SLEW, LOAD, SETUP, RELEASE_TAU)


@pytest.fixture(scope="module")
def baseline():
    return measured()


# output time of one run
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_outcome_takes_the_last_crossing(edge):
    bench = StandIn(shape="bounce")
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9)
    captured, time = sweep.outcome(-SETUP, "bounce")
    expected = bench.delay(BOUNDARY + SETUP) + 2 * GAP
    print(f"{edge} output switching three times, last crossing {time * 1e12:.3f} ps after the event")
    assert captured
    assert time == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_outcome_of_a_glitch_on_the_miss_side(edge):
    bench = StandIn(shape="glitch")
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9)
    captured, time = sweep.outcome(BOUNDARY + 5e-12, "glitch")
    expected = bench.delay(5e-12) + GAP
    print(f"{edge} output glitching on the miss side, return crossing {time * 1e12:.3f} ps after the event")
    assert not captured
    assert time == pytest.approx(expected, abs=1e-15)


# boundary, deep sweep and convergence
def test_measure_finds_the_boundary_and_tau(baseline):
    bench, result = baseline
    deep = [point for point in result["points"] if point["tdc"] <= 1e-13]
    tau = metastability.inverse_slope(deep)
    print(f"boundary {result['boundary'] * 1e12:.6f} ps, tau {tau * 1e12:.3f} ps from {len(deep)} points, {bench.runs} runs")
    assert result["noise_floor"] <= metastability.FLOOR
    assert result["boundary"] == pytest.approx(BOUNDARY, abs=result["noise_floor"])
    assert result["side"] == "capture" and not result["absent"]
    assert result["tco"] == pytest.approx(bench.delay(BOUNDARY + SETUP), rel=1e-9, abs=0)
    assert tau == pytest.approx(TAU, rel=5e-3, abs=0)
    assert result["convergence"]["passed"]
    assert result["runs"]["total"] == bench.runs


def test_convergence_bracket_straddles_the_boundary(baseline):
    bench, result = baseline
    first = result["runs"]["coarse"] + result["runs"]["bisection"] + result["runs"]["deep"]
    width = metastability.CONVERGENCE_BRACKET
    print(f"first half-step runs at {bench.deltas[first] * 1e12:.6f} and {bench.deltas[first + 1] * 1e12:.6f} ps")
    assert bench.deltas[first] == pytest.approx(result["boundary"] - width, abs=1e-20)
    assert bench.deltas[first + 1] == pytest.approx(result["boundary"] + width, abs=1e-20)


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_textra_check_at_half_step(baseline, share, passes):
    # stretch the output times so that the shortest of the deepest Textra moves by the share
    _, result = baseline
    deepest = result["points"][-metastability.CONVERGENCE_POINTS:]
    stretch = share * min((point["time"] - result["tco"]) / point["time"] for point in deepest)
    print(f"half-step output times {stretch:.3%} later, shortest Textra {share:.1%} later")
    if passes:
        _, repeated = measured(stretch=stretch)
        assert repeated["convergence"]["passed"]
        assert repeated["convergence"]["tau_half"] == pytest.approx(result["convergence"]["tau_full"] * (1 + stretch), rel=2e-3, abs=0)
    else:
        with pytest.raises(SimulationError, match="convergence check missed.*Textra"):
            measured(stretch=stretch)


def test_boundary_moving_within_the_limit_at_half_step():
    _, result = measured(shift=0.5e-12)
    print(f"half-step boundary {result['convergence']['boundary'] * 1e12:.6f} ps against {result['boundary'] * 1e12:.6f} ps")
    assert result["convergence"]["passed"]
    assert result["convergence"]["boundary"] == pytest.approx(BOUNDARY + 0.5e-12, abs=1e-18)


def test_boundary_moving_past_the_limit_at_half_step():
    # The widest bracket reaches 1 ps, no more than the 1 ps floor of the agreement.
    # A move past the limit therefore fails the bracket before the boundary check.
    print("half-step boundary 1.5 ps later")
    with pytest.raises(SimulationError, match="at half the time step"):
        measured(shift=1.5e-12)
