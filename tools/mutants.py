# Mutant draw on the unit tests
"""Apply single-operator mutants to a copy of the tree and run the unit tests on each.

    .venv/bin/python tools/mutants.py --draw 30 --seed 2026 [--tree PATH] [--jobs 2] [--out FILE]
    .venv/bin/python tools/mutants.py --listed tests/cases/mutants.toml [--tree PATH] [--out FILE]
"""
import argparse
import concurrent.futures
import dataclasses
import io
import json
import keyword
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import tokenize
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FILES = (
    "src/oxsyncsheet/fit.py",
    "src/oxsyncsheet/replay.py",
    "src/oxsyncsheet/write/liberty.py",
    "src/oxsyncsheet/measure/metastability.py",
    "src/oxsyncsheet/measure/release.py",
    "src/oxsyncsheet/measure/constraints.py",
)

# operator swaps
OPERATORS = {"+": "-", "-": "+", "*": "/", "/": "*", "<": "<=", "<=": "<", ">": ">=", ">=": ">", "==": "!=", "!=": "=="}
NAMES = {"min": "max", "max": "min", "True": "False", "False": "True", "and": "or", "or": "and",
         "argmin": "argmax", "argmax": "argmin"}
ATTRIBUTES = {"log": "log10", "log10": "log"}
SUBSCRIPTS = {"[-1]": "[0]", "[0]": "[-1]"}

OPERATOR_HELP = """\
operators:
  arithmetic   + <-> -, * <-> / (binary only)
  comparison   < <-> <=, > <-> >=, == <-> !=
  names        min <-> max, True <-> False, and <-> or, argmin <-> argmax
  attribute    .log <-> .log10 (as in np.log and math.log)
  subscript    [-1] <-> [0]
  unary minus  removed (except the one in a [-1] subscript)

Nothing inside a string, an f-string or a comment is mutated. Every run uses
-m "not flow" -x and leaves out the record freshness test, which fails for
any change to the sources, and tests/test_mutants.py, which applies mutants
itself. A mutant that runs longer than 10 times the clean run is counted as
killed and shown as a timeout. A run that ends with neither a pass nor a
failed test (a wrong test path, no test at all, or a signal) is an error. It
lowers the score like a survivor and is listed with its exit.

The tree must be a git repository, because some unit tests name its commit.
Each copy takes the tree's .git along and leaves out .venv and build.
"""

FRESHNESS = "tests/test_records.py::test_committed_record_is_fresh"
OWN_TEST = "tests/test_mutants.py"
LIMIT_FACTOR = 10
LIMIT_FLOOR = 30.0
KEYS = {"file": str, "line": int, "old": str, "new": str, "what": str, "tests": list}


class MutantError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mutant:
    file: str
    line: int
    column: int | None
    old: str
    new: str
    what: str = ""
    tests: tuple = ()
    label: str = ""

    def key(self):
        return (self.file, self.line, -1 if self.column is None else self.column, self.old, self.new)

    def name(self):
        return f"{self.file}:{self.line} {self.old} → {self.new or '(removed)'}"


# enumeration

def _ends_operand(token):
    if token is None:
        return False
    if token.type in (tokenize.NUMBER, tokenize.STRING) or tokenize.tok_name[token.type] == "FSTRING_END":
        return True
    if token.type == tokenize.NAME:
        return not keyword.iskeyword(token.string) or token.string in ("True", "False", "None")
    return token.type == tokenize.OP and token.string in (")", "]", "}")


def enumerate_text(file, text):
    """Mutants of one source text, in the order of the text."""
    lines = text.splitlines()
    found, claimed = [], set()
    previous, fstring = None, 0
    for token in tokenize.generate_tokens(io.StringIO(text).readline):
        kind = tokenize.tok_name[token.type]
        if kind in ("COMMENT", "NL"):
            continue

        # skip whatever lies inside an f-string, which Python 3.12 splits into tokens
        if kind == "FSTRING_START":
            fstring += 1
        elif kind == "FSTRING_END":
            fstring -= 1
        if fstring or kind.startswith("FSTRING"):
            previous = token
            continue

        row, column = token.start
        source = lines[row - 1] if row <= len(lines) else ""
        binary = _ends_operand(previous)
        text_here = token.string
        if token.type == tokenize.OP and text_here == "[" and binary:
            for old, new in SUBSCRIPTS.items():
                if source.startswith(old, column):
                    found.append(Mutant(file, row, column, old, new))
                    claimed.add((row, column + 1))
        elif token.type == tokenize.OP and text_here in OPERATORS:
            if binary or text_here not in ("+", "-", "*", "/"):
                found.append(Mutant(file, row, column, text_here, OPERATORS[text_here]))
            elif text_here == "-" and (row, column) not in claimed:
                found.append(Mutant(file, row, column, "-", ""))
        elif token.type == tokenize.NAME and text_here in NAMES:
            found.append(Mutant(file, row, column, text_here, NAMES[text_here]))
        elif token.type == tokenize.NAME and text_here in ATTRIBUTES and previous is not None and previous.string == ".":
            found.append(Mutant(file, row, column, text_here, ATTRIBUTES[text_here]))
        previous = token
    return found


