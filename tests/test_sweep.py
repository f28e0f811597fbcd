# Metastability sweep on a stand-in testbench
import math
import types
import re

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import dff, metastability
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
LAG = 150e-12
MASTER_RAMP = 20e-12
MISS_REACH = 10e-12


class StandIn:
    """Synthetic flip-flop in place of the testbench, not taken from a simulation.

    The data is captured when delta lies before the boundary. The output's 50%
    time after the event is tco + tau ln(1 + Tw / distance), which stays near
    tco far from the boundary and grows as tau ln(Tw / distance) close to it.
    The master latch resolves lag earlier than the output. Its node difference
    (v(master_a) - v(master_b), returned only when a run asks for those
    vectors, and any other vector is refused) starts at +vdd and swings in
    straight ramps whose magnitude crosses half the supply for the last time at
    the master time: to -vdd on a capture, through zero and back on a miss
    closer than miss_reach, and not at all on a miss further away. Missed runs
    have their master and output edges moved by miss_shift. Distances below
    master_plateau or q_plateau give the master or output time of that
    distance, as a simulator's step would. At half the time step the boundary
    moves by shift, every master time grows by the share stretch and the
    output moves q_shift further from the master. The shape "bounce" returns
    the captured output to the old value and switches it again, and "glitch"
    lets the missed output swing through 50% and come back, at distances from
    the boundary inside glitch_range only, with the master flipping to -vdd and
    back lag before each output edge. The shape "early" switches the captured
    output and the master before the event, where no output crossing is timed
    and the master time is negative. The shape "silent" holds the master at
    +vdd on every run, and so do runs at a distance inside silent_band.
    Deep-sweep runs at a distance inside flip_band land on the other side, as
    the simulator's own noise would make them.
    """

    def __init__(self, boundary=BOUNDARY, shape="clean", shift=0.0, stretch=0.0, glitch_range=(0.0, math.inf), miss_shift=0.0,
                 flip_band=None, miss_reach=MISS_REACH, master_plateau=0.0, q_plateau=0.0, q_shift=0.0, silent_band=None):
        self.cell, self.vdd, self.load = CELL, VDD, None
        self.pace, self.point = 1.0, "tt_025C_1v80"
        self.boundary, self.shape, self.shift, self.stretch = boundary, shape, shift, stretch
        self.glitch_range, self.miss_shift, self.flip_band = glitch_range, miss_shift, flip_band
        self.miss_reach, self.master_plateau, self.q_plateau, self.q_shift = miss_reach, master_plateau, q_plateau, q_shift
        self.silent_band = silent_band
        self.deltas, self.runs, self.rules = [], 0, []
        self.session = types.SimpleNamespace(steps=0)

    def set_load(self, farads):
        self.load = farads

    def master_delay(self, distance, half=False):
        time = TCO - LAG + TAU * math.log(1 + TW / max(distance, self.master_plateau))
        return time * (1 + self.stretch) if half else time

    def delay(self, distance, half=False):
        time = TCO - LAG + TAU * math.log(1 + TW / max(distance, self.q_plateau))
        if half:
            return time * (1 + self.stretch) + LAG + self.q_shift
        return time + LAG

    def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
        # refuse a stop time and an unknown vector as the simulator would
        if stop <= 0:
            raise SimulationError(f"{stimulus}: transient stop time {stop:.6g} s is not positive")
        unknown = [name for name in vectors if name not in ("v(master_a)", "v(master_b)")]
        if unknown:
            raise SimulationError(f"{stimulus}: ngspice has no vector {unknown[0]}")

        # read delta from the 50% times of the last clock and data edges
        event = (clock[-2][0] + clock[-1][0]) / 2
        delta = (data[-2][0] + data[-1][0]) / 2 - event
        old, new = data[-2][1], data[-1][1]
        self.deltas.append(delta)
        self.runs += 1

        # place the output edges
        half = rule.coarse < 0.75 * metastability.step_for(RELEASE_TAU)
        self.rules.append(rule)
        self.session.steps = rule.planned(stop)
        boundary = self.boundary + (self.shift if half else 0.0)
        captured = delta < boundary
        distance = abs(boundary - delta)
        if self.flip_band and "deep sweep" in stimulus and self.flip_band[0] <= distance < self.flip_band[1]:
            captured = not captured
        moment = event + self.delay(max(distance, 1e-30), half)
        flips, glitch = [event + self.master_delay(max(distance, 1e-30), half)], False
        if captured:
            levels = [old, new, old, new] if self.shape == "bounce" else [old, new]
            if self.shape == "early":
                moment, flips = event - GAP, [event - GAP - LAG]
        else:
            glitch = self.shape == "glitch" and self.glitch_range[0] <= distance < self.glitch_range[1]
            levels = [old, new, old] if glitch else [old]
            moment += self.miss_shift
            flips = [flips[0] + self.miss_shift, flips[0] + self.miss_shift + GAP] if glitch else [flips[0] + self.miss_shift]
        corners = [(0.0, old)]
        for index, (start, end) in enumerate(zip(levels, levels[1:])):
            middle = moment + index * GAP
            corners += [(middle - RAMP / 2, start), (middle + RAMP / 2, end)]

        # swing the master difference so that its magnitude last crosses half the supply at the master time
        if self.shape == "silent" or (self.silent_band and self.silent_band[0] <= distance < self.silent_band[1]):
            flips = []
        swing = [(0.0, self.vdd)]
        if captured or glitch:
            sign = 1.0
            for flip in flips:
                swing += [(flip - 1.5 * MASTER_RAMP, sign * self.vdd), (flip - MASTER_RAMP / 2, 0.0), (flip + MASTER_RAMP / 2, -sign * self.vdd)]
                sign = -sign
        elif flips and distance < self.miss_reach:
            flip = flips[0]
            swing += [(flip - 1.5 * MASTER_RAMP, self.vdd), (flip - MASTER_RAMP / 2, 0.0), (flip + MASTER_RAMP / 2, self.vdd)]

        # sample only up to the stop time
        times, volts = zip(*corners)
        swing_times, difference = zip(*swing)
        grid = np.unique([0.0, *(time for time in times + swing_times if 0 < time < stop), stop])
        master = np.interp(grid, swing_times, difference)
        nodes = {"v(master_a)": self.vdd / 2 + master / 2, "v(master_b)": self.vdd / 2 - master / 2}
        return {"time": grid, "v(out_q)": np.interp(grid, times, volts), **{name: nodes[name] for name in vectors}}

    def output(self, waves):
        return waves["v(out_q)"]

    def latch_vectors(self, latch="master"):
        return (f"v({latch}_a)", f"v({latch}_b)")

    def latch_difference(self, waves, latch="master"):
        first, second = self.latch_vectors(latch)
        return waves[first] - waves[second]


