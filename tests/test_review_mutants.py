# Cases for the mutants of the review draw
import copy
import json
import math
import re
import types
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells, kit
from oxsyncsheet.fit import FitError, fit_edge
from oxsyncsheet.measure import constraints, metastability, release
from oxsyncsheet.measure.bench import CAPTURE_START, RAMP_SHARE
from oxsyncsheet.measure.dff import Timeline
from oxsyncsheet.ngspice import SimulationError
from oxsyncsheet.write import liberty
from test_constraints import (BOUNDARY, CLOCK_SLEWS, DATA_SLEWS, OUTPUT_SLEW, PUSH, SLEW_SHARE, TCO, check_setup_and_hold,
                              fifty)
from test_liberty import MODELS

CELL = cells.cell("sky130_fd_sc_hd__dfxtp_1")
VDD = 1.8
PACE = 2.5
CASES = Path(__file__).resolve().parent / "cases"



# stimulus settling times at pace 2.5
# Slews of 60 ps give ramps of 100 ps. Settle, lead and gap become 1 ns, 0.25 ns and 1.5 ns.
def test_timeline_stretches_lead_and_settle_by_the_pace():
    # first 50 + 250 = 300 ps, second 300 + 100 + 1000 = 1400 ps, event 1400 + 100 + 1000 = 2500 ps
    timeline = Timeline(CELL, VDD, 60e-12, 60e-12, 0.0, "rise", 1e-9, pace=PACE)
    print(f"edges at {timeline.first * 1e12:.3f}, {timeline.second * 1e12:.3f} and {timeline.event * 1e12:.3f} ps")
    assert timeline.first == pytest.approx(300e-12, rel=0, abs=1e-18)
    assert timeline.second == pytest.approx(1400e-12, rel=0, abs=1e-18)
    assert timeline.event == pytest.approx(2500e-12, rel=0, abs=1e-18)
    assert timeline.stop == pytest.approx(2500e-12 + 50e-12 + 1e-9, rel=0, abs=1e-18)


def test_timeline_places_late_setup_data_after_the_settle():
    # earliest data 300 + 50 + 1000 = 1350 ps, so data 2 ns early puts the event at 1350 + 2000 + 50 = 3400 ps
    timeline = Timeline(CELL, VDD, 60e-12, 60e-12, -2e-9, "rise", 1e-9, pace=PACE)
    print(f"event at {timeline.event * 1e12:.3f} ps, data at {timeline.data_time * 1e12:.3f} ps")
    assert timeline.event == pytest.approx(3400e-12, rel=0, abs=1e-18)
    assert timeline.data_time == pytest.approx(1400e-12, rel=0, abs=1e-18)


def test_timeline_stretches_the_gap_of_a_hold_run_by_the_pace():
    # prepare at max(1350, 1400) + 50 = 1450 ps, event 1450 + 100 + 1000 + 1500 = 4050 ps
    timeline = Timeline(CELL, VDD, 60e-12, 60e-12, 0.0, "rise", 1e-9, prepare=True, pace=PACE)
    print(f"prepare at {timeline.prepare_time * 1e12:.3f} ps, event at {timeline.event * 1e12:.3f} ps")
    assert timeline.prepare_time == pytest.approx(1450e-12, rel=0, abs=1e-18)
    assert timeline.event == pytest.approx(4050e-12, rel=0, abs=1e-18)


def test_timeline_holds_the_lead_before_late_hold_data():
    # data 3 ns before the event needs the event 1450 + 100 + 250 + 3000 = 4800 ps
    timeline = Timeline(CELL, VDD, 60e-12, 60e-12, -3e-9, "rise", 1e-9, prepare=True, pace=PACE)
    print(f"event at {timeline.event * 1e12:.3f} ps")
    assert timeline.event == pytest.approx(4800e-12, rel=0, abs=1e-18)


# coarse sweep step at pace 2.5
class CoarseSweep:
    """Sweep whose runs capture while delta lies before the boundary."""

    def __init__(self, boundary):
        self.bench = types.SimpleNamespace(pace=PACE, cell=CELL)
        self.edge, self.data_span, self.boundary = "rise", (0.0, 1.0), boundary
        self.deltas = []

    def outcome(self, delta, stage):
        self.deltas.append(delta)
        return metastability.Outcome(delta < self.boundary, None, None)


