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


# The fitted taus come from np.polyfit, whose least squares differs in the last
# digits between the BLAS kernels of different processors, so they are
# compared to 1e-12 and every other figure exactly.
FITTED = ("tau_full", "tau_half")


def same_convergence(result, recorded):
    exact = {key: value for key, value in result.items() if key not in FITTED}
    assert exact == {key: value for key, value in recorded.items() if key not in FITTED}
    for key in FITTED:
        assert (key in result) == (key in recorded), key
        if key in result:
            assert result[key] == pytest.approx(recorded[key], rel=1e-12, abs=0), key
    return True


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
        assert case["result"]["maxstep"] == metastability.step_for(case["release_tau"])
        assert case["result"]["edge_step"] == metastability.edge_step_for(case["clock_slew"], case["data_slew"])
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
                "capture_time", "miss_time", "wrong_side_tdc", "below_floor", "data_window", "runs"):
        assert result[key] == recorded[key], key
    assert same_convergence(result["convergence"], recorded["convergence"])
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


# tt_070C_1v20, falling data: under the 15.3 ps cap and reltol 1e-3 the three deepest master times at half the step
# kept the slope of the full step but came about 700 ps later, and the check missed. Recorded again under the shared
# data-edge window, the uncapped hover, slew/16 and the tighter options, the same sweep passes.
PASSED_CASE = json.loads((Path(__file__).resolve().parent / "cases" / "sweep_dfxtp_1_tt_070C_1v20_fall.json").read_text())

# ss_n40C_1v40, rising data: the deepest Textra falls into two groups about 21 ns apart at the full and the half step
OFFSET_CASE = json.loads((Path(__file__).resolve().parent / "cases" / "sweep_dfxtp_1_ss_n40C_1v40_rise.json").read_text())


@pytest.mark.parametrize("recorded", [PASSED_CASE, OFFSET_CASE], ids=["tt_070C_1v20 fall", "ss_n40C_1v40 rise"])
def test_measure_on_the_recording_gives_its_recorded_outcome(monkeypatch, recorded):
    print(recorded["comment"])
    assert "tools/record_sweep.py" in recorded["comment"] and "from ngspice runs" in recorded["comment"]
    asked = replay_in_order(monkeypatch, recorded["runs"])
    if recorded["error"] is None:
        result = measure(recorded)
        print(f"{recorded['point']}: passed after {len(asked)} runs")
        assert same_convergence(result["convergence"], recorded["result"]["convergence"])
        assert result["points"] == recorded["result"]["points"]
    else:
        with pytest.raises(SimulationError) as raised:
            measure(recorded)
        print(raised.value)
        assert str(raised.value) == recorded["error"]
        assert same_convergence(raised.value.result["convergence"], recorded["missed_result"]["convergence"])
    assert len(asked) == len(recorded["runs"])


def deepest_shifts(result):
    """Half-step minus full-step Textra at the three deepest points, and the reference's own move."""
    reference, convergence = result["reference"]["time"], result["convergence"]
    shifts = [half["master"] - full["master"] for full, half in zip(result["points"][-3:], convergence["points"])]
    textra = [full["master"] - reference for full in result["points"][-3:]]
    return shifts, textra, convergence["reference_time"] - reference


def test_recorded_case_that_missed_with_a_constant_offset_now_agrees():
    shifts, textra, moved = deepest_shifts(PASSED_CASE["result"])
    print(f"tt_070C_1v20 fall: half-step shifts {[f'{shift * 1e12:+.1f}' for shift in shifts]} ps on Textra "
          f"{[f'{time * 1e12:.0f}' for time in textra]} ps, reference moved {moved * 1e12:+.3f} ps")
    assert all(abs(shift) < 0.001 * time for shift, time in zip(shifts, textra))


def test_offset_case_moves_its_tail_and_not_its_reference():
    """The reference point repeats at half the step within a picosecond while the deepest Textra moves about 21 ns."""
    result = OFFSET_CASE["missed_result"]
    shifts, textra, moved = deepest_shifts(result)
    quarter = math.log(10) / 4
    full = [point["master"] for point in result["points"][-3:]]
    half = [point["master"] for point in result["convergence"]["points"]]
    full_slope, half_slope = (full[-1] - full[0]) / (2 * quarter), (half[-1] - half[0]) / (2 * quarter)
    print(f"ss_n40C_1v40 rise: reference moved {moved * 1e12:+.3f} ps; half-step shifts {[f'{shift * 1e9:+.2f}' for shift in shifts]} ns "
          f"on Textra {[f'{time * 1e9:.1f}' for time in textra]} ns; tau {full_slope * 1e9:.2f} ns full, {half_slope * 1e9:.2f} ns half")
    assert abs(moved) < 1e-12
    assert all(20e-9 < abs(shift) < 23e-9 for shift in shifts) and max(shifts) - min(shifts) < 0.02 * max(shifts)
    assert half_slope == pytest.approx(full_slope, rel=0.02, abs=0)
