# Interval check of the V/T model
import json
import math
from pathlib import Path

import pytest

from oxsyncsheet import intervals, kit, scaling, vtmodel
from oxsyncsheet.intervals import Check, Interval, IntervalError
from test_scaling import NOMINAL, interpolate

CELL = "sky130_fd_sc_hd__dfxtp_1"


def scaled(factor_tau=1.0, shift=0.0):
    """NOMINAL with tau scaled and every other time shifted, so that corners differ."""
    values = {}
    for name, value in NOMINAL.items():
        if name.startswith("tau_") or name == "release_tau":
            values[name] = value * factor_tau
        elif name in vtmodel.LOGARITHMIC:
            values[name] = value * (1 + shift * 1e9)
        else:
            values[name] = value + shift
    return values


def table_of(supplies, temps, values, refined=None, process="tt"):
    """A table whose points carry the values given by name, None for a point without a model."""
    names = {kit.corner_name(process, temp, vdd): (vdd, temp) for vdd in supplies for temp in temps}
    refined = refined or {}
    names.update(refined)
    table = vtmodel.Table(CELL, process, tuple(supplies), tuple(temps), {}, {}, refined=dict(refined))
    for name in names:
        table.figures[name] = values.get(name)
        table.extrapolated[name] = False
        if table.figures[name] is None:
            table.reasons[name] = "failed for the test"
    return table


# a tt table of 1.40, 1.60, 1.80 V by 0, 25, 70 C, whose corners all differ
SUPPLIES, TEMPS = (1.4, 1.6, 1.8), (0.0, 25.0, 70.0)


def corner_values():
    values = {}
    for i, vdd in enumerate(SUPPLIES):
        for j, temp in enumerate(TEMPS):
            values[kit.corner_name("tt", temp, vdd)] = scaled(factor_tau=(3 - i) * (1 + 0.1 * j), shift=(i + 2 * j) * 1e-12)
    return values


def result(interval, table, ratio, textra, status="replayed", reason=None):
    entry = {"process": interval.process, "supplies": list(interval.supplies), "temps": list(interval.temps),
             "round": interval.round, "corners": intervals.corner_hash(table, interval), "status": status,
             "runs": 120, "core_seconds": 100.0, "worst": "setup_fall", "interval": interval}
    if status == "replayed":
        entry.update(vt_error_ratio=ratio, vt_textra_error_ratio=textra)
    else:
        entry["reason"] = reason
    return entry


# The split rule

@pytest.mark.parametrize("supplies, temps, axis, expected", [
    ((1.40, 1.60), (0.0, 25.0), "supply", 1.50),
    ((1.60, 1.75), (0.0, 25.0), "supply", 1.67),
    ((1.75, 1.80), (0.0, 25.0), "supply", 1.77),
    ((1.79, 1.80), (0.0, 25.0), "supply", None),
    ((1.78, 1.80), (0.0, 25.0), "supply", 1.79),
    ((1.40, 1.60), (0.0, 25.0), "temp", 12.0),
    ((1.40, 1.60), (-40.0, 0.0), "temp", -20.0),
    ((1.40, 1.60), (-40.0, -39.0), "temp", None),
    ((1.40, 1.60), (-40.0, 25.0), "temp", -8.0),
    ((1.40, 1.60), (100.0, 101.0), "temp", None),
])
def test_split_point_rounds_down_to_the_step_of_the_corner_names(supplies, temps, axis, expected):
    at = intervals.split_point(Interval("tt", supplies, temps), axis)
    assert at == (None if expected is None else pytest.approx(expected, rel=0, abs=1e-12))


