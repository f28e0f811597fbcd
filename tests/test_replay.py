# Replay figures and the Liberty reader
import copy
import io
import json
import math
from pathlib import Path

import pytest

from oxsyncsheet import cells, fit, kit, libread, replay
from oxsyncsheet.fit import FitError
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import metastability
from oxsyncsheet.ngspice import SimulationError
from oxsyncsheet.write import liberty
from test_liberty import CORNER, MODELS, RECORD as SYNTHETIC, windowed
from test_sweep import BOUNDARY, LAG, LOAD, RELEASE_TAU, SETUP, SLEW, TAU, TCO, TW, StandIn

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
REFERENCE_TDC = 1e-10
SHALLOW = replay.TDC[0]


def test_predicted_time_by_hand():
    stored = {"reference": 150e-12, "tau": 70e-12, "tw": 4e-12}
    # Tdc = Tw / e^5 gives Textra = 5 tau exactly, on top of the master's reference
    assert replay.predicted_time(stored, 4e-12 / math.exp(5)) == pytest.approx(150e-12 + 350e-12, rel=1e-12, abs=0)


def test_mtbf_line_by_hand():
    stored = {"tco": 300e-12, "mtbf_tau": 80e-12, "mtbf_tw": 20e-12}
    # Tdc = Tw / e^3 lies 3 tau_MTBF above tco, and a line on the fitted tau would lie 30 ps lower
    assert replay.mtbf_line(stored, 20e-12 / math.exp(3)) == pytest.approx(300e-12 + 240e-12, rel=1e-12, abs=0)


def test_log10_tau_misses_the_prediction():
    true = {"reference": 150e-12, "tau": 70e-12, "tw": 4e-12}
    planted = dict(true, tau=70e-12 * math.log(10))
    tdc = 1e-15
    error = replay.predicted_time(planted, tdc) - replay.predicted_time(true, tdc)
    assert abs(error) / replay.allowance(replay.predicted_time(true, tdc) - true["reference"]) > 1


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


@pytest.mark.parametrize("first, second, worse", [(3e-12, 5e-12, "rise"), (5e-12, 3e-12, "fall"),
                                                  (-1e-12, 2e-12, "rise"), (2e-12, -1e-12, "fall"), (-4e-12, -1e-12, "rise")])
def test_least_margin_edge_in_both_orders(first, second, worse):
    figures = {"rise": {"mtbf_margin": first}, "fall": {"mtbf_margin": second}}
    assert replay.worse_edge(figures, "mtbf_margin") == worse


@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_tau_agreement_limit(ratio, agrees):
    if agrees:
        fit.tau_agreement("rise", 70e-12, 70e-12 * ratio)
    else:
        with pytest.raises(FitError, match="disagree"):
            fit.tau_agreement("rise", 70e-12, 70e-12 * ratio)


def test_replay_points_are_not_sweep_points():
    sweep = [1e-10 * 10 ** (-step / 4) for step in range(40)]
    for tdc in replay.TDC:
        nearest = min(abs(math.log10(tdc / point)) for point in sweep)
        assert nearest == pytest.approx(0.125, abs=1e-9)


# the model as the replay reads it

def test_metastability_attributes_read_back():
    model = libread.metastability(COMMITTED, FLOP, "D")
    assert model["rise"]["tau"] > 0 and model["fall"]["tw"] > 0 and model["fall"]["mtbf_tw"] > 0
    assert model["load"] > 0 and model["data_slew"] > 0 and model["release_master"] > 0


def test_library_without_the_attributes_fails(tmp_path):
    text = COMMITTED.read_text()
    stripped = "\n".join(line for line in text.splitlines() if "metastability_tw_fall :" not in line)
    path = tmp_path / "stripped.lib"
    path.write_text(stripped)
    with pytest.raises(libread.LibertyError, match="metastability_tw_fall"):
        libread.metastability(path, FLOP, "D")


def test_missing_library_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="missing"):
        libread.metastability(tmp_path / "none.lib", FLOP, "D")


def test_library_without_the_cell_fails():
    with pytest.raises(libread.LibertyError, match="no cell"):
        libread.metastability(COMMITTED, "sky130_fd_sc_hd__nocell_1", "D")


