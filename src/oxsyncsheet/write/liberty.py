# Liberty writer
import math
from pathlib import Path

import jinja2

from oxsyncsheet import kit, store

TEMPLATES = Path(__file__).with_name("templates")

EDGES = ("rise", "fall")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
SIDES = ("capture", "miss")

# data pin attributes, each declared once with define()
EDGE_QUANTITIES = ("tau", "tw", "reference", "reference_tdc", "q_tau", "mtbf_tau", "mtbf_tw", "tco", "boundary", "capture", "window_early", "window_late")
CELL_QUANTITIES = ("release_tau_master", "release_tau_slave", "data_slew", "clock_slew", "load", "maxstep", "edge_step")
DEFINES = tuple(
    [(f"metastability_{quantity}_{edge}", "float") for quantity in EDGE_QUANTITIES for edge in EDGES]
    + [(f"metastability_side_{edge}", "string") for edge in EDGES]
    + [(f"metastability_{quantity}", "float") for quantity in CELL_QUANTITIES]
)

# model figures written as they are, in seconds, and whether each must be positive
MODEL_FIGURES = {"tau": True, "tw": True, "reference": False, "reference_tdc": True, "q_tau": True,
                 "mtbf_tau": True, "mtbf_tw": True}

# timing types by sampling edge
TIMING = {
    "rise": {"edge": "rising_edge", "setup": "setup_rising", "hold": "hold_rising"},
    "fall": {"edge": "falling_edge", "setup": "setup_falling", "hold": "hold_falling"},
}


def number(value):
    text = f"{value:.7g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


