# Metastability sweep on recorded cases
import json
import math
from pathlib import Path

import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import metastability
from oxsyncsheet.ngspice import SimulationError

CASES = {point: json.loads((Path(__file__).resolve().parent / "cases" / f"sweep_dfxtp_1_{point}_fall.json").read_text())
         for point in ("tt_100C_1v80", "tt_085C_1v80")}


class RecordedBench:
    """The few testbench attributes the sweep reads besides its runs."""

    def __init__(self, case):
        self.cell = cells.cell(case["cell"])
        self.vdd, self.pace, self.point, self.load = case["vdd"], case["pace"], case["point"], None

    def set_load(self, farads):
        self.load = farads


class Unrecorded(Exception):
    """A run past the end of the recording."""


def replay_in_order(monkeypatch, runs):
    """Answer each sweep run with the next recorded outcome, which must be at the same delta and stage."""
    asked = []

    def outcome(sweep, delta, stage):
        if len(asked) == len(runs):
            raise Unrecorded(f"{stage}, delta {delta!r} s: the recording ends after {len(runs)} runs")
        recorded_delta, recorded_stage, captured, master, q = runs[len(asked)]
        if (delta, stage) != (recorded_delta, recorded_stage):
            pytest.fail(f"run {len(asked) + 1} asks for {stage} at delta {delta!r} s, the recording has {recorded_stage} at {recorded_delta!r} s")
        asked.append((delta, stage))
        sweep.runs += 1
        return metastability.Outcome(captured, master, q)

    monkeypatch.setattr(metastability.Sweep, "outcome", outcome)
    return asked


def measure(case):
    return metastability.measure(RecordedBench(case), case["edge"], case["clock_slew"], case["data_slew"], case["load"],
                                 case["setup"], case["release_tau"])


def side_runs(case):
    return {run[1].removeprefix("side choice, ").removesuffix(" side"): run for run in case["runs"] if run[1].startswith("side choice")}


@pytest.fixture(params=sorted(CASES))
def case(request):
    return CASES[request.param]


def test_case_is_complete(case):
    print(f"{case['comment']}\n{case['point']}: {len(case['runs'])} sweep runs and {len(case['miss_side'])} miss-side runs")
    assert "tools/record_sweep.py" in case["comment"] and "from ngspice runs" in case["comment"]
    assert case["cell"] == "sky130_fd_sc_hd__dfxtp_1" and case["edge"] == "fall"
    assert case["columns"] == ["delta", "stage", "captured", "master", "q"]
    for delta, stage, captured, master, q in case["runs"] + case["miss_side"]:
        assert isinstance(delta, float) and isinstance(stage, str) and isinstance(captured, bool)
        assert all(time is None or isinstance(time, float) for time in (master, q))
    assert len(case["miss_side"]) == len(case["miss_tdc"]) == 7
    assert (case["error"] is None) != (case["result"] is None)
    if case["result"] is not None:
        edge_step = metastability.edge_step_for(case["clock_slew"], case["data_slew"])
        assert case["result"]["maxstep"] == metastability.step_for(case["release_tau"], edge_step)
        assert case["result"]["runs"]["total"] == len(case["runs"])
        assert case["miss_boundary"] == case["result"]["boundary"]


def test_measure_on_the_recording_gives_the_recorded_side_points_and_reference(monkeypatch, case):
    asked = replay_in_order(monkeypatch, case["runs"])
    if case["error"] is not None:
        with pytest.raises(SimulationError) as raised:
            measure(case)
        print(f"{case['point']}: {raised.value}")
        assert str(raised.value) == case["error"]
        assert len(asked) == len(case["runs"])
        return
    result = measure(case)
    recorded = case["result"]
    print(f"{case['point']}: boundary {result['boundary']!r} s on the {result['side']} side after {len(asked)} runs, "
          f"reference {result['reference']}")
    assert len(asked) == len(case["runs"])
    for key in ("side", "boundary", "noise_floor", "tco", "nominal_master", "reference", "points", "absent", "side_times",
                "capture_time", "miss_time", "wrong_side_tdc", "below_floor"):
        assert result[key] == recorded[key], key
    # the recording counted the nominal run as the first coarse step, and the sweep now counts it apart
    runs = dict(result["runs"])
    runs["coarse"] += runs.pop("nominal")
    assert runs == recorded["runs"]
    assert result["convergence"]["passed"] and recorded["convergence"]["passed"]


def test_side_is_chosen_on_the_master_at_1e_10(case):
    if case["result"] is None:
        pytest.fail(f"{case['point']}: the recording has no sweep result ({case['error']})")
    boundary, result = case["result"]["boundary"], case["result"]
    runs = side_runs(case)
    print(f"{case['point']} at Tdc 1e-10 s: capture master {runs['capture'][3]}, output {runs['capture'][4]}; "
          f"miss master {runs['miss'][3]}, output {runs['miss'][4]}; chose {result['side']}")
    assert runs["capture"][0] == boundary - metastability.DEEPEST and runs["capture"][2]
    assert runs["miss"][0] == boundary + metastability.DEEPEST and not runs["miss"][2]
    assert metastability.late_side(runs["capture"][3], runs["miss"][3]) == result["side"]
    for side, run in runs.items():
        assert result["side_times"][side] == {"master": run[3], "q": run[4]}


