# Voltage and temperature scaling tests
import bisect
import csv
import functools
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from oxsyncsheet import cells, characterize, kit, scaling, store
from oxsyncsheet.kit import Corner
from oxsyncsheet.scaling import FIGURES, ScalingError, Table, figures, inversion, load_table
from oxsyncsheet.vtmodel import bilinear

CELL = "sky130_fd_sc_hd__dfxtp_1"
SWEEP = 10.0 ** (-10 - np.arange(29) / 4)

# a measured point, in seconds
NOMINAL = {
    "tau_rise": 70e-12, "tau_fall": 65e-12, "tw_rise": 30e-12, "tw_fall": 25e-12, "reference_rise": 12e-12, "reference_fall": -8e-12,
    "tco_rise": 370e-12, "tco_fall": 377e-12, "cell_rise": 310e-12, "cell_fall": 300e-12,
    "setup_rise": 72e-12, "setup_fall": 127e-12, "hold_rise": -41e-12, "hold_fall": -51e-12,
    "release_tau": 73e-12, "maxstep": 1e-12,
}

# two tt points shipped at 1.80 V, 25 C and 100 C
SHIPPED = [Corner("tt_025C_1v80", "tt", 25.0, 1.8), Corner("tt_100C_1v80", "tt", 100.0, 1.8)]


def interpolate(table, vdd, temp):
    """The bilinear estimate of the tensor interval that holds a query, the lower one on a grid line and the nearest edge one beyond the grid."""
    row = min(max(bisect.bisect_right(table.supplies, vdd) - 1, 0), len(table.supplies) - 2)
    column = min(max(bisect.bisect_right(table.temps, temp) - 1, 0), len(table.temps) - 2)
    return bilinear(table, table.supplies[row:row + 2], table.temps[column:column + 2], vdd, temp)


def sweep(tau, tw, reference, tco):
    """One data edge whose master Textra follows tau ln(Tw / Tdc) exactly below the shallowest point, with Q a fixed lag behind the master.

    The shallowest point is the reference, so its master time is the reference time, off the line as on the bend of a real sweep.
    """
    points = [{"tdc": float(tdc), "master": reference + tau * math.log(tw / tdc), "q": tco + tau * math.log(tw / tdc)} for tdc in SWEEP]
    points[0]["master"] = reference
    return {"tco": tco, "reference": {"tdc": 1e-10, "time": reference}, "points": points, "absent": [],
            "boundary": -5e-11, "side": "capture", "maxstep": 1e-12}


