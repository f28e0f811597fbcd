# Interval check of the V/T model
import bisect
import hashlib
import json
import math
import multiprocessing
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, store
from . import kit as kitmodule
from .vtmodel import EDGES, ScalingError, _number, bilinear, locations, read_model

ROOT = Path(__file__).resolve().parent.parent.parent
CHECK_KIND = "oxsyncsheet interval check"

# rounds of refinement after the check of the tensor's intervals
ROUNDS = 3

# the bound of both replay figures
BOUND = 1.0

# a split point lies on the step of the kit's corner names, 10 mV and 1 C
STEPS = {"supply": 100, "temp": 1}

# runs of one centre's replay, about four times what a centre needs
RUN_LIMIT = 600

# significant digits of a figure in a model's hash
DIGITS = 9

# the files whose hashes the check stores, by group, relative to the project root
SOURCES = {
    "builder": ("src/oxsyncsheet/vtmodel.py", "src/oxsyncsheet/fit.py", "src/oxsyncsheet/store.py"),
    "replay": ("src/oxsyncsheet/intervals.py", "src/oxsyncsheet/replayvt.py", "src/oxsyncsheet/replay.py"),
    "measurement": ("src/oxsyncsheet/measure/*.py", "src/oxsyncsheet/ngspice.py", "src/oxsyncsheet/characterize.py",
                    "src/oxsyncsheet/cells.py", "src/oxsyncsheet/cells.toml", "src/oxsyncsheet/kit.py"),
    "decks": ("src/oxsyncsheet/decks/*",),
}


class IntervalError(ScalingError):
    pass


def _labels(process, temp, vdd):
    """The temperature and supply parts of a corner name, such as 025C and 1v80."""
    _, degrees, volts = kitmodule.corner_name(process, temp, vdd).split("_")
    return degrees, volts


@dataclass(frozen=True)
class Interval:
    """A rectangle of supply and temperature, with the refinement round that made it (0 for the tensor's)."""
    process: str
    supplies: tuple
    temps: tuple
    round: int = 0

    @property
    def key(self):
        return (self.process, round(self.supplies[0], 6), round(self.supplies[1], 6), round(self.temps[0], 6), round(self.temps[1], 6))

    @property
    def name(self):
        cold, low = _labels(self.process, self.temps[0], self.supplies[0])
        hot, high = _labels(self.process, self.temps[1], self.supplies[1])
        return f"interval_{self.process}_{low}_{high}_{cold}_{hot}"

    @property
    def words(self):
        (low, high), (cold, hot) = self.supplies, self.temps
        return f"{low:.2f} to {high:.2f} V and {cold:g} to {hot:g} C"

    @property
    def centre(self):
        return (self.supplies[0] + self.supplies[1]) / 2, (self.temps[0] + self.temps[1]) / 2

    def corners(self):
        return [kitmodule.corner_name(self.process, temp, vdd) for vdd in self.supplies for temp in self.temps]

    def halves(self, axis, at):
        if axis == "supply":
            return (Interval(self.process, (self.supplies[0], at), self.temps, self.round + 1),
                    Interval(self.process, (at, self.supplies[1]), self.temps, self.round + 1))
        return (Interval(self.process, self.supplies, (self.temps[0], at), self.round + 1),
                Interval(self.process, self.supplies, (at, self.temps[1]), self.round + 1))


def split_point(interval, axis):
    """The midpoint of one axis of an interval, rounded down to the step of the corner names, or None when none lies inside."""
    low, high = interval.supplies if axis == "supply" else interval.temps
    scale = STEPS[axis]
    ends = (round(low * scale), round(high * scale))
    middle = (ends[0] + ends[1]) // 2
    if not ends[0] < middle < ends[1]:
        return None
    return middle / scale


def log_tau_change(table, interval, axis):
    """The change of ln(tau) across an interval along one axis: the mean over the two opposite edges, the larger of the two data edges."""
    (low, high), (cold, hot) = interval.supplies, interval.temps
    pairs = ([((low, temp), (high, temp)) for temp in (cold, hot)] if axis == "supply"
             else [((vdd, cold), (vdd, hot)) for vdd in (low, high)])
    changes = []
    for edge in EDGES:
        steps = []
        for first, second in pairs:
            values = [table.figures.get(table.name(*pair)) for pair in (first, second)]
            if any(value is None for value in values):
                raise IntervalError(f"{interval.name} lacks a model at a corner, so ln(tau) across it is unknown")
            steps.append(abs(math.log(values[1][f"tau_{edge}"]) - math.log(values[0][f"tau_{edge}"])))
        changes.append(sum(steps) / len(steps))
    return max(changes)


