# Latch release on a recorded run
import json
import math
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import release
from oxsyncsheet.ngspice import SimulationError
from test_fit import listed_miss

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
    with pytest.raises(SimulationError, match="samples lie between"):
        release.slope_tau(time, difference, "garbled trace")


@pytest.mark.xfail(listed_miss("release_flat_trace"), strict=True,
                   reason="listed miss: slope_tau takes the rounding slope of a trace that stays inside the fit range")
def test_trace_that_stays_inside_the_fit_range_fails():
    # a latch that never diverges but sits at 20 mV gives polyfit a slope of rounding size
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(SimulationError):
        tau, _, _ = release.slope_tau(time, np.full_like(time, 20e-3), "flat trace")
        print(f"flat trace gave tau {tau:.3g} s")
