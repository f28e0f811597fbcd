# Process kit access
import hashlib
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


# kits this project can read, by standard-cell library name
KITS = {
    "sky130_fd_sc_hd": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "lef": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    },
}

CORNER = re.compile(r"^(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d+)$")

# header keys copied into the written library as they stand
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

# agreement of a header's voltage and temperature with each other and with its name
POINT_TOLERANCE = 1e-9

# Liberty's own units of time_unit and capacitive_load_unit
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def parse_corner(name):
    """Split a corner name of the kit's form, such as tt_025C_1v80 or ss_n40C_1v60."""
    match = CORNER.match(name)
    if not match:
        raise KitError(f"'{name}' is not a corner name of the form tt_025C_1v80")
    process, negative, degrees, volts, hundredths = match.groups()
    temp = -float(degrees) if negative else float(degrees)
    return Corner(name, process, temp, float(f"{volts}.{hundredths}"))


def corner_name(process, temp, vdd):
    degrees = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{degrees}C_{volts}"


class Kit:
    def __init__(self, name="sky130_fd_sc_hd", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': this project reads {', '.join(sorted(KITS))}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("$PDK_ROOT is not set: point it at the folder that holds sky130A")
        self.name = name
        self.paths = KITS[name]
        self.root = Path(root) / self.paths["pdk"]
        if not self.root.is_dir():
            raise KitError(f"the kit folder {self.root} does not exist: check $PDK_ROOT")

    def models(self):
        path = self.root / self.paths["models"]
        if not path.is_file():
            raise KitError(f"the device models {path} are missing")
        return path

    def liberty(self, corner):
        path = self.root / self.paths["liberty"].format(corner=corner)
        if not path.is_file():
            raise KitError(f"the kit ships no Liberty for {corner} ({path} is missing)")
        return path

    def shipped_corners(self):
        folder = self.liberty_folder()
        prefix = f"{self.name}__"
        names = [path.stem[len(prefix):] for path in folder.glob(f"{prefix}*.lib")]
        return sorted(name for name in names if CORNER.match(name))

    def liberty_folder(self):
        return (self.root / self.paths["liberty"]).parent

    def shipped_points(self):
        """Distinct operating points of every shipped tt, ss and ff Liberty, sorted by process, supply and temperature.

        The ccsnoise files repeat two points, and each repeat must agree with
        the plain file exactly.
        """
        folder = self.liberty_folder()
        prefix = f"{self.name}__"
        paths = sorted(path for path in folder.glob(f"{prefix}*.lib") if re.match(r"(tt|ss|ff)_", path.name[len(prefix):]))
        if not paths:
            raise KitError(f"{folder} holds no tt, ss or ff Liberty file of {self.name}")

        # read each header and keep one point per name
        points, sources = {}, {}
        for path in paths:
            point = read_operating_point(path)
            corner = path.stem[len(prefix):]
            if corner != point["name"] and not corner.startswith(point["name"] + "_"):
                raise KitError(f"{path} holds the operating point {point['name']}, which its file name does not give")
            found = Corner(point["name"], point["process"], point["temperature"], point["voltage"])
            known = points.setdefault(found.name, found)
            if known != found:
                raise KitError(f"{sources[found.name]} and {path} disagree on {found.name}: "
                               f"{known.vdd!r} V at {known.temp!r} C against {found.vdd!r} V at {found.temp!r} C")
            sources.setdefault(found.name, path)
        return sorted(points.values(), key=lambda point: (point.process, point.vdd, point.temp))

    def header(self, corner):
        return read_header(self.liberty(corner))

    def area(self, cell):
        """Cell area in square microns from the LEF macro size."""
        text = (self.root / self.paths["lef"]).read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
        if not match:
            raise KitError(f"the kit has no cell {cell} in its LEF")
        return round(float(match[1]) * float(match[2]), 6)


def blank_comments(text):
    """Liberty text with every comment blanked, so that each position keeps its line."""
    return re.sub(r"/\*.*?\*/", lambda comment: re.sub(r"[^\n]", " ", comment[0]), text, flags=re.S)


def header_text(path):
    """The text of a Liberty file up to its first cell group, so that no table of the file is read."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    text = blank_comments("".join(lines))
    if not re.match(r"\s*library\s*\(", text):
        raise KitError(f"{path} does not start with a library group")
    return text


def read_header(path):
    """Units, thresholds and operating conditions from a Liberty file's header."""
    text = header_text(path)

    def simple(key):
        match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
        if not match:
            raise KitError(f"the header of {path} has no {key}")
        return match[1].strip()

    header = {"name": re.match(r"\s*library\s*\(\s*\"?([^\")]+)", text)[1]}
    for key in UNITS:
        header[key] = simple(key)

    # take exactly one unit of time and one of load
    for key in ("time_unit", "capacitive_load_unit"):
        count = len(re.findall(rf"^\s*{key}\b", text, re.M))
        if count > 1:
            raise KitError(f"the header of {path} gives {key} {count} times")
    load = re.search(r"^\s*capacitive_load_unit\s*\(([^)]*)\)", text, re.M)
    if not load:
        raise KitError(f"the header of {path} has no capacitive_load_unit")
    try:
        header["capacitive_load_unit"] = load_unit(load[1])
        header["time_scale"] = time_scale(header["time_unit"])
    except KitError as error:
        raise KitError(f"the header of {path}: {error}") from None
    multiplier, unit = header["capacitive_load_unit"]
    header["capacitance_scale"] = multiplier * CAPACITANCE_UNITS[unit]

    for key in THRESHOLDS + NOMINAL:
        try:
            header[key] = float(simple(key))
        except ValueError:
            raise KitError(f"the header of {path} gives {key} as '{simple(key)}', not a number") from None
    conditions = re.search(r"operating_conditions\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{(.*?)\}", text, re.S)
    if not conditions:
        raise KitError(f"the header of {path} has no operating_conditions group")
    body = conditions[2]
    header["operating_conditions"] = {"name": conditions[1]}
    for key in ("voltage", "process", "temperature", "tree_type"):
        found = re.search(rf"{key}\s*:\s*\"?([^\";]+)\"?\s*;", body)
        if not found:
            raise KitError(f"the operating_conditions of {path} have no {key}")
        value = found[1].strip()
        header["operating_conditions"][key] = value if key == "tree_type" else float(value)
    header["voltage_map"] = [(name, float(volts)) for name, volts in
                             re.findall(r"voltage_map\s*\(\s*\"?(\w+)\"?\s*,\s*([-\d.eE+]+)\s*\)", text)]
    return header


def read_operating_point(path):
    """Name, supply and temperature of the operating point that a Liberty header declares.

    The header must agree with itself and with its corner name.
    """
    text = header_text(path)

    def one(pattern, body, key, where):
        found = re.findall(pattern, body, re.M)
        if not found:
            raise KitError(f"{where} of {path} has no {key}")
        if len(found) > 1:
            raise KitError(f"{where} of {path} gives {key} {len(found)} times")
        return found[0].strip().strip('"').strip()

    def number(pattern, body, key, where):
        value = one(pattern, body, key, where)
        try:
            result = float(value)
        except ValueError:
            result = math.nan
        if not math.isfinite(result):
            raise KitError(f"{where} of {path} gives {key} as '{value}', not a number")
        return result

    # take the operating_conditions group and its corner name
    group = one(r"^\s*operating_conditions\s*\(([^)]*)\)\s*\{", text, "operating_conditions group", "the header")
    try:
        corner = parse_corner(group)
    except KitError:
        raise KitError(f"the header of {path} names its operating_conditions '{group}', not a corner name such as tt_025C_1v80") from None
    body = re.search(r"^\s*operating_conditions\s*\([^)]*\)\s*\{(.*?)\}", text, re.M | re.S)[1]
    point = {
        "name": corner.name,
        "process": corner.process,
        "voltage": number(r"^\s*voltage\s*:\s*([^;]*);", body, "voltage", f"the operating_conditions {corner.name}"),
        "temperature": number(r"^\s*temperature\s*:\s*([^;]*);", body, "temperature", f"the operating_conditions {corner.name}"),
        "nom_voltage": number(r"^\s*nom_voltage\s*:\s*([^;]*);", text, "nom_voltage", "the header"),
        "nom_temperature": number(r"^\s*nom_temperature\s*:\s*([^;]*);", text, "nom_temperature", "the header"),
        "file": str(path),
    }

    # check the header against itself and against the name
    pairs = [
        ("voltage", point["voltage"], "nom_voltage", point["nom_voltage"]),
        ("temperature", point["temperature"], "nom_temperature", point["nom_temperature"]),
        ("voltage", point["voltage"], f"the supply of {corner.name}", corner.vdd),
        ("temperature", point["temperature"], f"the temperature of {corner.name}", corner.temp),
    ]
    for first, first_value, second, second_value in pairs:
        if abs(first_value - second_value) > POINT_TOLERANCE:
            raise KitError(f"the header of {path} gives {first} {first_value!r} against {second} {second_value!r}")
    return point


def time_scale(text):
    """Seconds in the time_unit text, such as 1ns or 10ps."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(\w+)\s*", text)
    if not match or match[2].lower() not in TIME_UNITS or not 0 < float(match[1]) < math.inf:
        raise KitError(f"time_unit '{text}' is not a positive number followed by a unit of time "
                       f"({' or '.join(TIME_UNITS)})")
    return float(match[1]) * TIME_UNITS[match[2].lower()]


def load_unit(text):
    """Multiplier and unit of the text between the parentheses of capacitive_load_unit, such as 1, "pf"."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*,\s*(\"?)(\w+)\2\s*", text)
    if not match or match[3].lower() not in CAPACITANCE_UNITS or not 0 < float(match[1]) < math.inf:
        raise KitError(f"capacitive_load_unit ({text}) is not a positive number and a unit of capacitance "
                       f"({' or '.join(CAPACITANCE_UNITS)})")
    return float(match[1]), match[3].lower()


def netlist(cell, config="signoff/oxsyncsheet.toml", folder="build/extracted"):
    """The cell's kit layout extracted with C-only parasitics, made by signoff extract when missing."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        done = subprocess.run(["signoff", "extract", config, cell, "--to", folder], capture_output=True, text=True)
        if done.returncode != 0 or not path.is_file():
            message = (done.stderr or done.stdout).strip().splitlines()
            raise KitError(f"signoff extract could not make the netlist of {cell}: {message[-1] if message else 'no output'}")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
        raise KitError(f"{path} holds no subcircuit {cell}")
    return path


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def subckt_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise KitError(f"{path} holds no subcircuit {cell}")
    return match[1].split()
