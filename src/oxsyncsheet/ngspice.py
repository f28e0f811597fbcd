# libngspice session
import ctypes
import ctypes.util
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
    """

    def __init__(self, cell, corner, progress=None):
        global _open_session
        if _open_session is not None:
            raise SimulationError(f"libngspice already serves {_open_session}; one session is allowed per process")
        self.cell = cell
        self.corner = corner
        self.runs = 0
        self.counts = {}
        self.progress = progress
        self.temperature = None
        self._lines = []
        self._exited = None
        self._library = _load_library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        status = self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init failed with status {status}")
        _open_session = f"{cell} at {corner}"
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self._send(line)

    # ngspice callbacks
    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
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

    def run(self, analysis, point, stimulus, vectors, kind="measure", supply=None):
        """Run one analysis and return the named vectors.

        The point names the operating point and the stimulus the input that was
        applied, so that an error message says which run failed.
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
        self._lines = []
        status = self._library.ngSpice_Command(encoded)
        lines = self._lines
        self.runs += 1
        self.counts[kind] = self.counts.get(kind, 0) + 1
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
