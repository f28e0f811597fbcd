# V/T replay figures and refusals
import io

import pytest

from oxsyncsheet import intervals, kit, replayvt, scaling
from oxsyncsheet.measure import metastability
from oxsyncsheet.measure.metastability import Outcome
from oxsyncsheet.ngspice import SimulationError
from oxsyncsheet.replayvt import Comparison, allowance, predicted_time
from test_replay import GridStandIn, data_windows  # noqa: F401
from test_scaling import NOMINAL
from test_sweep import BOUNDARY, LOAD, RELEASE_TAU, SETUP, SLEW

CELL = "sky130_fd_sc_hd__dfxtp_1"
SUPPLIES = (1.6, 1.8)
TEMPS = (25.0, 100.0)


# Allowance and predicted time

@pytest.mark.parametrize("value, expected", [
    (39.9e-12, 2e-12), (40.1e-12, 2.005e-12), (-39.9e-12, 2e-12), (-40.1e-12, 2.005e-12),
])
def test_allowance_just_past_the_crossover(value, expected):
    assert allowance(value) == pytest.approx(expected, rel=1e-9, abs=0)


def test_predicted_time_by_hand():
    values = {"reference_rise": 12e-12, "tau_rise": 70e-12, "tw_rise": 30e-12, "tco_rise": 370e-12,
              "reference_fall": -8e-12, "tau_fall": 65e-12, "tw_fall": 25e-12, "tco_fall": 377e-12}

    # the master's time at Tdc 1 fs, from the master's reference and not from Q's tco:
    # 12 + 70 ln(30000) = 12 + 70 * 10.3089527 = 733.6267 ps
    # and -8 + 65 ln(25000) = -8 + 65 * 10.1266311 = 650.2310 ps
    assert predicted_time(values, "rise", 1e-15) == pytest.approx(733.6267e-12, rel=0, abs=1e-16)
    assert predicted_time(values, "fall", 1e-15) == pytest.approx(650.2310e-12, rel=0, abs=1e-16)


# Worst ratio

# ratios 0.2 and 0.8 of two setup rows, and 1.2 of one hold row
ROWS = [("setup", "setup_rise", 100e-12, 101e-12), ("setup", "setup_fall", 100e-12, 104e-12), ("hold", "hold_rise", 20e-12, 22.4e-12)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["forward", "reversed"])
def test_worst_per_kind_and_overall(rows):
    comparison = Comparison(io.StringIO())
    for row in rows:
        comparison.add(*row)
    print(comparison.out.getvalue())
    assert comparison.worst("setup")[1] == "setup_fall"
    assert comparison.worst("setup")[4] == pytest.approx(0.8, rel=1e-9, abs=0)
    assert comparison.worst("hold")[1] == "hold_rise"
    assert comparison.worst()[1] == "hold_rise"
    assert comparison.worst()[4] == pytest.approx(1.2, rel=1e-9, abs=0)


def test_empty_kind_is_refused():
    comparison = Comparison(io.StringIO())
    with pytest.raises(SimulationError, match="no figure was compared"):
        comparison.worst()
    comparison.add(*ROWS[0])
    with pytest.raises(SimulationError, match="no time figure was compared"):
        comparison.worst("time")


def test_error_ratio_by_hand():
    comparison = Comparison(io.StringIO())
    comparison.add("clock_to_q", "cell_rise", 300e-12, 309e-12)
    comparison.add("hold", "hold_rise", 50e-12, 45e-12)
    comparison.add("time", "rise data output time", 1000e-12, 1040e-12)

    # error over max(5 % of the simulated value, 2 ps):
    # 9 / max(15, 2) = 0.6, 5 / max(2.5, 2) = 2.0 and 40 / max(50, 2) = 0.8
    # The interpolated value would give 2.222 for the hold row.
    hand = [9 / 15, 5 / 2.5, 40 / 50]
    print(comparison.out.getvalue())
    assert [row[4] for row in comparison.rows] == pytest.approx(hand, rel=1e-9, abs=0)
    assert comparison.worst()[1] == "hold_rise"
    assert comparison.worst()[4] == pytest.approx(2.0, rel=1e-9, abs=0)


# Refusals before the bench

class NoBench:
    def __init__(self, *args, **kwargs):
        pytest.fail("the V/T replay built its bench")


