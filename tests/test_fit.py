# Metastability fit tests

import json
import math
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import fit
from oxsyncsheet.fit import FitError, fit_edge, fit_record

ROOT = Path(__file__).resolve().parents[1]
TAU = 70e-12
TW = 30e-12
TCO = 300e-12
REFERENCE = 5e-12
SWEEP = 10.0 ** (-10 - np.arange(29) / 4)


# Square the bend so that it stays sharp. With tau ln(1 + Tw/Tdc) the 10% slope
# tolerance admits points that move the fitted Tw by about 4%. Textra is zero at
# the shallowest point, which is the reference, and tends to tau ln(Tw / Tdc).
def textra(tdc):
    return TAU / 2 * np.log1p((TW / tdc) ** 2 - (TW / SWEEP[0]) ** 2)


def make_edge(sweep=SWEEP):
    """A master-timed sweep whose reference is the master time at the shallowest point, with Q a fixed lag behind."""
    points = [{"tdc": float(tdc), "master": float(REFERENCE + textra(tdc)), "q": float(TCO + textra(tdc))} for tdc in sweep]
    return {"tco": TCO, "reference": {"tdc": float(sweep[0]), "time": REFERENCE}, "points": points}


def test_fit_matches_truth():
    result = fit_edge(make_edge())
    assert result.tau == pytest.approx(TAU, rel=0.005, abs=0)
    assert result.tw == pytest.approx(TW, rel=0.02, abs=0)
    assert result.holdout_error_ratio <= 1.0


def test_hand_calculation():
    result = fit_edge(make_edge())

    # take the two points two decades apart at the deep end
    shallower, deeper = 1e-15, 1e-17
    assert result.hand_tdc == pytest.approx((shallower, deeper), rel=1e-9, abs=0)
    tau_hand = (textra(deeper) - textra(shallower)) / math.log(shallower / deeper)
    tw_hand = shallower * math.exp(textra(shallower) / tau_hand)

    assert result.tau_hand == pytest.approx(tau_hand, rel=1e-9, abs=0)
    assert result.tw_hand == pytest.approx(tw_hand, rel=1e-9, abs=0)
    assert tau_hand == pytest.approx(TAU, rel=1e-6, abs=0)
    assert tw_hand == pytest.approx(TW, rel=1e-6, abs=0)


@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_holdout_allowance(ratio):
    clean = fit_edge(make_edge())

    # move the third held-out point so that it misses by ratio times its allowance
    tdc = clean.held_out[2]
    predicted = textra(tdc) + clean.errors[2]
    measured = predicted / (1 - ratio * 0.05)
    edge = make_edge()
    for point in edge["points"]:
        if point["tdc"] == tdc:
            point["master"] = REFERENCE + measured

    if ratio > 1:
        with pytest.raises(FitError, match="held-out point"):
            fit_edge(edge)
    else:
        result = fit_edge(edge)
        assert result.held_out == clean.held_out
        assert result.holdout_error_ratio == pytest.approx(ratio, rel=1e-3, abs=0)


def _drop_points(edge):
    del edge["points"]


def _negative_tdc(edge):
    edge["points"][3]["tdc"] = -1e-12


def _string_time(edge):
    edge["points"][5]["master"] = "3.1e-10"


def _nan_tdc(edge):
    edge["points"][7]["tdc"] = float("nan")


def _few_points(edge):
    edge["points"] = edge["points"][-5:]
    edge["reference"] = {"tdc": edge["points"][0]["tdc"], "time": edge["points"][0]["master"]}


@pytest.mark.parametrize(
    "garble, message",
    [
        (_drop_points, "no 'points'"),
        (_negative_tdc, "not positive"),
        (_string_time, "not a number"),
        (_nan_tdc, "not finite"),
        (_few_points, "only 5 points in the exponential regime"),
    ],
)
def test_garbled_edge(garble, message):
    edge = make_edge()
    garble(edge)
    with pytest.raises(FitError, match=message):
        fit_edge(edge)


# The local slope is 10% off at Tdc = Tw/3, so the five points from 1e-10 s
# down to 1e-11 s lie on the bend.
def test_regime_excludes_bend():
    result = fit_edge(make_edge())
    assert max(result.regime) < 0.9 * TW / 3
    assert result.regime == pytest.approx(tuple(SWEEP[5:]), rel=1e-9, abs=0)


@pytest.mark.parametrize("key", ["tdc", "master"])
def test_point_without_a_key_is_named(key):
    edge = make_edge()
    del edge["points"][3][key]
    with pytest.raises(FitError, match="point 3 lacks tdc or master"):
        fit_edge(edge)


