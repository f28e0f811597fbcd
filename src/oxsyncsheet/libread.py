# Reading back a written Liberty file
import re
from pathlib import Path

from .kit import SCALE, unit_scale


class LibertyError(RuntimeError):
    pass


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
                return text[opening + 1:index]
    raise LibertyError("a group is not closed")


def _strip(body):
    """Drop nested groups, leaving the simple attributes of this level."""
    out, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            out.append(character)
    return "".join(out)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"the Liberty file {path} is missing: write it first")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    library = re.search(r"library\s*\(\s*\"?([^\")]+)\"?\s*\)", text)
    if not library:
        raise LibertyError(f"{path} holds no library group")
    top = _strip(_block(text, library.end()))
    time_unit = re.search(r"time_unit\s*:\s*\"([^\"]+)\"", top)
    load_unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", top)
    if not time_unit or not load_unit:
        raise LibertyError(f"{path} has no time_unit or capacitive_load_unit")
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([^\")]+)\"?\s*\)", text):
        cells[match[1]] = _block(text, match.end())
    return {"name": library[1], "time_scale": unit_scale(time_unit[1]),
            "capacitance_scale": float(load_unit[1]) * SCALE[load_unit[2].lower()], "cells": cells, "path": path}


def attributes(library, cell):
    """Simple attributes of a cell, numbers as floats and strings without quotes."""
    if cell not in library["cells"]:
        raise LibertyError(f"{library['path']} has no cell {cell}")
    found = {}
    for name, value in re.findall(r"(\w+)\s*:\s*([^;]+);", _strip(library["cells"][cell])):
        value = value.strip()
        if value.startswith('"'):
            found[name] = value.strip('"')
        else:
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = value
    return found


def metastability(path, cell):
    """The define()d metastability attributes of a cell in SI units."""
    library = read(path)
    found = attributes(library, cell)
    time, load = library["time_scale"], library["capacitance_scale"]
    result = {"time_scale": time}

    def take(name, scale=None):
        if name not in found:
            raise LibertyError(f"{path}: cell {cell} has no attribute {name}")
        value = found[name]
        if scale is None:
            return value
        if not isinstance(value, float):
            raise LibertyError(f"{path}: attribute {name} of {cell} is '{value}', not a number")
        return value * scale

    for edge in ("rise", "fall"):
        result[edge] = {
            "tau": take(f"metastability_tau_{edge}", time),
            "tw": take(f"metastability_tw_{edge}", time),
            "tco": take(f"metastability_tco_{edge}", time),
            "boundary": take(f"metastability_boundary_{edge}", time),
            "side": take(f"metastability_side_{edge}"),
        }
    result["data_slew"] = take("metastability_data_slew", time)
    result["clock_slew"] = take("metastability_clock_slew", time)
    result["load"] = take("metastability_load", load)
    return result
