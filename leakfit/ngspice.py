import _ctypes
import ctypes
import re
import time as _time
from dataclasses import dataclass, field

import numpy as np

LIBRARY = "libngspice.so.0"

# ngspice answers a failed operating point with a ladder of fallbacks and may
# end it with a short transient whose last state it reports as a DC solution.
# Any of these lines voids the points of the analysis that printed it, except
# a Newton failure that a completed gmin or source stepping later put right.
FALLBACK = re.compile(
    r"transient op|gmin stepping failed|source stepping failed|singular matrix|"
    r"timestep too small|no convergence|iteration limit|simulation\(s\) aborted|"
    r"doanalyses|trouble with",
    re.IGNORECASE)

ERROR = re.compile(
    r"\berror\b|could not find|unknown subckt|unknown model|undefined|fatal|not found|"
    r"cannot|can't|no such",
    re.IGNORECASE)

IGNORED = re.compile(r"no compatibility mode selected|^\s*$", re.IGNORECASE)

# A completed stepping ends with a Newton solve of the circuit as written, so
# its point is as good as a direct one. The note must make up the whole line,
# so that a garbled line which merely contains it excuses nothing.
NEWTON_FAILURE = re.compile(r"singular matrix|no convergence|iteration limit", re.IGNORECASE)

STEPPING_COMPLETED = re.compile(r"(note:\s*)?(dynamic gmin|true gmin|spice3 gmin|source) stepping completed",
                                re.IGNORECASE)


class NgspiceError(Exception):
    def __init__(self, message, deck=None, log=()):
        self.deck = deck
        self.log = list(log)
        text = message
        if deck:
            text += f"\ndeck: {deck}"
        if self.log:
            text += "\nngspice said:\n" + "\n".join(self.log[-20:])
        super().__init__(text)


def problems(lines):
    """Lines of one analysis's output that void its result. A Newton failure
    followed later in the log by a completed stepping is not one of them."""
    found = []
    completed_later = False
    for line in reversed(lines):
        text = re.sub(r"^(stdout|stderr)\s?", "", line).strip()
        if IGNORED.search(text):
            continue
        if STEPPING_COMPLETED.fullmatch(text):
            completed_later = True
            continue
        excused = completed_later and NEWTON_FAILURE.search(text) and not ERROR.search(text)
        if (FALLBACK.search(text) or ERROR.search(text)) and not excused:
            found.append(text)
    return found[::-1]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class _VectorValue(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("real", ctypes.c_double), ("imaginary", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VectorValues(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int),
                ("values", ctypes.POINTER(ctypes.POINTER(_VectorValue)))]


_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VectorValues), ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)


# SHARED LIBRARY SESSION
# libngspice keeps global state, so a process holds one session. Parallel work
# runs in separate worker processes, one thread each.
#
# ngspice keeps something of every circuit it loads, and each load takes longer
# than the last: a device deck loads in 0.39 s in a fresh library and in 0.9 s
# after 25 loads. So after LOADS_PER_SESSION loads the session quits, and the
# next one opens the library afresh. The same deck gives the same bits in either.
LOADS_PER_SESSION = 12


# A background run that has not started after START_POLLS short polls never
# will, as when ngspice refuses the command.
START_POLLS = 2000


