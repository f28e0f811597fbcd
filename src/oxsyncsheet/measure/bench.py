# Testbench around one cell in one session
import hashlib
import importlib
import math
import re
from pathlib import Path

import jinja2
import numpy as np

from .. import kit as kitmodule
from ..ngspice import MissingCrossing, Session, SimulationError

DECKS = Path(__file__).resolve().parent.parent / "decks"
SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# full swing of a straight ramp whose 20% to 80% time is the slew
RAMP_SHARE = 0.6

# Settling times of the stimuli are written for a latch no slower than this
# release tau. A slower point stretches them by its tau over this one, because
# the output and the latch nodes settle in a few tau.
PACE_TAU = 100e-12


def pace(release_tau):
    """Stretch of the stimulus settling times at a point with this release tau."""
    return max(1.0, release_tau / PACE_TAU)


# A run whose step rule plans more steps than this is refused before it starts.
# A sweep run at tt_025C_1v20 plans about 12,300 steps and its convergence runs
# at half the step about 24,600.
STEP_BUDGET = 30000

# A window around an input edge reaches this many ramp widths beyond each end
# of the ramp, for the internal stages that follow it.
EDGE_MARGIN = 1.0

# The capture window after a clock edge starts at this span, doubling until the
# output's crossings lie inside it.
CAPTURE_START = 1e-9
CAPTURE_DOUBLINGS = 8


# Simulator options of every run, on the deck's .option line. They and the
# sweep's edge step were chosen by a rule stated before the study set of
# tools/rule_study.py was run: the most edges of the set with a model.
OPTIONS = "reltol=1e-5 vntol=1e-9 abstol=1e-15"

# stimulus module of each kind of cell in the cell table, next to this file
KINDS = {"dff": "dff"}


def kind_of(cell):
    """The module that builds the stimulus of the cell's kind."""
    if cell.kind not in KINDS:
        raise SimulationError(f"{cell.name} is a cell of kind {cell.kind}, whose bench module is not built yet")
    return importlib.import_module(f".{KINDS[cell.kind]}", __package__)


def kind_source(cell):
    kind_of(cell)
    return Path(__file__).with_name(f"{KINDS[cell.kind]}.py")


def until_captured(holder, run_once, what):
    """The result of run_once once the output lies inside the capture span, which doubles after each miss.

    run_once returns the result and None, or None and a phrase that says what
    lay outside holder.capture. After CAPTURE_DOUBLINGS doublings the last
    miss is raised.
    """
    for _ in range(CAPTURE_DOUBLINGS + 1):
        result, outside = run_once()
        if outside is None:
            return result
        holder.capture *= 2
    raise SimulationError(f"{what}: {outside} after {CAPTURE_DOUBLINGS} doublings")


class StepBudget(SimulationError):
    """A run whose step rule plans more steps than the budget."""


def check_budget(rule, stop, what):
    """Refuse a run, or a run planned ahead, whose step rule plans more steps than the budget."""
    planned = rule.planned(stop)
    if planned > STEP_BUDGET:
        raise StepBudget(f"{what}: the step rule plans {planned} steps over {stop:.4g} s, above the budget of {STEP_BUDGET}")
    return planned


def merge(windows):
    """Sorted windows with the overlapping ones joined."""
    merged = []
    for start, end in sorted(windows):
        if end <= start:
            raise SimulationError(f"a step window ends at {end:.6g} s, not after its start at {start:.6g} s")
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def edge_window(t50, slew, margin=EDGE_MARGIN):
    """The window around a straight edge: the ramp and a margin of ramp widths on each side."""
    full = slew / RAMP_SHARE
    return (t50 - full / 2 - margin * full, t50 + full / 2 + margin * full)


class StepRule:
    """Largest timestep as a function of time: fine inside the windows, coarse elsewhere.

    A coarse step that would cross into a window is shortened to reach the
    window's start, so no window is stepped over. Where the fine step is not
    below the coarse one, the rule is the coarse step throughout.
    """

    def __init__(self, coarse, fine=None, windows=()):
        if not coarse > 0 or (fine is not None and not fine > 0):
            raise SimulationError(f"a step rule needs positive steps, not coarse {coarse!r} and fine {fine!r}")
        self.coarse = coarse
        self.fine = coarse if fine is None else min(fine, coarse)
        self.windows = merge(windows) if self.fine < coarse else []

    def limit(self, time):
        for start, end in self.windows:
            if time < start:
                return min(self.coarse, max(start - time, self.fine))
            if time < end:
                return self.fine
        return self.coarse

    def planned(self, stop):
        """The least count of steps from 0 to the stop time that the rule allows."""
        inside = sum(max(0.0, min(end, stop) - max(start, 0.0)) for start, end in self.windows)
        # a count a rounding error above a whole number is that number
        return math.ceil(inside / self.fine + (stop - inside) / self.coarse - 1e-9)

    def resolves(self, moments):
        """Whether every moment lies where the rule steps fine, as it does everywhere without windows."""
        if not self.windows:
            return True
        return all(any(start <= moment <= end for start, end in self.windows) for moment in moments)