def measured(**options):
    bench = StandIn(**options)
    return bench, metastability.measure(bench, "rise", SLEW, SLEW, LOAD, SETUP, RELEASE_TAU)


@pytest.fixture(scope="module")
def baseline():
    return measured()


# output, master and side times of one run
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_outcome_takes_the_last_crossing(edge):
    bench = StandIn(shape="bounce")
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))
    run = sweep.outcome(-SETUP, "bounce")
    print(f"{edge} output switching three times, last crossing {run.q * 1e12:.3f} ps after the event, master {run.master * 1e12:.3f} ps")
    assert run.captured
    assert run.q == pytest.approx(bench.delay(BOUNDARY + SETUP) + 2 * GAP, abs=1e-15)
    assert run.master == pytest.approx(bench.delay(BOUNDARY + SETUP) - LAG, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_outcome_of_a_glitch_on_the_miss_side(edge):
    bench = StandIn(shape="glitch")
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))
    run = sweep.outcome(BOUNDARY + 5e-12, "glitch")
    print(f"{edge} output glitching on the miss side, return crossing {run.q * 1e12:.3f} ps, master {run.master * 1e12:.3f} ps after the event")
    assert not run.captured
    assert run.q == pytest.approx(bench.delay(5e-12) + GAP, abs=1e-15)
    assert run.master == pytest.approx(bench.master_delay(5e-12) + GAP, abs=1e-15)


def test_outcome_asks_for_the_master_nodes():
    class Asking(StandIn):
        def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
            asked.append(tuple(vectors))
            return super().transient(stimulus, clock, data, stop, rule, kind, vectors)

    asked = []
    sweep_on(Asking()).outcome(-SETUP, "vectors")
    print(f"vectors asked for: {asked}")
    assert asked == [("v(master_a)", "v(master_b)")]


def test_stand_in_refuses_an_unknown_vector():
    sweep = sweep_on(StandIn())
    sweep.bench.latch_vectors = lambda latch="master": ("v(slave_a)", "v(slave_b)")
    with pytest.raises(SimulationError, match=r"no vector v\(slave_a\)"):
        sweep.outcome(-SETUP, "unknown vector")


# master time on hand-made waveforms sampled every 10 ps
EVENT = 1e-9
TIME = np.linspace(0.0, 3e-9, 301)


def waveform(*corners):
    times, volts = zip(*corners)
    return np.interp(TIME, times, volts)


@pytest.mark.parametrize("sign", [1, -1], ids=["a over b", "b over a"])
def test_master_flipped_before_the_event_gives_a_negative_time(sign):
    # +1.8 V to -1.8 V from 0.1 to 0.3 ns, so |difference| climbs back through 0.9 V three quarters along, at 0.25 ns
    difference = sign * waveform((0.1e-9, VDD), (0.3e-9, -VDD))
    time = metastability.master_time(TIME, difference, VDD, EVENT)
    print(f"master flipped at 0.25 ns, event at 1 ns: {time * 1e12:.3f} ps")
    assert time == pytest.approx(-0.75e-9, rel=0, abs=1e-18)


@pytest.mark.parametrize("levels", [(VDD, 1.0, VDD), (VDD, 0.9001, VDD), (0.0, 0.8999, 0.8999), (0.0, -0.8999, -0.8999)],
                         ids=["dips to 1 V", "dips to 0.9001 V", "climbs to 0.8999 V", "falls to -0.8999 V"])
def test_master_that_never_reaches_half_the_supply_gives_none(levels):
    start, middle, end = levels
    difference = waveform((1.2e-9, start), (1.6e-9, middle), (2.0e-9, end))
    print(f"master difference from {start} V through {middle} V to {end} V against half the supply of 0.9 V")
    assert metastability.master_time(TIME, difference, VDD, EVENT) is None