def test_maxstep_reads_back_from_the_committed_library():
    import json
    record = json.loads((COMMITTED.parent.parent / "results" / "tt_025C_1v80" / f"{FLOP}.json").read_text())
    model = libread.metastability(COMMITTED, FLOP, "D")
    print(f"maxstep {model['maxstep']:.6g} s in the library, {record['metastability']['rise']['maxstep']:.6g} s in the record")
    for edge in ("rise", "fall"):
        assert model["maxstep"] == pytest.approx(record["metastability"][edge]["maxstep"], rel=1e-6, abs=0)


# replay on the stand-in testbench

def master_time(tdc):
    """The stand-in's master time on the capture side."""
    return TCO - LAG + TAU * math.log1p(TW / tdc)


def q_time(tdc):
    return TCO + TAU * math.log1p(TW / tdc)


def stand_in_model(**changes):
    """The stand-in's own model, referenced to its master at 100 ps, with the MTBF line on the fitted tau and Tw."""
    stored = {"tau": TAU, "tw": TW / (1 + TW / REFERENCE_TDC), "reference": master_time(REFERENCE_TDC),
              "reference_tdc": REFERENCE_TDC, "q_tau": TAU, "mtbf_tau": TAU, "mtbf_tw": TW, "tco": TCO,
              "boundary": BOUNDARY, "side": "capture", "capture": TCO,
              "data_window": metastability.data_window(BOUNDARY - metastability.BRACKET / 2, BOUNDARY + metastability.BRACKET / 2)}
    stored.update(changes)
    return stored


STEP = {"clock_slew": SLEW, "data_slew": SLEW, "load": LOAD, "maxstep": RELEASE_TAU / 73, "edge_step": SLEW / 8}


def stand_in_replay(bench=None, **changes):
    bench = bench or StandIn()
    stored = stand_in_model(**changes)
    out = io.StringIO()
    try:
        return bench, stored, out, replay.replay_edge(bench, "rise", stored, STEP, RELEASE_TAU, out)
    finally:
        print(out.getvalue(), end="")


def test_replay_confirms_the_boundary_then_matches_the_model():
    bench, stored, out, figures = stand_in_replay()
    boundary = stored["boundary"]

    # check the window covers the deepest point, and the window with tau taken away would not
    window = stored["tco"] + 30 * max(RELEASE_TAU, stored["tau"])
    assert bench.delay(min(replay.TDC)) < window and stored["tco"] - 30 * stored["tau"] < 0

    # expect the gap between ln(1 + Tw / Tdc) and ln(Tw / Tdc) on the master
    expected = max(TAU * math.log1p(tdc / TW) / replay.allowance(master_time(tdc) - stored["reference"]) for tdc in replay.TDC)
    print(f"worst ratio {figures['holdout_error_ratio']:.4f} after {bench.runs} runs")
    assert figures["holdout_error_ratio"] == pytest.approx(expected, rel=1e-3, abs=0) and figures["holdout_error_ratio"] < 0.1
    assert bench.deltas[0] == pytest.approx(boundary - replay.CONFIRM, abs=1e-21)
    assert bench.deltas[1] == pytest.approx(boundary + replay.CONFIRM, abs=1e-21)
    assert bench.deltas[2:] == pytest.approx([boundary - tdc for tdc in replay.TDC], abs=1e-21)
    assert out.getvalue().count("ratio") == len(replay.TDC)

    # print Q beside the master, LAG later on the stand-in
    for tdc in replay.TDC:
        assert f"master {master_time(tdc) * 1e12:.2f} ps" in out.getvalue()
        assert f"Q {q_time(tdc) * 1e12:.2f} ps" in out.getvalue()


def test_log10_model_fails_the_holdout():
    _, stored, _, figures = stand_in_replay(tau=TAU * math.log(10))
    # the planted tau misses by 1.3 tau ln(Tw / Tdc), more than 5% of Textra everywhere
    print(f"log10 fault: worst ratio {figures['holdout_error_ratio']:.3f}")
    assert figures["holdout_error_ratio"] > 1


def test_mtbf_margin_by_hand():
    # The line tco + 5 ps + tau ln((Tw + Tdc0) / Tdc) meets Q + 5 ps at the shallowest unseen Tdc0
    # and lies further above Q at every deeper one, so the least margin is 5 ps exactly.
    _, _, out, figures = stand_in_replay(tco=TCO + 5e-12, mtbf_tw=TW + SHALLOW)
    print(f"least margin {figures['mtbf_margin'] * 1e12:.6f} ps")
    assert figures["mtbf_margin"] == pytest.approx(5e-12, rel=0, abs=1e-17)
    assert "margin +5.00 ps" in out.getvalue()


