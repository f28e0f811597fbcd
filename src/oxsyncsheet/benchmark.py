# Session against batch benchmark
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, kit, store
from .corners import CornerError, source_state
from .measure import bench as benchmodule
from .measure import tables
from .measure.bench import StepRule, pwl, stop_text
from .ngspice import Session, SimulationError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"

# The tables' own MAXSTEP, uniform over the run. At tt_025C_1v80 the release
# tau is below PACE_TAU, so the pace is 1 and arc_run's fine and coarse steps
# are both MAXSTEP, which is this plain step.
STEP = tables.MAXSTEP
PACE = 1.0

# The two sides must agree to a tenth of the tables' 1 ps refinement bound.
AGREEMENT = 0.1e-12

# the settings the session sends before it loads a deck
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

RESULTS = Path("build/batch/results")
FALLBACK = Path("results")
OUTCOMES = Path("build/batch/runs/batch.json")

ANALYSIS_LINE = re.compile(r"Total analysis time \(seconds\)\s*=\s*(.*?)\s*$")


class BenchmarkError(RuntimeError):
    pass


# one point, measured by the tables' own code on both sides

@dataclass
class Point:
    slew: float
    load: float
    clock: list | None = None
    data: list | None = None
    stop: float | None = None


def index():
    """The 49 points of the base index, with no stimulus yet."""
    slews = tables.log_index(*tables.SLEW_RANGE, tables.BASE_POINTS)
    loads = tables.log_index(*tables.LOAD_RANGE, tables.BASE_POINTS)
    return [Point(slew, load) for slew in slews for load in loads]


def measure_point(bench, point):
    """tables.arc_run at one point, keeping the stimulus it applied so that a batch deck can repeat it.

    A batch deck has only a plain .tran, so a point that arc_run steps by a
    rule with windows, or runs twice to widen its capture window, fails the
    benchmark instead of being compared with another run.
    """
    applied, transient = [], bench.transient

    def recording(*arguments, **options):
        applied.append(arguments[1:5])
        return transient(*arguments, **options)

    bench.transient = recording
    try:
        measured = tables.arc_run(bench, point.slew, point.load)
    finally:
        bench.transient = transient
    if len(applied) != 1:
        raise BenchmarkError(f"arc_run made {len(applied)} runs at slew {point.slew:.4g} s, load {point.load:.4g} F, "
                             f"so one batch deck cannot repeat it")
    clock, data, stop, rule = applied[0]
    windows, coarse = (rule.windows, rule.coarse) if isinstance(rule, StepRule) else ([], rule)
    if windows or coarse != STEP:
        raise BenchmarkError(f"arc_run steps the point at slew {point.slew:.4g} s by a rule with {len(windows)} windows and a "
                             f"coarse step of {coarse:.4g} s, not uniformly at {STEP:g} s, so a plain .tran cannot repeat it")
    point.clock, point.data, point.stop = clock, data, stop
    return measured


class Replayed:
    """Answers tables.arc_run from the waveforms of a batch run, so that both sides are measured alike."""

    def __init__(self, cell, vdd, point, waves):
        self.cell, self.vdd, self.pace, self.capture = cell, vdd, PACE, benchmodule.CAPTURE_START
        self.point, self.waves = point, waves

    def set_load(self, farads):
        if farads != self.point.load:
            raise BenchmarkError(f"arc_run asks for a load of {farads:.4g} F, the batch deck ran {self.point.load:.4g} F")

    def transient(self, what, clock, data, stop, rule, kind, vectors=()):
        if (clock, data, stop) != (self.point.clock, self.point.data, self.point.stop):
            raise BenchmarkError(f"{what}: arc_run asks for another stimulus than the batch deck ran")
        return self.waves

    def output(self, waves, index=0):
        return waves[f"v(out_{self.cell.outputs[index].lower()})"]


def describe(cell, point):
    return f"{cell.name} clock-to-output, slew {point.slew:.4g} s, load {point.load:.4g} F"


def tran_line(stop):
    """The analysis that Bench.transient sends for a plain step."""
    return f"tran {min(STEP, 1e-12):.6g} {stop_text(stop)} 0 {STEP:.7g}"


# ngspice's own analysis time

