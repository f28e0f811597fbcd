# Section-wise records and the job runner
import copy
import io
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from oxsyncsheet import cells, characterize, job, kit, store
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json"
CASES = ROOT / "tests" / "cases" / "jobs"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LATER = ("tables", "capacitance", "constraints", "metastability rise", "metastability fall")

# capture window stored for the tables of the synthetic record
CAPTURE_AFTER = 2e-9


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # move to the tree, since the netlist is found by a relative path
    monkeypatch.chdir(ROOT)


def sweep_point(record, name):
    """Row and column of the sweep's slews in one of the record's refined constraint tables."""
    table = record["constraints"][name]
    return (table["index_clock_slew"].index(job.metastability.SWEEP_SLEW), table["index_data_slew"].index(job.metastability.SWEEP_SLEW))


def nudge(record, name, change):
    """Apply change to the table's value at the sweep's slews."""
    row, column = sweep_point(record, name)
    values = record["constraints"][name]["values"]
    values[row][column] = change(values[row][column])


def at_sweep(record, name):
    row, column = sweep_point(record, name)
    return record["constraints"][name]["values"][row][column]


def fresh_inputs(record):
    record["inputs"] = {}
    for name in job.ORDER:
        record["inputs"][name] = job.inputs_of(name, record)
    return record


def complete_record(tau=None):
    """The committed record with inputs, capture window and hashes of the tree, so that every section is fresh."""
    record = copy.deepcopy(store.read_record(RECORD))
    cell = cells.cell(record["cell"])
    netlist_hash = kit.file_hash(kit.netlist(cell.name))
    if tau is not None:
        record["release"]["tau"] = tau
    record["netlist"] = netlist_hash
    record["hashes"] = job.record_hashes(cell, netlist_hash, kit.netlist(cell.name))
    record["capture_after"] = {"tables": CAPTURE_AFTER}
    return fresh_inputs(record)


def stale_of(record):
    cell = cells.cell(record["cell"])
    netlist_hash = kit.file_hash(kit.netlist(cell.name))
    return job.stale_sections(record, job.record_hashes(cell, netlist_hash, kit.netlist(cell.name)), netlist_hash)


# T5: check_record on a complete record

def test_complete_record_passes():
    record = complete_record()
    print(f"inputs of the sweeps: {record['inputs']['metastability rise']}")
    job.check_record(record)
    assert stale_of(record) == {}


def test_complete_record_passes_after_a_json_round_trip():
    record = json.loads(json.dumps(complete_record()))
    job.check_record(record)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_middle_setup_makes_one_sweep_stale(edge, other):
    record = complete_record()
    nudge(record, f"setup_{edge}", lambda value: value + 1e-12)
    with pytest.raises(characterize.StaleRecord, match=f"metastability {edge} \\(its inputs changed: setup\\)") as raised:
        job.check_record(record)
    print(raised.value)
    assert f"metastability {other}" not in str(raised.value)
    assert stale_of(record) == {f"metastability {edge}": "its inputs changed: setup"}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_away_from_the_middle_leaves_the_sweeps_fresh(edge):
    record = complete_record()
    row, column = sweep_point(record, f"setup_{edge}")
    for place in ((0, 0), (row, 0), (0, column), (-1, -1), (row + 1, column), (row, column - 1)):
        record["constraints"][f"setup_{edge}"]["values"][place[0]][place[1]] += 1e-12
    job.check_record(record)


def test_both_middle_setups_make_both_sweeps_stale():
    record = complete_record()
    for edge in ("rise", "fall"):
        nudge(record, f"setup_{edge}", lambda value: value * 1.01)
    assert stale_of(record) == {"metastability rise": "its inputs changed: setup",
                                "metastability fall": "its inputs changed: setup"}


