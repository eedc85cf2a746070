"""An ngspice session through libngspice, for benches that run many analyses on one circuit."""

import ctypes
import _ctypes
import math
import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

# Sent before every deck: one thread, and the kit's own ngspice settings (the sky130 models
# need the HSPICE reading of nf and W), as signoff uses for its deck benches.
SETTINGS = [
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
]
KIT_BEHAVIOUR = "hsa"
OWN_BEHAVIOUR = "spice3"
SWEEP_TOLERANCE = 1e-5

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|simulation\(s\) aborted|interrupted due to error|Timestep too small"
    r"|no such command|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|Could not find include file|can't find (model|subckt)"
    r"|unknown (subckt|model|parameter)|no such (vector|device)"
    r"|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit"
    r"|there aren't any circuits loaded",
    re.IGNORECASE,
)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
RELTOL = re.compile(r"^reltol\s+\(current\)\s+=\s+(\S+)")
FALLBACK = "Transient op finished"


class SpiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """libngspice holds one global simulator per process, so every session shares this one."""

    def __init__(self, path):
        self.lines = []
        self.log = None
        self.exited = None

        # libgomp reads OMP_NUM_THREADS once, when it loads. Without it a run kept more than
        # one core busy in spite of "set num_threads=1".
        os.environ["OMP_NUM_THREADS"] = "1"
        self.handle = ctypes.CDLL(path)
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # Keep the callbacks referenced for as long as the library lives.
        self.callbacks = (
            _SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
            _SEND_DATA(0), _SEND_INIT(0), _BACKGROUND(lambda *_: 0),
        )

        self.handle.ngSpice_Init(*self.callbacks, None)

    def _output(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _exit(self, status, _immediate, _quit, _id, _user):
        self.exited = status
        return status


_library = None


def library():
    global _library
    if _library is not None and _library.exited is not None:
        # After a fatal error ngspice waits to be detached, so unload it and start afresh.
        _ctypes.dlclose(_library.handle._handle)
        _library = None
    if _library is None:
        _library = _Library(LIBRARY)
    return _library


def errors(lines):
    """The lines that void a result, each with the line after it where it ends in a colon."""
    found = []
    for index, line in enumerate(lines):
        if ERROR.search(line):
            following = lines[index + 1].strip() if line.rstrip().endswith(":") and index + 1 < len(lines) else ""
            found.append(f"{line.strip()} {following}".strip())
    return found


class Session:
    """One circuit in ngspice. Commands raise SpiceError on any error that ngspice reports."""

    def __init__(self, log=None):
        self.library = library()
        self.log_file = open(log, "a") if log else None
        self.library.log = self.log_file
        self.output = []
        self.temperatures = []
        self.fallbacks = 0
        self.loaded = False
        self.analysed = False
        for setting in SETTINGS:
            self.command(setting)

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.loaded:
            self._send("remcirc")
            self._send("destroy all")
            self.loaded = False
        if self.log_file:
            self.library.log = None
            self.log_file.close()
            self.log_file = None

    def _send(self, text):
        start = len(self.library.lines)
        status = self.library.handle.ngSpice_Command(text.encode())
        lines = self.library.lines[start:]
        self.output.extend(lines)
        return status, lines

    def _check(self, what, status, lines):
        if self.library.exited is not None:
            raise SpiceError(f"ngspice exited during {what!r}: " + "; ".join(lines[-3:]))
        found = errors(lines)
        if found or status:
            raise SpiceError(f"ngspice failed on {what!r}: " + "; ".join(found[:3] or [f"status {status}"]))

    def command(self, text):
        """Run one ngspice command and return what it printed."""
        status, lines = self._send(text)
        self._check(text, status, lines)
        return lines

    def _parse(self, lines, what):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.library.lines)
        status = self.library.handle.ngSpice_Circ(array)
        printed = self.library.lines[start:]
        self.output.extend(printed)
        self._check(what, status, printed)
        if not any(line.startswith("Circuit:") for line in printed):
            raise SpiceError(f"ngspice loaded no circuit from {what}: " + "; ".join(printed[-3:]))
        return printed

    def load(self, deck):
        """Load a deck, given as text or as a path. Its first line is the title."""
        text = Path(deck).read_text() if isinstance(deck, Path) else deck
        lines = text.split("\n")
        if not text.strip():
            raise SpiceError("the deck is empty")
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        printed = self._parse(lines, "the deck")
        self.loaded = True
        return printed

    def _behave(self, behaviour):
        # ngspice takes its compatibility mode from the deck it parses last, so a one-resistor
        # deck parsed and dropped at once switches the mode and leaves our circuit current.
        self.command(f"set ngbehavior={behaviour}")
        self._parse(["* compatibility mode", "rmode mode 0 1", ".end"], f"a deck in mode {behaviour}")
        self.command("remcirc")

    @contextmanager
    def sweeps_from_last_point(self):
        """dc sweeps in which every point starts from the one before.

        In the HSPICE mode that the kit's netlists are parsed in, ngspice 45 solves every dc-sweep
        point from the junction guess by gmin stepping. Inside this block the loaded circuit keeps
        that parse, and its sweeps run in ngspice's own mode, which starts each point from the last.
        The tolerance is tightened meanwhile, so a point lands within about 1e-7 of the one that
        a sweep from scratch finds.
        """
        if not self.loaded:
            raise SpiceError("no circuit is loaded")
        tolerance = self.reltol()
        self._behave(OWN_BEHAVIOUR)
        self.command(f"option reltol={min(tolerance, SWEEP_TOLERANCE):g}")
        try:
            yield self
        finally:
            self.command(f"option reltol={tolerance:g}")
            self._behave(KIT_BEHAVIOUR)

    def reltol(self):
        """The circuit's relative tolerance, as its last analysis used it."""
        # Before the first analysis ngspice lists its default, not the deck's own option.
        if not self.analysed:
            self.op()
        found = [float(match[1]) for line in self.command("option") if (match := RELTOL.match(line.strip()))]
        if len(found) != 1:
            raise SpiceError(f"ngspice listed {len(found)} values of reltol")
        return found[0]

    def plot(self):
        return self.library.handle.ngSpice_CurPlot().decode()

    def analysis(self, text):
        """Run an analysis (op, dc, tran, ...) and check that it made a new plot."""
        before = self.plot()
        lines = self.command(text)
        if self.plot() == before:
            raise SpiceError(f"{text!r} made no results")
        self.temperatures = [float(value) for value in TEMPERATURE.findall("\n".join(lines))]
        self.fallbacks += sum(FALLBACK in line for line in lines)
        self.analysed = True
        return lines

    def op(self):
        return self.analysis("op")

    def alter(self, device, **values):
        for name, value in values.items():
            self.command(f"alter {device} {name} = {number(value)}")

    def vectors(self):
        names = self.library.handle.ngSpice_AllVecs(self.plot().encode())
        found, index = [], 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector(self, name):
        """A vector of the current plot as a numpy array, never empty and never NaN."""
        info = self.library.handle.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name!r} in plot {self.plot()}")
        vector = info.contents
        if vector.length <= 0:
            raise SpiceError(f"vector {name!r} is empty")
        if vector.real:
            values = np.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        elif vector.complex:
            pairs = np.ctypeslib.as_array(vector.complex, (vector.length, 2)).copy()
            values = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            raise SpiceError(f"vector {name!r} holds no data")
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"vector {name!r} holds NaN or infinity")
        return values

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SpiceError(f"vector {name!r} has {len(values)} points, not one")
        return float(values[0])


def number(value):
    """A number as a deck or command takes it, never NaN or infinity."""
    value = float(value)
    if not math.isfinite(value):
        raise SpiceError(f"{value} can't go into a deck")
    return f"{value:.12g}"
