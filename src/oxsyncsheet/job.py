# One cell at one operating point, section by section, and batches of such jobs
#
# A record is made of sections. Each stores the hash of the code that makes it
# and the inputs that it read from the sections before it, so that a section
# is remade when either changes and kept otherwise (design review T5). The
# grid records of the voltage and temperature scaling are made whole by
# characterize.characterize_points and are not touched here.
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, kit, store
from .characterize import COMMON, PACKAGE, StaleRecord, plain, reporter, section_hashes
from .measure import bench as benchmodule
from .measure import constraint_tables, constraints, metastability, release, tables
from .ngspice import SimulationError

# the sections of a full record in the order they are measured, each with the hash that covers its code
ORDER = ("release", "tables", "capacitance", "constraints", "metastability rise", "metastability fall")
HASH_OF = {"release": "release", "tables": "tables", "capacitance": "tables", "constraints": "constraints",
           "metastability rise": "metastability", "metastability fall": "metastability"}

# A full record's constraint tables are refined, and a grid point's one-point
# tables are not, so the constraints hash of a full record also covers the
# refinement. It is computed here to leave the grid records' hashes alone.
REFINED_CONSTRAINTS = [PACKAGE / "measure" / "constraints.py", PACKAGE / "measure" / "constraint_tables.py"]


def record_hashes(cell, netlist_hash, netlist):
    """The section hashes of a full record."""
    hashes = section_hashes(cell, netlist_hash, netlist=netlist)
    ports = kit.subckt_ports(netlist, cell.name)
    extra = [benchmodule.hashed_deck(cell, ports), cell.row_hash(), netlist_hash]
    hashes["constraints"] = benchmodule.source_hash(COMMON + [benchmodule.kind_source(cell)] + REFINED_CONSTRAINTS, extra)
    return hashes


def sweep_setup(limits, edge):
    """The setup of one data edge at the sweep's clock and data slews, a point of every refined table."""
    table = limits[f"setup_{edge}"]
    if not isinstance(table, dict) or "values" not in table:
        raise StaleRecord("the record holds its setup tables on one shared index, which the refinement replaced: "
                          "characterise its constraints again")
    row = table["index_clock_slew"].index(metastability.SWEEP_SLEW)
    column = table["index_data_slew"].index(metastability.SWEEP_SLEW)
    return table["values"][row][column]

# a job runs from the tree it belongs to, whose extracted netlists and kit paths are relative to it
TREE = Path(__file__).resolve().parent.parent.parent


class JobError(RuntimeError):
    pass


def inputs_of(name, record):
    """What a section reads from the sections before it, computed from the record as it stands.

    The release reads nothing. Every later section settles its stimulus by the
    pace of the release tau; the tables start the capture window afresh and
    the constraints take it where the tables left it; the sweeps read the setup
    at the middle slews, the release tau and the load of the constraints.
    """
    if name == "release":
        return {}
    tau = record["release"]["tau"]
    found = {"pace": benchmodule.pace(tau)}
    if name == "tables":
        found["capture"] = benchmodule.CAPTURE_START
    elif name == "constraints":
        found["capture"] = record.get("capture_after", {}).get("tables")
        found["load"] = record["tables"]["index_load"][constraints.LOAD_POINT]
    elif name.startswith("metastability"):
        edge = name.split()[1]
        found["load"] = record["tables"]["index_load"][constraints.LOAD_POINT]
        found["setup"] = sweep_setup(record["constraints"], edge)
        found["release_tau"] = tau
    return found


def present(name, record):
    if name == "release":
        return "release" in record and "release_slave" in record
    if name.startswith("metastability"):
        return name.split()[1] in record.get("metastability", {})
    return name in record


def section_reason(name, record, hashes):
    """Why a section of the record must be made again, from the record as it now stands, or None to keep it."""
    if not present(name, record):
        return "not measured yet"
    if record.get("hashes", {}).get(HASH_OF[name]) != hashes[HASH_OF[name]]:
        return "its code, decks or cell row changed"
    stored = record.get("inputs", {}).get(name)
    if stored is None:
        return "its inputs were not stored"
    missing = [read for read in INPUT_FROM[name] if not present(read, record)]
    if missing:
        return f"it reads {', '.join(missing)}, which is not measured"
    now = inputs_of(name, record)
    if stored != now:
        changed = sorted(key for key in set(stored) | set(now) if stored.get(key) != now.get(key))
        return f"its inputs changed: {', '.join(changed)}"
    return None