def test_mtbf_margin_on_the_fitted_line():
    # With Tw_MTBF = Tw the line lies tau ln(1 + Tdc / Tw) below Q, 70 ps ln(1 + 0.2371 ps / 30 ps) = 0.5511 ps at Tdc0
    _, _, _, figures = stand_in_replay()
    assert figures["mtbf_margin"] == pytest.approx(-TAU * math.log1p(SHALLOW / TW), rel=1e-6, abs=0)
    assert figures["mtbf_margin"] == pytest.approx(-0.5511e-12, rel=0, abs=0.0001e-12)


def test_negative_margin_is_reported_negative():
    _, _, out, figures = stand_in_replay(tco=TCO - 5e-12, mtbf_tw=TW + SHALLOW)
    print(f"least margin {figures['mtbf_margin'] * 1e12:.6f} ps")
    assert figures["mtbf_margin"] == pytest.approx(-5e-12, rel=0, abs=1e-17)
    assert "margin -5.00 ps" in out.getvalue()


def test_unseen_point_without_a_q_crossing_fails():
    # on the miss side the stand-in's master crosses within 10 ps of the boundary and Q never does
    with pytest.raises(SimulationError, match=f"{FLOP} rise data: no output crossing at Tdc {SHALLOW:.3g} s"):
        stand_in_replay(side="miss")


@pytest.mark.parametrize("offset", [1e-15, -1e-15])
def test_replay_refuses_a_moved_boundary(offset):
    print(f"stored boundary moved by {offset:g} s")
    with pytest.raises(SimulationError, match="does not hold"):
        stand_in_replay(boundary=BOUNDARY + offset)


def test_replay_simulates_at_the_stored_step():
    steps, rules = [], []

    class StepStandIn(StandIn):
        def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
            steps.append(rule.coarse)
            rules.append((rule, clock[-2][0], clock[-1][0]))
            return super().transient(stimulus, clock, data, stop, rule, kind, vectors=vectors)

    # a step above the edge step, as at a slow point, so that the windows hold
    model = dict(STEP, maxstep=40e-12, edge_step=15e-12)
    stored = stand_in_model(capture=0.5e-9)
    replay.replay_edge(StepStandIn(), "rise", stored, model, RELEASE_TAU, io.StringIO())
    print(f"{len(steps)} runs at {sorted(set(steps))} s")
    assert steps and set(steps) == {40e-12}
    # every run steps finely over the stored capture span after the event, and no further
    for rule, start, end in rules:
        event = (start + end) / 2
        assert rule.fine == 15e-12
        assert rule.resolves([event + (end - start) / 2 + 0.5e-9])
        assert not rule.resolves([event + (end - start) / 2 + 0.5e-9 + 2 * (end - start)])


# whole replay with the library, the bench and the release stood in

class ClosingStandIn(StandIn):
    def close(self):
        self.closed = True


def whole_replay(monkeypatch, rise, fall, release_master=RELEASE_TAU):
    benches = []
    model = dict(STEP, time_scale=1e-9, release_master=release_master, release_slave=0.9 * RELEASE_TAU, rise=rise, fall=fall)
    monkeypatch.setattr(replay.libread, "metastability", lambda liberty, cell, pin: model if pin == "D" else None)
    monkeypatch.setattr(replay.benchmodule, "Bench", lambda *args, **kwargs: benches.append(ClosingStandIn()) or benches[-1])
    monkeypatch.setattr(replay.release, "measure", lambda bench, latch: {"tau": RELEASE_TAU})
    out = io.StringIO()
    figures, _ = replay.run(FLOP, "stand-in.lib", "header", "netlist", None, "folder", out=out)
    print(out.getvalue(), end="")
    lines = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return benches[0], figures, {name: float(value) for name, value in lines.items()}


