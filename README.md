# OxSyncSheet

OxSyncSheet characterises the metastability of sky130_fd_sc_hd sequential cells in ngspice and writes what an integrator needs to choose a synchronizer depth: the resolution time constant (tau) and the metastability window (Tw) per data edge, beside the clock-to-Q, setup and hold tables, in a Liberty file. Every number comes from the project's own ngspice runs on the kit's extracted layout. No table of a shipped library is copied or used as a start value.

## Commands

On a fresh machine, from a clone of this repository:

    make          # characterise sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 and write its Liberty
    make test     # unit tests, the CI sample, signoff and the flow tests

To find the synchronizer depth for your clock domains, list them in a TOML file (see `tests/cases/mtbf_example.toml` and `doc/mtbf.rst`) and run

    make mtbf INPUT=your_domains.toml

It prints the chain, domain and chip MTBF with the traditional estimate beside each, and the least number of stages for your target, from the committed Liberty in `lib/`.

The kit ships Liberty files for sixteen operating points of tt, ss and ff. dfxtp_1 has a record at eleven of them (`results/CORNER/`), and a signed-off library at the two tt points (`lib/`). `doc/corners.rst` gives each point's taus, its error against the kit's own tables, and why the others are left out of the library, and the same reasons stand in `signoff/pending`.

For another supply or temperature, dfxtp_1 is measured over a grid of points per process (`results/grid/`, described in `doc/scaling.rst`). `make scaling-model` writes the grid tables, the plots of tau and Tw, the temperature inversion report and the interpolated model into `build/scaling/`. The model is served only inside the intervals whose centre replay passed in `make intervals` (`results/grid/CELL.intervals.json`, `doc/scaling_intervals.rst`); a point in any other interval is refused with its row of `signoff/pending`.

`make` writes the record to `build/results/tt_025C_1v80/` and the library to `build/lib/tt_025C_1v80/oxsyncsheet__tt_025C_1v80.lib`. Both commands create the virtual environment `.venv` on first use. It holds the dependencies only (numpy, scipy, lmfit, jinja2, matplotlib, dask, distributed, pytest), and every command runs the package from `src/` with a relative `PYTHONPATH=src`.

## Tools the project needs

The project uses the tools of the machine as they are installed: ngspice 45 with its shared library libngspice, the sky130A kit under `$PDK_ROOT`, Yosys, OpenSTA (`sta`), and `signoff`.

`signoff` is the sign-off. `signoff run signoff/oxsyncsheet.toml` re-simulates the written Liberty, runs the replay bench of the metastability model, compares the kit median and plants the project's faults. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not built or not met yet.

## Layout

| path | content |
|---|---|
| `src/oxsyncsheet/ngspice.py` | libngspice binding and session |
| `src/oxsyncsheet/kit.py` | kit paths, shipped operating points, units and thresholds |
| `src/oxsyncsheet/cells.toml` | the cell table |
| `src/oxsyncsheet/decks/` | SPICE deck templates |
| `src/oxsyncsheet/measure/` | tables, constraints and their refinement, metastability sweep, latch release |
| `src/oxsyncsheet/job.py` | records made section by section, and batches of jobs on a local pool or a Dask cluster |
| `src/oxsyncsheet/fit.py` | the Textra fit |
| `src/oxsyncsheet/mtbf.py` | chain, domain, chip, product and fleet MTBF in the log domain |
| `src/oxsyncsheet/mtbftable.py` | the integrator's input file and the MTBF table |
| `src/oxsyncsheet/write/` | the Liberty writer and the Yosys mapping check |
| `src/oxsyncsheet/replay.py` | the replay bench that signoff runs |
| `src/oxsyncsheet/constraintcheck.py` | the check of the written setup and hold tables between their points, which signoff runs |
| `src/oxsyncsheet/scaling.py` | the voltage and temperature grid, its interpolation, the inversion report |
| `src/oxsyncsheet/replayvt.py` | the replay of the interpolated grid at points off it, which signoff runs |
| `results/` | committed measurement records, and the grid records under `results/grid/` |
| `lib/` | committed Liberty samples, written from `results/` |
| `ci/sample.toml` | the fixed CI sample and its run counts |
| `jobs/` | job lists for `make batch` |
| `signoff/` | signoff configuration, locked limits, pending list |
| `synth/` | the synchronizer RTL and the Yosys script |
| `tests/` | unit and flow tests, `cases/`, `fixtures/`, `faults/` |
| `tools/` | the mutant draw, the generators of the recorded release, sweep and PWL corner cases, and the study set that chose the simulator options and edge step |
| `doc/` | method, records, MTBF, scaling, testing and the design review table |

## Other targets

| target | what it does |
|---|---|
| `make characterize CELL=... CORNER=...` | one record into `build/results/`, remaking only the sections that are stale |
| `make batch LIST=... JOBS=6` | characterise a list of (cell, operating point) jobs, each in its own process, into `build/batch/results/`; `oxsyncsheet batch --scheduler ADDRESS` submits them to a Dask cluster instead |
| `make liberty CORNER=...` | the library of a corner from the committed records |
| `make libraries` | the library of every committed corner into `build/lib/` |
| `make committed` | rewrite `lib/` from `results/` after new records are committed |
| `make histogram` | after `make signoff`, the distribution of delay and slew errors against the kit's tables per corner, into `build/corners/` |
| `make corners-doc` | after `make signoff`, write the kit error table of `doc/corners.rst` (`doc/corners_kit_error.rst`) from signoff's report |
| `make bench` | the session against one batch ngspice deck per point, on the 49-point clock-to-Q table (`doc/performance.rst`) |
| `make sample` | the CI sample of `ci/sample.toml`, characterised afresh into `build/sample/` |
| `make mtbf INPUT=...` | the MTBF table of a file of clock domains, from the committed Liberty |
| `make check-mtbf` | the MTBF tests, including the paper's Tables 5 to 7 |
| `make signoff` | `signoff run signoff/oxsyncsheet.toml` on the written library |
| `make replay-constraints` | the check of the written setup and hold tables between their points, as signoff's `constraints_dfxtp_1` bench runs it with signoff's environment |
| `make scale PROCESS=tt JOBS=3` | measure dfxtp_1 at every point of the tt, ss or ff grid into `results/grid/`, one session per supply |
| `make scaling-model` | the grid table, plots, inversion report and interpolated model in `build/scaling/`, from the committed grid records |
| `make intervals JOBS=6` | replay the model at the centre of every interval with four modelled corners, split the misses, and write `results/grid/CELL.intervals.json` and `doc/scaling_intervals.rst`; `make scale PROCESS=... REFINED=1` measures the points that a split added, and a second `make intervals` replays their halves |
| `make mutants SEED=...` | a random draw of 30 mutants of the measurement code against the unit tests, a score and not a test (`doc/testing.rst`) |