_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                                trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    return _templates.get_template(template).render(**values)


def latch_pairs(cell):
    pairs = {"master": cell.master}
    if cell.slave:
        pairs["slave"] = cell.slave
    return pairs


def probe_name(cell_name):
    return f"{cell_name}_latch"


def deck_values(cell, ports):
    """Values of the deck that follow from the cell row and the port order of its netlist."""
    latches = latch_pairs(cell)
    extra = {}
    for latch, pair in latches.items():
        extra[pair[0]], extra[pair[1]] = f"{latch}_a", f"{latch}_b"
    nodes = [node for pair in latches.values() for node in pair]
    wiring = connections(cell, ports, {}) + [extra[node] for node in nodes]
    return {"cell": cell.name, "clock_level": 0, "held": cell.held, "outputs": cell.outputs, "latches": list(latches),
            "connections": wiring, "subckt": probe_name(cell.name)}


class Placeholder:
    """Deck text that stands in for a value of the corner, the machine or a path; a product keeps its factor."""

    def __init__(self, text):
        self.text = text

    def __str__(self):
        return self.text

    def __rmul__(self, factor):
        return Placeholder(f"{factor}*{self.text}")


PLACEHOLDERS = {"point": Placeholder("<corner>"), "header": None, "models": Placeholder("<models>"), "process": Placeholder("<process>"),
                "netlist": Placeholder("<netlist>"), "temp": Placeholder("<temp>"), "options": OPTIONS, "vdd": Placeholder("<vdd>"),
                "load": Placeholder("<load>")}


def hashed_deck(cell, ports):
    """The testbench deck of the cell with placeholders for the corner, the machine and the paths, for the record hashes."""
    return render("testbench.sp.j2", **deck_values(cell, ports), **PLACEHOLDERS)


def connections(cell, ports, extra=None):
    """Map the subcircuit's ports onto the testbench's nets."""
    extra = extra or {}
    nets = []
    for port in ports:
        if port in extra:
            nets.append(extra[port])
        elif port in SUPPLY_PINS:
            nets.append(SUPPLY_PINS[port])
        elif port == cell.clock:
            nets.append("clock")
        elif port == cell.data:
            nets.append("data")
        elif port in cell.outputs:
            nets.append(f"out_{port.lower()}")
        elif port in cell.held:
            nets.append(f"held_{port.lower()}")
        else:
            raise SimulationError(f"port {port} of {cell.name} is neither stimulated, held nor loaded in the cell table")
    return nets


def stop_text(stop):
    """A stop time in seven digits, rounded up so that it is never before the stimulus's last corner."""
    mantissa, exponent = f"{stop:.6e}".split("e")
    text = f"{mantissa}e{exponent}"
    if float(text) < stop:
        text = f"{float(mantissa) + 1e-6:.6f}e{exponent}"
    return text


def ramp(t50, slew, start, end):
    """PWL corners of a straight edge whose 50% point is t50."""
    full = slew / RAMP_SHARE
    return [(t50 - full / 2, start), (t50 + full / 2, end)]


def pwl(corners, stop):
    """Flatten (time, volts) corners into a PWL list that starts at 0 and holds to the stop time."""
    points = []
    level = corners[0][1]
    points += [0.0, level]
    last = 0.0
    for time, volts in corners:
        if time <= last:
            raise SimulationError(f"stimulus corners are out of order at {time:.6g} s")
        points += [time, volts]
        last = time
    if stop > last:
        points += [stop, corners[-1][1]]
    return points