def analysis_seconds(lines, what):
    """The figure of the one 'Total analysis time' line in ngspice's output."""
    found = []
    for line in lines:
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        match = ANALYSIS_LINE.search(body)
        if match:
            found.append(match[1])
    if not found:
        raise BenchmarkError(f"{what}: ngspice printed no 'Total analysis time (seconds)' line")
    if len(found) > 1:
        raise BenchmarkError(f"{what}: ngspice printed {len(found)} 'Total analysis time (seconds)' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchmarkError(f"{what}: the analysis time '{found[0]}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BenchmarkError(f"{what}: the analysis time {found[0]} is not a time")
    return value


def positive(seconds, what):
    if not seconds > 0:
        raise BenchmarkError(f"{what}: ngspice reports an analysis time of {seconds:g} s for a run")
    return seconds


# the two sides

@dataclass
class Side:
    name: str
    cpu: float = 0.0
    wall: float = 0.0
    analysis: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    load_seconds: float | None = None
    driver_cpu: float | None = None


def run_session(cell, corner, netlist, folder, planned, library, progress=print):
    """Every point in one session: one deck load, then alter and tran per point."""
    side = Side("session")
    folder.mkdir(parents=True, exist_ok=True)
    cpu, started = time.process_time(), time.monotonic()
    bench = benchmodule.Bench(cell, corner, netlist, folder, kit=library)
    side.load_seconds = time.monotonic() - started
    try:
        before = analysis_seconds(bench.session.command("rusage time"), "session after the deck load")
        bench.pace = PACE
        for number, point in enumerate(planned, 1):
            what = describe(cell, point)
            side.delays.append(measure_point(bench, point))

            # the session's figure adds up over its runs
            now = analysis_seconds(bench.session.command("rusage time"), f"session, {what}")
            side.analysis.append(positive(now - before, f"session, {what}"))
            before = now
            if number % 7 == 0:
                progress(f"  session: {number} of {len(planned)} points, {time.monotonic() - started:.1f} s")
        deck = bench.deck
    finally:
        bench.close()
    side.cpu, side.wall = time.process_time() - cpu, time.monotonic() - started
    return side, deck


def replace_line(text, start, new, what, whole=False):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if (line.strip() == start if whole else line.startswith(start))]
    if len(found) != 1:
        raise BenchmarkError(f"the testbench deck has {len(found)} lines starting '{start}', not one, so the {what} cannot be placed")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def numbers(values):
    return " ".join(f"{value:.17g}" for value in values)


def batch_deck(deck, cell, point):
    """The session's deck with one point's stimulus and load written in, a plain .tran and accounting on."""
    text = replace_line(deck, "Vclock clock 0 pwl(", f"Vclock clock 0 pwl({numbers(pwl(point.clock, point.stop))})", "clock")
    text = replace_line(text, "Vdata data 0 pwl(", f"Vdata data 0 pwl({numbers(pwl(point.data, point.stop))})", "data")
    for output in cell.outputs:
        name = output.lower()
        text = replace_line(text, f"Cload_{name} out_{name} 0 ", f"Cload_{name} out_{name} 0 {point.load:.17g}", "load")
    outputs = " ".join(f"v(out_{output.lower()})" for output in cell.outputs)
    ending = [".option acct", f".save v(clock) v(data) {outputs} v(vpwr) v(ntemp)", f".{tran_line(point.stop)}", ".end"]
    return replace_line(text, ".end", "\n".join(ending), "analysis", whole=True)