@pytest.mark.parametrize("supply_factor, temp_factor, expected", [
    (3.0, 1.5, "supply"), (1.5, 3.0, "temp"), (2.0, 2.0, "supply"),
])
def test_split_axis_takes_the_larger_change_of_ln_tau_in_both_orders(supply_factor, temp_factor, expected):
    # tau multiplied by supply_factor from 1.40 to 1.60 V and by temp_factor from 0 to 25 C, on the rising edge only;
    # the falling edge changes less along both axes, so the rising one decides
    values = {}
    for i, vdd in enumerate((1.4, 1.6)):
        for j, temp in enumerate((0.0, 25.0)):
            point = dict(NOMINAL)
            point["tau_rise"] = NOMINAL["tau_rise"] * supply_factor ** i * temp_factor ** j
            point["tau_fall"] = NOMINAL["tau_fall"] * 1.1 ** (i + j)
            values[kit.corner_name("tt", temp, vdd)] = point
    table = table_of((1.4, 1.6), (0.0, 25.0), values)
    interval = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    print({axis: intervals.log_tau_change(table, interval, axis) for axis in ("supply", "temp")})
    assert intervals.log_tau_change(table, interval, "supply") == pytest.approx(math.log(supply_factor), rel=1e-12, abs=0)
    assert intervals.log_tau_change(table, interval, "temp") == pytest.approx(math.log(temp_factor), rel=1e-12, abs=0)
    assert intervals.split_axis(table, interval) == expected


def test_split_axis_needs_all_four_corners():
    values = corner_values()
    values["tt_025C_1v60"] = None
    table = table_of(SUPPLIES, TEMPS, values)
    with pytest.raises(IntervalError, match="lacks a model at a corner"):
        intervals.split_axis(table, Interval("tt", (1.4, 1.6), (0.0, 25.0)))


# Leaves and the lookup

def split(interval, axis, at):
    return (interval, axis, at)


def test_leaves_replace_a_split_by_its_halves_and_the_lookup_descends():
    table = table_of(SUPPLIES, TEMPS, corner_values())
    parent = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    lower, upper = parent.halves("supply", 1.5)
    splits = [split(parent, "supply", 1.5), split(upper, "temp", 12.0)]
    found, _ = intervals.leaves(table, splits)
    keys = {interval.key for interval in found}
    assert parent.key not in keys and upper.key not in keys and lower.key in keys
    assert len(found) == 4 - 1 + 2 - 1 + 2

    # a point in each half, on the split line (the upper half, as bisect takes a grid line), and in the last interval of both axes
    assert intervals.locate(table, splits, 1.45, 10.0) == lower
    assert intervals.locate(table, splits, 1.55, 10.0).temps == (0.0, 12.0)
    assert intervals.locate(table, splits, 1.55, 20.0).temps == (12.0, 25.0)
    assert intervals.locate(table, splits, 1.50, 10.0).supplies == (1.5, 1.6)
    assert intervals.locate(table, splits, 1.8, 70.0) == Interval("tt", (1.6, 1.8), (25.0, 70.0))


@pytest.mark.parametrize("vdd, temp", [(1.399, 10.0), (1.801, 10.0), (1.5, -0.1), (1.5, 70.1)])
def test_lookup_refuses_a_point_just_outside_the_grid(vdd, temp):
    table = table_of(SUPPLIES, TEMPS, corner_values())
    with pytest.raises(IntervalError, match="lies outside the tt grid"):
        intervals.locate(table, [], vdd, temp)


def test_split_of_no_leaf_is_refused():
    table = table_of(SUPPLIES, TEMPS, corner_values())
    with pytest.raises(IntervalError, match="names no interval of the tt grid"):
        intervals.leaves(table, [split(Interval("tt", (1.4, 1.5), (0.0, 25.0), 1), "temp", 12.0)])


# Bilinear estimate inside a leaf

