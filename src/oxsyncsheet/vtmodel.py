# Voltage and temperature model
import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from . import store
from . import kit as kitmodule
from .fit import TAU_AGREEMENT, FitError, fit_edge, master_textra
from .measure.metastability import DEEPEST


class ScalingError(RuntimeError):
    pass


class ModelMiss(ScalingError):
    """A measured point without a model: its sweep does not fit, its reference lies at another Tdc, or its two taus disagree."""


# base supplies (V) and temperatures (C) of each process, before the shipped points are added
BASE = {
    "tt": ((1.00, 1.20, 1.40, 1.60, 1.75, 1.80, 1.85, 1.95), (-40.0, 0.0, 25.0, 70.0, 85.0, 100.0, 110.0, 125.0)),
    "ss": ((1.00, 1.20), (-40.0, 25.0, 100.0, 125.0)),
    "ff": ((1.20, 1.40), (-40.0, 25.0, 100.0, 125.0)),
}

FIGURES = (
    "tau_rise", "tau_fall", "tw_rise", "tw_fall", "reference_rise", "reference_fall", "tco_rise", "tco_fall",
    "cell_rise", "cell_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "release_tau", "maxstep",
)
LOGARITHMIC = ("tau_rise", "tau_fall", "tw_rise", "tw_fall", "release_tau", "maxstep")
EDGES = ("rise", "fall")

# agreement of a record's supply and temperature with its grid point
TOLERANCE = 1e-9

MODEL_KIND = "oxsyncsheet scaling model"


@dataclass(frozen=True)
class GridPoint:
    name: str
    process: str
    vdd: float
    temp: float
    extrapolated: bool


@dataclass(frozen=True)
class Grid:
    """The points of one process: the tensor of its supplies and temperatures, then the points that refinement added.

    A refined point lies on an edge of a tensor interval or of an interval
    split before it, and it is not a point of the tensor.
    """
    process: str
    supplies: tuple
    temps: tuple
    points: tuple
    refined: tuple = ()


def grid(process, shipped, refined=()):
    """Every supply and temperature pair of a process, and the refined points, marked extrapolated outside the span of its shipped points."""
    if process not in BASE:
        raise ScalingError(f"unknown process '{process}': the grid knows {', '.join(BASE)}")
    own = [point for point in shipped if point.process == process]
    if not own:
        raise ScalingError(f"no shipped point of {process} is given, so the extrapolated points cannot be marked")

    # merge the base axes with the shipped points
    supplies, temps = BASE[process]
    supplies = sorted({round(value, 9) for value in [*supplies, *(point.vdd for point in own)]})
    temps = sorted({round(value, 9) for value in [*temps, *(point.temp for point in own)]})

    # mark what lies outside the shipped span
    low_vdd, high_vdd = min(point.vdd for point in own), max(point.vdd for point in own)
    low_temp, high_temp = min(point.temp for point in own), max(point.temp for point in own)

    def point(vdd, temp):
        outside = not (low_vdd - TOLERANCE <= vdd <= high_vdd + TOLERANCE and low_temp - TOLERANCE <= temp <= high_temp + TOLERANCE)
        return GridPoint(kitmodule.corner_name(process, temp, vdd), process, vdd, temp, outside)

    points = [point(vdd, temp) for vdd in supplies for temp in temps]
    added = []
    for vdd, temp in sorted({(round(vdd, 9), round(temp, 9)) for vdd, temp in refined}):
        if not (supplies[0] <= vdd <= supplies[-1] and temps[0] <= temp <= temps[-1]):
            raise ScalingError(f"the refined point {vdd:g} V, {temp:g} C lies outside the {process} grid")
        if vdd in supplies and temp in temps:
            continue
        added.append(point(vdd, temp))
    points += added
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise ScalingError(f"two points of the {process} grid share a corner name: {sorted(name for name in names if names.count(name) > 1)}")
    return Grid(process, tuple(supplies), tuple(temps), tuple(points), tuple(point.name for point in added))


def _take(record, where, *keys):
    return store.section(record, keys, lambda path: ScalingError(f"{where} has no {path}"))


