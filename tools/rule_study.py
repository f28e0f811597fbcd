# The study set that chooses the simulator options and the edge step of the sweep
#
# Each rule is an option set and a count of steps per slew inside the edge
# windows. A rule's run measures every point of the fixed study set as a grid
# point (release, clock-to-Q, setup and hold at the grid stimulus, both
# sweeps with their convergence checks), one process and one session a point,
# with the tree's own code. The summary prints, per rule, the outcome of each
# point and edge, the step counts and the comparison with tt_025C_1v80 under
# the tree's rule.
#
# Usage:
#   PYTHONPATH=src .venv/bin/python tools/rule_study.py run [--rules NAME ...] --jobs N [--out build/rule_study]
#   PYTHONPATH=src .venv/bin/python tools/rule_study.py summary [--out build/rule_study]
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CELL = "sky130_fd_sc_hd__dfxtp_1"

# the study set of the design review's fourth round, both data edges each
POINTS = ["tt_025C_1v80", "tt_025C_1v20", "tt_070C_1v20", "tt_125C_1v80", "tt_n40C_1v40", "ss_125C_1v60", "ff_125C_1v56",
          "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44"]

TIGHT = "reltol=1e-5 vntol=1e-9 abstol=1e-15"
RULES = {
    "r3_e8": {"options": "reltol=1e-3", "edge_steps": 8},
    "r5_e8": {"options": TIGHT, "edge_steps": 8},
    "r3_e16": {"options": "reltol=1e-3", "edge_steps": 16},
    "r5_e16": {"options": TIGHT, "edge_steps": 16},
}

# An edge passes when its sweep passes the convergence check and the fit gives tau and Tw. The chosen rule
# passes the most edges of the set, keeps tt_025C_1v80 within these bounds of the reference rule in tau and
# Tw, and has no run above the step budget; of rules that pass as many edges, the one whose runs of the whole
# set take fewer steps wins.
NOMINAL = "tt_025C_1v80"
TAU_PERCENT = 0.1
TW_PERCENT = 1.0
REFERENCE_RULE = "r3_e8"


def point_job(rule, name, out):
    """Measure one study point under one rule, in this process."""
    from oxsyncsheet import characterize, kit
    from oxsyncsheet.measure import bench, metastability

    settings = RULES[rule]
    bench.OPTIONS = settings["options"]
    metastability.EDGE_STEPS = settings["edge_steps"]
    corner = kit.parse_corner(name)
    point = {"name": name, "vdd": corner.vdd, "temp": corner.temp, "extrapolated": False}
    folder = Path(out) / rule
    characterize.characterize_points(CELL, corner.process, [point], folder / "results", runs_folder=folder / "runs", label=name)


def run(rules, jobs, out, points):
    """Measure the points under each rule, jobs processes at once, the slowest points first."""
    unknown = sorted(set(rules) - set(RULES)) + sorted(set(points) - set(POINTS))
    if unknown:
        raise SystemExit(f"{', '.join(unknown)} is neither a rule ({', '.join(RULES)}) nor a point of the study set")
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

    def one(task):
        rule, name = task
        log_folder = Path(out) / rule / "logs"
        log_folder.mkdir(parents=True, exist_ok=True)
        with open(log_folder / f"{name}.log", "w") as stream:
            done = subprocess.run([sys.executable, __file__, "point", "--rule", rule, "--point", name, "--out", str(out)],
                                  stdout=stream, stderr=subprocess.STDOUT, env=environment)
        return rule, name, done.returncode

    # the slow corners first, so that the last jobs to start are short ones
    order = sorted(points, key=lambda name: (not name.startswith("ss_n40C"), POINTS.index(name)))
    tasks = [(rule, name) for name in order for rule in rules]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for rule, name, code in pool.map(one, tasks):
            print(f"{rule} {name}: exit {code}", flush=True)


def sweep_figures(sweep):
    """Fitted tau and Tw of one sweep, or the fit's refusal."""
    from oxsyncsheet import fit
    try:
        fitted = fit.fit_edge(sweep)
        return {"tau": fitted.tau, "tw": fitted.tw}
    except (fit.FitError, ValueError) as error:
        return {"refused": str(error)}


def edge_outcome(record, edge):
    """pass, or the reason the edge failed, with the fit and the most steps of a sweep run."""
    sweeps = record.get("metastability") or record.get("partial", {}).get("metastability") or {}
    if edge in sweeps:
        return {"state": "pass", **sweep_figures(sweeps[edge]), "steps": sweeps[edge]["steps"],
                "runs": sweeps[edge]["runs"]["total"]}
    reason = record.get("reason") or "not measured"
    said = [part for part in reason.split("; ") if f"{edge} data" in part] or [reason]
    return {"state": "fail", "reason": said[0]}