@pytest.mark.parametrize("before, after", [(150e-12, 160e-12), (160e-12, 150e-12), (100e-12, 100.5e-12), (73e-12, 101e-12)])
def test_release_tau_that_moves_the_pace_makes_every_later_section_stale(before, after):
    record = complete_record(tau=before)
    job.check_record(record)
    print(f"pace {benchmodule.pace(before):.3f} -> {benchmodule.pace(after):.3f}")
    assert benchmodule.pace(before) != benchmodule.pace(after)
    record["release"]["tau"] = after
    stale = stale_of(record)
    assert stale == {"tables": "its inputs changed: pace", "capacitance": "its inputs changed: pace",
                     "constraints": "its inputs changed: pace",
                     "metastability rise": "its inputs changed: pace, release_tau",
                     "metastability fall": "its inputs changed: pace, release_tau"}
    with pytest.raises(characterize.StaleRecord) as raised:
        job.check_record(record)
    assert all(name in str(raised.value) for name in LATER) and "release (" not in str(raised.value)


@pytest.mark.parametrize("before, after", [(73.1e-12, 80e-12), (99e-12, 100e-12), (100e-12, 90e-12)])
def test_release_tau_below_the_pace_limit_makes_only_the_sweeps_stale(before, after):
    record = complete_record(tau=before)
    job.check_record(record)
    assert benchmodule.pace(before) == benchmodule.pace(after) == 1.0
    record["release"]["tau"] = after
    assert stale_of(record) == {"metastability rise": "its inputs changed: release_tau",
                                "metastability fall": "its inputs changed: release_tau"}


def test_changed_capture_window_makes_the_constraints_stale():
    record = complete_record()
    record["capture_after"]["tables"] = 2 * CAPTURE_AFTER
    assert stale_of(record) == {"constraints": "its inputs changed: capture"}


def test_changed_constraint_load_makes_constraints_and_sweeps_stale():
    record = complete_record()
    record["tables"]["index_load"][2] *= 1.01
    reason = "its inputs changed: load"
    assert stale_of(record) == {"constraints": reason, "metastability rise": reason, "metastability fall": reason}


def test_record_without_inputs_is_stale():
    record = complete_record()
    del record["inputs"]
    with pytest.raises(characterize.StaleRecord, match="inputs were not stored") as raised:
        job.check_record(record)
    print(raised.value)
    assert all(f"{name} (its inputs were not stored)" in str(raised.value) for name in job.ORDER)


def test_record_without_one_section_of_inputs_is_stale():
    record = complete_record()
    del record["inputs"]["constraints"]
    assert stale_of(record) == {"constraints": "its inputs were not stored"}


@pytest.mark.parametrize("group, sections", [
    ("release", ["release"]),
    ("tables", ["tables", "capacitance"]),
    ("constraints", ["constraints"]),
    ("metastability", ["metastability rise", "metastability fall"]),
])
def test_changed_hash_makes_only_its_sections_stale(group, sections):
    record = complete_record()
    record["hashes"][group] = "0" * 64
    stale = stale_of(record)
    print(f"{group}: {stale}")
    assert stale == {name: "its code, decks or cell row changed" for name in sections}
    with pytest.raises(characterize.StaleRecord, match="its code, decks or cell row changed"):
        job.check_record(record)


def test_missing_hash_group_is_stale():
    record = complete_record()
    del record["hashes"]["constraints"]
    assert stale_of(record) == {"constraints": "its code, decks or cell row changed"}


def test_other_netlist_is_stale():
    record = complete_record()
    record["netlist"] = "0" * 64
    with pytest.raises(characterize.StaleRecord, match="another netlist"):
        job.check_record(record)


def remove(record, name):
    if name.startswith("metastability"):
        del record["metastability"][name.split()[1]]
    else:
        del record[name]


@pytest.mark.parametrize("name", job.ORDER)
def test_missing_section_is_named(name):
    record = complete_record()
    remove(record, name)
    with pytest.raises(characterize.StaleRecord) as raised:
        job.check_record(record)
    print(raised.value)
    assert f"{name} (not measured yet)" in str(raised.value)

    # name the sections that read the missing one, and no others
    readers = [later for later in job.ORDER if name in job.INPUT_FROM[later]]
    assert set(stale_of(record)) == {name, *readers}