def read_raw(path):
    """The real vectors of an ngspice binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"ngspice wrote no raw file {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise BenchmarkError(f"{path} is not a binary raw file: it has no 'Binary:' line")
    header = content[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        length = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        start = header.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise BenchmarkError(f"{path} has a garbled raw header") from None
    if "real" not in flags:
        raise BenchmarkError(f"{path} holds complex data, not a transient")
    names = [line.split()[1] for line in header[start + 1:start + 1 + count] if len(line.split()) >= 3]
    body = content[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * length:
        raise BenchmarkError(f"{path} holds {len(body)} bytes for {count} vectors of {length} points, or a garbled variable list")
    data = np.frombuffer(body, dtype="<f8").reshape(length, count)
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_batch(cell, corner, deck, folder, planned, executable, progress=print):
    """Every point as its own deck in its own ngspice process, as per-point characterisers run."""
    side = Side("batch")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    cpu, driver, started = child_cpu(), time.process_time(), time.monotonic()
    for number, point in enumerate(planned, 1):
        what = describe(cell, point)
        name = f"point{number:02d}"
        (folder / f"{name}.sp").write_text(batch_deck(deck, cell, point))
        raw = folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        done = subprocess.run([executable, "-b", f"{name}.sp", "-r", raw.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        lines = (done.stdout + done.stderr).splitlines()
        if done.returncode != 0 or (problems := Session.errors(lines)):
            detail = problems[0] if done.returncode == 0 else f"exit code {done.returncode}: {(lines or ['no output'])[-1]}"
            raise SimulationError(f"batch ngspice failed for {what}: {detail}")
        waves = read_raw(raw)

        # check temperature and supply as the session does after every run
        for vector, wanted in (("v(ntemp)", corner.temp), ("v(vpwr)", corner.vdd)):
            if vector not in waves or abs(waves[vector][-1] - wanted) > 1e-6:
                got = f"{waves[vector][-1]:g}" if vector in waves else "nothing"
                raise SimulationError(f"batch {what}: {vector} ends at {got}, the point is at {wanted:g}")
        side.delays.append(tables.arc_run(Replayed(cell, corner.vdd, point, waves), point.slew, point.load))
        side.analysis.append(positive(analysis_seconds(lines, f"batch, {what}"), f"batch, {what}"))
        if number % 7 == 0:
            progress(f"  batch: {number} of {len(planned)} points, {time.monotonic() - started:.1f} s")
    side.cpu, side.wall = child_cpu() - cpu, time.monotonic() - started
    side.driver_cpu = time.process_time() - driver
    return side


# figures

def figures(session, batch):
    """Ratios batch over session, and each side's wall time over the sum of its analysis times."""
    for side in (session, batch):
        if not (side.cpu > 0 and side.wall > 0 and side.analysis and sum(side.analysis) > 0):
            raise BenchmarkError(f"the {side.name} side has no time to compare: CPU {side.cpu:g} s, wall {side.wall:g} s, "
                                 f"{len(side.analysis)} analysis times")
    if len(session.analysis) != len(batch.analysis):
        raise BenchmarkError(f"the session ran {len(session.analysis)} points and the batch {len(batch.analysis)}")
    return {"cpu_ratio": batch.cpu / session.cpu, "wall_ratio": batch.wall / session.wall,
            "session_overhead": session.wall / sum(session.analysis), "batch_overhead": batch.wall / sum(batch.analysis)}


def largest_difference(first, second):
    """The largest difference between two lists of measured points, as (seconds, point number, name)."""
    if len(first) != len(second) or not first:
        raise BenchmarkError(f"the sides measured {len(first)} and {len(second)} points")
    worst = None
    for number, (one, other) in enumerate(zip(first, second), 1):
        for name in tables.NAMES:
            difference = abs(one[name] - other[name])
            if worst is None or difference > worst[0]:
                worst = (difference, number, name)
    return worst


def record_difference(path, planned, measured):
    """The largest difference from a record's table at the base index, or None when the record lacks a base point."""
    table = store.read_record(path).get("tables")
    if not table:
        return None
    worst = 0.0
    for point, values in zip(planned, measured):
        if point.slew not in table["index_slew"] or point.load not in table["index_load"]:
            return None
        row, column = table["index_slew"].index(point.slew), table["index_load"].index(point.load)
        for name in tables.NAMES:
            worst = max(worst, abs(table[name][row][column] - values[name]))
    return worst


def report(session, batch, planned, stream=sys.stdout):
    """Print the comparison; true when the two sides agree."""
    found = figures(session, batch)
    difference, number, name = largest_difference(session.delays, batch.delays)
    point = planned[number - 1]
    print(f"{len(planned)} points, plain .tran with a uniform {STEP * 1e12:g} ps maximum step on both sides", file=stream)
    print(f"{'side':<10}{'points':>8}{'CPU s':>10}{'wall s':>10}{'analysis s':>12}{'wall/analysis':>15}", file=stream)
    for side, overhead in ((session, found["session_overhead"]), (batch, found["batch_overhead"])):
        print(f"{side.name:<10}{len(side.analysis):>8}{side.cpu:>10.2f}{side.wall:>10.2f}{sum(side.analysis):>12.2f}{overhead:>15.2f}",
              file=stream)
    print(f"{'batch/session':<18}{found['cpu_ratio']:>10.2f}{found['wall_ratio']:>10.2f}", file=stream)
    if session.load_seconds is not None:
        print(f"session deck load: {session.load_seconds:.2f} s wall, counted in the session's figures", file=stream)
    if batch.driver_cpu is not None:
        print(f"batch driver process: {batch.driver_cpu:.2f} s CPU writing decks and reading waveforms, "
              f"not counted in the batch's CPU", file=stream)
    agree = difference <= AGREEMENT
    print(f"largest difference between the sides: {difference * 1e12:.3g} ps ({name} at slew {point.slew * 1e12:.4g} ps, "
          f"load {point.load * 1e15:.4g} fF), limit {AGREEMENT * 1e12:g} ps: {'agree' if agree else 'DISAGREE'}", file=stream)
    return agree