def _number(value, where, name, error=ScalingError):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{where} gives {name} as {value!r}, not a finite number")
    return float(value)


def _reference(record, where, edge):
    """The master's reference time of one sweep and its Tdc."""
    name = f"metastability.{edge}.reference"
    reference = _take(record, where, "metastability", edge, "reference")
    if not isinstance(reference, dict):
        raise ScalingError(f"{where} gives {name} as {reference!r}, not a mapping of tdc and time")
    time = _number(_take(record, where, "metastability", edge, "reference", "time"), where, f"{name}.time")
    tdc = _number(_take(record, where, "metastability", edge, "reference", "tdc"), where, f"{name}.tdc")
    if tdc <= 0:
        raise ScalingError(f"{where} gives {name}.tdc as {tdc!r}, which is not positive")
    return time, tdc


def _master_points(record, where, edge):
    """Check that every point of a sweep is timed on the master."""
    points = _take(record, where, "metastability", edge, "points")
    if not isinstance(points, list):
        raise ScalingError(f"{where} gives metastability.{edge}.points as {type(points).__name__}, not a list")
    for index, point in enumerate(points):
        name = f"metastability.{edge}.points[{index}]"
        if not isinstance(point, dict) or "tdc" not in point or "master" not in point:
            raise ScalingError(f"{where} gives {name} as {point!r}, without the tdc and master time of a master-timed sweep")
        _number(point["tdc"], where, f"{name}.tdc")
        _number(point["master"], where, f"{name}.master")


def figures(record, fit=fit_edge):
    """The scaling figures of a measured grid record, in seconds."""
    if not isinstance(record, dict):
        raise ScalingError(f"a grid record is a {type(record).__name__}, not a mapping")
    point = record.get("corner", "an unnamed point")
    where = f"the grid record of {record.get('cell', 'an unnamed cell')} at {point}"
    if _take(record, where, "kind") != "grid":
        raise ScalingError(f"{where} is of kind {record['kind']!r}, not a grid record")
    status = _take(record, where, "status")
    if status == "failed":
        raise ScalingError(f"{where} failed: {record.get('reason')}")
    if status != "measured":
        raise ScalingError(f"{where} has status {status!r}, neither measured nor failed")

    # read both sweeps
    values, depths = {}, {}
    for edge in EDGES:
        values[f"tco_{edge}"] = _number(_take(record, where, "metastability", edge, "tco"), where, f"metastability.{edge}.tco")
        values[f"reference_{edge}"], depths[edge] = _reference(record, where, edge)
        _master_points(record, where, edge)
        try:
            master_textra(record["metastability"][edge])
        except FitError as error:
            raise ScalingError(f"{where}: metastability.{edge}: {error}") from None

    # take clock-to-Q, the 1 by 1 constraint tables and the release
    for name in ("cell_rise", "cell_fall"):
        values[name] = _number(_take(record, where, "clock_to_q", name), where, f"clock_to_q.{name}")
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        table = _take(record, where, "constraints", name)
        if not (isinstance(table, list) and len(table) == 1 and isinstance(table[0], list) and len(table[0]) == 1):
            raise ScalingError(f"{where} gives constraints.{name} as {table!r}, not a 1 by 1 table")
        values[name] = _number(table[0][0], where, f"constraints.{name}")
    values["release_tau"] = _number(_take(record, where, "release", "tau"), where, "release.tau")
    values["maxstep"] = _number(_take(record, where, "maxstep"), where, "maxstep")

    for name in ("release_tau", "maxstep"):
        if values[name] <= 0:
            raise ScalingError(f"{where} gives {name} as {values[name]!r}, which is not positive")

    # Refuse a reference from another Tdc, because Textra and Tw shift with the
    # reference, so points referred to different Tdc cannot be interpolated.
    for edge in EDGES:
        if not math.isclose(depths[edge], DEEPEST, rel_tol=1e-9, abs_tol=0):
            raise ModelMiss(f"{record.get('cell')} at {point}: {edge} data: the master's reference is taken at Tdc "
                            f"{depths[edge]:.7g} s, not {DEEPEST:g} s, so it cannot be interpolated with the other points")

    # fit both sweeps
    for edge in EDGES:
        sweep = _take(record, where, "metastability", edge)
        try:
            fitted = fit(sweep)
        except ValueError as error:
            raise ModelMiss(f"{record.get('cell')} at {point}: {edge} data: {error}") from None
        values[f"tau_{edge}"] = _number(fitted.tau, where, f"the fitted tau of the {edge} sweep")
        values[f"tw_{edge}"] = _number(fitted.tw, where, f"the fitted Tw of the {edge} sweep")

    for name in LOGARITHMIC:
        if values[name] <= 0:
            raise ScalingError(f"{where} gives {name} as {values[name]!r}, which is not positive")

    # both taus must agree before the point has a model
    for edge in EDGES:
        ratio = values["release_tau"] / values[f"tau_{edge}"]
        if not TAU_AGREEMENT[0] <= ratio <= TAU_AGREEMENT[1]:
            raise ModelMiss(f"{record.get('cell')} at {point}: measured, but tau by latch release {values['release_tau'] * 1e12:.2f} ps and by the fit "
                            f"{values[f'tau_{edge}'] * 1e12:.2f} ps ({edge} data) disagree, ratio {ratio:.3f} outside "
                            f"{TAU_AGREEMENT[0]} to {TAU_AGREEMENT[1]}")
    return values