def test_record_names_cell_and_edge():
    record = {
        "cell": "sky130_fd_sc_hd__dfxtp_1",
        "metastability": {"rise": make_edge(), "fall": make_edge()},
    }
    assert set(fit_record(record)) == {"rise", "fall"}

    del record["metastability"]["fall"]["reference"]
    with pytest.raises(FitError, match="sky130_fd_sc_hd__dfxtp_1 fall: edge has no 'reference'"):
        fit_record(record)


def test_soft_bend_tw():
    # a bend as soft as tau ln(1 + Tw/Tdc) let bent points into the regime at a 10% slope tolerance
    # Measured from the shallowest point, Textra tends to tau ln(Tw / Tdc) with Tw = TW / (1 + TW / SWEEP[0]).
    shallowest = TAU * np.log1p(TW / SWEEP[0])
    points = [{"tdc": float(tdc), "master": float(REFERENCE + TAU * np.log1p(TW / tdc) - shallowest)} for tdc in SWEEP]
    result = fit_edge({"reference": {"tdc": float(SWEEP[0]), "time": points[0]["master"]}, "points": points})
    error = result.tw / (TW / (1 + TW / SWEEP[0])) - 1
    print(f"soft bend: Tw {100 * error:+.2f}% from the truth, tau {100 * (result.tau / TAU - 1):+.2f}%")
    assert abs(error) <= 0.02


# regime finder on sweeps whose shallow points lie outside the regime
def kinked(deep_points, shallow_slope):
    """Synthetic Textra: slope -TAU below the joint, another slope above it.

    The joint's own four secants straddle the kink, so the regime starts one point below it.
    """
    log_tdc = np.log(SWEEP)
    joint = log_tdc[-deep_points]
    deep = -TAU * (log_tdc - joint)
    shallow = -shallow_slope * (log_tdc - joint)
    return SWEEP, np.where(log_tdc <= joint, deep, shallow)


def test_regime_of_one_decade_below_a_flat_sweep():
    # the deepest decade alone sets the slope, although most points are shallower
    tdc, textra = kinked(5, TAU / 4)
    regime = fit._regime(tdc, textra)
    print(f"regime from {tdc[regime[0]]:.3g} s, {len(regime)} points")
    assert regime.tolist() == list(range(len(tdc) - 4, len(tdc)))


def test_regime_of_three_decades_below_four_bent_ones():
    tdc, textra = kinked(13, TAU / 2)
    regime = fit._regime(tdc, textra)
    print(f"regime from {tdc[regime[0]]:.3g} s, {len(regime)} points")
    assert regime.tolist() == list(range(len(tdc) - 12, len(tdc)))


def kinked_edge(deep_points):
    tdc, textra = kinked(deep_points, TAU / 4)
    return {"reference": {"tdc": float(tdc[0]), "time": float(REFERENCE + textra[0])},
            "points": [{"tdc": float(x), "master": float(REFERENCE + y)} for x, y in zip(tdc, textra)]}


@pytest.mark.parametrize("deep_points", [5, 6])
def test_short_regime_is_refused(deep_points):
    with pytest.raises(FitError, match=f"only {deep_points - 1} points"):
        fit_edge(kinked_edge(deep_points))


def test_six_regime_points_are_enough():
    result = fit_edge(kinked_edge(7))
    print(f"regime of {len(result.regime)} points, tau {result.tau * 1e12:.3f} ps")
    assert len(result.regime) == fit.MIN_REGIME_POINTS
    assert result.tau == pytest.approx(TAU, rel=1e-6, abs=0)


def local_deviation(tdc, textra, index):
    """How far the median of the four secants around a point lies from the deepest decade's slope."""
    log_tdc = np.log(tdc)
    secants = np.diff(textra) / np.diff(log_tdc)
    deep = np.median(secants[-4:])
    return abs(np.median(secants[max(0, index - 2):index + 2]) / deep - 1)


@pytest.mark.parametrize("bend, inside", [(0.049, True), (0.051, False)])
def test_slope_tolerance_limit(bend, inside):
    # steepen the secants above point 20 so that its local slope is off by the bend
    tdc, textra = kinked(len(SWEEP), 0)
    secants = np.full(len(tdc) - 1, -TAU)
    secants[:20] *= 1 + 2 * bend
    textra = np.concatenate([[0.0], np.cumsum(secants * np.diff(np.log(tdc)))])
    print(f"local slope at point 20 off by {local_deviation(tdc, textra, 20):.4f}")
    regime = fit._regime(tdc, textra)
    assert (20 in regime) == inside