def crossings(time, volts, level):
    """Linear-interpolated crossing times of a level, with +1 for rising and -1 for falling."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        share = (level - volts[i]) / (volts[i + 1] - volts[i])
        found.append((time[i] + share * (time[i + 1] - time[i]), 1 if volts[i + 1] > volts[i] else -1))
    return found


def crossing(time, volts, level, direction, after, what, may_lack=False, last=False):
    """One crossing after a time; a missing one raises unless the measurement declared it may be absent."""
    found = [moment for moment, sense in crossings(time, volts, level) if sense == direction and moment > after]
    if not found:
        if may_lack:
            return None
        raise MissingCrossing(f"{what}: no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V after {after:.6g} s")
    return found[-1] if last else found[0]


class Bench:
    """A cell's testbench loaded once into a session at one process corner."""

    def __init__(self, cell, corner, netlist, folder, kit=None, progress=None, load=3.44e-15, options=None, header=None):
        self.cell = cell
        self.kind = kind_of(cell)
        self.corner = corner
        self.kit = None if header else kit or kitmodule.Kit()
        self.netlist = Path(netlist)
        self.ports = kitmodule.subckt_ports(self.netlist, cell.name)
        self.vdd = corner.vdd
        self.load = load
        self.point = corner.name
        self.pace = 1.0
        self.capture = CAPTURE_START

        # expose the latch nodes as ports of a copy of the subcircuit
        self.latches = latch_pairs(cell)
        nodes = []
        for pair in self.latches.values():
            check_latch(self.netlist, cell.name, pair, cell.held)
            nodes += pair
        probe, _ = probe_netlist(self.netlist, cell.name, nodes, folder)

        self.deck = render("testbench.sp.j2", **deck_values(cell, self.ports), point=corner.name, header=header and Path(header).resolve(),
                           models=self.kit and self.kit.models(), process=corner.process, netlist=probe.resolve(), temp=corner.temp,
                           options=options or OPTIONS, vdd=corner.vdd, load=load)
        Path(folder, "testbench.sp").write_text(self.deck)
        self.session = Session(cell.short, corner.name, progress=progress)
        self.session.load(self.deck, corner.temp)

    # operating point
    def set_load(self, farads):
        for output in self.cell.outputs:
            self.session.alter(f"cload_{output.lower()}", float(farads))
        self.load = farads

    def set_supply(self, volts):
        self.session.alter("vpwr", float(volts))
        for pin, level in self.cell.held.items():
            self.session.alter(f"vheld_{pin.lower()}", float(level * volts))
        self.vdd = volts

    def set_temperature(self, celsius):
        self.session.set_temperature(celsius)

    def read_load(self):
        lines = self.session.command(f"print @cload_{self.cell.outputs[0].lower()}[capacitance]")
        for line in lines:
            match = re.search(r"=\s*([-+\d.eE]+)", line)
            if match:
                return float(match[1])
        raise SimulationError(f"the load of {self.cell.name} could not be read back")

    def run(self, analysis, stimulus, vectors, kind, step_limit=None):
        """Run one analysis with the temperature and supply checks, then read back the load."""
        waves = self.session.run(analysis, self.point, stimulus, ["v(vpwr)", *vectors], kind=kind, supply=self.vdd, step_limit=step_limit)
        load = self.read_load()
        if abs(load - self.load) > 1e-6 * max(self.load, 1e-18):
            raise SimulationError(f"load check failed for {self.cell.name} at {self.point}, {stimulus}: "
                                  f"{load:.6g} F in the circuit, {self.load:.6g} F at the point")
        return waves

    def transient(self, stimulus, clock, data, stop, rule, kind, vectors=()):
        """Apply clock and data corners, run a transient under a step rule and return the waveforms.

        A plain number is a step rule with that step throughout. A run whose
        rule plans more steps than the budget is refused before it starts.
        """
        rule = rule if isinstance(rule, StepRule) else StepRule(rule)
        check_budget(rule, stop, f"{self.cell.name} at {self.point}, {stimulus}")
        self.session.alter("@vclock[pwl]", pwl(clock, stop))
        self.session.alter("@vdata[pwl]", pwl(data, stop))
        names = ["time", "v(clock)", "v(data)", *(f"v(out_{output.lower()})" for output in self.cell.outputs), *vectors]
        limit = rule.limit if rule.windows else None
        maxstep = rule.coarse
        return self.run(f"tran {min(maxstep, 1e-12):.6g} {stop_text(stop)} 0 {maxstep:.7g}", stimulus, names, kind, step_limit=limit)

    def output(self, waves, index=0):
        return waves[f"v(out_{self.cell.outputs[index].lower()})"]

    def latch_vectors(self, latch="master"):
        return (f"v({latch}_a)", f"v({latch}_b)")

    def latch_difference(self, waves, latch="master"):
        first, second = self.latch_vectors(latch)
        return waves[first] - waves[second]

    def close(self):
        self.session.close()


