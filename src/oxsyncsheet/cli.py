# Command line
import argparse
import sys
from pathlib import Path

from . import cells, kit, libread, store
from .characterize import StaleRecord
from .fit import FitError
from .mtbftable import LIBRARY
from .ngspice import SimulationError


def characterize(args):
    from .characterize import characterize as run, summary
    record = run(args.cell, args.corner, out=args.out, runs_folder=args.runs)
    summary(record)
    return 0


def liberty(args):
    from .characterize import check_fresh
    from .fit import fit_record
    from .write import liberty as writer
    library = kit.Kit()
    header = library.header(args.corner)
    entries = []
    for name in args.cells:
        cell = cells.cell(name)
        record = store.read_record(store.record_path(args.results, args.corner, cell.name))
        check_fresh(record, cell)
        entries.append({"cell": cell, "record": record, "area": library.area(cell.name), "fits": fit_record(record)})
    text = writer.render_library(args.corner, header, entries)
    out = Path(args.out or f"build/lib/{args.corner}/oxsyncsheet__{args.corner}.lib")
    writer.write_library(out, text)
    print(f"wrote {out} with {', '.join(entry['cell'].name for entry in entries)}")
    return 0


def sample(args):
    import tomllib
    from .characterize import characterize as run, summary
    with open(args.list, "rb") as handle:
        listed = tomllib.load(handle)
    out = Path(args.out)
    corners = {}
    for entry in listed.get("record", []):
        record = run(entry["cell"], entry["corner"], out=out / "results", runs_folder=out / "runs")
        summary(record)
        if record["runs"]["total"] != entry["runs"]:
            raise SimulationError(f"{entry['cell']} at {entry['corner']} took {record['runs']['total']} runs, "
                                  f"and {args.list} states {entry['runs']}: update the list with the record")
        corners.setdefault(entry["corner"], []).append(entry["cell"])
    if not corners:
        raise SimulationError(f"{args.list} lists no record")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxsyncsheet", description="Metastability and synchronizer datasheets for sky130 cells")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="measure one cell at one operating point")
    run.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    run.add_argument("--corner", default="tt_025C_1v80")
    run.add_argument("--out", default="build/results")
    run.add_argument("--runs", default="build/runs")
    run.set_defaults(handler=characterize)

    write = commands.add_parser("liberty", help="write the Liberty file of one corner from its records")
    write.add_argument("--corner", default="tt_025C_1v80")
    write.add_argument("--results", default="results")
    write.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__dfxtp_1"])
    write.add_argument("--out")
    write.set_defaults(handler=liberty)

    batch = commands.add_parser("sample", help="characterise the fixed CI sample and write its libraries")
    batch.add_argument("--list", default="ci/sample.toml")
    batch.add_argument("--out", default="build/sample")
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

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SimulationError, FitError, kit.KitError, cells.CellError, store.RecordError, libread.LibertyError,
            StaleRecord, NotImplementedError, ValueError) as error:
        print(f"oxsyncsheet {args.command}: {error}", file=sys.stderr)
        return 1