def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval_by_hand():
    # the last interval of both axes, 1.60 to 1.80 V and 25 to 70 C, whose four corners all differ;
    # at 1.75 V and 60 C the weights are 0.75 across the supply and 35/45 along the temperature
    table = table_of(SUPPLIES, TEMPS, corner_values())
    estimate = vtmodel.bilinear(table, (1.6, 1.8), (25.0, 70.0), 1.75, 60.0)
    across, along = 0.75, 35 / 45
    names = {(1.6, 25.0): (1 - across) * (1 - along), (1.8, 25.0): across * (1 - along), (1.6, 70.0): (1 - across) * along,
             (1.8, 70.0): across * along}
    values = {pair: table.figures[kit.corner_name("tt", pair[1], pair[0])] for pair in names}
    assert len({round(value["tau_rise"] * 1e15) for value in values.values()}) == 4
    tau = math.exp(sum(weight * math.log(values[pair]["tau_rise"]) for pair, weight in names.items()))
    setup = sum(weight * values[pair]["setup_fall"] for pair, weight in names.items())
    print(f"tau {tau * 1e12:.4f} ps, setup {setup * 1e12:.4f} ps")
    assert estimate.values["tau_rise"] == pytest.approx(tau, rel=1e-12, abs=0)
    assert estimate.values["setup_fall"] == pytest.approx(setup, rel=1e-12, abs=0)

    # the ln weighting is a weighted geometric mean: tau_rise at the corners is 70 ps times 2.2 and 1.1 at 25 C
    # (1.60 and 1.80 V) and 2.4 and 1.2 at 70 C
    assert [values[pair]["tau_rise"] / 70e-12 for pair in names] == pytest.approx([2.2, 1.1, 2.4, 1.2], rel=1e-12, abs=0)
    product = (values[(1.6, 25.0)]["tau_rise"] ** names[(1.6, 25.0)] * values[(1.8, 25.0)]["tau_rise"] ** names[(1.8, 25.0)]
               * values[(1.6, 70.0)]["tau_rise"] ** names[(1.6, 70.0)] * values[(1.8, 70.0)]["tau_rise"] ** names[(1.8, 70.0)])
    assert estimate.values["tau_rise"] == pytest.approx(product, rel=1e-12, abs=0)

    # the tensor lookup of the same point agrees, and a point in the first interval does not take the last one's corners
    assert interpolate(table, 1.75, 60.0).values == estimate.values
    assert {name for name, _ in interpolate(table, 1.45, 10.0).points} == {
        "tt_000C_1v40", "tt_000C_1v60", "tt_025C_1v40", "tt_025C_1v60"}


def test_bilinear_of_a_half_uses_its_own_corners():
    values = corner_values()
    refined = {"tt_000C_1v50": (1.5, 0.0), "tt_025C_1v50": (1.5, 25.0)}
    values["tt_000C_1v50"] = scaled(factor_tau=7.0)
    values["tt_025C_1v50"] = scaled(factor_tau=9.0)
    table = table_of(SUPPLIES, TEMPS, values, refined)
    estimate = vtmodel.bilinear(table, (1.5, 1.6), (0.0, 25.0), 1.55, 12.5)
    assert {name for name, _ in estimate.points} == {"tt_000C_1v50", "tt_025C_1v50", "tt_000C_1v60", "tt_025C_1v60"}
    tau = math.exp(0.25 * sum(math.log(values[name]["tau_rise"]) for name in
                              ("tt_000C_1v50", "tt_025C_1v50", "tt_000C_1v60", "tt_025C_1v60")))
    assert estimate.values["tau_rise"] == pytest.approx(tau, rel=1e-12, abs=0)


# States of the leaves

def check_with(table, entries, splits=()):
    check = Check(CELL, {"models": {}}, list(splits), {})
    for entry in entries:
        check.results[entry["interval"].key] = entry
    return check


@pytest.mark.parametrize("ratio, textra, served", [
    (1.0, 1.0, True), (1.001, 0.5, False), (0.5, 1.001, False), (0.999, 0.999, True),
])
def test_an_interval_is_served_only_when_both_ratios_are_within_the_bound(ratio, textra, served):
    table = table_of(SUPPLIES, TEMPS, corner_values())
    interval = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    entry = result(interval, table, ratio, textra)
    state = next(state for state in intervals.states(check_with(table, [entry]), table) if state.interval.key == interval.key)
    assert state.served is served
    if not served:
        assert state.row == f"scaling:{CELL}/interval_tt_1v40_1v60_000C_025C"
        assert f"vt_error_ratio {ratio:.3f} and vt_textra_error_ratio {textra:.3f} against 1.0" in state.reason
        assert "its split is due at the next make intervals" in state.reason