def record(point, values=NOMINAL, cell=CELL):
    return {
        "kind": "grid", "status": "measured", "reason": None,
        "cell": cell, "corner": point.name, "process": point.process, "vdd": point.vdd, "temp": point.temp,
        "extrapolated": point.extrapolated, "netlist": "synthetic", "hashes": {"metastability": f"synthetic {point.name}"},
        "runs": {"total": 0}, "seconds": 0.0, "maxstep": values["maxstep"],
        "release": {"tau": values["release_tau"]}, "release_slave": {"tau": 0.95 * values["release_tau"]},
        "clock_to_q": {"clock_slew": 1.225e-10, "load": 3.43e-15, "cell_rise": values["cell_rise"], "cell_fall": values["cell_fall"]},
        "constraints": {name: [[values[name]]] for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")},
        "metastability": {edge: sweep(values[f"tau_{edge}"], values[f"tw_{edge}"], values[f"reference_{edge}"], values[f"tco_{edge}"])
                          for edge in ("rise", "fall")},
    }


def failed(point, reason="no output crossing at Tdc 1e-16 s", cell=CELL):
    return {"kind": "grid", "status": "failed", "reason": reason, "cell": cell, "corner": point.name,
            "process": point.process, "vdd": point.vdd, "temp": point.temp, "extrapolated": point.extrapolated}


def deep_five(sweep):
    """The reference point and the five deepest points of a sweep, too few for a regime."""
    return sweep["points"][:1] + sweep["points"][-5:]


def shallowest(sweep, first=None, tdc=None):
    """Start a sweep at another point, or move its first point to another Tdc, with the reference following."""
    if first is not None:
        sweep["points"] = sweep["points"][first:]
    if tdc is not None:
        sweep["points"][0]["tdc"] = tdc
    sweep["reference"] = {"tdc": sweep["points"][0]["tdc"], "time": sweep["points"][0]["master"]}


@functools.cache
def tree_hashes():
    """The netlist hash and the grid section hashes of this tree."""
    netlist = kit.file_hash(kit.netlist(CELL))
    return netlist, characterize.section_hashes(cells.cell(CELL), netlist, grid=True)


def fresh(content):
    """A record as the tree's code would write it now."""
    netlist, hashes = tree_hashes()
    return {**content, "netlist": netlist, "hashes": dict(hashes)}


def output_timed(content):
    """A stale record of the sweep timed on Q's 50% crossing, before the master timing."""
    content = json.loads(json.dumps(content))
    for section in content.get("metastability", {}).values():
        section.pop("reference")
        section["points"] = [{"tdc": point["tdc"], "time": point["q"]} for point in section["points"]]
    content["hashes"] = {"metastability": "output-timed sweep", "point": "output-timed sweep"}
    return content


def write(folder, content):
    path = store.record_path(folder, content["corner"], content["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content))
    return path


def small_grid(supplies, temps, process="tt"):
    points = tuple(scaling.GridPoint(kit.corner_name(process, temp, vdd), process, vdd, temp, not (vdd == 1.8 and 25 <= temp <= 100))
                   for vdd in supplies for temp in temps)
    return scaling.Grid(process, tuple(supplies), tuple(temps), points)


# Grid

def test_grid_of_the_installed_kit():
    shipped = kit.Kit().shipped_points()
    sizes = {}
    for process in ("tt", "ss", "ff"):
        found = scaling.grid(process, shipped)
        sizes[process] = (found.supplies, found.temps)
        print(f"{process}: {len(found.supplies)} supplies by {len(found.temps)} temperatures, "
              f"{sum(point.extrapolated for point in found.points)} of {len(found.points)} extrapolated")
        assert len(found.points) == len(found.supplies) * len(found.temps)
        assert len({point.name for point in found.points}) == len(found.points)
    assert sizes["tt"] == ((1.0, 1.2, 1.4, 1.6, 1.75, 1.8, 1.85, 1.95), (-40.0, 0.0, 25.0, 70.0, 85.0, 100.0, 110.0, 125.0))
    assert sizes["ss"] == ((1.0, 1.2, 1.28, 1.35, 1.4, 1.44, 1.6, 1.76), (-40.0, 25.0, 100.0, 125.0))
    assert sizes["ff"] == ((1.2, 1.4, 1.56, 1.65, 1.76, 1.95), (-40.0, 25.0, 100.0, 125.0))

    # check the marks at the edges of the shipped spans
    marks = {point.name: point.extrapolated for process in ("tt", "ss", "ff") for point in scaling.grid(process, shipped).points}
    for name in ("tt_025C_1v80", "tt_085C_1v80", "tt_100C_1v80", "ss_n40C_1v28", "ss_100C_1v76", "ff_n40C_1v56", "ff_100C_1v95"):
        assert marks[name] is False, name
    for name in ("tt_000C_1v80", "tt_125C_1v80", "tt_025C_1v60", "tt_025C_1v95", "ss_125C_1v40", "ss_025C_1v20", "ff_025C_1v40", "ff_125C_1v95"):
        assert marks[name] is True, name


# A shipped span of 25 to 100 C at 1.80 V leaves 0 C and 125 C, the next grid temperatures, outside.
def test_grid_marks_just_past_the_shipped_span():
    found = scaling.grid("tt", SHIPPED)
    marks = {point.name: point.extrapolated for point in found.points}
    assert [marks[f"tt_{degrees}C_1v80"] for degrees in ("000", "025", "085", "100", "125")] == [True, False, False, False, True]
    assert marks["tt_025C_1v60"] and marks["tt_025C_1v95"]


def test_grid_adds_a_shipped_supply():
    found = scaling.grid("ss", [Corner("ss_n40C_1v30", "ss", -40.0, 1.3), Corner("ss_100C_1v50", "ss", 100.0, 1.5)])
    assert found.supplies == (1.0, 1.2, 1.3, 1.5)
    assert found.temps == (-40.0, 25.0, 100.0, 125.0)


def test_unknown_process_is_refused():
    with pytest.raises(ScalingError, match="unknown process 'sf'"):
        scaling.grid("sf", SHIPPED)


def test_process_without_shipped_points_is_refused():
    with pytest.raises(ScalingError, match="no shipped point of ff"):
        scaling.grid("ff", SHIPPED)


# Figures of a record

def test_figures_of_a_measured_record():
    point = scaling.grid("tt", SHIPPED).points[0]
    values = figures(record(point))
    assert set(values) == set(FIGURES)
    for name in FIGURES:
        assert values[name] == pytest.approx(NOMINAL[name], rel=1e-6, abs=0), name


def test_failed_record_raises_with_its_reason():
    point = scaling.grid("tt", SHIPPED).points[0]
    with pytest.raises(ScalingError, match=f"{point.name} failed: no output crossing"):
        figures(failed(point))


@pytest.mark.parametrize("garble, message", [
    (lambda content: content["clock_to_q"].pop("cell_fall"), "has no clock_to_q.cell_fall"),
    (lambda content: content.pop("metastability"), "has no metastability"),
    (lambda content: content["metastability"]["rise"].pop("tco"), "has no metastability.rise.tco"),
    (lambda content: content["metastability"]["fall"].update(points=deep_five(content["metastability"]["fall"])), "fall data: only 5 points"),
    (lambda content: content["release"].update(tau="73e-12"), "release.tau as '73e-12', not a finite number"),
    (lambda content: content.update(maxstep=0.0), "maxstep as 0.0, which is not positive"),
    (lambda content: content["constraints"].update(setup_rise=[[1e-11, 2e-11]]), "setup_rise as .* not a 1 by 1 table"),
    (lambda content: content.update(status="partial"), "status 'partial'"),
    (lambda content: content.update(kind="corner"), "kind 'corner'"),
    (lambda content: content["metastability"]["rise"].pop("reference"), "has no metastability.rise.reference$"),
    (lambda content: content["metastability"]["fall"].update(reference=1e-10), "metastability.fall.reference as 1e-10, not a mapping"),
    (lambda content: content["metastability"]["fall"]["reference"].pop("time"), "has no metastability.fall.reference.time"),
    (lambda content: content["metastability"]["rise"]["reference"].update(time=None), "reference.time as None, not a finite number"),
    (lambda content: content["metastability"]["rise"]["reference"].update(tdc="1e-10"), "reference.tdc as '1e-10', not a finite number"),
    (lambda content: content["metastability"]["rise"]["reference"].update(tdc=0.0), "reference.tdc as 0.0, which is not positive"),
    (lambda content: content["metastability"]["fall"]["points"][4].pop("master"), r"points\[4\] as .* without the tdc and master time"),
    (lambda content: content["metastability"]["fall"]["points"][2].update(master=math.nan), r"points\[2\].master as nan"),
])
def test_incomplete_record_is_named(garble, message):
    point = scaling.grid("tt", SHIPPED).points[3]
    content = record(point)
    garble(content)
    with pytest.raises(ScalingError, match=message) as raised:
        figures(content)
    assert point.name in str(raised.value)


def test_output_timed_record_is_refused():
    point = scaling.grid("tt", SHIPPED).points[3]
    with pytest.raises(ScalingError, match=r"metastability.rise.reference") as raised:
        figures(output_timed(record(point)))
    print(raised.value)

    # a garbled reference fails even where the other edge's fit misses
    content = record(point)
    content["metastability"]["rise"]["points"] = deep_five(content["metastability"]["rise"])
    content["metastability"]["fall"]["reference"]["time"] = "early"
    with pytest.raises(ScalingError, match="reference.time as 'early'") as raised:
        figures(content)
    assert not isinstance(raised.value, scaling.ModelMiss)


# The sweep's first point lies at Tdc 1e-10 s and the next at 10^-10.25 s.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tdc, missed", [(1e-10, False), (10 ** -10.25, True), (10 ** -9.75, True), (1e-10 * (1 + 1e-6), True)])
def test_reference_at_another_tdc_has_no_model(edge, tdc, missed):
    point = scaling.grid("tt", SHIPPED).points[3]
    content = record(point)
    sweep = content["metastability"][edge]
    if math.isclose(tdc, sweep["points"][1]["tdc"], rel_tol=1e-9):
        shallowest(sweep, first=1)
    else:
        shallowest(sweep, tdc=tdc)
    if not missed:
        assert figures(content)[f"reference_{edge}"] == NOMINAL[f"reference_{edge}"]
        return
    with pytest.raises(scaling.ModelMiss, match=rf"{point.name}: {edge} data: the master's reference is taken at Tdc .* not 1e-10 s") as raised:
        figures(content)
    print(raised.value)


def test_reference_is_signed_per_edge():
    values = figures(record(scaling.grid("tt", SHIPPED).points[0]))
    assert values["reference_rise"] == pytest.approx(12e-12, rel=1e-12, abs=0)
    assert values["reference_fall"] == pytest.approx(-8e-12, rel=1e-12, abs=0)


def test_negative_hold_is_kept():
    point = scaling.grid("tt", SHIPPED).points[0]
    assert figures(record(point))["hold_fall"] == pytest.approx(-51e-12, rel=1e-12, abs=0)


# Tables of records

def test_missing_record_is_named(tmp_path):
    found = small_grid((1.4, 1.8), (25.0, 100.0))
    for point in found.points[1:]:
        write(tmp_path, record(point))
    with pytest.raises(ScalingError, match=f"tt_025C_1v40/{CELL}.json of {CELL} at tt_025C_1v40 is missing"):
        load_table(tmp_path, CELL, found)
    table = load_table(tmp_path, CELL, found, allow_missing=True)
    assert table.missing == ["tt_025C_1v40"]
    assert table.status("tt_025C_1v40") == "missing"
    assert table.status("tt_100C_1v80") == "measured"


def test_failed_record_is_kept_with_its_reason(tmp_path):
    found = small_grid((1.4, 1.8), (25.0, 100.0))
    for point in found.points:
        write(tmp_path, failed(point, "the latch does not diverge") if point.name == "tt_100C_1v40" else record(point))
    table = load_table(tmp_path, CELL, found)
    assert table.figures["tt_100C_1v40"] is None
    assert table.reasons == {"tt_100C_1v40": "the latch does not diverge"}
    assert table.hashes["tt_025C_1v80"] == {"metastability": "synthetic tt_025C_1v80"}


@pytest.mark.parametrize("garble, message", [
    (lambda path: path.write_text('{"kind": "grid", "cell": '), "not valid JSON"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "corner": "tt_025C_1v60"})), "corner 'tt_025C_1v60', not 'tt_025C_1v40'"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "vdd": 1.4 + 2e-9})), "vdd"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "extrapolated": False})), "shipped points changed"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "status": "failed", "reason": ""})), "failed without a reason"),
])
def test_garbled_record_in_a_table_is_named(tmp_path, garble, message):
    found = small_grid((1.4, 1.8), (25.0, 100.0))
    paths = [write(tmp_path, record(point)) for point in found.points]
    garble(paths[0])
    with pytest.raises(ScalingError, match=message) as raised:
        load_table(tmp_path, CELL, found)
    assert "tt_025C_1v40" in str(raised.value)


