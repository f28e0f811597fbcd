# Latch release on a recorded run
import json
import math
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import release
from oxsyncsheet.ngspice import SimulationError

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "release_dfxtp_1_master.json").read_text())


class RecordedSession:
    """Answers the release bench's alters and runs from the recorded case."""

    def __init__(self, swap=False, current_shift=0.0):
        self.values = {}
        self.swap, self.current_shift = swap, current_shift
        self.runs = []

    def alter(self, target, value):
        self.values[target] = value


class RecordedBench:
    def __init__(self, **options):
        self.cell = cells.cell(CASE["cell"])
        self.vdd = CASE["vdd"]
        self.pace = 1.0
        self.latches = {"master": CASE["nodes"]}
        self.session = RecordedSession(**options)
        rows = np.array(CASE["current"]["rows"])
        self.offsets, self.current, self.node_a, self.node_b = rows.T

    def run(self, analysis, stimulus, vectors, kind):
        session = self.session
        session.runs.append(analysis)
        switch = session.values["@vopen_master[pwl]"]
        clock = session.values["@vclock[pwl]"]
        offset = session.values["voffset_master"]
        closing = CASE["hold_closed"] * self.vdd
        if clock[1::2] != [closing] * (len(clock) // 2):
            raise SimulationError(f"the recorded case holds the clock at {closing} V, not {clock[1::2]}")

        # operating point with the switch closed
        if analysis == "op":
            if switch[1::2] != [1.0] * (len(switch) // 2):
                raise SimulationError(f"the recorded current needs the switch closed for the whole run, not {switch}")
            current = np.interp(offset, self.offsets, self.current) + session.current_shift
            return {"voffset_master#branch": np.array([current]), "v(master_a)": np.array([np.interp(offset, self.offsets, self.node_a)]),
                    "v(master_b)": np.array([np.interp(offset, self.offsets, self.node_b)])}

        # release transient on the side of the displaced offset
        if switch[3] != 1.0 or switch[5] != 0.0 or switch[2] != CASE["release_at"]:
            raise SimulationError(f"the recorded release opens the switch at {CASE['release_at']} s, not {switch}")
        name = "plus" if offset > CASE["equilibrium"]["offset"] else "minus"
        if session.swap:
            name = {"plus": "minus", "minus": "plus"}[name]
        trace = CASE["transients"][name]
        return {"time": np.array(trace["time"]), "v(master_a)": np.array(trace["a"]), "v(master_b)": np.array(trace["b"])}


def test_equilibrium_from_recorded_current():
    bench = RecordedBench()
    offset, node_a, node_b = release.equilibrium(bench, "master")
    print(f"equilibrium at {offset * 1e3:.4f} mV, run found {CASE['equilibrium']['offset'] * 1e3:.4f} mV")
    assert offset == pytest.approx(CASE["equilibrium"]["offset"], abs=2 * release.OFFSET_RESOLUTION)
    assert node_a - node_b == pytest.approx(offset, abs=1e-4)
    assert len(bench.session.runs) <= 2 + release.SEARCH_LIMIT + 1


def test_search_holds_the_switch_closed_and_the_clock_closing():
    bench = RecordedBench()
    release.equilibrium(bench, "master")
    switch = bench.session.values["@vopen_master[pwl]"]
    clock = bench.session.values["@vclock[pwl]"]
    print(f"switch {switch}, clock {clock}")
    assert switch[1::2] == [1.0, 1.0]
    assert clock[1::2] == [CASE["hold_closed"] * CASE["vdd"]] * 2


def test_current_of_one_sign_has_no_equilibrium():
    bench = RecordedBench(current_shift=1e-3)
    with pytest.raises(SimulationError, match="keeps its sign"):
        release.equilibrium(bench, "master")


@pytest.mark.parametrize("swap", [False, True])
def test_release_reports_the_larger_tau_in_both_orders(swap):
    bench = RecordedBench(swap=swap)
    result = release.measure(bench, "master")
    plus, minus = (CASE["transients"][name]["tau_full_resolution"] for name in ("plus", "minus"))
    if swap:
        plus, minus = minus, plus
    print(f"plus {result['plus']['tau'] * 1e12:.3f} ps, minus {result['minus']['tau'] * 1e12:.3f} ps, reported {result['tau'] * 1e12:.3f} ps")
    assert result["plus"]["tau"] == pytest.approx(plus, rel=5e-3, abs=0)
    assert result["minus"]["tau"] == pytest.approx(minus, rel=5e-3, abs=0)
    assert result["tau"] == pytest.approx(max(plus, minus), rel=5e-3, abs=0)
    assert bench.session.values["voffset_master"] == 0.0


def test_release_tau_by_hand_from_two_samples():
    # take ln|dV| at the samples nearest 10 mV and 50 mV of the plus trace
    trace = CASE["transients"]["plus"]
    time = np.array(trace["time"])
    difference = np.abs(np.array(trace["a"]) - np.array(trace["b"]) - CASE["equilibrium"]["offset"])
    after = time > CASE["release_at"]
    first = np.flatnonzero(after & (difference >= 10e-3))[0]
    second = np.flatnonzero(after & (difference >= 50e-3))[0]
    hand = (time[second] - time[first]) / math.log(difference[second] / difference[first])

    result = release.measure(RecordedBench(), "master")
    print(f"tau by hand {hand * 1e12:.3f} ps, by the fit {result['plus']['tau'] * 1e12:.3f} ps")
    assert result["plus"]["tau"] == pytest.approx(hand, rel=0.02, abs=0)


def test_difference_takes_off_the_equilibrium_offset():
    result = release.measure(RecordedBench(), "master")
    first = result["plus"]["dv"][0]
    print(f"first fitted |dV| {first * 1e3:.3f} mV at offset {result['offset'] * 1e3:.3f} mV")
    assert release.FIT_RANGE[0] <= first < 1.5 * release.FIT_RANGE[0]


# least number of fitted samples, and the fit range's own ends
def samples(count, first=6e-3):
    magnitude = [1e-3] + [first * 2 ** index for index in range(count)] + [0.5]
    time = [0.5e-9] + [1.1e-9 + 0.1e-9 * index for index in range(count)] + [1.1e-9 + 0.1e-9 * count]
    return np.array(time), np.array(magnitude)


@pytest.mark.parametrize("first", [6e-3, release.FIT_RANGE[0], release.FIT_RANGE[1] / 16])
def test_five_samples_in_the_fit_range_are_enough(first):
    # the second and third cases put a sample on each end of the range
    time, magnitude = samples(5, first)
    tau, times, _ = release.slope_tau(time, magnitude, "five samples")
    print(f"tau {tau * 1e12:.2f} ps from {len(times)} samples between {magnitude[1]:g} and {magnitude[5]:g} V")
    assert len(times) == 5
    assert tau == pytest.approx(0.1e-9 / math.log(2), rel=1e-9, abs=0)


def test_four_samples_in_the_fit_range_are_too_few():
    time, magnitude = samples(4)
    with pytest.raises(SimulationError, match="only 4 samples"):
        release.slope_tau(time, magnitude, "four samples")


def test_garbled_trace_fails():
    time = np.linspace(0, 3e-9, 3001)
    difference = np.full_like(time, np.nan)
    with pytest.raises(SimulationError, match="never rises above"):
        release.slope_tau(time, difference, "garbled trace")


def test_trace_that_stays_inside_the_fit_range_fails():
    # a latch that never diverges but sits at 20 mV would give polyfit a slope of rounding size
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(SimulationError, match="never rises above"):
        tau, _, _ = release.slope_tau(time, np.full_like(time, 20e-3), "flat trace")
        print(f"flat trace gave tau {tau:.3g} s")


# span doubling on a slow latch
class GrowingBench:
    """Stand-in latch whose node difference grows as 1 mV exp(t / tau) from the release, up to the supply.

    The switch current is linear in the offset with its zero at EQUILIBRIUM, so
    that the offset search ends there. A tau of None holds |dV| at 1 mV. The
    search stops within 1 uV of the equilibrium, up to 2e-4 of the smallest
    fitted |dV|, so tau is compared to 1e-3.
    """

    EQUILIBRIUM = 0.0111

    def __init__(self, tau):
        self.cell = cells.cell("sky130_fd_sc_hd__dfxtp_1")
        self.vdd = 1.8
        self.pace = 1.0
        self.latches = {"master": ["a", "b"]}
        self.session = RecordedSession()
        self.tau = tau

    def run(self, analysis, stimulus, vectors, kind):
        session = self.session
        session.runs.append(analysis)
        offset = session.values["voffset_master"]

        # operating point with the switch closed
        if analysis == "op":
            return {"voffset_master#branch": np.array([1e-6 * (offset - self.EQUILIBRIUM)]),
                    "v(master_a)": np.array([0.9 + offset / 2]), "v(master_b)": np.array([0.9 - offset / 2])}

        # release transient sampled at the maximum step, with the switch held open up to the stop time
        words = analysis.split()
        stop, maxstep = float(words[2]), float(words[4])
        switch = session.values["@vopen_master[pwl]"]
        if abs(switch[-2] - stop) > 1e-6 * stop:
            raise SimulationError(f"the switch source ends at {switch[-2]} s, the run at {stop} s")
        time = np.append(np.arange(0.0, stop, maxstep), stop)
        sign = 1.0 if offset > self.EQUILIBRIUM else -1.0
        growth = np.ones_like(time) if self.tau is None else np.exp(np.clip(time - release.RELEASE_AT, 0.0, None) / self.tau)
        difference = sign * np.minimum(release.DISPLACEMENT * growth, self.vdd)
        return {"time": time, "v(master_a)": self.EQUILIBRIUM + difference, "v(master_b)": np.zeros_like(time)}

    def transients(self):
        return [analysis for analysis in self.session.runs if analysis.startswith("tran")]


def test_slow_latch_doubles_the_span_and_the_step():
    # 100 mV is reached 2 ns ln 100 = 9.21 ns after the release, past the 4 and 8 ns spans
    bench = GrowingBench(2e-9)
    result = release.measure(bench, "master")
    print(f"tau {result['tau'] * 1e9:.6f} ns over a span of {result['plus']['span'] * 1e9:g} ns after {bench.transients()}")
    assert bench.transients() == ["tran 1e-12 5e-09 0 1e-12", "tran 1e-12 9e-09 0 2e-12", "tran 1e-12 1.7e-08 0 4e-12"] * 2
    for name in ("plus", "minus"):
        assert result[name]["span"] == 16e-9
        assert result[name]["maxstep"] == 4e-12
        assert result[name]["tau"] == pytest.approx(2e-9, rel=1e-3, abs=0)
    assert result["tau"] == pytest.approx(2e-9, rel=1e-3, abs=0)


def spans():
    return [release.SPAN * 2 ** count for count in range(release.SPAN_DOUBLINGS + 1)]


@pytest.mark.parametrize("doublings, reach", [(0, 0.9), (1, 1.1), (release.SPAN_DOUBLINGS, 0.9 * 2 ** release.SPAN_DOUBLINGS)])
def test_span_that_first_reaches_100_mv(doublings, reach):
    # reach is the time from the release to 100 mV, in first spans
    tau = reach * release.SPAN / math.log(release.FIT_RANGE[1] / release.DISPLACEMENT)
    bench = GrowingBench(tau)
    result = release.measure(bench, "master")
    span = release.SPAN * 2 ** doublings
    print(f"100 mV at {reach * release.SPAN * 1e9:.4g} ns, span {result['plus']['span'] * 1e9:g} ns after {len(bench.transients()) // 2} runs per side")
    assert len(bench.transients()) == 2 * (doublings + 1)
    assert result["plus"]["span"] == span and result["minus"]["span"] == span
    assert bench.transients()[doublings].endswith(f" 0 {release.MAXSTEP * 2 ** doublings:.6g}")
    assert result["tau"] == pytest.approx(tau, rel=1e-3, abs=0)


@pytest.mark.parametrize("tau", [release.SPAN * 2 ** release.SPAN_DOUBLINGS * 1.1 / math.log(100), None],
                         ids=["one span more", "stuck at 1 mV"])
def test_latch_that_does_not_reach_100_mv_in_the_last_span_fails(tau):
    bench = GrowingBench(tau)
    with pytest.raises(SimulationError, match="never rises above"):
        release.measure(bench, "master")
    runs = bench.transients()
    print(f"{len(runs)} release runs, the last {runs[-1]}")
    assert len(runs) == release.SPAN_DOUBLINGS + 1
    assert runs == [f"tran 1e-12 {release.RELEASE_AT + span:.6g} 0 {release.MAXSTEP * span / release.SPAN:.6g}" for span in spans()]
