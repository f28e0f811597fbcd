# Command line
import argparse
import sys
from pathlib import Path

from . import cells, kit, libread, store
from .characterize import StaleRecord
from .fit import FitError
from .job import JobError
from .mtbftable import LIBRARY
from .ngspice import SimulationError
from .scaling import ScalingError

# grid points a scaling session measures, so that a supply with many temperatures spreads over several workers
SESSION_POINTS = 3


def characterize(args):
    from .fit import summary
    from .job import ORDER, characterize as run
    record = run(args.cell, args.corner, out=args.out, runs_folder=args.runs, only=args.sections, keep=not args.fresh)
    if all(name.split()[-1] in record["metastability"] if name.startswith("metastability") else name in record for name in ORDER):
        summary(record)
    return 0


def batch_jobs(args):
    from .job import batch as run, read_jobs, report, write_outcomes
    jobs = read_jobs(args.list)
    where = f"the Dask scheduler at {args.scheduler}" if args.scheduler else f"a local pool of {args.jobs}"
    print(f"{len(jobs)} jobs from {args.list} on {where}, one process and one thread each", flush=True)
    outcomes = run(jobs, args.out, args.runs, workers=args.jobs, scheduler=args.scheduler)
    write_outcomes(Path(args.runs) / "batch.json", outcomes)
    return 0 if report(outcomes) else 1


def liberty(args):
    from .job import check_record
    from .fit import edge_model
    from .write import liberty as writer
    library = kit.Kit()
    header = library.header(args.corner)
    entries = []
    for name in args.cells:
        cell = cells.cell(name)
        record = store.read_record(store.record_path(args.results, args.corner, cell.name))
        check_record(record, cell)
        models = {}
        for edge in ("rise", "fall"):
            try:
                models[edge] = edge_model(record, edge)
            except FitError as error:
                raise FitError(f"{cell.name} {edge} data: {error}") from error
        entries.append({"cell": cell, "record": record, "area": library.area(cell.name), "models": models})
    text = writer.render_library(args.corner, header, entries)
    out = Path(args.out or f"build/lib/{args.corner}/oxsyncsheet__{args.corner}.lib")
    writer.write_library(out, text)
    print(f"wrote {out} with {', '.join(entry['cell'].name for entry in entries)}")
    return 0