def test_states_of_a_stale_result_a_failed_corner_and_a_failed_replay():
    values = corner_values()
    values["tt_070C_1v80"] = None
    table = table_of(SUPPLIES, TEMPS, values)
    passed = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    stale = Interval("tt", (1.6, 1.8), (0.0, 25.0))
    failed = Interval("tt", (1.4, 1.6), (25.0, 70.0))
    entries = [result(passed, table, 0.5, 0.5), dict(result(stale, table, 0.5, 0.5), corners="another model"),
               result(failed, table, None, None, status="failed", reason="the replay needs more than 600 runs, its limit")]
    found = {state.interval.key: state for state in intervals.states(check_with(table, entries), table)}
    assert found[passed.key].served
    assert not found[stale.key].served and "was not replayed on them" in found[stale.key].reason
    assert not found[failed.key].served
    assert found[failed.key].reason == ("its centre replay failed: the replay needs more than 600 runs, its limit; "
                                        "not served, its split is due at the next make intervals")

    # a tensor interval without a model at a corner stands on that corner's own row
    last = found[Interval("tt", (1.6, 1.8), (25.0, 70.0)).key]
    assert not last.served and last.row == f"scaling:{CELL}/tt_070C_1v80"
    rows = intervals.pending_rows(check_with(table, entries), table)
    assert [row.split()[0] for row in rows] == [f"scaling:{CELL}/interval_tt_1v40_1v60_025C_070C",
                                                f"scaling:{CELL}/interval_tt_1v60_1v80_000C_025C"]


def test_a_passed_interval_keeps_its_corners_when_a_point_added_for_its_neighbour_fails():
    # design review V5: 0 to 25 C missed and was split at 1.50 V; the refined point on the shared edge at 25 C failed,
    # and the 25 to 70 C interval, which passed, is still served from its own four corners
    values = corner_values()
    refined = {"tt_000C_1v50": (1.5, 0.0), "tt_025C_1v50": (1.5, 25.0)}
    values["tt_000C_1v50"] = scaled(factor_tau=2.5)
    values["tt_025C_1v50"] = None
    table = table_of(SUPPLIES, TEMPS, values, refined)
    missed = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    passing = Interval("tt", (1.4, 1.6), (25.0, 70.0))
    check = check_with(table, [result(missed, table, 2.8, 2.9), result(passing, table, 0.6, 0.7)], [split(missed, "supply", 1.5)])
    found = {state.interval.key: state for state in intervals.states(check, table)}
    assert found[passing.key].served
    lower, upper = missed.halves("supply", 1.5)
    for half in (lower, upper):
        assert not found[half.key].served and found[half.key].row == f"scaling:{CELL}/{half.name}"
        assert "no model at tt_025C_1v50 (failed for the test)" in found[half.key].reason
    estimate = vtmodel.bilinear(table, passing.supplies, passing.temps, 1.55, 30.0)
    assert {name for name, _ in estimate.points} == set(passing.corners())


# Readers

@pytest.fixture
def served(tmp_path):
    """A model file and a check that holds for it: 0 to 25 C passed, 25 to 70 C missed at 1.40 to 1.60 V."""
    table = table_of(SUPPLIES, TEMPS, corner_values())
    path = vtmodel.write_model(tmp_path / "model.json", table)
    table = vtmodel.read_model(path)
    passing = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    refused = Interval("tt", (1.4, 1.6), (25.0, 70.0))
    check = check_with(table, [result(passing, table, 0.4, 0.6), result(refused, table, 2.496, 2.587)])
    check.hashes = intervals.current_hashes(CELL, {"tt": table})
    return path, check


def test_a_point_in_a_refused_interval_is_refused_and_one_in_a_passed_interval_is_served(served):
    path, check = served
    estimate = intervals.estimate(CELL, "tt", 1.45, 10.0, model=path, check=check)
    assert {name for name, _ in estimate.points} == {"tt_000C_1v40", "tt_000C_1v60", "tt_025C_1v40", "tt_025C_1v60"}
    with pytest.raises(IntervalError) as refused:
        intervals.estimate(CELL, "tt", 1.45, 40.0, model=path, check=check)
    print(refused.value)
    message = str(refused.value)
    assert "lies in 1.40 to 1.60 V and 25 to 70 C, which is not served" in message
    assert ("vt_error_ratio 2.496 and vt_textra_error_ratio 2.587 against 1.0 at its centre, 1.5 V and 47.5 C (worst: setup_fall); "
            "not served, its split is due at the next make intervals") in message
    assert f"(pending row scaling:{CELL}/interval_tt_1v40_1v60_025C_070C)" in message

    # never replayed: the interval of 1.60 to 1.80 V has all four corners but no result
    with pytest.raises(IntervalError, match="its centre was not replayed on them"):
        intervals.estimate(CELL, "tt", 1.7, 10.0, model=path, check=check)


