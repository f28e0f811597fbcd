# libngspice session
import ctypes
import ctypes.util
import math
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


class MissingCrossing(SimulationError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
# GetSyncData of sharedspice.h: time, next step (may be shortened), old step, redostep, ident, location, user data
_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                         ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)

# lines of ngspice output that void a run
_ERROR = re.compile(
    r"error|timestep too small|singular matrix|no convergence|gmin stepping failed"
    r"|source stepping failed|unknown (?:parameter|model|subckt|device)|could not find"
    r"|trouble with|aborted|fatal",
    re.IGNORECASE,
)

# lines that match the pattern above but report nothing wrong
_HARMLESS = re.compile(r"reltol|errors? ?= ?0|no errors", re.IGNORECASE)

_REFUSED = re.compile(r"^\s*(alterparam|reset)\b", re.IGNORECASE)

# ngSpice_Command garbles a command of 1024 bytes or more without a message,
# which would cut a PWL list given by alter, so longer lines are refused
LINE_LIMIT = 1023

_library = None
_open_session = None

# a step that would end closer than this to the stop time ends at the stop time,
# and a step that ngspice aims at a breakpoint this close past the step limit is taken
END_GAP = 1e-15
# ngspice's own reading of a stop time may differ from Python's by a few units
# in the last place, so steps end this many units before the stop time as read
# here, which ngspice still counts as the stop time (it ends a run within 100)
END_ULPS = 16

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A number as SPICE writes it, with its scale suffix (10p, 1n, 2.5meg)."""
    match = _NUMBER.match(text)
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)


def final_time(analysis):
    """The stop time of a tran analysis, or None for any other analysis."""
    words = analysis.split()
    if not words or words[0].lower() != "tran":
        return None
    if len(words) < 3:
        raise SimulationError(f"the analysis '{analysis}' gives no stop time")
    return spice_number(words[2])


def library_path():
    """Locate libngspice, preferring $NGSPICE_LIBRARY."""
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice was not found: install ngspice with its shared library or set NGSPICE_LIBRARY")
    return path


def _load_library():
    global _library
    if _library is None:
        library = ctypes.CDLL(library_path())
        library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Init_Sync.argtypes = [ctypes.c_void_p, ctypes.c_void_p, _SYNC, ctypes.POINTER(ctypes.c_int), ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        _library = library
    return _library


class Session:
    """One libngspice simulator for one cell at one process corner.

    The deck is loaded once. Stimuli, supply and load then change only through
    alter, and temperature through option temp, because reset rebuilds the
    circuit from the deck and silently drops every earlier change.

    A step limit, a function of the time that gives the largest next step,
    may be set for one run. ngspice calls the synchronisation callback at the
    end of every step (location 1), with the step it proposes next, and again
    at the start of the next step (location 0), after its breakpoint logic has
    cut a step that would pass the next breakpoint, such as a PWL corner, to
    end on it. The callback shortens the step to the limit and counts the
    steps of each run.

    Once the callback is registered, ngspice cuts a step that would pass the
    stop time to end 1.1 minimum steps short of it, and the next step is then
    zero, which fails the run as a timestep too small. Its own breakpoint
    logic can also end a step about 1e-19 s short of the stop time, with the
    same result. The callback therefore ends a step that would pass the stop
    time, or stop less than END_GAP before it, END_ULPS units in the last
    place before the stop time, on every transient. A stop time written with
    many digits is read by ngspice some hundred units away from the exact
    value, so the benches write it with seven.

    A PWL corner inside a window of fine steps carries the same hazard. The
    fine steps are summed from the window's start, so after hundreds of them
    a step cut to the limit can end about 2e-20 s short of a ramp's corner.
    ngspice then tries to reach the corner in one step of that length, which
    does not converge, and the run fails as a timestep too small. At the end
    of an accepted step the callback therefore holds the next step to the
    limit plus END_GAP, so that ngspice's breakpoint logic still sees a
    corner just past the limit and aims the step at it. At the start of the
    step, a step longer than the limit by less than END_GAP is taken as
    ngspice proposes it, and a longer one is cut to the limit. A step that is
    redone after a rejection is held to the limit itself.
    """

    def __init__(self, cell, corner, progress=None):
        global _open_session
        if _open_session is not None:
            raise SimulationError(f"libngspice already serves {_open_session}; one session is allowed per process")
        self.cell = cell
        self.corner = corner
        self.runs = 0
        self.counts = {}
        self.steps = 0
        self.step_counts = {}
        self.step_limit = None
        self.final = None
        self._sync_error = None
        self.progress = progress
        self.temperature = None
        self._lines = []
        self._exited = None
        self._library = _load_library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        status = self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init failed with status {status}")
        self._sync = _SYNC(self._on_sync)
        self._ident = ctypes.c_int(0)
        status = self._library.ngSpice_Init_Sync(None, None, self._sync, ctypes.byref(self._ident), None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init_Sync failed with status {status}")
        _open_session = f"{cell} at {corner}"
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self._send(line)

    # ngspice callbacks
    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_sync(self, time, delta, old_delta, redo, ident, location, user):
        # an exception cannot cross into ngspice, so it is kept and raised after the run
        try:
            if location == 0:
                self.steps += 1
            step = delta[0]

            # limit the step, leaving ngspice room to aim at a corner just past the limit
            if self.step_limit is not None:
                limit = self.step_limit(time)
                reach = limit + END_GAP
                if location == 1 and not redo:
                    step = min(step, reach)
                elif not (location == 0 and limit < step < reach):
                    step = min(step, limit)

            # end on the stop time
            if self.final is not None and (time + step > self.final or self.final - (time + step) < END_GAP):
                step = self.final - time
                while step > 0 and time + step > self.final:
                    step = math.nextafter(step, 0.0)
            delta[0] = step
        except Exception as error:
            self._sync_error = error
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def _send(self, command):
        encoded = command.encode()
        if len(encoded) > LINE_LIMIT:
            raise SimulationError(f"the command '{command[:40]}...' for {self.cell} at {self.corner} is {len(encoded)} bytes long, "
                                  f"and ngspice cuts a command of more than {LINE_LIMIT} bytes without a message")
        self._lines = []
        status = self._library.ngSpice_Command(encoded)
        lines = self._lines
        if status != 0 or self._exited is not None:
            raise SimulationError(f"ngspice refused '{command}' for {self.cell} at {self.corner}: {' / '.join(lines[-3:])}")
        return lines

    @staticmethod
    def errors(lines):
        found = []
        for line in lines:
            body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
            if _ERROR.search(body) and not _HARMLESS.search(body):
                found.append(body.strip())
        return found

    def command(self, command):
        """Send a control command, refusing those that rebuild the circuit."""
        if _REFUSED.match(command):
            raise SimulationError(f"'{command.split()[0]}' is refused: it rebuilds the circuit and drops every alter and the temperature")
        lines = self._send(command)
        if problems := self.errors(lines):
            raise SimulationError(f"ngspice error on '{command}' for {self.cell} at {self.corner}: {problems[0]}")
        return lines

    def load(self, deck, temperature):
        """Load a deck whose .temp line states its starting temperature."""
        lines = [line for line in deck.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._lines = []
        status = self._library.ngSpice_Circ(array)
        if status != 0 or (problems := self.errors(self._lines)):
            detail = problems[0] if status == 0 else f"status {status}"
            raise SimulationError(f"ngspice could not load the deck of {self.cell} at {self.corner}: {detail}")
        self.temperature = temperature

    def alter(self, target, value):
        """Change a device value or parameter in place, such as alter('@vclk[pwl]', [...])."""
        if isinstance(value, (list, tuple)):
            text = "[ " + " ".join(f"{number:.17g}" for number in value) + " ]"
        else:
            text = f"{value:.17g}" if isinstance(value, float) else str(value)
        self.command(f"alter {target} = {text}")

    def set_temperature(self, celsius):
        self.command(f"option temp={celsius:.6g}")
        self.temperature = celsius

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name} for {self.cell} at {self.corner}")
        data = info.contents
        if not data.v_realdata or data.v_length <= 0:
            raise SimulationError(f"ngspice vector {name} is empty or complex for {self.cell} at {self.corner}")
        return np.ctypeslib.as_array(data.v_realdata, shape=(data.v_length,)).copy()

    def run(self, analysis, point, stimulus, vectors, kind="measure", supply=None, step_limit=None):
        """Run one analysis and return the named vectors.

        The point names the operating point and the stimulus the input that was
        applied, so that an error message says which run failed. A step limit
        holds for this run only.
        """
        where = f"{self.cell} at {point}, {stimulus}"
        if _REFUSED.match(analysis):
            raise SimulationError(f"'{analysis.split()[0]}' is refused: it rebuilds the circuit and drops every alter and the temperature")
        if self.temperature is None:
            raise SimulationError(f"no temperature is set for {where}: load a deck first")
        encoded = analysis.encode()
        if len(encoded) > LINE_LIMIT:
            raise SimulationError(f"the analysis for {where} is {len(encoded)} bytes long, "
                                  f"and ngspice cuts a command of more than {LINE_LIMIT} bytes without a message")
        final = final_time(analysis)
        if final is not None:
            for _ in range(END_ULPS):
                final = math.nextafter(final, 0.0)
        self._lines = []
        self.steps, self.step_limit, self.final, self._sync_error = 0, step_limit, final, None
        try:
            status = self._library.ngSpice_Command(encoded)
        finally:
            self.step_limit = self.final = None
        lines = self._lines
        if self._sync_error is not None:
            self._send("destroy all")
            raise SimulationError(f"the step limit failed for {where}: {self._sync_error}")
        self.runs += 1
        self.counts[kind] = self.counts.get(kind, 0) + 1
        self.step_counts[kind] = self.step_counts.get(kind, 0) + self.steps
        if status != 0 or self._exited is not None or (problems := self.errors(lines)):
            detail = problems[0] if status == 0 and self._exited is None else f"status {status}"
            self._send("destroy all")
            raise SimulationError(f"ngspice failed for {where}: {detail}")
        try:
            result = {name: self.vector(name) for name in vectors}
            probe = self.vector("v(ntemp)")
        finally:
            self._send("destroy all")
        if abs(probe[-1] - self.temperature) > 1e-6:
            raise SimulationError(
                f"temperature check failed for {where}: the circuit ran at {probe[-1]:g} C, the point is at {self.temperature:g} C")
        if supply is not None:
            rail = result.get("v(vpwr)")
            if rail is None or abs(rail[-1] - supply) > 1e-6:
                got = "no v(vpwr) vector" if rail is None else f"{rail[-1]:g} V"
                raise SimulationError(f"supply check failed for {where}: {got}, the point is at {supply:g} V")
        if self.progress:
            self.progress(self)
        return result

    def close(self):
        global _open_session
        _open_session = None
