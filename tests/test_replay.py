# Replay figures and the Liberty reader
import io
import math
from pathlib import Path

import pytest

from oxsyncsheet import characterize, libread, replay
from oxsyncsheet.fit import FitError
from oxsyncsheet.ngspice import SimulationError
from test_sweep import BOUNDARY, LOAD, RELEASE_TAU, SLEW, TAU, TCO, TW, StandIn

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"


def test_predicted_time_by_hand():
    stored = {"tco": 370e-12, "tau": 70e-12, "tw": 4e-12}
    # Tdc = Tw / e^5 gives Textra = 5 tau exactly
    assert replay.predicted_time(stored, 4e-12 / math.exp(5)) == pytest.approx(370e-12 + 350e-12, rel=1e-12, abs=0)


def test_log10_tau_misses_the_prediction():
    true = {"tco": 370e-12, "tau": 70e-12, "tw": 4e-12}
    planted = dict(true, tau=70e-12 * math.log(10))
    tdc = 1e-15
    error = replay.predicted_time(planted, tdc) - replay.predicted_time(true, tdc)
    assert abs(error) / replay.allowance(replay.predicted_time(true, tdc) - true["tco"]) > 1


@pytest.mark.parametrize("textra, expected", [(30e-12, 2e-12), (39.9e-12, 2e-12), (40.1e-12, 2.005e-12), (500e-12, 25e-12)])
def test_allowance_is_five_percent_or_two_ps(textra, expected):
    assert replay.allowance(textra) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second, worse", [(0.3, 0.7, "fall"), (0.7, 0.3, "rise")])
def test_worse_holdout_edge_in_both_orders(first, second, worse):
    figures = {"rise": {"holdout_error_ratio": first}, "fall": {"holdout_error_ratio": second}}
    assert replay.worse_edge(figures, "holdout_error_ratio") == worse


@pytest.mark.parametrize("first, second, worse", [(1.05, 0.85, "fall"), (0.85, 1.05, "rise"), (1.15, 0.9, "rise"), (0.9, 1.15, "fall")])
def test_worse_tau_edge_in_both_orders(first, second, worse):
    figures = {"rise": {"tau_ratio": first}, "fall": {"tau_ratio": second}}
    assert replay.worse_edge(figures, "tau_ratio") == worse


@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_tau_agreement_limit(ratio, agrees):
    if agrees:
        characterize.tau_agreement("rise", 70e-12, 70e-12 * ratio)
    else:
        with pytest.raises(FitError, match="disagree"):
            characterize.tau_agreement("rise", 70e-12, 70e-12 * ratio)


def test_replay_points_are_not_sweep_points():
    sweep = [1e-10 * 10 ** (-step / 4) for step in range(40)]
    for tdc in replay.TDC:
        nearest = min(abs(math.log10(tdc / point)) for point in sweep)
        assert nearest == pytest.approx(0.125, abs=1e-9)


def test_metastability_attributes_read_back():
    model = libread.metastability(COMMITTED, "sky130_fd_sc_hd__dfxtp_1")
    assert model["rise"]["tau"] > 0 and model["fall"]["tw"] > 0
    assert model["load"] > 0 and model["data_slew"] > 0


def test_library_without_the_attributes_fails(tmp_path):
    text = COMMITTED.read_text()
    stripped = "\n".join(line for line in text.splitlines() if "metastability_tw_fall :" not in line)
    path = tmp_path / "stripped.lib"
    path.write_text(stripped)
    with pytest.raises(libread.LibertyError, match="metastability_tw_fall"):
        libread.metastability(path, "sky130_fd_sc_hd__dfxtp_1")


def test_missing_library_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="missing"):
        libread.metastability(tmp_path / "none.lib", "sky130_fd_sc_hd__dfxtp_1")


def test_library_without_the_cell_fails():
    with pytest.raises(libread.LibertyError, match="no cell"):
        libread.metastability(COMMITTED, "sky130_fd_sc_hd__nocell_1")


# replay on the stand-in testbench
def stand_in_replay(boundary_offset=0.0):
    bench = StandIn()
    stored = {"tco": TCO, "tau": TAU, "tw": TW, "boundary": BOUNDARY + boundary_offset, "side": "capture"}
    model = {"clock_slew": SLEW, "data_slew": SLEW, "load": LOAD, "maxstep": RELEASE_TAU / 73}
    out = io.StringIO()
    try:
        return bench, stored, out, replay.replay_edge(bench, "rise", stored, model, RELEASE_TAU, out)
    finally:
        print(out.getvalue(), end="")