@pytest.mark.parametrize("cell, process, message", [
    ("sky130_fd_sc_hd__dfxtp_4", "tt", f"models {CELL} at process tt, not sky130_fd_sc_hd__dfxtp_4 at tt"),
    (CELL, "ss", f"models {CELL} at process tt, not {CELL} at ss"),
])
def test_model_of_another_cell_or_process_is_refused(served, cell, process, message):
    path, check = served
    with pytest.raises(IntervalError, match=message):
        intervals.estimate(cell, process, 1.45, 10.0, model=path, check=check)


def test_a_model_that_the_check_was_not_made_for_is_refused(served, tmp_path):
    path, check = served
    table = vtmodel.read_model(path)
    table.figures["tt_000C_1v40"] = dict(table.figures["tt_000C_1v40"], tau_rise=table.figures["tt_000C_1v40"]["tau_rise"] * 1.001)
    other = vtmodel.write_model(tmp_path / "other.json", table)
    with pytest.raises(IntervalError, match=r"was made for other inputs \(models: tt changed\)"):
        intervals.estimate(CELL, "tt", 1.45, 10.0, model=other, check=check)


def test_a_reader_refuses_every_point_once_a_source_changes(served, tmp_path, monkeypatch):
    path, _ = served
    root, _ = fake_root(tmp_path)
    netlist = root / "build/extracted/netlist.spice"
    monkeypatch.setattr(intervals, "ROOT", root)
    monkeypatch.setattr(intervals.kitmodule, "netlist", lambda cell: netlist)
    table = vtmodel.read_model(path)
    check = check_with(table, [result(Interval("tt", (1.4, 1.6), (0.0, 25.0)), table, 0.4, 0.6)])
    check.hashes = intervals.current_hashes(CELL, {"tt": table}, root, netlist)
    assert intervals.estimate(CELL, "tt", 1.45, 10.0, model=path, check=check).values
    source = root / "src/oxsyncsheet/replayvt.py"
    source.write_text(source.read_text() + "changed\n")
    with pytest.raises(IntervalError, match=rf"\(replay: src/oxsyncsheet/replayvt.py changed\), so no interval is served until make "
                                            rf"intervals runs again \(pending row scaling:{CELL}/intervals\)"):
        intervals.estimate(CELL, "tt", 1.45, 10.0, model=path, check=check)


# Hashes (design review V6)

def fake_root(tmp_path):
    root = tmp_path / "root"
    files = ["src/oxsyncsheet/vtmodel.py", "src/oxsyncsheet/fit.py", "src/oxsyncsheet/store.py", "src/oxsyncsheet/intervals.py", "src/oxsyncsheet/replayvt.py",
             "src/oxsyncsheet/replay.py", "src/oxsyncsheet/measure/bench.py", "src/oxsyncsheet/measure/dff.py", "src/oxsyncsheet/ngspice.py",
             "src/oxsyncsheet/characterize.py", "src/oxsyncsheet/cells.py", "src/oxsyncsheet/cells.toml", "src/oxsyncsheet/kit.py",
             "src/oxsyncsheet/decks/testbench.sp.j2", f"results/grid/tt_025C_1v80/{CELL}.json", "build/extracted/netlist.spice"]
    for name in files:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"content of {name}\n")
    return root, files


