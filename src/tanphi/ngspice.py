import ctypes
import ctypes.util
import os
import re
import time
from pathlib import Path

import numpy as np

# Lines after which a result can't be trusted. A failed measure is not among them: the benches read vectors.
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|is not a valid .* line|Undefined parameter|Unable to open|"
                   r"Too (few|many) parameters for subcircuit|singular matrix|could not find a valid modelname|"
                   r"gmin stepping failed.*\n.*source stepping failed", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or gave what no simulation of this circuit should."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def start_up():
    """The start-up lines of a batch run. The shared library reads .spiceinit only from the working folder."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    lines = Path(folder, ".spiceinit").read_text().splitlines() if folder else []
    lines = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    for default in ("set num_threads=1", "set ngbehavior=hsa"):
        if default.split("=")[0] not in " ".join(lines):
            lines.append(default)
    return lines


class Session:
    """One ngspice shared-library session: a circuit is loaded once and simulated many times.

    Its output goes to a log, and any error line raises SimulationError from the command that printed it.
    The library allows one session a process.
    """

    def __init__(self, log):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice is not installed")
        self.library = ctypes.CDLL(name)
        self.log = open(log, "w", buffering=1)
        self.lines = []
        self.exited = None
        self.analyses = 0
        self.on_status = None  # called with ngspice's progress text, such as "tran: 42.1%"
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit),
                           _SEND_DATA(lambda *args: 0), _SEND_INIT(lambda *args: 0), _BG_RUNNING(lambda *args: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        for line in start_up():
            self.command(line)

    def _print(self, text, number, user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, number, user):
        if self.on_status:
            self.on_status(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, number, user):
        self.exited = status
        return 0

    def command(self, line):
        start = len(self.lines)
        self.log.write(f"-> {line}\n")
        started = time.process_time()
        status = self.library.ngSpice_Command(line.encode())
        spent = time.process_time() - started
        if spent >= 0.05:
            self.log.write(f"<- {spent:.2f} s CPU\n")
        text = "\n".join(self.lines[start:])
        if status != 0 or self.exited is not None or ERROR.search(text):
            found = [part for part in self.lines[start:] if ERROR.search(part)] or [f"status {status}, exit {self.exited}"]
            raise SimulationError(f"ngspice failed on '{line}': {found[0].strip()}")
        return text

    def source(self, deck):
        self.command(f"source {Path(deck).resolve()}")

    def run(self, line):
        """An analysis: its CPU seconds and its output. The caller frees its plot through vectors()."""
        started = time.process_time()
        text = self.command(line)
        self.analyses += 1
        return time.process_time() - started, text

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name} in plot {self.library.ngSpice_CurPlot().decode()}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def names(self):
        """The vector names of the current plot."""
        listing = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        found = []
        while listing and listing[len(found)]:
            found.append(listing[len(found)].decode())
        return found

    def vectors(self, names):
        """Copies of the named vectors of the current plot; the plot is then destroyed to free memory."""
        values = {name: self.vector(name) for name in names}
        self.command("destroy all")
        return values

    def close(self):
        self.log.close()
