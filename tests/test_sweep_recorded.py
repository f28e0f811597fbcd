# Metastability sweep on a recorded case
import json
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import metastability
from oxsyncsheet.ngspice import SimulationError

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "sweep_dfxtp_1_tt_100C_1v80_fall.json").read_text())
WHERE = f"{CASE['cell']} at {CASE['point']}, {CASE['edge']} data"

# half width of the stand-in output edges, far below any recorded output time
HALF_RAMP = 1e-15


class RecordedSweepBench:
    """Answers each sweep run with the outcome recorded at its delta.

    The delta and stage are read from the run's name, which the sweep writes
    with 17 digits, so every delta matches its recorded value exactly. A delta
    can recur at half the time step with another outcome (the bracket 1 fs
    after the boundary captures there and the full-step run misses), so the
    stage tells such runs apart. A run that was not recorded fails the test.
    """

    def __init__(self):
        self.cell = cells.cell(CASE["cell"])
        self.vdd, self.pace, self.point, self.load = CASE["vdd"], CASE["pace"], CASE["point"], None
        self.outcomes = {}
        for delta, stage, captured, time in CASE["runs"] + CASE["miss_side"]:
            self.outcomes.setdefault((delta, stage), (captured, time))
        self.asked = []

    def set_load(self, farads):
        self.load = farads

    def answer(self, delta, stage):
        if (delta, stage) not in self.outcomes:
            pytest.fail(f"{stage}: no run was recorded at delta {delta!r} s")
        return self.outcomes[(delta, stage)]

    def transient(self, stimulus, clock, data, stop, maxstep, kind):
        head, tail = stimulus.rsplit(", delta ", 1)
        stage, delta = head.split(" data, ", 1)[1], float(tail.removesuffix(" s"))
        self.asked.append((delta, stage))
        captured, time = self.answer(delta, stage)

        # place the recorded output crossing after the sampling event
        event = (clock[-2][0] + clock[-1][0]) / 2
        old, new = data[-2][1], data[-1][1]
        if time is None:
            level = new if captured else old
            return {"time": np.array([0.0, stop]), "v(out_q)": np.array([level, level])}
        edge = event + time
        corners = [(0.0, old), (edge - HALF_RAMP, old), (edge + HALF_RAMP, new)]
        if not captured:
            # the missed output dips through 50% halfway and returns at the recorded time
            corners = [(0.0, old), (event + time / 2 - HALF_RAMP, old), (event + time / 2 + HALF_RAMP, new),
                       (edge - HALF_RAMP, new), (edge + HALF_RAMP, old)]
        corners.append((max(stop, edge + 2 * HALF_RAMP), corners[-1][1]))
        times, volts = zip(*corners)
        return {"time": np.array(times), "v(out_q)": np.array(volts)}

    def output(self, waves):
        return waves["v(out_q)"]


def measure(bench):
    return metastability.measure(bench, CASE["edge"], CASE["clock_slew"], CASE["data_slew"], CASE["load"], CASE["setup"], CASE["release_tau"])


def test_case_is_complete():
    print(f"{CASE['comment']}\n{len(CASE['runs'])} sweep runs and {len(CASE['miss_side'])} miss-side runs")
    assert CASE["error"] is None and CASE["columns"] == ["delta", "stage", "captured", "time"]
    assert len(CASE["miss_side"]) == len(CASE["miss_tdc"]) == 7
    assert CASE["result"]["maxstep"] == metastability.step_for(CASE["release_tau"])
    pairs = [(delta, stage) for delta, stage, _, _ in CASE["runs"] + CASE["miss_side"]]
    assert len(set(pairs)) == len(pairs), "a delta is recorded twice in one stage"


def test_last_bisection_runs_point_to_the_miss_side():
    bisection = [run for run in CASE["runs"] if run[1] == "bisection"]
    capture_time = [time for _, _, captured, time in bisection if captured][-1]
    miss_time = [time for _, _, captured, time in bisection if not captured][-1]
    sides = {run[1]: run[3] for run in CASE["runs"] if run[1].startswith("side choice")}
    capture_side, miss_side = sides["side choice, capture side"], sides["side choice, miss side"]
    print(f"last bisection runs: capture {capture_time * 1e12:.3f} ps, miss {miss_time * 1e12:.3f} ps; "
          f"at Tdc 1e-10 s: capture {capture_side * 1e12:.3f} ps, miss {miss_side}")
    assert (capture_time, miss_time) == (CASE["result"]["capture_time"], CASE["result"]["miss_time"])
    assert metastability.late_side(capture_time, miss_time) == "miss"
    assert capture_side is not None and (miss_side is None or capture_side > miss_side)


def test_measure_on_the_recording_chooses_the_capture_side():
    bench = RecordedSweepBench()
    result = measure(bench)
    recorded = CASE["result"]
    print(f"boundary {result['boundary']!r} s on the {result['side']} side after {len(bench.asked)} runs")
    assert bench.asked == [(delta, stage) for delta, stage, _, _ in CASE["runs"]]
    assert result["side"] == recorded["side"] == "capture"
    assert result["boundary"] == recorded["boundary"] and result["noise_floor"] == recorded["noise_floor"]
    assert result["side_times"]["capture"] == pytest.approx(recorded["side_times"]["capture"], rel=1e-12, abs=0)
    assert result["side_times"]["miss"] is recorded["side_times"]["miss"] is None
    assert [point["tdc"] for point in result["points"]] == [point["tdc"] for point in recorded["points"]]
    assert [point["time"] for point in result["points"]] == pytest.approx([point["time"] for point in recorded["points"]], rel=1e-12, abs=0)
    assert result["runs"] == recorded["runs"]


def test_miss_side_has_no_crossing_down_to_1e_16():
    boundary = CASE["result"]["boundary"]
    for (delta, stage, captured, time), tdc in zip(CASE["miss_side"], CASE["miss_tdc"], strict=True):
        print(f"miss side at Tdc {tdc:g} s: {'captured' if captured else 'missed'}, {time}")
        assert delta == boundary + tdc and stage == "deep sweep"
        assert not captured and time is None


def test_sweep_forced_to_the_miss_side_fails_with_the_cell_point_and_edge(monkeypatch):
    # force the miss side as the old rule did, and sweep only the recorded Tdc
    chosen = metastability.choose_side
    monkeypatch.setattr(metastability, "choose_side", lambda sweep, boundary: ("miss", chosen(sweep, boundary)[1]))
    monkeypatch.setattr(metastability, "depths", lambda floor: list(CASE["miss_tdc"]))
    bench = RecordedSweepBench()
    with pytest.raises(SimulationError, match=f"{WHERE}: the deep sweep on the miss side timed 0 points") as caught:
        measure(bench)
    print(caught.value)
    assert bench.asked[-len(CASE["miss_tdc"]) + 1:] == [(CASE["result"]["boundary"] + tdc, "deep sweep") for tdc in CASE["miss_tdc"][1:]]
