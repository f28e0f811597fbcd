# Synchronizer mapping check
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from oxsyncsheet import cells

SYNTH = Path(__file__).resolve().parents[3] / "synth"
TOP = "oxsyncsheet_sync2_rtl"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
STAGES = 2
AREA = re.compile(r"Chip area for module '\\?([^']+)':\s*([-+\d.eE]+)")
LEGALIZE = re.compile(r"^ERROR: FF \S+ \(type (\$\S+)\) cannot be legalized", re.M)
WARNING = re.compile(r"^(?:Warning|ERROR):.*$", re.M)


class SynthCheckError(RuntimeError):
    pass


def _run_yosys(liberty, folder, timeout):
    yosys = shutil.which("yosys")
    if not yosys:
        raise SynthCheckError("yosys is not on PATH, so the synchronizer mapping cannot be checked")
    script = folder / "map.tcl"
    for path in (script, folder / "sync2.v"):
        if not path.is_file():
            raise SynthCheckError(f"{path} is missing")

    with tempfile.TemporaryDirectory(prefix="oxsyncsheet_synth_") as work:
        netlist = Path(work) / "sync2.json"
        # Run abc with TMPDIR=/tmp, because it hangs where TERM is unset and TMPDIR is long.
        environment = dict(os.environ, TMPDIR="/tmp",
                           OXSYNCSHEET_LIBERTY=str(liberty), OXSYNCSHEET_NETLIST=str(netlist))
        try:
            done = subprocess.run([yosys, "-c", str(script)], cwd=work, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SynthCheckError(f"yosys did not finish the mapping within {timeout} s") from None
        output = done.stdout + done.stderr

        # dfflibmap stops on a flip-flop that no library cell can take
        stuck = sorted(set(LEGALIZE.findall(output)))
        if done.returncode != 0 and stuck:
            raise SynthCheckError(
                f"unmapped flip-flops remain after mapping onto {liberty.name}: {', '.join(stuck)} "
                "(dfflibmap found no library cell for them)")
        if done.returncode != 0:
            tail = "\n".join(output.strip().splitlines()[-5:])
            raise SynthCheckError(f"yosys failed to map the synchronizer onto {liberty}:\n{tail}")
        if not netlist.is_file():
            raise SynthCheckError(f"yosys wrote no netlist for the synchronizer on {liberty}")
        return output, json.loads(netlist.read_text())


def _chain(module, flops, entry):
    """Order the flip-flops from async_in to sync_out, or fail if they are not a chain."""
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    for name in ("clk", "async_in", "sync_out"):
        if name not in ports:
            raise SynthCheckError(f"the mapped {TOP} has no port {name}")
    output = entry.outputs[0]

    # check every clock pin
    for name, flop in flops.items():
        if flop["connections"].get(entry.clock) != ports["clk"]:
            raise SynthCheckError(f"flip-flop {name} is not clocked by clk")

    # follow data from async_in
    order = []
    signal = ports["async_in"]
    while len(order) < len(flops):
        stage = [name for name, flop in flops.items() if flop["connections"].get(entry.data) == signal]
        if len(stage) != 1:
            raise SynthCheckError(f"the flip-flops do not form a {len(flops)}-stage chain from async_in")
        order.append(stage[0])
        signal = flops[stage[0]]["connections"].get(output)
    if signal != ports["sync_out"]:
        raise SynthCheckError("the last flip-flop of the chain does not drive sync_out")
    return order


def check_netlist(design, output, flop=FLOP):
    """Check a mapped netlist (Yosys JSON) and the Yosys log, and summarise them."""
    entry = cells.cell(flop)
    module = design.get("modules", {}).get(TOP)
    if module is None:
        raise SynthCheckError(f"the mapped netlist holds no module {TOP}")
    instances = module.get("cells", {})
    types = Counter(instance["type"] for instance in instances.values())

    # internal cells left behind by dfflibmap or abc
    unmapped = sorted(kind for kind in types if kind.startswith("$"))
    if unmapped:
        listed = ", ".join(f"{types[kind]} x {kind}" for kind in unmapped)
        raise SynthCheckError(f"unmapped cells remain after mapping: {listed}")

    # library cells other than the expected flip-flop
    others = sorted(kind for kind in types if kind != entry.name)
    if others:
        raise SynthCheckError(f"the synchronizer maps to {', '.join(others)} besides {entry.name}")
    if types[entry.name] != STAGES:
        raise SynthCheckError(f"the synchronizer maps to {types[entry.name]} x {entry.name}, expected {STAGES}")
    order = _chain(module, instances, entry)

    area = [float(value) for name, value in AREA.findall(output) if name == TOP]
    if not area:
        raise SynthCheckError("yosys stat printed no chip area for the synchronizer")
    warnings = WARNING.findall(output)
    if warnings:
        raise SynthCheckError("yosys warned while mapping the synchronizer:\n" + "\n".join(warnings))

    return {"top": TOP, "flop": entry.name, "cells": dict(types), "stages": order, "area": area[-1]}


def map_synchronizer(liberty_path, flop=FLOP, folder=SYNTH, timeout=300):
    """Map synth/sync2.v onto a Liberty library and check every flip-flop is an instance of flop."""
    liberty = Path(liberty_path).resolve()
    if not liberty.is_file():
        raise SynthCheckError(f"the library {liberty} is missing")
    cells.cell(flop)
    output, design = _run_yosys(liberty, Path(folder), timeout)
    return check_netlist(design, output, flop)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="oxsyncsheet synthcheck",
        description="Map the two-stage synchronizer onto a Liberty library with Yosys.")
    parser.add_argument("liberty", help="the Liberty library to map onto")
    parser.add_argument("--flop", default=FLOP, help=f"the expected flip-flop cell (default {FLOP})")
    args = parser.parse_args(argv)

    print(f"mapping {TOP} onto {args.liberty}")
    try:
        result = map_synchronizer(args.liberty, flop=args.flop)
    except (SynthCheckError, cells.CellError) as error:
        print(f"synthcheck failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(result['stages'])} flip-flops mapped to {result['flop']} ({' -> '.join(result['stages'])})")
    print(f"chip area {result['area']:.4f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
