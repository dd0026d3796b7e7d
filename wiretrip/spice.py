# ----------------------------------------------------------------------------
# spice.py  libngspice session driven through ctypes
# ----------------------------------------------------------------------------

import ctypes
import ctypes.util
import math
import os
import re

import numpy as np


class SpiceError(RuntimeError):
    pass


# Every deck the project writes takes this options line and its kit's step cap.
# The integration control is signoff's own; with ngspice's defaults, 5 ps to
# 10 ps edges stopped with "Timestep too small" at the fast and cold corners.
# Every run starts from the DC operating point of its input vector (datasheet
# section 4): rshunt lets that operating point converge on the cold stacks,
# noopiter goes straight to gmin and source stepping, because KLU's first
# Newton solve found a false operating point (an output at 2.4e15 V), and
# abstol=1e-9 keeps the transient from stopping at a stack node that the
# operating point leaves at a leakage current (design review DR-4).
OPTIONS = "rshunt=1e10 klu method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=0.15 noopiter"
CHGTOL = "chgtol=1e-16"
END_NUDGES = 2           # runs made again when ngspice stops just short of the stop time


def options_line(default_chgtol=False):
    """The options line; default_chgtol leaves out chgtol=1e-16, so ngspice's default applies."""
    options = OPTIONS.split()
    if default_chgtol:
        options.remove(CHGTOL)
    return ".options " + " ".join(options)


def alter_commands(params):
    """alterparam lines for params, in the order given, then reset."""
    return [f"alterparam {name}={value:.9g}" for name, value in params.items()] + ["reset"]


def tran_command(step, stop, max_step):
    if not max_step or max_step <= 0:
        raise SpiceError(f"tran needs a positive maximum step, not {max_step!r}")
    return f"tran {step:.6g} {stop:.9g} 0 {max_step:.6g}"


_TOO_SMALL = re.compile(r"timestep too small; time = ([-+.\deE]+)", re.IGNORECASE)
_NODE = re.compile(r'trouble with node "([^"]+)"')


def _stop_time(message, stop):
    """(time, tolerance) of a too-small step in ngspice's message, else None.

    ngspice prints the time with six significant digits (%g), so a stop at 3.2498353e-10 s reads
    3.24984e-10. One unit in the sixth digit is allowed, and never less than 1e-6 of the stop."""
    match = _TOO_SMALL.search(message)
    try:
        time = float(match.group(1)) if match else None
    except ValueError:
        return None
    if time is None or not 0 < time < math.inf:
        return None
    return time, max(1e-6 * stop, 10.0 ** (math.floor(math.log10(time)) - 5))


def stopped_at_end(message, stop):
    """Whether a failed tran stopped with a too-small step at its own stop time."""
    found = _stop_time(message, stop)
    return found is not None and abs(found[0] - stop) <= found[1]


def stopped_inside(message, stop):
    """(time, node) of a tran that stopped with a too-small step before its own stop time, else None.
    The node is None where ngspice names none."""
    found = _stop_time(message, stop)
    if found is None or found[0] >= stop - found[1]:
        return None
    time = found[0]
    node = _NODE.search(message)
    return time, node.group(1) if node else None


def run_to_stop(tran, stop, step, clear):
    """Run tran(stop) and return the stop time of the run that finished.

    ngspice can stop a rounding error short of the stop time, with a last step of 1e-24 s. Such a
    run is made again to the next whole step, at most END_NUDGES times; clear() is called before
    each run made again. Every other failure stands."""
    for nudge in range(END_NUDGES + 1):
        try:
            tran(stop)
            return stop
        except SpiceError as error:
            if nudge == END_NUDGES or not stopped_at_end(str(error), stop):
                raise
            clear()
            stop = (math.floor(stop / step + 1e-6) + 1) * step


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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# Lines that void a run. ngspice reports most failures only as text.
_FAILURE = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|aborted|singular matrix|"
    r"no such vector|unknown (parameter|subckt|model)|could not find|can't find|"
    r"gmin stepping failed|source stepping failed",
    re.IGNORECASE)
_BENIGN = re.compile(r"warning|note:|reference value", re.IGNORECASE)
# warnings after which ngspice runs on with a waveform other than the one given
_WRONG = re.compile(r"non-increasing pwl", re.IGNORECASE)
# ngspice cuts a longer command line without a word (design review DR-59)
COMMAND_LIMIT = 1000

_session_open = False


def library_path():
    for name in ("libngspice.so.0", ctypes.util.find_library("ngspice")):
        if not name:
            continue
        try:
            ctypes.CDLL(name)
            return name
        except OSError:
            continue
    raise SpiceError("libngspice not found on the loader path")


class Session:
    """One libngspice instance in this process, with one thread and one run folder."""

    def __init__(self, run_dir, osdi):
        global _session_open
        if _session_open:
            raise SpiceError("one libngspice session per process")
        if osdi is not None and not os.path.isfile(osdi):
            raise SpiceError(f"OSDI model not found: {osdi}")
        os.makedirs(run_dir, exist_ok=True)
        self.run_dir = os.path.abspath(run_dir)
        # libngspice reads .spiceinit from the working folder at init, so
        # init runs in the run folder, which holds none.
        previous = os.getcwd()
        os.chdir(self.run_dir)
        self._lines = []
        self._exited = False
        self._lib = ctypes.CDLL(library_path())
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT,
                                           ctypes.c_void_p, ctypes.c_void_p,
                                           ctypes.c_void_p, ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        try:
            self._lib.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                   None, None, None, None)
        finally:
            os.chdir(previous)
        _session_open = True
        self.command("set num_threads=1")
        if osdi is not None:
            self.command(f"osdi {osdi}")
        self.version = self._read_version()

    # callbacks
    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    # commands
    def command(self, text, check=True):
        if len(text.encode()) >= COMMAND_LIMIT:
            raise SpiceError(f"command of {len(text.encode())} bytes, which ngspice would cut: {text[:80]}...")
        start = len(self._lines)
        status = self._lib.ngSpice_Command(text.encode())
        output = self._lines[start:]
        if self._exited:
            raise SpiceError(f"ngspice exited on: {text}")
        if check:
            bad = [line for line in output
                   if (_FAILURE.search(line) and not _BENIGN.search(line)) or _WRONG.search(line)]
            if status != 0 or bad:
                raise SpiceError(f"ngspice failed on '{text}': " + " | ".join(bad or output[-5:]))
        return output

    def _read_version(self):
        for line in self.command("version -s", check=False):
            match = re.search(r"ngspice-(\d+\S*)", line)
            if match:
                return match.group(1)
        raise SpiceError("ngspice version not reported")

    def source(self, deck_path):
        self.command(f"source {deck_path}")

    def alter(self, params):
        for line in alter_commands(params):
            self.command(line)

    def tran(self, line):
        self._lines.clear()
        self.command(line)
        plot = self.current_plot()
        if not plot.startswith("tran"):
            raise SpiceError(f"tran left plot {plot}")
        return plot

    def current_plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no such vector: {name}")
        length = info.contents.v_length
        data = info.contents.v_realdata
        if not data or length < 2:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(data, shape=(length,)).copy()

    def fetch(self, names):
        """Copy vectors out of the current plot, then destroy it."""
        plot = self.current_plot()
        vectors = {name: self.vector(f"{plot}.{name}") for name in names}
        vectors["time"] = self.vector(f"{plot}.time")
        self.command(f"destroy {plot}")
        return vectors
