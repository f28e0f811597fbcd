# Voltage and temperature scaling
import csv
import io
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, store
from . import kit as kitmodule
from .characterize import StaleRecord, check_fresh
from .fit import fit_edge
from .vtmodel import (  # noqa: F401, the model's names as the grid driver and its readers know them
    ScalingError, ModelMiss, BASE, FIGURES, LOGARITHMIC, EDGES, TOLERANCE, MODEL_KIND, GridPoint, Grid, grid, _take, _number, _read_json, figures, Table, load_table, Estimate, write_model, read_model, locations)


@dataclass(frozen=True)
class Flip:
    supply: float
    between: tuple
    before: int
    after: int
    spans: tuple


@dataclass(frozen=True)
class Inversion:
    """Sense of one figure against temperature at every supply of a table.

    spans holds the lowest and highest measured temperature at each supply, or
    None when fewer than two are measured. gaps holds, for each supply without
    a sign, the names of its points without figures. turns holds, for each
    supply where the figure is not monotonic over its measured span, a
    Turn; such a supply has no end-to-end sign.
    """
    figure: str
    signs: dict
    slopes: dict
    spans: dict
    gaps: dict
    flips: list
    sentence: str
    turns: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Turn:
    """Where a figure is not monotonic in temperature at one supply.

    kind is "peaks" or "dips" for one turn, at the temperature of the
    greatest or least value, and "turns" for more than one, with count turns.
    """
    kind: str
    temp: float
    count: int


def turn(temps, values):
    """The turn of a figure over the measured temperatures of one supply, or None when it is monotonic.

    A step within the agreement of two measurements of one point is no change,
    so it neither starts nor ends a run of one sense.
    """
    senses = []
    for earlier, later in zip(values, values[1:]):
        change = later - earlier
        if abs(change) > rebuilt_bound(max(abs(earlier), abs(later))):
            senses.append(1 if change > 0 else -1)
    count = sum(1 for first, second in zip(senses, senses[1:]) if first != second)
    if count == 0:
        return None
    if count > 1:
        return Turn("turns", math.nan, count)
    if senses[0] > 0:
        return Turn("peaks", temps[max(range(len(values)), key=values.__getitem__)], 1)
    return Turn("dips", temps[min(range(len(values)), key=values.__getitem__)], 1)


def _turn_words(found):
    if found.kind == "turns":
        return f"turns {found.count} times"
    return f"{found.kind} at {found.temp:g} C"


SENSE = {1: "rises", -1: "falls", 0: "does not change"}


