# ----------------------------------------------------------------------------
# ngspice_session.py    One libngspice instance driven from Python
# ----------------------------------------------------------------------------
import contextlib
import ctypes
import os
import re
import sys
from pathlib import Path

import numpy as np

LIBRARY = "libngspice.so"

VF_REAL    = 1
VF_COMPLEX = 2

ERROR_FORMS = (
    r"^\s*error\b",
    r"Timestep too small",
    r"simulation\(s\) aborted",
    r"no such vector",
    r"Unable to open",
    r"could not find a valid modelname",
    r"Simulation interrupted due to error",
    r"^Command '\S+' failed",
)
_ERROR = re.compile("|".join(f"(?:{form})" for form in ERROR_FORMS), re.IGNORECASE)
_STREAM = re.compile(r"^(?:stdout|stderr) ?")


class SimulationError(RuntimeError):
    def __init__(self, command, lines):
        self.command = command
        self.lines = list(lines)
        super().__init__(f"ngspice '{command}' failed: " + " | ".join(self.lines))


class VectorError(KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


def error_lines(lines):
    """The lines of ngspice output that report an error."""
    return [line for line in lines if _ERROR.search(line)]


# ============================================================================
# Library binding
# ============================================================================
class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double),
                ("imag", ctypes.c_double)]


class VecInfo(ctypes.Structure):
    _fields_ = [("name",     ctypes.c_char_p),
                ("type",     ctypes.c_int),
                ("flags",    ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)),
                ("compdata", ctypes.POINTER(_Complex)),
                ("length",   ctypes.c_int)]


_SendChar       = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat       = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def _bind(library):
    library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                     ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                     ctypes.c_void_p]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VecInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)


@contextlib.contextmanager
def _userinit_folder():
    # libngspice reads .spiceinit from the current folder (then the passwd
    # home) and ignores SPICE_USERINIT_DIR, which the ngspice program honours
    # first. Init runs from that folder so both read the same file.
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or not (Path(folder) / ".spiceinit").is_file():
        yield
        return
    previous = os.getcwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(previous)


class _Engine:
    """The one ngspice instance of the process."""

    def __init__(self, echo):
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError("load", [f"{LIBRARY}: {error}"]) from None
        _bind(self.library)

        self.lines = []
        self.echo = echo
        self.status = ""
        self.exit_request = None
        self.unloaded = False

        # callbacks stay referenced for the life of the library
        self.print_callback = _SendChar(self._on_print)
        self.status_callback = _SendStat(self._on_status)
        self.exit_callback = _ControlledExit(self._on_exit)

        with _userinit_folder():
            code = self.library.ngSpice_Init(self.print_callback, self.status_callback,
                                             self.exit_callback, None, None, None, None)
        if code != 0:
            raise SimulationError("ngSpice_Init", [f"returned {code}"])

        # Benches share the machine's cores, so every run gets one thread.
        self.execute("set num_threads=1")

    def _on_print(self, text, ident, user):
        # nothing may raise back into ngspice
        try:
            line = _STREAM.sub("", text.decode(errors="replace") if text else "", count=1)
            self.lines.append(line)
            if self.echo:
                sys.stdout.write(line + "\n")
        except Exception:
            pass
        return 0

    def _on_status(self, text, ident, user):
        self.status = text.decode(errors="replace") if text else ""
        return 0

    def _on_exit(self, status, unload, leave, ident, user):
        self.exit_request = (status, bool(unload), bool(leave))
        if unload or leave:
            self.unloaded = True
        return 0

    def execute(self, text):
        if self.unloaded:
            raise SimulationError(text, ["ngspice asked to be unloaded, so a new "
                                         "process is needed"])
        if "\n" in text or "\r" in text:
            raise ValueError("one ngspice command at a time, without line breaks")
        first = len(self.lines)
        self.exit_request = None
        code = self.library.ngSpice_Command(text.encode())
        if self.echo:
            sys.stdout.flush()
        return code, self.lines[first:], self.exit_request


_engine = None


# ============================================================================
# Session
# ============================================================================
class Session:
    """A view of the process's ngspice instance.

    ngspice is a singleton, so every Session shares one library, one circuit
    and one set of plots. The first Session's output includes the lines of
    init, a later one's starts at its creation, and the echo flag of the
    latest Session applies.
    """

    def __init__(self, echo=False):
        global _engine
        if _engine is None:
            _engine = _Engine(bool(echo))
            self._first = 0
        else:
            self._first = len(_engine.lines)
        self._engine = _engine
        self._engine.echo = bool(echo)

    @property
    def echo(self):
        return self._engine.echo

    @echo.setter
    def echo(self, value):
        self._engine.echo = bool(value)

    @property
    def output(self):
        return self._engine.lines[self._first:]

    def errors(self):
        return error_lines(self.output)

    # ---- commands ----------------------------------------------------------
    def command(self, text):
        """Run one control command and return the lines it printed."""
        _, lines, _ = self._engine.execute(text)
        return lines

    def source(self, path):
        path = Path(path).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such deck")
        # ngspice's source command takes no quoting
        if any(character.isspace() for character in str(path)):
            raise ValueError(f"{path}: ngspice cannot source a path with white space")
        return self._checked(f"source {path}")

    def run(self, text):
        """Run an analysis (for example 'tran 1u 4m') and raise on failure."""
        return self._checked(text)

    def _checked(self, text):
        code, lines, exit_request = self._engine.execute(text)
        found = error_lines(lines)
        if exit_request is not None and not found:
            found = [f"ngspice requested exit with status {exit_request[0]}"]
        if code != 0 and not found:
            found = [f"ngSpice_Command returned {code}"]
        if found:
            raise SimulationError(text, found)
        return lines

    # ---- vectors -----------------------------------------------------------
    def plot(self):
        name = self._engine.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vectors(self):
        names = self._engine.library.ngSpice_AllVecs(self.plot().encode())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector(self, name):
        """A copy of a real vector of the current plot, e.g. 'v(out)' or 'i(vsense)'."""
        if not name or any(character.isspace() for character in name):
            raise VectorError(f"{name!r}: not a vector name")
        pointer = self._engine.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise VectorError(f"{name}: no such vector in plot {self.plot()}")
        info = pointer.contents
        if info.length <= 0:
            raise VectorError(f"{name}: empty vector in plot {self.plot()}")
        if not info.realdata or info.flags & VF_COMPLEX:
            raise VectorError(f"{name}: complex vector, a real one is needed")
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()