def split_axis(table, interval):
    """The axis along which ln(tau) changes more across the interval; the supply on a tie."""
    supply, temperature = (log_tau_change(table, interval, axis) for axis in ("supply", "temp"))
    return "supply" if supply >= temperature else "temp"


def tensor_intervals(table):
    return [Interval(table.process, (low, high), (cold, hot))
            for low, high in zip(table.supplies, table.supplies[1:]) for cold, hot in zip(table.temps, table.temps[1:])]


def _split_of(entry, where):
    """A split of the check file as (interval, axis, at)."""
    if not isinstance(entry, dict) or not {"process", "supplies", "temps", "axis", "at", "round"} <= set(entry):
        raise IntervalError(f"{where} is not a split with process, supplies, temps, axis, at and round")
    if entry["axis"] not in STEPS:
        raise IntervalError(f"{where} splits along {entry['axis']!r}, neither supply nor temp")
    interval = _interval_of(entry, where)
    if interval.round >= ROUNDS:
        raise IntervalError(f"{where} splits an interval of round {interval.round}, and only rounds below {ROUNDS} are split")
    at = _finite(entry["at"], where, "at")
    if abs(at * STEPS[entry["axis"]] - round(at * STEPS[entry["axis"]])) > 1e-9:
        raise IntervalError(f"{where} splits at {at!r}, off the step of the corner names")
    return interval, entry["axis"], at


def _finite(value, where, name):
    return _number(value, where, name, IntervalError)


def _interval_of(entry, where):
    pairs = []
    for key in ("supplies", "temps"):
        pair = entry.get(key)
        if not isinstance(pair, list) or len(pair) != 2:
            raise IntervalError(f"{where} gives {key} as {pair!r}, not a pair")
        low, high = (_finite(value, where, key) for value in pair)
        if not high > low:
            raise IntervalError(f"{where} gives {key} {pair!r}, which do not ascend")
        pairs.append((low, high))
    depth = entry.get("round", 0)
    if isinstance(depth, bool) or not isinstance(depth, int) or not 0 <= depth <= ROUNDS:
        raise IntervalError(f"{where} gives round {depth!r}, not 0 to {ROUNDS}")
    if entry.get("process") not in ("tt", "ss", "ff"):
        raise IntervalError(f"{where} gives process {entry.get('process')!r}")
    return Interval(entry["process"], pairs[0], pairs[1], depth)


def leaves(table, splits):
    """The intervals that serve a table's process: the tensor's, with each split replaced by its two halves.

    A split must name a leaf of the same round, and every split must be used.
    """
    found = {interval.key: interval for interval in tensor_intervals(table)}
    children = {}
    pending = [split for split in splits if split[0].process == table.process]
    while pending:
        progress = False
        for split in list(pending):
            interval, axis, at = split
            if interval.key in found and found[interval.key].round == interval.round:
                lower, upper = interval.halves(axis, at)
                ends = lower.supplies if axis == "supply" else lower.temps
                if not ends[0] < at < (upper.supplies if axis == "supply" else upper.temps)[1]:
                    raise IntervalError(f"the split of {interval.name} at {at:g} does not lie inside it")
                del found[interval.key]
                found[lower.key], found[upper.key] = lower, upper
                children[interval.key] = (axis, at)
                pending.remove(split)
                progress = True
        if not progress:
            raise IntervalError(f"the split of {pending[0][0].name} names no interval of the {table.process} grid")
    return sorted(found.values(), key=lambda interval: interval.key), children


def locate(table, splits, vdd, temp):
    """The leaf that holds a query: the tensor interval by the lower index, as the bilinear lookup takes it, then down the splits."""
    if not (table.supplies[0] <= vdd <= table.supplies[-1] and table.temps[0] <= temp <= table.temps[-1]):
        raise IntervalError(f"{vdd:g} V, {temp:g} C lies outside the {table.process} grid, which spans {table.supplies[0]:g} to "
                            f"{table.supplies[-1]:g} V and {table.temps[0]:g} to {table.temps[-1]:g} C")
    _, children = leaves(table, splits)
    row = min(max(_bisect(table.supplies, vdd), 0), len(table.supplies) - 2)
    column = min(max(_bisect(table.temps, temp), 0), len(table.temps) - 2)
    interval = Interval(table.process, table.supplies[row:row + 2], table.temps[column:column + 2])
    while interval.key in children:
        axis, at = children[interval.key]
        lower, upper = interval.halves(axis, at)
        interval = upper if (vdd if axis == "supply" else temp) >= at else lower
    return interval