# miss side of the boundary, one run per decade
def test_miss_side_crosses_on_the_master_only(case):
    # from 1e-11 s down the missed master dips and returns, one release tau times ln 10 later per decade, while Q never crosses
    boundary, tau = case["miss_boundary"], case["release_tau"]
    masters = []
    for (delta, stage, captured, master, q), tdc in zip(case["miss_side"], case["miss_tdc"], strict=True):
        print(f"{case['point']} miss side at Tdc {tdc:g} s: {'captured' if captured else 'missed'}, master {master}, output {q}")
        assert delta == boundary + tdc and stage == "deep sweep"
        assert not captured and q is None
        masters.append(master)
    assert masters[0] is None and all(master is not None for master in masters[1:])
    steps = [later - earlier for earlier, later in zip(masters[1:], masters[2:])]
    print(f"steps per decade {[f'{step * 1e12:.1f}' for step in steps]} ps, release tau times ln 10 {tau * math.log(10) * 1e12:.1f} ps")
    assert all(step > 0 for step in steps)
    assert steps[-3:] == pytest.approx([tau * math.log(10)] * 3, rel=0.05, abs=0)


def test_capture_side_is_the_later_at_every_decade(case):
    if case["result"] is None:
        pytest.fail(f"{case['point']}: the recording has no sweep result ({case['error']})")
    points = case["result"]["points"]
    for (_, _, _, miss, _), tdc in zip(case["miss_side"], case["miss_tdc"], strict=True):
        capture = [point["master"] for point in points if math.isclose(point["tdc"], tdc, rel_tol=1e-12)]
        print(f"{case['point']} at Tdc {tdc:g} s: capture master {capture}, miss master {miss}")
        assert len(capture) == 1
        assert metastability.late_side(capture[0], miss) == "capture" == case["result"]["side"]


def test_sweep_forced_to_the_miss_side_times_every_decade_below_the_first(monkeypatch, case):
    # force the miss side and sweep only the recorded Tdc; the first has no master crossing and every later one has
    chosen = metastability.choose_side
    monkeypatch.setattr(metastability, "choose_side", lambda sweep, boundary: ("miss", chosen(sweep, boundary)[1]))
    monkeypatch.setattr(metastability, "depths", lambda floor: list(case["miss_tdc"]))
    last = [run[1] for run in case["runs"]].index("side choice, miss side")
    asked = replay_in_order(monkeypatch, case["runs"][:last + 1] + case["miss_side"][1:])

    # the sweep gets past the deep sweep and stops where the recording ends, at the convergence bracket
    with pytest.raises(Unrecorded, match="convergence bracket") as raised:
        measure(case)
    print(f"{case['point']}: {raised.value}")
    assert asked[-6:] == [(case["miss_boundary"] + tdc, "deep sweep") for tdc in case["miss_tdc"][1:]]


# A sweep that the convergence check fails with the step capped at the edge step: tt_070C_1v20, falling data.
# At half the step the deepest points keep the slope of the full step but come a constant time later, so
# Textra misses the 2% bound while tau agrees. The case is kept for the noise floor rule that the method lacks.
NOISE_CASE = json.loads((Path(__file__).resolve().parent / "cases" / "sweep_dfxtp_1_tt_070C_1v20_fall.json").read_text())


def test_noise_case_is_a_recording_with_its_error():
    case = NOISE_CASE
    print(case["comment"])
    assert "tools/record_sweep.py" in case["comment"] and "from ngspice runs" in case["comment"]
    assert case["result"] is None and "convergence check missed at half the time step: Textra" in case["error"]
    assert case["columns"] == ["delta", "stage", "captured", "master", "q"]


def test_measure_on_the_noise_case_gives_its_recorded_error(monkeypatch):
    asked = replay_in_order(monkeypatch, NOISE_CASE["runs"])
    with pytest.raises(SimulationError) as raised:
        measure(NOISE_CASE)
    print(raised.value)
    assert str(raised.value) == NOISE_CASE["error"] and len(asked) == len(NOISE_CASE["runs"])


def test_noise_case_moves_by_a_constant_at_half_the_step():
    runs = NOISE_CASE["runs"]
    side = [run for run in runs if run[1].startswith("side choice")]
    chosen = [run for run in side if run[2] is False][0]
    full = [run for run in runs if run[1] == "deep sweep"][-3:]
    half = [run for run in runs if run[1] == "convergence point"]
    assert len(half) == 3
    reference = chosen[3]
    quarter = math.log(10) / 4
    full_slope = (full[-1][3] - full[0][3]) / (2 * quarter)
    half_slope = (half[-1][3] - half[0][3]) / (2 * quarter)
    shifts = [later[3] - earlier[3] for earlier, later in zip(full, half)]
    textra = [run[3] - reference for run in full]
    print(f"tau {full_slope * 1e12:.1f} ps at the full step, {half_slope * 1e12:.1f} ps at half; "
          f"half-step shift {[f'{shift * 1e12:.1f}' for shift in shifts]} ps on Textra {[f'{time * 1e12:.0f}' for time in textra]} ps")
    # one slope, within 1%
    assert half_slope == pytest.approx(full_slope, rel=0.01, abs=0)
    # one shift, within 2% of itself, and larger than 2% of each Textra
    assert max(shifts) - min(shifts) < 0.02 * max(shifts)
    assert all(shift > 0.02 * time for shift, time in zip(shifts, textra))