# characterize's keep logic on a stand-in bench

class StandInBench:
    made = []

    def __init__(self, cell, corner, netlist, folder, kit=None, progress=None):
        self.cell = cell
        self.vdd = corner.vdd
        self.pace = 1.0
        self.capture = benchmodule.CAPTURE_START
        self.closed = False
        self.session = SimpleNamespace(runs=0, step_counts={}, temperature=corner.temp)
        StandInBench.made.append(self)

    def read_load(self):
        return 3.44e-15

    def close(self):
        self.closed = True


class StandInMeasure:
    """Puts chosen results into the record, section by section, and notes what it was given."""

    def __init__(self, results, capture_after=CAPTURE_AFTER, fail_at=None):
        self.results = results
        self.capture_after = capture_after
        self.fail_at = fail_at
        self.calls = []

    def __call__(self, bench, name, inputs, record):
        self.calls.append({"name": name, "inputs": inputs, "pace": bench.pace, "capture": bench.capture})
        bench.session.runs += 3
        bench.session.step_counts[name] = 100
        if name == self.fail_at:
            raise SimulationError(f"stand-in run of {name} did not converge")
        if name == "release":
            record["release"], record["release_slave"] = copy.deepcopy(self.results["release"]), copy.deepcopy(self.results["release_slave"])
        elif name.startswith("metastability"):
            edge = name.split()[1]
            record["metastability"][edge] = copy.deepcopy(self.results["metastability"][edge])
        else:
            record[name] = copy.deepcopy(self.results[name])
        if name == "tables":
            record["capture_after"]["tables"] = self.capture_after

    @property
    def made(self):
        return [call["name"] for call in self.calls]


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    StandInBench.made = []
    monkeypatch.setattr(benchmodule, "Bench", StandInBench)

    def install(results=None, **options):
        measure = StandInMeasure(results or complete_record(), **options)
        monkeypatch.setattr(job, "measure_section", measure)
        return measure
    return install


def stored(folder, record):
    path = store.write_record(folder, json.loads(json.dumps(record)))
    return path, path.read_bytes()


def run(folder, tmp_path, **options):
    return job.characterize(CELL, CORNER, out=folder, runs_folder=tmp_path / "runs", **options)


def test_fresh_record_is_kept_whole(stand_in, tmp_path, capsys):
    measure = stand_in()
    path, _ = stored(tmp_path / "out", complete_record())
    record = run(tmp_path / "out", tmp_path)
    print(capsys.readouterr().out)
    assert measure.made == [] and StandInBench.made == []
    job.check_record(record)
    assert json.loads(path.read_text()) == record


@pytest.mark.parametrize("edges", [("rise",), ("fall",), ("rise", "fall")])
def test_edited_setup_remakes_its_sweeps(stand_in, tmp_path, edges):
    measure = stand_in()
    edited = complete_record()
    for edge in edges:
        nudge(edited, f"setup_{edge}", lambda value: value + 2e-12)
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path)
    print(f"made again: {measure.made}")
    assert measure.made == [f"metastability {edge}" for edge in edges]
    for call, edge in zip(measure.calls, edges):
        assert call["inputs"]["setup"] == at_sweep(edited, f"setup_{edge}")
    assert [bench.closed for bench in StandInBench.made] == [True]
    job.check_record(record)


def test_setup_away_from_the_middle_remakes_nothing(stand_in, tmp_path):
    measure = stand_in()
    edited = complete_record()
    edited["constraints"]["setup_rise"]["values"][0][0] += 2e-12
    stored(tmp_path / "out", edited)
    run(tmp_path / "out", tmp_path)
    assert measure.made == []


