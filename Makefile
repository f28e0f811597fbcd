# OxSyncSheet job control

VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
export VENV PYTHON
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

RUN = PYTHONPATH=src $(PYTHON) -m oxsyncsheet
CELL ?= sky130_fd_sc_hd__dfxtp_1
CORNER ?= tt_025C_1v80
RESULTS ?= results
LIBRARY = build/lib/$(CORNER)/oxsyncsheet__$(CORNER).lib

# the shipped operating points whose records are committed and whose metastability model signoff replays,
# as the [[corner]] entries of signoff/oxsyncsheet.toml name them; each has its library in build/lib
CORNERS = tt_025C_1v80 tt_100C_1v80 ss_100C_1v60 ff_n40C_1v56 ff_n40C_1v65 ff_100C_1v65 \
	ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v95

# the corners of the written library, whose [[corner]] entries give their lib and whose samples are in lib/;
# the others stand in signoff/pending with their measured error
SIGNED = tt_025C_1v80 tt_100C_1v80

SAMPLE = build/sample

.PHONY: all characterize batch bench libraries histogram corners-doc liberty sample replay replay-constraints replay-vt intervals scaling-model scaling-doc scale mtbf unit signoff flow test committed pending check-temperature check-mtbf mutants

# characterise the default cell and write its Liberty
all: $(PYTHON)
	$(RUN) characterize --cell $(CELL) --corner $(CORNER) --out build/results
	$(RUN) liberty --corner $(CORNER) --results build/results --cells $(CELL) --out $(LIBRARY)

# dependencies only: the project itself always runs from src
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt

characterize: $(PYTHON)
	$(RUN) characterize --cell $(CELL) --corner $(CORNER) --out build/results

# characterise a list of jobs, JOBS at a time, each in its own process; copy the records into results/ to commit them
LIST ?= jobs/dfxtp_1_shipped.toml
batch: $(PYTHON)
	$(RUN) batch --list $(LIST) --jobs $(JOBS) --out build/batch/results --runs build/batch/runs

# write the library of a corner from the committed records
liberty: $(PYTHON)
	$(RUN) liberty --corner $(CORNER) --results $(RESULTS) --out $(LIBRARY)

# write the library of every committed corner, for signoff and its replay
libraries: $(PYTHON)
	@for corner in $(CORNERS); do \
		$(RUN) liberty --corner $$corner --results $(RESULTS) --out build/lib/$$corner/oxsyncsheet__$$corner.lib || exit 1; \
	done

# rewrite the committed libraries after new records are committed
committed:
	@for corner in $(SIGNED); do \
		$(RUN) liberty --corner $$corner --results results --out lib/oxsyncsheet__$$corner.lib || exit 1; \
	done

# characterise the fixed CI sample afresh and write its library beside the others
sample: $(PYTHON)
	$(RUN) sample --list ci/sample.toml --out $(SAMPLE)

replay:
	@$(RUN) replay --cell $(CELL)

# setup and hold of the written library against direct bisection between its points, under signoff
replay-constraints:
	@$(RUN) replay-constraints --cell $(CELL)

# measure the voltage and temperature grid of one process; JOBS sessions at once, one per supply;
# POINTS limits the run to the named grid points, REFINED=1 to the points that the interval check added and that have no record
PROCESS ?= tt
JOBS ?= 1
POINTS ?=
REFINED ?=
scale: $(PYTHON)
	$(RUN) scale --cell $(CELL) --process $(PROCESS) --jobs $(JOBS) --results results/grid $(if $(POINTS),--points $(POINTS)) $(if $(REFINED),--refined)

# the grid table, plots, inversion report and interpolated model, from the committed grid records,
# written again when a record, the netlist or the code changes; the pending rows are written last
SCALING = build/scaling/$(CELL).pending
$(SCALING): $(PYTHON) $(wildcard results/grid/*/$(CELL).json results/grid/$(CELL).intervals.json build/extracted/$(CELL).spice src/oxsyncsheet/*.py src/oxsyncsheet/measure/*.py src/oxsyncsheet/decks/*)
	$(RUN) scale --report --cell $(CELL) --results results/grid --out build/scaling

scaling-model: $(SCALING)

# copy the generated grid tables and inversion report into the documentation
scaling-doc: scaling-model
	cp build/scaling/$(CELL).summary.rst doc/scaling_grid.rst
	cp build/scaling/$(CELL).inversion.rst doc/scaling_inversion.rst

replay-vt: $(SCALING)
	@$(RUN) replay-vt --cell $(CELL)

# the interval check of the V/T model: the centre of every interval with four modelled corners replayed, JOBS at a time,
# one session each; misses split by the stated rule, whose new points make scale REFINED=1 measures before a second run;
# writes results/grid/CELL.intervals.json and doc/scaling_intervals.rst, then the model and the pending rows again
intervals: $(SCALING)
	$(RUN) intervals --cell $(CELL) --jobs $(JOBS)
	$(RUN) scale --report --cell $(CELL) --results results/grid --out build/scaling

# the MTBF table of an integrator's clock domains, from the committed Liberty
INPUT ?= tests/cases/mtbf_example.toml
mtbf: $(PYTHON)
	@$(RUN) mtbf $(INPUT)

# the MTBF tests, which the faults mtbf_worst_over_m and mtbf_min_max_swap must fail
check-mtbf: $(PYTHON)
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_mtbf.py tests/test_mtbf_paper.py

# the temperature check on a real deck, which the fault deck_drop_temp must fail
check-temperature: $(PYTHON)
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_flow.py -k deck_states_its_temperature

unit: $(PYTHON)
	PYTHONPATH=src $(PYTHON) -m pytest -q tests -m "not flow"

# score the unit tests on a random draw of mutants; never part of make test
DRAW ?= 30
mutants: $(PYTHON)
	@test -n "$(SEED)" || { echo "make mutants needs SEED=..." >&2; exit 1; }
	$(PYTHON) tools/mutants.py --draw $(DRAW) --seed $(SEED)

signoff: libraries scaling-model
	signoff run signoff/oxsyncsheet.toml

flow:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests -m flow

# time the clock-to-Q table in one session against one ngspice process per point; pin it: taskset -c 1 make bench
bench: $(PYTHON)
	PYTHONPATH=src $(PYTHON) -m oxsyncsheet.benchmark

# kit error of every signoff corner, from signoff's last run
SIGNOFF_OUT = build/signoff/oxsyncsheet
histogram: $(PYTHON)
	$(RUN) histogram --models $(SIGNOFF_OUT)/models --report $(SIGNOFF_OUT)/report.json --out build/corners

# write the per-corner kit error table of doc/corners.rst from signoff's last run
corners-doc: $(PYTHON)
	$(RUN) corners-doc --models $(SIGNOFF_OUT)/models --report $(SIGNOFF_OUT)/report.json --doc doc/corners_kit_error.rst

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: pending unit sample libraries signoff flow