def test_a_change_of_any_input_makes_the_check_stale(tmp_path):
    root, files = fake_root(tmp_path)
    table = table_of(SUPPLIES, TEMPS, corner_values())
    netlist = root / "build/extracted/netlist.spice"
    stored = intervals.current_hashes(CELL, {"tt": table}, root, netlist)
    assert intervals.differences(stored, intervals.current_hashes(CELL, {"tt": table}, root, netlist)) == []
    groups = {"vtmodel.py": "builder", "fit.py": "builder", "store.py": "builder", "intervals.py": "replay", "replayvt.py": "replay", "replay.py": "replay",
              "bench.py": "measurement", "dff.py": "measurement", "ngspice.py": "measurement", "characterize.py": "measurement", "cells.py": "measurement",
              "cells.toml": "measurement", "kit.py": "measurement", "testbench.sp.j2": "decks", f"{CELL}.json": "records",
              "netlist.spice": "netlist"}
    for name in files:
        path = root / name
        before = path.read_text()
        path.write_text(before + "changed\n")
        found = intervals.differences(stored, intervals.current_hashes(CELL, {"tt": table}, root, netlist))
        print(name, found)
        assert len(found) == 1 and found[0].startswith(f"{groups[Path(name).name]}: ") and found[0].endswith(" changed")
        path.write_text(before)

    # a new record is named too
    extra = root / f"results/grid/tt_000C_1v50/{CELL}.json"
    extra.parent.mkdir(parents=True)
    extra.write_text("{}")
    assert intervals.differences(stored, intervals.current_hashes(CELL, {"tt": table}, root, netlist)) == [
        f"records: results/grid/tt_000C_1v50/{CELL}.json added"]


@pytest.mark.parametrize("relative, changed", [(1e-8, True), (1e-12, False)])
def test_the_model_hash_sees_a_figure_at_nine_digits(relative, changed):
    table = table_of(SUPPLIES, TEMPS, corner_values())
    before = intervals.model_hash(table)
    name = "tt_025C_1v60"
    table.figures[name] = dict(table.figures[name], tau_fall=table.figures[name]["tau_fall"] * (1 + relative) + 1e-27)
    assert (intervals.model_hash(table) != before) is changed


def test_a_missing_source_fails_the_hash(tmp_path):
    root, _ = fake_root(tmp_path)
    (root / "src/oxsyncsheet/decks/testbench.sp.j2").unlink()
    with pytest.raises(IntervalError, match="src/oxsyncsheet/decks/\\* names no file"):
        intervals.current_hashes(CELL, {}, root, root / "build/extracted/netlist.spice")


# The check file

def test_check_file_round_trip_and_garbled_files_fail(tmp_path):
    table = table_of(SUPPLIES, TEMPS, corner_values())
    parent = Interval("tt", (1.4, 1.6), (0.0, 25.0))
    check = check_with(table, [result(parent, table, 2.8, 2.9)], [split(parent, "supply", 1.5)])
    check.run = "a test"
    path = intervals.write_check(check, tmp_path / "check.json")
    back = intervals.read_check(CELL, path)
    assert back.splits == check.splits and set(back.results) == set(check.results)
    assert back.refined("tt") == [(1.4, 0.0), (1.4, 25.0), (1.5, 0.0), (1.5, 25.0), (1.6, 0.0), (1.6, 25.0)]

    data = json.loads(path.read_text())
    garbles = [
        (lambda data: data.update(kind="other"), "is not of kind"),
        (lambda data: data.update(cell="sky130_fd_sc_hd__dfxtp_4"), "checks 'sky130_fd_sc_hd__dfxtp_4'"),
        (lambda data: data["splits"][0].update(at=1.505), "off the step of the corner names"),
        (lambda data: data["splits"][0].update(axis="load"), "neither supply nor temp"),
        (lambda data: data["results"][0].update(status="maybe"), "neither replayed nor failed"),
        (lambda data: data["results"][0].update(vt_error_ratio=float("nan")), "not a finite number"),
        (lambda data: data["results"].append(dict(data["results"][0])), "repeats interval_tt_1v40_1v60_000C_025C"),
        (lambda data: data["results"][0].update(supplies=[1.6, 1.4]), "do not ascend"),
        (lambda data: data.pop("hashes"), "has no hashes"),
        (lambda data: data.update(hashes={"models": []}), "gives the hashes of 'models' as \\[\\], not a mapping"),
        (lambda data: data.update(results=[5]), "result 0 is 5, not a mapping"),
        (lambda data: data["results"][0].update(runs="many"), "gives runs as 'many', not a finite number"),
        (lambda data: data["splits"][0].update(round=intervals.ROUNDS), "only rounds below 3 are split"),
    ]
    for garble, message in garbles:
        copy = json.loads(json.dumps(data))
        garble(copy)
        path.write_text(json.dumps(copy))
        with pytest.raises(IntervalError, match=message):
            intervals.read_check(CELL, path)
    path.write_text("{")
    with pytest.raises(IntervalError, match="is not valid JSON"):
        intervals.read_check(CELL, path)
    with pytest.raises(IntervalError, match="is missing: run make intervals"):
        intervals.read_check(CELL, tmp_path / "none.json")