def summary(out):
    rows, scores, nominal_kept = {}, {}, {}
    for rule in RULES:
        for name in POINTS:
            path = Path(out) / rule / "results" / name / f"{CELL}.json"
            if not path.exists():
                continue
            record = json.loads(path.read_text())
            rows[(rule, name)] = {edge: edge_outcome(record, edge) for edge in ("rise", "fall")}
            rows[(rule, name)]["seconds"] = record.get("seconds")
            rows[(rule, name)]["steps"] = sum((record.get("steps") or record.get("partial", {}).get("steps") or {}).values())
    for rule in RULES:
        measured = [name for name in POINTS if (rule, name) in rows]
        if not measured:
            continue
        passed = sum(rows[(rule, name)][edge]["state"] == "pass" for name in measured for edge in ("rise", "fall"))
        print(f"rule {rule} ({RULES[rule]['options']}, slew/{RULES[rule]['edge_steps']}): {passed} of {2 * len(measured)} edges pass "
              f"on {len(measured)} of {len(POINTS)} points")
        for name in measured:
            row = rows[(rule, name)]
            parts = []
            for edge in ("rise", "fall"):
                outcome = row[edge]
                if outcome["state"] == "pass":
                    figures = (f"tau {outcome['tau'] * 1e12:.2f} ps, Tw {outcome['tw'] * 1e12:.3f} ps" if "tau" in outcome
                               else f"fit refused: {outcome['refused'][:80]}")
                    parts.append(f"{edge} pass ({figures}; {outcome['runs']} runs, {outcome['steps']} steps)")
                else:
                    parts.append(f"{edge} FAIL ({outcome['reason'][:220]})")
            print(f"  {name} [{row['seconds']} s]: " + "; ".join(parts))
        steps = sum(rows[(rule, name)]["steps"] for name in measured)
        budget = [name for name in measured for edge in ("rise", "fall")
                  if "above the budget" in rows[(rule, name)][edge].get("reason", "")]
        models = sum("tau" in rows[(rule, name)][edge] for name in measured for edge in ("rise", "fall"))
        print(f"  {models} edges with a model, {steps} steps over the measured points, "
              f"{'no run above the step budget' if not budget else 'above the step budget at ' + ', '.join(budget)}")
        scores[rule] = (models, -steps, not budget, len(measured))
        reference = rows.get((REFERENCE_RULE, NOMINAL))
        here = rows.get((rule, NOMINAL))
        if reference and here and rule != REFERENCE_RULE:
            for edge in ("rise", "fall"):
                first, second = reference[edge], here[edge]
                if "tau" in first and "tau" in second:
                    tau = (second["tau"] / first["tau"] - 1) * 100
                    tw = (second["tw"] / first["tw"] - 1) * 100
                    state = "within" if abs(tau) <= TAU_PERCENT and abs(tw) <= TW_PERCENT else "OUTSIDE"
                    print(f"  {NOMINAL} {edge} against {REFERENCE_RULE}: tau {tau:+.3f}%, Tw {tw:+.3f}% ({state} "
                          f"{TAU_PERCENT}% and {TW_PERCENT}%)")
                    nominal_kept[rule] = nominal_kept.get(rule, True) and state == "within"
                else:
                    print(f"  {NOMINAL} {edge} against {REFERENCE_RULE}: not comparable, an edge has no fit")
                    nominal_kept[rule] = False
        elif rule == REFERENCE_RULE and here:
            nominal_kept[rule] = True

    # choose by the stated rule once every rule has measured the whole set
    complete = [rule for rule, score in scores.items() if score[3] == len(POINTS)]
    if len(complete) < len(RULES):
        print(f"no choice yet: {len(complete)} of {len(RULES)} rules have measured the whole set")
        return
    eligible = [rule for rule in RULES if scores[rule][2] and nominal_kept.get(rule)]
    if not eligible:
        print("no rule keeps tt_025C_1v80 and the step budget")
        return
    chosen = max(eligible, key=lambda rule: scores[rule][:2])
    print(f"chosen: {chosen} ({RULES[chosen]['options']}, slew/{RULES[chosen]['edge_steps']}), {scores[chosen][0]} edges with a model")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--rules", nargs="+", default=list(RULES))
    running.add_argument("--jobs", type=int, default=1)
    running.add_argument("--points", nargs="*", default=POINTS)
    one = commands.add_parser("point")
    one.add_argument("--rule", required=True)
    one.add_argument("--point", required=True)
    summarising = commands.add_parser("summary")
    for sub in (running, one, summarising):
        sub.add_argument("--out", default="build/rule_study")
    arguments = parser.parse_args()
    if arguments.command == "run":
        run(arguments.rules, arguments.jobs, arguments.out, arguments.points)
    elif arguments.command == "point":
        point_job(arguments.rule, arguments.point, arguments.out)
    else:
        summary(arguments.out)


if __name__ == "__main__":
    main()