def _join(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _supplies(supplies):
    if len(supplies) == 1:
        return f"{supplies[0]:.2f} V"
    return f"{supplies[0]:.2f} to {supplies[-1]:.2f} V"


def _temperatures(span):
    return f"{span[0]:g} to {span[1]:g} C"


def _flip(flip):
    text = f"{flip.supply:.2f} V"
    if flip.spans[0] != flip.spans[1]:
        text += f" (spans {_temperatures(flip.spans[0])} and {_temperatures(flip.spans[1])})"
    return text


def _measured_spans(table):
    """Lowest and highest measured temperature per supply, and the points without figures at each supply that gets no sign.

    A supply gets no sign below two measured temperatures or when its span is
    narrower than half the grid's temperature span.
    """
    least = (table.temps[-1] - table.temps[0]) / 2
    spans, gaps = {}, {}
    for vdd in table.supplies:
        names = [table.name(vdd, temp) for temp in table.temps]
        measured = [temp for temp, name in zip(table.temps, names) if table.figures[name] is not None]
        spans[vdd] = (measured[0], measured[-1]) if len(measured) >= 2 else None
        if spans[vdd] is None or measured[-1] - measured[0] < least:
            gaps[vdd] = tuple(name for name in names if table.figures[name] is None)
    return spans, gaps


def _sentence(figure, supplies, signs, flips, turns=None):
    turns = turns or {}
    text = _signed_sentence(figure, supplies, signs, flips)
    if turns:
        listed = _join(f"{vdd:.2f} V ({_turn_words(found)})" for vdd, found in sorted(turns.items()))
        text += f"; it is not monotonic in temperature at {listed}, which {'has' if len(turns) == 1 else 'have'} no end-to-end sign"
    return text


def _signed_sentence(figure, supplies, signs, flips):
    if all(signs[vdd] is None for vdd in supplies):
        return f"{figure} has no sign at any supply"

    # group neighbouring supplies of one sign, breaking at every supply without one
    groups, broken = [], True
    for vdd in supplies:
        if signs[vdd] is None:
            broken = True
            continue
        if groups and not broken and groups[-1][0] == signs[vdd]:
            groups[-1][1].append(vdd)
        else:
            groups.append((signs[vdd], [vdd], broken and bool(groups)))
        broken = False

    # state the common cases briefly
    if len(groups) == 1 and len(groups[0][1]) == 1:
        return f"{figure} {SENSE[groups[0][0]]} with temperature at {_supplies(groups[0][1])}, the only supply with a sign"
    if len({sign for sign, _, _ in groups}) == 1:
        where = [group for _, group, _ in groups]
        if len(where) == 1:
            return f"{figure} {SENSE[groups[0][0]]} with temperature at every supply from {_supplies(where[0])}, with no flip on the grid"
        listed = _join(_supplies(group) for group in where)
        return f"{figure} {SENSE[groups[0][0]]} with temperature at {listed}, with no flip between supplies with signs"
    if len(groups) == 2 and len(flips) == 1 and not groups[1][2] and 0 not in (groups[0][0], groups[1][0]):
        return f"{figure} {SENSE[groups[0][0]]} with temperature below {_flip(flips[0])} and {SENSE[groups[1][0]]} above it"

    # state every group, the flips and the supplies without a sign between groups of unlike sign
    parts = [f"{SENSE[sign]}{' with temperature' if index == 0 else ''} at {_supplies(group)}"
             for index, (sign, group, _) in enumerate(groups)]
    text = f"{figure} {_join(parts)}"
    if flips:
        text += f", flipping at {_join(_flip(flip) for flip in flips)}"
    unplaced = []
    for (sign, group, _), (after, following, apart) in zip(groups, groups[1:]):
        if apart and sign != after and 0 not in (sign, after):
            unplaced += [vdd for vdd in supplies if group[-1] < vdd < following[0]]
    if unplaced:
        verb = "has" if len(unplaced) == 1 else "have"
        text += f", with no flip placed across {_join(f'{vdd:.2f} V' for vdd in unplaced)}, which {verb} no sign"
    return text


def inversion(table):
    """Sign and slope of every figure over the measured span at each supply, and the supplies where the sign flips."""
    if not table.temps[-1] > table.temps[0]:
        raise ScalingError(f"the {table.process} table of {table.cell} spans no temperature")
    spans, gaps = _measured_spans(table)
    result = {}
    for figure in FIGURES:
        if figure == "maxstep":
            continue
        signs, slopes, turns = {}, {}, {}

        # take the change over the measured span at each supply, unless the figure turns inside it
        for vdd in table.supplies:
            if vdd in gaps:
                signs[vdd] = slopes[vdd] = None
                continue
            measured = [temp for temp in table.temps if table.figures[table.name(vdd, temp)] is not None]
            found = turn(measured, [table.figures[table.name(vdd, temp)][figure] for temp in measured])
            if found is not None:
                turns[vdd] = found
                signs[vdd] = slopes[vdd] = None
                continue
            low, high = spans[vdd]
            cold, hot = table.figures[table.name(vdd, low)][figure], table.figures[table.name(vdd, high)][figure]
            change = hot - cold

            # a change within the agreement of two measurements of one point is no change
            if abs(change) <= rebuilt_bound(max(abs(cold), abs(hot))):
                signs[vdd] = 0
            else:
                signs[vdd] = (change > 0) - (change < 0)
            slopes[vdd] = change / (high - low)

        # interpolate the slope between neighbours of opposite sign, never across a gap
        flips, run = [], []
        for vdd in [*table.supplies, None]:
            if vdd is None or signs[vdd] is None:
                nonzero = [value for value in run if signs[value] != 0]
                for low, high in zip(nonzero, nonzero[1:]):
                    if signs[low] != signs[high]:
                        supply = low + slopes[low] * (high - low) / (slopes[low] - slopes[high])
                        flips.append(Flip(supply, (low, high), signs[low], signs[high], (spans[low], spans[high])))
                run = []
            else:
                run.append(vdd)
        sentence = _sentence(figure, table.supplies, signs, flips, turns)
        result[figure] = Inversion(figure, signs, slopes, dict(spans), dict(gaps), flips, sentence, turns)
    return result


# report columns in picoseconds
COLUMNS = (
    ("tau rise", "tau_rise"), ("tau fall", "tau_fall"), ("Tw rise", "tw_rise"), ("Tw fall", "tw_fall"),
    ("reference rise", "reference_rise"), ("reference fall", "reference_fall"), ("tco rise", "tco_rise"), ("tco fall", "tco_fall"),
    ("clock-to-Q rise", "cell_rise"), ("clock-to-Q fall", "cell_fall"),
    ("setup rise", "setup_rise"), ("setup fall", "setup_fall"), ("hold rise", "hold_rise"), ("hold fall", "hold_fall"),
    ("release tau", "release_tau"), ("maxstep", "maxstep"),
)


def _rows(table):
    """Every point of a table, the tensor's first and then the refined points."""
    for name, (vdd, temp) in locations(table).items():
        values = table.figures[name]
        picoseconds = [None if values is None else values[figure] * 1e12 for _, figure in COLUMNS]
        yield name, vdd, temp, table.extrapolated[name], table.status(name), picoseconds, table.why(name)


def _csv(table):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["point", "supply_v", "temperature_c", "extrapolated", "status",
                     *(f"{figure}_ps" for _, figure in COLUMNS), "reason"])
    for name, vdd, temp, extrapolated, status, values, reason in _rows(table):
        writer.writerow([name, f"{vdd:.2f}", f"{temp:g}", "yes" if extrapolated else "no", status,
                         *("" if value is None else f"{value:.6g}" for value in values), reason])
    return stream.getvalue()


