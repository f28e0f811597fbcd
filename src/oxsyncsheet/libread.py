# Reading back a written Liberty file
import bisect
import math
import re
from pathlib import Path

from .kit import CAPACITANCE_UNITS, KitError, blank_comments, load_unit, time_scale

# constraint template variables by axis
AXES = {"related_pin_transition": "clock_slew", "constrained_pin_transition": "data_slew"}


class LibertyError(RuntimeError):
    pass


class Body(str):
    """Text of a group that knows the file line on which it starts."""

    def __new__(cls, text, line):
        body = super().__new__(cls, text)
        body.line = line
        return body


def _line(text, position):
    """File line of a position in a Body, or in plain text taken as the whole file."""
    return getattr(text, "line", 1) + text.count("\n", 0, position)


def _block(text, start):
    """Text of the group whose opening brace is at or after start, up to its closing brace."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return Body(text[opening + 1:index], _line(text, opening + 1))
    raise LibertyError("a group is not closed")


def _strip(body):
    """Blank nested groups, leaving the simple attributes of this level at their own places."""
    out, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        keep = character == "\n" or (depth == 0 and character not in "{}")
        out.append(character if keep else " ")
    return "".join(out)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"the Liberty file {path} is missing: write it first")
    text = blank_comments(path.read_text())
    library = re.search(r"library\s*\(\s*\"?([^\")]+)\"?\s*\)", text)
    if not library:
        raise LibertyError(f"{path} holds no library group")
    body = _block(text, library.end())

    # read the units of time and load
    found = _located(body, f"{path}: library {library[1]}")
    if "time_unit" not in found:
        raise LibertyError(f"{path} has no time_unit")
    value, line = found["time_unit"]
    try:
        seconds = time_scale(value.strip('"'))
    except KitError as error:
        raise LibertyError(f"{path} line {line}: {error}") from None
    loads = list(re.finditer(r"(?<![\w.])capacitive_load_unit\s*\(([^)]*)\)", _strip(body)))
    if not loads:
        raise LibertyError(f"{path} has no capacitive_load_unit")
    lines = [_line(body, match.start()) for match in loads]
    if len(loads) > 1:
        raise LibertyError(f"{path}: library {library[1]} gives capacitive_load_unit on line {lines[0]} "
                           f"and again on line {lines[1]}")
    try:
        multiplier, unit = load_unit(loads[0][1])
    except KitError as error:
        raise LibertyError(f"{path} line {lines[0]}: {error}") from None

    cells = _named(text, "cell", path)
    templates = _named(text, "lu_table_template", path)
    return {"name": library[1], "time_scale": seconds, "capacitance_scale": multiplier * CAPACITANCE_UNITS[unit],
            "cells": cells, "templates": templates, "path": path}


def _named(text, kind, path):
    """Body of every group of one kind by name, each name given once."""
    found = {}
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]+)\"?\s*\)", text):
        body = _block(text, match.end())
        if match[1] in found:
            raise LibertyError(f"{path} gives {kind} {match[1]} on line {_line(text, found[match[1]][0])} "
                               f"and again on line {_line(text, match.start())}")
        found[match[1]] = (match.start(), body)
    return {name: body for name, (_, body) in found.items()}


def loaded(source):
    """A library read once and passed on, or read now from its path."""
    return source if isinstance(source, dict) else read(source)


def _located(body, where):
    """Text and file line of each simple attribute of one group level, which may stand there once."""
    found = {}
    for match in re.finditer(r"(\w+)\s*:\s*([^;]+);", _strip(body)):
        name, line = match[1], _line(body, match.start())
        if name in found:
            raise LibertyError(f"{where} gives {name} on line {found[name][1]} and again on line {line}")
        found[name] = (match[2].strip(), line)
    return found


def _simple(body, where):
    """Simple attributes of one group level, numbers as floats and strings without quotes."""
    found = {}
    for name, (value, _) in _located(body, where).items():
        if value.startswith('"'):
            found[name] = value.strip('"')
        else:
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = value
    return found


def attributes(library, cell):
    """Simple attributes of a cell, numbers as floats and strings without quotes."""
    if cell not in library["cells"]:
        raise LibertyError(f"{library['path']} has no cell {cell}")
    return _simple(library["cells"][cell], f"{library['path']}: cell {cell}")


def pin_attributes(library, cell, pin):
    """Simple attributes of one pin group of a cell."""
    path = library["path"]
    if cell not in library["cells"]:
        raise LibertyError(f"{path} has no cell {cell}")
    pins = [body for name, body in _groups(library["cells"][cell], "pin") if name == pin]
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    if len(pins) > 1:
        raise LibertyError(f"{path}: cell {cell} has {len(pins)} pin groups named {pin}")
    return _simple(pins[0], f"{path}: cell {cell} pin {pin}")


# metastability times of each data edge, and whether each must be positive
EDGE_FIGURES = {"tau": True, "tw": True, "reference": False, "reference_tdc": True, "q_tau": True,
                "mtbf_tau": True, "mtbf_tw": True, "tco": True, "boundary": False, "capture": True}
SIDES = ("capture", "miss")


def metastability(source, cell, pin):
    """The define()d metastability attributes of a cell's data pin in SI units."""
    library = loaded(source)
    found = pin_attributes(library, cell, pin)
    where = f"{library['path']}: cell {cell} pin {pin}"
    time, load = library["time_scale"], library["capacitance_scale"]

    def take(name, scale, positive=True):
        if name not in found:
            raise LibertyError(f"{where} has no attribute {name}")
        value = found[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise LibertyError(f"{where}: attribute {name} is '{value}', not a number")
        if positive and value <= 0:
            raise LibertyError(f"{where}: attribute {name} is '{value}', not a positive number")
        return value * scale

    result = {"time_scale": time}
    for edge in ("rise", "fall"):
        result[edge] = {quantity: take(f"metastability_{quantity}_{edge}", time, positive)
                        for quantity, positive in EDGE_FIGURES.items()}
        name = f"metastability_side_{edge}"
        if name not in found:
            raise LibertyError(f"{where} has no attribute {name}")
        if found[name] not in SIDES:
            raise LibertyError(f"{where}: attribute {name} is '{found[name]}', not capture or miss")
        result[edge]["side"] = found[name]
    result["release_master"] = take("metastability_release_tau_master", time)
    result["release_slave"] = take("metastability_release_tau_slave", time)
    result["data_slew"] = take("metastability_data_slew", time)
    result["clock_slew"] = take("metastability_clock_slew", time)
    result["load"] = take("metastability_load", load)
    result["maxstep"] = take("metastability_maxstep", time)
    result["edge_step"] = take("metastability_edge_step", time)

    # read the data-edge window of each edge, which must hold the boundary
    for edge in ("rise", "fall"):
        names = [f"metastability_window_{end}_{edge}" for end in ("early", "late")]
        early, late = (take(name, time, positive=False) for name in names)
        if not early < late:
            raise LibertyError(f"{where}: attribute {names[0]} is '{found[names[0]]}', not before {names[1]} '{found[names[1]]}'")
        if not early < result[edge]["boundary"] < late:
            boundary = f"metastability_boundary_{edge}"
            raise LibertyError(f"{where}: attributes {names[0]} '{found[names[0]]}' and {names[1]} '{found[names[1]]}' "
                               f"do not hold {boundary} '{found[boundary]}'")
        result[edge]["data_window"] = (early, late)
    return result


def _groups(text, kind):
    """Name and body of every group of one kind in the text, nested ones included."""
    pattern = rf"(?<![\w.]){kind}\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{{"
    return [(match[1], _block(text, match.start())) for match in re.finditer(pattern, text)]


def _complex(body, name, where):
    """The quoted strings of a complex attribute such as index_1 or values, or None."""
    matches = list(re.finditer(rf"(?<![\w.]){name}\s*\(([^)]*)\)\s*;", _strip(body)))
    if not matches:
        return None
    if len(matches) > 1:
        raise LibertyError(f"{where} gives {name} on line {_line(body, matches[0].start())} "
                           f"and again on line {_line(body, matches[1].start())}")
    match = matches[0]
    if not re.fullmatch(r"[\s,\\]*", re.sub(r'"[^"]*"', "", match[1])):
        raise LibertyError(f"{where} {name} holds text outside its quoted strings")
    return re.findall(r'"([^"]*)"', match[1])


def _numbers(text, where):
    values = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise LibertyError(f"{where} holds '{item.strip()}', not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where} holds '{item.strip()}', not a finite number")
        values.append(value)
    return values


def constraint(source, cell, pin, timing_type, kind):
    """One constraint table of an input pin in seconds, with values[i][j] at clock_slew[i] and data_slew[j].

    The rows follow the clock slew whatever the order of the variables in the table's template.
    """
    library = loaded(source)
    path = library["path"]
    if cell not in library["cells"]:
        raise LibertyError(f"{path} has no cell {cell}")
    where = f"{path}: cell {cell} pin {pin}"

    # find the pin and its timing group
    pins = [body for name, body in _groups(library["cells"][cell], "pin") if name == pin]
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    if len(pins) > 1:
        raise LibertyError(f"{path}: cell {cell} has {len(pins)} pin groups named {pin}")
    timings = []
    for _, body in _groups(pins[0], "timing"):
        found = _simple(body, f"{where} timing group")
        if found.get("timing_type") == timing_type:
            timings.append(body)
    if not timings:
        raise LibertyError(f"{where} has no timing group of timing_type {timing_type}")
    if len(timings) > 1:
        raise LibertyError(f"{where} has {len(timings)} timing groups of timing_type {timing_type}")
    where = f"{where} {timing_type}"

    # find the table and its template
    tables = _groups(timings[0], kind)
    if not tables:
        raise LibertyError(f"{where} has no {kind} table")
    if len(tables) > 1:
        raise LibertyError(f"{where} has {len(tables)} {kind} tables")
    template_name, table = tables[0]
    where = f"{where} {kind}"
    if template_name not in library["templates"]:
        raise LibertyError(f"{where} names lu_table_template {template_name}, which the library lacks")
    template = library["templates"][template_name]
    simple = _simple(template, f"{path}: lu_table_template {template_name}")
    axes = []
    for number in ("1", "2"):
        variable = simple.get(f"variable_{number}")
        if variable not in AXES:
            raise LibertyError(f"{path}: lu_table_template {template_name} has variable_{number} {variable}, "
                               f"and a constraint table needs {' and '.join(AXES)}")
        axes.append(AXES[variable])
    if axes[0] == axes[1]:
        raise LibertyError(f"{path}: lu_table_template {template_name} gives {axes[0]} for both variables")

    # read the indexes, the table's own before the template's
    indexes = []
    for number in ("1", "2"):
        name = f"index_{number}"
        strings = _complex(table, name, where) or _complex(template, name, f"{path}: lu_table_template {template_name}")
        if not strings:
            raise LibertyError(f"{where} has no {name}, in the table or its template")
        if len(strings) != 1:
            raise LibertyError(f"{where} gives {name} as {len(strings)} strings, not one")
        index = _numbers(strings[0], f"{where} {name}")
        _axis(index, f"{where} {name}")
        indexes.append(index)

    # read the values, one string per row
    rows = _complex(table, "values", where)
    if rows is None:
        raise LibertyError(f"{where} has no values")
    if len(rows) != len(indexes[0]):
        raise LibertyError(f"{where} has {len(rows)} rows of values, and index_1 has {len(indexes[0])} points")
    values = []
    for place, line in enumerate(rows):
        numbers = _numbers(line, f"{where} row {place + 1}")
        if len(numbers) != len(indexes[1]):
            raise LibertyError(f"{where} row {place + 1} has {len(numbers)} values, "
                               f"and index_2 has {len(indexes[1])} points")
        values.append(numbers)

    # turn rows to clock slew and scale to seconds
    scale = library["time_scale"]
    if axes[0] == "data_slew":
        values = [list(column) for column in zip(*values)]
        indexes.reverse()
    return {"clock_slew": [value * scale for value in indexes[0]],
            "data_slew": [value * scale for value in indexes[1]],
            "values": [[value * scale for value in line] for line in values]}


def _axis(index, name):
    if len(index) < 2:
        raise LibertyError(f"{name} has {len(index)} points, and interpolation needs at least 2")
    if any(not math.isfinite(value) for value in index):
        raise LibertyError(f"{name} holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{name} is not strictly ascending")


def _interval(index, x, name):
    """Lower grid point of the interval holding x and the weight of the upper one."""
    if not math.isfinite(x) or not index[0] <= x <= index[-1]:
        raise LibertyError(f"{x!r} lies outside {name} from {index[0]!r} to {index[-1]!r}")
    lower = min(bisect.bisect_right(index, x) - 1, len(index) - 2)
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(index_1, index_2, values, x1, x2):
    """Value at (x1, x2) of a table with values[i][j] at index_1[i], index_2[j], without extrapolation."""
    _axis(index_1, "index_1")
    _axis(index_2, "index_2")
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise LibertyError(f"the values are not {len(index_1)} rows of {len(index_2)}")
    row, weight_1 = _interval(index_1, x1, "index_1")
    column, weight_2 = _interval(index_2, x2, "index_2")
    low = values[row][column] * (1 - weight_2) + values[row][column + 1] * weight_2
    high = values[row + 1][column] * (1 - weight_2) + values[row + 1][column + 1] * weight_2
    return low * (1 - weight_1) + high * weight_1