def test_master_crossing_several_times_gives_the_last_crossing():
    # flips at 0.2, 1.4 and 2.2 ns, the last from +1.8 V at 2.0 ns to -1.8 V at 2.4 ns, through -0.9 V at 2.3 ns
    difference = waveform((0.1e-9, VDD), (0.3e-9, -VDD), (1.2e-9, -VDD), (1.6e-9, VDD), (2.0e-9, VDD), (2.4e-9, -VDD))
    found = metastability.crossings(TIME, np.abs(difference), VDD / 2)
    time = metastability.master_time(TIME, difference, VDD, EVENT)
    print(f"{len(found)} crossings of half the supply, the last {time * 1e12:.3f} ps after the event")
    assert len(found) == 6
    assert time == pytest.approx(1.3e-9, rel=0, abs=1e-18)


@pytest.mark.parametrize("share, crosses", [(1 + 1e-9, True), (1 - 1e-9, False)], ids=["just above", "just below"])
@pytest.mark.parametrize("sign", [1, -1], ids=["a over b", "b over a"])
def test_master_just_above_and_just_below_half_the_supply(share, crosses, sign):
    # from 0 V at 1.2 ns the difference climbs to its peak at 1.6 ns and holds
    peak = share * VDD / 2
    difference = sign * waveform((1.2e-9, 0.0), (1.6e-9, peak))
    time = metastability.master_time(TIME, difference, VDD, EVENT)
    print(f"peak {peak:.12f} V: {time}")
    if crosses:
        assert time == pytest.approx(1.2e-9 + 0.4e-9 / share - EVENT, rel=0, abs=1e-18)
    else:
        assert time is None


# late side on the master's times
@pytest.mark.parametrize("capture, miss, side", [
    (300e-12, 200e-12, "capture"), (200e-12, 300e-12, "miss"),
    (-100e-12, -200e-12, "capture"), (-200e-12, -100e-12, "miss"),
    (200e-12, None, "capture"), (None, 200e-12, "miss"),
    (-100e-12, None, "capture"), (None, -100e-12, "miss"),
    (200e-12, 200e-12, "capture"),
])
def test_late_side_on_master_times(capture, miss, side):
    print(f"capture {capture}, miss {miss}: {side}")
    assert metastability.late_side(capture, miss) == side


def test_late_side_without_any_master_crossing_fails():
    with pytest.raises(SimulationError, match="master latch crosses half the supply on neither side"):
        metastability.late_side(None, None)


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
    assert result["nominal_master"] == pytest.approx(bench.master_delay(BOUNDARY + SETUP), rel=1e-9, abs=0)
    assert tau == pytest.approx(TAU, rel=5e-3, abs=0)
    assert result["convergence"]["passed"]
    assert result["runs"]["total"] == bench.runs


def test_reference_is_the_master_time_of_the_first_timed_point(baseline):
    # 370 - 150 + 70 ln(1 + 30 / 100) = 238.366 ps, the output 150 ps later
    _, result = baseline
    first = result["points"][0]
    print(f"reference {result['reference']}, first point {first}")
    assert result["reference"] == {"tdc": metastability.DEEPEST, "time": first["master"]}
    assert first["master"] == result["side_times"]["capture"]["master"]
    assert first["master"] == pytest.approx(238.366e-12, rel=0, abs=1e-15)
    assert first["q"] == pytest.approx(388.366e-12, rel=0, abs=1e-15)


def test_convergence_bracket_straddles_the_boundary(baseline):
    bench, result = baseline
    first = result["runs"]["nominal"] + result["runs"]["coarse"] + result["runs"]["bisection"] + result["runs"]["deep"]
    width = metastability.CONVERGENCE_BRACKET
    print(f"first half-step runs at {bench.deltas[first] * 1e12:.6f} and {bench.deltas[first + 1] * 1e12:.6f} ps")
    assert bench.deltas[first] == pytest.approx(result["boundary"] - width, abs=1e-20)
    assert bench.deltas[first + 1] == pytest.approx(result["boundary"] + width, abs=1e-20)


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_textra_check_at_half_step(baseline, share, passes):
    # stretch the master times so that the shortest of the deepest master Textra moves by the share
    _, result = baseline
    deepest = result["points"][-metastability.CONVERGENCE_POINTS:]
    reference = result["reference"]["time"]
    stretch = share * min((point["master"] - reference) / point["master"] for point in deepest)
    print(f"half-step master times {stretch:.3%} later, shortest master Textra {share:.1%} later")
    if passes:
        _, repeated = measured(stretch=stretch)
        assert repeated["convergence"]["passed"]
        assert repeated["convergence"]["tau_half"] == pytest.approx(result["convergence"]["tau_full"] * (1 + stretch), rel=2e-3, abs=0)
    else:
        with pytest.raises(SimulationError, match="convergence check missed.*Textra"):
            measured(stretch=stretch)


def test_textra_check_ignores_the_output():
    # move the output 50 ps at half the time step, far past 2% of any output Textra, and leave the master
    _, result = measured(q_shift=50e-12)
    full = result["points"][-metastability.CONVERGENCE_POINTS:]
    half = result["convergence"]["points"]
    print(f"deepest output at half the step {(half[-1]['q'] - full[-1]['q']) * 1e12:.3f} ps later, master "
          f"{(half[-1]['master'] - full[-1]['master']) * 1e15:.3f} fs later")
    assert result["convergence"]["passed"]
    assert [(h["q"] - h["master"]) - (f["q"] - f["master"]) for f, h in zip(full, half)] == pytest.approx([50e-12] * 3, rel=0, abs=1e-16)