def test_coarse_steps_by_the_pace():
    # steps of 20 ps x 2.5 = 50 ps from -100 ps: -50 and 0 ps capture, 50 ps misses
    sweep = CoarseSweep(30e-12)
    found = metastability.coarse(sweep, 100e-12)
    print(f"coarse deltas {[round(delta * 1e12, 6) for delta in sweep.deltas]} ps, bracket {found}")
    assert sweep.deltas == pytest.approx([-50e-12, 0.0, 50e-12], rel=0, abs=1e-20)
    assert found == pytest.approx((0.0, 50e-12), rel=0, abs=1e-20)
    assert sweep.data_span is None


# setup, hold and nominal delay at pace 2.5, on the synthetic flip-flop of the constraint tests


class PacedFlop:
    """Stand-in flip-flop at pace 2.5 that samples its output only at the ramp's corners.

    A run of any length costs four samples, so a bracket stretched by a
    wrong pace still runs quickly.
    """

    def __init__(self):
        self.cell, self.vdd, self.pace = CELL, VDD, PACE
        self.capture = CAPTURE_START
        self.runs = []

    def set_load(self, farads):
        self.load = farads

    def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
        edges = fifty(clock)
        event = edges[-1]
        clock_slew = (clock[-1][0] - clock[-2][0]) * RAMP_SHARE
        arrivals = fifty(data)
        prepared = len(arrivals) == 2
        old_level, new_level = data[-2][1], data[-1][1]
        self.runs.append({"stimulus": stimulus, "rule": rule, "first": edges[0], "clock_slew": clock_slew,
                          "event": event, "delta": arrivals[-1] - event, "after": stop - event})

        # the level held before the event and the level sampled by it
        before = new_level if prepared else old_level
        if prepared:
            distance = arrivals[-1] - event - BOUNDARY["hold"]
            sampled = new_level if distance <= 0 else old_level
        else:
            distance = event - arrivals[-1] - BOUNDARY["setup"]
            sampled = new_level if distance > 0 else old_level
        if sampled == before:
            return {"time": np.array([0.0, stop]), "q": np.array([before, before])}

        # output ramp at the clock-to-Q of its edge plus the push-out
        edge = "rise" if sampled > before else "fall"
        moment = event + TCO[edge] + SLEW_SHARE * clock_slew + PUSH / distance
        full = OUTPUT_SLEW / RAMP_SHARE
        time = np.array([0.0, moment - full / 2, moment + full / 2, stop])
        return {"time": time, "q": np.array([before, before, sampled, sampled])}

    def output(self, waves):
        return waves["q"]


def paced_nominal(edge, clock_slew, data_slew=DATA_SLEWS[0]):
    """The stand-in's clock-to-Q with the data 1.25 ns, half a nanosecond times the pace, before its ramp."""
    distance = data_slew / RAMP_SHARE + 0.5e-9 * PACE - BOUNDARY["setup"]
    return TCO[edge] + SLEW_SHARE * clock_slew + PUSH / distance


@pytest.fixture(scope="module")
def paced():
    flop = PacedFlop()
    result = constraints.measure(flop, CLOCK_SLEWS, DATA_SLEWS, 3.4e-15)
    return flop, result


def test_nominal_delay_places_the_data_by_the_pace():
    # data 16.7 ps + 1.25 ns before the event leaves a push-out of 1e-21 / 1.2067e-9 = 0.83 ps
    flop = PacedFlop()
    for edge in ("rise", "fall"):
        delay = constraints.nominal_delay(flop, CLOCK_SLEWS[0], DATA_SLEWS[0], edge, 3e-9)
        run = flop.runs[-1]
        print(f"{edge} data at {run['delta'] * 1e12:.3f} ps: nominal {delay * 1e12:.4f} ps, "
              f"stand-in {paced_nominal(edge, CLOCK_SLEWS[0]) * 1e12:.4f} ps")
        assert run["delta"] == pytest.approx(-(DATA_SLEWS[0] / RAMP_SHARE + 1.25e-9), rel=0, abs=1e-18)
        assert delay == pytest.approx(paced_nominal(edge, CLOCK_SLEWS[0]), rel=0, abs=0.02e-12)


