# Yosys and OpenSTA checks of the written library
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oxsyncsheet import cells, fit, kit
from oxsyncsheet.write import liberty, synthcheck

CORNER = "tt_025C_1v80"
RECORD = Path(__file__).parent / "cases" / "record_dfxtp_1_synthetic.json"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    source = kit.Kit()
    entry = cells.cell(FLOP)
    record = json.loads(RECORD.read_text())
    models = {edge: fit.edge_model(record, edge) for edge in ("rise", "fall")}
    text = liberty.render_library(CORNER, source.header(CORNER), [
        {"cell": entry, "record": record, "area": source.area(FLOP), "models": models}])
    path = tmp_path_factory.mktemp("liberty") / f"oxsyncsheet__{CORNER}.lib"
    print(f"writing the synthetic library to {path}")
    return liberty.write_library(path, text)


def test_synchronizer_maps_to_dfxtp_1(library):
    print("mapping the synchronizer with Yosys")
    result = synthcheck.map_synchronizer(library)
    assert result["cells"] == {FLOP: 2}
    assert len(result["stages"]) == 2
    assert result["area"] > 0


def test_mapping_fails_without_ff_group(library, tmp_path):
    text = library.read_text()
    stripped, count = re.subn(r'\n\s*ff \("IQ","IQ_N"\) \{[^}]*\}', "", text)
    assert count == 1
    broken = tmp_path / "no_ff.lib"
    broken.write_text(stripped)
    print("mapping onto a library without the ff group")
    with pytest.raises(synthcheck.SynthCheckError, match=r"unmapped .*\$_DFF_P_"):
        synthcheck.map_synchronizer(broken)


def test_netlist_check_flags_internal_flops():
    port = {"clk": [2], "async_in": [3], "sync_out": [4]}
    design = {"modules": {synthcheck.TOP: {
        "ports": {name: {"direction": "input", "bits": bits} for name, bits in port.items()},
        "cells": {
            "first": {"type": "$_DFF_P_", "connections": {"C": [2], "D": [3], "Q": [5]}},
            "second": {"type": "$_DFF_P_", "connections": {"C": [2], "D": [5], "Q": [4]}},
        },
    }}}
    with pytest.raises(synthcheck.SynthCheckError, match=r"unmapped cells remain.*2 x \$_DFF_P_"):
        synthcheck.check_netlist(design, "Chip area for module '\\oxsyncsheet_sync2_rtl': 1.0\n")


def test_main_reports_mapping(library, capsys):
    assert synthcheck.main([str(library)]) == 0
    output = capsys.readouterr().out
    assert f"2 flip-flops mapped to {FLOP}" in output


def test_opensta_reads_library_cleanly(library, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    def read(path):
        script = tmp_path / f"read_{path.stem}.tcl"
        script.write_text(f"read_liberty {{{path}}}\nreport_lib_cell oxsyncsheet__{CORNER}/{FLOP}\nexit\n")
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=120)
        return done.returncode, done.stdout + done.stderr

    print("reading the library with OpenSTA")
    code, output = read(library)
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    assert code == 0, output
    assert not problems, "\n".join(problems)
    assert "CLK -> Q" in output and "setup" in output and "hold" in output
    assert "define (metastability_tau_rise, pin, float);" in library.read_text()

    # A ragged row must draw a warning, so the check above can see one.
    ragged = tmp_path / "ragged.lib"
    ragged.write_text(re.sub(r'(values \("[^"]*?), [^,"]+"', r'\1"', library.read_text(), count=1))
    code, output = read(ragged)
    assert re.search(r"^Warning", output, re.M), output