# cost of the shipped-corner batch

def read_outcomes(path):
    path = Path(path)
    try:
        outcomes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchmarkError(f"the batch outcome file {path} is not valid JSON: {error}") from None
    if not isinstance(outcomes, list):
        raise BenchmarkError(f"the batch outcome file {path} holds no list of jobs")
    for number, outcome in enumerate(outcomes, 1):
        missing = [key for key in ("cell", "corner", "status", "reason", "seconds") if not isinstance(outcome, dict) or key not in outcome]
        if missing:
            raise BenchmarkError(f"job {number} of {path} has no {', '.join(missing)}")
    return outcomes


def read_costs(path):
    record = store.read_record(path)
    total = record.get("runs", {}).get("total") if isinstance(record.get("runs"), dict) else None
    seconds = record.get("seconds")
    if not isinstance(total, int) or total <= 0:
        raise BenchmarkError(f"the record {path} has no positive runs total")
    if not isinstance(seconds, (int, float)) or not seconds > 0:
        raise BenchmarkError(f"the record {path} has no positive seconds")
    if not isinstance(record.get("section_seconds"), dict):
        raise BenchmarkError(f"the record {path} has no section_seconds")
    return {"cell": record["cell"], "corner": record["corner"], "runs": total, "seconds": float(seconds)}


def corner_costs(folder, outcomes=None):
    """One row a job: the record's runs and seconds, or the failed job's reason."""
    folder = Path(folder)
    records = {}
    for path in sorted(folder.glob("*/*.json")):
        if path.parent.name == "grid" or store.read_record(path).get("kind") == "grid":
            continue
        costs = read_costs(path)
        records[(costs["cell"], costs["corner"])] = costs
    jobs = {(outcome["cell"], outcome["corner"]): outcome for outcome in outcomes or []}
    rows = []
    for key in sorted(set(records) | set(jobs), key=lambda pair: (pair[1], pair[0])):
        job = jobs.get(key)
        if job is not None and job["status"] != "measured":
            rows.append({"cell": key[0], "corner": key[1], "status": "failed", "reason": job["reason"],
                         "job_seconds": job["seconds"], "earlier": key in records})
            continue
        if key not in records:
            raise BenchmarkError(f"the batch measured {key[0]} at {key[1]}, but {folder} holds no record of it")
        row = {**records[key], "status": "measured", "job_seconds": job["seconds"] if job else None}
        row["per_run"] = row["seconds"] / row["runs"]
        rows.append(row)
    if not rows:
        raise BenchmarkError(f"{folder} holds no record and the batch outcome file lists no job")
    return rows


def print_costs(rows, stream=sys.stdout):
    """Print the table and return the totals of the measured jobs."""
    print(f"{'corner':<16}{'cell':<12}{'runs':>7}{'seconds':>10}{'s/run':>8}{'job s':>9}", file=stream)
    measured = [row for row in rows if row["status"] == "measured"]
    for row in rows:
        short = row["cell"].split("__", 1)[-1]
        if row["status"] == "measured":
            job = f"{row['job_seconds']:>9.1f}" if row["job_seconds"] is not None else f"{'-':>9}"
            print(f"{row['corner']:<16}{short:<12}{row['runs']:>7}{row['seconds']:>10.1f}{row['per_run']:>8.2f}{job}", file=stream)
        else:
            earlier = ", its record in the folder not counted" if row["earlier"] else ""
            print(f"{row['corner']:<16}{short:<12}  failed: {row['reason']}{earlier}", file=stream)
    runs, seconds = sum(row["runs"] for row in measured), sum(row["seconds"] for row in measured)
    totals = {"measured": len(measured), "failed": len(rows) - len(measured), "runs": runs, "seconds": seconds,
              "per_run": seconds / runs if runs else None, "per_corner": seconds / len(measured) if measured else None}
    if measured:
        print(f"total: {totals['measured']} measured, {totals['failed']} failed, {runs} runs, {seconds:.1f} s, "
              f"{totals['per_run']:.2f} s per run, {totals['per_corner']:.1f} s per corner", file=stream)
    else:
        print(f"total: no job measured, {totals['failed']} failed", file=stream)
    return totals