def test_constraint_runs_step_coarse_by_the_pace(paced):
    flop, _ = paced
    coarse = {run["rule"].coarse for run in flop.runs}
    fine = {run["rule"].fine for run in flop.runs}
    print(f"{len(flop.runs)} runs, coarse steps {coarse}, fine steps {fine}")
    assert all(run["rule"].windows for run in flop.runs)
    assert sorted(coarse) == pytest.approx([12.5e-12], rel=1e-12, abs=0)
    assert fine == {constraints.MAXSTEP}


def test_constraint_runs_lead_by_the_pace(paced):
    flop, _ = paced
    leads = [run["first"] - run["clock_slew"] / RAMP_SHARE / 2 for run in flop.runs]
    print(f"first clock edge leads by {min(leads) * 1e12:.6f} to {max(leads) * 1e12:.6f} ps")
    assert leads == pytest.approx([0.25e-9] * len(leads), rel=0, abs=1e-18)


def test_nominal_runs_last_the_paced_window(paced):
    # the four nominal runs come first, rise then fall, each lasting 7.5 ns plus the clock slew after the clock ramp
    flop, _ = paced
    nominal_runs = flop.runs[:2 * len(CLOCK_SLEWS)]
    for run, clock_slew in zip(nominal_runs, CLOCK_SLEWS * 2):
        window = run["after"] - clock_slew / RAMP_SHARE / 2
        print(f"{run['stimulus']}: window {window * 1e12:.3f} ps")
        assert run["stimulus"].startswith("nominal")
        assert window == pytest.approx(3e-9 * PACE + clock_slew, rel=0, abs=1e-18)


def test_setup_and_hold_runs_last_the_paced_window(paced):
    # twice the later nominal edge, the fall, plus 0.3 ns x 2.5 = 0.75 ns
    flop, result = paced
    checked = 0
    for run in flop.runs[2 * len(CLOCK_SLEWS):]:
        row = CLOCK_SLEWS.index(pytest.approx(run["clock_slew"], rel=1e-9, abs=0))
        longest = max(result["nominal_rise"][row], result["nominal_fall"][row])
        window = run["after"] - run["clock_slew"] / RAMP_SHARE / 2
        assert window == pytest.approx(2 * longest + 0.75e-9, rel=0, abs=1e-18), run["stimulus"]
        checked += 1
    print(f"{checked} setup and hold runs, window at the first clock slew "
          f"{(2 * max(result['nominal_rise'][0], result['nominal_fall'][0]) + 0.75e-9) * 1e12:.3f} ps")
    assert checked > 0


def test_first_bracket_spans_the_paced_half_width(paced):
    # the first setup run tries the data 1.25 ns early, the second 1.25 ns late
    flop, _ = paced
    first, second = flop.runs[2 * len(CLOCK_SLEWS):][:2]
    print(f"{first['stimulus']}, delta {first['delta'] * 1e12:.3f} ps\n{second['stimulus']}, delta {second['delta'] * 1e12:.3f} ps")
    assert "setup rise" in first["stimulus"] and "setup rise" in second["stimulus"]
    assert first["delta"] == pytest.approx(-1.25e-9, rel=0, abs=1e-18)
    assert second["delta"] == pytest.approx(1.25e-9, rel=0, abs=1e-18)


def test_setup_and_hold_of_the_paced_stand_in(paced):
    _, result = paced
    check_setup_and_hold(result, paced_nominal)


# bracket search of the bisection
# The bracket from 20 to 50 ps is 30 ps wide and doubles at every move.
def searched(answer, bracket=(20e-12, 50e-12)):
    tried = []

    def passes(value):
        tried.append(value)
        return value >= answer

    value, runs = constraints.bisect(passes, bracket, "stand-in limit")
    return value, runs, tried


def test_bracket_above_the_answer_moves_down():
    # 50 and 20 pass, then 20 - 60 = -40, -40 - 120 = -160 and -160 - 240 = -400 ps, the first to fail, and the halving starts at -280 ps
    value, runs, tried = searched(-300e-12)
    print(f"tried {[round(value * 1e12, 3) for value in tried[:6]]} ps, value {value * 1e12:.4f} ps in {runs} runs")
    assert tried[:6] == pytest.approx([50e-12, 20e-12, -40e-12, -160e-12, -400e-12, -280e-12], rel=0, abs=1e-20)
    assert -300e-12 <= value <= -300e-12 + constraints.RESOLUTION
    assert runs == len(tried)


