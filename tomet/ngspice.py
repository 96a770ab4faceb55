# ============================================================================
# ngspice.py    ngspice shared-library session through ctypes
# ============================================================================

import ctypes
import os
import pickle
import resource
import sys

import numpy

LIBRARY_PATH = "/usr/local/lib/libngspice.so"

# Most failures return code 0 and are told only in text, so every output
# line is scanned for these.
ERROR_MARKS = (
    "Error",
    "error:",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "no such command",
    "not available",
    "not a valid",
    "ignored",
    "failed",
    "Transient op started",
)

ANALYSES = {"ac", "dc", "disto", "noise", "op", "pz", "run", "sens", "tf", "tran"}

# The library's own quit has corrupted the heap when it freed two loaded
# circuits, so a Session removes its circuit with remcirc instead.
REFUSED = {"quit", "exit"}


class SimulationError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",     ctypes.c_char_p),
        ("type",     ctypes.c_int),
        ("flags",    ctypes.c_short),
        ("real",     ctypes.POINTER(ctypes.c_double)),
        ("complex",  ctypes.c_void_p),
        ("length",   ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


# ============================================================================
# Library, once per process
# ============================================================================

class _Library:
    def __init__(self):
        self.handle = None
        self.lines = []
        self.exited = None
        self.owner = None

        # ctypes frees a callback that nothing refers to, so all three are kept
        self.callbacks = (_SendChar(self._output), _SendStat(self._status), _Exit(self._exit))

    def _output(self, text, library_id, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _status(self, text, library_id, user):
        return 0

    def _exit(self, status, unload, on_quit, library_id, user):
        self.exited = f"ngspice exited with status {status}"
        return 0

    def start(self):
        if self.handle is not None:
            return []

        handle = ctypes.CDLL(LIBRARY_PATH)
        handle.ngSpice_Init.argtypes = [_SendChar, _SendStat, _Exit] + [ctypes.c_void_p] * 4
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        handle.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        handle.ngSpice_SetBkpt.restype = ctypes.c_bool

        # The shared library reads .spiceinit only from the working folder or
        # the passwd home, never from SPICE_USERINIT_DIR, so it is started
        # inside that folder.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and not os.path.isfile(os.path.join(folder, ".spiceinit")):
            raise SimulationError(f"SPICE_USERINIT_DIR={folder} holds no .spiceinit")

        here = os.getcwd()
        try:
            if folder:
                os.chdir(folder)
            handle.ngSpice_Init(*self.callbacks, None, None, None, None)
        finally:
            os.chdir(here)

        self.handle = handle
        startup, self.lines = self.lines, []
        return startup


_library = _Library()


def _errors(lines):
    """Returns the first failing line and the three after it, which explain it."""
    for index, line in enumerate(lines):
        if _stepping_recovered(line, lines[index + 1:]):
            continue
        if any(mark in line for mark in ERROR_MARKS):
            return [text.strip() for text in lines[index:index + 4]]
    return []


def _stepping_recovered(line, later):
    """A failed gmin stepping is only a note when a later stepping completed.

    An operating point that no stepping finds ends in a transient op, which
    is still caught by its own mark.
    """
    if "stepping failed" not in line:
        return False
    return any("stepping completed" in text for text in later)


# ============================================================================
# Session
# ============================================================================

class Session:
    """One circuit, loaded once, in the process-wide ngspice library.

    A second Session is refused while one is open. After close() the library
    is reused, with the variables, loaded models and random state left by
    the earlier circuit, so a bench that needs a seeded mismatch draw starts
    one process per seed.
    """

    def __init__(self, deck_path):
        if _library.owner is not None:
            raise SimulationError("an ngspice Session is already open in this process")
        if _library.exited:
            raise SimulationError(f"{_library.exited}, so the library cannot be reused")

        startup = _library.start()
        _library.owner = self
        self.output = list(startup)
        self.plot = None

        try:
            failures = _errors(startup)
            if failures:
                raise SimulationError("ngspice start-up failed: " + " | ".join(failures))
            self.command("set num_threads=1")
            self.command(f"source {os.path.abspath(deck_path)}")
        except Exception:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if _library.owner is not self:
            return
        if not _library.exited:
            self._run("remcirc")
            self._run("destroy all")
        _library.owner = None
        self.plot = None

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------

    def _run(self, line):
        _library.lines = []
        status = _library.handle.ngSpice_Command(line.encode())
        lines, _library.lines = _library.lines, []
        self.output.extend(lines)
        return status, lines

    def command(self, line):
        if _library.owner is not self:
            raise SimulationError("the Session is closed")
        words = line.split()
        verb = words[0].lower() if words else ""
        if verb in REFUSED:
            raise SimulationError(f"'{verb}' is refused, close the Session instead")

        # Old plots are destroyed first, so that a failed analysis can never
        # leave an earlier result to be read as its own.
        if verb in ANALYSES:
            self.plot = None
            self._run("destroy all")

        status, lines = self._run(line)

        failures = _errors(lines)
        if status != 0:
            failures.append(f"return code {status}")
        if _library.exited:
            failures.append(_library.exited)
        if failures:
            raise SimulationError(f"'{line}' failed: " + " | ".join(failures))

        if verb in ANALYSES:
            plot = _library.handle.ngSpice_CurPlot().decode()
            if plot == "const":
                raise SimulationError(f"'{line}' produced no plot")
            self.plot = plot
        return lines

    # ------------------------------------------------------------------------
    # Halted transients
    # ------------------------------------------------------------------------

    def run_until(self, time, analysis=None):
        """Runs the transient to the first time point past time and halts it there.

        With analysis the transient is started anew from its operating point,
        otherwise the halted one is resumed. Sources altered while it is
        halted take effect when it resumes, but device parameters and the
        temperature do not, as they are read when an analysis starts.
        """
        self.command("delete all")
        self.command(f"stop when time > {time!r}")
        if analysis is not None:
            self.command(analysis)
        else:
            if self.plot is None:
                raise SimulationError("no halted transient to resume")
            self.command("resume")
        reached = self.vector("time")[-1]
        if reached <= time:
            raise SimulationError(f"the transient ended at {reached:g} s, before {time:g} s")
        return reached

    def breakpoint(self, time):
        """Adds a time point to a halted transient, for a source edge set after it started."""
        if not _library.handle.ngSpice_SetBkpt(float(time)):
            raise SimulationError(f"ngspice refused a breakpoint at {time:g} s")

    def fork(self, work):
        """Returns work(self) as run in a copy of this process.

        The copy starts from the circuit's present state, a halted transient
        included, and its changes are lost with it, so every call sees the
        same state. An exception in the copy is raised here. The copy's CPU
        time is returned with the result.
        """
        if _library.owner is not self:
            raise SimulationError("the Session is closed")
        sys.stdout.flush()
        sys.stderr.flush()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        reader, writer = os.pipe()
        pid = os.fork()
        if pid == 0:
            os.close(reader)
            try:
                payload = pickle.dumps((True, work(self)))
            except BaseException as error:
                try:
                    payload = pickle.dumps((False, error))
                except Exception:
                    payload = pickle.dumps((False, SimulationError(f"{type(error).__name__}: {error}")))
            with os.fdopen(writer, "wb") as pipe:
                pipe.write(payload)
            os._exit(0)

        os.close(writer)
        with os.fdopen(reader, "rb") as pipe:
            payload = pipe.read()
        _, status = os.waitpid(pid, 0)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if status != 0 or not payload:
            raise SimulationError(f"the forked simulation ended with status {status} and no result")
        done, value = pickle.loads(payload)
        if not done:
            raise value
        return value, cpu

    def alterparam(self, **values):
        for name, value in values.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    # ------------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------------

    def vector(self, name):
        if self.plot is None:
            raise SimulationError(f"no analysis result to read '{name}' from")

        info = _library.handle.ngGet_Vec_Info(f"{self.plot}.{name}".encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no real vector '{name}' in plot {self.plot}")

        values = numpy.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise SimulationError(f"vector '{name}' holds NaN or inf")
        return values

    def value_at(self, name, time):
        times = self.vector("time")
        if not times[0] <= time <= times[-1]:
            raise SimulationError(
                f"{time:g} s is outside the transient from {times[0]:g} s to {times[-1]:g} s")
        return float(numpy.interp(time, times, self.vector(name)))