def costs(results=None, outcomes=None, stream=sys.stdout):
    folder = Path(results) if results else RESULTS
    if not folder.is_dir():
        if results:
            raise BenchmarkError(f"the records folder {folder} does not exist")
        print(f"{RESULTS} does not exist, so the records are read from {FALLBACK}", file=stream)
        folder = FALLBACK
    path = Path(outcomes) if outcomes else OUTCOMES
    listed = None
    if path.is_file():
        listed = read_outcomes(path)
    elif outcomes:
        raise BenchmarkError(f"the batch outcome file {path} does not exist")
    else:
        print(f"no batch outcome file at {path}, so only the records are shown and no failed job is known", file=stream)
    print(f"shipped-corner batch: records in {folder}" + (f", outcomes in {path}" if listed is not None else ""), file=stream)
    return print_costs(corner_costs(folder, listed), stream)


# command

def core_busy(core):
    """Seconds the kernel counts one core as busy since boot, for every process on it."""
    for line in Path("/proc/stat").read_text().splitlines():
        words = line.split()
        if words and words[0] == f"cpu{core}":
            ticks = [int(word) for word in words[1:9]]
            return (sum(ticks[:3]) + sum(ticks[5:8])) / os.sysconf("SC_CLK_TCK")
    raise BenchmarkError(f"/proc/stat has no line for core {core}")


def write_points(path, planned, session, batch):
    rows = [{"slew": point.slew, "load": point.load, "session": first, "batch": second,
             "session_analysis": one, "batch_analysis": other}
            for point, first, second, one, other in zip(planned, session.delays, batch.delays, session.analysis, batch.analysis)]
    store.atomic_write(path, json.dumps(rows, indent=1, default=float) + "\n")


def compare(out):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    executable = shutil.which("ngspice")
    if not executable:
        raise BenchmarkError("the ngspice executable is not on PATH, so the batch side cannot run")
    version = subprocess.run([executable, "-v"], capture_output=True, text=True).stdout
    cell = cells.cell(CELL)
    corner = kit.parse_corner(CORNER)
    library = kit.Kit()
    netlist = kit.netlist(cell.name)
    planned = index()
    named = next((line.strip("* ").split(":")[0].strip() for line in version.splitlines() if "ngspice-" in line), "ngspice")
    cores = sorted(os.sched_getaffinity(0))
    print(f"{cell.short} clock-to-Q table at {CORNER}, {len(planned)} points, {named}, on cores {cores}, commit {source_state()}",
          flush=True)
    if len(cores) != 1:
        print("the run is not pinned to one core, so its figures mix in the scheduler's moves: pin it with taskset -c N", flush=True)

    # count what else ran on the core, because other work there would inflate both sides
    core = cores[0]
    busy, own, started = core_busy(core), time.process_time() + child_cpu(), time.monotonic()
    session, deck = run_session(cell, corner, netlist, Path(out) / "session", planned, library,
                                progress=lambda text: print(text, flush=True))
    batch = run_batch(cell, corner, deck, Path(out) / "batch", planned, executable, progress=lambda text: print(text, flush=True))
    agree = report(session, batch, planned)
    write_points(Path(out) / "points.json", planned, session, batch)
    if len(cores) == 1:
        print(f"core {core}: busy {core_busy(core) - busy:.1f} s over {time.monotonic() - started:.1f} s of wall, "
              f"of which this process and its ngspice children {time.process_time() + child_cpu() - own:.1f} s")

    committed = store.record_path(FALLBACK, CORNER, cell.name)
    if committed.is_file():
        worst = record_difference(committed, planned, session.delays)
        said = "its base index lacks a point" if worst is None else f"{worst * 1e12:.3g} ps"
        print(f"largest difference of the session from the committed table in {committed}: {said}")
    else:
        print(f"no committed record at {committed} to compare with")
    return agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxsyncsheet.benchmark",
                                     description="Time the clock-to-Q table in one session and as one ngspice process per point, "
                                                 "then print the cost of the shipped-corner batch.")
    parser.add_argument("--out", default="build/benchmark", help="folder for the decks, waveforms and logs")
    parser.add_argument("--results", help=f"records of the batch (default {RESULTS}, else {FALLBACK})")
    parser.add_argument("--outcomes", help=f"the batch outcome file (default {OUTCOMES} where it exists)")
    parser.add_argument("--costs", action="store_true", help="print only the cost of the shipped-corner batch")
    args = parser.parse_args(argv)
    try:
        agree = True if args.costs else compare(args.out)
        print()
        costs(args.results, args.outcomes)
    except (BenchmarkError, SimulationError, store.RecordError, kit.KitError, cells.CellError, CornerError) as error:
        print(f"oxsyncsheet benchmark: {error}", file=sys.stderr)
        return 1
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
