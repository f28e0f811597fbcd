# Batches of jobs on a Dask cluster and on the local pool
import os
import time
from pathlib import Path

import pytest

from oxsyncsheet import cells, characterize, job, kit, store

pytestmark = pytest.mark.flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "jobs"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_cluster_and_local_pool_measure_the_same_release(tmp_path, monkeypatch):
    # fail rather than skip when Dask is missing, since the batch command offers it
    from dask.distributed import LocalCluster

    # start the workers in the tree with the package on their path, since each job finds its netlist from there
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join(filter(None, [str(ROOT / "src"), os.environ.get("PYTHONPATH")])))
    jobs = job.read_jobs(CASES / "release_two_corners.toml")
    corners = [entry["corner"] for entry in jobs]

    started = time.monotonic()
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        print(f"Dask scheduler at {cluster.scheduler_address}", flush=True)
        on_cluster = job.batch(jobs, tmp_path / "cluster", tmp_path / "cluster_runs", scheduler=cluster.scheduler_address)
    cluster_seconds = time.monotonic() - started
    assert job.report(on_cluster)

    started = time.monotonic()
    on_pool = job.batch(jobs, tmp_path / "pool", tmp_path / "pool_runs", workers=2)
    pool_seconds = time.monotonic() - started
    assert job.report(on_pool)
    print(f"cluster {cluster_seconds:.1f} s, local pool {pool_seconds:.1f} s")

    # compare the two records of each operating point
    netlist_hash = kit.file_hash(kit.netlist(CELL))
    hashes = job.record_hashes(cells.cell(CELL), netlist_hash, kit.netlist(CELL))
    for outcomes in (on_cluster, on_pool):
        assert [(outcome["cell"], outcome["corner"], outcome["status"]) for outcome in outcomes] == [(CELL, corner, "measured") for corner in corners]
    for corner in corners:
        records = [store.read_record(store.record_path(tmp_path / folder, corner, CELL)) for folder in ("cluster", "pool")]
        for record in records:
            stale = job.stale_sections(record, hashes, netlist_hash)
            assert "release" not in stale and set(stale) == set(job.ORDER) - {"release"}
            assert record["release"]["tau"] > 0 and record["release_slave"]["tau"] > 0
        print(f"{corner}: release tau {records[0]['release']['tau'] * 1e12:.3f} ps, "
              f"slave {records[0]['release_slave']['tau'] * 1e12:.3f} ps, {records[0]['runs']['total']} runs")
        assert records[0]["release"] == records[1]["release"]
        assert records[0]["release_slave"] == records[1]["release_slave"]
        assert records[0]["runs"] == records[1]["runs"]
