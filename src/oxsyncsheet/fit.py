# Metastability fit

import math
import numbers
import sys
from dataclasses import dataclass

import lmfit
import numpy as np

from . import store

# regime and holdout limits
SLOPE_TOLERANCE = 0.05
DEEP_SPAN = math.log(10.0)
MIN_REGIME_POINTS = 6
WINDOW = 4
HOLDOUT_FRACTION = 0.05
HOLDOUT_FLOOR = 2e-12

# the stored reference is a copy of one point's values
REFERENCE_TOLERANCE = 1e-12

# Accept Tw by hand within a factor 1.2 of the fitted Tw, about 0.18 tau in
# Textra. The fit takes in the slight bend at the shallow end of the regime and
# the two hand points do not, so the two never agree exactly.
HAND_TW_FACTOR = 1.2
HAND_SPAN_DECADES = 2.0


# the release tau must lie within this ratio of the fitted tau
TAU_AGREEMENT = (0.8, 1.2)

# least points with an output crossing for Q's own tau and the MTBF's Tw
LEAST_Q_POINTS = 3


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class FitResult:
    tau: float
    tw: float
    tau_hand: float
    tw_hand: float
    hand_tdc: tuple
    regime: tuple
    held_out: tuple
    errors: tuple
    allowances: tuple
    holdout_error_ratio: float


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FitError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite: {value!r}")
    return value


def master_textra(edge):
    """Tdc and the master's Textra of every point, by decreasing Tdc, from a reference that must be the shallowest point."""
    if not isinstance(edge, dict):
        raise FitError(f"edge is not a mapping: {type(edge).__name__}")
    for key in ("reference", "points"):
        if key not in edge:
            raise FitError(f"edge has no '{key}'")
    points = edge["points"]
    if not isinstance(points, list) or not points:
        raise FitError("points is not a non-empty list")

    # check every point
    tdc, time = [], []
    for index, point in enumerate(points):
        if not isinstance(point, dict) or "tdc" not in point or "master" not in point:
            raise FitError(f"point {index} lacks tdc or master: {point!r}")
        tdc.append(_number(point["tdc"], f"point {index} tdc"))
        time.append(_number(point["master"], f"point {index} master"))
        if tdc[-1] <= 0:
            raise FitError(f"point {index} has tdc {tdc[-1]!r}, which is not positive")

    # sort by decreasing tdc
    tdc, time = np.array(tdc), np.array(time)
    order = np.argsort(-tdc)
    tdc, time = tdc[order], time[order]
    if np.any(np.diff(tdc) == 0):
        raise FitError("two points share one tdc")

    # Textra counts from the master's time at the shallowest timed point, and the
    # stored reference must be exactly that point, because Tw moves with it.
    start, depth = reference(edge)
    if not math.isclose(depth, tdc[0], rel_tol=REFERENCE_TOLERANCE, abs_tol=0):
        raise FitError(f"reference.tdc {depth!r} is not the Tdc of the shallowest timed point, {tdc[0]!r}")
    if not math.isclose(start, time[0], rel_tol=REFERENCE_TOLERANCE, abs_tol=0):
        raise FitError(f"reference.time {start!r} is not the master's time {time[0]!r} at the shallowest timed point, "
                       f"Tdc {tdc[0]!r}")
    return tdc, time - start


def reference(edge):
    """The master's reference time and its Tdc as a sweep stores them."""
    stored = edge.get("reference") if isinstance(edge, dict) else None
    if not isinstance(stored, dict) or "time" not in stored or "tdc" not in stored:
        raise FitError(f"the reference lacks tdc or time: {stored!r}")
    time = _number(stored["time"], "reference.time")
    tdc = _number(stored["tdc"], "reference.tdc")
    if tdc <= 0:
        raise FitError(f"reference.tdc {tdc!r} is not positive")
    return time, tdc


def _q_points(edge, regime):
    """Tdc and Q's time of the regime points that have an output crossing."""
    inside = set(float(value) for value in regime)
    tdc, time = [], []
    for index, point in enumerate(edge["points"]):
        if float(point["tdc"]) not in inside:
            continue
        if "q" not in point:
            raise FitError(f"point {index} has no q")
        if point["q"] is None:
            continue
        tdc.append(float(point["tdc"]))
        time.append(_number(point["q"], f"point {index} q"))
    if len(tdc) < LEAST_Q_POINTS:
        raise FitError(f"only {len(tdc)} points of the exponential regime have an output crossing, "
                       f"at least {LEAST_Q_POINTS} are needed")
    return np.array(tdc), np.array(time)


def q_tau(edge, regime):
    """The output's own tau over the master's regime: the slope of Q's time against -ln(Tdc)."""
    tdc, time = _q_points(edge, regime)
    slope, _ = np.polyfit(-np.log(tdc), time, 1)
    return float(slope)