def enumerate_tree(tree):
    found = []
    for file in FILES:
        found += enumerate_text(file, (tree / file).read_text())
    return sorted(found, key=Mutant.key)


# applying a mutant

def apply(text, mutant):
    """The text with the mutant in place. A listed mutant has no column and must occur once on its line."""
    label = mutant.label or f"{mutant.file}:{mutant.line}"
    lines = text.splitlines(keepends=True)
    if not 1 <= mutant.line <= len(lines):
        raise MutantError(f"{label}: {mutant.file} has no line {mutant.line}, so the source has moved")
    source = lines[mutant.line - 1]
    if mutant.column is None:
        count = source.count(mutant.old)
        if count != 1:
            raise MutantError(f"{label}: line {mutant.line} of {mutant.file} holds {count} occurrences of "
                              f"{mutant.old!r} instead of one, so the source has moved: {source.strip()!r}")
        column = source.index(mutant.old)
    else:
        column = mutant.column
        if not source.startswith(mutant.old, column):
            raise MutantError(f"{label}: {mutant.old!r} is not at column {column} of line {mutant.line} "
                              f"of {mutant.file}: {source.strip()!r}")
    lines[mutant.line - 1] = source[:column] + mutant.new + source[column + len(mutant.old):]
    return "".join(lines)


def apply_to_tree(tree, mutant):
    path = Path(tree) / mutant.file
    if not path.is_file():
        raise MutantError(f"{mutant.label or mutant.file}: {path} does not exist")
    with open(path, newline="") as handle:
        text = apply(handle.read(), mutant)
    with open(path, "w", newline="") as handle:
        handle.write(text)


# listed mutants

def read_entry(raw, index):
    """One [[mutant]] table of a list, checked key by key."""
    label = f"entry {index + 1}"
    if not isinstance(raw, dict):
        raise MutantError(f"{label} is not a table")
    if isinstance(raw.get("file"), str) and isinstance(raw.get("line"), int):
        label += f" ({raw['file']}:{raw['line']})"
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise MutantError(f"{label} has no {', '.join(missing)}")
    unknown = sorted(set(raw) - set(KEYS))
    if unknown:
        raise MutantError(f"{label} has unknown keys {', '.join(unknown)}")
    for key, kind in KEYS.items():
        if not isinstance(raw[key], kind) or isinstance(raw[key], bool):
            raise MutantError(f"{label}: {key} must be of type {kind.__name__}, not {raw[key]!r}")
    if not raw["old"] or raw["old"] == raw["new"]:
        raise MutantError(f"{label}: old must be a non-empty text that new changes")
    if not all(isinstance(test, str) and test for test in raw["tests"]):
        raise MutantError(f"{label}: tests must be a list of test paths")
    return Mutant(raw["file"], raw["line"], None, raw["old"], raw["new"], raw["what"], tuple(raw["tests"]), label)


