# Kit error per corner
import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import store

DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CONFIGS = ("signoff/oxsyncsheet.toml", "signoff/oxsyncsheet.limits.toml")
ENTRIES = re.compile(r"the median of (\d+) entries")


class CornerError(ValueError):
    pass


@dataclass
class Reference:
    corner: str
    path: Path
    delays: list
    slews: list
    left_out: int
    shifts: list

    @property
    def errors(self):
        return self.delays + self.slews

    @property
    def median(self):
        return statistics.median(abs(error) for error in self.errors)

    @property
    def span(self):
        """Least and greatest median that the values behind the printed, rounded ones can give."""
        sizes = [abs(error) for error in self.delays + self.slews]
        return (statistics.median(max(size - shift, 0.0) for size, shift in zip(sizes, self.shifts)),
                statistics.median(size + shift for size, shift in zip(sizes, self.shifts)))


@dataclass
class CornerFigures:
    corner: str
    median: float
    entries: int
    left_out: int
    bound: float
    signoff_median: float
    worst_item: str
    worst_error: float


def signoff_corners(paths=CONFIGS):
    """The [[corner]] names that give a lib in one of the configurations, in their order.

    A corner without a lib is left out of the written library, so signoff's
    reference check writes no table for it.
    """
    names, written = [], set()
    for path in map(Path, paths):
        try:
            config = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornerError(f"cannot read the corners of {path}: {error}") from error
        for corner in config.get("corner", []):
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise CornerError(f"{path}: a [[corner]] without a name")
            if corner["name"] not in names:
                names.append(corner["name"])
            if corner.get("lib"):
                written.add(corner["name"])
    names = [name for name in names if name in written]
    if not names:
        raise CornerError(f"no [[corner]] with a lib in {', '.join(map(str, paths))}")
    return names


def _number(text, corner, where, column):
    try:
        exact = Decimal(text)
    except (InvalidOperation, TypeError):
        raise CornerError(f"{corner}: {where}: {column} {text!r} is not a number") from None
    if not exact.is_finite():
        raise CornerError(f"{corner}: {where}: {column} {text!r} is not a finite number")
    return float(exact), 0.5 * 10.0 ** exact.as_tuple().exponent


def _shift(own, own_step, kit, kit_step):
    """Largest change of |error| in percent while own and kit move within their printed rounding."""
    error = abs(own / kit - 1)
    return 100 * max(abs(abs((own + own_sign * own_step) / (kit + kit_sign * kit_step) - 1) - error)
                     for own_sign in (-1, 1) for kit_sign in (-1, 1))