def _bisect(axis, value):
    return bisect.bisect_right(axis, value) - 1


# hashes

def _digest(data):
    return hashlib.sha256(data).hexdigest()


def file_hashes(root, patterns):
    """The sha256 of every file that the patterns name under root; a pattern that names no file is refused."""
    found = {}
    for pattern in patterns:
        paths = sorted(path for path in Path(root).glob(pattern) if path.is_file() and "__pycache__" not in path.parts)
        if not paths:
            raise IntervalError(f"{pattern} names no file under {root}")
        for path in paths:
            found[path.relative_to(root).as_posix()] = _digest(path.read_bytes())
    return found


def model_hash(table):
    """The hash of a model's points: status and figures to DIGITS significant digits."""
    points = {}
    for name, (vdd, temp) in sorted(locations(table).items()):
        values = table.figures.get(name)
        points[name] = {"vdd": f"{vdd:.6g}", "temp": f"{temp:.6g}", "status": table.status(name),
                        "figures": None if values is None else {key: f"{value:.{DIGITS}g}" for key, value in sorted(values.items())}}
    return _digest(json.dumps(points, sort_keys=True).encode())


def corner_hash(table, interval):
    """The hash of the figures of an interval's four corners, which its centre's ratios depend on."""
    values = {}
    for name in interval.corners():
        figures = table.figures.get(name)
        values[name] = None if figures is None else {key: f"{value:.{DIGITS}g}" for key, value in sorted(figures.items())}
    return _digest(json.dumps(values, sort_keys=True).encode())


def current_hashes(cell, tables, root=ROOT, netlist=None):
    """Everything the check's ratios depend on: records, models, model builder, replay code, measurement code, decks and netlist."""
    hashes = {group: file_hashes(root, patterns) for group, patterns in SOURCES.items()}
    hashes["records"] = file_hashes(root, [f"results/grid/*/{cell}.json"])
    hashes["models"] = {process: model_hash(table) for process, table in sorted(tables.items())}
    netlist = Path(netlist) if netlist else kitmodule.netlist(cell)
    if not netlist.is_file():
        raise IntervalError(f"the netlist {netlist} is missing: the check replays on it")
    hashes["netlist"] = {netlist.name: _digest(netlist.read_bytes())}
    return hashes


def differences(stored, current):
    """The inputs whose hashes differ, each as 'group: name'."""
    found = []
    for group in sorted(set(stored) | set(current)):
        old, new = stored.get(group), current.get(group)
        if not isinstance(old, dict) or not isinstance(new, dict):
            found.append(f"{group}: {'not stored' if not isinstance(old, dict) else 'not computed'}")
            continue
        for name in sorted(set(old) | set(new)):
            if old.get(name) != new.get(name):
                state = "added" if name not in old else "removed" if name not in new else "changed"
                found.append(f"{group}: {name} {state}")
    return found


# the check file

def check_path(cell, root=ROOT):
    return Path(root) / "results" / "grid" / f"{cell}.intervals.json"


@dataclass
class Check:
    """The committed check of one cell: hashes, splits and the result of every interval replayed."""
    cell: str
    hashes: dict
    splits: list
    results: dict
    run: str = ""
    path: Path = None

    def splits_of(self, process):
        return [split for split in self.splits if split[0].process == process]

    def refined(self, process):
        """The points that the splits of a process add."""
        points = set()
        for interval, axis, at in self.splits_of(process):
            for half in interval.halves(axis, at):
                for vdd in half.supplies:
                    for temp in half.temps:
                        points.add((round(vdd, 6), round(temp, 6)))
        return sorted(points)


def empty_check(cell):
    return Check(cell, {}, [], {})