# The check's loop, with the replay stood in

def steep_tables(refined):
    """Every point, refined ones too, with a model whose tau rises steeply with the supply, so every split is along the supply."""
    values = {}
    points = {kit.corner_name("tt", temp, vdd): (vdd, temp) for vdd in SUPPLIES for temp in TEMPS}
    extra = {kit.corner_name("tt", temp, vdd): (vdd, temp) for vdd, temp in refined("tt") if not (vdd in SUPPLIES and temp in TEMPS)}
    for name, (vdd, temp) in {**points, **extra}.items():
        values[name] = scaled(factor_tau=math.exp(-10 * (vdd - 1.4)) * (1 + temp / 1000))
    return {"tt": table_of(SUPPLIES, TEMPS, values, extra)}


def test_the_check_splits_a_miss_replays_its_halves_and_stops_after_the_last_round(tmp_path, monkeypatch):
    # every interval that holds 1.43 V and 5 C misses, whatever its size, so only the rounds stop the splits
    replayed = []

    def side_by_side(jobs, workers):
        for cell, process, supplies, temps, values, folder, log in jobs:
            vdd, temp = (supplies[0] + supplies[1]) / 2, (temps[0] + temps[1]) / 2
            miss = supplies[0] <= 1.43 <= supplies[1] and temps[0] <= 5.0 <= temps[1]
            replayed.append((supplies, temps))
            yield {"process": process, "supplies": list(supplies), "temps": list(temps), "status": "replayed",
                   "vt_error_ratio": 1.5 if miss else 0.5, "vt_textra_error_ratio": 1.6 if miss else 0.4, "worst": "setup_fall",
                   "runs": 100, "core_seconds": 60.0, "seconds": 60.0}

    rebuild = steep_tables
    monkeypatch.setattr(intervals, "_side_by_side", side_by_side)
    monkeypatch.setattr(intervals, "check_path", lambda cell, root=None: tmp_path / "none.json")
    monkeypatch.setattr(intervals, "current_hashes",
                        lambda cell, tables, root=None: {group: {"file": "hash"} for group in (*intervals.SOURCES, "netlist", "records")})
    check = intervals.run(CELL, rebuild, 2, tmp_path / "out")

    # rounds 0 to 3: four tensor intervals, then two halves in each of three rounds
    assert len(replayed) == 4 + 2 * intervals.ROUNDS
    assert [split[0].round for split in check.splits] == [0, 1, 2]
    assert [split[2] for split in check.splits] == [pytest.approx(1.5), pytest.approx(1.45), pytest.approx(1.42)]
    table = rebuild(check.refined)["tt"]
    found = {state.interval.key: state for state in intervals.states(check, table)}
    refused = [state for state in found.values() if not state.served]
    assert len(refused) == 1 and refused[0].interval.round == intervals.ROUNDS
    assert refused[0].interval.supplies == (pytest.approx(1.42), pytest.approx(1.45))
    assert f"after {intervals.ROUNDS} rounds of refinement" in refused[0].reason

    # the report counts ten centres, six served leaves, three splits, one refusal and six added points
    text = scaling.intervals_rst(check, {"tt": table})
    print(text)
    assert ("10 centres replayed, 6 intervals served, 3 split, 1 refused; 6 points added by refinement: tt_000C_1v42, "
            "tt_000C_1v45, tt_000C_1v50, tt_025C_1v42, tt_025C_1v45, tt_025C_1v50; 1000 runs in 600 core-seconds.") in text
    assert "   * - 1.42 to 1.45 V and 0 to 25 C\n     - 3\n     - 1.500\n     - 1.600\n     - refused" in text
    assert "   * - 1.40 to 1.60 V and 0 to 25 C\n     - 0\n     - 1.500\n     - 1.600\n     - split at 1.5 V" in text

    # a second run with the same code and models replays nothing
    replayed.clear()
    monkeypatch.setattr(intervals, "read_check", lambda cell, allow_missing=False: check)
    again = intervals.run(CELL, rebuild, 2, tmp_path / "out")
    assert replayed == [] and again.results == check.results