def test_slope_tolerance_is_inclusive(monkeypatch):
    # a point off by exactly the tolerance stays in, one a float step beyond it does not
    tdc, textra = kinked(len(SWEEP), 0)
    secants = np.full(len(tdc) - 1, -TAU)
    secants[:20] *= 1.2
    textra = np.concatenate([[0.0], np.cumsum(secants * np.diff(np.log(tdc)))])
    exact = local_deviation(tdc, textra, 20)
    print(f"local slope at point 20 off by {exact!r}")
    monkeypatch.setattr(fit, "SLOPE_TOLERANCE", exact)
    assert 20 in fit._regime(tdc, textra)
    monkeypatch.setattr(fit, "SLOPE_TOLERANCE", np.nextafter(exact, 0))
    assert 20 not in fit._regime(tdc, textra)


# the MTBF's Tw, the envelope of Q's times
def q_edge(times, tco=TCO):
    return {"tco": tco, "points": [{"tdc": tdc, "q": q} for tdc, q in times]}


def test_mtbf_tw_by_hand():
    # Tdc exp((Q - tco) / tau) is 1e-12 e^2, 2e-13 e^3 and 1e-14 e^4, so the first sets Tw
    tau = 73e-12
    times = [(1e-12, TCO + 2 * tau), (2e-13, TCO + 3 * tau), (1e-14, TCO + 4 * tau)]
    expected = 1e-12 * math.exp(2)
    print(f"MTBF Tw by hand {expected * 1e12:.4f} ps")
    assert fit.mtbf_tw(q_edge(times), tau) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_mtbf_tw_takes_the_largest_in_both_orders(order):
    tau = 70e-12
    times = [(1e-12, TCO + 100e-12), (1e-13, TCO + 300e-12), (1e-14, TCO + 350e-12)][::order]
    expected = 1e-13 * math.exp(300 / 70)
    assert fit.mtbf_tw(q_edge(times), tau) == pytest.approx(expected, rel=1e-12, abs=0)