def read_check(cell, path=None, allow_missing=False):
    path = Path(path) if path else check_path(cell)
    if not path.is_file():
        if allow_missing:
            return empty_check(cell)
        raise IntervalError(f"the interval check {path} is missing: run make intervals")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise IntervalError(f"the interval check {path} is not valid JSON: {error}") from None
    where = f"the interval check {path}"
    if not isinstance(data, dict) or data.get("kind") != CHECK_KIND:
        raise IntervalError(f"{where} is not of kind {CHECK_KIND!r}")
    if data.get("cell") != cell:
        raise IntervalError(f"{where} checks {data.get('cell')!r}, not {cell}")
    for key, kind in (("hashes", dict), ("splits", list), ("results", list), ("run", str)):
        if not isinstance(data.get(key), kind):
            raise IntervalError(f"{where} has no {key} as a {kind.__name__}")
    for group, hashes in data["hashes"].items():
        if not isinstance(hashes, dict) or not all(isinstance(name, str) and isinstance(value, str) for name, value in hashes.items()):
            raise IntervalError(f"{where} gives the hashes of {group!r} as {hashes!r}, not a mapping of names to hashes")
    splits = [_split_of(entry, f"{where}, split {index}") for index, entry in enumerate(data["splits"])]
    results = {}
    for index, entry in enumerate(data["results"]):
        label = f"{where}, result {index}"
        if not isinstance(entry, dict):
            raise IntervalError(f"{label} is {entry!r}, not a mapping")
        interval = _interval_of(entry, label)
        for name in ("runs", "core_seconds"):
            _finite(entry.get(name), label, name)
        if not isinstance(entry.get("corners"), str) or "status" not in entry:
            raise IntervalError(f"{label} has no corner hash or status")
        if entry["status"] == "replayed":
            for name in ("vt_error_ratio", "vt_textra_error_ratio"):
                _finite(entry.get(name), label, name)
        elif entry["status"] == "failed":
            if not isinstance(entry.get("reason"), str) or not entry["reason"]:
                raise IntervalError(f"{label} failed without a reason")
        else:
            raise IntervalError(f"{label} has status {entry['status']!r}, neither replayed nor failed")
        if interval.key in results:
            raise IntervalError(f"{label} repeats {interval.name}")
        results[interval.key] = dict(entry, interval=interval)
    return Check(cell, data["hashes"], splits, results, data["run"], path)


def passed(result):
    return (result["status"] == "replayed" and result["vt_error_ratio"] <= BOUND and result["vt_textra_error_ratio"] <= BOUND)


def outcome_words(result):
    if result["status"] == "failed":
        return f"its centre replay failed: {result['reason']}"
    vdd, temp = result["interval"].centre
    return (f"vt_error_ratio {result['vt_error_ratio']:.3f} and vt_textra_error_ratio {result['vt_textra_error_ratio']:.3f} "
            f"against {BOUND} at its centre, {vdd:g} V and {temp:g} C (worst: {result.get('worst', 'not named')})")


@dataclass(frozen=True)
class State:
    """Whether a leaf is served, and the pending row that a refusal names.

    kind is served, missed (its centre missed or failed), unchecked (four
    modelled corners, no fresh result) or unmodelled (a corner has no model).
    """
    interval: Interval
    kind: str
    row: str
    reason: str

    @property
    def served(self):
        return self.kind == "served"


def states(check, table):
    """The state of every leaf of a table's process under a check."""
    found = []
    leaf_list, _ = leaves(table, check.splits_of(table.process))
    for interval in leaf_list:
        row = f"scaling:{check.cell}/{interval.name}"
        missing = [name for name in interval.corners() if table.figures.get(name) is None]
        result = check.results.get(interval.key)
        fresh = result is not None and result["corners"] == corner_hash(table, interval)
        if missing:
            # a tensor interval without a model at a corner stands on its corners' rows
            if interval.round == 0:
                rows = ", ".join(f"scaling:{check.cell}/{name}" for name in missing)
                found.append(State(interval, "unmodelled", rows, f"no model at {', '.join(missing)}"))
            else:
                words = ", ".join(f"{name} ({table.why(name) or table.status(name)})" for name in missing)
                found.append(State(interval, "unmodelled", row, f"no model at {words}"))
        elif not fresh:
            found.append(State(interval, "unchecked", row, "its four corners have a model, but its centre was not replayed on them"))
        elif passed(result):
            found.append(State(interval, "served", "", outcome_words(result)))
        else:
            if interval.round >= ROUNDS:
                left = f"after {ROUNDS} rounds of refinement"
            elif split_point(interval, split_axis(table, interval)) is None:
                left = f"no split along the {split_axis(table, interval)} lies on the step of the corner names"
            else:
                left = "its split is due at the next make intervals"
            found.append(State(interval, "missed", row, f"{outcome_words(result)}; not served, {left}"))
    return found


def pending_rows(check, table):
    """The interval rows of signoff/pending: every leaf refused with a row of its own."""
    return [f"{state.row}  {state.interval.words}: {state.reason}" for state in states(check, table)
            if not state.served and state.row.endswith(state.interval.name)]