def node_graph(netlist, cell):
    """Transistors of the subcircuit as (drain, gate, source, model) tuples."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    devices = []
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and len(words) >= 6 and "fet" in words[5]:
            devices.append((words[1], words[2], words[3], words[5]))
    return devices


def drives(devices, gate, target, supply, kind, depth=3):
    """Whether a transistor of kind gated by one node connects the target to a supply through a channel path."""
    rails = set(SUPPLY_PINS)
    start = [(d, s) for d, g, s, model in devices if g == gate and kind in model]
    for first, second in start:
        for near, far in ((first, second), (second, first)):
            if far != supply and near != supply:
                continue
            node = near if far == supply else far
            seen, frontier = {node}, [node]
            for _ in range(depth):
                if target in seen:
                    return True
                grown = []
                for current in frontier:
                    for d, g, s, model in devices:
                        for a, b in ((d, s), (s, d)):
                            if a == current and b not in seen and b not in rails:
                                seen.add(b)
                                grown.append(b)
                frontier = grown
            if target in seen:
                return True
    return False


def hold_pins(devices, held, cell):
    """The transistors with the held pins at their levels: one turned on becomes a wire, one turned off is removed.

    The two ends of a wire are joined into one node, named after the rail
    where one end is a rail. Returns the remaining transistors and the name of
    every joined node.
    """
    rails = set(SUPPLY_PINS)
    names = {}

    def named(node):
        while node in names:
            node = names[node]
        return node

    # join the ends of each transistor that a held pin turns on
    remaining = []
    for drain, gate, source, model in devices:
        if gate not in held:
            remaining.append((drain, gate, source, model))
            continue
        level = held[gate]
        if level not in (0, 1):
            raise SimulationError(f"held pin {gate} of {cell} is at level {level}, not 0 or 1, so the latch check cannot switch its transistors")
        if ("nfet" in model) != bool(level):
            continue
        first, second = named(drain), named(source)
        if first == second:
            continue
        if first in rails and second in rails:
            raise SimulationError(f"held pin {gate} = {level} joins {first} to {second} in {cell}")
        if first in rails:
            first, second = second, first
        names[first] = second

    # rename the terminals of what is left
    joined = [(named(drain), named(gate), named(source), model) for drain, gate, source, model in remaining]
    return joined, named


def check_latch(netlist, cell, nodes, held=None):
    """Both storage nodes exist and each drives the other through a CMOS inverting stage.

    held gives the side pins at their levels (1 high, 0 low), whose
    transistors conduct as wires or are removed before the stages are sought.
    """
    devices = node_graph(netlist, cell)
    present = {node for d, g, s, model in devices for node in (d, g, s)}
    missing = [node for node in nodes if node not in present]
    if missing:
        raise SimulationError(f"latch node {', '.join(missing)} is not in the netlist of {cell}")
    devices, named = hold_pins(devices, held or {}, cell)
    first, second = nodes
    if named(first) in SUPPLY_PINS or named(second) in SUPPLY_PINS or named(first) == named(second):
        raise SimulationError(f"the held pins join {first} or {second} to a rail or to each other in {cell}, so the two nodes form no latch")
    for source, target in ((first, second), (second, first)):
        pulls_down = drives(devices, named(source), named(target), "VGND", "nfet")
        pulls_up = drives(devices, named(source), named(target), "VPWR", "pfet")
        if not (pulls_down and pulls_up):
            raise SimulationError(f"{source} does not drive {target} through an inverting stage in {cell}, so the two nodes form no latch")
    return True


def probe_netlist(netlist, cell, nodes, folder):
    """Copy the subcircuit with the latch nodes added as ports, for the release bench."""
    text = Path(netlist).read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    probe = probe_name(cell)
    rewritten = text.replace(header[0], f".subckt {probe} {header[1]} {' '.join(nodes)}")
    rewritten = re.sub(rf"^\.ends\s+{re.escape(cell)}\s*$", f".ends {probe}", rewritten, flags=re.M | re.I)
    path = Path(folder) / f"{probe}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rewritten)
    return path, probe


def source_hash(paths, extra=()):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).name.encode())
        digest.update(Path(path).read_bytes())
    for item in extra:
        digest.update(str(item).encode())
    return digest.hexdigest()