def read_list(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MutantError(f"{path}: {error}") from None
    entries = data.get("mutant")
    if not isinstance(entries, list) or not entries:
        raise MutantError(f"{path} holds no [[mutant]] entries")
    return [read_entry(raw, index) for index, raw in enumerate(entries)]


# test runs

def test_command(src, tests):
    # Override pytest's pythonpath too, because it would put the tree's own src ahead of PYTHONPATH.
    return [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "-m", "not flow",
            "-o", f"pythonpath={src}", "--deselect", FRESHNESS, "--ignore", OWN_TEST, *(tests or ["tests"])]


def test_environment(src):
    return {**os.environ, "PYTHONPATH": str(src), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
            "PYTHONDONTWRITEBYTECODE": "1"}


def run_tests(folder, src, tests, limit):
    """Status (killed, survived, timeout or error), the first failure, the output and the seconds taken."""
    start = time.monotonic()
    process = subprocess.Popen(test_command(src, tests), cwd=folder, env=test_environment(src), text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        # kill the whole group, because the tests start subprocesses of their own
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        return "timeout", f"no result in {limit:.0f} s", output, time.monotonic() - start
    seconds = time.monotonic() - start
    if process.returncode == 0:
        return "survived", None, output, seconds

    # exit 4 and 5 are a wrong path or no test at all, and a signal is no verdict either
    failure = re.search(r"^(?:FAILED|ERROR) (\S+)", output, re.M)
    if process.returncode < 0:
        failure = f"killed by signal {-process.returncode}"
    else:
        failure = failure[1] if failure else f"exit {process.returncode}"
    status = "killed" if process.returncode in (1, 2, 3) else "error"
    return status, failure, output, seconds


def tree_commit(tree):
    """The commit of the tree, or a MutantError that says why a copy of it cannot name one."""
    if not (Path(tree) / ".git").is_dir():
        raise MutantError(f"{tree} has no .git folder, so it is not a git repository that can be copied. "
                          f"The unit tests name the tree's commit with git rev-parse and would fail on the copy.")
    try:
        result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tree, capture_output=True, text=True, check=True)
    except subprocess.CalledProcessError as error:
        raise MutantError(f"git cannot name the commit of {tree}: {error.stderr.strip()}") from None
    except OSError as error:
        raise MutantError(f"git cannot name the commit of {tree}: {error}") from None
    return result.stdout.strip()


def copy_tree(tree, folder):
    """Copy the tree with its .git, so the copy is a repository at the tree's commit."""
    tree = Path(tree)
    commit = tree_commit(tree)

    def skip(directory, names):
        top = Path(directory) == tree
        return [name for name in names if name in ("__pycache__", ".pytest_cache")
                or (top and name in (".venv", "build"))]
    shutil.copytree(tree, folder, ignore=skip, symlinks=True)
    return commit


def refresh(tree, folder):
    for part in ("src", "tests"):
        shutil.rmtree(folder / part, ignore_errors=True)
        shutil.copytree(tree / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))


_worker = {}


def start_worker(base, tree):
    folder = Path(tempfile.mkdtemp(prefix="worker-", dir=base)) / "tree"
    copy_tree(tree, folder)
    _worker.update(tree=tree, folder=folder)


def run_mutant(mutant, limit):
    tree, folder = _worker["tree"], _worker["folder"]
    refresh(tree, folder)
    apply_to_tree(folder, mutant)
    status, failure, output, seconds = run_tests(folder, folder / "src", list(mutant.tests), limit)
    return status, failure, seconds


# report

def source_line(tree, mutant):
    return (tree / mutant.file).read_text().splitlines()[mutant.line - 1].strip()


def score(results):
    counts = {status: sum(result["status"] == status for result in results)
              for status in ("killed", "timeout", "survived", "error")}
    counts["total"] = len(results)
    return counts


def report(results, out):
    counts = score(results)
    print()
    print(f"killed {counts['killed']}, timeout {counts['timeout']}, survived {counts['survived']}, "
          f"error {counts['error']}, of {counts['total']} "
          f"(score {counts['killed'] + counts['timeout']} of {counts['total']})")
    survivors = [result for result in results if result["status"] == "survived"]
    if survivors:
        print("survivors:")
    for result in survivors:
        new = result["new"] or "(removed)"
        print(f"  {result['file']}:{result['line']} {result['old']} → {new}")
        print(f"      {result['source']}")
    for result in results:
        if result["status"] == "error":
            print(f"  error {result['file']}:{result['line']} {result['old']}: {result['failure']}")
    if out:
        out["score"] = counts
        out["survivors"] = [f"{result['file']}:{result['line']} {result['old']} → {result['new']}" for result in survivors]
        out["mutants"] = results
    return counts


# main

