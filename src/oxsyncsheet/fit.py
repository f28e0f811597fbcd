# Metastability fit

import math
import numbers
from dataclasses import dataclass

import lmfit
import numpy as np

# regime and holdout limits
SLOPE_TOLERANCE = 0.10
DEEP_SPAN = math.log(10.0)
MIN_REGIME_POINTS = 6
HOLDOUT_FRACTION = 0.05
HOLDOUT_FLOOR = 2e-12

# Accept Tw by hand within a factor 1.2 of the fitted Tw, about 0.18 tau in
# Textra. The fit takes in the slight bend at the shallow end of the regime and
# the two hand points do not, so the two never agree exactly.
HAND_TW_FACTOR = 1.2
HAND_SPAN_DECADES = 2.0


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


def _read_points(edge):
    if not isinstance(edge, dict):
        raise FitError(f"edge is not a mapping: {type(edge).__name__}")
    for key in ("tco", "points"):
        if key not in edge:
            raise FitError(f"edge has no '{key}'")
    tco = _number(edge["tco"], "tco")
    points = edge["points"]
    if not isinstance(points, list) or not points:
        raise FitError("points is not a non-empty list")

    # check every point
    tdc, time = [], []
    for index, point in enumerate(points):
        if not isinstance(point, dict) or "tdc" not in point or "time" not in point:
            raise FitError(f"point {index} lacks tdc or time: {point!r}")
        tdc.append(_number(point["tdc"], f"point {index} tdc"))
        time.append(_number(point["time"], f"point {index} time"))
        if tdc[-1] <= 0:
            raise FitError(f"point {index} has tdc {tdc[-1]!r}, which is not positive")

    # sort by decreasing tdc
    tdc, time = np.array(tdc), np.array(time)
    order = np.argsort(-tdc)
    tdc, textra = tdc[order], time[order] - tco
    if np.any(np.diff(tdc) == 0):
        raise FitError("two points share one tdc")
    return tdc, textra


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
    # Use the median of the four secants around a point as its local slope, so
    # that one bad point cannot end the regime early.
    start = len(tdc)
    for index in range(len(tdc) - 1, -1, -1):
        window = secants[max(0, index - 2):index + 2]
        if abs(np.median(window) / deep_slope - 1) > SLOPE_TOLERANCE:
            break
        start = index
    return np.arange(start, len(tdc))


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


def fit_edge(edge: dict) -> FitResult:
    tdc, textra = _read_points(edge)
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
    ratios = np.abs(errors) / allowances
    worst = int(np.argmax(ratios))
    if ratios[worst] > 1:
        raise FitError(
            f"held-out point at tdc {tdc[held][worst]:.3e} s misses its prediction by "
            f"{errors[worst]:.3e} s, allowed {allowances[worst]:.3e} s"
        )

    # recompute Tw by hand from two points as the paper does
    # Compare in ln(Tw) to avoid overflow when the hand points are nearly level.
    tau_hand, ln_tw_hand, hand_tdc = _hand(tdc[kept], textra[kept])
    offset = ln_tw_hand - math.log(tw)
    if abs(offset) > math.log(HAND_TW_FACTOR):
        raise FitError(
            f"Tw by hand disagrees with fitted Tw {tw:.3e} s by {offset:+.3f} in ln(Tw), "
            f"beyond a factor {HAND_TW_FACTOR}"
        )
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
        holdout_error_ratio=float(ratios[worst]),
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
