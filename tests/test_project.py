# Project layout, CI sample and pending list
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# checks that measure accuracy, which must never stand in the pending list
ACCURACY = re.compile(r":(arcs|reference|rebuilt)\b|(:spec:|^misses:)(holdout|tau_agreement|vt_|mtbf_margin)|median|unseen|timed_path", re.I)

# the figures of the project's own benches that judge accuracy, which no spec row may judge as a stretch goal
ACCURACY_FIGURES = re.compile(r"\.(vt_error_ratio|vt_textra_error_ratio|holdout_error_ratio|tau_ratio|mtbf_margin_ps)$")


def test_replay_runs_the_tree_it_stands_in():
    print("starting the replay without signoff's environment")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = "src"
    done = subprocess.run([sys.executable, "-m", "oxsyncsheet", "replay", "--cell", "sky130_fd_sc_hd__dfxtp_1"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    loaded = re.search(r"loaded oxsyncsheet from (\S+)", done.stdout)
    assert loaded, done.stdout + done.stderr
    assert Path(loaded[1]) == ROOT / "src" / "oxsyncsheet"
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_sample_fits_the_budget():
    with open(ROOT / "ci" / "sample.toml", "rb") as handle:
        sample = tomllib.load(handle)
    jobs = [entry["runs"] for entry in sample["record"] + sample.get("patch", [])]
    cores = sample["cores"]

    # the jobs run side by side, so the longest one and the share of each core both bound the wall time
    seconds = max(max(jobs), sum(jobs) / cores) * sample["seconds_per_run"]
    print(f"CI sample: {sum(jobs)} runs in {len(jobs)} jobs on {cores} cores, about {seconds:.0f} s against {sample['budget_seconds']} s")
    assert min(jobs) > 0 and sample["seconds_per_run"] > 0
    assert seconds <= sample["budget_seconds"] or listed_miss("ci_sample_budget")


def listed_miss(name):
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return any(row.startswith(f"misses:{name} ") for row in rows)


def test_sample_counts_match_the_committed_records():
    import json
    with open(ROOT / "ci" / "sample.toml", "rb") as handle:
        sample = tomllib.load(handle)
    for entry in sample["record"]:
        record = json.loads((ROOT / "results" / entry["corner"] / f"{entry['cell']}.json").read_text())
        assert record["runs"]["total"] == entry["runs"], entry["cell"]

    # a patch's count is the sum of its committed grid records'
    from oxsyncsheet import kit
    for entry in sample.get("patch", []):
        total = 0
        for vdd in entry["supplies"]:
            for temp in entry["temps"]:
                name = kit.corner_name(entry["process"], temp, vdd)
                record = json.loads((ROOT / "results" / "grid" / name / f"{entry['cell']}.json").read_text())
                print(f"{name}: {record['runs']['total']} runs, {record['status']}")
                total += record["runs"]["total"]
        assert total == entry["runs"], entry["cell"]


def test_no_accuracy_check_is_pending():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    standing = [row for row in rows if ACCURACY.search(row)]
    assert not standing, f"accuracy checks may not be pending: {standing}"


@pytest.mark.parametrize("row", ["oxsyncsheet:arcs:sky130_fd_sc_hd__dfxtp_1", "oxsyncsheet:spec:holdout_dfxtp_1",
                                 "oxsyncsheet:reference", "scaling:unseen_points", "oxsyncsheet:spec:vt_middle_dfxtp_1",
                                 "oxsyncsheet:spec:mtbf_margin_dfxtp_1", "misses:vt_middle_ss_dfxtp_1"])
def test_accuracy_pattern_catches(row):
    assert ACCURACY.search(row)


@pytest.mark.parametrize("row", ["scaling:sky130_fd_sc_hd__dfxtp_1/interval_tt_1v40_1v60_000C_025C", "misses:paper_table5_clock_a"])
def test_accuracy_pattern_passes_rows_that_judge_nothing(row):
    # an interval that is not served stands on the list with its error, as a cell or corner that is not served does
    assert not ACCURACY.search(row)


def accuracy_stretch_rows(specs):
    return [spec["name"] for spec in specs if spec.get("stretch") and ACCURACY_FIGURES.search(spec.get("figure", ""))]


def test_no_accuracy_figure_is_judged_by_a_stretch_row():
    specs = []
    for name in ("oxsyncsheet.toml", "oxsyncsheet.limits.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    assert specs and not accuracy_stretch_rows(specs)


@pytest.mark.parametrize("figure, caught", [("vt_dfxtp_1.vt_textra_error_ratio", True), ("meta_dfxtp_1.holdout_error_ratio", True),
                                            ("meta_dfxtp_1.mtbf_margin_ps", True), ("meta_dfxtp_1.runs", False)])
def test_stretch_check_catches_an_accuracy_figure(figure, caught):
    rows = accuracy_stretch_rows([{"name": "row", "figure": figure, "stretch": True}, {"name": "kept", "figure": figure}])
    assert rows == (["row"] if caught else [])


def test_pending_keeps_built_parts_out():
    rows = (ROOT / "signoff" / "pending").read_text()
    assert "fault:fit_log10" not in rows
    for row in ("mtbf:", "fault:mtbf_worst_over_m", "fault:mtbf_min_max_swap"):
        assert row not in rows, row
