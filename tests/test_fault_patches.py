# Deliberate fault patches

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TAU = 70e-12
TW = 30e-12
TCO = 300e-12

PROBE = """
import json, sys
from oxsyncsheet.fit import fit_edge
print(fit_edge(json.load(sys.stdin)).tau)
"""


def test_log10_patch_inflates_tau(tmp_path):
    # apply the patch to a copy of src
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(
        ["patch", "-p1", "--input", str(ROOT / "tests" / "faults" / "fit_log10.patch")],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert patch.returncode == 0, patch.stdout + patch.stderr

    # fit the same synthetic sweep as the fit tests with the patched copy
    sweep = 10.0 ** (-10 - np.arange(29) / 4)
    textra = TAU / 2 * np.log1p((TW / sweep) ** 2)
    points = [{"tdc": t, "master": TCO + x} for t, x in zip(sweep.tolist(), textra.tolist())]
    edge = {"reference": {"tdc": sweep[0], "time": points[0]["master"]}, "points": points}
    probe = subprocess.run(
        [sys.executable, "-c", PROBE],
        input=json.dumps(edge), cwd=tmp_path, capture_output=True, text=True,
        env={**os.environ, "PYTHONPATH": str(tmp_path / "src")},
    )
    assert probe.returncode == 0, probe.stderr

    assert float(probe.stdout) / TAU == pytest.approx(np.log(10), rel=0.01, abs=0)