def _rst(table):
    title = f"{table.cell}, {table.process} grid"
    measured = sum(1 for name in table.figures if table.status(name) == "measured")
    lines = [title, "=" * len(title), "",
             f"{measured} of {len(table.figures)} points are measured. Times are in ps, and an extrapolated point lies "
             f"outside the supplies or temperatures of the shipped {table.process} points.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - point", "     - supply (V)", "     - temperature (C)", "     - extrapolated", "     - status"]
    lines += [f"     - {label}" for label, _ in COLUMNS] + ["     - reason"]
    for name, vdd, temp, extrapolated, status, values, reason in _rows(table):
        lines += [f"   * - {name}", f"     - {vdd:.2f}", f"     - {temp:g}", f"     - {'yes' if extrapolated else 'no'}", f"     - {status}"]
        lines += [f"     - {'' if value is None else f'{value:.4g}'}" for value in values]
        lines.append(f"     - {reason}")
    return "\n".join(lines) + "\n"


def _plot(table, quantity, path, served=()):
    """Measured points, and the model's lines only along the edges of the intervals that are served.

    Inside a served interval the model is linear in ln along each edge, a
    straight line on the log axis, so each edge is drawn between its two
    corners. A refused interval, or one that lacks a corner, draws no line.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    label = {"tau": "tau", "tw": "Tw"}[quantity]
    figure, axes = plt.subplots(2, 2, figsize=(11, 8), squeeze=False)
    points = locations(table)
    drawn = False
    for row, edge in enumerate(EDGES):
        key = f"{quantity}_{edge}"

        def value(vdd, temp):
            values = table.figures.get(table.name(vdd, temp))
            return math.nan if values is None else values[key] * 1e12

        # against supply, one colour per temperature, then the other way round
        for column, (unit, name) in enumerate((("supply (V)", lambda temp: f"{temp:g} C"), ("temperature (C)", lambda vdd: f"{vdd:.2f} V"))):
            plot = axes[row][column]
            colours = {}
            lines = sorted({pair[1 - column] for pair in points.values()})
            for line in lines:
                along = sorted((pair[column], name_) for name_, pair in points.items() if pair[1 - column] == line)
                measured = [(x, value(*((x, line) if column == 0 else (line, x))), table.extrapolated[name_]) for x, name_ in along]
                measured = [(x, height, mark) for x, height, mark in measured if not math.isnan(height)]
                if not measured:
                    continue
                drawn = True
                colour = colours.setdefault(line, f"C{len(colours) % 10}")

                # draw extrapolated points hollow, and name the line once
                labelled = False
                for hollow in (False, True):
                    chosen = [(x, height) for x, height, mark in measured if mark == hollow]
                    if not chosen:
                        continue
                    plot.plot([x for x, _ in chosen], [height for _, height in chosen], linestyle="none", marker="o", color=colour,
                              markerfacecolor="none" if hollow else colour, label=None if labelled else name(line))
                    labelled = True

            # the served intervals' edges
            for interval in served:
                ends, sides = (interval.supplies, interval.temps) if column == 0 else (interval.temps, interval.supplies)
                for side in sides:
                    pairs = [(x, side) if column == 0 else (side, x) for x in ends]
                    heights = [value(*pair) for pair in pairs]
                    colour = colours.setdefault(side, f"C{len(colours) % 10}")
                    plot.plot(list(ends), heights, color=colour, linewidth=1)
            if plot.lines:
                plot.set_yscale("log")
                plot.legend(fontsize="x-small", ncol=2)
            plot.set_xlabel(unit)
            plot.set_ylabel(f"{label}, {edge.replace('rise', 'rising').replace('fall', 'falling')} data (ps)")
            plot.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"{table.cell}, {table.process}: {label}; extrapolated points hollow, "
                    f"lines along the edges of the {len(served)} served intervals" + ("" if drawn else " (no measured point)"))
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _spans_paragraph(table, entry):
    """Supplies measured over less than the grid's temperature span, and supplies without a sign."""
    full = (table.temps[0], table.temps[-1])
    signed = [vdd for vdd in table.supplies if vdd not in entry.gaps]
    shorter = [vdd for vdd in signed if entry.spans[vdd] != full]
    sentences = []
    if shorter:
        listed = _join(f"{vdd:.2f} V ({_temperatures(entry.spans[vdd])})" for vdd in shorter)
        sentences.append(f"The sign is taken over a shorter span at {listed}.")
    elif signed:
        sentences.append(f"Every supply with a sign is measured from {_temperatures(full)}.")

    # name the points that leave a supply without a sign
    for vdd, names in entry.gaps.items():
        span = entry.spans[vdd]
        measured = [temp for temp in table.temps if table.figures[table.name(vdd, temp)] is not None]
        if span is not None:
            cause = f"only {_temperatures(span)} is measured there"
        elif measured:
            cause = f"only {measured[0]:g} C is measured there"
        else:
            cause = "no point is measured there"
        sentences.append(f"No sign is given at {vdd:.2f} V, because {cause} (no figures at {_join(names)}).")
    return " ".join(sentences)