@pytest.fixture
def model(tmp_path, monkeypatch):
    """A model of one tt interval, 1.60 to 1.80 V and 25 to 100 C, whose centre check passed."""
    monkeypatch.setattr(replayvt.benchmodule, "Bench", NoBench)
    names = [kit.corner_name("tt", temp, vdd) for vdd in SUPPLIES for temp in TEMPS]
    table = scaling.Table(CELL, "tt", SUPPLIES, TEMPS, {name: dict(NOMINAL) for name in names}, {name: False for name in names})
    path = scaling.write_model(tmp_path / "model.json", table)
    passed_check(monkeypatch, scaling.read_model(path))
    return path


def passed_check(monkeypatch, table):
    """A check that holds for the table and the tree, with every tensor interval passed, as the committed one would be read."""
    check = intervals.Check(CELL, intervals.current_hashes(CELL, {"tt": table}), [], {})
    for interval in intervals.tensor_intervals(table):
        check.results[interval.key] = {
            "interval": interval, "status": "replayed", "vt_error_ratio": 0.5, "vt_textra_error_ratio": 0.5,
            "corners": intervals.corner_hash(table, interval), "round": 0}
    monkeypatch.setattr(intervals, "read_check", lambda cell, path=None, allow_missing=False: check)
    return check


def replay(model, vdd, temp, process="tt", cell=CELL):
    corner = kit.Corner(kit.corner_name(process, temp, vdd), process, temp, vdd)
    return replayvt.run(cell, model, "header.spice", "netlist.spice", corner, model.parent / "runs", out=io.StringIO())


@pytest.mark.parametrize("cell, process, message", [
    ("sky130_fd_sc_hd__dfxtp_4", "tt", f"models {CELL} at process tt, not sky130_fd_sc_hd__dfxtp_4 at tt"),
    (CELL, "ss", f"models {CELL} at process tt, not {CELL} at ss"),
])
def test_model_of_another_cell_or_process_is_refused(model, cell, process, message):
    with pytest.raises(scaling.ScalingError, match=message):
        replay(model, 1.7, 50.0, process, cell)


@pytest.mark.parametrize("vdd, temp", [(1.801, 50.0), (1.599, 50.0), (1.7, 100.5), (1.7, 24.5)])
def test_point_just_outside_the_grid_is_refused(model, vdd, temp):
    with pytest.raises(scaling.ScalingError, match="lies outside the tt grid"):
        replay(model, vdd, temp)


@pytest.mark.parametrize("vdd, temp", [(1.7, 50.0), (1.8, 100.0)])
def test_point_on_the_grid_reaches_the_bench(model, vdd, temp):
    with pytest.raises(pytest.fail.Exception, match="built its bench"):
        replay(model, vdd, temp)


def test_point_of_an_interval_that_missed_never_reaches_the_bench(model, monkeypatch):
    table = scaling.read_model(model)
    check = passed_check(monkeypatch, table)
    for entry in check.results.values():
        entry.update(vt_error_ratio=1.2, vt_textra_error_ratio=1.3)
    with pytest.raises(scaling.ScalingError, match="which is not served: vt_error_ratio 1.200 and vt_textra_error_ratio 1.300"):
        replay(model, 1.7, 50.0)


SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_DIR")


def test_environment_without_signoff_is_refused(model, monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError) as raised:
        replayvt.from_environment(CELL, model)
    print(raised.value)
    for name in SIGNOFF:
        assert name in str(raised.value)

    # name only what is still lacking
    for name, value in zip(SIGNOFF[:-1], ("header.spice", "netlist.spice", "1.7", "50", "tt")):
        monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError, match="needs SIGNOFF_DIR from signoff$"):
        replayvt.from_environment(CELL, model)


@pytest.mark.parametrize("simulated, predicted", [(float("nan"), 1e-10), (1e-10, float("nan")), (float("inf"), 1e-10)])
def test_comparison_refuses_a_value_that_is_not_finite(simulated, predicted):
    comparison = Comparison(io.StringIO())
    comparison.add("time", "first", 1e-10, 1.01e-10)
    with pytest.raises(SimulationError, match="must both be finite"):
        comparison.add("time", "second", simulated, predicted)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1v8"), ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_VDD", "nan")])
def test_garbled_signoff_number_is_named(model, monkeypatch, name, value):
    for variable, setting in zip(SIGNOFF, ("header.spice", "netlist.spice", "1.7", "50", "tt", "run")):
        monkeypatch.setenv(variable, setting)
    monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError, match=f"{name} is '{value}'"):
        replayvt.from_environment(CELL, model)


