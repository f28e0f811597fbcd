# Measurement logic on synthetic waveforms
import math

import numpy as np
import pytest

from oxsyncsheet.measure import bench, constraints, metastability, release, tables
from oxsyncsheet.ngspice import MissingCrossing, SimulationError

VDD = 1.8


class Stub:
    """The parts of a timeline that the pass tests read."""

    def __init__(self, old, new, event=1e-9, stored=None):
        self.old, self.new, self.event, self.vdd = old, new, event, VDD
        self.stored = new if stored is None else stored


def edge_wave(moment, start, end, slew=50e-12, stop=3e-9):
    time = np.linspace(0, stop, 30001)
    full = slew / 0.6
    volts = np.interp(time, [moment - full / 2, moment + full / 2], [start, end])
    return time, volts


# crossings
def test_declared_missing_crossing_is_an_outcome():
    time, volts = edge_wave(1e-9, 0, 0.5)
    print("a wave that never reaches half the supply")
    assert bench.crossing(time, volts, 0.9, 1, 0, "capture test", may_lack=True) is None


def test_undeclared_missing_crossing_raises():
    time, volts = edge_wave(1e-9, 0, 0.5)
    with pytest.raises(MissingCrossing, match="table run: no rising crossing"):
        bench.crossing(time, volts, 0.9, 1, 0, "table run")


def test_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 0.0, 1.8])
    assert bench.crossing(time, volts, 0.9, 1, 0, "interpolation") == pytest.approx(1.5e-9, rel=1e-9, abs=0)


# setup push-out limit
@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False)])
def test_setup_push_out_limit(factor, passes):
    nominal = 300e-12
    timeline = Stub(0.0, VDD)
    time, volts = edge_wave(timeline.event + factor * nominal, 0, VDD)
    print(f"output at {factor} times the nominal delay")
    assert constraints.stores(time, volts, timeline, nominal, "setup") is passes


def test_setup_fails_when_output_returns():
    timeline = Stub(0.0, VDD)
    time, up = edge_wave(1.2e-9, 0, VDD)
    _, down = edge_wave(2e-9, 0, VDD)
    assert not constraints.stores(time, up - down, timeline, 300e-12, "setup")


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False)])
def test_hold_push_out_limit(factor, passes):
    nominal = 280e-12
    timeline = Stub(VDD, 0.0, stored=VDD)
    time, volts = edge_wave(timeline.event + factor * nominal, 0, VDD)
    print(f"old value stored at {factor} times the nominal delay")
    assert constraints.stores(time, volts, timeline, nominal, "hold") is passes


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False)])
def test_stored_value_must_settle_within_the_glitch_limit(level, passes):
    timeline = Stub(VDD, 0.0, stored=VDD)
    time, volts = edge_wave(timeline.event + 300e-12, 0, VDD * (1 - level))
    assert constraints.stores(time, volts, timeline, 300e-12, "hold") is passes


# bisection of constraints
def test_bisection_finds_threshold_to_resolution():
    threshold = 123.4e-12
    value, runs = constraints.bisect(lambda x: x >= threshold, (-0.5e-9, 0.5e-9), "setup")
    print(f"threshold found at {value * 1e12:.3f} ps in {runs} runs")
    assert threshold <= value <= threshold + constraints.RESOLUTION
    assert runs <= 12


def test_seeded_bracket_widens_when_it_does_not_hold():
    threshold = 80e-12
    value, runs = constraints.bisect(lambda x: x >= threshold, (20e-12, 40e-12), "hold")
    assert threshold <= value <= threshold + constraints.RESOLUTION
    print(f"widened and found {value * 1e12:.3f} ps in {runs} runs")
    assert runs <= 12


def test_bracket_that_never_holds_raises():
    with pytest.raises(SimulationError, match="no bracket holds"):
        constraints.bisect(lambda x: False, (0, 1e-12), "setup")


def test_snake_moves_to_neighbours():
    order = list(constraints.snake(3, 3))
    assert len(set(order)) == 9
    for (row, column), (next_row, next_column) in zip(order, order[1:]):
        assert abs(row - next_row) + abs(column - next_column) == 1


