# Testbench around one cell in one session
import hashlib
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


class StepBudget(SimulationError):
    """A run whose step rule plans more steps than the budget."""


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

    def halved(self):
        return StepRule(self.coarse / 2, self.fine / 2, self.windows)

    def resolves(self, moments):
        """Whether every moment lies where the rule steps fine, as it does everywhere without windows."""
        if not self.windows:
            return True
        return all(any(start <= moment <= end for start, end in self.windows) for moment in moments)

_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                                trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def deck_sources():
    return sorted(DECKS.glob("*.j2"))


def render(template, **values):
    return _templates.get_template(template).render(**values)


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

    def __init__(self, cell, corner, netlist, folder, kit=None, progress=None, load=3.44e-15, options="reltol=1e-3", header=None):
        self.cell = cell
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
        self.latches = {"master": cell.master}
        if cell.slave:
            self.latches["slave"] = cell.slave
        nodes = []
        for latch, pair in self.latches.items():
            check_latch(self.netlist, cell.name, pair)
            nodes += pair
        probe, subckt = probe_netlist(self.netlist, cell.name, nodes, folder)
        extra = {}
        for latch, pair in self.latches.items():
            extra[pair[0]], extra[pair[1]] = f"{latch}_a", f"{latch}_b"
        wiring = connections(cell, self.ports, {}) + [extra[node] for node in nodes]

        self.deck = render("testbench.sp.j2", cell=cell.name, point=corner.name, header=header and Path(header).resolve(),
                           models=self.kit and self.kit.models(), process=corner.process,
                           netlist=probe.resolve(), temp=corner.temp, options=options, vdd=corner.vdd,
                           clock_level=0, held=cell.held, outputs=cell.outputs, load=load,
                           latches=list(self.latches), connections=wiring, subckt=subckt)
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
        planned = rule.planned(stop)
        if planned > STEP_BUDGET:
            raise StepBudget(f"{self.cell.name} at {self.point}, {stimulus}: the step rule plans {planned} steps over {stop:.4g} s, "
                             f"above the budget of {STEP_BUDGET}")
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


def check_latch(netlist, cell, nodes):
    """Both storage nodes exist and each drives the other through a CMOS inverting stage."""
    devices = node_graph(netlist, cell)
    present = {node for d, g, s, model in devices for node in (d, g, s)}
    missing = [node for node in nodes if node not in present]
    if missing:
        raise SimulationError(f"latch node {', '.join(missing)} is not in the netlist of {cell}")
    first, second = nodes
    for source, target in ((first, second), (second, first)):
        pulls_down = drives(devices, source, target, "VGND", "nfet")
        pulls_up = drives(devices, source, target, "VPWR", "pfet")
        if not (pulls_down and pulls_up):
            raise SimulationError(f"{source} does not drive {target} through an inverting stage in {cell}, so the two nodes form no latch")
    return True


def probe_netlist(netlist, cell, nodes, folder):
    """Copy the subcircuit with the latch nodes added as ports, for the release bench."""
    text = Path(netlist).read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    probe = f"{cell}_latch"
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


class Timeline:
    """Stimulus of one sampling event: a preconditioning event, the opposite edge, then the sampling event.

    Delta is the data's 50% time minus the sampling event's 50% time. The data
    starts at its old level, so the preconditioning event stores the old value
    before the data moves. With prepare, the data starts at the new level
    instead and moves to the old one between the events, so that the sampling
    event must switch the output to the old value.
    """

    def __init__(self, cell, vdd, clock_slew, data_slew, delta, edge, window, prepare=False, pace=1.0):
        if cell.storage != "ff":
            raise NotImplementedError(f"{cell.name} is a latch, whose stimulus is not built yet")
        settle, lead, gap = 0.4e-9 * pace, 0.1e-9 * pace, 0.6e-9 * pace
        clock_full, data_full = clock_slew / RAMP_SHARE, data_slew / RAMP_SHARE
        high = vdd
        rest, active = (0.0, high) if cell.event == "rise" else (high, 0.0)
        old, new = (0.0, high) if edge == "rise" else (high, 0.0)

        # place the three clock edges
        first = clock_full / 2 + lead
        second = first + clock_full + settle
        earliest_data = first + clock_full / 2 + settle
        event = max(second + clock_full + settle, earliest_data - delta + data_full / 2)
        if prepare:
            earliest_data = max(earliest_data, second) + data_full / 2
            event = max(event, earliest_data + data_full + settle + gap, earliest_data + data_full + lead - delta)
        self.first, self.second, self.event = first, second, event
        self.clock_slew, self.data_slew, self.delta = clock_slew, data_slew, delta
        self.prepare_time = earliest_data if prepare else None
        self.data_time = event + delta
        self.stop = event + clock_full / 2 + window
        self.clock = ramp(first, clock_slew, rest, active) + ramp(second, clock_slew, active, rest) + ramp(event, clock_slew, rest, active)
        self.data = ramp(self.data_time, data_slew, old, new)
        if prepare:
            self.data = ramp(earliest_data, data_slew, new, old) + self.data
        self.old, self.new, self.vdd = old, new, vdd
        self.stored = old if prepare else new

    def windows(self, capture, data_span=None):
        """Windows of the fine step: around each clock edge, the capture after the sampling event, and the data edges.

        The sampling data edge's window spans the data arrivals of data_span,
        a (earliest, latest) pair of deltas, so that it stays fixed while the
        data edge moves inside it. Without data_span it is the edge's own.
        """
        found = [edge_window(time, self.clock_slew) for time in (self.first, self.second, self.event)]
        found.append((self.event, self.event + self.clock_slew / RAMP_SHARE / 2 + capture))
        if self.prepare_time is not None:
            found.append(edge_window(self.prepare_time, self.data_slew))
        earliest, latest = data_span or (self.delta, self.delta)
        found.append((edge_window(self.event + earliest, self.data_slew)[0], edge_window(self.event + latest, self.data_slew)[1]))
        return found

    def clock_pwl(self):
        return self.clock

    def data_pwl(self):
        return self.data