@pytest.mark.parametrize("capture_after, made", [
    (CAPTURE_AFTER, ["tables", "capacitance"]),
    (2 * CAPTURE_AFTER, ["tables", "capacitance", "constraints"]),
])
def test_remade_tables_pass_their_capture_window_on(stand_in, tmp_path, capture_after, made):
    measure = stand_in(capture_after=capture_after)
    edited = complete_record()
    edited["hashes"]["tables"] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path)
    print(f"capture window {capture_after * 1e9:.0f} ns, made again: {measure.made}")
    assert measure.made == made
    if "constraints" in made:
        assert measure.calls[made.index("constraints")]["capture"] == capture_after
    assert record["capture_after"]["tables"] == capture_after
    job.check_record(record)


@pytest.mark.parametrize("group, made", [
    ("release", ["release"]),
    ("tables", ["tables", "capacitance"]),
    ("constraints", ["constraints"]),
    ("metastability", ["metastability rise", "metastability fall"]),
])
def test_changed_hash_remakes_every_section_of_its_group(stand_in, tmp_path, group, made):
    measure = stand_in()
    edited = complete_record()
    edited["hashes"][group] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path)
    print(f"{group}: made again {measure.made}")
    assert measure.made == made
    job.check_record(record)


def test_remade_constraints_pass_a_new_setup_to_the_sweeps(stand_in, tmp_path):
    results = complete_record()
    nudge(results, "setup_fall", lambda value: value + 3e-12)
    measure = stand_in(results)
    edited = complete_record()
    edited["hashes"]["constraints"] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path)
    assert measure.made == ["constraints", "metastability fall"]
    assert measure.calls[1]["inputs"]["setup"] == at_sweep(results, "setup_fall")
    job.check_record(record)


def test_remade_release_sets_the_pace_of_the_later_sections(stand_in, tmp_path):
    results = complete_record()
    results["release"]["tau"] = 150e-12
    measure = stand_in(results)
    edited = complete_record()
    edited["hashes"]["release"] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path)
    assert measure.made == list(job.ORDER)
    assert [call["pace"] for call in measure.calls] == [1.0] + [1.5] * 5
    job.check_record(record)


def test_missing_record_is_made_whole(stand_in, tmp_path):
    measure = stand_in()
    record = run(tmp_path / "out", tmp_path)
    assert measure.made == list(job.ORDER)
    assert record["runs"] == {**{name: 3 for name in job.ORDER}, "total": 18}
    assert record["readback"] == {"temperature": 25.0, "supply": 1.8, "load": 3.44e-15}
    job.check_record(record)


def test_other_netlist_remakes_every_section(stand_in, tmp_path):
    measure = stand_in()
    edited = complete_record()
    edited["netlist"] = "0" * 64
    stored(tmp_path / "out", edited)
    run(tmp_path / "out", tmp_path)
    assert measure.made == list(job.ORDER)


def test_only_one_sweep_keeps_the_other_when_it_is_fresh(stand_in, tmp_path):
    measure = stand_in()
    edited = complete_record()
    nudge(edited, "setup_rise", lambda value: value + 2e-12)
    nudge(edited, "setup_fall", lambda value: value + 2e-12)
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path, only=["metastability fall"])
    assert measure.made == ["metastability fall"]
    assert stale_of(record) == {"metastability rise": "its inputs changed: setup"}


def test_only_one_sweep_remakes_the_other_of_its_hash(stand_in, tmp_path):
    measure = stand_in()
    edited = complete_record()
    edited["hashes"]["metastability"] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path, only=["metastability fall"])
    print(f"made again: {measure.made}")

    # both sweeps share one hash, so writing it for one sweep alone would call the other fresh
    assert measure.made == ["metastability rise", "metastability fall"]
    job.check_record(record)


def test_only_the_tables_remake_the_capacitance_of_their_hash(stand_in, tmp_path):
    measure = stand_in()
    edited = complete_record()
    edited["hashes"]["tables"] = "0" * 64
    stored(tmp_path / "out", edited)
    record = run(tmp_path / "out", tmp_path, only=["tables"])
    assert measure.made == ["tables", "capacitance"]
    job.check_record(record)