# metastability
@pytest.mark.parametrize("capture, miss, side", [
    (1.4e-9, 0.9e-9, "capture"), (0.9e-9, 1.4e-9, "miss"), (1.0e-9, None, "capture"), (None, 1.0e-9, "miss")])
def test_late_side_in_both_orders(capture, miss, side):
    assert metastability.late_side(capture, miss) == side


def test_late_side_tie_goes_to_capture():
    assert metastability.late_side(1.2e-9, 1.2e-9) == "capture"


class Outcomes:
    """A sweep that answers every run with one fixed outcome."""

    def __init__(self, captured, master, q):
        self.run, self.edge = metastability.Outcome(captured, master, q), "rise"
        cell = type("Cell", (), {"name": "sky130_fd_sc_hd__dfxtp_1"})
        self.bench = type("Bench", (), {"cell": cell, "point": "tt_025C_1v80"})

    def near(self, boundary):
        pass

    def outcome(self, delta, stage):
        return self.run


@pytest.mark.parametrize("captured, master, q, side", [
    (True, 1.1e-9, 1.4e-9, "capture"), (False, 1.3e-9, 1.6e-9, "miss"),
    (False, 1.3e-9, None, "miss"), (True, -2e-12, 0.3e-9, "capture")])
def test_point_on_its_side(captured, master, q, side):
    print(f"{side} side: master {master}, Q {q}")
    run = metastability.point(Outcomes(captured, master, q), -50e-12, side, 1e-15, "deep sweep")
    assert run == (captured, master, q)
    assert (run.master, run.q) == (master, q)


@pytest.mark.parametrize("captured, master, q, side, message", [
    (True, None, 1.4e-9, "capture", "master latch does not cross half the supply at Tdc 1e-15 s on the capture side"),
    (False, None, None, "miss", "master latch does not cross half the supply at Tdc 1e-15 s on the miss side"),
    (False, 1.3e-9, 1.6e-9, "capture", "wrong side"), (True, 1.1e-9, 1.4e-9, "miss", "wrong side")])
def test_point_that_fails(captured, master, q, side, message):
    with pytest.raises(SimulationError, match=message):
        metastability.point(Outcomes(captured, master, q), -50e-12, side, 1e-15, "deep sweep")


def test_late_side_without_any_crossing_raises():
    with pytest.raises(SimulationError):
        metastability.late_side(None, None)


class FakeSweep:
    """Capture boundary at a fixed arrival, master time growing as the log of the distance, Q 200 ps after it."""

    def __init__(self, boundary, tau=70e-12, miss_master=True):
        self.boundary, self.tau, self.miss_master, self.runs = boundary, tau, miss_master, 0
        self.bench = type("Bench", (), {"cell": type("Cell", (), {"name": "fake"}), "point": "tt_025C_1v80"})()
        self.edge = "rise"

    def master(self, delta):
        distance = max(abs(delta - self.boundary), 1e-30)
        start = 300e-12 if delta < self.boundary else 250e-12
        return start - self.tau * math.log(distance / 1e-12)

    def outcome(self, delta, stage):
        self.runs += 1
        captured = delta < self.boundary
        if not captured and not self.miss_master:
            return metastability.Outcome(False, None, None)
        master = self.master(delta)
        return metastability.Outcome(captured, master, master + 200e-12)


@pytest.mark.parametrize("miss_master", [True, False])
def test_bisection_reaches_the_floor(miss_master):
    sweep = FakeSweep(-51.234567e-12, miss_master=miss_master)
    low, high, capture_time, miss_time = metastability.bisect(sweep, -60e-12, -40e-12, "bisection")
    print(f"bracket {high - low:.3g} s after {sweep.runs} runs, master {capture_time} s and {miss_time} s at its ends")
    assert high - low <= metastability.FLOOR
    assert low < sweep.boundary <= high
    assert capture_time == sweep.master(low) and capture_time > 1e-9
    assert miss_time == (sweep.master(high) if miss_master else None)