# Interpolation

SUPPLIES = (1.0, 1.4, 1.8)
TEMPS = (-40.0, 25.0, 125.0)

# clock-to-Q rise and tau rise in ps, rows by supply and columns by temperature, no two alike
CELL_RISE = {1.0: (400, 420, 470), 1.4: (300, 310, 330), 1.8: (250, 252, 249)}
TAU_RISE = {1.0: (200, 150, 120), 1.4: (100, 80, 70), 1.8: (75, 70, 52)}

# master reference of both edges in ps, signed, no two alike
REFERENCE_RISE = {1.0: (40, 25, -6), 1.4: (18, 9, 2), 1.8: (11, 3, -4)}
REFERENCE_FALL = {1.0: (-30, -21, -17), 1.4: (-12, -5, 7), 1.8: (-2, 1, 5)}


def point_values(vdd, temp):
    i, j = SUPPLIES.index(vdd), TEMPS.index(temp)
    values = {name: value * (1 + 0.1 * i + 0.03 * j + 0.01 * i * j) for name, value in NOMINAL.items()}
    values["cell_rise"] = CELL_RISE[vdd][j] * 1e-12
    values["tau_rise"] = TAU_RISE[vdd][j] * 1e-12
    values["reference_rise"] = REFERENCE_RISE[vdd][j] * 1e-12
    values["reference_fall"] = REFERENCE_FALL[vdd][j] * 1e-12
    return values


def make_table(failures=None, marked=()):
    failures = failures or {}
    names = {kit.corner_name("tt", temp, vdd): (vdd, temp) for vdd in SUPPLIES for temp in TEMPS}
    return Table(CELL, "tt", SUPPLIES, TEMPS,
                 figures={name: None if name in failures else point_values(*where) for name, where in names.items()},
                 extrapolated={name: name in marked for name in names}, reasons=dict(failures))


def test_interpolation_off_the_grid_in_both_axes():
    estimate = interpolate(make_table(), 1.1, 0.0)

    # 1.1 V is a quarter of 1.0 to 1.4 V, and 0 C is 40/65 = 8/13 of -40 to 25 C:
    # 0.75 * 5/13 * 400 + 0.25 * 5/13 * 300 + 0.75 * 8/13 * 420 + 0.25 * 8/13 * 310
    # = (5/13) * 375 + (8/13) * 392.5 = 5015/13 ps
    print(f"cell_rise at 1.1 V, 0 C: {estimate.values['cell_rise'] * 1e12:.4f} ps")
    assert estimate.values["cell_rise"] == pytest.approx(5015 / 13 * 1e-12, rel=1e-12, abs=0)
    assert [name for name, _ in estimate.points] == ["tt_n40C_1v00", "tt_n40C_1v40", "tt_025C_1v00", "tt_025C_1v40"]
    assert not estimate.outside and not estimate.extrapolated


def test_interpolation_in_the_last_interval_of_each_axis():
    estimate = interpolate(make_table(), 1.7, 100.0)

    # 1.7 V is 0.75 of 1.4 to 1.8 V, and 100 C is 0.75 of 25 to 125 C:
    # 0.0625 * 310 + 0.1875 * 252 + 0.1875 * 330 + 0.5625 * 249 = 268.5625 ps
    assert estimate.values["cell_rise"] == pytest.approx(268.5625e-12, rel=1e-12, abs=0)
    assert [name for name, _ in estimate.points] == ["tt_025C_1v40", "tt_025C_1v80", "tt_125C_1v40", "tt_125C_1v80"]
    assert [weight for _, weight in estimate.points] == pytest.approx([0.0625, 0.1875, 0.1875, 0.5625], rel=0, abs=1e-12)


def test_reference_off_the_grid_in_both_axes():
    estimate = interpolate(make_table(), 1.1, 0.0)

    # weights 0.75 * 5/13, 0.25 * 5/13, 0.75 * 8/13 and 0.25 * 8/13 on the -40 C and 25 C corners of 1.0 and 1.4 V:
    # rise (5/13) (0.75 * 40 + 0.25 * 18) + (8/13) (0.75 * 25 + 0.25 * 9) = (172.5 + 168) / 13 = 340.5/13 ps
    # fall (5/13) (0.75 * -30 + 0.25 * -12) + (8/13) (0.75 * -21 + 0.25 * -5) = (-127.5 - 136) / 13 = -263.5/13 ps
    rise, fall = estimate.values["reference_rise"], estimate.values["reference_fall"]
    print(f"reference at 1.1 V, 0 C: {rise * 1e12:.4f} ps rising, {fall * 1e12:.4f} ps falling data")
    assert rise == pytest.approx(340.5 / 13 * 1e-12, rel=1e-12, abs=0)
    assert fall == pytest.approx(-263.5 / 13 * 1e-12, rel=1e-12, abs=0)


def test_reference_in_the_last_interval_of_each_axis():
    estimate = interpolate(make_table(), 1.7, 100.0)

    # weights 0.0625, 0.1875, 0.1875 and 0.5625 on 1.4 V 25 C, 1.8 V 25 C, 1.4 V 125 C and 1.8 V 125 C:
    # rise 0.0625 * 9 + 0.1875 * 3 + 0.1875 * 2 + 0.5625 * -4 = -0.75 ps
    # fall 0.0625 * -5 + 0.1875 * 1 + 0.1875 * 7 + 0.5625 * 5 = 4.0 ps
    rise, fall = estimate.values["reference_rise"], estimate.values["reference_fall"]
    print(f"reference at 1.7 V, 100 C: {rise * 1e12:.4f} ps rising, {fall * 1e12:.4f} ps falling data")
    assert rise == pytest.approx(-0.75e-12, rel=1e-12, abs=0)
    assert fall == pytest.approx(4.0e-12, rel=1e-12, abs=0)
    assert "reference_rise" not in scaling.LOGARITHMIC and "reference_fall" not in scaling.LOGARITHMIC


def test_logarithmic_figure_uses_ln():
    estimate = interpolate(make_table(), 1.7, 100.0)

    # the same weights on ln(tau) of 80, 70, 70 and 52 ps
    hand = math.exp(0.0625 * math.log(80) + 0.375 * math.log(70) + 0.5625 * math.log(52)) * 1e-12
    linear = (0.0625 * 80 + 0.375 * 70 + 0.5625 * 52) * 1e-12
    print(f"tau_rise at 1.7 V, 100 C: ln rule {hand * 1e12:.4f} ps, linear {linear * 1e12:.4f} ps")
    assert estimate.values["tau_rise"] == pytest.approx(hand, rel=1e-12, abs=0)
    assert estimate.values["tau_rise"] != pytest.approx(linear, rel=1e-3, abs=0)


def test_every_figure_at_a_grid_point():
    estimate = interpolate(make_table(), 1.4, 25.0)
    assert [name for name, _ in estimate.points] == ["tt_025C_1v40"]
    for name in FIGURES:
        assert estimate.values[name] == pytest.approx(point_values(1.4, 25.0)[name], rel=1e-12, abs=0), name