def test_only_one_sweep_of_an_empty_record_measures_what_it_reads(stand_in, tmp_path):
    measure = stand_in()
    record = run(tmp_path / "out", tmp_path, only=["metastability rise"])
    assert measure.made == ["release", "tables", "constraints", "metastability rise"]
    assert stale_of(record) == {"capacitance": "not measured yet", "metastability fall": "not measured yet"}


def test_unknown_section_fails(stand_in, tmp_path):
    stand_in()
    with pytest.raises(job.JobError, match="metastability is not a section"):
        run(tmp_path / "out", tmp_path, only=["metastability"])


def test_garbled_record_fails_and_stays(stand_in, tmp_path):
    measure = stand_in()
    path = store.record_path(tmp_path / "out", CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_bytes(b'{"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": ')
    with pytest.raises(store.RecordError, match="not valid JSON"):
        run(tmp_path / "out", tmp_path)
    assert path.read_bytes() == b'{"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": '
    assert measure.made == [] and sorted(item.name for item in path.parent.iterdir()) == [path.name]


def test_grid_record_in_the_way_fails_and_stays(stand_in, tmp_path):
    stand_in()
    grid = {**complete_record(), "kind": "grid"}
    path, before = stored(tmp_path / "out", grid)
    with pytest.raises(store.RecordError, match="not the full record"):
        run(tmp_path / "out", tmp_path)
    assert path.read_bytes() == before


def test_failed_measure_leaves_the_old_record(stand_in, tmp_path):
    measure = stand_in(capture_after=2 * CAPTURE_AFTER, fail_at="constraints")
    edited = complete_record()
    edited["hashes"]["tables"] = "0" * 64
    path, before = stored(tmp_path / "out", edited)
    with pytest.raises(SimulationError, match="failed after 9 runs: stand-in run of constraints") as raised:
        run(tmp_path / "out", tmp_path)
    print(raised.value)
    assert measure.made == ["tables", "capacitance", "constraints"]
    assert path.read_bytes() == before
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]
    assert [bench.closed for bench in StandInBench.made] == [True]


def test_failed_measure_writes_no_record(stand_in, tmp_path):
    stand_in(fail_at="release")
    with pytest.raises(SimulationError):
        run(tmp_path / "out", tmp_path)
    assert not store.record_path(tmp_path / "out", CORNER, CELL).exists()


# job lists

def test_good_job_list_parses_in_order():
    jobs = job.read_jobs(CASES / "two_jobs.toml")
    assert jobs == [{"cell": CELL, "corner": "tt_025C_1v80", "sections": None},
                    {"cell": CELL, "corner": "ss_100C_1v60", "sections": ["metastability rise"]}]


@pytest.mark.parametrize("case, message", [
    ("absent.toml", r"job list .*absent\.toml is missing"),
    ("invalid_toml.toml", r"invalid_toml\.toml is not valid TOML"),
    ("unknown_top_key.toml", r"unknown_top_key\.toml has unknown keys: workers"),
    ("no_jobs.toml", r"no_jobs\.toml lists no \[\[job\]\]"),
    ("single_table.toml", r"single_table\.toml lists no \[\[job\]\]"),
    ("job_not_a_table.toml", r"job 1 of .*job_not_a_table\.toml is not a table"),
    ("no_corner.toml", r"job 2 of .*no_corner\.toml needs cell and corner"),
    ("unknown_entry_key.toml", r"job 2 of .*unknown_entry_key\.toml .*it has cell, corner, fresh"),
    ("unknown_cell.toml", r"job 2 of .*unknown_cell\.toml.*no cell 'sky130_fd_sc_hd__nocell_1'"),
    ("nokit_corner.toml", r"job 2 of .*nokit_corner\.toml.*no Liberty for nokit_025C_1v80"),
    ("unknown_corner.toml", r"job 2 of .*unknown_corner\.toml.*no Liberty for tt_999C_9v99"),
    ("duplicate_job.toml", r"job 2 of .*duplicate_job\.toml repeats sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80"),
    ("empty_sections.toml", r"job 2 of .*empty_sections\.toml: sections must be"),
    ("unknown_section.toml", r"job 2 of .*unknown_section\.toml: sections must be"),
    ("section_not_a_name.toml", r"job 2 of .*section_not_a_name\.toml: sections must be"),
    ("sections_not_a_list.toml", r"job 2 of .*sections_not_a_list\.toml: sections must be"),
])
def test_bad_job_list_fails(case, message):
    with pytest.raises(job.JobError, match=message) as raised:
        job.read_jobs(CASES / case)
    print(raised.value)