def test_depths_stop_a_hundred_times_above_the_floor():
    values = metastability.depths(1e-19)
    assert values[0] == pytest.approx(1e-10, rel=1e-9, abs=0)
    assert values[-1] == pytest.approx(1e-17, rel=1e-9, abs=0)
    assert len(values) == 29


@pytest.mark.parametrize("second, agrees", [
    (100e-12 * 1.0199, True), (100e-12 * 1.0201, False),
    (10e-12 + 0.99e-12, True), (10e-12 + 1.01e-12, False)])
def test_convergence_agreement_limit(second, agrees):
    first = 100e-12 if second > 50e-12 else 10e-12
    assert metastability.agree(first, second) is agrees


def test_convergence_agreement_floor_is_inclusive():
    # a difference of exactly 1 ps agrees, one a float step more does not
    assert metastability.agree(0.0, 1e-12)
    assert not metastability.agree(0.0, np.nextafter(1e-12, 1.0))


def test_inverse_slope_by_hand():
    # Q is given twice the master's slope, so a slope taken on Q is caught
    tau = 70e-12
    points = [{"tdc": tdc, "master": 1e-9 - tau * math.log(tdc / 1e-12), "q": 1.2e-9 - 2 * tau * math.log(tdc / 1e-12)}
              for tdc in (1e-16, 5.6e-17, 3.2e-17)]
    assert metastability.inverse_slope(points) == pytest.approx(tau, rel=1e-9, abs=0)


# latch release
def test_release_slope_by_hand():
    tau = 72e-12
    time = np.linspace(0, 3e-9, 6001)
    difference = np.where(time > release.RELEASE_AT, 1e-3 * np.exp((time - release.RELEASE_AT) / tau), 1e-3)
    found, times, magnitudes = release.slope_tau(time, np.minimum(difference, 1.0), "release")
    print(f"tau {found * 1e12:.3f} ps from {len(times)} samples")
    assert found == pytest.approx(tau, rel=1e-6, abs=0)
    assert magnitudes.min() >= 5e-3 and magnitudes.max() <= 0.1


def test_release_that_does_not_diverge_raises():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(SimulationError, match="never rises above"):
        release.slope_tau(time, np.full_like(time, 1e-3), "release")


def test_release_that_comes_back_raises():
    time = np.linspace(0, 3e-9, 3001)
    difference = 0.05 + 0.2 * np.sin((time - 1e-9) / 0.3e-9)
    with pytest.raises(SimulationError):
        release.slope_tau(time, difference, "release")


# latch check
def test_latch_check_accepts_cross_coupled_pair():
    assert bench.check_latch("tests/cases/latch_cell.spice", "oxs_test_latch", ["n1", "n2"])


@pytest.mark.parametrize("pair, message", [(["n2", "n3"], "no latch"), (["n1", "nx"], "not in the netlist")])
def test_latch_check_refuses(pair, message):
    with pytest.raises(SimulationError, match=message):
        bench.check_latch("tests/cases/latch_cell.spice", "oxs_test_latch", pair)


def test_probe_netlist_adds_ports(tmp_path):
    path, name = bench.probe_netlist("tests/cases/latch_cell.spice", "oxs_test_latch", ["n1", "n2"], tmp_path)
    text = path.read_text()
    assert f".subckt {name} IN VGND VNB VPB VPWR OUT n1 n2" in text
    assert f".ends {name}" in text


# table refinement
@pytest.mark.parametrize("offset_ps, misses", [(0.99, False), (1.01, True)])
def test_refinement_bound(offset_ps, misses):
    left = {name: 20e-12 for name in tables.NAMES}
    right = {name: 20e-12 for name in tables.NAMES}
    measured = dict(left, cell_rise=20e-12 + offset_ps * 1e-12)
    assert bool(tables.interpolation_misses(measured, left, right, 0.5)) is misses


def test_ramp_slew_is_twenty_to_eighty():
    (start, low), (end, high) = bench.ramp(1e-9, 60e-12, 0.0, VDD)
    twenty = start + 0.2 * (end - start)
    eighty = start + 0.8 * (end - start)
    assert eighty - twenty == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert (start + end) / 2 == pytest.approx(1e-9, rel=1e-9, abs=0)