def mtbf_tw(edge, tau):
    """The least Tw for which tco + tau ln(Tw / Tdc) lies on or above Q at every point that Q leaves later than tco.

    A point whose Q comes no later than the nominal clock-to-Q would fail
    only at a slack of zero or less, which the MTBF refuses, so it bounds
    nothing and is left out.
    """
    tco = _number(edge.get("tco"), "tco")
    tau = _number(tau, "the MTBF tau")
    if tau <= 0:
        raise FitError(f"the MTBF tau {tau!r} is not positive")
    points = edge.get("points")
    if not isinstance(points, list):
        raise FitError("points is not a list")
    tdc, time = [], []
    for index, point in enumerate(points):
        if not isinstance(point, dict) or "tdc" not in point or "q" not in point:
            raise FitError(f"point {index} lacks tdc or q: {point!r}")
        if point["q"] is None:
            continue
        late = _number(point["q"], f"point {index} q")
        if late > tco:
            tdc.append(_number(point["tdc"], f"point {index} tdc"))
            time.append(late)
    if len(tdc) < LEAST_Q_POINTS:
        raise FitError(f"only {len(tdc)} points have Q later than the nominal clock-to-Q, at least {LEAST_Q_POINTS} are needed")
    return float(np.max(np.array(tdc) * np.exp((np.array(time) - tco) / tau)))


# Textra = -tau ln(Tdc / Tw), from Product Level MTBF Calculation, section II
def _textra(params, tdc):
    tw = np.exp(params["ln_tw"].value)
    return params["tau"].value * np.log(tw / tdc)


def _regime(tdc, textra):
    log_tdc = np.log(tdc)
    secants = np.diff(textra) / np.diff(log_tdc)

    # take the slope over the deepest decade
    deep = np.flatnonzero(log_tdc[:-1] <= log_tdc[-1] + DEEP_SPAN * (1 + 1e-9))
    if len(deep) < 2:
        raise FitError(f"the deepest decade holds {len(deep) + 1} points, at least 3 are needed")
    deep_slope = np.median(secants[deep])
    if deep_slope >= 0:
        raise FitError("Textra does not grow as tdc shrinks in the deepest decade")

    # walk up from the deepest point
    start = len(tdc)
    for index in range(len(tdc) - 1, -1, -1):
        if abs(np.median(_window(secants, index)) / deep_slope - 1) > SLOPE_TOLERANCE:
            break
        start = index
    return np.arange(start, len(tdc))


def _window(secants, index):
    """The four secants around a point, two on each side, or the four deepest at the deep end.

    One point off the line moves at most its own two secants, one up and one
    down, so the median of four stays on the line. Cut short at the deepest
    point, the window would hold two secants, whose median is their mean, and
    one noisy point there would end the regime before it starts. The window is
    left short at the shallow end, where the walk stops.
    """
    first = max(min(index - 2, len(secants) - WINDOW), 0)
    return secants[first:min(index + 2, len(secants))]


def _hand(tdc, textra):
    # pick the deepest fitted point and the one nearest two decades above it
    deeper = len(tdc) - 1
    decades = np.log10(tdc / tdc[deeper])
    shallower = int(np.argmin(np.abs(decades[:deeper] - HAND_SPAN_DECADES)))

    tau = (textra[deeper] - textra[shallower]) / math.log(tdc[shallower] / tdc[deeper])
    if tau <= 0:
        raise FitError(f"tau by hand is not positive: {tau!r}")
    ln_tw = math.log(tdc[shallower]) + textra[shallower] / tau
    return tau, ln_tw, (float(tdc[shallower]), float(tdc[deeper]))


def holdout_ratio(tdc, errors, allowances):
    """The worst held-out error over its allowance, refused above 1."""
    ratios = np.abs(errors) / allowances
    worst = int(np.argmax(ratios))
    if ratios[worst] > 1:
        raise FitError(
            f"held-out point at tdc {tdc[worst]:.3e} s misses its prediction by "
            f"{errors[worst]:.3e} s, allowed {allowances[worst]:.3e} s"
        )
    return float(ratios[worst])


def hand_agrees(ln_tw_hand, tw):
    """Refuse a Tw by hand beyond HAND_TW_FACTOR of the fitted Tw either way.

    The two are compared in ln(Tw) to avoid overflow when the hand points are nearly level.
    """
    offset = ln_tw_hand - math.log(tw)
    if abs(offset) > math.log(HAND_TW_FACTOR):
        raise FitError(
            f"Tw by hand disagrees with fitted Tw {tw:.3e} s by {offset:+.3f} in ln(Tw), "
            f"beyond a factor {HAND_TW_FACTOR}"
        )
    return offset