def stale(check, tables, root=ROOT, netlist=None):
    """Why a check does not hold for the tree and its models, or an empty list."""
    if not check.hashes:
        return ["no check has been run"]
    return differences(check.hashes, current_hashes(check.cell, tables, root, netlist))


# readers

def served_table(cell, process, model=None, check=None):
    """The model table of a process, read only while the check file holds for every model and for the tree."""
    path = Path(model or f"build/scaling/{cell}.{process}.model.json")
    table = read_model(path)
    if table.cell != cell or table.process != process:
        raise IntervalError(f"{path} models {table.cell} at process {table.process}, not {cell} at {process}")
    check = check or read_check(cell)

    # every model that the check was made for, this one from its own path
    tables = {process: table}
    for other in check.hashes.get("models", {}):
        if other != process:
            other_path = Path(f"build/scaling/{cell}.{other}.model.json")
            tables[other] = read_model(other_path) if other_path.is_file() else None
    current = current_hashes(cell, {name: value for name, value in tables.items() if value is not None}, ROOT)
    changed = differences(check.hashes, current)
    if changed:
        raise IntervalError(f"the interval check {check.path} was made for other inputs ({'; '.join(changed[:4])}"
                            f"{'; ...' if len(changed) > 4 else ''}), so no interval is served until make intervals runs again "
                            f"(pending row scaling:{cell}/intervals)")
    return table, check


def estimate(cell, process, vdd, temp, model=None, check=None):
    """The model at one point, served only from an interval whose centre replay passed."""
    table, check = served_table(cell, process, model, check)
    interval = locate(table, check.splits_of(process), vdd, temp)
    state = next(state for state in states(check, table) if state.interval.key == interval.key)
    if not state.served:
        raise IntervalError(f"{cell} at {vdd:g} V, {temp:g} C lies in {interval.words}, which is not served: {state.reason} "
                            f"(pending row {state.row})")
    return bilinear(table, interval.supplies, interval.temps, vdd, temp)


# the check

def _replay_centre(cell_name, process, supplies, temps, values, folder, log):
    """Replay the model at one centre in a fresh worker process, with a count of runs as its limit."""
    from .ngspice import SimulationError
    from .replayvt import bench_for, print_figures, replay

    # place the bench at the centre
    cell = cells.cell(cell_name)
    vdd, temp = (supplies[0] + supplies[1]) / 2, (temps[0] + temps[1]) / 2
    corner = kitmodule.Corner(kitmodule.corner_name(process, temp, vdd), process, temp, vdd)
    Path(folder).mkdir(parents=True, exist_ok=True)
    started_cpu, started = time.process_time(), time.monotonic()
    entry = {"process": process, "supplies": list(supplies), "temps": list(temps)}
    with open(log, "w") as out:
        print(f"{cell.name} at {vdd:g} V, {temp:g} C, the centre of {supplies[0]:g} to {supplies[1]:g} V and "
              f"{temps[0]:g} to {temps[1]:g} C, process {process}", file=out, flush=True)

        # replay, keeping a failure as the centre's result
        bench = None
        try:
            bench = bench_for(cell, values, None, kitmodule.netlist(cell.name), corner, folder)
            limit(bench.session, RUN_LIMIT)
            result = replay(cell, values, bench, out)
            print_figures(result, out)
            entry.update({"status": "replayed", "vt_error_ratio": result.ratio, "vt_textra_error_ratio": result.textra,
                          "worst": result.worst, "runs": result.runs})
        except SimulationError as error:
            print(f"failed: {error}", file=out, flush=True)
            entry.update({"status": "failed", "reason": str(error), "runs": bench.session.runs if bench else 0})
        finally:
            if bench is not None:
                bench.close()
    entry.update({"core_seconds": round(time.process_time() - started_cpu, 1), "seconds": round(time.monotonic() - started, 1)})
    return entry


def limit(session, count):
    """Refuse every run of a session past count runs."""
    from .ngspice import SimulationError
    run = session.run

    def limited(*args, **kwargs):
        if session.runs >= count:
            raise SimulationError(f"the replay needs more than {count} runs, its limit")
        return run(*args, **kwargs)

    session.run = limited


def _side_by_side(jobs, workers):
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(_replay_centre, *job) for job in jobs]
        for future in futures:
            yield future.result()