def read_reference(corner, models_folder):
    path = Path(models_folder) / f"reference.{corner}.csv"
    if not path.is_file():
        raise CornerError(f"{corner}: no reference table {path} (signoff's reference check writes it)")

    # check the header
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise CornerError(f"{corner}: {path} is empty")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise CornerError(f"{corner}: {path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise CornerError(f"{corner}: {path} holds a header and no entry")

    # sort rows into delays, slews and the rest
    delays, slews, left_out, delay_shifts, slew_shifts = [], [], 0, [], []
    for line, row in enumerate(rows, start=2):
        where = f"{path} line {line}"
        if None in row or None in row.values():
            raise CornerError(f"{corner}: {where} has {len(reader.fieldnames)} columns in its header and not in the line")
        own, own_step = _number(row["own_ps"], corner, where, "own_ps")
        kit, kit_step = _number(row["kit_ps"], corner, where, "kit_ps")
        if row["table"] not in DELAYS + SLEWS:
            left_out += 1
            continue
        if kit == 0:
            raise CornerError(f"{corner}: {where}: kit_ps of {row['table']} is zero, so its error has no value")
        errors, shifts = (delays, delay_shifts) if row["table"] in DELAYS else (slews, slew_shifts)
        errors.append(100 * (own - kit) / kit)
        shifts.append(_shift(own, own_step, kit, kit_step))
    if not delays and not slews:
        raise CornerError(f"{corner}: {path} holds no delay or slew entry, and {left_out} entries of other tables")
    return Reference(corner, path, delays, slews, left_out, delay_shifts + slew_shifts)


def histogram(corners, models_folder, out_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy

    # read every corner before drawing any
    references = [read_reference(corner, models_folder) for corner in corners]
    if not references:
        raise CornerError("no corner given")

    paths = []
    for reference in references:
        median = reference.median
        edges = numpy.histogram_bin_edges(reference.errors + [-median, median], bins=30)
        figure, axes = plt.subplots(figsize=(8, 5))
        axes.hist([reference.delays, reference.slews], bins=edges, stacked=True,
                  label=[f"delays ({len(reference.delays)})", f"slews ({len(reference.slews)})"])
        for side in (-1, 1):
            axes.axvline(side * median, color="black", linestyle="--",
                         label=f"\u00b1 median |error|, {median:.4f} %" if side == 1 else None)
        pad = 0.03 * (edges[-1] - edges[0])
        axes.set_xlim(edges[0] - pad, edges[-1] + pad)
        axes.set_xlabel("(own - kit) / kit (%)")
        axes.set_ylabel("table entries")
        axes.set_title(f"{reference.corner}: delays and slews against the kit's tables\n"
                       f"{reference.left_out} other entries (setup, hold and the like) left out")
        axes.legend(fontsize="small")
        axes.grid(True, alpha=0.3)
        figure.tight_layout()

        path = Path(out_folder) / f"kit_error.{reference.corner}.png"
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100)
        plt.close(figure)
        print(f"{reference.corner}: {len(reference.errors)} delays and slews, median |error| {median:.4f} %, "
              f"{reference.left_out} other entries left out; wrote {path}", flush=True)
        paths.append(path)
    return paths


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"cannot read signoff's report {path}: {error}") from error
    except ValueError as error:
        raise CornerError(f"signoff's report {path} is garbled: {error}") from error
    if not isinstance(report, dict):
        raise CornerError(f"signoff's report {path} is garbled: not a JSON object")
    return report


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _arcs_items(report, path):
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise CornerError(f"signoff's report {path} has no arcs check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list):
        raise CornerError(f"signoff's report {path}: the arcs check holds no list of items")
    return items


def worst_arc(report, corner, path="the report"):
    worst = None
    for item in _arcs_items(report, path):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise CornerError(f"signoff's report {path}: an arcs item without a name")
        name = item["name"]
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        parts = name.split("/")
        if len(parts) < 3 or parts[1] != corner:
            continue

        # check both figures of the item
        table, spice = item.get("table_ps"), item.get("ngspice_ps")
        if not _finite(table):
            raise CornerError(f"{corner}: arcs item {name} has table_ps {table!r}, not a number")
        if not isinstance(spice, list) or not spice or not all(_finite(value) for value in spice):
            raise CornerError(f"{corner}: arcs item {name} has ngspice_ps {spice!r}, not a list of numbers")
        if 0 in spice:
            raise CornerError(f"{corner}: arcs item {name} has an ngspice value of zero, so its error has no value")

        # keep the largest |error| over every ngspice value
        for value in spice:
            error = 100 * (table - value) / value
            if worst is None or abs(error) > abs(worst[1]):
                worst = (name, error)
    if worst is None:
        raise CornerError(f"{corner}: signoff's report {path} has no arcs item with table_ps and ngspice_ps at this corner")
    return worst


def _signoff_median(report, corner, path):
    key = f"kit_median_error_{corner}_extracted_pct"
    figures = report.get("figures")
    if not isinstance(figures, dict) or key not in figures:
        raise CornerError(f"{corner}: signoff's report {path} has no figure {key}")
    if not _finite(figures[key]):
        raise CornerError(f"{corner}: signoff's report {path} gives {key} as {figures[key]!r}, not a number")

    # read the entry count from the reference check's own line
    checks = report.get("checks")
    reference = checks.get("reference") if isinstance(checks, dict) else None
    items = reference.get("items") if isinstance(reference, dict) else None
    if not isinstance(items, list):
        raise CornerError(f"{corner}: signoff's report {path} has no reference check")
    texts = [item.get("text") for item in items if isinstance(item, dict) and item.get("name") == f"{corner}/extracted"]
    found = ENTRIES.search(texts[0]) if len(texts) == 1 and isinstance(texts[0], str) else None
    if not found:
        raise CornerError(f"{corner}: signoff's report {path} states no entry count in reference item {corner}/extracted")
    return figures[key], int(found.group(1))


def corner_figures(corners, models_folder, report_path):
    report = read_report(report_path)
    if not corners:
        raise CornerError("no corner given")
    result = []
    for corner in corners:
        reference = read_reference(corner, models_folder)
        median = reference.median
        signoff_median, signoff_entries = _signoff_median(report, corner, report_path)

        # compare within the span that the table's rounding of each value leaves
        low, high = reference.span
        if signoff_entries != len(reference.errors):
            raise CornerError(f"{corner}: {reference.path} holds {len(reference.errors)} delays and slews, "
                              f"signoff's reference check counted {signoff_entries}")
        if not low - 1e-9 <= signoff_median <= high + 1e-9:
            raise CornerError(f"{corner}: median |error| is {median:.6f} % from {reference.path}, between {low:.6f} and "
                              f"{high:.6f} % as the table rounds, and signoff states {signoff_median:.6f} %")

        item, error = worst_arc(report, corner, report_path)
        result.append(CornerFigures(corner, median, len(reference.errors), reference.left_out, max(median - low, high - median),
                                    signoff_median, item, error))
    return result


def source_state(root="."):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CornerError(f"cannot name the commit of {root}: {error}") from error
    return f"{commit} with uncommitted changes" if status.strip() else commit


def render_document(figures, report_path, command, state):
    lines = [
        f".. Generated by {command} from {report_path} at commit {state}. Do not edit.",
        "",
        "Error against the kit's tables",
        "------------------------------",
        "",
        "The delay and slew tables of the library are compared, entry by entry, with the",
        "kit's library at the same corner. signoff's reference check reads both libraries",
        "and writes the two values of every entry to ``models/reference.CORNER.csv``",
        "beside its report. The error of an entry is (own - kit) / kit, in percent.",
        "",
        "The median is taken over the absolute error of the ``cell_rise``, ``cell_fall``,",
        "``rise_transition`` and ``fall_transition`` entries of every cell. Setup, hold and",
        "any other constraint tables are left out, as in the reference check, and their",
        "count is given in the table. The values in that file are rounded, so the median",
        "computed from it can differ slightly from the one signoff states in its report.",
        "The rounding bound in the table is how far the median can move when every value",
        "moves by up to half a unit of its last printed digit. signoff's figure must lie",
        "within it, and the entry counts must be equal.",
        "",
        "The worst arc is the item of signoff's arcs check with the largest error of the",
        "table against ngspice, (table - ngspice) / ngspice, over every ngspice value the",
        "item carries.",
        "",
        f"The table below was written by ``{command}`` from ``{report_path}`` at commit {state}.",
        "",
        ".. list-table:: Error against the kit's tables and worst arc, per corner",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - median error of delays and slews (%)",
        "     - entries",
        "     - entries left out",
        "     - signoff's figure (%)",
        "     - rounding bound (%)",
        "     - worst arc item",
        "     - worst arc error (%)",
    ]
    for row in figures:
        lines += [
            f"   * - {row.corner}",
            f"     - {row.median:.4f}",
            f"     - {row.entries}",
            f"     - {row.left_out}",
            f"     - {row.signoff_median:.4f}",
            f"     - {row.bound:.2g}",
            f"     - ``{row.worst_item}``",
            f"     - {row.worst_error:+.3f}",
        ]
    lines += [
        "",
        "Writing the figures again",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "Run signoff first, then ``make corners-doc`` to write this page again. The",
        "command fails, naming the corner, when a reference table or an arcs item of a",
        "corner is missing or garbled, or when its median disagrees with signoff's.",
        "``make histogram`` draws the distribution of the delay and slew errors of each",
        "corner, one figure per corner, to ``build/corners/kit_error.CORNER.png``. The",
        "dashed lines mark plus and minus the median error.",
    ]
    return "\n".join(lines) + "\n"


def write_document(figures, report_path, out_path, command, root="."):
    text = render_document(figures, report_path, command, source_state(root))
    store.atomic_write(out_path, text)
    print(f"wrote {out_path} for {', '.join(row.corner for row in figures)}", flush=True)
    return Path(out_path)
