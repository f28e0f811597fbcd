# Step rule of the sweep: fine steps in fixed windows around the edges, coarse steps elsewhere
import math

import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import metastability
from oxsyncsheet.measure.bench import STEP_BUDGET, StepBudget, StepRule, edge_window, merge, stop_text
from oxsyncsheet.measure.dff import Timeline
from oxsyncsheet.ngspice import Session, SimulationError, final_time, spice_number

CELL = cells.cell("sky130_fd_sc_hd__dfxtp_1")
SLEW = 122.5e-12


def test_limit_inside_before_and_after_the_windows():
    rule = StepRule(65e-12, 15e-12, [(1e-9, 2e-9), (5e-9, 6e-9)])
    print(f"windows {rule.windows}")
    # inside a window, and at its start
    assert rule.limit(1.5e-9) == 15e-12 and rule.limit(1e-9) == 15e-12
    # far before a window, the coarse step
    assert rule.limit(0.0) == 65e-12
    # a coarse step that would cross into the window stops at its start
    assert rule.limit(1e-9 - 40e-12) == pytest.approx(40e-12, rel=1e-12)
    # closer to the start than the fine step, the fine step
    assert rule.limit(1e-9 - 5e-12) == 15e-12
    # between and after the windows
    assert rule.limit(3e-9) == 65e-12 and rule.limit(2e-9) == 65e-12 and rule.limit(7e-9) == 65e-12


def test_windows_are_merged_and_sorted():
    assert merge([(5.0, 6.0), (1.0, 3.0), (2.0, 4.0)]) == [(1.0, 4.0), (5.0, 6.0)]
    with pytest.raises(SimulationError, match="ends at 1 s, not after its start at 2 s"):
        merge([(2.0, 1.0)])


def test_fine_step_above_the_coarse_one_gives_the_coarse_step_throughout():
    rule = StepRule(1e-12, 15e-12, [(1e-9, 2e-9)])
    assert rule.fine == 1e-12 and rule.windows == [] and rule.limit(1.5e-9) == 1e-12


@pytest.mark.parametrize("coarse, fine", [(0.0, 1e-12), (-1e-12, None), (1e-12, 0.0), (math.nan, None)])
def test_rule_refuses_steps_that_are_not_positive(coarse, fine):
    with pytest.raises(SimulationError, match="positive steps"):
        StepRule(coarse, fine)


def test_planned_steps_by_hand():
    # 10 ns with 2 ns of windows: 2 ns / 10 ps + 8 ns / 100 ps = 200 + 80
    rule = StepRule(100e-12, 10e-12, [(1e-9, 2e-9), (5e-9, 6e-9)])
    assert rule.planned(10e-9) == 280
    # a window beyond the stop counts only up to the stop
    assert StepRule(100e-12, 10e-12, [(9e-9, 12e-9)]).planned(10e-9) == 190


def test_resolves_only_moments_inside_the_windows():
    rule = StepRule(65e-12, 15e-12, [(1e-9, 2e-9)])
    assert rule.resolves([1.2e-9, 2e-9])
    assert not rule.resolves([1.2e-9, 2.1e-9])
    assert StepRule(1e-12).resolves([5.0])


def test_edge_window_spans_the_ramp_and_a_ramp_width_each_side():
    full = SLEW / benchmodule.RAMP_SHARE
    start, end = edge_window(1e-9, SLEW)
    assert start == pytest.approx(1e-9 - 1.5 * full, rel=1e-12) and end == pytest.approx(1e-9 + 1.5 * full, rel=1e-12)


def test_sweep_windows_stay_fixed_while_the_data_edge_moves():
    """The data window follows the span, not the run's data edge, so the pattern of steps does not jump as Tdc shrinks."""
    span = (-60e-12, 40e-12)
    found = []
    for delta in (-60e-12, -10e-12, -1e-17, 39e-12):
        timeline = Timeline(CELL, 1.8, SLEW, SLEW, delta, "rise", 3e-9)
        windows = [(start - timeline.event, end - timeline.event) for start, end in timeline.windows(0.3e-9, span)]
        found.append([moment for window in windows for moment in window])
    print(f"window ends from the event: {found[0]}")
    assert all(windows == pytest.approx(found[0], abs=1e-21) for windows in found)
    # without a span the data window moves with the data edge
    near = Timeline(CELL, 1.8, SLEW, SLEW, -10e-12, "rise", 3e-9).windows(0.3e-9)[-1]
    far = Timeline(CELL, 1.8, SLEW, SLEW, -60e-12, "rise", 3e-9).windows(0.3e-9)[-1]
    assert near[0] - far[0] == pytest.approx(50e-12, rel=1e-9)


def test_sweep_windows_cover_every_edge_and_the_capture():
    timeline = Timeline(CELL, 1.8, SLEW, SLEW, -50e-12, "rise", 3e-9)
    capture = 0.33e-9
    rule = StepRule(100e-12, SLEW / 8, timeline.windows(capture))
    corners = [time for time, _ in timeline.clock + timeline.data]
    assert rule.resolves(corners)
    # the capture runs from the event to the nominal clock-to-output after the clock's 50% point
    full = SLEW / benchmodule.RAMP_SHARE
    assert rule.resolves([timeline.event + full / 2 + capture])
    assert not rule.resolves([timeline.event + full / 2 + capture + full * 2])


def test_sweep_step_figures():
    assert metastability.edge_step_for(SLEW, 2 * SLEW) == pytest.approx(SLEW / 16)
    assert metastability.edge_step_for(2 * SLEW, SLEW) == pytest.approx(SLEW / 16)
    assert metastability.step_for(73e-12) == pytest.approx(1e-12)