class _Section:
    """Checked access to one cell's record, so every error names the cell and section."""

    def __init__(self, cell_name, record):
        self.cell = cell_name
        self.record = record

    def fail(self, path, problem):
        return ValueError(f"{self.cell}: section {'.'.join(path)} {problem}")

    def get(self, *path):
        node = self.record
        for depth, key in enumerate(path):
            if not isinstance(node, dict) or key not in node:
                raise self.fail(path[:depth + 1], "is missing")
            node = node[key]
        return node

    def number(self, *path, positive=False):
        return self.check_number(self.get(*path), path, positive)

    def check_number(self, value, path, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.fail(path, f"holds {value!r}, not a number")
        if not math.isfinite(value):
            raise self.fail(path, f"holds {value!r}, not a finite number")
        if positive and value <= 0:
            raise self.fail(path, f"holds {value!r}, which must be positive")
        return float(value)

    def index(self, *path):
        values = self.get(*path)
        if not isinstance(values, list) or not values:
            raise self.fail(path, "is not a non-empty list")
        values = [self.check_number(value, path + (str(place),), positive=True) for place, value in enumerate(values)]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise self.fail(path, "is not strictly ascending")
        return values

    def table(self, path, rows, columns):
        values = self.get(*path)
        if not isinstance(values, list) or len(values) != rows:
            count = len(values) if isinstance(values, list) else "no"
            raise self.fail(path, f"has {count} rows, expected {rows}")
        checked = []
        for place, line in enumerate(values):
            where = path + (str(place),)
            if not isinstance(line, list) or len(line) != columns:
                count = len(line) if isinstance(line, list) else "no"
                raise self.fail(where, f"has {count} values, expected {columns}")
            checked.append([self.check_number(value, where) for value in line])
        return checked


def _scaled(values, scale):
    return [value / scale for value in values]


def _scaled_table(rows, scale):
    return [row(_scaled(line, scale)) for line in rows]


def _placeholders(count):
    return ", ".join(str(place + 1) for place in range(count))


def _data_window(section, edge, boundary):
    """The data arrivals, early and late, that the sweep's data-edge window spans around the boundary."""
    path = ("metastability", edge, "data_window")
    window = section.get(*path)
    if not isinstance(window, (list, tuple)) or len(window) != 2:
        raise section.fail(path, f"holds {window!r}, not two numbers")
    early, late = (section.check_number(value, path + (str(place),)) for place, value in enumerate(window))
    if not early < late:
        raise section.fail(path, f"holds {window!r}, whose early end is not before its late end")
    if not early < boundary < late:
        raise section.fail(path, f"holds {window!r}, which does not contain the boundary {boundary!r}")
    return early, late


def _cell_context(entry, corner_name, header, templates):
    for key in ("cell", "record", "area", "models"):
        if key not in entry:
            raise ValueError(f"a cell entry of the library has no '{key}'")
    cell = entry["cell"]
    record = entry["record"]
    section = _Section(cell.name, record)

    # cell table entry
    if cell.storage == "latch":
        raise NotImplementedError(f"{cell.name}: the Liberty writer does not model latches yet")
    if cell.storage != "ff":
        raise ValueError(f"{cell.name}: storage '{cell.storage}' in the cell table is neither ff nor latch")
    if cell.held or len(cell.outputs) != 1:
        raise NotImplementedError(
            f"{cell.name}: the Liberty writer models a flip-flop with one output and no held pins, "
            f"and this cell has outputs {', '.join(cell.outputs)} and held pins {', '.join(cell.held) or 'none'}")
    if cell.event not in TIMING:
        raise ValueError(f"{cell.name}: event '{cell.event}' in the cell table is neither rise nor fall")

    # record identity
    if section.get("cell") != cell.name:
        raise ValueError(f"{cell.name}: the record is for cell {record.get('cell')!r}")
    if section.get("corner") != corner_name:
        raise ValueError(f"{cell.name}: the record is for corner {record.get('corner')!r}, not {corner_name}")

    time = header["time_scale"]
    load = header["capacitance_scale"]

    # delay tables
    slews = section.index("tables", "index_slew")
    loads = section.index("tables", "index_load")
    delay_template = f"oxs_delay_template_{len(slews)}x{len(loads)}"
    templates[delay_template] = {
        "name": delay_template,
        "variable_1": "input_net_transition",
        "variable_2": "total_output_net_capacitance",
        "index_1": _placeholders(len(slews)),
        "index_2": _placeholders(len(loads)),
    }
    delays = {
        "template": delay_template,
        "index_1": row(_scaled(slews, time)),
        "index_2": row(_scaled(loads, load)),
        "tables": [(name, _scaled_table(section.table(("tables", name), len(slews), len(loads)), time))
                   for name in DELAY_TABLES],
    }

    # setup and hold tables, each on its own index
    constraints = []
    for kind in ("setup", "hold"):
        tables = []
        for edge in EDGES:
            name = f"{kind}_{edge}"
            clock_slews = section.index("constraints", name, "index_clock_slew")
            data_slews = section.index("constraints", name, "index_data_slew")
            template = f"oxs_constraint_template_{len(clock_slews)}x{len(data_slews)}"
            templates[template] = {
                "name": template,
                "variable_1": "related_pin_transition",
                "variable_2": "constrained_pin_transition",
                "index_1": _placeholders(len(clock_slews)),
                "index_2": _placeholders(len(data_slews)),
            }
            rows = section.table(("constraints", name, "values"), len(clock_slews), len(data_slews))
            tables.append((f"{edge}_constraint", template, row(_scaled(clock_slews, time)), row(_scaled(data_slews, time)),
                           _scaled_table(rows, time)))
        constraints.append({"timing_type": TIMING[cell.event][kind], "tables": tables})

    # pin capacitance
    pins = {}
    for pin in (cell.clock, cell.data):
        pins[pin] = {edge: number(section.number("capacitance", pin, edge, positive=True) / load) for edge in EDGES}
        # write the larger edge as capacitance, the safer load for tools that read one value
        pins[pin]["both"] = number(max(section.number("capacitance", pin, edge) for edge in EDGES) / load)

    # metastability model of each data edge
    models = entry["models"]
    attributes = {}
    for edge in EDGES:
        if not isinstance(models, dict) or not isinstance(models.get(edge), dict):
            raise ValueError(f"{cell.name}: section models.{edge} is missing")
        for quantity, positive in MODEL_FIGURES.items():
            value = models[edge].get(quantity)
            value = section.check_number(value, ("models", edge, quantity), positive=positive)
            attributes[f"metastability_{quantity}_{edge}"] = number(value / time)

    # release taus, one per cell
    if section.get("release_slave") is None:
        raise section.fail(("release_slave",), "is empty, and a flip-flop needs the tau of its slave latch")
    for latch, key in (("master", ("release", "tau")), ("slave", ("release_slave", "tau"))):
        recorded = section.number(*key, positive=True)
        name = f"release_{latch}"
        values = [section.check_number(models[edge].get(name), ("models", edge, name), positive=True) for edge in EDGES]
        if values[0] != values[1]:
            raise ValueError(f"{cell.name}: the models give {name} {values[0]!r} for rise and {values[1]!r} for fall, "
                             f"and the library holds one value")
        if values[0] != recorded:
            raise ValueError(f"{cell.name}: the models give {name} {values[0]!r}, "
                             f"and the record's {'.'.join(key)} is {recorded!r}")
        attributes[f"metastability_release_tau_{latch}"] = number(recorded / time)

    for edge in EDGES:
        tco = section.number("metastability", edge, "tco", positive=True)
        modelled = section.check_number(models[edge].get("tco"), ("models", edge, "tco"), positive=True)
        if modelled != tco:
            raise ValueError(f"{cell.name}: section models.{edge}.tco gives {modelled!r}, "
                             f"and the record's metastability.{edge}.tco {tco!r}")
        attributes[f"metastability_tco_{edge}"] = number(tco / time)
    for edge in EDGES:
        # the span of the fine step after the sampling event, the nominal clock-to-output
        capture = section.number("metastability", edge, "capture", positive=True)
        attributes[f"metastability_capture_{edge}"] = number(capture / time)
    for edge in EDGES:
        # keep the boundary to 1e-22 s, because the replay places points 1e-17 s from it
        boundary = section.number("metastability", edge, "boundary")
        attributes[f"metastability_boundary_{edge}"] = f"{boundary / time:.15g}"

        # write the data-edge window in 17 digits, so that the replay steps on the sweep's own window
        early, late = _data_window(section, edge, boundary)
        attributes[f"metastability_window_early_{edge}"] = f"{early / time:.17g}"
        attributes[f"metastability_window_late_{edge}"] = f"{late / time:.17g}"
    for edge in EDGES:
        side = section.get("metastability", edge, "side")
        if side not in SIDES:
            raise section.fail(("metastability", edge, "side"), f"holds {side!r}, not capture or miss")
        attributes[f"metastability_side_{edge}"] = f'"{side}"'
    for quantity, scale in (("data_slew", time), ("clock_slew", time), ("load", load), ("maxstep", time), ("edge_step", time)):
        values = [section.number("metastability", edge, quantity, positive=True) for edge in EDGES]
        if not math.isclose(values[0], values[1], rel_tol=1e-9):
            raise ValueError(
                f"{cell.name}: section metastability gives {quantity} {values[0]!r} for rise "
                f"and {values[1]!r} for fall, and the library holds one value")
        attributes[f"metastability_{quantity}"] = number(values[0] / scale)

    area = entry["area"]
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise ValueError(f"{cell.name}: area {area!r} is not a positive number")

    return {
        "name": cell.name,
        "area": number(area),
        "attributes": [(name, attributes[name]) for name, _ in DEFINES],
        "clocked_on": cell.clock if cell.event == "rise" else f"!{cell.clock}",
        "clock": cell.clock,
        "data": cell.data,
        "output": cell.outputs[0],
        "pins": pins,
        "edge": TIMING[cell.event]["edge"],
        "constraints": constraints,
        "delays": delays,
    }


def _header_context(header):
    voltages = dict(header["voltage_map"])
    missing = [name for name in POWER_PINS if name not in voltages]
    if missing:
        raise ValueError(f"the kit header has no voltage_map for {', '.join(missing)}")
    scale, unit = header["capacitive_load_unit"]
    conditions = header["operating_conditions"]
    return {
        "units": [(key, header[key]) for key in kit.UNITS],
        "load_unit": (number(scale), unit),
        "thresholds": [(key, number(header[key])) for key in kit.THRESHOLDS + kit.NOMINAL],
        "conditions": {
            "name": conditions["name"],
            "process": number(conditions["process"]),
            "temperature": number(conditions["temperature"]),
            "voltage": number(conditions["voltage"]),
            "tree_type": conditions["tree_type"],
        },
        "voltages": [(name, number(voltages[name])) for name in POWER_PINS],
    }


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render_library(corner_name, header, cells):
    """Liberty text of the library oxsyncsheet__CORNER for the given cells."""
    if not cells:
        raise ValueError(f"no cells to write into the library for {corner_name}")
    templates = {}
    contexts = [_cell_context(entry, corner_name, header, templates) for entry in cells]
    names = [context["name"] for context in contexts]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"the library lists {', '.join(repeated)} more than once")
    return _environment().get_template("liberty.lib.j2").render(
        library=f"oxsyncsheet__{corner_name}",
        defines=DEFINES,
        templates=[templates[name] for name in sorted(templates)],
        cells=contexts,
        **_header_context(header),
    )


def write_library(path, text):
    store.atomic_write(path, text)
    return Path(path)