class Session:
    _current = None

    @classmethod
    def get(cls):
        if cls._current is not None and cls._current.loads >= LOADS_PER_SESSION:
            cls._current.close()
            cls._current = None
        if cls._current is None:
            cls._current = cls()
        return cls._current

    def close(self):
        # ngspice answers quit with a non-zero code and its exit callback, as
        # it should, so neither is checked here.
        self._lib.ngSpice_Command(b"quit")
        _ctypes.dlclose(self._lib._handle)

    def __init__(self):
        try:
            self._lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise NgspiceError(f"cannot load {LIBRARY}: {error}") from error
        self._lines = []
        self._exited = None
        self._scale = None
        self._background = None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit),
                           _SEND_DATA(self._on_data), _SEND_INIT(lambda *_: 0), _BACKGROUND(self._on_background))
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        # ngspice sends no data points to a caller that gives no init callback.
        self._lib.ngSpice_Init(*self._callbacks, None)
        banner = " ".join(self._lines)
        match = re.search(r"ngspice-(\S+)", banner)
        if not match:
            raise NgspiceError("libngspice printed no version banner", log=self._lines)
        self.version = match.group(1)
        self.deck = None
        self.loads = 0

    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    def _on_data(self, values, count, ident, user):
        if self._scale is not None:
            found = values.contents
            for index in range(found.count):
                value = found.values[index].contents
                if value.is_scale:
                    self._scale.append(value.real)
                    break
        return 0

    def _on_background(self, exited, ident, user):
        self._background = "ended" if exited else "running"
        return 0

    def watch(self, text, verdict, poll=0.05):
        """Run a command in ngspice's background thread and halt it once
        verdict(scale points so far) returns a reason. Returns the printed
        lines and the reason, None for a run that ended by itself. The poll
        only sets how soon a reason is seen; the reason itself counts steps."""
        self._lines = []
        self._scale = []
        self._background = "starting"
        reason = None
        try:
            if self._lib.ngSpice_Command(("bg_" + text).encode()) != 0:
                raise NgspiceError(f"command 'bg_{text}' failed", self.deck, list(self._lines))
            for _ in range(START_POLLS):
                if self._background != "starting":
                    break
                _time.sleep(poll / 10)
            else:
                raise NgspiceError(f"ngspice's background thread did not start for '{text}'", self.deck,
                                   list(self._lines))
            while True:
                ended = self._background == "ended"
                reason = verdict(self._scale)
                if reason is not None or ended:
                    break
                _time.sleep(poll)

            # bg_halt stops a thread that still runs and joins one that has
            # ended, which ngspice needs before its next command.
            self._lib.ngSpice_Command(b"bg_halt")
        finally:
            self._scale = None
        if self._exited is not None:
            raise NgspiceError(f"ngspice exited during '{text}'", self.deck, list(self._lines))
        return list(self._lines), reason

    def command(self, text):
        self._lines = []
        code = self._lib.ngSpice_Command(text.encode())
        lines = list(self._lines)
        if code != 0 or self._exited is not None:
            raise NgspiceError(f"command '{text}' failed", self.deck, lines)
        return lines

    def load(self, deck_text, name):
        self.deck = name
        self.loads += 1
        self._lines = []
        self._lib.ngSpice_Command(b"remcirc")
        self._lines = []
        lines = deck_text.splitlines()
        if not lines or not lines[-1].strip().lower() == ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        code = self._lib.ngSpice_Circ(array)
        log = list(self._lines)
        found = [line for line in problems(log) if not FALLBACK.search(line)]
        if code != 0 or found or self._exited is not None:
            raise NgspiceError("the circuit did not load", name, found or log)
        self.command("set num_threads=1")

    def _info(self, name):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise NgspiceError(f"no vector '{name}'", self.deck)
        return pointer.contents

    def vector(self, name):
        info = self._info(name)
        if info.v_length <= 0 or not info.v_realdata:
            raise NgspiceError(f"vector '{name}' is empty", self.deck)
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def complex_vector(self, name):
        info = self._info(name)
        if info.v_length <= 0 or not info.v_compdata:
            raise NgspiceError(f"vector '{name}' holds no complex values", self.deck)
        parts = ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double))
        pairs = np.ctypeslib.as_array(parts, shape=(info.v_length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]

    def breakpoint_number(self, text):
        """Number of the ngspice breakpoint that status lists as text."""
        for line in self.command("status"):
            match = re.match(r"^(?:stdout\s+)?(\d+)\s+(.*\S)\s*$", line)
            if match and match.group(2) == text:
                return int(match.group(1))
        raise NgspiceError(f"ngspice lists no breakpoint '{text}'", self.deck)


# DC SWEEPS

@dataclass
class Sweep:
    source: str
    start: float
    stop: float
    step: float
    alters: list = field(default_factory=list)

    @property
    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        if count < 1 or abs(self.start + (count - 1) * self.step - self.stop) > 1e-9:
            raise NgspiceError(f"sweep of {self.source} from {self.start} to {self.stop} by {self.step} "
                               "does not land on its stop")
        return self.start + self.step * np.arange(count)

    def command(self, start=None, stop=None, step=None):
        start = self.start if start is None else start
        stop = self.stop if stop is None else stop
        step = self.step if step is None else step
        # ngspice counts points by adding steps in floating point, so a stop
        # that lands exactly can be lost. Reach a thousandth of a step past it.
        return f"dc {self.source} {start:.12g} {stop + step * 1e-3:.12g} {step:.12g}"


CONTINUATION_STEPS = 8


def _read(session, saves, expected):
    data = {}
    for name in saves:
        values = session.vector(name)
        if len(values) != expected:
            raise NgspiceError(f"vector '{name}' has {len(values)} points, expected {expected}",
                               session.deck)
        data[name] = values
    return data


def _continue_to(session, sweep, source_value, neighbour, saves):
    step = (source_value - neighbour) / CONTINUATION_STEPS
    lines = session.command(sweep.command(neighbour, source_value, step))
    found = problems(lines)
    if found:
        raise NgspiceError(f"{sweep.source} = {source_value:.6g} did not converge by continuation "
                           f"from {neighbour:.6g}", session.deck, found)
    data = _read(session, saves, CONTINUATION_STEPS + 1)
    return {name: values[-1] for name, values in data.items()}


def run_sweep(session, sweep, saves, sentinel=None):
    """One DC sweep with every fallback point solved again or refused.

    Returns (data, retried) where retried counts points solved by continuation.
    """
    for alter in sweep.alters:
        session.command(alter)
    values = sweep.values
    lines = session.command(sweep.command())
    found = problems(lines)
    if not found:
        data = _read(session, saves, len(values))
        if sentinel is None or _steady(data[sentinel]):
            return data, 0
        found = [f"sentinel {sentinel} moved across the sweep"]

    data = {name: np.empty(len(values)) for name in saves}
    for index, value in enumerate(values):
        if len(values) == 1:
            raise NgspiceError(f"{sweep.source} = {value:.6g} fell back and has no neighbour",
                               session.deck, found)
        neighbour = values[index - 1] if index > 0 else values[1]
        point = _continue_to(session, sweep, value, neighbour, saves)
        for name in saves:
            data[name][index] = point[name]
    if sentinel is not None and not _steady(data[sentinel]):
        raise NgspiceError(f"sentinel {sentinel} moved across the sweep after continuation",
                           session.deck, found)
    return data, len(values)


def _steady(values):
    scale = np.max(np.abs(values))
    return scale == 0 or np.max(np.abs(values - values[0])) <= 1e-6 * scale


# TRANSIENTS
# A transient is bounded by its count of accepted steps, which ngspice hands
# over one output point each. It runs in ngspice's background thread while the
# runner counts the points: a run whose last STALL_STEPS steps advance less
# than STALL_ADVANCE seconds in all is halted as stalled, and one that passes
# its cap is halted too, each failing with its last time point. A run paused
# by a breakpoint and resumed failed to converge where the same run straight
# through did not, so a run is never resumed.

STALL_STEPS = 200
STALL_ADVANCE = 1e-13
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)


