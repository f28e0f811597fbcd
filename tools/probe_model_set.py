# Clock-to-Q of dfxtp_1 with the kit's two model sets
#
# signoff and the project simulate libs.tech/combined. The kit also ships the
# older libs.tech/ngspice set, and this probe runs the same table points with
# each, so that a corner whose kit tables sit far from the project's can be
# traced to the models rather than to the method. It prints; it is no test.
#
#     PYTHONPATH=src .venv/bin/python tools/probe_model_set.py ff_n40C_1v95 ngspice
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from oxsyncsheet import cells, kit  # noqa: E402
from oxsyncsheet.measure import bench as benchmodule, tables  # noqa: E402

SETS = {"combined": "libs.tech/combined/sky130.lib.spice", "ngspice": "libs.tech/ngspice/sky130.lib.spice"}

# the smallest and a middle point of the kit's index, and one near its large corner
POINTS = ((0.01e-9, 0.0005e-12), (0.1225e-9, 3.434e-15), (0.5e-9, 0.02e-12))


def main(corner_name, model_set):
    if model_set not in SETS:
        raise SystemExit(f"the model set is one of {', '.join(SETS)}, not '{model_set}'")
    kit.KITS["sky130_fd_sc_hd"]["models"] = SETS[model_set]
    cell = cells.cell("sky130_fd_sc_hd__dfxtp_1")
    folder = Path("build/probe_model_set") / f"{corner_name}_{model_set}"
    bench = benchmodule.Bench(cell, kit.parse_corner(corner_name), kit.netlist(cell.name), folder, kit=kit.Kit())
    print(f"{cell.name} at {corner_name} with {kit.Kit().models()}", flush=True)
    try:
        for slew, load in POINTS:
            measured = tables.arc_run(bench, slew, load)
            shown = ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in measured.items())
            print(f"  slew {slew * 1e12:g} ps, load {load * 1e15:g} fF: {shown}", flush=True)
    finally:
        bench.close()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: probe_model_set.py CORNER combined|ngspice")
    main(*sys.argv[1:])