def test_boundary_moving_within_the_limit_at_half_step():
    _, result = measured(shift=0.5e-12)
    print(f"half-step boundary {result['convergence']['boundary'] * 1e12:.6f} ps against {result['boundary'] * 1e12:.6f} ps")
    assert result["convergence"]["passed"]
    assert result["convergence"]["boundary"] == pytest.approx(BOUNDARY + 0.5e-12, abs=1e-18)


def test_boundary_moving_past_the_limit_at_half_step():
    # The widest bracket reaches the agreement bound, 1.02 ps at this boundary.
    # A move past the limit therefore fails the bracket before the boundary check.
    print("half-step boundary 1.5 ps later")
    with pytest.raises(SimulationError, match="at half the time step"):
        measured(shift=1.5e-12)


# bisection stop on master and output
def bisected(**options):
    bench = StandIn(**options)
    found = metastability.bisect(sweep_on(bench), BOUNDARY - 0.7e-12, BOUNDARY + 1.3e-12, "bisection")
    return bench, found


@pytest.mark.parametrize("master_plateau, q_plateau, stops", [
    (1e-15, 1e-15, True), (1e-15, 0.0, False), (0.0, 1e-15, False),
])
def test_bisection_stops_when_master_and_output_repeat(master_plateau, q_plateau, stops):
    # the miss side never crosses, so only two capture runs inside both plateaus can stop the bisection
    bench, (low, high, capture_time, miss_time) = bisected(miss_reach=0.0, master_plateau=master_plateau, q_plateau=q_plateau)
    print(f"master plateau {master_plateau:g} s, output plateau {q_plateau:g} s: {bench.runs} runs, bracket {high - low:.3g} s")
    assert miss_time is None

    # the rounding of a delta 1e-20 s from the boundary shows in the seventh digit of the master time
    assert capture_time == pytest.approx(bench.master_delay(BOUNDARY - low), rel=1e-6, abs=0)
    if stops:
        assert high - low > metastability.FLOOR
        captured = [delta for delta in bench.deltas if delta < BOUNDARY]
        assert BOUNDARY - captured[-2] < 1e-15 and BOUNDARY - captured[-1] < 1e-15
    else:
        assert high - low <= metastability.FLOOR
        assert bench.runs == math.ceil(math.log2(2e-12 / metastability.FLOOR))


def test_bisection_stops_on_two_miss_runs_with_the_same_master():
    bench, (low, high, _, miss_time) = bisected(master_plateau=1e-15)
    print(f"{bench.runs} runs, bracket {high - low:.3g} s, miss-side master {miss_time * 1e12:.3f} ps")
    assert high - low > metastability.FLOOR
    assert miss_time == pytest.approx(bench.master_delay(1e-15), rel=1e-12, abs=0)


def test_miss_runs_without_any_crossing_never_stop_the_bisection():
    # the capture end sits 1e-18 s before the boundary, so the first 20 runs all miss without a crossing
    bench = StandIn(miss_reach=0.0)
    low, high, capture_time, miss_time = metastability.bisect(sweep_on(bench), BOUNDARY - 1e-18, BOUNDARY + 1e-12, "bisection")
    missed = [delta > BOUNDARY for delta in bench.deltas]
    print(f"{bench.runs} runs, the first {missed.index(False)} on the miss side, bracket {high - low:.3g} s")
    assert missed.index(False) >= 19
    assert high - low <= metastability.FLOOR and miss_time is None


# side choice at the shallowest Tdc
def sweep_on(bench, edge="rise"):
    return metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))


def test_late_glitch_near_the_boundary_leaves_the_capture_side():
    # the missed output and master flip and return only within 10 fs of the boundary, past the captured master
    bench, result = measured(shape="glitch", glitch_range=(0.0, 1e-14))
    print(f"last bisection runs: capture {result['capture_time'] * 1e12:.3f} ps, miss {result['miss_time'] * 1e12:.3f} ps; "
          f"side runs {result['side_times']}")
    assert metastability.late_side(result["capture_time"], result["miss_time"]) == "miss"
    assert result["side"] == "capture"
    assert result["side_times"]["miss"] == {"master": None, "q": None}
    assert result["side_times"]["capture"]["master"] == pytest.approx(bench.master_delay(metastability.DEEPEST), rel=1e-9, abs=0)
    assert result["side_times"]["capture"]["q"] == pytest.approx(bench.delay(metastability.DEEPEST), rel=1e-9, abs=0)
    assert not result["absent"] and result["convergence"]["passed"]


@pytest.mark.parametrize("miss_shift, side", [(0.0, "miss"), (-2 * GAP, "capture")])
def test_side_with_the_later_crossing_at_the_shallowest_tdc(miss_shift, side):
    # the missed output and master return GAP after the captured ones, or GAP before them
    bench = StandIn(shape="glitch", miss_shift=miss_shift)
    chosen, runs = metastability.choose_side(sweep_on(bench), BOUNDARY)
    capture = bench.master_delay(metastability.DEEPEST)
    print(f"capture side master {runs['capture'].master * 1e12:.3f} ps, miss side {runs['miss'].master * 1e12:.3f} ps, chose {chosen}")
    assert chosen == side
    assert runs["capture"].master == pytest.approx(capture, abs=1e-15)
    assert runs["miss"].master == pytest.approx(capture + GAP + miss_shift, abs=1e-15)
    assert runs["miss"].q == pytest.approx(capture + LAG + GAP + miss_shift, abs=1e-15)
    assert bench.deltas == pytest.approx([BOUNDARY - metastability.DEEPEST, BOUNDARY + metastability.DEEPEST], abs=1e-21)