@dataclass
class Table:
    """Figures of one cell over one process grid, keyed by point name.

    A failed point has None for its figures and its reason in reasons. A
    measured point without a model (its fit missed, its reference lies at
    another Tdc, or its two taus disagree) is listed in missed, and a point
    without a record in missing, and both have None too. A point whose record
    is stale is missing as well, and listed in stale. refined maps the name
    of each point that refinement added, off the tensor of supplies and
    temperatures, to its supply and temperature.
    """
    cell: str
    process: str
    supplies: tuple
    temps: tuple
    figures: dict
    extrapolated: dict
    reasons: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)
    hashes: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    stale: list = field(default_factory=list)
    refined: dict = field(default_factory=dict)

    def name(self, vdd, temp):
        return kitmodule.corner_name(self.process, temp, vdd)

    def status(self, name):
        if name in self.missing:
            return "missing"
        if name in self.missed:
            return "missed"
        return "failed" if self.figures[name] is None else "measured"

    def why(self, name):
        """Why a point has no figures; a table read back from a model keeps the reason written there."""
        if name in self.stale:
            return "stale record"
        if name in self.reasons:
            return self.reasons[name]
        if name in self.missing:
            return "no record"
        return ""


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ScalingError(f"{what} {path} is not valid JSON: {error}") from None


def load_table(folder, cell, grid, allow_missing=False, fit=fit_edge, stale=()):
    """Read the grid records of one cell over one process grid, leaving out the points named stale."""
    figures_of, extrapolated, reasons, missing, missed, hashes = {}, {}, {}, [], [], {}
    for point in grid.points:
        path = store.record_path(folder, point.name, cell)
        extrapolated[point.name] = point.extrapolated
        if point.name in stale:
            missing.append(point.name)
            figures_of[point.name] = None
            continue
        if not path.is_file():
            if not allow_missing:
                raise ScalingError(f"the grid record {path} of {cell} at {point.name} is missing: measure it with oxsyncsheet scale")
            missing.append(point.name)
            figures_of[point.name] = None
            continue
        record = _read_json(path, "the grid record")
        where = f"the grid record {path}"
        if not isinstance(record, dict):
            raise ScalingError(f"{where} is not a mapping")

        # check that the record belongs to its grid point
        expected = {"cell": cell, "corner": point.name, "process": point.process}
        for key, value in expected.items():
            if _take(record, where, key) != value:
                raise ScalingError(f"{where} gives {key} {record[key]!r}, not {value!r}")
        for key, value in (("vdd", point.vdd), ("temp", point.temp)):
            if abs(_number(_take(record, where, key), where, key) - value) > TOLERANCE:
                raise ScalingError(f"{where} gives {key} {record[key]!r}, not {value!r}")
        if _take(record, where, "extrapolated") is not point.extrapolated:
            raise ScalingError(f"{where} is marked extrapolated {record['extrapolated']!r}, the grid {point.extrapolated!r}: "
                               f"the shipped points changed since it was measured")

        hashes[point.name] = record.get("hashes")
        if record.get("status") == "failed":
            reason = record.get("reason")
            if not isinstance(reason, str) or not reason.strip():
                raise ScalingError(f"{where} failed without a reason")
            reasons[point.name] = reason
            figures_of[point.name] = None
        else:
            try:
                figures_of[point.name] = figures(record, fit)
            except ModelMiss as miss:
                figures_of[point.name] = None
                reasons[point.name] = str(miss)
                missed.append(point.name)
    left_out = [name for name in missing if name in stale]
    refined = {point.name: (point.vdd, point.temp) for point in grid.points if point.name in grid.refined}
    return Table(cell, grid.process, grid.supplies, grid.temps, figures_of, extrapolated, reasons, missing, hashes, missed, left_out,
                 refined)