def test_bracket_below_the_answer_moves_up():
    # 50 fails, then 50 + 60 = 110, 110 + 120 = 230 and 230 + 240 = 470 ps, the first to pass, and the halving starts at 350 ps
    value, runs, tried = searched(300e-12)
    print(f"tried {[round(value * 1e12, 3) for value in tried[:5]]} ps, value {value * 1e12:.4f} ps in {runs} runs")
    assert tried[:5] == pytest.approx([50e-12, 110e-12, 230e-12, 470e-12, 350e-12], rel=0, abs=1e-20)
    assert 300e-12 <= value <= 300e-12 + constraints.RESOLUTION


# The sixth widening down tries -3760 to -1840 ps, and the sixth up 1910 to 3830 ps.
@pytest.mark.parametrize("answer, holds", [(-3700e-12, True), (-3800e-12, False), (3800e-12, True), (3900e-12, False)],
                         ids=["down within", "down past", "up within", "up past"])
def test_bracket_just_inside_and_past_the_widenings(answer, holds):
    assert constraints.WIDENINGS == 6
    print(f"answer {answer * 1e12:.0f} ps, bracket {'holds' if holds else 'fails'}")
    if holds:
        value, _, _ = searched(answer)
        assert answer <= value <= answer + constraints.RESOLUTION
    else:
        with pytest.raises(SimulationError, match=r"stand-in limit: no bracket holds after 6 widenings from 2e-11 to 5e-11 s"):
            searched(answer)


# output that must store, or not, after the sampling event
# The event lies at 1 ns and the nominal delay is 0.3 ns, so a crossing up to 1.33 ns passes the push-out.
EVENT = 1e-9
NOMINAL = 0.3e-9
TIME = np.linspace(0.0, 3e-9, 3001)


def output(stored, *corners):
    """A waveform through (time, share of the swing) corners, the share taken toward the stored value."""
    times, shares = zip(*corners)
    shares = np.interp(TIME, times, shares)
    return VDD * shares if stored else VDD * (1 - shares)


STORE_CASES = {
    "switches and stays": ([(1.2e-9, 0.0), (1.22e-9, 1.0)], True),
    "returns through 50% and stays": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.52e-9, 0.0)], False),
    "returns through 50% and switches again": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.52e-9, 0.0),
                                                (1.8e-9, 0.0), (1.82e-9, 1.0)], False),
    "dips to 51% and recovers": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.6e-9, 0.51), (1.7e-9, 1.0)], True),
    "dips to 49% and recovers": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.6e-9, 0.49), (1.7e-9, 1.0)], False),
    "sags to 91% and stays": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.6e-9, 0.91)], True),
    "sags to 89% and stays": ([(1.2e-9, 0.0), (1.22e-9, 1.0), (1.5e-9, 1.0), (1.6e-9, 0.89)], False),
    "crosses at 1.329 ns": ([(1.319e-9, 0.0), (1.339e-9, 1.0)], True),
    "crosses at 1.331 ns": ([(1.321e-9, 0.0), (1.341e-9, 1.0)], False),
}


@pytest.mark.parametrize("stored", [VDD, 0.0], ids=["stores high", "stores low"])
@pytest.mark.parametrize("case", list(STORE_CASES))
def test_stores_on_a_hand_waveform(case, stored):
    corners, expected = STORE_CASES[case]
    timeline = types.SimpleNamespace(vdd=VDD, stored=stored, event=EVENT)
    volts = output(stored > 0, *corners)
    found = constraints.stores(TIME, volts, timeline, NOMINAL, case)
    print(f"{case}, stored value {stored} V: {'stores' if found else 'does not store'}")
    assert found is expected


# fit range of the release slope
# |dV| grows from 1 mV at 1 ns with tau 50 ps, sampled every 5 ps, and lies in the fit range from 1.0805 to 1.2303 ns.
RELEASE_TIME = np.arange(0.0, 1.5e-9, 5e-12)
RELEASE_TAU = 50e-12