@pytest.mark.parametrize("miss_shift, side", [(5e-12, "miss"), (-5e-12, "capture")])
def test_side_choice_follows_the_master_where_the_output_never_crosses(miss_shift, side):
    # the missed master dips and returns 5 ps after or before the captured master, while the missed output stays put
    bench = StandIn(miss_reach=math.inf, miss_shift=miss_shift)
    chosen, runs = metastability.choose_side(sweep_on(bench), BOUNDARY)
    print(f"capture side {runs['capture']}, miss side {runs['miss']}, chose {chosen}")
    assert chosen == side
    assert runs["miss"].q is None and runs["capture"].q is not None
    assert runs["miss"].master - runs["capture"].master == pytest.approx(miss_shift, rel=0, abs=1e-16)


def test_sweep_on_a_miss_side_that_only_the_master_times():
    bench, result = measured(miss_reach=math.inf, miss_shift=5e-12)
    print(f"{result['side']} side, {len(result['points'])} points, reference {result['reference']}")
    assert result["side"] == "miss" and not result["absent"]
    assert all(point["q"] is None for point in result["points"])
    assert result["reference"] == {"tdc": metastability.DEEPEST, "time": result["side_times"]["miss"]["master"]}
    assert metastability.inverse_slope(result["points"][-4:]) == pytest.approx(TAU, rel=5e-3, abs=0)
    assert result["convergence"]["passed"]


def test_sweep_on_the_miss_side_starts_from_the_side_run():
    bench, result = measured(shape="glitch")
    tdc = [point["tdc"] for point in result["points"]]
    print(f"miss side chosen, {len(tdc)} points from {tdc[0]:g} to {tdc[-1]:g} s")
    assert result["side"] == "miss" and not result["absent"]
    assert tdc == metastability.depths(result["noise_floor"])
    assert result["points"][0]["master"] == result["side_times"]["miss"]["master"]
    assert result["runs"]["deep"] == len(tdc) + 1
    for point in result["points"]:
        distance = result["boundary"] + point["tdc"] - BOUNDARY
        assert point["master"] == pytest.approx(bench.master_delay(distance) + GAP, rel=1e-9, abs=0)
        assert point["q"] == pytest.approx(bench.delay(distance) + GAP, rel=1e-9, abs=0)


@pytest.mark.parametrize("moved, side, verb", [(2 * metastability.DEEPEST, "capture", "lost"),
                                               (-2 * metastability.DEEPEST, "miss", "kept")])
def test_side_run_on_the_wrong_side_fails(moved, side, verb):
    # hand choose_side a boundary 200 ps off, so that one side run lands across the true one
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: the run 1e-10 s on the {side} side .* {verb} the new value"):
        metastability.choose_side(sweep_on(StandIn()), BOUNDARY + moved)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_neither_side_crossing_fails_with_the_cell_point_and_edge(edge):
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, {edge} data: the master latch .* neither side .* at Tdc 1e-10 s"):
        metastability.choose_side(sweep_on(StandIn(shape="silent"), edge), BOUNDARY)


def test_master_flipped_before_the_event_still_chooses_the_capture_side():
    # the captured master flips 250 ps before the event, and the missed master never crosses
    bench = StandIn(shape="early")
    chosen, runs = metastability.choose_side(sweep_on(bench), BOUNDARY)
    print(f"capture side {runs['capture']}, miss side {runs['miss']}, chose {chosen}")
    assert chosen == "capture"
    assert runs["capture"].master == pytest.approx(-GAP - LAG, rel=0, abs=1e-15) and runs["capture"].q is None
    assert runs["miss"].master is None


# timed points of the deep sweep
def forced_miss_side(monkeypatch):
    # force the miss side, which choose_side never picks when its master does not cross
    chosen = metastability.choose_side
    monkeypatch.setattr(metastability, "choose_side", lambda sweep, boundary: ("miss", chosen(sweep, boundary)[1]))


@pytest.mark.parametrize("side", ["capture", "miss"])
def test_deep_run_without_a_master_crossing_fails_with_the_cell_point_and_tdc(monkeypatch, side):
    # the second Tdc, 56.2 ps, finds the master still: silent on the capture side, past the 10 ps reach on the miss side
    if side == "miss":
        forced_miss_side(monkeypatch)
        options = {}
    else:
        options = {"silent_band": (5e-11, 6e-11)}
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: the master latch does not cross "
                                              f"half the supply at Tdc 5.62e-11 s on the {side} side") as raised:
        measured(**options)
    print(raised.value)