def test_stop_time_is_written_in_seven_digits_and_never_early():
    for stop in (1.9169593333333335e-06, 1e-9, 9.9999999e-10, 1.2345675e-8, 9.9999996e-9):
        text = stop_text(stop)
        print(f"{stop!r} -> {text}")
        assert float(text) >= stop and float(text) - stop < 1e-6 * stop
        assert len(text.split("e")[0].replace(".", "").lstrip("-")) <= 8


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("10p", 1e-11), ("2.5meg", 2.5e6), ("1.916960e-06", 1.91696e-6), ("3", 3.0),
                                         ("5ns", 5e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "fast", "1..2n", "e9"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(SimulationError, match="not a SPICE number"):
        spice_number(text)


def test_final_time_of_a_transient_only():
    assert final_time("tran 1e-12 3.2e-09 0 1e-12") == pytest.approx(3.2e-9)
    assert final_time("op") is None
    with pytest.raises(SimulationError, match="gives no stop time"):
        final_time("tran 1e-12")


DECK = """* step rule test
.temp 25
Btemp ntemp 0 V=temper
Vin in 0 pwl(0 0 1e-9 0 1.1e-9 1 20e-9 1)
R1 in out 1k
C1 out 0 1p
.end
"""


@pytest.fixture(scope="module")
def session():
    opened = Session("rc", "tt_025C_1v80")
    opened.load(DECK, 25)
    yield opened
    opened.close()


def test_callback_places_fine_steps_in_the_window_only(session):
    """A second simulation without the rule takes few points; with it, the window holds one point per fine step."""
    plain = session.run("tran 1e-12 20e-9 0 1e-9", "tt_025C_1v80", "no rule", ["time"])["time"]
    plain_steps = session.steps
    rule = StepRule(1e-9, 0.1e-9, [(5e-9, 8e-9)])
    ruled = session.run("tran 1e-12 20e-9 0 1e-9", "tt_025C_1v80", "rule", ["time"], step_limit=rule.limit)["time"]
    inside = ((ruled >= 5e-9) & (ruled <= 8e-9)).sum()
    print(f"without the rule {len(plain)} points ({plain_steps} steps), with it {len(ruled)} points ({session.steps} steps), "
          f"{inside} in the 3 ns window")
    assert inside >= 30 and ((plain >= 5e-9) & (plain <= 8e-9)).sum() <= 4
    assert np.diff(ruled[(ruled >= 5e-9) & (ruled <= 8e-9)]).max() <= 0.1e-9 * (1 + 1e-9)
    # outside the window the coarse step holds
    assert np.diff(ruled[ruled > 8.1e-9]).max() > 0.5e-9
    assert ruled[-1] == pytest.approx(20e-9, rel=1e-12)


@pytest.mark.parametrize("stop", ["1.916960e-06", "1.917210e-06", "3.333334e-08", "1n"])
def test_runs_end_at_their_stop_time(session, stop):
    """ngspice may end a step just short of the stop time; the run must still end there, not fail."""
    waves = session.run(f"tran 1e-12 {stop} 0 {spice_number(stop) / 7:.7g}", "tt_025C_1v80", "end", ["time"])
    assert waves["time"][-1] == pytest.approx(spice_number(stop), rel=1e-12)


def test_failing_step_limit_fails_the_run(session):
    def broken(time):
        raise ValueError("no limit here")
    with pytest.raises(SimulationError, match="the step limit failed for rc at tt_025C_1v80, broken: no limit here"):
        session.run("tran 1e-12 2e-9", "tt_025C_1v80", "broken", ["time"], step_limit=broken)


class Recorder:
    """A bench whose session records the analysis instead of running it."""

    def __init__(self):
        self.cell, self.point, self.sent = CELL, "tt_025C_1v80", []

    def run(self, analysis, stimulus, names, kind, step_limit=None):
        self.sent.append((analysis, step_limit))
        return {}


def test_run_above_the_budget_is_refused_before_it_starts():
    recorder = Recorder()
    recorder.session = type("Session", (), {"alter": lambda *args: None})()
    over = StepRule(1e-12)
    stop = (STEP_BUDGET + 1) * 1e-12
    with pytest.raises(StepBudget, match=f"plans {STEP_BUDGET + 1} steps .* above the budget of {STEP_BUDGET}"):
        benchmodule.Bench.transient(recorder, "over", [(1e-10, 0.0), (2e-10, 1.0)], [(1e-10, 0.0), (2e-10, 1.0)], stop, over, "test")
    assert recorder.sent == []
    # just inside the budget the run goes ahead
    benchmodule.Bench.transient(recorder, "under", [(1e-10, 0.0), (2e-10, 1.0)], [(1e-10, 0.0), (2e-10, 1.0)],
                                STEP_BUDGET * 1e-12 * (1 - 1e-9), over, "test")
    assert len(recorder.sent) == 1


def test_hover_step_is_the_release_tau_over_73_with_no_cap():
    edge = metastability.edge_step_for(SLEW, SLEW)
    # a slow point: tau / 73 = 65.4 ps, above the edge step of 7.66 ps and kept
    assert metastability.step_for(4.775e-9) == pytest.approx(65.41e-12, rel=1e-3)
    assert metastability.step_for(4.775e-9) > 8 * edge
    # a fast point: tau / 73 = 1 ps
    assert metastability.step_for(73e-12) == pytest.approx(1e-12)
    # just above and just below the edge step the rule is the same ratio
    assert metastability.step_for(edge * 73 * 1.01) == pytest.approx(edge * 1.01)
    assert metastability.step_for(edge * 73 * 0.99) == pytest.approx(edge * 0.99)