def test_replay_run_reports_release_over_fit(monkeypatch):
    bench, figures, lines = whole_replay(monkeypatch, stand_in_model(q_tau=72e-12), stand_in_model(tau=0.9 * TAU, q_tau=75e-12))

    # the fall edge's tau is further from the release tau, so it is the worse one
    assert figures["rise"]["tau_ratio"] == pytest.approx(RELEASE_TAU / TAU, rel=1e-12, abs=0)
    assert figures["fall"]["tau_ratio"] == pytest.approx(RELEASE_TAU / (0.9 * TAU), rel=1e-12, abs=0)
    assert lines["tau_ratio"] == pytest.approx(RELEASE_TAU / (0.9 * TAU), rel=1e-5, abs=0)
    assert lines["tau_fit_ps"] == pytest.approx(0.9 * TAU * 1e12, rel=1e-5, abs=0)
    assert lines["tau_fit_ps_rise"] == pytest.approx(TAU * 1e12, rel=1e-5, abs=0)
    assert lines["tau_release_ps"] == pytest.approx(RELEASE_TAU * 1e12, rel=1e-5, abs=0)
    assert (lines["q_tau_ps_rise"], lines["q_tau_ps_fall"]) == (72, 75)
    assert figures["fall"]["holdout_error_ratio"] > 1 > figures["rise"]["holdout_error_ratio"]
    assert lines["holdout_error_ratio"] == pytest.approx(figures["fall"]["holdout_error_ratio"], rel=1e-5, abs=0)
    assert lines["holdout_error_ratio_rise"] == pytest.approx(figures["rise"]["holdout_error_ratio"], rel=1e-5, abs=0)
    assert bench.closed

    # every figure that signoff reads, once
    names = [f"{figure}{suffix}" for figure in ("holdout_error_ratio", "tau_ratio", "tau_fit_ps", "mtbf_margin_ps")
             for suffix in ("", "_rise", "_fall")] + ["tau_release_ps", "q_tau_ps_rise", "q_tau_ps_fall"]
    assert sorted(lines) == sorted(names)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_replay_run_reports_the_worse_edge(monkeypatch, worse):
    # the worse edge misses the model (log10 tau) and lies 3 ps below Q, the other matches and lies 5 ps above it
    good = stand_in_model(tco=TCO + 5e-12, mtbf_tw=TW + SHALLOW)
    bad = stand_in_model(tau=TAU * math.log(10), tco=TCO - 3e-12, mtbf_tw=TW + SHALLOW)
    models = {"rise": bad, "fall": good} if worse == "rise" else {"rise": good, "fall": bad}
    _, figures, lines = whole_replay(monkeypatch, **models)
    other = "fall" if worse == "rise" else "rise"
    print(f"{worse} edge planted worse")
    assert lines[f"mtbf_margin_ps_{worse}"] == pytest.approx(-3, rel=0, abs=1e-5)
    assert lines[f"mtbf_margin_ps_{other}"] == pytest.approx(5, rel=0, abs=1e-5)
    assert lines["mtbf_margin_ps"] == pytest.approx(-3, rel=0, abs=1e-5)
    assert lines["holdout_error_ratio"] == lines[f"holdout_error_ratio_{worse}"] > 1 > lines[f"holdout_error_ratio_{other}"]
    assert lines["tau_ratio"] == lines[f"tau_ratio_{worse}"]
    assert lines["tau_fit_ps"] == pytest.approx(TAU * math.log(10) * 1e12, rel=1e-5, abs=0)


def test_replay_paces_by_the_stored_master_release_tau(monkeypatch):
    # 250 ps gives pace 2.5, and the stored step times 73 would give 1
    bench, _, _ = whole_replay(monkeypatch, stand_in_model(), stand_in_model(), release_master=250e-12)
    print(f"pace {bench.pace}")
    assert bench.pace == benchmodule.pace(250e-12) == 2.5


@pytest.mark.parametrize("stored_tau", [0.5 * RELEASE_TAU, 2.0 * RELEASE_TAU])
def test_replay_window_is_tco_and_30_of_the_larger_tau(stored_tau):
    """Each replay run observes tco plus 30 times the larger of the release tau and the stored tau after the event."""
    windows = []

    class WindowStandIn(StandIn):
        def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
            event = (clock[-2][0] + clock[-1][0]) / 2
            windows.append(stop - event - (clock[-1][0] - clock[-2][0]) / 2)
            return super().transient(stimulus, clock, data, stop, rule, kind, vectors=vectors)

    stored = stand_in_model(tau=stored_tau)
    try:
        replay.replay_edge(WindowStandIn(), "rise", stored, STEP, RELEASE_TAU, io.StringIO())
    except SimulationError as error:
        # a model whose tau is far from the stand-in's may miss; the windows were taken all the same
        print(f"the replay ended: {error}")
    expected = stored["tco"] + 30 * max(RELEASE_TAU, stored_tau)
    print(f"{len(windows)} runs observed {windows[0] * 1e12:.3f} ps after the event, {expected * 1e12:.3f} ps expected")
    assert windows and all(window == pytest.approx(expected, rel=1e-9, abs=0) for window in windows)