def _run_side_by_side(jobs, workers):
    """Results of (function, arguments...) jobs, each in a fresh process, because libngspice allows one session per process."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def _record_job(cell, corner, out):
    from .fit import summary
    from .job import characterize as run
    record = run(cell, corner, out=out / "results", runs_folder=out / "runs", keep=False)
    summary(record)
    return record["runs"]["total"]


def _patch_job(cell, process, points, out):
    from .characterize import characterize_points
    outcomes = characterize_points(cell, process, points, out / "grid", runs_folder=out / "runs", label=f"{process}_patch")
    return sum(outcome[3] for outcome in outcomes)


def sample(args):
    import time
    import tomllib
    from .scaling import compare, grid
    with open(args.list, "rb") as handle:
        listed = tomllib.load(handle)
    out = Path(args.out)
    records, patches = listed.get("record", []), listed.get("patch", [])
    if not records:
        raise SimulationError(f"{args.list} lists no record")

    # check every entry before any job starts
    for kind, entries, keys in (("record", records, ("cell", "corner", "runs")), ("patch", patches, ("cell", "process", "supplies", "temps", "runs"))):
        for number, entry in enumerate(entries, 1):
            missing = [key for key in keys if key not in entry]
            if missing:
                raise ValueError(f"{args.list}: {kind} {number} has no {', '.join(missing)}")
            if isinstance(entry["runs"], bool) or not isinstance(entry["runs"], int) or entry["runs"] <= 0:
                raise ValueError(f"{args.list}: {kind} {number} states runs = {entry['runs']!r}, not a positive count")
            cells.cell(entry["cell"])
            if kind == "record":
                kit.Kit().liberty(kit.parse_corner(entry["corner"]).name)

    # each patch lies on its process's grid, and takes its names and flags from it
    jobs = [("record", entry, (_record_job, entry["cell"], entry["corner"], out)) for entry in records]
    shipped = kit.Kit().shipped_points() if patches else []
    for entry in patches:
        points = {point.name: point for point in grid(entry["process"], shipped).points}
        chosen = []
        for vdd in entry["supplies"]:
            for temp in entry["temps"]:
                name = kit.corner_name(entry["process"], temp, vdd)
                if name not in points:
                    raise ValueError(f"{args.list}: the patch point {name} is not on the {entry['process']} grid")
                point = points[name]
                if abs(point.vdd - vdd) > 1e-9 or abs(point.temp - temp) > 1e-9:
                    raise ValueError(f"{args.list}: the patch point {vdd} V, {temp} C is not on the {entry['process']} grid "
                                     f"(the nearest name, {name}, is at {point.vdd} V, {point.temp} C)")
                chosen.append({"name": name, "vdd": point.vdd, "temp": point.temp, "extrapolated": point.extrapolated})
        jobs.append(("patch", entry, (_patch_job, entry["cell"], entry["process"], chosen, out)))
        entry["points"] = [point["name"] for point in chosen]

    # run the jobs side by side, each in a fresh process with its own session
    started = time.monotonic()
    results = _run_side_by_side([work for _, _, work in jobs], args.jobs)
    counts = [(kind, entry, runs) for (kind, entry, _), runs in zip(jobs, results)]
    wall = time.monotonic() - started
    wrong = []
    for kind, entry, runs in counts:
        what = f"{entry['cell']} at {entry['corner']}" if kind == "record" else f"{entry['cell']} {entry['process']} patch"
        print(f"sample {what}: {runs} runs, {entry['runs']} stated")
        if runs != entry["runs"]:
            wrong.append(f"{what} took {runs} runs, and {args.list} states {entry['runs']}")
    print(f"sample: {sum(runs for _, _, runs in counts)} runs in {wall:.0f} s wall on {args.jobs} workers")
    if wrong:
        raise SimulationError(f"{'; '.join(wrong)}: update the list with the records")

    # the patch against the committed grid records
    misses = []
    for entry in patches:
        for name in entry["points"]:
            fresh = store.read_record(store.record_path(out / "grid", name, entry["cell"]))
            committed = store.read_record(store.record_path(args.grid, name, entry["cell"]))
            found = compare(fresh, committed)
            print(f"sample patch {name}: {'agrees' if not found else f'{len(found)} misses'} with {args.grid}")
            misses += found
    if misses:
        raise SimulationError("the fresh patch differs from the committed grid records: " + "; ".join(misses))

    corners = {}
    for entry in records:
        corners.setdefault(entry["corner"], []).append(entry["cell"])
    for corner, names in corners.items():
        liberty(argparse.Namespace(corner=corner, results=out / "results", cells=names, out=out / "lib" / f"oxsyncsheet__{corner}.lib"))
    return 0


def mtbf_table(args):
    from .mtbftable import run
    print(run(args.input, args.library), end="")
    return 0


def replay(args):
    from .replay import from_environment
    from_environment(args.cell, args.liberty)
    return 0


def replay_constraints(args):
    from .constraintcheck import from_environment
    from_environment(args.cell, args.liberty)
    return 0


def scale(args):
    if args.report:
        from .scaling import report

        # the report reads only the processes whose grid records are all fresh
        report(args.cell, args.process or ["tt", "ss", "ff"], args.results, args.out)
        return 0
    if not args.process or len(args.process) != 1:
        raise ValueError("scale measures one process at a time: give --process tt, ss or ff")
    from .characterize import characterize_points
    from .intervals import read_check
    from .scaling import grid
    process = args.process[0]
    found = grid(process, kit.Kit().shipped_points(), read_check(args.cell, allow_missing=True).refined(process))
    points = [{"name": point.name, "vdd": point.vdd, "temp": point.temp, "extrapolated": point.extrapolated}
              for point in found.points]
    if args.refined:
        # the points that the interval check added and that have no record yet
        points = [point for point in points if point["name"] in found.refined
                  and not store.record_path(args.results, point["name"], args.cell).is_file()]
        if not points:
            print(f"every refined point of the {process} grid has a record")
            return 0
    if args.points:
        unknown = sorted(set(args.points) - {point["name"] for point in points})
        if unknown:
            raise ValueError(f"{', '.join(unknown)} is not a point of the {process} grid")
        points = [point for point in points if point["name"] in args.points]

    # sessions of one supply and at most SESSION_POINTS points, each in a fresh worker process with its own run folder
    groups = {}
    for point in points:
        groups.setdefault(point["vdd"], []).append(point)
    jobs = []
    for vdd, group in groups.items():
        for first in range(0, len(group), SESSION_POINTS):
            label = f"{process}_{vdd:.2f}v" + (f"_{first // SESSION_POINTS + 1}" if len(group) > SESSION_POINTS else "")
            jobs.append((args.cell, process, group[first:first + SESSION_POINTS], args.results, args.runs, "sky130_fd_sc_hd", label))
    print(f"scaling {args.cell} over {len(points)} points of the {process} grid in {len(jobs)} sessions, {args.jobs} at a time", flush=True)
    outcomes = [outcome for session in _run_side_by_side([(characterize_points, *job) for job in jobs], args.jobs)
                for outcome in session]
    failed = [outcome for outcome in outcomes if outcome[1] != "measured"]
    print(f"{len(outcomes) - len(failed)} of {len(outcomes)} points measured, {sum(outcome[3] for outcome in outcomes)} runs; "
          f"scale --report writes the rows of signoff/pending")
    for name, _, reason, _ in failed:
        print(f"  {name} failed: {reason}")
    return 0


def check_intervals(args):
    from . import intervals, scaling

    # the check belongs to the committed grid records, beside which it is kept
    results = intervals.check_path(args.cell).parent

    def rebuild(refined):
        tables, _ = scaling.model_tables(args.cell, ["tt", "ss", "ff"], results, refined)
        if not tables:
            raise ValueError(f"no process of {args.cell} has fresh grid records to check")
        return tables

    check = intervals.run(args.cell, rebuild, args.jobs, args.out)
    path = intervals.write_check(check)
    print(f"wrote {path}")
    tables = rebuild(check.refined)
    store.atomic_write(args.doc, scaling.intervals_rst(check, tables))
    print(f"wrote {args.doc}")
    needed = {process: [point for point in check.refined(process)
                        if not store.record_path(results, kit.corner_name(process, point[1], point[0]), args.cell).is_file()]
              for process in tables}
    for process, points in needed.items():
        if points:
            print(f"{process}: {len(points)} refined points have no record; measure them with "
                  f"make scale PROCESS={process} REFINED=1, then run make intervals again")
    return 0


def replay_vt(args):
    from .replayvt import from_environment
    from_environment(args.cell, args.model)
    return 0


def histogram(args):
    from .corners import corner_figures, histogram as draw, signoff_corners
    names = args.corners or signoff_corners()
    draw(names, args.models, args.out)
    for row in corner_figures(names, args.models, args.report):
        print(f"{row.corner}: median |error| {row.median:.4f} % over {row.entries} delays and slews, signoff states "
              f"{row.signoff_median:.4f} %; worst arc {row.worst_item} at {row.worst_error:+.3f} %")
    return 0


def corners_doc(args):
    from .corners import corner_figures, signoff_corners, write_document
    figures = corner_figures(args.corners or signoff_corners(), args.models, args.report)
    write_document(figures, args.report, args.doc, "oxsyncsheet corners-doc (make corners-doc)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxsyncsheet", description="Metastability and synchronizer datasheets for sky130 cells")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="measure one cell at one operating point")
    run.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    run.add_argument("--corner", default="tt_025C_1v80")
    run.add_argument("--out", default="build/results")
    run.add_argument("--runs", default="build/runs")
    run.add_argument("--sections", nargs="+", help="make only these sections and those they read")
    run.add_argument("--fresh", action="store_true", help="make every section afresh instead of keeping the fresh ones")
    run.set_defaults(handler=characterize)

    jobs = commands.add_parser("batch", help="characterise a list of (cell, operating point) jobs, one process each")
    jobs.add_argument("--list", required=True, help="TOML file of [[job]] entries with cell, corner and optional sections")
    jobs.add_argument("--jobs", type=int, default=1, help="jobs run at once on the local pool")
    jobs.add_argument("--scheduler", help="address of a Dask distributed scheduler to submit the jobs to instead")
    jobs.add_argument("--out", default="build/results")
    jobs.add_argument("--runs", default="build/runs")
    jobs.set_defaults(handler=batch_jobs)

    write = commands.add_parser("liberty", help="write the Liberty file of one corner from its records")
    write.add_argument("--corner", default="tt_025C_1v80")
    write.add_argument("--results", default="results")
    write.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__dfxtp_1"])
    write.add_argument("--out")
    write.set_defaults(handler=liberty)

    batch = commands.add_parser("sample", help="characterise the fixed CI sample and write its libraries")
    batch.add_argument("--list", default="ci/sample.toml")
    batch.add_argument("--out", default="build/sample")
    batch.add_argument("--grid", default="results/grid", help="committed grid records that the patch must equal")
    batch.add_argument("--jobs", type=int, default=2, help="records and patches characterised at once")
    batch.set_defaults(handler=sample)

    table = commands.add_parser("mtbf", help="print the MTBF table of an integrator's clock domains")
    table.add_argument("input", help="TOML file of clock domains")
    table.add_argument("--library", default=LIBRARY,
                       help="Liberty file of each corner, with {corner} in its name (default: the committed samples)")
    table.set_defaults(handler=mtbf_table)

    bench = commands.add_parser("replay", help="replay the stored metastability model under signoff")
    bench.add_argument("--cell", required=True)
    bench.add_argument("--liberty")
    bench.set_defaults(handler=replay)

    limits = commands.add_parser("replay-constraints", help="bisect setup and hold between the written table's points under signoff")
    limits.add_argument("--cell", required=True)
    limits.add_argument("--liberty")
    limits.set_defaults(handler=replay_constraints)

    vt = commands.add_parser("replay-vt", help="replay the interpolated V/T model at signoff's supply and temperature")
    vt.add_argument("--cell", required=True)
    vt.add_argument("--model", help="model file (default: build/scaling/CELL.PROCESS.model.json)")
    vt.set_defaults(handler=replay_vt)

    grid = commands.add_parser("scale", help="measure a cell over the voltage and temperature grid of a process, or report the grid")
    grid.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    grid.add_argument("--process", nargs="+", choices=["tt", "ss", "ff"])
    grid.add_argument("--points", nargs="+", help="measure only these grid points")
    grid.add_argument("--refined", action="store_true", help="measure the points that the interval check added and that have no record")
    grid.add_argument("--jobs", type=int, default=1, help="sessions run at once, one process and one thread each")
    grid.add_argument("--results", default="results/grid")
    grid.add_argument("--runs", default="build/runs")
    grid.add_argument("--report", action="store_true", help="write the grid table, the model, the plots and the inversion report")
    grid.add_argument("--out", default="build/scaling")
    grid.set_defaults(handler=scale)

    check = commands.add_parser("intervals", help="replay the V/T model at the centre of every interval with four modelled corners")
    check.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    check.add_argument("--jobs", type=int, default=1, help="centres replayed at once, one process and one thread each")
    check.add_argument("--out", default="build/intervals", help="folder of the replays' logs and run folders")
    check.add_argument("--doc", default="doc/scaling_intervals.rst")
    check.set_defaults(handler=check_intervals)

    kit_error = commands.add_parser("histogram", help="draw the error of the delay and slew tables against the kit's, per corner")
    kit_error.add_argument("--out", default="build/corners")
    kit_error.set_defaults(handler=histogram)
    corner_doc = commands.add_parser("corners-doc", help="write the table of the kit error and worst arc per corner")
    corner_doc.add_argument("--doc", default="doc/corners_kit_error.rst")
    corner_doc.set_defaults(handler=corners_doc)

    # both read signoff's last run
    for reader in (kit_error, corner_doc):
        reader.add_argument("--corners", nargs="+", help="default: every [[corner]] with a lib in the signoff configuration")
        reader.add_argument("--models", default="build/signoff/oxsyncsheet/models", help="folder of signoff's reference.CORNER.csv")
        reader.add_argument("--report", default="build/signoff/oxsyncsheet/report.json")

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SimulationError, FitError, kit.KitError, cells.CellError, store.RecordError, libread.LibertyError,
            StaleRecord, NotImplementedError, ValueError, ScalingError, JobError) as error:
        print(f"oxsyncsheet {args.command}: {error}", file=sys.stderr)
        return 1