def test_mtbf_line_lies_on_or_above_the_recorded_sweep():
    record = json.loads((ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json").read_text())
    for edge in ("rise", "fall"):
        sweep = record["metastability"][edge]
        tau = 73.1e-12
        tw = fit.mtbf_tw(sweep, tau)
        late = [point for point in sweep["points"] if point["q"] is not None and point["q"] > sweep["tco"]]
        margins = [sweep["tco"] + tau * math.log(tw / point["tdc"]) - point["q"] for point in late]
        print(f"{edge} data: Tw {tw * 1e12:.3f} ps over {len(late)} points, least margin {min(margins) * 1e12:.3g} ps, "
              f"largest {max(margins) * 1e12:.1f} ps")
        assert min(margins) == pytest.approx(0, abs=1e-18)
        assert all(margin >= -1e-18 for margin in margins)


def test_point_no_later_than_tco_bounds_nothing():
    # a shallow point whose Q lies at tco would need Tw = Tdc, far above the rest
    tau = 70e-12
    times = [(1e-10, TCO), (1e-11, TCO - 30e-12), (1e-12, TCO + 100e-12), (1e-13, TCO + 250e-12), (1e-14, TCO + 400e-12)]
    assert fit.mtbf_tw(q_edge(times), tau) == pytest.approx(1e-12 * math.exp(100 / 70), rel=1e-12, abs=0)


@pytest.mark.parametrize("late, refused", [(2, True), (3, False)])
def test_mtbf_tw_needs_three_late_points(late, refused):
    times = [(10.0 ** -(11 + index), TCO + (index + 1) * 80e-12) for index in range(late)]
    times += [(1e-10, None), (5e-11, TCO - 5e-12)]
    if refused:
        with pytest.raises(FitError, match=f"only {late} points have Q later"):
            fit.mtbf_tw(q_edge(times), 70e-12)
    else:
        assert fit.mtbf_tw(q_edge(times), 70e-12) > 0


@pytest.mark.parametrize("damage, message", [
    (lambda edge: edge.pop("tco"), "tco is not a number"),
    (lambda edge: edge["points"][1].pop("q"), "point 1 lacks tdc or q"),
    (lambda edge: edge["points"][1].pop("tdc"), "point 1 lacks tdc or q"),
    (lambda edge: edge["points"].__setitem__(1, None), "point 1 lacks tdc or q"),
    (lambda edge: edge["points"][2].update(q="late"), "point 2 q is not a number"),
])
def test_garbled_q_points_fail(damage, message):
    edge = q_edge([(1e-12, TCO + 100e-12), (1e-13, TCO + 250e-12), (1e-14, TCO + 400e-12)])
    damage(edge)
    with pytest.raises(FitError, match=message):
        fit.mtbf_tw(edge, 70e-12)


def test_q_tau_by_hand():
    # Q a fixed lag behind the master with its own slope of 60 ps per e-fold over the regime
    edge = make_edge()
    for point in edge["points"]:
        point["q"] = TCO + 60e-12 * math.log(TW / point["tdc"])
    regime = fit_edge(edge).regime
    assert fit.q_tau(edge, regime) == pytest.approx(60e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("timed, refused", [(2, True), (3, False)])
def test_q_tau_skips_runs_without_a_q_crossing(timed, refused):
    edge = make_edge()
    regime = fit_edge(edge).regime
    for point in edge["points"]:
        if point["tdc"] in regime[timed:]:
            point["q"] = None
    if refused:
        with pytest.raises(FitError, match=f"only {timed} points of the exponential regime"):
            fit.q_tau(edge, regime)
        return
    kept = [point for point in edge["points"] if point["tdc"] in regime[:timed]]
    slope = np.polyfit([-math.log(point["tdc"]) for point in kept], [point["q"] for point in kept], 1)[0]
    assert fit.q_tau(edge, regime) == pytest.approx(slope, rel=1e-9, abs=0)


# the regime rule on the recorded falling-data sweeps of dfxtp_1, whose shallow end bends
def recorded_edge(point):
    case = json.loads((ROOT / "tests" / "cases" / f"sweep_dfxtp_1_{point}_fall.json").read_text())
    result = case["result"]
    return case, {"tco": result["tco"], "reference": result["reference"], "points": result["points"]}


@pytest.mark.parametrize("point", ["tt_100C_1v80", "tt_085C_1v80"])
def test_regime_keeps_the_recorded_bend_out(point):
    case, edge = recorded_edge(point)
    result = fit_edge(edge)
    tdc, textra = fit.master_textra(edge)
    deep = np.median(np.diff(textra)[-4:] / np.diff(np.log(tdc))[-4:])
    first = int(np.flatnonzero(tdc == max(result.regime))[0])
    print(f"{point}: regime from {tdc[first]:.3g} s, {len(result.regime)} points, tau {result.tau * 1e12:.2f} ps "
          f"against release {case['release_tau'] * 1e12:.2f} ps, holdout {result.holdout_error_ratio:.3f}")

    # the point above the regime lies on the bend, more than 5% off the deep slope
    assert local_deviation(tdc, textra, first - 1) > fit.SLOPE_TOLERANCE
    assert tdc[first] <= 1.8e-13
    assert result.holdout_error_ratio <= 1
    assert 0.95 <= case["release_tau"] / result.tau <= 1.05
    assert deep < 0


@pytest.mark.parametrize("point", ["tt_100C_1v80", "tt_085C_1v80"])
def test_ten_percent_rule_took_in_the_recorded_bend(point, monkeypatch):
    # the rule this one replaced: the regime reached 5.6e-12 s and Tw by hand left the fit
    _, edge = recorded_edge(point)
    monkeypatch.setattr(fit, "SLOPE_TOLERANCE", 0.10)
    with pytest.raises(FitError, match="Tw by hand disagrees"):
        fit_edge(edge)


@pytest.mark.parametrize("path", [("metastability", "fall"), ("release", "tau"), ("release_slave", "tau")])
def test_model_of_a_record_without_a_section_names_it(path):
    record = json.loads((ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json").read_text())
    fit.edge_model(record, "fall")
    del record[path[0]][path[1]]
    with pytest.raises(FitError, match=rf"the record has no {'.'.join(path)}"):
        fit.edge_model(record, "fall")


# a noisy point at either end of the regime, moved by 4.8 ps, inside the convergence check's 2% or 1 ps
@pytest.mark.parametrize("tdc", [1e-17, 10 ** -13.5])
@pytest.mark.parametrize("shift", [4.8e-12, -4.8e-12])
def test_one_noisy_point_keeps_the_regime(tdc, shift):
    edge = make_edge()
    moved = [point for point in edge["points"] if math.isclose(point["tdc"], tdc, rel_tol=1e-9)]
    assert len(moved) == 1
    moved[0]["master"] += shift
    result = fit_edge(edge)
    print(f"Tdc {tdc:.3g} s moved {shift * 1e12:+.1f} ps: {len(result.regime)} regime points, tau {result.tau * 1e12:.2f} ps, "
          f"holdout {result.holdout_error_ratio:.3f}")
    assert result.regime == pytest.approx(tuple(SWEEP[5:]), rel=1e-9, abs=0)
    assert result.tau == pytest.approx(TAU, rel=0.005, abs=0)


def test_deepest_window_holds_four_secants():
    # the deepest point's window is the deepest decade's four secants, a shallow one keeps its own cut window
    secants = np.arange(10.0)
    assert fit._window(secants, 10).tolist() == [6.0, 7.0, 8.0, 9.0]
    assert fit._window(secants, 9).tolist() == [6.0, 7.0, 8.0, 9.0]
    assert fit._window(secants, 8).tolist() == [6.0, 7.0, 8.0, 9.0]
    assert fit._window(secants, 5).tolist() == [3.0, 4.0, 5.0, 6.0]
    assert fit._window(secants, 0).tolist() == [0.0, 1.0]


# the reference of the committed record, which must be the master time of the shallowest timed point
def committed_edge(edge="rise"):
    record = json.loads((ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json").read_text())
    return record, record["metastability"][edge]


@pytest.mark.parametrize("damage, message", [
    (lambda reference: reference.update(time=reference["time"] + 50e-12), "reference.time .* is not the master's time"),
    (lambda reference: reference.update(time=reference["time"] - 50e-12), "reference.time .* is not the master's time"),
    (lambda reference: reference.update(tdc="garbled"), "reference.tdc is not a number: 'garbled'"),
    (lambda reference: reference.update(tdc=10 ** -10.25), "reference.tdc .* is not the Tdc of the shallowest timed point"),
    (lambda reference: reference.pop("time"), "the reference lacks tdc or time"),
])
def test_committed_reference_off_the_shallowest_point_is_refused(damage, message):
    record, sweep = committed_edge()
    clean = fit_edge(sweep)
    print(f"committed rising data: Tw {clean.tw * 1e12:.2f} ps from the reference {sweep['reference']}")
    damage(sweep["reference"])
    with pytest.raises(FitError, match=message):
        fit_edge(sweep)
    with pytest.raises(FitError, match=f"sky130_fd_sc_hd__dfxtp_1 rise: {message}"):
        fit_record(record)
    with pytest.raises(FitError, match=message):
        fit.edge_model(record, "rise")


# Tw by hand exactly at the factor either way passes, one float step beyond fails
@pytest.mark.parametrize("sign", [1, -1])
def test_hand_tw_factor_is_inclusive(sign):
    limit = math.log(fit.HAND_TW_FACTOR)
    assert fit.hand_agrees(sign * limit, 1.0) == sign * limit
    with pytest.raises(FitError, match="Tw by hand disagrees"):
        fit.hand_agrees(sign * np.nextafter(limit, 1.0), 1.0)


# a held-out error exactly at its allowance passes, one float step beyond fails
def test_holdout_ratio_is_inclusive():
    tdc, allowances = np.array([1e-13]), np.array([2e-12])
    assert fit.holdout_ratio(tdc, np.array([-2e-12]), allowances) == 1.0
    with pytest.raises(FitError, match="held-out point at tdc 1.000e-13 s"):
        fit.holdout_ratio(tdc, np.array([np.nextafter(2e-12, 1.0)]), allowances)


@pytest.mark.parametrize("order", [1, -1])
def test_holdout_ratio_takes_the_worst_in_both_orders(order):
    tdc = np.array([1e-13, 1e-15])[::order]
    errors = np.array([1e-12, -3e-12])[::order]
    allowances = np.array([2e-12, 4e-12])[::order]
    assert fit.holdout_ratio(tdc, errors, allowances) == 0.75
    with pytest.raises(FitError, match="held-out point at tdc 1.000e-15 s"):
        fit.holdout_ratio(tdc, errors * 2, allowances)


@pytest.mark.parametrize("level", [0.0, -1e-12])
def test_hand_tau_at_or_below_zero_is_refused(level):
    # the deepest point and the one two decades above it lie level, or the deeper one earlier
    tdc = np.array([1e-13, 1e-14, 1e-15])
    textra = np.array([500e-12, 600e-12, 500e-12 + level])
    with pytest.raises(FitError, match="tau by hand is not positive"):
        fit._hand(tdc, textra)


# the deepest decade needs three points: half-decade steps give three, steps of 0.6 decade two
@pytest.mark.parametrize("step, refused", [(0.5, False), (0.6, True)])
def test_deepest_decade_needs_three_points(step, refused):
    tdc = 10.0 ** (-10 - np.arange(15) * step)
    textra = TAU * np.log(TW / tdc)
    if refused:
        with pytest.raises(FitError, match="the deepest decade holds 2 points, at least 3 are needed"):
            fit._regime(tdc, textra)
        return
    regime = fit._regime(tdc, textra)
    print(f"steps of {step} decade: regime of {len(regime)} points")
    assert regime.tolist() == list(range(len(tdc)))
