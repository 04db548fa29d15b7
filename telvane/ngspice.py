# ----------------------------------------------------------------------------
# ngspice.py : ctypes binding to the shared ngspice library
# ----------------------------------------------------------------------------
from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

# A singular matrix counts as an error although ngspice only warns and falls back to a
# transient op, because a floating node leaves the operating point undefined.
ERROR = re.compile(r"^error|simulation\(s\) aborted|interrupted due to error|cannot recover"
                   r"|no such command|doanalyses|timestep too small|could not be simulated"
                   r"|singular matrix", re.IGNORECASE)
WARNING = re.compile(r"^warning|transient op started", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name",     ctypes.c_char_p),
                ("v_type",     ctypes.c_int),
                ("v_flags",    ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length",   ctypes.c_int)]


_SendChar   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit       = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                               ctypes.c_int, ctypes.c_void_p)
_SendData   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                               ctypes.c_void_p)
_SendInit   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_Background = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    if Path(LIBRARY).exists():
        return LIBRARY
    found = ctypes.util.find_library("ngspice")
    if found is None:
        raise NgspiceError("libngspice not found")
    return found


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
class Ngspice:
    """An ngspice session driven command by command.

    The library keeps global state, so only the newest session in a process
    is live. Creating one re-initialises ngspice and retires the one before.
    """

    _lib = None
    _live = None

    def __init__(self, log=None):
        self.log = log
        self.warnings = []
        self._output = []
        self._exited = None

        if Ngspice._lib is None:
            library = ctypes.CDLL(_library_path())
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            library.ngSpice_CurPlot.restype = ctypes.c_char_p
            Ngspice._lib = library

        # Keep the callbacks referenced, because ngspice calls them until the next init.
        self._callbacks = (_SendChar(self._on_output), _SendStat(lambda *_: 0),
                           _Exit(self._on_exit), _SendData(lambda *_: 0),
                           _SendInit(lambda *_: 0), _Background(lambda *_: 0))
        if Ngspice._lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise NgspiceError("ngSpice_Init failed")
        Ngspice._live = self

        # The library ignores SPICE_USERINIT_DIR, which the batch program honours, so its
        # .spiceinit is replayed here to parse decks in the same compatibility mode.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and Path(folder, ".spiceinit").is_file():
            for line in Path(folder, ".spiceinit").read_text().splitlines():
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line.strip())
        self.command("set num_threads=1")

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        stream, _, message = line.partition(" ")
        self._output.append((stream, message.strip()))
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self._exited = status
        return 0

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------
    def command(self, text):
        """Run one interactive command and return its output lines."""
        if Ngspice._live is not self:
            raise NgspiceError(f"a newer ngspice session replaced this one, cannot run '{text}'")
        if self._exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self._exited}), cannot run '{text}'")
        self._output = []
        status = self._lib.ngSpice_Command(text.encode())

        stderr = [message for stream, message in self._output if stream == "stderr"]
        self.warnings += [message for message in stderr if WARNING.search(message)]
        first = next((index for index, message in enumerate(stderr) if ERROR.search(message)), None)
        if status != 0 or first is not None or self._exited is not None:
            detail = "; ".join(stderr[first:first + 4]) if first is not None else f"status {status}"
            raise NgspiceError(f"ngspice failed on '{text}': {detail}")
        return [message for _, message in self._output]

    def load(self, deck):
        path = os.path.abspath(deck)
        if re.search(r"\s", path):
            raise NgspiceError(f"ngspice cannot source a path with white space: {path}")
        self.command(f"source {path}")

    def alter(self, device, value):
        self.command(f"alter {device} dc={float(value)!r}")

    def option(self, name, value):
        self.command(f"option {name}={value}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length <= 0 or not info.contents.v_realdata:
            raise NgspiceError(f"no real data for vector '{name}'")
        vector = info.contents
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    # ------------------------------------------------------------------------
    # Analyses
    # ------------------------------------------------------------------------
    def _analysis(self, text, nodes):
        before = self._lib.ngSpice_CurPlot()
        self.command(text)
        if self._lib.ngSpice_CurPlot() == before:
            raise NgspiceError(f"'{text}' made no new plot")
        return {node: self.vector(node) for node in nodes}

    def op(self, nodes):
        """Operating point: node name to voltage."""
        return {node: float(values[0]) for node, values in self._analysis("op", nodes).items()}

    def dc(self, source, start, stop, step, nodes):
        """DC sweep of one source: node name to array."""
        return self._analysis(f"dc {source} {start!r} {stop!r} {step!r}", nodes)

    def tran(self, step, stop, maximum, nodes):
        """Transient from an operating point: node name to array, with time."""
        return self._analysis(f"tran {step!r} {stop!r} 0 {maximum!r}", ["time", *nodes])