def test_shallowest_run_without_a_master_crossing_moves_the_reference(monkeypatch):
    # the missed master crosses inside 70 ps only, so the side run at 100 ps is absent and 56.2 ps is the first point
    forced_miss_side(monkeypatch)
    bench, result = measured(miss_reach=7e-11)
    second = metastability.DEEPEST * 10 ** -0.25
    print(f"absent {result['absent']}, reference {result['reference']}, {len(result['points'])} points")
    assert result["absent"] == [metastability.DEEPEST]
    assert metastability.DEEPEST not in [point["tdc"] for point in result["points"]]
    assert result["points"][0]["tdc"] == second
    assert result["reference"] == {"tdc": second, "time": result["points"][0]["master"]}
    assert result["reference"]["time"] == pytest.approx(bench.master_delay(result["boundary"] + second - BOUNDARY), rel=1e-12, abs=0)
    assert result["side_times"]["miss"] == {"master": None, "q": None}
    assert result["convergence"]["passed"]


@pytest.mark.parametrize("wrong, timed", [(10 ** -12.25, 2), (10 ** -12.5, 3)])
def test_least_timed_points_on_the_miss_side(wrong, timed):
    # a wrong-side run keeps only the points 100 times above it, two or three of 100, 56, 32 and 18 ps
    options = {"shape": "glitch", "flip_band": (0.99 * wrong, 1.01 * wrong)}
    print(f"wrong side at {wrong:.3g} s, {timed} timed points")
    if timed < metastability.CONVERGENCE_POINTS:
        with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: the deep sweep on the miss side timed {timed} "
                                                  f"points, fewer than the 3 .*a run at Tdc {wrong:.3g} s on the wrong side"):
            measured(**options)
    else:
        _, result = measured(**options)
        assert result["side"] == "miss" and len(result["points"]) == timed
        assert result["convergence"]["passed"]


# convergence bracket against the agreement bound
@pytest.mark.parametrize("boundary", [BOUNDARY, -20e-12], ids=["2 percent", "1 ps"])
@pytest.mark.parametrize("sign", [1, -1], ids=["later", "earlier"])
@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_boundary_move_against_the_agreement_bound(boundary, sign, share, passes):
    # 2% of 51.2 ps is 1.02 ps, while 2% of 20 ps falls below the 1 ps floor
    bound = metastability.agreement_bound(boundary)
    shift = sign * share * bound
    print(f"boundary {boundary * 1e12:.3f} ps, bound {bound * 1e12:.4f} ps, half-step move {shift * 1e12:.4f} ps")
    if passes:
        _, result = measured(boundary=boundary, shift=shift)
        assert result["convergence"]["passed"]
        assert result["convergence"]["boundary"] == pytest.approx(boundary + shift, abs=1e-18)
    else:
        with pytest.raises(SimulationError, match=re.escape(f"moves more than {bound:.3g} s, the agreement bound")):
            measured(boundary=boundary, shift=shift)


def test_agreement_bound_floor():
    print("agreement bound at 50 ps, just past it and below it")
    assert metastability.agreement_bound(-50e-12) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert metastability.agreement_bound(-50.1e-12) == pytest.approx(1.002e-12, rel=1e-12, abs=0)
    assert metastability.agreement_bound(20e-12) == 1e-12


# stimulus pace
@pytest.mark.parametrize("tau, pace", [(50e-12, 1.0), (100e-12, 1.0), (100.1e-12, 1.001), (300e-12, 3.0)])
def test_pace_of_the_release_tau(tau, pace):
    print(f"release tau {tau * 1e12:g} ps, pace {benchmodule.pace(tau):.6g}")
    assert benchmodule.pace(tau) == pytest.approx(pace, rel=1e-12, abs=0)


def test_step_at_73_ps_is_the_old_fixed_step():
    print(f"sweep step at a release tau of 73 ps: {metastability.step_for(73e-12):.6g} s")
    assert metastability.step_for(73e-12) == pytest.approx(1e-12, rel=1e-12, abs=0)


# Timeline placement from the code before pacing was added, printed with repr: delta, edge, window,
# prepare, then first, second, event, data time and stop
PLACEMENT = [
    (-72e-12, "rise", 3e-9, False, 2.0208333333333333e-10, 8.0625e-10, 1.4104166666666667e-09, 1.3384166666666667e-09, 4.5125e-09),
    (0.5e-9, "fall", 2e-9, False, 2.0208333333333333e-10, 8.0625e-10, 1.4104166666666667e-09, 1.910416666666667e-09, 3.5125e-09),
    (-1e-9, "rise", 3e-9, False, 2.0208333333333333e-10, 8.0625e-10, 1.80625e-09, 8.0625e-10, 4.9083333333333334e-09),
    (-0.3e-9, "fall", 1e-9, True, 2.0208333333333333e-10, 8.0625e-10, 2.1125e-09, 1.8124999999999999e-09, 3.2145833333333336e-09),
    (0.05e-9, "rise", 1e-9, True, 2.0208333333333333e-10, 8.0625e-10, 2.1125e-09, 2.1625e-09, 3.2145833333333336e-09),
]


@pytest.mark.parametrize("delta, edge, window, prepare, first, second, event, data_time, stop", PLACEMENT)
def test_timeline_at_pace_one_is_the_old_placement(delta, edge, window, prepare, first, second, event, data_time, stop):
    timeline = dff.Timeline(CELL, VDD, SLEW, SLEW, delta, edge, window, prepare=prepare, pace=1.0)
    placed = (timeline.first, timeline.second, timeline.event, timeline.data_time, timeline.stop)
    print(f"delta {delta:g} s, {edge}, prepare {prepare}: {placed}")
    assert placed == (first, second, event, data_time, stop)


