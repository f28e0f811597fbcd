# MTBF command and its input file
import math
import re
import shutil
from pathlib import Path

import pytest

from oxsyncsheet import cli, mtbf, mtbftable
from test_mtbf import CELL, hand_chain_years, write_library

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "mtbf_example.toml"
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
LIBRARY = str(ROOT / "lib" / "oxsyncsheet__{corner}.lib")

DOMAIN = """
[[domain]]
name = "core"
clock_mhz = 200.0
data_mhz = 20.0
chains = 16
stages = 2
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
"""


def write(tmp_path, text):
    path = tmp_path / "chip.toml"
    path.write_text(text)
    return path


@pytest.fixture
def stated(tmp_path):
    """The test library of test_mtbf as the tt_025C_1v80 library of a folder, given as a --library pattern."""
    write_library(tmp_path / "tt_025C_1v80.lib")
    return str(tmp_path / "{corner}.lib")


def command(capsys, *argv):
    code = cli.main(["mtbf", *map(str, argv)])
    out, err = capsys.readouterr()
    return code, out, err


# the example

def test_example_table(capsys):
    print(f"running oxsyncsheet mtbf on {EXAMPLE.name}")
    code, out, err = command(capsys, EXAMPLE, "--library", LIBRARY)
    assert code == 0, err
    for name in ("core", "phy", "spi", "rtc", "chip"):
        assert re.search(rf"^{name}\s", out, re.M), name
    assert "traditional" in out and "fleet of 10000 products" in out
    assert "Stage figures, read from" in out


def test_document_shows_the_example_as_printed(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "doc" / "mtbf.rst").read_text()
    example = text[text.index("\nExample\n"):]
    block = example[example.index(".. code-block:: text\n\n") + len(".. code-block:: text\n\n"):]
    lines = []
    for line in block.splitlines():
        if line and not line.startswith("   "):
            break
        lines.append(line[3:])
    shown = "\n".join(lines).strip() + "\n"
    print("comparing the example table of doc/mtbf.rst with a fresh run on lib/")
    assert shown == mtbftable.run(EXAMPLE, "lib/oxsyncsheet__{corner}.lib"), "rewrite the example of doc/mtbf.rst with make mtbf"


def test_example_core_domain_matches_the_chain_by_hand(stated):
    chip = mtbftable.read_input(EXAMPLE)
    result = mtbftable.evaluate(chip, mtbftable.load_stages(chip, stated))
    core = next(row for row in result["rows"] if row["domain"]["name"] == "core")
    assert core["domain"]["clock_hz"] == 200e6 and core["domain"]["data_hz"] == 20e6 and core["domain"]["stages"] == 2

    # one chain by hand in test_mtbf, over 16 chains
    expected = hand_chain_years()[2]
    print(f"core: chain {10 ** core['chain'].log10_years:.4e} years against {expected:.4e}, "
          f"domain {10 ** core['figure'].log10_years:.4e}")
    assert core["chain"].log10_years == pytest.approx(math.log10(expected), abs=1e-9)
    assert core["figure"].log10_years == pytest.approx(math.log10(expected / 16), abs=1e-9)


def stage_rows(text):
    """The stage table's rows, split on its columns."""
    block = text[text.index("Stage figures"):].split("\n\n")[1].splitlines()
    return [line.split() for line in block if line.startswith(CELL)]


def test_stage_table_shows_each_figure(tmp_path):
    # rise takes the fitted tau and fall the slave's
    write_library(tmp_path / "tt_025C_1v80.lib", tau_rise="0.0752", mtbf_tau_rise="0.0752",
                  release_tau_slave="0.074", mtbf_tau_fall="0.074")
    rows = stage_rows(mtbftable.run(EXAMPLE, str(tmp_path / "{corner}.lib")))
    for row in rows:
        print(" ".join(row))
    assert rows == [
        [CELL, "tt_025C_1v80", "rise", "75.20", "60.30", "73.10", "74.00", "75.20", "9.500", "369.7", "71.9"],
        [CELL, "tt_025C_1v80", "fall", "70.50", "55.20", "73.10", "74.00", "74.00", "12.000", "376.9", "126.7"],
    ]


