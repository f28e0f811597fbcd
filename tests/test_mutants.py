# Listed mutants

import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LISTED = ROOT / "tests" / "cases" / "mutants.toml"
LIMIT = 300

# load the helpers of the mutant script
spec = importlib.util.spec_from_file_location("mutants", ROOT / "tools" / "mutants.py")
mutants = importlib.util.module_from_spec(spec)
sys.modules.setdefault("mutants", mutants)
spec.loader.exec_module(mutants)

with open(LISTED, "rb") as handle:
    ENTRIES = tomllib.load(handle).get("mutant", [])


def entry_id(raw):
    if isinstance(raw, dict):
        return f"{Path(str(raw.get('file', 'unnamed'))).name}:{raw.get('line', '?')}"
    return "garbled"


@pytest.mark.parametrize("index", range(len(ENTRIES)), ids=[entry_id(raw) for raw in ENTRIES])
def test_listed_mutant_is_killed(index, tmp_path):
    try:
        mutant = mutants.read_entry(ENTRIES[index], index)
    except mutants.MutantError as error:
        pytest.fail(f"{LISTED.name}: {error}", pytrace=False)

    # apply the mutant to a copy of src
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    try:
        mutants.apply_to_tree(tmp_path, mutant)
    except mutants.MutantError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"{mutant.label}: {mutant.old} → {mutant.new} ({mutant.what})")

    # check the named tests before running them
    if not mutant.tests:
        pytest.fail(f"{mutant.label}: no test is named for this mutant ({mutant.what})", pytrace=False)
    absent = [test for test in mutant.tests if not (ROOT / test.split("::")[0]).exists()]
    if absent:
        pytest.fail(f"{mutant.label}: the named tests {', '.join(absent)} do not exist", pytrace=False)

    # run the named tests on the mutated copy
    print(f"running {' '.join(mutant.tests)} on the mutated copy")
    status, failure, output, seconds = mutants.run_tests(ROOT, tmp_path / "src", list(mutant.tests), LIMIT)
    print(f"{status} in {seconds:.1f} s, {failure or 'no test failed'}")
    assert status == "killed", f"{mutant.label} {status} the tests {', '.join(mutant.tests)}\n{output[-3000:]}"


def test_apply_changes_that_occurrence_only(tmp_path):
    source = tmp_path / "src" / "sample.py"
    source.parent.mkdir()
    source.write_text("total = first + second\ntotal = first + second + third\n")

    # listed mutant, found by its text on the line
    listed = mutants.Mutant("src/sample.py", 2, None, "second + third", "second - third", label="sample")
    mutants.apply_to_tree(tmp_path, listed)
    assert source.read_text() == "total = first + second\ntotal = first + second - third\n"

    # enumerated mutant, found by its column
    enumerated = mutants.Mutant("src/sample.py", 2, 14, "+", "-")
    mutants.apply_to_tree(tmp_path, enumerated)
    assert source.read_text() == "total = first + second\ntotal = first - second - third\n"