def _inversion_rst(cell, tables):
    title = f"{cell}, temperature inversion"
    lines = [title, "=" * len(title), "",
             "Each figure's sense at one supply is the sign of its change between the lowest and the highest temperature "
             "measured at that supply, and its slope is that change over the span. A supply has no sign when fewer than two "
             "of its temperatures are measured or when its span is narrower than half the grid's temperature span. "
             "Where the figure rises and falls between neighbouring measured temperatures at one supply, it has no end-to-end "
             "sign there, and the report says where it peaks or dips instead; a change within 1% or 0.5 ps counts as none. "
             "A flip supply is interpolated linearly in the slope between two neighbouring supplies with signs, "
             "never across a supply without one.", ""]
    for process, table in tables.items():
        heading = f"{process}, {table.temps[0]:g} C to {table.temps[-1]:g} C"
        lines += [heading, "-" * len(heading), ""]
        result = inversion(table)
        for entry in result.values():
            lines.append(f"- {entry.sentence}.")

        # every figure shares the spans, because a point has either all figures or none
        first = next(iter(result.values()))
        lines += ["", _spans_paragraph(table, first), ""]

        # tabulate the spans and signs
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - figure"]
        lines += [f"     - {vdd:.2f} V" for vdd in table.supplies]
        lines.append("   * - span")
        lines += [f"     - {'none' if first.spans[vdd] is None else _temperatures(first.spans[vdd])}" for vdd in table.supplies]
        for figure, entry in result.items():
            lines.append(f"   * - {figure}")
            lines += [f"     - {_turn_words(entry.turns[vdd]) if vdd in entry.turns else 'no sign' if entry.signs[vdd] is None else SENSE[entry.signs[vdd]]}"
                      for vdd in table.supplies]
        lines.append("")
    return "\n".join(lines)