@dataclass(frozen=True)
class Estimate:
    """Interpolated figures at one query.

    outside is set when the query lies beyond the grid's supplies or
    temperatures, extrapolated when it is outside or a point it uses is marked
    extrapolated. points holds the grid points used and their weights.
    """
    vdd: float
    temp: float
    values: dict
    outside: bool
    extrapolated: bool
    points: tuple


def bilinear(table, supplies, temps, vdd, temp):
    """Bilinear estimate from the four corners of one interval, in ln for the logarithmic figures.

    A point of zero weight is not used, so a query on an edge needs only that
    edge's two corners.
    """
    (low, high), (cold, hot) = supplies, temps
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise ScalingError(f"the query {vdd!r} V, {temp!r} C is not a finite number in both axes")
    if not (high > low and hot > cold):
        raise ScalingError(f"the interval {low:g} to {high:g} V and {cold:g} to {hot:g} C is empty")
    across, along = (vdd - low) / (high - low), (temp - cold) / (hot - cold)
    corners = [
        (low, cold, (1 - across) * (1 - along)), (high, cold, across * (1 - along)),
        (low, hot, (1 - across) * along), (high, hot, across * along),
    ]
    used = []
    for corner_vdd, corner_temp, weight in corners:
        if weight == 0:
            continue
        name = table.name(corner_vdd, corner_temp)
        if table.figures.get(name) is None:
            reason = table.why(name) if name in table.figures else "not a point of the grid"
            raise ScalingError(f"the estimate of {table.cell} at {vdd:g} V, {temp:g} C needs {name}, "
                               f"which has no figures ({reason})")
        used.append((name, weight))

    # combine in ln for the logarithmic figures
    values = {}
    for figure in FIGURES:
        if figure in LOGARITHMIC:
            values[figure] = math.exp(sum(weight * math.log(table.figures[name][figure]) for name, weight in used))
        else:
            values[figure] = sum(weight * table.figures[name][figure] for name, weight in used)
    outside = not (table.supplies[0] <= vdd <= table.supplies[-1] and table.temps[0] <= temp <= table.temps[-1])
    extrapolated = outside or any(table.extrapolated[name] for name, _ in used)
    return Estimate(vdd, temp, values, outside, extrapolated, tuple(used))


def locations(table):
    """Supply and temperature of every point of a table: the tensor, then the refined points."""
    found = {table.name(vdd, temp): (vdd, temp) for vdd in table.supplies for temp in table.temps}
    found.update(table.refined)
    return found


def model_text(table):
    """The model file of a table, as written."""
    points = {}
    for name, (vdd, temp) in locations(table).items():
        status = table.status(name)
        points[name] = {
            "vdd": vdd, "temp": temp, "extrapolated": table.extrapolated[name], "status": status,
            "reason": None if status == "measured" else table.why(name),
            "figures": table.figures[name], "hashes": table.hashes.get(name),
        }
    model = {
        "kind": MODEL_KIND, "cell": table.cell, "process": table.process,
        "supplies": list(table.supplies), "temps": list(table.temps),
        "refined": sorted([vdd, temp] for vdd, temp in table.refined.values()),
        "figures": list(FIGURES), "logarithmic": list(LOGARITHMIC), "points": points,
    }
    return json.dumps(model, indent=1, sort_keys=True) + "\n"


