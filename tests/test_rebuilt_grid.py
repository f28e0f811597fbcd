# Rebuilt grid records and the CI sample list
import concurrent.futures

import pytest

from oxsyncsheet import cli, kit, scaling
from oxsyncsheet.scaling import FIGURES, ScalingError, compare
from test_scaling import NOMINAL, failed, record, shallowest

POINT = scaling.GridPoint("tt_025C_1v80", "tt", 1.8, 25.0, False)

# A hold of 20 ps sits below the 50 ps crossover, so 0.5 ps rules there. The
# tau of 70 ps lies above it and has 0.7 ps.
VALUES = {**NOMINAL, "hold_rise": 20e-12}


def moved(name, shift):
    return record(POINT, {**VALUES, name: VALUES[name] + shift})


# Figures against the committed record

def test_equal_records_agree():
    assert compare(record(POINT, VALUES), record(POINT, VALUES)) == []


@pytest.mark.parametrize("name, bound", [("tau_rise", 0.7e-12), ("hold_rise", 0.5e-12), ("hold_fall", 0.51e-12), ("maxstep", 0.5e-12)])
def test_bound_on_each_side_of_the_crossover(name, bound):
    assert scaling.rebuilt_bound(VALUES[name]) == pytest.approx(bound, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", FIGURES)
def test_figure_just_inside_and_just_past_the_bound(name, sign):
    committed = record(POINT, VALUES)
    bound = max(0.01 * abs(VALUES[name]), 0.5e-12)

    # move the fresh figure to 0.99 and then 1.01 of its bound
    inside = compare(moved(name, sign * 0.99 * bound), committed)
    past = compare(moved(name, sign * 1.01 * bound), committed)
    print(f"{name} {sign * bound * 1e12:+.3f} ps: {past}")
    assert inside == []
    assert len(past) == 1 and f": {name} " in past[0]


# Failed records

def test_failed_records_with_one_reason_agree():
    assert compare(failed(POINT, "the latch does not diverge"), failed(POINT, "the latch does not diverge")) == []


def test_failed_records_with_other_reasons_miss():
    misses = compare(failed(POINT, "the latch does not diverge"), failed(POINT, "no capture at the setup arrival"))
    print(misses)
    assert len(misses) == 1 and "the latch does not diverge" in misses[0] and "no capture at the setup arrival" in misses[0]


@pytest.mark.parametrize("fresh_failed", [True, False], ids=["fresh_failed", "committed_failed"])
def test_failed_against_measured_misses_in_both_orders(fresh_failed):
    pair = [failed(POINT, "the latch does not diverge"), record(POINT, VALUES)]
    fresh, committed = pair if fresh_failed else pair[::-1]
    misses = compare(fresh, committed)
    print(misses)
    assert len(misses) == 1
    assert ("fresh failed" if fresh_failed else "committed failed") in misses[0]


# Records that cannot be compared

@pytest.mark.parametrize("key, value", [("corner", "tt_100C_1v80"), ("process", "ss"), ("vdd", 1.6), ("temp", 100.0)])
def test_record_of_another_point_is_refused(key, value):
    with pytest.raises(ScalingError, match=f"gives {key} "):
        compare({**record(POINT, VALUES), key: value}, record(POINT, VALUES))


def drop_cell_fall(content):
    content["clock_to_q"].pop("cell_fall")


def drop_rise_tco(content):
    content["metastability"]["rise"].pop("tco")


def drop_fall_reference(content):
    content["metastability"]["fall"].pop("reference")


def quote_rise_reference(content):
    content["metastability"]["rise"]["reference"]["time"] = "12e-12"


def quote_release_tau(content):
    content["release"]["tau"] = "73e-12"


def quote_hold(content):
    content["constraints"]["hold_rise"] = [["20e-12"]]


@pytest.mark.parametrize("garbled_side", ["fresh", "committed"])
@pytest.mark.parametrize("garble, message", [
    (drop_cell_fall, "has no clock_to_q.cell_fall"),
    (drop_rise_tco, "has no metastability.rise.tco"),
    (drop_fall_reference, "has no metastability.fall.reference"),
    (quote_rise_reference, "metastability.rise.reference.time as '12e-12', not a finite number"),
    (quote_release_tau, "release.tau as '73e-12', not a finite number"),
    (quote_hold, "constraints.hold_rise as '20e-12', not a finite number"),
])
def test_garbled_record_is_named(garbled_side, garble, message):
    sides = {"fresh": record(POINT, VALUES), "committed": record(POINT, VALUES)}
    garble(sides[garbled_side])
    with pytest.raises(ScalingError, match=message) as raised:
        compare(sides["fresh"], sides["committed"])
    print(raised.value)
    assert POINT.name in str(raised.value)


# Sample list

RECORD = '[[record]]\ncell = "sky130_fd_sc_hd__dfxtp_1"\ncorner = "tt_025C_1v80"\nruns = 683\n'


def patch(process, supplies, temps):
    return (f'[[patch]]\ncell = "sky130_fd_sc_hd__dfxtp_1"\nprocess = "{process}"\n'
            f'supplies = {supplies}\ntemps = {temps}\nruns = 100\n')


class NoPool:
    def __init__(self, *args, **kwargs):
        pytest.fail("the sample started its jobs before the list was checked")


@pytest.fixture
def no_jobs(monkeypatch):
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", NoPool)


def sample(tmp_path, text):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path, cli.main(["sample", "--list", str(path), "--out", str(tmp_path / "out"), "--grid", str(tmp_path / "grid")])


def test_grid_of_the_chosen_points():
    shipped = kit.Kit().shipped_points()
    names = {process: {point.name for point in scaling.grid(process, shipped).points} for process in ("tt", "ss")}
    assert {"tt_025C_1v80", "tt_100C_1v80", "ss_025C_1v76"} <= names["tt"] | names["ss"]
    assert not {"tt_025C_1v70", "tt_050C_1v80"} & names["tt"]
    assert "ss_025C_1v80" not in names["ss"]


@pytest.mark.parametrize("patches, point", [
    (patch("tt", [1.8, 1.7], [25.0]), "tt_025C_1v70"),
    (patch("tt", [1.8], [25.0, 50.0]), "tt_050C_1v80"),
    (patch("ss", [1.76], [25.0]) + patch("ss", [1.8], [25.0]), "ss_025C_1v80"),
])
def test_patch_off_its_grid_is_refused_before_any_job(tmp_path, capsys, no_jobs, patches, point):
    path, code = sample(tmp_path, RECORD + patches)
    message = capsys.readouterr().err
    print(message)
    assert code == 1
    assert f"{path}: the patch point {point} is not on the {point[:2]} grid" in message


def test_list_without_a_record_is_refused(tmp_path, capsys, no_jobs):
    path, code = sample(tmp_path, patch("tt", [1.8], [25.0]))
    assert code == 1
    assert f"{path} lists no record" in capsys.readouterr().err


def test_list_on_the_grid_reaches_the_jobs(tmp_path, no_jobs):
    with pytest.raises(pytest.fail.Exception, match="started its jobs"):
        sample(tmp_path, RECORD + patch("tt", [1.8], [25.0, 100.0]))


def test_failed_record_without_a_reason_is_refused():
    print("a failed record must say why")
    silent = failed(POINT, "")
    with pytest.raises(ScalingError, match="gives no reason"):
        compare(silent, failed(POINT, "no capture at the setup arrival"))
    with pytest.raises(ScalingError, match="gives no reason"):
        compare(failed(POINT, "no capture at the setup arrival"), silent)


def test_record_with_another_extrapolated_mark_is_refused():
    marked = record(scaling.GridPoint("tt_025C_1v80", "tt", 1.8, 25.0, True), VALUES)
    with pytest.raises(ScalingError, match="extrapolated"):
        compare(marked, record(POINT, VALUES))


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("runs = 683\n", ""), "record 1 has no runs"),
    (RECORD.replace("runs = 683", "runs = 0"), "not a positive count"),
    (RECORD + patch("tt", [1.8], [25.0]).replace("temps = [25.0]\n", ""), "patch 1 has no temps"),
    (RECORD.replace("dfxtp_1", "nokit_1"), "nokit_1"),
    (RECORD.replace("tt_025C_1v80", "tt_033C_1v80"), "tt_033C_1v80"),
    (RECORD + patch("tt", [1.804], [25.0]), "1.804 V, 25.0 C is not on the tt grid"),
    (RECORD + patch("tt", [1.8], [25.4]), "1.8 V, 25.4 C is not on the tt grid"),
])
def test_garbled_list_is_refused_before_any_job(tmp_path, capsys, no_jobs, text, message):
    path, code = sample(tmp_path, text)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert message in error


def test_points_without_a_model_agree_only_on_the_same_reason():
    apart = {**VALUES, "tau_fall": VALUES["release_tau"] / 1.3}
    print("both records miss their model with the same reason, then only one does")
    assert compare(record(POINT, apart), record(POINT, apart)) == []
    for fresh, committed in ((record(POINT, apart), record(POINT, VALUES)), (record(POINT, VALUES), record(POINT, apart))):
        found = compare(fresh, committed)
        assert len(found) == 1 and "disagree" in found[0] and "a model" in found[0]


def test_reference_at_another_tdc_agrees_only_with_the_same_miss():
    deeper = record(POINT, VALUES)
    shallowest(deeper["metastability"]["rise"], first=1)
    print("a reference at Tdc 10^-10.25 s leaves the point without a model")
    assert compare(deeper, deeper) == []
    for fresh, committed in ((deeper, record(POINT, VALUES)), (record(POINT, VALUES), deeper)):
        found = compare(fresh, committed)
        assert len(found) == 1 and "reference is taken at Tdc" in found[0] and "a model" in found[0]