def test_stage_table_of_a_cell_without_a_slave(stated):
    chip = mtbftable.read_input(EXAMPLE)
    stages = mtbftable.load_stages(chip, stated)
    for key, stage in stages.items():
        stages[key] = mtbf.Stage(stage.cell, stage.corner, rise=mtbf.Edge(**{**stage.rise.__dict__, "release_slave": None}),
                                 fall=mtbf.Edge(**{**stage.fall.__dict__, "release_slave": None}))
    rows = stage_rows(mtbftable.render(chip, mtbftable.evaluate(chip, stages), stated))
    print(rows)
    assert [row[6] for row in rows] == ["none", "none"]
    assert [row[7] for row in rows] == ["73.10", "73.10"]


def test_example_chip_is_the_sum_of_its_domains():
    chip = mtbftable.read_input(EXAMPLE)
    result = mtbftable.evaluate(chip, mtbftable.load_stages(chip, LIBRARY))
    # the slow domains lie far past a float, so sum the rates relative to the worst domain
    logs = [row["figure"].log10_years for row in result["rows"]]
    least = min(logs)
    expected = least - math.log10(sum(10 ** (least - value) for value in logs))
    worst = min(row["chain"].log10_years for row in result["rows"])
    chains = sum(row["domain"]["chains"] for row in result["rows"])
    print(f"chip {result['chip'].log10_years:.4f} against {expected:.4f} in log10 years")
    assert result["chip"].log10_years == pytest.approx(expected, abs=1e-9)
    assert result["chip"].traditional_log10_years == pytest.approx(worst - math.log10(chains), abs=1e-9)
    assert result["fleet"].log10_years == pytest.approx(result["chip"].log10_years - math.log10(2 * 10000), abs=1e-9)


def test_least_stages_meet_the_share(tmp_path):
    chip = mtbftable.read_input(EXAMPLE)
    result = mtbftable.evaluate(chip, mtbftable.load_stages(chip, LIBRARY))
    share = math.log10(chip["target_years"] * len(chip["domains"]))
    for row in result["rows"]:
        domain, least = row["domain"], row["least"]
        assert least is not None
        figures = [mtbf.domain("d", [(mtbf.chain("d", domain["clock_hz"], domain["data_hz"], stages, row["stage"]), domain["chains"])])
                   for stages in (least - 1, least) if stages >= 1]
        print(f"{domain['name']}: least stages {least}, {figures[-1].log10_years:.2f} against {share:.2f} in log10 years")
        assert figures[-1].log10_years >= share
        if least > 1:
            assert figures[0].log10_years < share
    assert result["at_least"].log10_years >= math.log10(chip["target_years"])


# bad input

def test_missing_input_fails(tmp_path, capsys):
    code, _, err = command(capsys, tmp_path / "none.toml", "--library", LIBRARY)
    assert code == 1 and "is missing" in err


def test_garbled_input_fails(tmp_path, capsys):
    path = write(tmp_path, "target_years = 1000\n[[domain]\nname = 'core'\n")
    code, _, err = command(capsys, path, "--library", LIBRARY)
    print(err.strip())
    assert code == 1 and "is not valid TOML" in err