class StallError(NgspiceError):
    def __init__(self, message, last_time, deck=None, log=()):
        self.last_time = last_time
        super().__init__(message, deck, log)


@dataclass
class Transient:
    stop: float
    max_step: float
    point_cap: int
    alters: list = field(default_factory=list)

    def __post_init__(self):
        if not (self.stop > 0 and 0 < self.max_step <= self.stop):
            raise NgspiceError(f"transient to {self.stop} s with a step of at most {self.max_step} s")
        if self.point_cap < self.stop / self.max_step:
            raise NgspiceError(f"a cap of {self.point_cap} points cannot hold {self.stop / self.max_step:.0f} "
                               "steps of the largest size")

    @property
    def bounds(self):
        return (f"cap {self.point_cap} points, stalled below {STALL_ADVANCE:g} s over {STALL_STEPS} steps, "
                "wall time kept")

    def command(self):
        return f"tran {self.max_step:.12g} {self.stop:.12g} 0 {self.max_step:.12g}"


def stall_point(time, start=0):
    """Index of the end of the first STALL_STEPS steps, beginning at or after
    start, that together advance less than STALL_ADVANCE, or None."""
    time = np.asarray(time, dtype=float)
    first = max(start, 0)
    if len(time) - first <= STALL_STEPS:
        return None
    advance = time[first + STALL_STEPS:] - time[first:-STALL_STEPS]
    slow = np.flatnonzero(advance < STALL_ADVANCE)
    return None if len(slow) == 0 else first + int(slow[0]) + STALL_STEPS


class _Watch:
    """Verdict on the points of a running transient: over its cap or stalled.
    Windows are checked once each, from the first whose end was not seen."""

    def __init__(self, cap):
        self.cap = cap
        self.start = 0
        self.stalled = None

    def __call__(self, points):
        count = len(points)
        if count > self.cap:
            return "cap"
        if count - self.start > STALL_STEPS:
            found = stall_point(points[self.start:count])
            if found is not None:
                self.stalled = self.start + found
                return "stall"
            self.start = count - STALL_STEPS
        return None