def release_trace():
    return 1e-3 * np.exp(np.maximum(RELEASE_TIME - release.RELEASE_AT, 0.0) / RELEASE_TAU)


def fit_ends(difference):
    magnitude = np.abs(difference)
    inside = (RELEASE_TIME > release.RELEASE_AT) & (magnitude >= release.FIT_RANGE[0]) & (magnitude <= release.FIT_RANGE[1])
    indices = np.nonzero(inside)[0]
    return indices[0], indices[-1]


def test_release_slope_fully_inside_the_fit_range():
    difference = release_trace()
    first, last = fit_ends(difference)
    tau, times, _ = release.slope_tau(RELEASE_TIME, difference, "clean release")
    print(f"fit from {RELEASE_TIME[first] * 1e12:.0f} to {RELEASE_TIME[last] * 1e12:.0f} ps, {len(times)} samples, tau {tau * 1e12:.6f} ps")
    assert len(times) == last - first + 1 == 30
    assert tau == pytest.approx(RELEASE_TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("end", ["first", "last"])
def test_release_slope_with_one_sample_outside_next_to_an_end(end):
    # the sample just inside each end leaves the range, below it at the first end and above it at the last
    difference = release_trace()
    first, last = fit_ends(difference)
    if end == "first":
        difference[first + 1] = 0.5 * release.FIT_RANGE[0]
    else:
        difference[last - 1] = 2 * release.FIT_RANGE[1]
    print(f"sample at {RELEASE_TIME[first + 1 if end == 'first' else last - 1] * 1e12:.0f} ps set outside the fit range")
    with pytest.raises(SimulationError, match="leaves the fit range and comes back"):
        release.slope_tau(RELEASE_TIME, difference, f"release with a gap at the {end} end")


# garbled points of the fit
def fit_input():
    tdc = 10.0 ** (-10 - np.arange(21) / 4)
    points = [{"tdc": float(value), "master": float(5e-12 + 70e-12 * math.log(30e-12 / value))} for value in tdc]
    return {"reference": {"tdc": float(tdc[0]), "time": points[0]["master"]}, "points": points}


def test_fit_input_is_fitted_whole():
    result = fit_edge(fit_input())
    print(f"tau {result.tau * 1e12:.3f} ps, Tw {result.tw * 1e12:.3f} ps")
    assert result.tau == pytest.approx(70e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble, message", [
    (lambda edge: edge.update(points=[]), "points is not a non-empty list"),
    (lambda edge: edge.update(points=tuple(edge["points"])), "points is not a non-empty list"),
    (lambda edge: edge.update(points={"tdc": 1e-10, "master": 2e-10}), "points is not a non-empty list"),
    (lambda edge: edge.pop("points"), "edge has no 'points'"),
], ids=["empty list", "tuple", "mapping", "missing key"])
def test_garbled_fit_points(garble, message):
    edge = fit_input()
    garble(edge)
    print(f"points {type(edge.get('points')).__name__}: {message}")
    with pytest.raises(FitError, match=message):
        fit_edge(edge)


# cell area in the Liberty writer, with the hand models of the Liberty tests
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def library_input():
    record = json.loads((CASES / "record_dfxtp_1_synthetic.json").read_text())
    return kit.Kit().header(CORNER), record


def render(library_input, area):
    header, record = library_input
    entry = {"cell": CELL, "record": copy.deepcopy(record), "area": area, "models": MODELS}
    return liberty.render_library(CORNER, header, [entry])


def test_small_positive_area_is_written(library_input):
    text = render(library_input, 1e-6)
    written = re.search(r"\barea : ([^;]*);", text)[1]
    print(f"area written as {written}")
    assert float(written) == 1e-6


@pytest.mark.parametrize("area", [True, "20.02", math.nan, math.inf, 0, 0.0, -20.02],
                         ids=["bool", "string", "nan", "inf", "zero", "zero float", "negative"])
def test_bad_area_is_refused(library_input, area):
    print(f"area {area!r}")
    with pytest.raises(ValueError, match=rf"sky130_fd_sc_hd__dfxtp_1: area {re.escape(repr(area))} is not a positive number"):
        render(library_input, area)