GENERATED = ".. Generated by oxsyncsheet scale --report (make scaling-model) from the grid records. Do not edit.\n\n"


def freshness(cell_name):
    """A check that raises StaleRecord for a record made by other code, decks, cell row or netlist than the tree's."""
    cell = cells.cell(cell_name)
    netlist = kitmodule.netlist(cell.name)
    return lambda record: check_fresh(record, cell, netlist)


def stale_records(folder, cell, grid, check):
    """The grid's records that the check finds stale, by point name, and the count of records found."""
    stale, found = {}, 0
    for point in grid.points:
        path = store.record_path(folder, point.name, cell)
        if not path.is_file():
            continue
        record = _read_json(path, "the grid record")
        if not isinstance(record, dict) or not isinstance(record.get("hashes"), dict) or not isinstance(record.get("corner"), str):
            raise ScalingError(f"the grid record {path} is not a mapping with a corner and section hashes")
        found += 1
        try:
            check(record)
        except StaleRecord:
            stale[point.name] = record
    return stale, found


def _sweeps(record):
    """The sweep sections of a record, measured or kept by a failed point."""
    sweeps = []
    for holder in (record, record.get("partial")):
        sections = holder.get("metastability") if isinstance(holder, dict) else None
        if isinstance(sections, dict):
            sweeps += [section for section in sections.values() if isinstance(section, dict)]
    return sweeps


def _output_timed(sweep):
    """A sweep timed on Q's 50% crossing, as every sweep was before the master latch timed it."""
    points = sweep.get("points")
    return ("reference" not in sweep and isinstance(points, list) and bool(points)
            and all(isinstance(point, dict) and "time" in point and "master" not in point for point in points))


def stale_reason(process, stale, found):
    """Why a process with stale grid records is not read, for its one pending row."""
    count = len(stale)
    subject = f"its {count} grid record{'s' * (count != 1)}" if count == found else f"{count} of its {found} grid records"
    were, they, are = ("were", "they", "are") if count != 1 else ("was", "it", "is")

    # Count a record without a sweep (a point that failed earlier) by its
    # metastability hash, which it shares with the output-timed sweeps of the same code.
    timed_on_q = {record["hashes"].get("metastability") for record in stale.values()
                  if any(_output_timed(sweep) for sweep in _sweeps(record))}
    if timed_on_q and all(record["hashes"].get("metastability") in timed_on_q for record in stale.values()):
        left = "" if count == found else f" left out of the {process} model and"
        reason = (f"{subject} {were} measured with the output-timed sweep (Q's 50% crossing) before the sweep was timed on the "
                  f"master latch, so {they} {are} stale and {are}{left} measured again by a later issue")
    else:
        left = (f"no {process} record is read until {they} {are} measured again" if count == found
                else f"{they} {are} left out of the {process} model until {they} {are} measured again")
        reason = (f"{subject} {were} made by other measurement code, decks, cell row or netlist than the tree's "
                  f"({_join(sorted(stale))}), so {they} {are} stale and {left}")
    return reason


def model_tables(cell, processes, results, refined=None, kit=None, check=None):
    """The tables of a cell's processes with the points that the interval check added, and the rows of their records.

    A process whose records are all stale has no table; its row says why.
    """
    kit = kit or kitmodule.Kit()
    check = check or freshness(cell)
    shipped = kit.shipped_points()
    tables, rows = {}, []
    for process in processes:
        found = grid(process, shipped, refined(process) if refined else ())

        # leave stale records out of the model rather than mix two kinds of record in one model,
        # and refuse a process whose records are all stale
        stale, count = stale_records(results, cell, found, check)
        if stale:
            reason = stale_reason(process, stale, count)
            rows.append(f"scaling:{cell}/{process}  {reason}")
            if len(stale) == count:
                print(f"{cell} {process}: not read, {reason}", flush=True)
                continue
            print(f"{cell} {process}: {len(stale)} stale record{'s' * (len(stale) != 1)} left out, {reason}", flush=True)
        fresh_count = count - len(stale)
        print(f"{cell} {process}: {fresh_count} grid record{' is' if fresh_count == 1 else 's are'} fresh", flush=True)
        table = load_table(results, cell, found, allow_missing=True, stale=set(stale))
        tables[process] = table
        rows += pending_rows(table)
    return tables, rows


