import ctypes
import ctypes.util
import os
import re

import numpy


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_print_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_status_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_exit_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# messages that void a simulation, as in a batch run
FATAL = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|cannot recover|no convergence|aborted")


def fatal_lines(said):
    """The lines of ngspice's output that void the command.

    A warning is left out, because ngspice goes on from it: a singular matrix met during gmin stepping is
    followed by a solved operating point, and a step that really fails ends in an error line of its own.
    """
    return [line for line in said if FATAL.search(line) and not line.lstrip().lower().startswith("warning")]


class Ngspice:
    """One shared ngspice, loaded with one circuit and driven by commands."""

    _library = None

    def __init__(self, log_path=None):
        if Ngspice._library is not None:
            raise SimulationError("only one ngspice can be loaded in a process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = False
        self.log = open(log_path, "a") if log_path else None
        self._callbacks = (_print_type(self._print), _status_type(lambda *_: 0), _exit_type(self._exit))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        Ngspice._library = self.library
        self._start_up()

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = True
        return 0

    def _start_up(self):
        # The shared library does not read the start-up file that signoff writes, so its lines are sent here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise SimulationError("SPICE_USERINIT_DIR is not set, so the kit's device models can't be loaded")
        path = os.path.join(folder, ".spiceinit")
        if not os.path.exists(path):
            raise SimulationError(f"no start-up file at {path}")
        for line in open(path):
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        fatal = fatal_lines(said)
        if self.exited or fatal:
            raise SimulationError(f"ngspice, after '{text}': " + " | ".join(fatal)[:2000])
        return said

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def names(self):
        """Vectors of the current plot."""
        found = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        names = []
        index = 0
        while found and found[index]:
            names.append(found[index].decode())
            index += 1
        return names

    def value(self, expression):
        said = self.command(f"print {expression}")
        for line in said:
            match = re.match(r"^\s*\S+\s*=\s*(\S+)", line)
            if match:
                return float(match[1])
        raise SimulationError(f"ngspice printed no value for {expression}")