# run_job failures on stand-in commands

JOB = {"cell": CELL, "corner": CORNER, "sections": None}


def python(code):
    return [sys.executable, "-c", code]


def test_job_that_exits_names_its_code_and_message(tmp_path):
    code = "import sys; print('characterising'); print('oxsyncsheet characterize: some reason'); sys.exit(3)"
    outcome = job.run_job(JOB, tmp_path / "out", tmp_path / "runs", command=python(code))
    print(outcome)
    assert outcome["status"] == "failed"
    assert outcome["reason"] == "exit code 3: oxsyncsheet characterize: some reason"
    assert "oxsyncsheet characterize: some reason" in Path(outcome["log"]).read_text()


def test_job_that_exits_silently_says_so(tmp_path):
    outcome = job.run_job(JOB, tmp_path / "out", tmp_path / "runs", command=python("import sys; sys.exit(2)"))
    assert outcome["status"] == "failed" and outcome["reason"] == "exit code 2: no output"


def test_killed_job_fails_without_a_record(tmp_path):
    code = "import os, signal; print('characterising', flush=True); os.kill(os.getpid(), signal.SIGKILL)"
    outcome = job.run_job(JOB, tmp_path / "out", tmp_path / "runs", command=python(code))
    print(outcome)
    assert outcome["status"] == "failed" and outcome["reason"] == "the job's process was killed by signal 9"
    assert not store.record_path(tmp_path / "out", CORNER, CELL).exists()


# write half a record by the project's atomic write and die before the rename
HALF_WRITE = """
import os, signal, sys
from oxsyncsheet import store
os.replace = lambda *names: os.kill(os.getpid(), signal.SIGKILL)
text = open(sys.argv[1]).read()
store.atomic_write(sys.argv[2], text[:len(text) // 2])
"""


@pytest.mark.parametrize("old", [False, True])
def test_job_killed_while_writing_leaves_no_record(tmp_path, old):
    out = tmp_path / "out"
    target = store.record_path(out, CORNER, CELL)
    before = None
    if old:
        _, before = stored(out, complete_record())
    target.parent.mkdir(parents=True, exist_ok=True)
    source = tmp_path / "whole.json"
    source.write_text(json.dumps(complete_record(), indent=1))
    outcome = job.run_job(JOB, out, tmp_path / "runs", command=python(HALF_WRITE) + [str(source), str(target)])
    left = sorted(item.name for item in target.parent.iterdir())
    print(f"{outcome['reason']}; left in {target.parent}: {left}")
    assert outcome["status"] == "failed" and outcome["reason"] == "the job's process was killed by signal 9"

    # the half record stays in a hidden temporary file beside the target
    temporary = [name for name in left if name != target.name]
    assert len(temporary) == 1 and temporary[0].startswith(f".{target.name}.")
    assert (target.parent / temporary[0]).stat().st_size == source.stat().st_size // 2
    if old:
        assert target.read_bytes() == before
        store.read_record(target)
    else:
        assert not target.exists()
        with pytest.raises(store.RecordError, match="missing"):
            store.read_record(target)


def test_job_that_exits_cleanly_without_a_record_fails(tmp_path):
    outcome = job.run_job(JOB, tmp_path / "out", tmp_path / "runs", command=python("print('characterising')"))
    print(outcome)
    assert outcome["status"] == "failed" and "missing" in outcome["reason"]