def test_timeline_at_pace_one_keeps_the_old_corners():
    # clock and data corners of the prepared fall case above, from the same code
    timeline = dff.Timeline(CELL, VDD, SLEW, SLEW, -0.3e-9, "fall", 1e-9, prepare=True)
    assert timeline.clock == [(1e-10, 0.0), (3.0416666666666665e-10, 1.8), (7.041666666666667e-10, 1.8), (9.083333333333333e-10, 0.0),
                              (2.0104166666666665e-09, 0.0), (2.2145833333333333e-09, 1.8)]
    assert timeline.data == [(8.0625e-10, 0.0), (1.0104166666666666e-09, 1.8), (1.7104166666666665e-09, 1.8), (1.914583333333333e-09, 0.0)]


@pytest.mark.parametrize("prepare, settled", [(False, 0.4e-9), (True, 1.0e-9)])
def test_timeline_at_pace_three_spreads_the_settling_three_times(prepare, settled):
    # take the ramps out, so that only the lead, settle and gap times remain between the edges
    full = SLEW / benchmodule.RAMP_SHARE
    ramps = 1.5 * full if prepare else full
    placed = {}
    for pace in (1.0, 3.0):
        timeline = dff.Timeline(CELL, VDD, SLEW, SLEW, -72e-12, "rise", 1e-9, prepare=prepare, pace=pace)
        placed[pace] = (timeline.first - full / 2, timeline.second - timeline.first - full, timeline.event - timeline.second - ramps)
        print(f"pace {pace:g}: lead {placed[pace][0] * 1e12:.3f} ps, settles {placed[pace][1] * 1e12:.3f} and {placed[pace][2] * 1e12:.3f} ps")
    assert placed[1.0] == pytest.approx((0.1e-9, 0.4e-9, settled), rel=1e-12, abs=0)
    assert placed[3.0] == pytest.approx([3 * value for value in placed[1.0]], rel=1e-12, abs=0)


# a deep run on the wrong side reveals the noise floor
def test_wrong_side_run_raises_the_floor():
    wrong = 10 ** -15.25
    bench, sweep = measured(flip_band=(0.99 * wrong, 1.01 * wrong))
    kept = [point["tdc"] for point in sweep["points"]]
    below = [point["tdc"] for point in sweep["below_floor"]]
    print(f"wrong side at {sweep['wrong_side_tdc']:.3g} s, kept {len(kept)} points down to {min(kept):.3g} s, {len(below)} below")
    assert sweep["wrong_side_tdc"] == pytest.approx(wrong, rel=1e-12, abs=0)
    assert min(kept) >= metastability.FLOOR_MARGIN * wrong > max(below)
    assert len(below) == 7 and kept + below == [tdc for tdc in metastability.depths(sweep["noise_floor"]) if tdc > wrong]
    assert sweep["convergence"]["passed"]


def test_no_wrong_side_keeps_every_point(baseline):
    _, sweep = baseline
    assert sweep["wrong_side_tdc"] is None and sweep["below_floor"] == []


def test_wrong_side_near_the_top_leaves_too_few_points():
    with pytest.raises(SimulationError, match=r"timed 0 points.*a run at Tdc 1e-11 s on the wrong side") as raised:
        measured(flip_band=(0.99e-11, 1.01e-11))
    print(raised.value)


SLOW_TAU = 4.775e-9


def planned_half_step(release_tau, pace=1.0):
    """Steps that a half-step convergence run of the stand-in plans, with the data-edge window at its full width."""
    bench = StandIn()
    bench.pace = pace
    sweep = metastability.Sweep(bench, "rise", SLEW, SLEW, LOAD, 3e-9 * pace, metastability.step_for(release_tau))
    sweep.window = metastability.nominal(sweep, SETUP, "count").q + metastability.WINDOW_TAUS * release_tau
    timeline = sweep.timeline(-SETUP)
    windows = timeline.windows(sweep.capture, metastability.data_window(-SETUP, -SETUP + metastability.BRACKET))
    return benchmodule.StepRule(sweep.maxstep / 2, sweep.edge_step / 2, windows).planned(timeline.stop)


@pytest.mark.parametrize("spare, refused", [(-1, True), (0, False)], ids=["one step past the budget", "at the budget"])
def test_sweep_whose_half_step_runs_pass_the_budget_is_refused_after_the_nominal_run(monkeypatch, spare, refused):
    """At a release tau of 4.775 ns a half-step run plans 30 taus at tau/146, 4,380 steps, plus the windows at 7.66 ps."""
    planned = planned_half_step(SLOW_TAU)
    print(f"a half-step run plans {planned} steps")
    assert 4380 < planned < 4380 + 600
    budget = planned + spare
    monkeypatch.setattr(benchmodule, "STEP_BUDGET", budget)
    bench = StandIn()
    if refused:
        with pytest.raises(benchmodule.StepBudget, match=f"{CELL.name} at tt_025C_1v80, rise data: a run of the convergence "
                                                         f"check at half the step: the step rule plans {planned} steps .* above the budget of {budget}"):
            metastability.measure(bench, "rise", SLEW, SLEW, LOAD, SETUP, SLOW_TAU)
        assert bench.runs == 1
    else:
        result = metastability.measure(bench, "rise", SLEW, SLEW, LOAD, SETUP, SLOW_TAU)
        assert result["maxstep"] == pytest.approx(SLOW_TAU / 73)