def stale_sections(record, hashes, netlist_hash):
    """Sections of a record to make again, each with its reason, in the order they are measured."""
    if record is None:
        return {name: "not measured yet" for name in ORDER}
    if record.get("netlist") != netlist_hash:
        return {name: "the netlist changed" for name in ORDER}
    reasons = {name: section_reason(name, record, hashes) for name in ORDER}
    return {name: reason for name, reason in reasons.items() if reason}


# the sections whose results each section reads
INPUT_FROM = {
    "release": (),
    "tables": ("release",),
    "capacitance": ("release",),
    "constraints": ("release", "tables"),
    "metastability rise": ("release", "tables", "constraints"),
    "metastability fall": ("release", "tables", "constraints"),
}


def check_record(record, cell=None, netlist=None):
    """Raise when a section of a full record is missing, was made by other code, or read inputs that have changed since."""
    cell = cell or cells.cell(record["cell"])
    netlist = netlist or kit.netlist(cell.name)
    netlist_hash = kit.file_hash(netlist)
    if record.get("netlist") != netlist_hash:
        raise StaleRecord(f"the record of {cell.name} at {record['corner']} was measured on another netlist: characterise it again")
    stale = stale_sections(record, record_hashes(cell, netlist_hash, netlist), netlist_hash)
    if stale:
        named = "; ".join(f"{name} ({reason})" for name, reason in stale.items())
        raise StaleRecord(f"the record of {cell.name} at {record['corner']} is stale in {named}: characterise it again")


def previous_record(out, corner, cell):
    """The record a job may keep sections of, or None. A garbled record is an error, never overwritten silently."""
    path = store.record_path(out, corner, cell)
    if not path.exists():
        return None
    record = store.read_record(path)
    if record.get("cell") != cell or record.get("corner") != corner or record.get("kind") == "grid":
        raise store.RecordError(f"{path} is not the full record of {cell} at {corner}: move it away first")
    return record


def characterize(cell_name, corner_name, out="build/results", runs_folder="build/runs", kit_name="sky130_fd_sc_hd",
                 only=None, keep=True):
    """Make the stale sections of one cell's record at one operating point and keep the others.

    only limits the job to the named sections and the ones they read; keep
    false makes every section afresh. A job that fails writes nothing, so the
    record it started from stays as it was.
    """
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    cell = cells.cell(cell_name)
    corner = kit.parse_corner(corner_name)
    library = kit.Kit(kit_name)
    header = library.header(corner_name)
    netlist = kit.netlist(cell.name)
    netlist_hash = kit.file_hash(netlist)
    hashes = record_hashes(cell, netlist_hash, netlist)
    wanted = set(ORDER)
    if only:
        unknown = sorted(set(only) - set(ORDER))
        if unknown:
            raise JobError(f"{', '.join(unknown)} is not a section of a record; the sections are {', '.join(ORDER)}")
        wanted = set(only) | {read for name in only for read in INPUT_FROM[name]}
    old = previous_record(out, corner_name, cell.name) if keep else None
    record = dict(old) if old and old.get("netlist") == netlist_hash else {}
    record.pop("partial", None)
    record.setdefault("inputs", {})
    record.setdefault("capture_after", {})
    record.setdefault("metastability", {})

    # bring along a measured section of a wanted group whose hash changed, since one hash covers the whole group
    stale_groups = {HASH_OF[name] for name in wanted if record.get("hashes", {}).get(HASH_OF[name]) != hashes[HASH_OF[name]]}
    wanted |= {name for name in ORDER if HASH_OF[name] in stale_groups and present(name, record)}
    runs, steps, seconds = dict(record.get("runs", {})), dict(record.get("steps", {})), dict(record.get("section_seconds", {}))
    print(f"characterising {cell.name} at {corner_name}" + (f", sections {', '.join(sorted(wanted, key=ORDER.index))}" if only else ""),
          flush=True)

    folder = Path(runs_folder) / corner_name / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    bench, made = None, set()
    try:
        for name in ORDER:
            if name not in wanted:
                continue

            # decided in order, so that a section made again passes its new results to the ones after it
            reason = "the netlist changed" if old and old.get("netlist") != netlist_hash else section_reason(name, record, hashes)
            if reason is None:
                print(f"  {name}: kept", flush=True)
                continue
            print(f"  {name}: made again, {reason}", flush=True)
            if bench is None:
                bench = benchmodule.Bench(cell, corner, netlist, folder, kit=library, progress=reporter(f"{cell.short} {corner_name}"))
            inputs = inputs_of(name, record)
            bench.pace = inputs.get("pace", 1.0)
            if "capture" in inputs:
                bench.capture = inputs["capture"]
            before, steps_before, started = bench.session.runs, sum(bench.session.step_counts.values()), time.monotonic()
            measure_section(bench, name, inputs, record)
            record["inputs"][name] = inputs
            runs[name] = bench.session.runs - before
            steps[name] = sum(bench.session.step_counts.values()) - steps_before
            seconds[name] = round(time.monotonic() - started, 1)
            made.add(HASH_OF[name])
            print(f"  {name}: {runs[name]} runs, {steps[name]} steps in {seconds[name]:.0f} s", flush=True)

        # store the hashes once every section is decided, because the sections of a group share one hash
        record["hashes"] = {**record.get("hashes", {}), **{group: hashes[group] for group in made}}
        if bench is not None:
            record["readback"] = {"temperature": bench.session.temperature, "supply": bench.vdd, "load": bench.read_load()}
    except SimulationError as error:
        runs_so_far = bench.session.runs if bench is not None else 0
        raise SimulationError(f"{cell.name} at {corner_name} failed after {runs_so_far} runs: {error}") from None
    finally:
        if bench is not None:
            bench.close()

    # the counts and seconds are those of the sections as they stand, kept or made
    measured = [name for name in ORDER if present(name, record)]
    runs = {name: runs[name] for name in measured}
    steps = {name: steps[name] for name in measured}
    seconds = {name: seconds[name] for name in measured}
    record.update({
        "cell": cell.name, "corner": corner_name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "kit": {"library": header["name"], "time_unit": header["time_unit"]}, "netlist": netlist_hash,
        "runs": {**runs, "total": sum(runs.values())}, "steps": {**steps, "total": sum(steps.values())},
        "section_seconds": seconds, "seconds": round(sum(seconds.values()), 1),
    })
    record = plain(record)
    path = store.write_record(out, record)
    print(f"wrote {path}", flush=True)
    return record