def test_job_that_writes_a_record_is_measured(tmp_path):
    out = tmp_path / "out"
    record = complete_record()
    code = "import json, sys; from oxsyncsheet import store; store.write_record(sys.argv[1], json.load(open(sys.argv[2])))"
    source = tmp_path / "whole.json"
    source.write_text(json.dumps(record))
    outcome = job.run_job(JOB, out, tmp_path / "runs", command=python(code) + [str(out), str(source)])
    assert outcome["status"] == "measured" and outcome["runs"] == record["runs"]["total"] == 5914
    assert outcome["record"] == str(store.record_path(out, CORNER, CELL))


def test_job_command_names_the_sections():
    command = job.job_command({"cell": CELL, "corner": CORNER, "sections": ["release", "tables"]}, "out", "runs")
    assert command[1:] == ["-m", "oxsyncsheet", "characterize", "--cell", CELL, "--corner", CORNER,
                           "--out", "out", "--runs", "runs", "--sections", "release", "tables"]
    assert "--sections" not in job.job_command(JOB, "out", "runs")


# the batch report

MEASURED = {"cell": CELL, "corner": "tt_025C_1v80", "seconds": 12.3, "log": "runs/a/job.log", "status": "measured",
            "reason": None, "runs": 50, "record": "out/a.json"}
FAILED = {"cell": CELL, "corner": "ss_100C_1v60", "seconds": 4.0, "log": "runs/b/job.log", "status": "failed",
          "reason": "exit code 3: oxsyncsheet characterize: some reason"}


@pytest.mark.parametrize("outcomes", [[MEASURED, FAILED], [FAILED, MEASURED]])
def test_report_names_the_failed_job(outcomes):
    stream = io.StringIO()
    assert job.report(outcomes, stream=stream) is False
    text = stream.getvalue()
    print(text)
    assert "1 of 2 jobs measured" in text
    assert ("failed: sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60: exit code 3: oxsyncsheet characterize: some reason "
            "(log runs/b/job.log)") in text
    assert "at tt_025C_1v80: 50 runs, 12 s, measured" in text
    assert "tt_025C_1v80: " not in text.split("jobs measured")[1]


def test_report_of_measured_jobs_passes():
    stream = io.StringIO()
    assert job.report([MEASURED, {**MEASURED, "corner": "ss_100C_1v60"}], stream=stream) is True
    assert "2 of 2 jobs measured" in stream.getvalue() and "failed" not in stream.getvalue()


def test_report_of_no_jobs_fails():
    stream = io.StringIO()
    assert not job.report([], stream=stream)


# records and futures of an odd shape

def test_record_without_capture_window_is_stale_not_a_crash():
    record = complete_record()
    del record["capture_after"]
    stale = stale_of(record)
    print(stale)
    assert stale == {"constraints": "its inputs changed: capture"}


def test_record_without_slave_release_is_missing_its_release():
    record = complete_record()
    del record["release_slave"]
    stale = stale_of(record)
    print(stale)
    assert stale["release"] == "not measured yet"


class LostFuture:
    def result(self):
        raise RuntimeError("worker tcp://127.0.0.1:1 died")


def test_lost_dask_worker_fails_its_job_only(tmp_path):
    outcome = job.collect(LostFuture(), JOB, tmp_path)
    print(outcome)
    assert outcome["status"] == "failed" and outcome["corner"] == JOB["corner"]
    assert "RuntimeError: worker tcp://127.0.0.1:1 died" in outcome["reason"]
    stream = io.StringIO()
    assert job.report([outcome, MEASURED], stream=stream) is False


def test_shared_index_tables_are_stale():
    print("a record whose constraint tables share one index, as before the refinement")
    record = complete_record()
    limits = record["constraints"]
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        limits["index_clock_slew"], limits["index_data_slew"] = limits[name]["index_clock_slew"], limits[name]["index_data_slew"]
        limits[name] = limits[name]["values"]
    with pytest.raises(characterize.StaleRecord, match="one shared index"):
        job.check_record(record)