def _halted(session, transient, reason, watch, time, lines):
    if reason == "cap":
        raise NgspiceError(f"transient passed its cap of {transient.point_cap} points at {time[-1]:.6g} s "
                           f"of {transient.stop:.6g} s", session.deck, problems(lines))
    index = min(watch.stalled, len(time) - 1)
    raise StallError(f"transient stalled at {time[index]:.6g} s of {transient.stop:.6g} s: {STALL_STEPS} steps "
                     f"advanced {time[index] - time[index - STALL_STEPS]:.3g} s", float(time[index]),
                     session.deck, lines)


def run_transient(session, transient, saves):
    """One transient that fails on any problem line, on a stall, on a stop
    short of its end and on a point count above its cap. Its wall time comes
    back beside the saves, so that a cached run still gives its own cost."""
    for alter in transient.alters:
        session.command(alter)
    watch = _Watch(transient.point_cap)
    start = _time.monotonic()
    lines, reason = session.watch(transient.command(), watch)
    seconds = _time.monotonic() - start
    time = session.vector("time")
    if reason is None:
        reason = watch(time)
    if reason is not None:
        _halted(session, transient, reason, watch, time, lines)
    found = problems(lines)

    # ngspice gives up by itself where its step falls below its own floor, as
    # a footer's body node made it at the SLEEP edge. That is a stall too.
    if any(TOO_SMALL.search(line) for line in found):
        raise StallError(f"transient stalled at {time[-1]:.6g} s of {transient.stop:.6g} s: ngspice's step fell "
                         "below its floor", float(time[-1]), session.deck, found)
    if found:
        raise NgspiceError(f"transient failed at {time[-1]:.6g} s of {transient.stop:.6g} s", session.deck,
                           found)
    if abs(time[-1] - transient.stop) > 1e-6 * transient.stop:
        raise NgspiceError(f"transient ended at {time[-1]:.6g} s, short of {transient.stop:.6g} s",
                           session.deck, lines)
    data = _read(session, saves, len(time))
    data["time"] = time
    data["seconds"] = np.array(seconds)
    return data


# SMALL-SIGNAL RUNS
# One AC sweep at each DC value of a source, with the operating point solved
# again at each value. The results stack into one array a saved vector, a row
# a DC value, so a table of thousands of points stays one cache entry. Each
# point's plot is destroyed once read, because ngspice slows down as its plots
# pile up.

@dataclass
class SmallSignalPoints:
    source: str
    values: list
    start: float
    stop: float
    per_decade: int
    alters: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.values) == 0:
            raise NgspiceError(f"AC points of {self.source} without a DC value")

    def point_alter(self, value):
        return f"alter {self.source} dc = {value:.12g}"

    def command(self):
        return f"ac dec {self.per_decade} {self.start:.12g} {self.stop:.12g}"


def run_small_signal_points(session, analysis, saves):
    """Complex vectors of shape (DC values, frequencies), with the DC values
    and the frequencies as reals. Any problem line at any point fails."""
    for alter in analysis.alters:
        session.command(alter)
    rows = {name: [] for name in saves}
    frequency = None
    for value in analysis.values:
        session.command(analysis.point_alter(value))
        found = problems(session.command(analysis.command()))
        if found:
            raise NgspiceError(f"AC analysis at {analysis.source} = {value:.6g} failed", session.deck, found)
        here = session.complex_vector("frequency")
        if np.any(here.imag != 0) or np.any(here.real <= 0):
            raise NgspiceError("AC frequencies are not positive reals", session.deck)
        if frequency is None:
            frequency = here.real
        elif len(here) != len(frequency) or np.any(here.real != frequency):
            raise NgspiceError(f"AC frequencies changed at {analysis.source} = {value:.6g}", session.deck)
        for name in saves:
            values = session.complex_vector(name)
            if len(values) != len(frequency):
                raise NgspiceError(f"vector '{name}' has {len(values)} points, expected {len(frequency)}",
                                   session.deck)
            rows[name].append(values)
        session.command("destroy all")
    data = {"frequency": frequency, "points": np.asarray(analysis.values, dtype=float)}
    data.update({name: np.array(values) for name, values in rows.items()})
    return data