@pytest.mark.parametrize("text, message", [
    ("target_years = 1000\n", "has no domain"),
    (DOMAIN, "has no target_years"),
    ("target_years = 1000\ndomain = []\n", "lists no"),
    ("target_years = 0\n" + DOMAIN, "target_years = 0.0"),
    ("target_years = 1000\ntarget = 5\n" + DOMAIN, "unknown keys target"),
    ("target_years = 1000\n" + DOMAIN.replace("clock_mhz", "clock"), "unknown keys clock"),
    ("target_years = 1000\n" + DOMAIN.replace('data_mhz = 20.0\n', ''), "has no data_mhz"),
    ("target_years = 1000\n" + DOMAIN.replace("chains = 16", "chains = 16.5"), "domain 'core' gives chains = 16.5"),
    ("target_years = 1000\n" + DOMAIN.replace("clock_mhz = 200.0", 'clock_mhz = "200"'), "domain 'core' gives clock_mhz"),
    ("target_years = 1000\n" + DOMAIN + DOMAIN, "names domain core more than once"),
    ("target_years = 1000\n[product]\nchips = 2\n" + DOMAIN, r"\[product\] has no products"),
])
def test_bad_file_is_refused(tmp_path, capsys, text, message):
    code, _, err = command(capsys, write(tmp_path, text), "--library", LIBRARY)
    print(err.strip())
    assert code == 1 and re.search(message, err), err


@pytest.mark.parametrize("field, value, message", [
    ("clock_mhz = 200.0", "clock_mhz = 0.0", "domain 'core': the clock rate"),
    ("data_mhz = 20.0", "data_mhz = -1.0", "domain 'core': the data toggle rate"),
    ("chains = 16", "chains = 0", "domain 'core': .*below one"),
    ("stages = 2", "stages = 0", "domain 'core': the number of stages"),
    ("clock_mhz = 200.0", "clock_mhz = 2400.0", "domain 'core': the resolution slack"),
])
def test_refused_domain_is_named(tmp_path, capsys, stated, field, value, message):
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN.replace(field, value)), "--library", stated)
    print(err.strip())
    assert code == 1 and re.search(message, err), err


def test_slack_of_one_edge_below_zero_is_refused(tmp_path, capsys, stated):
    # 2.1 GHz leaves 34.6 ps for rising data and -27.4 ps for falling data
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN.replace("clock_mhz = 200.0", "clock_mhz = 2100.0")),
                           "--library", stated)
    print(err.strip())
    assert code == 1 and "slack for fall data is -27.4 ps" in err


def test_missing_library_fails(tmp_path, capsys):
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN), "--library", str(tmp_path / "{corner}.lib"))
    assert code == 1 and "missing" in err


def test_library_of_another_corner_is_refused(tmp_path, capsys):
    shutil.copy(COMMITTED, tmp_path / "tt_100C_1v80.lib")
    text = "target_years = 1000\n" + DOMAIN.replace("tt_025C_1v80", "tt_100C_1v80")
    code, _, err = command(capsys, write(tmp_path, text), "--library", str(tmp_path / "{corner}.lib"))
    print(err.strip())
    assert code == 1 and "not oxsyncsheet__tt_100C_1v80" in err


@pytest.mark.parametrize("name", ["mtbf_tau_rise", "mtbf_tw_fall", "release_tau_master", "release_tau_slave"])
def test_library_without_a_model_figure_fails(tmp_path, capsys, name):
    write_library(tmp_path / "tt_025C_1v80.lib", drop=name)
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN), "--library", str(tmp_path / "{corner}.lib"))
    print(err.strip())
    assert code == 1 and f"metastability_{name}" in err and "tt_025C_1v80.lib" in err


def test_library_with_an_inconsistent_tau_mtbf_fails(tmp_path, capsys):
    # the fitted tau of falling data, as the rule before the release taus gave
    write_library(tmp_path / "tt_025C_1v80.lib", mtbf_tau_fall="0.0705")
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN), "--library", str(tmp_path / "{corner}.lib"))
    print(err.strip())
    assert code == 1 and "metastability_mtbf_tau_fall is 70.5 ps" in err and CELL in err


def test_unknown_cell_fails(tmp_path, capsys):
    code, _, err = command(capsys, write(tmp_path, "target_years = 1000\n" + DOMAIN.replace("sky130_fd_sc_hd__dfxtp_1", "nocell")),
                           "--library", LIBRARY)
    assert code == 1 and "nocell" in err