def test_half_step_count_does_not_grow_with_the_release_tau():
    # the hover steps at tau/73 with no cap, so every point whose hover step is above the edge step plans the same
    counts = [planned_half_step(tau) for tau in (SLOW_TAU, 33e-9, 147e-9)]
    print(f"half-step runs plan {counts} steps at release taus of 4.775 ns, 33 ns and 147 ns")
    assert max(counts) - min(counts) < 0.05 * min(counts)


# one data-edge window from the narrowed bracket on
def stages_and_windows(monkeypatch):
    seen = []
    outcome = metastability.Sweep.outcome

    def recording(sweep, delta, stage):
        seen.append((stage, sweep.data_span))
        return outcome(sweep, delta, stage)

    monkeypatch.setattr(metastability.Sweep, "outcome", recording)
    return seen


def test_every_run_after_the_bracket_steps_on_one_window(monkeypatch):
    seen = stages_and_windows(monkeypatch)
    bench, result = measured()
    first = [stage for stage, _ in seen].index("bracket under the data-edge window")
    spans = {span for _, span in seen[first:]}
    print(f"{len(seen)} runs, {len(seen) - first} on the window {spans}")
    assert spans == {tuple(result["data_window"])}
    assert all(span is None for _, span in seen[:first])
    early, late = result["data_window"]
    assert early < result["boundary"] < late
    assert late - early <= metastability.BRACKET + 2 * metastability.DEEPEST


def test_window_at_a_high_pace_is_fixed_on_a_20_ps_bracket(monkeypatch):
    """At tt_n40C_1v00 (release tau 997 ns, pace 9970) a coarse step is 199 ns; the window is fixed only once the bracket is 20 ps."""
    seen = stages_and_windows(monkeypatch)
    bench = StandIn()
    bench.pace = benchmodule.pace(997e-9)
    result = metastability.measure(bench, "rise", SLEW, SLEW, LOAD, SETUP, 997e-9)
    early, late = result["data_window"]
    narrowing = result["runs"]["narrowing"]
    print(f"pace {bench.pace:.0f}: {narrowing} narrowing runs, window {early * 1e12:.3f} to {late * 1e12:.3f} ps, "
          f"{(late - early) * 1e12:.3f} ps wide, {result['steps']} steps")
    # 199.4 ns halved 14 times is 12.2 ps
    assert narrowing == 14
    assert late - early <= metastability.BRACKET + 2 * metastability.DEEPEST
    assert early < BOUNDARY < late
    assert planned_half_step(997e-9, pace=bench.pace) <= benchmodule.STEP_BUDGET
    assert {span for stage, span in seen if stage == "coarse sweep" or stage == "bracket narrowing"} == {None}


class Threshold:
    """Sweep stand-in that captures while delta lies before a boundary, with the window it was given."""

    def __init__(self, boundary, moved=None):
        self.bench = types.SimpleNamespace(pace=1.0, cell=CELL, point="tt_025C_1v80")
        self.edge, self.data_span, self.boundary, self.moved = "rise", None, boundary, moved
        self.deltas = []

    def outcome(self, delta, stage):
        self.deltas.append(delta)
        boundary = self.moved if self.moved is not None and self.data_span is not None else self.boundary
        return metastability.Outcome(delta < boundary, None, None)


@pytest.mark.parametrize("width, narrowed", [(20e-12 * 2 ** 39 * 0.999, True), (20e-12 * 2 ** 39 * 1.001, False)],
                         ids=["39 halvings", "just past 39 halvings"])
def test_narrowing_is_bounded_by_count(width, narrowed):
    sweep = Threshold(width / 3)
    if narrowed:
        capture, miss = metastability.narrow(sweep, 0.0, width)
        print(f"narrowed {width:.4g} s to {miss - capture:.4g} s in {len(sweep.deltas)} runs")
        assert miss - capture <= metastability.BRACKET and capture < width / 3 <= miss
        assert len(sweep.deltas) == 39
    else:
        with pytest.raises(SimulationError, match="still wider than 2e-11 s after 40 halvings"):
            metastability.narrow(sweep, 0.0, width)
        assert len(sweep.deltas) == 40


def test_narrow_bracket_is_left_as_it_is():
    sweep = Threshold(5e-12)
    assert metastability.narrow(sweep, 0.0, 20e-12) == (0.0, 20e-12)
    assert sweep.deltas == []


@pytest.mark.parametrize("moved, end", [(-1e-12, "lost at its early end, lost at its late end"),
                                        (21e-12, "captured at its early end, captured at its late end")])
def test_bracket_that_no_longer_holds_under_the_window_fails(moved, end):
    sweep = Threshold(5e-12, moved=moved)
    with pytest.raises(SimulationError, match=f"under the data-edge window the bracket 0 to 2e-11 s no longer holds the boundary: {end}"):
        metastability.fix_window(sweep, 0.0, 20e-12)
    assert sweep.data_span == (0.0 - metastability.DEEPEST, 20e-12 + metastability.DEEPEST)


def test_bracket_that_holds_seeds_the_bisection():
    sweep = Threshold(5e-12, moved=6e-12)
    early, late = metastability.fix_window(sweep, 0.0, 20e-12)
    assert early.captured and not late.captured and sweep.deltas == [0.0, 20e-12]