def measure_section(bench, name, inputs, record):
    """Measure one section on the bench and put its results into the record."""
    if name == "release":
        released = {latch: release.measure(bench, latch) for latch in bench.latches}
        record["release"], record["release_slave"] = released["master"], released.get("slave")
    elif name == "tables":
        record["tables"] = tables.measure(bench)
        record["capture_after"]["tables"] = bench.capture
    elif name == "capacitance":
        record["capacitance"] = {pin: tables.capacitance(bench, pin) for pin in (bench.cell.clock, bench.cell.data)}
    elif name == "constraints":
        record["constraints"] = constraint_tables.measure(bench, inputs["load"])
    else:
        edge = name.split()[1]
        record["metastability"][edge] = metastability.measure(
            bench, edge, metastability.SWEEP_SLEW, metastability.SWEEP_SLEW, inputs["load"], inputs["setup"], inputs["release_tau"])


# batches of jobs

def read_jobs(path):
    """The (cell, corner, sections) jobs of a list file, checked before any job starts."""
    path = Path(path)
    if not path.is_file():
        raise JobError(f"the job list {path} is missing")
    try:
        listed = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise JobError(f"the job list {path} is not valid TOML: {error}") from None
    unknown = sorted(set(listed) - {"job"})
    if unknown:
        raise JobError(f"the job list {path} has unknown keys: {', '.join(unknown)}")
    entries = listed.get("job", [])
    if not entries or not isinstance(entries, list):
        raise JobError(f"the job list {path} lists no [[job]]")
    library, jobs, seen = kit.Kit(), [], set()
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise JobError(f"job {number} of {path} is not a table of cell, corner and sections")
        extra = sorted(set(entry) - {"cell", "corner", "sections"})
        if extra or "cell" not in entry or "corner" not in entry:
            raise JobError(f"job {number} of {path} needs cell and corner, and may give sections; it has {', '.join(sorted(entry))}")
        try:
            cell = cells.cell(entry["cell"]).name
            library.header(entry["corner"])
        except (cells.CellError, kit.KitError) as error:
            raise JobError(f"job {number} of {path}: {error}") from None
        sections = entry.get("sections")
        if sections is not None and (not isinstance(sections, list) or not all(section in ORDER for section in sections) or not sections):
            raise JobError(f"job {number} of {path}: sections must be a list drawn from {', '.join(ORDER)}")
        if (cell, entry["corner"]) in seen:
            raise JobError(f"job {number} of {path} repeats {cell} at {entry['corner']}")
        seen.add((cell, entry["corner"]))
        jobs.append({"cell": cell, "corner": entry["corner"], "sections": sections})
    return jobs