def test_textra_ratio_by_hand():
    # master 817.7 ps predicted, 770.4 ps simulated, reference 20 ps measured: 47.3 ps over 5% of 750.4 ps
    ratio = replayvt.textra_ratio(817.7e-12, 770.4e-12, 20.0e-12)
    print(f"Textra ratio {ratio:.4f}")
    assert ratio == pytest.approx(47.3 / 37.52, rel=1e-9, abs=0)
    assert replayvt.textra_ratio(817.7e-12, 770.4e-12, 750.0e-12) == pytest.approx(47.3 / 2.0, rel=1e-9, abs=0)

    # a reference before the clock edge lengthens Textra
    assert replayvt.textra_ratio(817.7e-12, 770.4e-12, -20.0e-12) == pytest.approx(47.3 / 39.52, rel=1e-9, abs=0)


# The replay's flow on stand-in runs

# master times of the stand-in runs against the interpolated model, and the reference each edge measures at Tdc 1e-10 s
OFFSET = {"rise": -3e-12, "fall": 5e-12}
MEASURED = {"rise": 10e-12, "fall": -6e-12}
Q_LAG = 300e-12


class StandInBench:
    def __init__(self, cell, corner, *args, **kwargs):
        self.corner = corner
        self.session = type("Session", (), {"runs": 0})()

    def close(self):
        pass


