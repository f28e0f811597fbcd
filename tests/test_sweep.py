# Metastability sweep on a stand-in testbench
import math
import re

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import bench as benchmodule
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
    swing through 50% and come back, at distances from the boundary inside
    glitch_range only, with its edges moved by miss_shift. The shape "early"
    switches the captured output before the event, where no crossing is timed.
    Deep-sweep runs at a distance inside flip_band land on the other side, as
    the simulator's own noise would make them.
    """

    def __init__(self, boundary=BOUNDARY, shape="clean", shift=0.0, stretch=0.0, glitch_range=(0.0, math.inf), miss_shift=0.0, flip_band=None):
        self.cell, self.vdd, self.load = CELL, VDD, None
        self.pace, self.point = 1.0, "tt_025C_1v80"
        self.boundary, self.shape, self.shift, self.stretch = boundary, shape, shift, stretch
        self.glitch_range, self.miss_shift, self.flip_band = glitch_range, miss_shift, flip_band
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
        half = maxstep < 0.75 * metastability.step_for(RELEASE_TAU)
        boundary = self.boundary + (self.shift if half else 0.0)
        captured = delta < boundary
        distance = abs(boundary - delta)
        if self.flip_band and "deep sweep" in stimulus and self.flip_band[0] <= distance < self.flip_band[1]:
            captured = not captured
        moment = event + self.delay(max(distance, 1e-30), half)
        if captured:
            levels = [old, new, old, new] if self.shape == "bounce" else [old, new]
            if self.shape == "early":
                moment = event - GAP
        else:
            glitch = self.shape == "glitch" and self.glitch_range[0] <= distance < self.glitch_range[1]
            levels = [old, new, old] if glitch else [old]
            moment += self.miss_shift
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
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))
    captured, time = sweep.outcome(-SETUP, "bounce")
    expected = bench.delay(BOUNDARY + SETUP) + 2 * GAP
    print(f"{edge} output switching three times, last crossing {time * 1e12:.3f} ps after the event")
    assert captured
    assert time == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_outcome_of_a_glitch_on_the_miss_side(edge):
    bench = StandIn(shape="glitch")
    sweep = metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))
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
    # The widest bracket reaches the agreement bound, 1.02 ps at this boundary.
    # A move past the limit therefore fails the bracket before the boundary check.
    print("half-step boundary 1.5 ps later")
    with pytest.raises(SimulationError, match="at half the time step"):
        measured(shift=1.5e-12)


# side choice at the shallowest Tdc
def sweep_on(bench, edge="rise"):
    return metastability.Sweep(bench, edge, SLEW, SLEW, LOAD, window=3e-9, maxstep=metastability.step_for(RELEASE_TAU))


def test_late_glitch_near_the_boundary_leaves_the_capture_side():
    # the missed output dips and returns only within 10 fs of the boundary, past the captured output's edge
    bench, result = measured(shape="glitch", glitch_range=(0.0, 1e-14))
    print(f"last bisection runs: capture {result['capture_time'] * 1e12:.3f} ps, miss {result['miss_time'] * 1e12:.3f} ps; "
          f"side runs {result['side_times']}")
    assert metastability.late_side(result["capture_time"], result["miss_time"]) == "miss"
    assert result["side"] == "capture"
    assert result["side_times"]["miss"] is None
    assert result["side_times"]["capture"] == pytest.approx(bench.delay(metastability.DEEPEST), rel=1e-9, abs=0)
    assert not result["absent"] and result["convergence"]["passed"]


@pytest.mark.parametrize("miss_shift, side", [(0.0, "miss"), (-2 * GAP, "capture")])
def test_side_with_the_later_crossing_at_the_shallowest_tdc(miss_shift, side):
    # the missed output returns GAP after the captured output's edge, or GAP before it
    bench = StandIn(shape="glitch", miss_shift=miss_shift)
    chosen, times = metastability.choose_side(sweep_on(bench), BOUNDARY)
    capture = bench.delay(metastability.DEEPEST)
    print(f"capture side {times['capture'] * 1e12:.3f} ps, miss side {times['miss'] * 1e12:.3f} ps, chose {chosen}")
    assert chosen == side
    assert times["capture"] == pytest.approx(capture, abs=1e-15)
    assert times["miss"] == pytest.approx(capture + GAP + miss_shift, abs=1e-15)
    assert bench.deltas == pytest.approx([BOUNDARY - metastability.DEEPEST, BOUNDARY + metastability.DEEPEST], abs=1e-21)


def test_sweep_on_the_miss_side_starts_from_the_side_run():
    bench, result = measured(shape="glitch")
    tdc = [point["tdc"] for point in result["points"]]
    print(f"miss side chosen, {len(tdc)} points from {tdc[0]:g} to {tdc[-1]:g} s")
    assert result["side"] == "miss" and not result["absent"]
    assert tdc == metastability.depths(result["noise_floor"])
    assert result["points"][0]["time"] == result["side_times"]["miss"]
    assert result["runs"]["deep"] == len(tdc) + 1
    for point in result["points"]:
        distance = result["boundary"] + point["tdc"] - BOUNDARY
        assert point["time"] == pytest.approx(bench.delay(distance) + GAP, rel=1e-9, abs=0)


@pytest.mark.parametrize("moved, side, verb", [(2 * metastability.DEEPEST, "capture", "lost"),
                                               (-2 * metastability.DEEPEST, "miss", "kept")])
def test_side_run_on_the_wrong_side_fails(moved, side, verb):
    # hand choose_side a boundary 200 ps off, so that one side run lands across the true one
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: the run 1e-10 s on the {side} side .* {verb} the new value"):
        metastability.choose_side(sweep_on(StandIn()), BOUNDARY + moved)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_neither_side_crossing_fails_with_the_cell_point_and_edge(edge):
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, {edge} data: neither side .* at Tdc 1e-10 s"):
        metastability.choose_side(sweep_on(StandIn(shape="early"), edge), BOUNDARY)


# timed points of the deep sweep
def test_miss_side_without_any_crossing_fails_with_the_cell_point_and_edge(monkeypatch):
    # force the miss side, whose clean output never crosses, as the old rule could
    chosen = metastability.choose_side
    monkeypatch.setattr(metastability, "choose_side", lambda sweep, boundary: ("miss", chosen(sweep, boundary)[1]))
    with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: the deep sweep on the miss side timed 0 points"):
        measured()


@pytest.mark.parametrize("reach, timed", [(4e-11, 2), (2.5e-11, 3)])
def test_least_timed_points_on_the_miss_side(reach, timed):
    # the missed output glitches only from reach outwards, past the first two or three Tdc of 100, 56, 32 and 18 ps
    options = {"shape": "glitch", "glitch_range": (reach, math.inf)}
    print(f"glitches from {reach * 1e12:g} ps, {timed} timed points")
    if timed < metastability.CONVERGENCE_POINTS:
        with pytest.raises(SimulationError, match=f"{CELL.name} at tt_025C_1v80, rise data: .*timed {timed} points, fewer than the 3"):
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
    timeline = benchmodule.Timeline(CELL, VDD, SLEW, SLEW, delta, edge, window, prepare=prepare, pace=1.0)
    placed = (timeline.first, timeline.second, timeline.event, timeline.data_time, timeline.stop)
    print(f"delta {delta:g} s, {edge}, prepare {prepare}: {placed}")
    assert placed == (first, second, event, data_time, stop)


def test_timeline_at_pace_one_keeps_the_old_corners():
    # clock and data corners of the prepared fall case above, from the same code
    timeline = benchmodule.Timeline(CELL, VDD, SLEW, SLEW, -0.3e-9, "fall", 1e-9, prepare=True)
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
        timeline = benchmodule.Timeline(CELL, VDD, SLEW, SLEW, -72e-12, "rise", 1e-9, prepare=prepare, pace=pace)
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