def run_all(tree, chosen, jobs, limit):
    results = [None] * len(chosen)
    with tempfile.TemporaryDirectory(prefix="mutants-") as base:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, initializer=start_worker,
                                                    initargs=(base, tree)) as pool:
            futures = {pool.submit(run_mutant, mutant, limit): index for index, mutant in enumerate(chosen)}
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                index = futures[future]
                mutant = chosen[index]
                status, failure, seconds = future.result()
                results[index] = {
                    "file": mutant.file, "line": mutant.line, "column": mutant.column, "old": mutant.old,
                    "new": mutant.new, "what": mutant.what, "tests": list(mutant.tests),
                    "source": source_line(tree, mutant), "status": status, "failure": failure,
                    "seconds": round(seconds, 1),
                }
                shown = f" ({failure})" if failure and status != "survived" else ""
                label = f" [{mutant.what}]" if mutant.what else ""
                print(f"[{done}/{len(chosen)}] {mutant.name()}{label}: {status}{shown} in {seconds:.0f} s", flush=True)
    return results


def clean_run(tree):
    with tempfile.TemporaryDirectory(prefix="mutants-clean-") as base:
        folder = Path(base) / "tree"
        copy_tree(tree, folder)
        print(f"running the unit tests on a clean copy of {tree}", flush=True)
        status, failure, output, seconds = run_tests(folder, folder / "src", [], None)
    if status != "survived":
        print(output[-4000:], file=sys.stderr)
        sys.exit(f"the unit tests fail on the clean copy of {tree} ({failure}), so a mutant score on them means nothing")
    print(f"clean run passed in {seconds:.1f} s", flush=True)
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=OPERATOR_HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    chosen = parser.add_mutually_exclusive_group(required=True)
    chosen.add_argument("--draw", type=int, metavar="N", help="run N mutants drawn at random from the enumeration")
    chosen.add_argument("--listed", type=Path, metavar="FILE", help="run the mutants of a TOML list")
    chosen.add_argument("--enumerate", action="store_true", help="print every mutant and stop")
    parser.add_argument("--seed", type=int, help="seed of the draw, required with --draw")
    parser.add_argument("--tree", type=Path, default=ROOT, help="tree whose src and tests are used (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="mutants run at once (default: %(default)s)")
    parser.add_argument("--out", type=Path, help="write the result as JSON")
    arguments = parser.parse_args()
    if arguments.draw is not None and arguments.seed is None:
        parser.error("--draw needs --seed")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    tree = arguments.tree.resolve()
    for file in FILES:
        if not (tree / file).is_file():
            sys.exit(f"{tree} has no {file}")
    everything = enumerate_tree(tree)
    counts = ", ".join(f"{Path(file).name} {sum(mutant.file == file for mutant in everything)}" for file in FILES)
    print(f"{len(everything)} mutants in {tree}: {counts}", flush=True)

    # print the enumeration
    if arguments.enumerate:
        for mutant in everything:
            print(f"{mutant.file}:{mutant.line}:{mutant.column} {mutant.old} → {mutant.new or '(removed)'}")
        return

    # check that a copy of the tree can name its commit
    try:
        commit = tree_commit(tree)
    except MutantError as error:
        sys.exit(str(error))
    print(f"{tree} is at commit {commit}", flush=True)

    # choose the mutants and check them on the sources before any run
    if arguments.listed:
        try:
            chosen = read_list(arguments.listed)
            for mutant in chosen:
                apply((tree / mutant.file).read_text(), mutant)
        except (MutantError, OSError) as error:
            sys.exit(f"{arguments.listed}: {error}")
        print(f"{len(chosen)} listed mutants from {arguments.listed}, every line checked", flush=True)
    else:
        if not 1 <= arguments.draw <= len(everything):
            parser.error(f"--draw must lie between 1 and {len(everything)}")
        chosen = random.Random(arguments.seed).sample(everything, arguments.draw)
        print(f"drew {len(chosen)} with seed {arguments.seed}", flush=True)

    seconds = clean_run(tree)
    limit = max(LIMIT_FACTOR * seconds, LIMIT_FLOOR)
    print(f"time limit {limit:.0f} s a mutant, {arguments.jobs} at once", flush=True)
    results = run_all(tree, chosen, arguments.jobs, limit)

    out = {"tree": str(tree), "commit": commit, "seed": arguments.seed, "draw": arguments.draw,
           "listed": str(arguments.listed) if arguments.listed else None,
           "enumerated": len(everything), "clean_seconds": round(seconds, 1), "limit_seconds": round(limit)}
    report(results, out)
    if arguments.out:
        arguments.out.write_text(json.dumps(out, indent=1, ensure_ascii=False) + "\n")
        print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