def report(cell, processes, results, out, kit=None, check=None, interval_check=None):
    """Grid tables, models, plots and the inversion statements of one cell, over the processes whose records are all fresh.

    The interval check (the committed one for the committed records, unless
    given) adds its refined points to the grid, and its refused intervals
    join the pending rows. A check that does not hold for these models stands
    as one row, and then no interval is served.
    """
    from . import intervals

    # the committed check belongs to the committed records, and any other folder starts without one
    if interval_check is None:
        own = Path(results).resolve() == (intervals.ROOT / "results" / "grid").resolve()
        interval_check = intervals.read_check(cell, allow_missing=True) if own else intervals.empty_check(cell)
    out = Path(out)
    tables, point_rows = model_tables(cell, processes, results, interval_check.refined, kit, check)
    changed = intervals.stale(interval_check, tables) if tables else []
    rows = []
    if changed:
        rows.append(f"scaling:{cell}/intervals  the interval check does not hold for these records, models and code "
                    f"({'; '.join(changed[:3])}{'; ...' if len(changed) > 3 else ''}), so no interval is served until make intervals runs again")
    rows += point_rows
    for process, table in tables.items():
        served = [] if changed else [state.interval for state in intervals.states(interval_check, table) if state.served]
        if not changed:
            rows += intervals.pending_rows(interval_check, table)
        rows += last_interval_rows(table)
        counts = {status: sum(1 for name in table.figures if table.status(name) == status)
                  for status in ("measured", "missed", "failed", "missing")}
        print(f"{cell} {process}: {counts['measured']} measured, {counts['missed']} missed, {counts['failed']} failed, "
              f"{counts['missing']} missing of {len(table.figures)} points, {len(served)} intervals served", flush=True)

        # write the table, the model and the plots
        stem = out / f"{cell}.{process}"
        written = [Path(f"{stem}.csv"), Path(f"{stem}.rst")]
        store.atomic_write(written[0], _csv(table))
        store.atomic_write(written[1], _rst(table))
        written.append(write_model(Path(f"{stem}.model.json"), table))
        for quantity in ("tau", "tw"):
            written.append(Path(f"{stem}.{quantity}.png"))
            _plot(table, quantity, written[-1], served)
        for path in written:
            print(f"wrote {path}", flush=True)

    path = out / f"{cell}.inversion.rst"
    store.atomic_write(path, GENERATED + _inversion_rst(cell, tables))
    print(f"wrote {path}", flush=True)

    path = out / f"{cell}.summary.rst"
    store.atomic_write(path, GENERATED + summary_rst(tables))
    print(f"wrote {path}", flush=True)

    # the rows that signoff/pending must hold for this cell's grid
    path = out / f"{cell}.pending"
    store.atomic_write(path, "".join(f"{row}\n" for row in rows))
    print(f"wrote {path} with {len(rows)} rows", flush=True)
    return tables


# agreement of a freshly measured grid record with the committed one
REBUILT_PERCENT = 1.0
REBUILT_PS = 0.5


def rebuilt_bound(committed):
    return max(REBUILT_PERCENT / 100 * abs(committed), REBUILT_PS * 1e-12)