@pytest.mark.parametrize("vdd, temp, hand, clipped", [
    # above both axes: weights (-0.5)(-0.25), 1.5(-0.25), (-0.5)1.25, 1.5 * 1.25 on 310, 252, 330, 249
    (2.0, 150.0, 0.125 * 310 - 0.375 * 252 - 0.625 * 330 + 1.875 * 249, 249),
    # below both axes: weights 1.25 * 15/13, -0.25 * 15/13, 1.25 * -2/13, -0.25 * -2/13 on 400, 300, 420, 310
    (0.9, -50.0, 5480 / 13, 400),
])
def test_query_outside_the_grid_extends_the_edge_interval(vdd, temp, hand, clipped):
    estimate = interpolate(make_table(), vdd, temp)
    print(f"cell_rise at {vdd} V, {temp} C: {estimate.values['cell_rise'] * 1e12:.4f} ps, the nearest corner {clipped} ps")
    assert estimate.outside and estimate.extrapolated
    assert estimate.values["cell_rise"] == pytest.approx(hand * 1e-12, rel=1e-12, abs=0)
    assert estimate.values["cell_rise"] != pytest.approx(clipped * 1e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("vdd, temp", [(1.8 + 1e-6, 100.0), (1.7, 125.0 + 1e-6), (1.0 - 1e-6, 0.0), (1.1, -40.0 - 1e-6)])
def test_query_just_past_the_grid_is_outside(vdd, temp):
    assert interpolate(make_table(), vdd, temp).outside


def test_query_on_the_grid_edge_is_inside():
    assert not interpolate(make_table(), 1.8, 125.0).outside
    assert not interpolate(make_table(), 1.0, -40.0).outside


def test_marked_point_makes_the_estimate_extrapolated():
    table = make_table(marked=("tt_125C_1v80",))
    assert interpolate(table, 1.7, 100.0).extrapolated
    assert not interpolate(table, 1.7, 100.0).outside
    assert not interpolate(table, 1.3, 100.0).extrapolated


def test_failed_corner_point_is_named():
    table = make_table(failures={"tt_125C_1v80": "no output crossing at Tdc 1e-16 s"})
    with pytest.raises(ScalingError, match="needs tt_125C_1v80, which has no figures \\(no output crossing at Tdc 1e-16 s\\)"):
        interpolate(table, 1.7, 100.0)

    # a query on the 1.4 V line gives the failed point no weight
    assert interpolate(table, 1.4, 100.0).values["cell_rise"] == pytest.approx(325e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("vdd, temp", [(math.nan, 25.0), (1.8, math.inf)])
def test_query_that_is_no_number_is_refused(vdd, temp):
    with pytest.raises(ScalingError, match="not a finite number"):
        interpolate(make_table(), vdd, temp)


# Model file

def test_model_round_trip(tmp_path):
    table = make_table(failures={"tt_125C_1v80": "the latch does not diverge"})
    table.missing.append("tt_n40C_1v00")
    table.figures["tt_n40C_1v00"] = None
    path = scaling.write_model(tmp_path / "model.json", table)
    read = scaling.read_model(path)
    assert (read.cell, read.process, read.supplies, read.temps) == (CELL, "tt", SUPPLIES, TEMPS)
    assert read.figures == table.figures
    assert read.missing == table.missing
    assert {name: read.why(name) for name in read.figures} == {name: table.why(name) for name in table.figures}
    assert interpolate(read, 1.3, 50.0) == interpolate(table, 1.3, 50.0)
    with pytest.raises(ScalingError, match="needs tt_n40C_1v00, which has no figures \\(no record\\)"):
        interpolate(read, 1.1, 0.0)


def test_stale_reason_is_read_back(tmp_path):
    # the committed tt grid with one corner of the interval of 1.60 to 1.75 V and 25 to 70 C left out as stale
    grid = scaling.grid("tt", kit.Kit().shipped_points())
    table = load_table(Path(__file__).resolve().parents[1] / "results" / "grid", CELL, grid, allow_missing=True, stale=("tt_070C_1v75",))
    read = scaling.read_model(scaling.write_model(tmp_path / "model.json", table))
    for source in (table, read):
        with pytest.raises(ScalingError, match=r"needs tt_070C_1v75, which has no figures \(stale record\)") as raised:
            interpolate(source, 1.70, 60)
        print(raised.value)
    assert read.why("tt_070C_1v75") == "stale record"


@pytest.mark.parametrize("garble, message", [
    (lambda model: "{", "not valid JSON"),
    (lambda model: json.dumps({**model, "supplies": [1.4, 1.0, 1.8]}), "supplies are not at least 2 ascending"),
    (lambda model: json.dumps({key: value for key, value in model.items() if key != "temps"}), "has no temps"),
    (lambda model: json.dumps({**model, "points": {**model["points"], "tt_025C_1v40": {**model["points"]["tt_025C_1v40"],
                                                                                       "figures": {"tau_rise": 7e-11}}}}), "every figure"),
    (lambda model: json.dumps({**model, "points": {**model["points"], "tt_025C_1v40": {**model["points"]["tt_025C_1v40"],
                                                                                       "status": "failed", "figures": None}}}), "without a reason"),
])
def test_garbled_model_is_refused(tmp_path, garble, message):
    path = scaling.write_model(tmp_path / "model.json", make_table())
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(ScalingError, match=message) as raised:
        scaling.read_model(path)
    assert str(path) in str(raised.value)


def test_missing_model_is_refused(tmp_path):
    with pytest.raises(ScalingError, match="model.json is missing"):
        scaling.read_model(tmp_path / "model.json")


# Temperature inversion

def trend_table(slopes, temps=(-40.0, 125.0), figure="cell_rise", failures=None):
    """A table whose figure moves by slope per degree at each supply."""
    supplies = tuple(sorted(slopes))
    names = {}
    for vdd in supplies:
        for temp in temps:
            values = dict(NOMINAL)
            values[figure] = 300e-12 + slopes[vdd] * (temp - temps[0])
            names[kit.corner_name("tt", temp, vdd)] = values
    for name in failures or {}:
        names[name] = None
    return Table(CELL, "tt", supplies, temps, names, {name: False for name in names}, reasons=dict(failures or {}))


REASON = "no output crossing at Tdc 1e-16 s"


def value_table(cell_rise, temps):
    """A table of clock-to-Q rise in ps by supply and temperature, None for a failed point."""
    supplies = tuple(sorted(cell_rise))
    names, reasons = {}, {}
    for vdd in supplies:
        for temp, value in zip(temps, cell_rise[vdd], strict=True):
            name = kit.corner_name("tt", temp, vdd)
            names[name] = None if value is None else {**NOMINAL, "cell_rise": value * 1e-12}
            if value is None:
                reasons[name] = REASON
    return Table(CELL, "tt", supplies, tuple(temps), names, {name: False for name in names}, reasons=reasons)


def span_row(text):
    lines = text.splitlines()
    start = lines.index("   * - span") + 1
    return [line.removeprefix("     - ") for line in lines[start:lines.index("   * - tau_rise")]]


def test_flip_with_the_slope_rising():
    # falls at 1.4 V by 0.9 ps/C, rises at 1.8 V by 0.3 ps/C: 1.4 + 0.9 * 0.4 / 1.2 = 1.7 V
    table = trend_table({1.0: -2e-12, 1.4: -0.9e-12, 1.8: 0.3e-12})
    result = inversion(table)["cell_rise"]
    print(result.sentence)
    assert result.signs == {1.0: -1, 1.4: -1, 1.8: 1}
    assert len(result.flips) == 1
    assert result.flips[0].supply == pytest.approx(1.7, rel=1e-12, abs=0)
    assert (result.flips[0].before, result.flips[0].after, result.flips[0].between) == (-1, 1, (1.4, 1.8))
    assert result.flips[0].spans == ((-40.0, 125.0), (-40.0, 125.0))
    assert result.sentence == "cell_rise falls with temperature below 1.70 V and rises above it"

    # the full span at every supply is stated once
    text = scaling._inversion_rst(CELL, {"tt": table})
    assert text.count("Every supply with a sign is measured from -40 to 125 C.") == 1
    assert span_row(text) == ["-40 to 125 C"] * 3


def test_flip_with_the_slope_falling():
    # rises at 1.0 V by 0.5 ps/C, falls at 1.4 V by 1.5 ps/C: 1.0 + 0.5 * 0.4 / 2.0 = 1.1 V
    result = inversion(trend_table({1.0: 0.5e-12, 1.4: -1.5e-12, 1.8: -2e-12}))["cell_rise"]
    print(result.sentence)
    assert result.signs == {1.0: 1, 1.4: -1, 1.8: -1}
    assert [flip.supply for flip in result.flips] == pytest.approx([1.1], rel=1e-12, abs=0)
    assert result.sentence == "cell_rise rises with temperature below 1.10 V and falls above it"


def test_no_flip():
    result = inversion(trend_table({1.0: -2e-12, 1.4: -1e-12, 1.8: -0.2e-12}))["cell_rise"]
    assert result.flips == []
    assert result.sentence == "cell_rise falls with temperature at every supply from 1.00 to 1.80 V, with no flip on the grid"
    assert inversion(trend_table({1.0: -2e-12}))["tau_rise"].signs == {1.0: 0}


def test_two_flips_are_both_stated():
    result = inversion(trend_table({1.0: 1e-12, 1.4: -1e-12, 1.8: 1e-12}))["cell_rise"]
    assert [flip.supply for flip in result.flips] == pytest.approx([1.2, 1.6], rel=1e-12, abs=0)
    assert result.sentence == ("cell_rise rises with temperature at 1.00 V, falls at 1.40 V and rises at 1.80 V, "
                               "flipping at 1.20 V and 1.60 V")


def test_failed_coldest_point_uses_the_next_temperature():
    # 1.4 V from 0 to 125 C: (460 - 500) ps / 125 C = -0.32 ps/C
    # 1.8 V from -40 to 125 C: (290 - 310) ps / 165 C
    table = value_table({1.4: (None, 500, 480, 460), 1.8: (310, 305, 301, 290)}, (-40.0, 0.0, 25.0, 125.0))
    result = inversion(table)["cell_rise"]
    print(result.sentence)
    assert result.spans == {1.4: (0.0, 125.0), 1.8: (-40.0, 125.0)}
    assert result.gaps == {}
    assert result.slopes[1.4] == pytest.approx(-0.32e-12, rel=1e-12, abs=0)
    assert result.slopes[1.8] == pytest.approx(-20e-12 / 165, rel=1e-12, abs=0)
    assert result.sentence == "cell_rise falls with temperature at every supply from 1.40 to 1.80 V, with no flip on the grid"

    # the shorter span is stated once, and the failure reason not at all
    text = scaling._inversion_rst(CELL, {"tt": table})
    print(text)
    assert text.count("The sign is taken over a shorter span at 1.40 V (0 to 125 C).") == 1
    assert span_row(text) == ["0 to 125 C", "-40 to 125 C"]
    assert REASON not in text


@pytest.mark.parametrize("values, gap, stated", [
    ((None, None, 480), ("tt_n40C_1v40", "tt_025C_1v40"), "only 125 C is measured there (no figures at tt_n40C_1v40 and tt_025C_1v40)"),
    ((None, None, None), ("tt_n40C_1v40", "tt_025C_1v40", "tt_125C_1v40"),
     "no point is measured there (no figures at tt_n40C_1v40, tt_025C_1v40 and tt_125C_1v40)"),
])
def test_supply_with_one_measured_temperature_has_no_sign(values, gap, stated):
    table = value_table({1.0: (400, 420, 470), 1.4: values, 1.8: (250, 252, 240)}, (-40.0, 25.0, 125.0))
    result = inversion(table)["cell_rise"]
    print(result.sentence)
    assert result.signs == {1.0: 1, 1.4: None, 1.8: -1}
    assert result.slopes[1.4] is None and result.spans[1.4] is None
    assert result.gaps == {1.4: gap}
    assert result.flips == []
    assert result.sentence == ("cell_rise rises with temperature at 1.00 V and falls at 1.80 V, "
                               "with no flip placed across 1.40 V, which has no sign")

    text = scaling._inversion_rst(CELL, {"tt": table})
    assert text.count(f"No sign is given at 1.40 V, because {stated}.") == 1
    assert span_row(text) == ["-40 to 125 C", "none", "-40 to 125 C"]
    assert REASON not in text


def test_missing_point_is_named_as_a_gap():
    table = value_table({1.4: (500, 480, 460), 1.8: (310, 305, 290)}, (-40.0, 25.0, 125.0))
    table.figures["tt_125C_1v40"] = None
    table.missing.append("tt_125C_1v40")
    result = inversion(table)["cell_rise"]
    assert result.gaps == {1.4: ("tt_125C_1v40",)}
    assert result.spans[1.4] == (-40.0, 25.0)
    assert result.sentence == "cell_rise falls with temperature at 1.80 V, the only supply with a sign"
    text = scaling._inversion_rst(CELL, {"tt": table})
    assert "No sign is given at 1.40 V, because only -40 to 25 C is measured there (no figures at tt_125C_1v40)." in text


# Half the grid span of -40 to 125 C is 82.5 C.
@pytest.mark.parametrize("lowest, sign", [(42.4, -1), (42.5, -1), (42.6, None)])
def test_span_of_half_the_grid_is_the_limit(lowest, sign):
    table = value_table({1.4: (None, 480, 460), 1.8: (310, 305, 290)}, (-40.0, lowest, 125.0))
    result = inversion(table)["cell_rise"]
    print(f"1.40 V from {lowest} to 125 C: {result.sentence}")
    assert result.signs[1.4] == sign
    assert result.spans[1.4] == (lowest, 125.0)
    assert result.gaps == ({} if sign else {1.4: ("tt_n40C_1v40",)})
    if sign is None:
        text = scaling._inversion_rst(CELL, {"tt": table})
        assert f"No sign is given at 1.40 V, because only {lowest:g} to 125 C is measured there (no figures at tt_n40C_1v40)." in text
        assert span_row(text) == [f"{lowest:g} to 125 C", "-40 to 125 C"]


def test_flip_between_supplies_of_different_spans():
    table = value_table({1.4: (500, 470, 410, None), 1.8: (None, 300, 330, 335)}, (-40.0, 0.0, 100.0, 125.0))
    entry = inversion(table)["cell_rise"]

    # slope at 1.4 V from -40 to 100 C: (410 - 500) ps / 140 C = -9/14 ps/C
    # slope at 1.8 V from 0 to 125 C: (335 - 300) ps / 125 C = 0.28 ps/C
    # flip: 1.4 + 0.4 * (9/14) / (9/14 + 0.28) = 1.678638 V
    flip = 1.4 + 0.4 * (9 / 14) / (9 / 14 + 0.28)
    print(f"{entry.sentence}, flip at {entry.flips[0].supply:.6f} V")
    assert entry.slopes[1.4] == pytest.approx(-9e-12 / 14, rel=1e-9, abs=0)
    assert entry.slopes[1.8] == pytest.approx(0.28e-12, rel=1e-9, abs=0)
    assert [found.supply for found in entry.flips] == pytest.approx([flip], rel=1e-9, abs=0)
    assert entry.flips[0].spans == ((-40.0, 100.0), (0.0, 125.0))
    assert entry.sentence == "cell_rise falls with temperature below 1.68 V (spans -40 to 100 C and 0 to 125 C) and rises above it"

    text = scaling._inversion_rst(CELL, {"tt": table})
    assert "The sign is taken over a shorter span at 1.40 V (-40 to 100 C) and 1.80 V (0 to 125 C)." in text
    assert span_row(text) == ["-40 to 100 C", "0 to 125 C"]


def test_failed_end_point_stops_the_flip():
    # the 1.4 V point at 125 C failed, so the flip between 1.0 V and 1.8 V is not stated
    result = inversion(trend_table({1.0: 1e-12, 1.4: -1e-12, 1.8: -1e-12}, failures={"tt_125C_1v40": "no capture at the setup arrival"}))
    entry = result["cell_rise"]
    print(entry.sentence)
    assert entry.signs == {1.0: 1, 1.4: None, 1.8: -1}
    assert entry.flips == []
    assert entry.gaps == {1.4: ("tt_125C_1v40",)}
    assert entry.sentence == ("cell_rise rises with temperature at 1.00 V and falls at 1.80 V, "
                              "with no flip placed across 1.40 V, which has no sign")


def test_supplies_of_one_sign_either_side_of_a_gap():
    table = value_table({1.0: (400, 390), 1.4: (None, 300), 1.8: (250, 240), 1.95: (240, 230)}, (-40.0, 125.0))
    result = inversion(table)["cell_rise"]
    print(result.sentence)
    assert result.signs == {1.0: -1, 1.4: None, 1.8: -1, 1.95: -1}
    assert result.flips == []
    assert result.sentence == "cell_rise falls with temperature at 1.00 V and 1.80 to 1.95 V, with no flip between supplies with signs"


def test_table_of_one_temperature_is_refused():
    with pytest.raises(ScalingError, match="spans no temperature"):
        inversion(value_table({1.4: (480,), 1.8: (290,)}, (25.0,)))


def test_maxstep_has_no_inversion():
    assert set(inversion(make_table())) == set(FIGURES) - {"maxstep"}


def test_garbled_record_fails_the_inversion(tmp_path):
    found = small_grid((1.4, 1.8), (-40.0, 125.0))
    for point in found.points:
        content = record(point)
        if point.name == "tt_125C_1v80":
            content["clock_to_q"]["cell_rise"] = "fast"
        write(tmp_path, content)
    with pytest.raises(ScalingError, match="tt_125C_1v80 gives clock_to_q.cell_rise as 'fast'"):
        inversion(load_table(tmp_path, CELL, found, allow_missing=True))


def test_slope_and_flip_by_hand_from_records(tmp_path):
    found = small_grid((1.4, 1.8), (-40.0, 125.0))
    cell_rise = {"tt_n40C_1v40": 635e-12, "tt_125C_1v40": 484e-12, "tt_n40C_1v80": 290e-12, "tt_125C_1v80": 301e-12}
    for point in found.points:
        write(tmp_path, record(point, {**NOMINAL, "cell_rise": cell_rise[point.name]}))
    entry = inversion(load_table(tmp_path, CELL, found))["cell_rise"]

    # slope at 1.4 V: (484 - 635) ps / 165 C = -0.915152 ps/C
    # slope at 1.8 V: (301 - 290) ps / 165 C = +0.066667 ps/C
    # flip: 1.4 + (-151/165) * 0.4 / (-151/165 - 11/165) = 1.4 + 0.4 * 151/162 = 1.772840 V
    slope_low, slope_high = -151e-12 / 165, 11e-12 / 165
    print(f"slopes {slope_low * 1e12:.6f} and {slope_high * 1e12:.6f} ps/C, flip at {entry.flips[0].supply:.6f} V")
    assert entry.slopes[1.4] == pytest.approx(slope_low, rel=1e-9, abs=0)
    assert entry.slopes[1.8] == pytest.approx(slope_high, rel=1e-9, abs=0)
    assert entry.flips[0].supply == pytest.approx(1.4 + 0.4 * 151 / 162, rel=1e-9, abs=0)
    assert entry.sentence == "cell_rise falls with temperature below 1.77 V and rises above it"


# Report

def test_report_writes_every_file(tmp_path, capsys):
    results, out = tmp_path / "grid", tmp_path / "scaling"
    found = scaling.grid("tt", SHIPPED)
    chosen = ["tt_025C_1v60", "tt_100C_1v60", "tt_025C_1v80", "tt_100C_1v80"]
    for point in found.points:
        if point.name in chosen:
            write(results, fresh(record(point)))
    write(results, fresh(failed(next(point for point in found.points if point.name == "tt_125C_1v80"), "the latch, does not diverge")))

    tables = scaling.report(CELL, ["tt"], results, out, kit=SimpleNamespace(shipped_points=lambda: SHIPPED))
    printed = capsys.readouterr().out
    print(printed)
    assert f"{CELL} tt: 5 grid records are fresh" in printed
    names = [f"{CELL}.tt.csv", f"{CELL}.tt.rst", f"{CELL}.tt.model.json", f"{CELL}.tt.tau.png", f"{CELL}.tt.tw.png", f"{CELL}.inversion.rst", f"{CELL}.summary.rst", f"{CELL}.pending"]
    for name in names:
        assert (out / name).stat().st_size > 0, name
        assert f"wrote {out / name}" in printed

    # one row per grid point, with the failed point's reason
    with open(out / f"{CELL}.tt.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(found.points) == 64
    by_name = {row["point"]: row for row in rows}
    assert by_name["tt_125C_1v80"]["status"] == "failed"
    assert by_name["tt_125C_1v80"]["reason"] == "the latch, does not diverge"
    assert float(by_name["tt_025C_1v80"]["tau_rise_ps"]) == pytest.approx(70.0, rel=1e-6, abs=0)
    assert float(by_name["tt_025C_1v80"]["reference_fall_ps"]) == pytest.approx(-8.0, rel=1e-6, abs=0)
    assert sum(row["status"] == "missing" for row in rows) == 59
    assert scaling.read_model(out / f"{CELL}.tt.model.json").figures == tables["tt"].figures
    assert "cell_rise" in (out / f"{CELL}.inversion.rst").read_text()


# Stale processes

# one shipped point each of ss and ff at 1.40 V, 25 C, beside the two of tt
THREE = [*SHIPPED, Corner("ss_025C_1v40", "ss", 25.0, 1.4), Corner("ff_025C_1v40", "ff", 25.0, 1.4)]
STALE_SS = ("its 3 grid records were measured with the output-timed sweep (Q's 50% crossing) before the sweep was timed on "
            "the master latch, so they are stale and are measured again by a later issue")


def edit_hash(content):
    content["hashes"]["metastability"] = "0" * 64
    return content


@pytest.mark.parametrize("stale, reason", [
    (edit_hash, "1 of its 4 grid records was made by other measurement code, decks, cell row or netlist than the tree's "
                "(ff_100C_1v20), so it is stale and it is left out of the ff model until it is measured again"),
    (output_timed, "1 of its 4 grid records was measured with the output-timed sweep (Q's 50% crossing) before the sweep was "
                   "timed on the master latch, so it is stale and is left out of the ff model and measured again by a later issue"),
], ids=["edited_hash", "output_timed"])
def test_stale_records_are_left_out_and_an_all_stale_process_is_refused(tmp_path, capsys, stale, reason):
    results, out = tmp_path / "grid", tmp_path / "scaling"
    grids = {process: {point.name: point for point in scaling.grid(process, THREE).points} for process in ("tt", "ss", "ff")}

    # tt all fresh, ss all output-timed with one point failed before its sweeps, ff fresh but for one record
    for name in ("tt_025C_1v80", "tt_100C_1v80"):
        write(results, fresh(record(grids["tt"][name])))
    for name in ("ss_025C_1v40", "ss_100C_1v40"):
        write(results, output_timed(fresh(record(grids["ss"][name]))))
    write(results, output_timed(fresh(failed(grids["ss"]["ss_025C_1v20"], "no capture at the setup arrival"))))
    for name in ("ff_025C_1v40", "ff_100C_1v40", "ff_025C_1v20"):
        write(results, fresh(record(grids["ff"][name])))
    write(results, stale(fresh(record(grids["ff"]["ff_100C_1v20"]))))

    tables = scaling.report(CELL, ["tt", "ss", "ff"], results, out, kit=SimpleNamespace(shipped_points=lambda: THREE))
    printed = capsys.readouterr().out
    print(printed)
    assert list(tables) == ["tt", "ff"]
    assert f"{CELL} tt: 2 grid records are fresh" in printed
    assert f"{CELL} ss: not read, {STALE_SS}" in printed
    assert f"{CELL} ff: 1 stale record left out, {reason}" in printed
    assert f"{CELL} ff: 3 grid records are fresh" in printed

    # the stale point has no figures and is missing from the model, and its process's row stands for it
    ff = tables["ff"]
    assert ff.figures["ff_100C_1v20"] is None and ff.status("ff_100C_1v20") == "missing" and ff.stale == ["ff_100C_1v20"]
    assert ff.why("ff_100C_1v20") == "stale record"
    assert all(ff.figures[name] is not None for name in ("ff_025C_1v40", "ff_100C_1v40", "ff_025C_1v20"))
    assert scaling.read_model(out / f"{CELL}.ff.model.json").figures["ff_100C_1v20"] is None

    # one row for each process with a stale record, no point row for the stale record, and no table of ss
    rows = (out / f"{CELL}.pending").read_text().splitlines()
    assert f"scaling:{CELL}/ss  {STALE_SS}" in rows and f"scaling:{CELL}/ff  {reason}" in rows
    assert not any(row.startswith(f"scaling:{CELL}/ff_100C_1v20") or row.startswith(f"scaling:{CELL}/ss_") for row in rows)
    last = [row for row in rows if "_last_" in row.split()[0]]
    assert last == scaling.last_interval_rows(tables["tt"]) + scaling.last_interval_rows(tables["ff"])
    # beside them, the row of the interval check, which was never run on these records
    assert f"scaling:{CELL}/intervals  the interval check does not hold for these records, models and code (no check has been run), " \
           f"so no interval is served until make intervals runs again" in rows
    assert len(rows) - len(last) == 3 + (len(grids["tt"]) - 2) + (len(grids["ff"]) - 4)
    assert sorted(path.name for path in out.iterdir() if ".ss." in path.name) == []
    assert (out / f"{CELL}.tt.model.json").is_file() and (out / f"{CELL}.ff.model.json").is_file()

    # the inversion and summary cover tt and ff
    summary = (out / f"{CELL}.summary.rst").read_text()
    assert "Process tt" in summary and "Process ss" not in summary and "Process ff" in summary


def test_fresh_records_of_every_process_are_read(tmp_path, capsys):
    results, out = tmp_path / "grid", tmp_path / "scaling"
    for process, name in (("tt", "tt_025C_1v80"), ("ss", "ss_025C_1v40"), ("ff", "ff_025C_1v40")):
        point = next(point for point in scaling.grid(process, THREE).points if point.name == name)
        write(results, fresh(record(point)))
    tables = scaling.report(CELL, ["tt", "ss", "ff"], results, out, kit=SimpleNamespace(shipped_points=lambda: THREE))
    printed = capsys.readouterr().out
    assert list(tables) == ["tt", "ss", "ff"]
    for process in ("tt", "ss", "ff"):
        assert f"{CELL} {process}: 1 grid record is fresh" in printed
        assert (out / f"{CELL}.{process}.model.json").is_file()
    rows = (out / f"{CELL}.pending").read_text().splitlines()
    print(f"{len(rows)} pending rows, all of missing points or of the last intervals they leave without a model")
    last = sum((scaling.last_interval_rows(table) for table in tables.values()), [])
    assert rows[0].startswith(f"scaling:{CELL}/intervals  ")
    assert all(row.endswith("  no record") for row in rows[1:] if row not in last)


@pytest.mark.parametrize("garble, message", [
    (lambda content: content.pop("hashes"), "not a mapping with a corner and section hashes"),
    (lambda content: content.update(hashes="stale"), "not a mapping with a corner and section hashes"),
])
def test_record_without_hashes_fails_the_report(tmp_path, garble, message):
    results = tmp_path / "grid"
    point = next(point for point in scaling.grid("tt", SHIPPED).points if point.name == "tt_025C_1v80")
    content = fresh(record(point))
    garble(content)
    path = write(results, content)
    with pytest.raises(ScalingError, match=message) as raised:
        scaling.report(CELL, ["tt"], results, tmp_path / "scaling", kit=SimpleNamespace(shipped_points=lambda: SHIPPED))
    print(raised.value)
    assert str(path) in str(raised.value)


# rows of the pending list
def pending_table(ratio_rise, ratio_fall):
    figures = {**NOMINAL}
    figures["tau_rise"] = figures["release_tau"] / ratio_rise
    figures["tau_fall"] = figures["release_tau"] / ratio_fall
    names = ["tt_025C_1v20", "tt_025C_1v40", "tt_025C_1v60"]
    return scaling.Table(CELL, "tt", (1.2, 1.4, 1.6), (25.0,),
                         {names[0]: None, names[1]: figures, names[2]: None},
                         {name: True for name in names},
                         reasons={names[0]: f"{CELL} at {names[0]}: no capture at the setup arrival"}, missing=[names[2]])


@pytest.mark.parametrize("ratio_rise, ratio_fall, edge", [
    (1.0, 1.0, None), (1.199, 0.801, None), (0.801, 1.199, None),
    (1.201, 1.0, "rise"), (1.0, 1.201, "fall"), (0.799, 1.0, "rise"), (1.0, 0.799, "fall"),
])
def test_disagreeing_taus_leave_a_point_without_a_model(ratio_rise, ratio_fall, edge):
    values = {**NOMINAL, "tau_rise": NOMINAL["release_tau"] / ratio_rise, "tau_fall": NOMINAL["release_tau"] / ratio_fall}
    content = record(scaling.GridPoint("tt_025C_1v40", "tt", 1.4, 25.0, True), values)
    if edge is None:
        assert figures(content)["release_tau"] == pytest.approx(73e-12, rel=1e-12, abs=0)
        return
    with pytest.raises(scaling.ModelMiss, match=rf"tt_025C_1v40: measured, but tau by latch release 73.00 ps .*\({edge} data\) disagree") as raised:
        figures(content)
    print(raised.value)


def test_missed_point_is_kept_apart_from_failed_ones(tmp_path):
    found = small_grid((1.6, 1.8), (25.0, 100.0, 125.0))
    for point in found.points:
        values = {**NOMINAL, "tau_fall": NOMINAL["release_tau"] / 1.3} if point.name == "tt_100C_1v80" else NOMINAL
        write(tmp_path, record(point, values) if point.name != "tt_125C_1v60" else failed(point, "no capture at the setup arrival"))
    table = load_table(tmp_path, CELL, found)
    print({name: table.status(name) for name in table.figures})
    assert table.status("tt_100C_1v80") == "missed" and table.figures["tt_100C_1v80"] is None
    assert table.why("tt_100C_1v80").startswith(f"{CELL} at tt_100C_1v80: measured, but tau by latch release")
    assert table.status("tt_125C_1v60") == "failed" and table.status("tt_025C_1v80") == "measured"
    with pytest.raises(ScalingError, match="needs tt_100C_1v80"):
        interpolate(table, 1.7, 60.0)


def test_pending_rows_name_every_point_without_figures():
    table = pending_table(1.0, 1.0)
    table.figures["tt_025C_1v40"] = None
    table.reasons["tt_025C_1v40"] = "fall data: only 5 points in the exponential regime, at least 6 are needed"
    table.missed.append("tt_025C_1v40")
    rows = scaling.pending_rows(table)
    print("\n".join(rows))
    assert rows == [f"scaling:{CELL}/tt_025C_1v20  no capture at the setup arrival",
                    f"scaling:{CELL}/tt_025C_1v40  fall data: only 5 points in the exponential regime, at least 6 are needed",
                    f"scaling:{CELL}/tt_025C_1v60  no record"]
    assert [table.status(name) for name in table.figures] == ["failed", "missed", "missing"]


def test_summary_shows_pairs_status_and_marks():
    table = pending_table(1.0, 1.0)
    text = scaling.summary_rst({"tt": table})
    print(text[:600])
    values = table.figures["tt_025C_1v40"]
    assert f"{values['tau_rise'] * 1e12:.4g} / {values['tau_fall'] * 1e12:.4g}*" in text
    assert text.count("     - failed") == len(scaling.SUMMARY) and text.count("     - missing") == len(scaling.SUMMARY)
    assert text.count(".. list-table:: tt:") == len(scaling.SUMMARY)


@pytest.mark.parametrize("hot, sign", [(252.49, 0), (252.6, 1), (247.51, 0), (247.49, -1), (50.49, 0), (50.51, 1)])
def test_change_within_the_agreement_bound_is_no_change(hot, sign):
    cold = 50.0 if hot < 100 else 250.0
    table = value_table({1.4: (cold, hot), 1.8: (cold, hot)}, (-40.0, 125.0))
    result = inversion(table)["cell_rise"]
    print(f"{cold} ps to {hot} ps: sign {result.signs[1.4]}, {result.sentence}")
    assert result.signs == {1.4: sign, 1.8: sign}


# figures that turn inside the measured span (inversion report, fourth item of the scaling review)

@pytest.mark.parametrize("values, expected", [
    ([10e-12, 12e-12, 11e-12, 10.5e-12], ("peaks", 25.0, 1)),
    ([12e-12, 10e-12, 11e-12, 12.5e-12], ("dips", 25.0, 1)),
    ([10e-12, 12e-12, 10e-12, 12e-12], ("turns", None, 2)),
    ([10e-12, 11e-12, 12e-12, 13e-12], None),
    ([13e-12, 12e-12, 11e-12, 10e-12], None),
])
def test_turn_of_a_figure(values, expected):
    found = scaling.turn([-40.0, 25.0, 70.0, 125.0], values)
    print(f"{[value * 1e12 for value in values]} ps: {found}")
    if expected is None:
        assert found is None
    else:
        kind, temp, count = expected
        assert found.kind == kind and found.count == count
        assert (math.isnan(found.temp) if temp is None else found.temp == temp)


@pytest.mark.parametrize("back, turns", [(0.49e-12, False), (0.51e-12, True)])
def test_step_back_just_inside_and_past_the_agreement_counts_as_a_turn(back, turns):
    # 30 ps rising to 40 ps, then back by 0.49 or 0.51 ps against the bound of 0.5 ps (1% of 40 ps is 0.4 ps)
    values = [30e-12, 40e-12, 40e-12 - back]
    found = scaling.turn([-40.0, 25.0, 125.0], values)
    print(f"back {back * 1e12:.2f} ps: {found}")
    assert (found is not None) == turns
    if turns:
        assert (found.kind, found.temp) == ("peaks", 25.0)


def test_turned_supply_is_named_and_not_signed():
    table = make_table()
    # tau_rise at 1.4 V: rise to 25 C, then fall again by more than the agreement
    for temp, value in ((-40.0, 80e-12), (25.0, 95e-12), (125.0, 85e-12)):
        table.figures[kit.corner_name("tt", temp, 1.4)]["tau_rise"] = value
    entry = inversion(table)["tau_rise"]
    print(entry.sentence)
    assert entry.signs[1.4] is None and entry.turns[1.4] == scaling.Turn("peaks", 25.0, 1)
    assert "it is not monotonic in temperature at 1.40 V (peaks at 25 C), which has no end-to-end sign" in entry.sentence
    # no flip is placed across the turned supply
    assert all(1.4 not in flip.between for flip in entry.flips)


# the last intervals of a grid, where the replay rows take their points

def interval_table(failed=()):
    supplies, temps = (1.4, 1.6, 1.8), (-40.0, 25.0, 125.0)
    figures = {kit.corner_name("tt", temp, vdd): {} for vdd in supplies for temp in temps}
    for name in failed:
        figures[name] = None
    return scaling.Table(CELL, "tt", supplies, temps, figures, {name: False for name in figures},
                         reasons={name: "failed here" for name in failed})


def test_full_grid_has_every_last_interval():
    assert scaling.last_interval_rows(interval_table()) == []


def test_one_corner_of_the_last_interval_of_both_axes():
    rows = scaling.last_interval_rows(interval_table(["tt_125C_1v80"]))
    print("\n".join(rows))
    assert [row.split()[0] for row in rows] == [f"scaling:{CELL}/tt_last_both"]


def test_middle_corner_breaks_every_interval():
    rows = scaling.last_interval_rows(interval_table(["tt_025C_1v60"]))
    print("\n".join(rows))
    assert [row.split()[0].split("/")[1] for row in rows] == ["tt_last_supply", "tt_last_temperature", "tt_last_both"]


@pytest.mark.parametrize("failed, keys", [
    (["tt_n40C_1v80", "tt_125C_1v60"], ["tt_last_supply", "tt_last_temperature", "tt_last_both"]),
    (["tt_n40C_1v60", "tt_125C_1v80"], ["tt_last_supply", "tt_last_both"]),
    (["tt_n40C_1v80", "tt_125C_1v80"], ["tt_last_supply", "tt_last_both"]),
    (["tt_125C_1v40", "tt_125C_1v80"], ["tt_last_temperature", "tt_last_both"]),
    (["tt_n40C_1v80"], []),
    (["tt_125C_1v40"], []),
])
def test_last_interval_rows_name_what_is_missing(failed, keys):
    rows = scaling.last_interval_rows(interval_table(failed))
    print("\n".join(rows))
    assert [row.split()[0].split("/")[1] for row in rows] == keys
    for row in rows:
        assert row.endswith("so the tt grid has no replay point there")


def test_grid_of_one_temperature_has_no_interval():
    table = interval_table()
    table.temps = (25.0,)
    with pytest.raises(ScalingError, match="two supplies and two temperatures"):
        scaling.last_interval_rows(table)


# the committed grid record at tt_025C_1v80 with its rising-data reference moved off the shallowest point
@pytest.mark.parametrize("damage, message", [
    (lambda reference: reference.update(time=reference["time"] + 50e-12), "reference.time .* is not the master's time"),
    (lambda reference: reference.update(tdc="garbled"), "reference.tdc as 'garbled', not a finite number"),
])
def test_committed_grid_reference_off_the_shallowest_point_is_refused(damage, message):
    path = Path(__file__).resolve().parents[1] / "results" / "grid" / "tt_025C_1v80" / f"{CELL}.json"
    content = json.loads(path.read_text())
    print(f"rising data: Tw {figures(content)['tw_rise'] * 1e12:.2f} ps from the committed reference")
    damage(content["metastability"]["rise"]["reference"])
    with pytest.raises(ScalingError, match=message) as raised:
        figures(content)
    print(raised.value)
    assert "tt_025C_1v80" in str(raised.value) and "metastability.rise" in str(raised.value)
    assert not isinstance(raised.value, scaling.ModelMiss)