def job_command(job, out, runs):
    command = [sys.executable, "-m", "oxsyncsheet", "characterize", "--cell", job["cell"], "--corner", job["corner"],
               "--out", str(out), "--runs", str(runs)]
    if job.get("sections"):
        command += ["--sections", *job["sections"]]
    return command


def run_job(job, out, runs, command=None):
    """Characterise one job in a fresh process and say how it ended.

    The same function runs on the local pool and on a Dask worker. The job
    runs in its own process because libngspice holds one session per process,
    and a worker that dies leaves no record behind, since records are written
    by rename.
    """
    out, runs = Path(out).resolve(), Path(runs).resolve()
    command = command or job_command(job, out, runs)
    source = str(TREE / "src")
    environment = {**os.environ, "PYTHONPATH": source + os.pathsep + os.environ.get("PYTHONPATH", ""),
                   "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    log = Path(runs) / job["corner"] / job["cell"] / "job.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        finished = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=TREE)
    outcome = {"cell": job["cell"], "corner": job["corner"], "seconds": round(time.monotonic() - started, 1), "log": str(log)}
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    if finished.returncode < 0:
        return {**outcome, "status": "failed", "reason": f"the job's process was killed by signal {-finished.returncode}"}
    if finished.returncode != 0:
        said = [line for line in lines if line.startswith("oxsyncsheet ")] or lines[-1:] or ["no output"]
        return {**outcome, "status": "failed", "reason": f"exit code {finished.returncode}: {said[-1]}"}
    path = store.record_path(out, job["corner"], job["cell"])
    try:
        record = store.read_record(path)
    except store.RecordError as error:
        return {**outcome, "status": "failed", "reason": f"exit code 0, but {error}"}
    return {**outcome, "status": "measured", "reason": None, "runs": record["runs"]["total"], "record": str(path)}


def batch(jobs, out, runs, workers=1, scheduler=None):
    """Run the jobs on a local pool of at most workers at once, or on the Dask cluster at scheduler."""
    out, runs = Path(out).resolve(), Path(runs).resolve()
    if scheduler:
        from dask.distributed import Client
        with Client(scheduler) as client:
            futures = [client.submit(run_job, job, out, runs, pure=False) for job in jobs]
            return [collect(future, job, runs) for future, job in zip(futures, jobs)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_job(job, out, runs), jobs))


def collect(future, job, runs):
    """A Dask future's outcome; a worker lost under a job makes that job failed, not the batch."""
    try:
        return future.result()
    except Exception as error:
        log = Path(runs) / job["corner"] / job["cell"] / "job.log"
        return {"cell": job["cell"], "corner": job["corner"], "seconds": 0.0, "log": str(log), "status": "failed",
                "reason": f"the Dask worker gave no outcome: {type(error).__name__}: {error}"}


def report(outcomes, stream=sys.stdout):
    """Print one line a job and the failed jobs with their reasons; true when every job measured."""
    for outcome in outcomes:
        state = "measured" if outcome["status"] == "measured" else f"FAILED: {outcome['reason']}"
        runs = f"{outcome['runs']} runs, " if "runs" in outcome else ""
        print(f"  {outcome['cell']} at {outcome['corner']}: {runs}{outcome['seconds']:.0f} s, {state}", file=stream)
    failed = [outcome for outcome in outcomes if outcome["status"] != "measured"]
    print(f"{len(outcomes) - len(failed)} of {len(outcomes)} jobs measured", file=stream)
    for outcome in failed:
        print(f"failed: {outcome['cell']} at {outcome['corner']}: {outcome['reason']} (log {outcome['log']})", file=stream)
    return bool(outcomes) and not failed


def write_outcomes(path, outcomes):
    store.atomic_write(path, json.dumps(outcomes, indent=1) + "\n")