class StandInSweep:
    def __init__(self, bench, edge, *args):
        self.edge = edge
        self.capture = 1e-9

    def outcome(self, delta, stage):
        return Outcome(True, 100e-12, 370e-12)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A model of NOMINAL at every grid point, and stand-ins for every simulation of the replay."""
    names = [kit.corner_name("tt", temp, vdd) for vdd in SUPPLIES for temp in TEMPS]
    table = scaling.Table(CELL, "tt", SUPPLIES, TEMPS, {name: dict(NOMINAL) for name in names}, {name: False for name in names})
    path = scaling.write_model(tmp_path / "model.json", table)
    passed_check(monkeypatch, scaling.read_model(path))
    references = dict(MEASURED)

    def point(sweep, boundary, side, tdc, stage):
        master = predicted_time(NOMINAL, sweep.edge, tdc) + OFFSET[sweep.edge]
        return Outcome(True, master, None if tdc == replayvt.TDC[-1] else master + Q_LAG)

    def choose_side(sweep, boundary):
        return "capture", {"capture": Outcome(True, references[sweep.edge], 400e-12), "miss": Outcome(False, None, None)}

    monkeypatch.setattr(replayvt.benchmodule, "Bench", StandInBench)
    monkeypatch.setattr(replayvt.tables, "arc_run", lambda *args: {name: NOMINAL[name] for name in ("cell_rise", "cell_fall")})
    monkeypatch.setattr(replayvt.constraints, "measure", lambda *args: {
        f"{kind}_{edge}": [[NOMINAL[f"{kind}_{edge}"]]] for kind in ("setup", "hold") for edge in ("rise", "fall")})
    monkeypatch.setattr(replayvt.metastability, "Sweep", StandInSweep)
    monkeypatch.setattr(replayvt.metastability, "choose_side", choose_side)
    monkeypatch.setattr(replayvt.metastability, "point", point)
    monkeypatch.setattr(replayvt, "boundary_of", lambda sweep, setup: -5e-11)
    return path, references


def test_replay_times_the_master_against_the_interpolated_reference(stand_in):
    path, _ = stand_in
    corner = kit.Corner(kit.corner_name("tt", 50.0, 1.7), "tt", 50.0, 1.7)
    out = io.StringIO()
    comparison = replayvt.run(CELL, path, "header.spice", "netlist.spice", corner, path.parent / "runs", out=out)
    printed = out.getvalue()
    print(printed)

    # The shallowest Tdc 10^-12.625 s gives the worst ratios, because Textra grows with depth:
    # rise: 12 + 70 ln(30 * 10^0.625) = 12 + 70 * 4.84027 = 350.819 ps predicted, 347.819 ps simulated
    # fall: -8 + 65 ln(25 * 10^0.625) = -8 + 65 * 4.65799 = 294.769 ps predicted, 299.769 ps simulated
    # time ratio of fall 5 / (0.05 * 299.769) = 0.33359
    # Textra ratio of fall from its measured -6 ps, 5 / (0.05 * 305.769) = 0.32705, and of rise
    # from its measured 10 ps, 3 / (0.05 * 337.819) = 0.17761
    shallowest = replayvt.TDC[0]
    rise = predicted_time(NOMINAL, "rise", shallowest)
    fall = predicted_time(NOMINAL, "fall", shallowest)
    assert rise == pytest.approx(350.819e-12, rel=1e-5, abs=0)
    assert fall == pytest.approx(294.769e-12, rel=1e-5, abs=0)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert comparison.worst("time")[1] == f"fall data master time at Tdc {shallowest:.3e} s"
    assert float(figures["vt_error_ratio_time"]) == pytest.approx(0.33359, rel=1e-4, abs=0)
    assert float(figures["vt_textra_error_ratio"]) == pytest.approx(0.32705, rel=1e-4, abs=0)
    assert float(figures["vt_error_ratio_clock_to_q"]) == 0
    assert float(figures["vt_error_ratio"]) == pytest.approx(0.33359, rel=1e-4, abs=0)

    # Q's time beside every point, and the point without a Q crossing named
    lines = [line for line in printed.splitlines() if line.startswith("  ") and " master time at Tdc " in line]
    assert len(lines) == 2 * len(replayvt.TDC)
    assert sum("no Q crossing" in line for line in lines) == 2
    assert f"Q {(fall + 5e-12 + Q_LAG) * 1e12:.2f} ps" in lines[len(replayvt.TDC)]

    # Textra from the reference measured at this point, never the interpolated one
    assert "Textra 337.82 ps, ratio 0.178" in lines[0]
    assert "Textra 305.77 ps, ratio 0.327" in lines[len(replayvt.TDC)]
    assert "rise data reference: master 10.00 ps at Tdc 1e-10 s on the capture side, interpolated 12.00 ps" in printed


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reference_run_without_a_master_crossing_fails(stand_in, edge):
    path, references = stand_in
    references[edge] = None
    corner = kit.Corner(kit.corner_name("tt", 50.0, 1.7), "tt", 50.0, 1.7)
    with pytest.raises(SimulationError, match=f"{edge} data: the master latch does not cross half the supply at Tdc 1e-10 s "
                                              "on the capture side, so the point has no reference for Textra") as raised:
        replayvt.run(CELL, path, "header.spice", "netlist.spice", corner, path.parent / "runs", out=io.StringIO())
    print(raised.value)


# The boundary found afresh, on the sweep's own stages

def test_boundary_is_found_on_one_data_window(data_windows):
    # pace the stand-in so that its coarse bracket is wider than BRACKET and must be narrowed
    bench = GridStandIn()
    bench.pace = 3.0
    sweep = metastability.Sweep(bench, "rise", SLEW, SLEW, LOAD, 3e-9 * bench.pace, metastability.step_for(RELEASE_TAU))
    nominal = metastability.nominal(sweep, SETUP, "stand-in")
    sweep.window = nominal.q + metastability.WINDOW_TAUS * RELEASE_TAU
    boundary = replayvt.boundary_of(sweep, SETUP)
    side, _ = metastability.choose_side(sweep, boundary)
    metastability.point(sweep, boundary, side, replayvt.TDC[0], "replay")
    stages = [stimulus.split(", ")[1] for stimulus in bench.stimuli]
    fixed = stages.index("bracket under the data-edge window")
    print(f"boundary {boundary * 1e12:.6f} ps after {len(stages)} runs, the window fixed after {fixed}: "
          f"{', '.join(dict.fromkeys(stages))}")
    assert boundary == pytest.approx(BOUNDARY, rel=0, abs=1e-18)

    # check the coarse bracket is narrowed on the data edge's own windows before the window is fixed on it
    assert stages[:fixed] == sorted(stages[:fixed], key=["nominal at setup", "coarse sweep", "bracket narrowing"].index)
    assert "bracket narrowing" in stages[:fixed]
    assert len(set(data_windows[:fixed])) == fixed
    capture, miss = bench.deltas[fixed:fixed + 2]
    assert stages[fixed + 1] == stages[fixed] and 0 < miss - capture <= metastability.BRACKET
    assert sweep.data_span == pytest.approx(metastability.data_window(capture, miss), rel=0, abs=1e-21)

    # check the bisection, the side choice and the point step on the fixed window
    assert {"boundary", "side choice", "replay"} <= set(stages[fixed:])
    assert all(window == data_windows[fixed] for window in data_windows[fixed:])