def test_a_change_of_the_code_replays_every_leaf_again(tmp_path, monkeypatch):
    replayed = []

    def side_by_side(jobs, workers):
        for cell, process, supplies, temps, values, folder, log in jobs:
            replayed.append((supplies, temps))
            yield {"process": process, "supplies": list(supplies), "temps": list(temps), "status": "replayed",
                   "vt_error_ratio": 0.5, "vt_textra_error_ratio": 0.5, "worst": "hold_fall", "runs": 100, "core_seconds": 60.0}

    code = {"builder": {"vtmodel.py": "one"}}
    monkeypatch.setattr(intervals, "_side_by_side", side_by_side)
    monkeypatch.setattr(intervals, "check_path", lambda cell, root=None: tmp_path / "check.json")
    monkeypatch.setattr(intervals, "current_hashes", lambda cell, tables, root=None: {
        **{group: {"file": "hash"} for group in (*intervals.SOURCES, "netlist", "records")}, **code})
    first = intervals.run(CELL, steep_tables, 2, tmp_path / "out")
    assert len(replayed) == 4 and len(first.results) == 4

    # the same code keeps every result and split and replays only the new halves, and another builder drops them all
    first.splits.append((Interval("tt", (1.4, 1.6), (0.0, 25.0)), "supply", 1.5))
    monkeypatch.setattr(intervals, "read_check", lambda cell, allow_missing=False: first)
    replayed.clear()
    kept = intervals.run(CELL, steep_tables, 2, tmp_path / "out")
    assert kept.splits == first.splits and len(replayed) == 2
    code["builder"] = {"vtmodel.py": "two"}
    again = intervals.run(CELL, steep_tables, 2, tmp_path / "out")
    assert len(replayed) == 2 + 4 and again.splits == []


def test_a_code_change_during_the_run_is_refused(tmp_path, monkeypatch):
    table = table_of(SUPPLIES, TEMPS, corner_values())
    calls = []

    def hashes(cell, tables, root=None):
        calls.append(1)
        return {**{group: {"file": "hash"} for group in (*intervals.SOURCES, "netlist", "records")},
                "decks": {"testbench.sp.j2": "one" if len(calls) == 1 else "two"}}

    def side_by_side(jobs, workers):
        for cell, process, supplies, temps, values, folder, log in jobs:
            yield {"process": process, "supplies": list(supplies), "temps": list(temps), "status": "replayed",
                   "vt_error_ratio": 0.5, "vt_textra_error_ratio": 0.5, "worst": "hold_fall", "runs": 100, "core_seconds": 60.0}

    monkeypatch.setattr(intervals, "_side_by_side", side_by_side)
    monkeypatch.setattr(intervals, "check_path", lambda cell, root=None: tmp_path / "check.json")
    monkeypatch.setattr(intervals, "current_hashes", hashes)
    with pytest.raises(IntervalError, match="the code changed while the check ran \\(decks: testbench.sp.j2 changed\\)"):
        intervals.run(CELL, lambda refined: {"tt": table}, 2, tmp_path / "out")
    assert not (tmp_path / "check.json").exists()


def test_the_run_limit_refuses_the_run_past_its_count():
    from oxsyncsheet.ngspice import SimulationError

    class Session:
        runs = 0

        def run(self, *args, **kwargs):
            self.runs += 1
            return self.runs

    session = Session()
    intervals.limit(session, 3)
    assert [session.run() for _ in range(3)] == [1, 2, 3]
    with pytest.raises(SimulationError, match="needs more than 3 runs, its limit"):
        session.run()