def test_absent_or_repeated_text_fails(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("total = first + second\nlast = total[-1] + total[-1]\n")
    for old, match in (("third", "0 occurrences"), ("total[-1]", "2 occurrences")):
        mutant = mutants.Mutant("sample.py", 2, None, old, "x", label="entry 7 (sample.py:2)")
        print(f"applying {old} to line 2")
        with pytest.raises(mutants.MutantError, match=rf"entry 7 \(sample.py:2\).*{match}"):
            mutants.apply_to_tree(tmp_path, mutant)
    with pytest.raises(mutants.MutantError, match="has no line 9"):
        mutants.apply_to_tree(tmp_path, mutants.Mutant("sample.py", 9, None, "total", "x", label="entry 1"))
    assert source.read_text() == "total = first + second\nlast = total[-1] + total[-1]\n"


def test_garbled_entry_is_named(tmp_path):
    entry = {"file": "src/oxsyncsheet/fit.py", "line": 92, "old": "[-1]", "new": "[0]", "tests": []}
    with pytest.raises(mutants.MutantError, match=r"entry 3 \(src/oxsyncsheet/fit.py:92\) has no what"):
        mutants.read_entry(entry, 2)
    with pytest.raises(mutants.MutantError, match=r"entry 3: line must be of type int"):
        mutants.read_entry({**entry, "what": "deepest", "line": "92"}, 2)

    # the same through a list file
    listed = tmp_path / "mutants.toml"
    listed.write_text('[[mutant]]\nfile = "src/oxsyncsheet/fit.py"\nline = 92\nold = "[-1]"\nnew = "[0]"\ntests = []\n')
    with pytest.raises(mutants.MutantError, match=r"entry 1 \(src/oxsyncsheet/fit.py:92\) has no what"):
        mutants.read_list(listed)


def test_enumeration_skips_strings_and_comments():
    text = 'total = f"{first - second}" + "third < fourth"  # fifth * sixth\nlast = -total[-1]\n'
    found = [(mutant.line, mutant.column, mutant.old, mutant.new) for mutant in mutants.enumerate_text("sample.py", text)]
    assert found == [(1, 28, "+", "-"), (2, 7, "-", ""), (2, 13, "[-1]", "[0]")]


def git(folder, *arguments):
    # give the identity on the command line, because HOME can be empty
    identity = ["-c", "user.name=test", "-c", "user.email=test@localhost", "-c", "commit.gpgsign=false"]
    command = ["git", *identity, *arguments]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


def test_copy_is_a_repository_at_the_tree_commit(tmp_path):
    tree = tmp_path / "tree"
    (tree / "src").mkdir(parents=True)
    (tree / "src" / "sample.py").write_text("total = first + second\n")

    # make a repository of one commit, with a .venv and a build beside it
    git(tree, "init", "-q")
    git(tree, "add", "src")
    git(tree, "commit", "-q", "-m", "sample")
    for part in (".venv", "build"):
        (tree / part).mkdir()
        (tree / part / "left_out.txt").write_text("left out\n")

    # copy it and ask git in the copy
    copy = tmp_path / "copy"
    commit = mutants.copy_tree(tree, copy)
    print(f"copied {tree} at commit {commit}")
    assert commit == git(tree, "rev-parse", "HEAD")
    assert git(copy, "rev-parse", "HEAD") == commit
    assert (copy / "src" / "sample.py").read_text() == "total = first + second\n"
    assert not (copy / ".venv").exists() and not (copy / "build").exists()


def test_tree_without_git_is_refused(tmp_path):
    tree = tmp_path / "tree"
    (tree / "src").mkdir(parents=True)
    (tree / "src" / "sample.py").write_text("total = first + second\n")
    print("copying a tree without .git")
    with pytest.raises(mutants.MutantError, match=r"has no \.git folder, so it is not a git repository"):
        mutants.copy_tree(tree, tmp_path / "copy")
    assert not (tmp_path / "copy").exists()


def test_run_killed_by_a_signal_is_an_error(tmp_path, capsys):
    (tmp_path / "test_stand_in.py").write_text(
        "import os\nimport signal\n\n\ndef test_kill_itself():\n    os.kill(os.getpid(), signal.SIGKILL)\n")

    # run a test process that kills itself
    status, failure, output, seconds = mutants.run_tests(tmp_path, tmp_path, ["test_stand_in.py"], 60)
    print(f"{status} in {seconds:.1f} s, {failure}")
    assert (status, failure) == ("error", "killed by signal 9")

    # report it beside a killed mutant
    sample = {"file": "src/sample.py", "old": "+", "new": "-", "source": "total = first + second"}
    results = [{**sample, "line": 1, "status": "killed", "failure": "tests/test_sample.py::test_total"},
               {**sample, "line": 2, "status": status, "failure": failure}]
    counts = mutants.report(results, None)
    shown = capsys.readouterr().out
    assert counts["error"] == 1 and counts["total"] == 2
    assert "(score 1 of 2)" in shown
    assert "error src/sample.py:2 +: killed by signal 9" in shown