def compare(fresh, committed, fit=fit_edge):
    """Figures of a fresh grid record against the committed record of the same point.

    Returns the list of misses, each a sentence. Two failed records agree when
    their reasons are equal; a point that failed in one and not the other is a miss.
    """
    where = f"{committed.get('cell', 'an unnamed cell')} at {committed.get('corner', 'an unnamed point')}"
    for key in ("cell", "corner", "process", "vdd", "temp", "extrapolated"):
        if key not in fresh or key not in committed:
            raise ScalingError(f"a record of {where} has no {key}")
        if fresh[key] != committed[key]:
            raise ScalingError(f"the fresh record of {where} gives {key} {fresh.get(key)!r}, the committed one {committed.get(key)!r}")
    states = (fresh.get("status"), committed.get("status"))
    for record, state in zip((fresh, committed), states):
        if state == "failed" and not (isinstance(record.get("reason"), str) and record["reason"].strip()):
            raise ScalingError(f"a failed record of {where} gives no reason")
    if "failed" in states:
        if states == ("failed", "failed") and fresh.get("reason") == committed.get("reason"):
            return []
        return [f"{where}: fresh {states[0]} ({fresh.get('reason')}), committed {states[1]} ({committed.get('reason')})"]
    outcomes = []
    for record in (fresh, committed):
        try:
            outcomes.append(figures(record, fit))
        except ModelMiss as miss:
            outcomes.append(str(miss))
    if isinstance(outcomes[0], str) or isinstance(outcomes[1], str):
        if outcomes[0] == outcomes[1]:
            return []
        shown = [value if isinstance(value, str) else "a model" for value in outcomes]
        return [f"{where}: fresh gives {shown[0]}, committed gives {shown[1]}"]
    new, old = outcomes
    misses = []
    for name in FIGURES:
        bound = rebuilt_bound(old[name])
        if not abs(new[name] - old[name]) <= bound:
            misses.append(f"{where}: {name} {new[name] * 1e12:.4f} ps fresh, {old[name] * 1e12:.4f} ps committed, "
                          f"apart by more than {bound * 1e12:.4f} ps")
    return misses


def pending_rows(table):
    """Rows of signoff/pending for the points without figures, failed or without a model."""
    rows = []
    for name in sorted(table.figures, key=lambda point: (kitmodule.parse_corner(point).vdd, kitmodule.parse_corner(point).temp)):
        # a measured point needs no row, and the stale ones stand in their process's row
        if table.status(name) == "measured" or name in table.stale:
            continue
        reason = table.why(name).removeprefix(f"{table.cell} at {name}: ").removeprefix(f"{table.cell} at {name}, ")
        reason = reason.removeprefix(f"{table.cell} ")
        rows.append(f"scaling:{table.cell}/{name}  {reason or 'failed without a reason'}")
    return rows


def complete(table, supplies, temps):
    """The intervals between neighbouring supplies and temperatures whose four corners all have a model."""
    found = []
    for low, high in zip(supplies, supplies[1:]):
        for cold, hot in zip(temps, temps[1:]):
            corners = [table.name(vdd, temp) for vdd in (low, high) for temp in (cold, hot)]
            if all(table.status(name) == "measured" for name in corners):
                found.append(((low, high), (cold, hot)))
    return found


def last_interval_rows(table):
    """Rows for a grid whose last supply interval, last temperature interval or both hold no interval with a model at all four corners.

    The replay rows of a process take one point in each of these, so a grid
    without such an interval has no point to replay there.
    """
    supplies, temps = list(table.supplies), list(table.temps)
    if len(supplies) < 2 or len(temps) < 2:
        raise ScalingError(f"the {table.process} grid of {table.cell} needs two supplies and two temperatures to have intervals")
    intervals = complete(table, supplies, temps)
    last_supply, last_temp = (supplies[-2], supplies[-1]), (temps[-2], temps[-1])
    wanted = (
        ("last_supply", f"no temperature interval at the last supply interval, {last_supply[0]:.2f} to {last_supply[1]:.2f} V, "
         f"has a model at all four corners", [interval for interval in intervals if interval[0] == last_supply]),
        ("last_temperature", f"no supply interval at the last temperature interval, {last_temp[0]:g} to {last_temp[1]:g} C, "
         f"has a model at all four corners", [interval for interval in intervals if interval[1] == last_temp]),
        ("last_both", f"the interval of {last_supply[0]:.2f} to {last_supply[1]:.2f} V and {last_temp[0]:g} to {last_temp[1]:g} C, "
         f"the last of both axes, lacks a model at one of its corners", [interval for interval in intervals if interval == (last_supply, last_temp)]),
    )
    rows = []
    for key, statement, found in wanted:
        if not found:
            rows.append(f"scaling:{table.cell}/{table.process}_{key}  {statement}, so the {table.process} grid has no replay point there")
    return rows


# pairs of figures shown together in the summary, with their heading
SUMMARY = (
    ("tau (rising / falling data), ps", "tau_rise", "tau_fall"),
    ("Tw (rising / falling data), ps", "tw_rise", "tw_fall"),
    ("master reference at Tdc 1e-10 s (rising / falling data), ps", "reference_rise", "reference_fall"),
    ("clock-to-Q at 122.5 ps and 3.43 fF (cell_rise / cell_fall), ps", "cell_rise", "cell_fall"),
    ("setup (rising / falling data), ps", "setup_rise", "setup_fall"),
    ("hold (rising / falling data), ps", "hold_rise", "hold_fall"),
)