def _run_words(workers):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "an unknown commit", ""
    tree = f"commit {commit}{' with changes in the working tree' if dirty else ''}"
    return f"oxsyncsheet intervals --jobs {workers} on {time.strftime('%Y-%m-%d')}, on the tree of {tree}"


def run(cell, rebuild, workers, out_folder, root=ROOT, echo=sys.stdout):
    """Replay every leaf with four modelled corners that has no fresh result, then split the misses; returns the new check.

    rebuild gives the tables of the processes for a function that names each
    process's refined points. A result stays valid while its corners' figures
    and the code are the same, so a second run after new points are measured
    replays only the new leaves. The check goes on while a leaf can be
    replayed; a split whose points have no record leaves its halves to the
    next run, after make scale measures them. When the code changed, every
    result and split is dropped and the check starts again from the tensor's
    intervals. The check file is written after every centre, so a crash
    keeps what ran.
    """
    previous = read_check(cell, allow_missing=True)
    check = Check(cell, {}, [], {}, _run_words(workers))
    code = {group: hashes for group, hashes in current_hashes(cell, rebuild(lambda process: []), root).items()
            if group in (*SOURCES, "netlist")}
    if previous.hashes and not differences({group: previous.hashes.get(group) for group in code}, code):
        check.splits, check.results = list(previous.splits), dict(previous.results)
    elif previous.hashes:
        print("the code, decks or netlist changed since the last check, so the check starts again from the tensor's intervals",
              file=echo, flush=True)
    tables = rebuild(check.refined)
    check.hashes = current_hashes(cell, tables, root)

    def hold(tables):
        # the replays spawn fresh workers, which import the code on disk, so it must not change during the run
        current = current_hashes(cell, tables, root)
        changed = differences(code, {group: current[group] for group in code})
        if changed:
            raise IntervalError(f"the code changed while the check ran ({'; '.join(changed)}), so its results are not written")
        check.hashes = current

    while True:
        jobs = []
        for process, table in tables.items():
            for state in states(check, table):
                interval = state.interval
                if state.kind == "unchecked":
                    values = bilinear(table, interval.supplies, interval.temps, *interval.centre).values
                    folder = Path(out_folder) / "runs" / interval.name
                    jobs.append((interval, table, (cell, process, interval.supplies, interval.temps, values, folder,
                                                   Path(out_folder) / f"{interval.name}.log")))
        if not jobs:
            break

        # replay the centres, keeping each result as it comes
        print(f"replaying {len(jobs)} interval centres, {workers} at a time", file=echo, flush=True)
        for (interval, table, _), entry in zip(jobs, _side_by_side([job for _, _, job in jobs], workers)):
            entry.update({"round": interval.round, "corners": corner_hash(table, interval)})
            check.results[interval.key] = dict(entry, interval=interval)
            state = "passed" if passed(check.results[interval.key]) else "missed"
            print(f"  {interval.name}: {state}, {outcome_words(check.results[interval.key])}; {entry['runs']} runs, "
                  f"{entry['core_seconds']:.0f} core-s", file=echo, flush=True)
            hold(tables)
            write_check(check, check_path(cell, root))

        # split every miss that has rounds left
        for process, table in tables.items():
            for state in states(check, table):
                interval = state.interval
                if state.kind != "missed" or interval.round >= ROUNDS:
                    continue
                axis = split_axis(table, interval)
                at = split_point(interval, axis)
                if at is None:
                    continue
                check.splits.append((interval, axis, at))
                print(f"  {interval.name} split along the {axis} at {at:g}", file=echo, flush=True)
        tables = rebuild(check.refined)
        hold(tables)
        write_check(check, check_path(cell, root))
    hold(tables)
    return check


def check_data(check):
    results = []
    for key in sorted(check.results):
        entry = {name: value for name, value in check.results[key].items() if name != "interval"}
        results.append(entry)
    splits = [{"process": interval.process, "supplies": list(interval.supplies), "temps": list(interval.temps),
               "round": interval.round, "axis": axis, "at": at} for interval, axis, at in check.splits]
    return {"kind": CHECK_KIND, "cell": check.cell, "run": check.run, "hashes": check.hashes, "splits": splits, "results": results,
            "runs": sum(entry.get("runs", 0) for entry in results),
            "core_seconds": round(sum(entry.get("core_seconds", 0) for entry in results), 1)}


def write_check(check, path=None):
    path = Path(path) if path else check_path(check.cell)
    store.atomic_write(path, json.dumps(check_data(check), indent=1, sort_keys=True) + "\n")
    return path