# the replay's step windows against the sweep's, at a slow point

SLOW_TAU = 20e-9


class GridStandIn(StandIn):
    """The stand-in, keeping the stimulus and the step windows of every run, relative to the sampling event."""

    def __init__(self):
        super().__init__()
        self.stimuli, self.grids = [], []

    def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
        event = (clock[-2][0] + clock[-1][0]) / 2
        self.stimuli.append(stimulus)
        self.grids.append([moment - event for window in rule.windows for moment in window])
        return super().transient(stimulus, clock, data, stop, rule, kind, vectors=vectors)

    def close(self):
        pass


@pytest.fixture
def data_windows(monkeypatch):
    """The data-edge window of every sweep run, relative to the sampling event, in the order of the runs."""
    found = []
    rule = metastability.Sweep.rule

    def recording(sweep, timeline):
        # the sampling data edge's window is the last of the timeline's windows
        start, end = timeline.windows(sweep.capture, sweep.data_span)[-1]
        found.append((start - timeline.event, end - timeline.event))
        return rule(sweep, timeline)

    monkeypatch.setattr(metastability.Sweep, "rule", recording)
    return found


def slow_library(path, bench):
    """Characterise both edges on the stand-in at the slow pace and write the synthetic cell's library from them."""
    record = windowed(json.loads(SYNTHETIC.read_text()))
    record["release"]["tau"], record["release_slave"]["tau"] = SLOW_TAU, 0.9 * SLOW_TAU
    models = copy.deepcopy(MODELS)
    for edge in ("rise", "fall"):
        print(f"characterising {edge} data at pace {bench.pace:g}")
        record["metastability"][edge] = metastability.measure(bench, edge, SLEW, SLEW, LOAD, SETUP, SLOW_TAU)
        models[edge].update(tco=record["metastability"][edge]["tco"], release_master=SLOW_TAU, release_slave=0.9 * SLOW_TAU)
    source = kit.Kit()
    entry = {"cell": cells.cell(FLOP), "record": record, "area": source.area(FLOP), "models": models}
    return liberty.write_library(path, liberty.render_library(CORNER, source.header(CORNER), [entry]))


def test_replay_steps_on_the_sweeps_data_window_at_a_slow_point(tmp_path, monkeypatch, data_windows):
    bench = GridStandIn()
    bench.pace = benchmodule.pace(SLOW_TAU)
    assert bench.pace > 100
    path = slow_library(tmp_path / "slow.lib", bench)
    characterised = len(bench.stimuli)

    # replay from the library as signoff does, on the same stand-in
    monkeypatch.setattr(replay.benchmodule, "Bench", lambda *args, **kwargs: bench)
    monkeypatch.setattr(replay.release, "measure", lambda bench, latch: {"tau": SLOW_TAU})
    replay.run(FLOP, path, "header", "netlist", None, "folder", out=io.StringIO())
    assert len(data_windows) == len(bench.stimuli) == len(bench.grids)
    runs = list(zip(bench.stimuli, data_windows, bench.grids))

    for edge in ("rise", "fall"):
        swept = [run for run in runs[:characterised] if f" {edge} data, " in run[0]]
        replayed = [run for run in runs[characterised:] if f" {edge} data, " in run[0]]
        fixed = next(place for place, run in enumerate(swept) if "bracket under the data-edge window" in run[0])
        _, window, grid = swept[fixed]
        print(f"{edge} data: {len(swept)} sweep runs, {fixed} before the window was fixed at {window[0] * 1e12:.3f} "
              f"to {window[1] * 1e12:.3f} ps from the event, {len(replayed)} replay runs")

        # check the window follows the data edge until it is fixed, then holds through every later stage
        assert len(set(run[1] for run in swept[:fixed])) == fixed
        assert all(run[1] == window and run[2] == grid for run in swept[fixed:])
        assert any("convergence" in run[0] for run in swept[fixed:])

        # check the replay steps on that window, and on the sweep's whole grid to the capture span's seven written digits
        assert len(replayed) == 2 + len(replay.TDC)
        for stimulus, data_window, steps in replayed:
            assert data_window == pytest.approx(window, rel=0, abs=1e-21), stimulus
            assert steps == pytest.approx(grid, rel=0, abs=1e-16), stimulus