def summary_rst(tables):
    """Supply by temperature matrices of the paired figures, per process, in reStructuredText."""
    lines = []
    for process, table in tables.items():
        heading = f"Process {process}"
        lines += [heading, "~" * len(heading), ""]
        for title, first, second in SUMMARY:
            lines += [f".. list-table:: {process}: {title}", "   :header-rows: 1", "", "   * - supply"]
            lines += [f"     - {temp:g} C" for temp in table.temps]
            for vdd in table.supplies:
                lines.append(f"   * - {vdd:.2f} V")
                for temp in table.temps:
                    name = table.name(vdd, temp)
                    values = table.figures.get(name)
                    if values is None:
                        lines.append(f"     - {table.status(name)}")
                    else:
                        mark = "*" if table.extrapolated[name] else ""
                        lines.append(f"     - {values[first] * 1e12:.4g} / {values[second] * 1e12:.4g}{mark}")
            lines.append("")
    return "\n".join(lines)


# the report of the interval check

INTERVALS_GENERATED = ".. Generated by oxsyncsheet intervals (make intervals) from the committed interval check. Do not edit.\n\n"


def intervals_rst(check, tables):
    """The short report of the check: what ran, then per process every interval replayed and every leaf's state."""
    from .intervals import BOUND, check_data, states
    data = check_data(check)
    lines = [f"Made by {check.run}: {data['runs']} runs in {data['core_seconds']:.0f} core-seconds over "
             f"{len(check.results)} interval centres. The figures are the V/T replay's, each an error over its allowance, "
             f"and an interval passes when both are at most {BOUND}. The check stores the hashes of the grid records, the "
             f"models, the model builder, the replay code, the measurement code, the decks and the netlist, and the "
             f"interval report test fails when one of them differs.", ""]
    for process, table in tables.items():
        state_of = {state.interval.key: state for state in states(check, table)}
        replayed = sorted((result for result in check.results.values() if result["interval"].process == process),
                          key=lambda result: result["interval"].key)
        split_keys = {interval.key for interval, _, _ in check.splits_of(process)}
        served = sum(1 for state in state_of.values() if state.served)
        refused = sum(1 for state in state_of.values() if not state.served and state.row.endswith(state.interval.name))
        added = sorted(set(table.refined))
        heading = f"Intervals of {process}"
        lines += [heading, "~" * len(heading), "",
                  f"{len(replayed)} centres replayed, {served} intervals served, {len(split_keys)} split, {refused} refused; "
                  f"{len(added)} points added by refinement{': ' + ', '.join(added) if added else ''}; "
                  f"{sum(result.get('runs', 0) for result in replayed)} runs in "
                  f"{sum(result.get('core_seconds', 0) for result in replayed):.0f} core-seconds.", ""]
        if not replayed:
            lines += ["No interval of this process has a model at all four corners.", ""]
            continue
        lines += [f".. list-table:: {process}: centre replays", "   :header-rows: 1", "",
                  "   * - interval", "     - round", "     - vt_error_ratio", "     - vt_textra_error_ratio", "     - state",
                  "     - runs", "     - core-s"]
        for result in replayed:
            interval = result["interval"]
            if interval.key in split_keys:
                axis, at = next((axis, at) for split, axis, at in check.splits_of(process) if split.key == interval.key)
                state = f"split at {at:g} {'V' if axis == 'supply' else 'C'}"
            elif interval.key in state_of:
                state = "served" if state_of[interval.key].served else "refused"
            else:
                state = "not a leaf"
            figures = (["failed", "failed"] if result["status"] == "failed"
                       else [f"{result['vt_error_ratio']:.3f}", f"{result['vt_textra_error_ratio']:.3f}"])
            lines += [f"   * - {interval.words}", f"     - {interval.round}", *(f"     - {figure}" for figure in figures),
                      f"     - {state}", f"     - {result.get('runs', 0)}", f"     - {result.get('core_seconds', 0):.0f}"]
        lines.append("")
    return INTERVALS_GENERATED + "\n".join(lines)