def fit_edge(edge: dict) -> FitResult:
    tdc, textra = master_textra(edge)
    regime = _regime(tdc, textra)
    if len(regime) < MIN_REGIME_POINTS:
        raise FitError(
            f"only {len(regime)} points in the exponential regime, "
            f"at least {MIN_REGIME_POINTS} are needed"
        )

    # hold out regime points 1, 5, 9, ... counted from the shallow end
    held = regime[1::4]
    kept = np.setdiff1d(regime, held)

    # fit tau and ln(Tw) on the kept points
    tau_start = (textra[kept[-1]] - textra[kept[0]]) / math.log(tdc[kept[0]] / tdc[kept[-1]])
    params = lmfit.Parameters()
    params.add("tau", value=tau_start, min=0)
    params.add("ln_tw", value=float(np.mean(textra[kept] / tau_start + np.log(tdc[kept]))))
    fit = lmfit.minimize(
        lambda trial: _textra(trial, tdc[kept]) - textra[kept], params
    )
    if not fit.success:
        raise FitError(f"least-squares fit failed: {fit.message}")
    tau = fit.params["tau"].value
    tw = math.exp(fit.params["ln_tw"].value)

    # predict the held-out points
    errors = _textra(fit.params, tdc[held]) - textra[held]
    allowances = np.maximum(HOLDOUT_FRACTION * np.abs(textra[held]), HOLDOUT_FLOOR)
    worst_ratio = holdout_ratio(tdc[held], errors, allowances)

    # recompute Tw by hand from two points as the paper does
    tau_hand, ln_tw_hand, hand_tdc = _hand(tdc[kept], textra[kept])
    hand_agrees(ln_tw_hand, tw)
    tw_hand = math.exp(ln_tw_hand)

    return FitResult(
        tau=tau,
        tw=tw,
        tau_hand=tau_hand,
        tw_hand=tw_hand,
        hand_tdc=hand_tdc,
        regime=tuple(tdc[regime].tolist()),
        held_out=tuple(tdc[held].tolist()),
        errors=tuple(errors.tolist()),
        allowances=tuple(allowances.tolist()),
        holdout_error_ratio=worst_ratio,
    )


def fit_record(record: dict) -> dict:
    cell = record.get("cell", "unnamed cell")
    results = {}
    for edge in ("rise", "fall"):
        try:
            section = record["metastability"][edge]
        except (KeyError, TypeError):
            raise FitError(f"{cell} {edge}: record has no metastability {edge} edge") from None
        try:
            results[edge] = fit_edge(section)
        except FitError as error:
            raise FitError(f"{cell} {edge}: {error}") from error
    return results


def tau_agreement(edge, fitted, released):
    """The release tau must lie within 20% of the fitted tau."""
    ratio = released / fitted
    if not TAU_AGREEMENT[0] <= ratio <= TAU_AGREEMENT[1]:
        raise FitError(f"{edge} data: tau by latch release {released * 1e12:.2f} ps and by the fit {fitted * 1e12:.2f} ps "
                       f"disagree, ratio {ratio:.3f} outside {TAU_AGREEMENT[0]} to {TAU_AGREEMENT[1]}")
    return ratio


def _section(record, *keys):
    """One section of a record, or FitError naming the path that is missing."""
    return store.section(record, keys, lambda path: FitError(f"the record has no {path}"))


def edge_model(record, edge):
    """Every figure of one data edge that the library holds, in seconds."""
    from .mtbf import resolution_tau

    sweep = _section(record, "metastability", edge)
    fitted = fit_edge(sweep)
    master = _number(_section(record, "release", "tau"), "the master release tau")
    slave = None if record.get("release_slave") is None else _number(_section(record, "release_slave", "tau"), "the slave release tau")
    tau = resolution_tau(fitted.tau, master, slave)
    start, depth = reference(sweep)
    return {
        "fit": fitted, "tau": fitted.tau, "tw": fitted.tw, "reference": start, "reference_tdc": depth,
        "q_tau": q_tau(sweep, fitted.regime), "release_master": master, "release_slave": slave,
        "mtbf_tau": tau, "mtbf_tw": mtbf_tw(sweep, tau), "tco": _number(_section(sweep, "tco"), "tco"),
    }


def summary(record, out=sys.stdout):
    """Print the taus, Tws and reference per edge with the run counts, and fail when the taus disagree."""
    print(f"{record['cell']} at {record['corner']}: {record['runs']['total']} runs in {record['seconds']:.0f} s", file=out)
    models = {}
    for edge in ("rise", "fall"):
        sweep = record["metastability"][edge]
        models[edge] = model = edge_model(record, edge)
        slave = "none" if model["release_slave"] is None else f"{model['release_slave'] * 1e12:.2f} ps"
        print(f"  {edge:4s} data: tau fit {model['tau'] * 1e12:.2f} ps on the master, {model['q_tau'] * 1e12:.2f} ps on Q; "
              f"release {model['release_master'] * 1e12:.2f} ps master, {slave} slave; MTBF tau {model['mtbf_tau'] * 1e12:.2f} ps", file=out)
        print(f"            Tw {model['tw'] * 1e12:.3f} ps from the master's {model['reference'] * 1e12:.3f} ps at Tdc {model['reference_tdc']:.3g} s, "
              f"MTBF Tw {model['mtbf_tw'] * 1e12:.3f} ps from Q's {model['tco'] * 1e12:.2f} ps; noise floor {sweep['noise_floor']:.3g} s, "
              f"side {sweep['side']}, holdout {model['fit'].holdout_error_ratio:.3f}", file=out)
    for name, count in record["runs"].items():
        print(f"  runs {name}: {count}", file=out)
    for edge, model in models.items():
        tau_agreement(edge, model["tau"], model["release_master"])