def test_replay_confirms_the_boundary_then_matches_the_model():
    bench, stored, out, worst = stand_in_replay()
    boundary = stored["boundary"]

    # check the window covers the deepest point, and the window with tau taken away would not
    window = stored["tco"] + 30 * max(RELEASE_TAU, stored["tau"])
    assert bench.delay(min(replay.TDC)) < window and stored["tco"] - 30 * stored["tau"] < 0

    # expect the gap between ln(1 + Tw / Tdc) and ln(Tw / Tdc)
    expected = max(stored["tau"] * math.log1p(tdc / stored["tw"]) / replay.allowance(bench.delay(tdc) - stored["tco"])
                   for tdc in replay.TDC)
    print(f"worst ratio {worst:.4f} after {bench.runs} runs")
    assert worst == pytest.approx(expected, rel=1e-3, abs=0) and worst < 0.1
    assert bench.deltas[0] == pytest.approx(boundary - replay.CONFIRM, abs=1e-21)
    assert bench.deltas[1] == pytest.approx(boundary + replay.CONFIRM, abs=1e-21)
    assert bench.deltas[2:] == pytest.approx([boundary - tdc for tdc in replay.TDC], abs=1e-21)
    assert out.getvalue().count("ratio") == len(replay.TDC)


@pytest.mark.parametrize("offset", [1e-15, -1e-15])
def test_replay_refuses_a_moved_boundary(offset):
    print(f"stored boundary moved by {offset:g} s")
    with pytest.raises(SimulationError, match="does not hold"):
        stand_in_replay(offset)


def test_replay_run_reports_release_over_fit(monkeypatch):
    # run the whole replay on the stand-in, with the release and the library read stood in too
    class ClosingStandIn(StandIn):
        def close(self):
            self.closed = True

    benches = []
    stored = {"tco": TCO, "tau": TAU, "tw": TW, "boundary": BOUNDARY, "side": "capture"}
    model = {"clock_slew": SLEW, "data_slew": SLEW, "load": LOAD, "maxstep": RELEASE_TAU / 73,
             "rise": stored, "fall": {**stored, "tau": 0.9 * TAU}}
    monkeypatch.setattr(replay.libread, "metastability", lambda liberty, cell: model)
    monkeypatch.setattr(replay.benchmodule, "Bench", lambda *args, **kwargs: benches.append(ClosingStandIn()) or benches[-1])
    monkeypatch.setattr(replay.release, "measure", lambda bench, latch: {"tau": RELEASE_TAU})
    out = io.StringIO()
    figures, released = replay.run("sky130_fd_sc_hd__dfxtp_1", "stand-in.lib", "header", "netlist", None, "folder", out=out)
    print(out.getvalue(), end="")

    # the fall edge's tau is further from the release tau, so it is the worse one
    lines = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    assert figures["rise"]["tau_ratio"] == pytest.approx(RELEASE_TAU / TAU, rel=1e-12, abs=0)
    assert figures["fall"]["tau_ratio"] == pytest.approx(RELEASE_TAU / (0.9 * TAU), rel=1e-12, abs=0)
    assert float(lines["tau_ratio"]) == pytest.approx(RELEASE_TAU / (0.9 * TAU), rel=1e-5, abs=0)
    assert float(lines["tau_fit_ps"]) == pytest.approx(0.9 * TAU * 1e12, rel=1e-5, abs=0)
    assert float(lines["tau_release_ps"]) == pytest.approx(RELEASE_TAU * 1e12, rel=1e-5, abs=0)
    assert figures["fall"]["holdout_error_ratio"] > 1 > figures["rise"]["holdout_error_ratio"]
    assert float(lines["holdout_error_ratio"]) == pytest.approx(figures["fall"]["holdout_error_ratio"], rel=1e-5, abs=0)
    assert benches[0].closed


def test_maxstep_reads_back_from_the_committed_library():
    import json
    record = json.loads((COMMITTED.parent.parent / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json").read_text())
    model = libread.metastability(COMMITTED, "sky130_fd_sc_hd__dfxtp_1")
    print(f"maxstep {model['maxstep']:.6g} s in the library, {record['metastability']['rise']['maxstep']:.6g} s in the record")
    for edge in ("rise", "fall"):
        assert model["maxstep"] == pytest.approx(record["metastability"][edge]["maxstep"], rel=1e-6, abs=0)


def test_replay_simulates_at_the_stored_step():
    steps = []

    class StepStandIn(StandIn):
        def transient(self, stimulus, clock, data, stop, maxstep, kind):
            steps.append(maxstep)
            return super().transient(stimulus, clock, data, stop, maxstep, kind)

    bench = StepStandIn()
    stored = {"tco": TCO, "tau": TAU, "tw": TW, "boundary": BOUNDARY, "side": "capture"}
    model = {"clock_slew": SLEW, "data_slew": SLEW, "load": LOAD, "maxstep": 1.25e-12}
    replay.replay_edge(bench, "rise", stored, model, RELEASE_TAU, io.StringIO())
    print(f"{len(steps)} runs at {sorted(set(steps))} s")
    assert steps and set(steps) == {1.25e-12}