def write_model(path, table):
    store.atomic_write(path, model_text(table))
    return Path(path)


def _model_table(model):
    """The table of a parsed model, or ValueError naming what is wrong."""
    if not isinstance(model, dict):
        raise ValueError("it is not a mapping")
    for key in ("kind", "cell", "process", "supplies", "temps", "refined", "figures", "logarithmic", "points"):
        if key not in model:
            raise ValueError(f"it has no {key}")
    if model["kind"] != MODEL_KIND:
        raise ValueError(f"its kind is {model['kind']!r}")
    if model["figures"] != list(FIGURES) or model["logarithmic"] != list(LOGARITHMIC):
        raise ValueError("its figures are not this code's")
    if model["process"] not in BASE:
        raise ValueError(f"its process {model['process']!r} is unknown")

    # check both axes
    axes = {}
    for key in ("supplies", "temps"):
        axis = model[key]
        if (not isinstance(axis, list) or len(axis) < 2
                or any(isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) for value in axis)
                or any(later <= earlier for earlier, later in zip(axis, axis[1:]))):
            raise ValueError(f"its {key} are not at least 2 ascending numbers")
        axes[key] = tuple(float(value) for value in axis)
    table = Table(model["cell"], model["process"], axes["supplies"], axes["temps"], {}, {})
    refined = model["refined"]
    if (not isinstance(refined, list)
            or any(not isinstance(pair, list) or len(pair) != 2
                   or any(isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) for value in pair)
                   for pair in refined)):
        raise ValueError("its refined points are not pairs of supply and temperature")
    for vdd, temp in refined:
        name = table.name(vdd, temp)
        if vdd in table.supplies and temp in table.temps or name in table.refined:
            raise ValueError(f"its refined point {name} is on the tensor of its axes or given twice")
        if not (table.supplies[0] <= vdd <= table.supplies[-1] and table.temps[0] <= temp <= table.temps[-1]):
            raise ValueError(f"its refined point {name} lies outside its axes")
        table.refined[name] = (float(vdd), float(temp))
    names = {table.name(vdd, temp) for vdd in table.supplies for temp in table.temps} | set(table.refined)
    points = model["points"]
    if not isinstance(points, dict) or set(points) != names:
        raise ValueError("its points are not the grid of its supplies and temperatures with its refined points")

    # check every point
    for name, point in points.items():
        if not isinstance(point, dict) or not {"extrapolated", "status", "reason", "figures"} <= set(point):
            raise ValueError(f"point {name} lacks a key")
        if not isinstance(point["extrapolated"], bool):
            raise ValueError(f"point {name} has extrapolated {point['extrapolated']!r}")
        table.extrapolated[name] = point["extrapolated"]
        table.hashes[name] = point.get("hashes")
        if point["status"] == "measured":
            values = point["figures"]
            if not isinstance(values, dict) or set(values) != set(FIGURES):
                raise ValueError(f"point {name} does not hold every figure")
            for figure, value in values.items():
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                    raise ValueError(f"point {name} gives {figure} as {value!r}")
                if figure in LOGARITHMIC and value <= 0:
                    raise ValueError(f"point {name} gives {figure} as {value!r}, which is not positive")
            table.figures[name] = {figure: float(value) for figure, value in values.items()}
        elif point["status"] in ("failed", "missed", "missing"):
            if point["figures"] is not None or not isinstance(point["reason"], str) or not point["reason"]:
                raise ValueError(f"point {name} is {point['status']} without a reason or with figures")
            table.figures[name] = None
            table.reasons[name] = point["reason"]
            if point["status"] == "missing":
                table.missing.append(name)
            elif point["status"] == "missed":
                table.missed.append(name)
        else:
            raise ValueError(f"point {name} has status {point['status']!r}")
    return table


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise ScalingError(f"the scaling model {path} is missing: write it with oxsyncsheet scale --report")
    model = _read_json(path, "the scaling model")
    try:
        return _model_table(model)
    except ValueError as error:
        raise ScalingError(f"the scaling model {path} is garbled: {error}") from None
