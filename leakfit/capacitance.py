import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import cells, pieces, report
from .cache import simulate_analyses
from .devices import DECKS
from .ngspice import NgspiceError, SmallSignalPoints, Sweep, Transient

UNIT = "fF"
FEMTO = 1e-15
RANGE_SLACK = 1e-9
SAME_POINT = 1e-12
SIGNS = ("each column is the charge into the cell through the named terminals per volt of VVG rise: "
         "c into VGND and every 0 pin, cvdd into VPWR and VPB together, a pin's column into that pin alone")

# Frequencies in Hz. The table is read at LOW, checked at CHECK and kept at
# FAST, the time scale of the first sample after the SLEEP edge. One AC sweep
# of a point per decade from LOW to FAST gives all three at once.
LOW_FREQUENCY = 0.01
CHECK_FREQUENCY = 0.1
FAST_FREQUENCY = 1e8
PER_DECADE = 1

# Limits in %
FREQUENCY_LIMIT_PCT = 0.1
MIDPOINT_LIMIT_PCT = 0.5

# The grid is chosen to hold every measured point to half the mid-point
# limit, so that points between them stay inside the limit.
GRID_TOLERANCE_PCT = MIDPOINT_LIMIT_PCT / 2

# Each column is judged against the larger of its entry and this share of its
# largest magnitude, because Cvdd and some pin columns cross zero.
FLOOR_SHARE = 0.01

# Candidate points: 2 mV over the range, 0.1 mV within 2 mV of 0 V. The
# points in KEPT stay in every table, so a block's charge is fine near 0 V.
DENSE_STEP = 2e-3
NEAR_ZERO_STEP = 1e-4
NEAR_ZERO_SPAN = 2e-3
KEPT = (-0.01, -0.005, -0.002, -0.001, 0.0, 0.001, 0.002, 0.005, 0.01)

# A grid interval whose mid-point misses is cut into SPLIT equal parts and
# read again, at most SPLIT_PASSES times. An interval still missing at
# MIN_WIDTH, whose mid-point reads as one of its ends, holds a step of the
# device models, and the table keeps both sides of it. The footer's drain
# capacitance nearly doubles at 0 V, where its source and drain exchange, and
# nand3_1 111 at tt steps by 3.3 % near 1.506 V. A step's charge error is
# below half its jump times its width, and the report prints it.
SPLIT = 8
SPLIT_PASSES = 4
MIN_WIDTH = 2e-6

FOOTER_LENGTH = 0.5

# Ramps in V/s. The slow ramp is the second simulation of the table; the
# fast one, 1 V in 10 ns, is the study of how far a ramp lags it.
SLOW_RATE = 1e3
FAST_RATE = 1e8
SECOND_VVG = 0.3
SECOND_HALF_SPAN = 0.05
LAG_BIN = 0.05

# Every ramp starts this far below the range it measures, because a ramp
# reads low at first while the nodes behind on channels catch up (nand3_1 111
# at tt: 3.3 fF over the first millivolt of a ramp started at 0 V, against
# 7.6 fF passing through 0 V).
LEAD = 0.05

# The largest transient step moves VVG by STEP_VOLTS, and a run that needs
# more than POINT_SHARE times that many points fails.
STEP_VOLTS = 1e-3
POINT_SHARE = 4

# Transients keep the DC decks' abstol of 1e-18. With no edge to stall on,
# ramps of both cells ran with it at all three corners.
ABSTOL = 1e-18
RELTOL = 1e-4
CHGTOL = 1e-17

# Saved vectors
GROUND_CURRENT = "i(vsense_vgnd)"
SUPPLY_CURRENT = "i(vsense_vdd)"
VVG_VOLTAGE = "v(vvg)"


# INTERPOLATION

def interpolate(grid, values, points):
    """Linear interpolation on a strictly increasing grid, refused outside it."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if grid.ndim != 1 or values.shape != grid.shape or len(grid) < 2:
        raise ValueError(f"grid of {grid.shape} against values of {values.shape}")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite entry in the interpolation table")
    if not np.all(np.diff(grid) > 0):
        raise ValueError("interpolation grid must increase strictly")
    if not np.all(np.isfinite(points)):
        raise ValueError("interpolation at a non-finite point")
    if np.any(points < grid[0] - RANGE_SLACK) or np.any(points > grid[-1] + RANGE_SLACK):
        raise ValueError(f"point outside the grid {grid[0]:.6g} to {grid[-1]:.6g}")
    return np.interp(points, grid, values)


def relative_pct(value, reference, floor):
    """|value - reference| against the larger of |reference| and floor, in %."""
    return pieces.relative_error(value, reference, floor) * 100


def column_floor(values):
    floor = FLOOR_SHARE * float(np.max(np.abs(values)))
    if not floor > 0:
        raise ValueError("capacitance column is zero throughout")
    return floor


# TABLE
# Voltages in V and capacitances in fF at the grid points, linear between
# them. cvdd is absent for a table with no supply (the footer).

@dataclass(frozen=True)
class Table:
    vvg: tuple
    c: tuple
    c_fast: tuple
    cvdd: tuple = None
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.vvg) < 2:
            raise ValueError(f"capacitance table of {len(self.vvg)} points")
        for name, column in self.columns(with_fast=True).items():
            if len(column) != len(self.vvg):
                raise ValueError(f"column {name} has {len(column)} entries for {len(self.vvg)} voltages")
        values = np.array([self.vvg] + list(self.columns(with_fast=True).values()), dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError("non-finite entry in the capacitance table")
        if not np.all(np.diff(self.vvg) > 0):
            raise ValueError("capacitance table voltages must increase strictly")

    def columns(self, with_fast=False):
        found = {"c": self.c}
        if with_fast:
            found["c_fast"] = self.c_fast
        if self.cvdd is not None:
            found["cvdd"] = self.cvdd
        found.update({f"pin {pin}": values for pin, values in self.pins.items()})
        return found

    @property
    def v_lo(self):
        return self.vvg[0]

    @property
    def v_hi(self):
        return self.vvg[-1]

    def to_dict(self):
        data = {"unit": UNIT, "signs": SIGNS, "frequency_hz": LOW_FREQUENCY, "fast_frequency_hz": FAST_FREQUENCY,
                "vvg_v": list(self.vvg), "c_ff": list(self.c), "c_fast_ff": list(self.c_fast)}
        if self.cvdd is not None:
            data["cvdd_ff"] = list(self.cvdd)
        data["pins_ff"] = {pin: list(values) for pin, values in self.pins.items()}
        return data

    @classmethod
    def from_dict(cls, data):
        required = {"unit", "signs", "frequency_hz", "fast_frequency_hz", "vvg_v", "c_ff", "c_fast_ff", "pins_ff"}
        if not isinstance(data, dict) or not required <= set(data) or not set(data) <= required | {"cvdd_ff"}:
            raise ValueError(f"table fields {sorted(data) if isinstance(data, dict) else data!r}, "
                             f"expected {sorted(required)} and cvdd_ff where a supply is read")
        if data["unit"] != UNIT:
            raise ValueError(f"table unit {data['unit']!r}, expected {UNIT!r}")
        if data["signs"] != SIGNS:
            raise ValueError(f"table signs {data['signs']!r} are not this project's")
        if (data["frequency_hz"], data["fast_frequency_hz"]) != (LOW_FREQUENCY, FAST_FREQUENCY):
            raise ValueError(f"table read at {data['frequency_hz']!r} and {data['fast_frequency_hz']!r} Hz, "
                             f"expected {LOW_FREQUENCY:g} and {FAST_FREQUENCY:g} Hz")
        if not isinstance(data["pins_ff"], dict):
            raise ValueError(f"table pins {data['pins_ff']!r} are not a mapping")
        pins = {pin: _numbers(f"pin {pin}", values) for pin, values in data["pins_ff"].items()}
        cvdd = _numbers("cvdd_ff", data["cvdd_ff"]) if "cvdd_ff" in data else None
        return cls(_numbers("vvg_v", data["vvg_v"]), _numbers("c_ff", data["c_ff"]),
                   _numbers("c_fast_ff", data["c_fast_ff"]), cvdd, pins)


def _numbers(name, values):
    if not isinstance(values, list) or not values:
        raise ValueError(f"table column {name} is {values!r}, not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"table column {name} holds {value!r}, not a number")
    return tuple(float(value) for value in values)


# LOOKUPS
# Charges are integrals of the piecewise-linear capacitance, exact at the grid
# points and between them, counted from VVG = 0.

def capacitance_at(table, v, column="c"):
    """A column at VVG = v, in fF."""
    values = interpolate(table.vvg, table.columns(with_fast=True)[column], v)
    return float(values) if np.ndim(values) == 0 else values


def _integral(table, values, v):
    grid = np.asarray(table.vvg)
    values = np.asarray(values, dtype=float)
    points = np.asarray(v, dtype=float)
    here = interpolate(grid, values, points)
    at_grid = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    index = np.clip(np.searchsorted(grid, points, side="right") - 1, 0, len(grid) - 2)
    return at_grid[index] + (points - grid[index]) * (values[index] + here) / 2


def _charge(table, values, v):
    if not table.v_lo <= 0 <= table.v_hi:
        raise ValueError(f"table from {table.v_lo} to {table.v_hi} V does not hold VVG = 0")
    found = (_integral(table, values, v) - _integral(table, values, 0.0)) * FEMTO
    return float(found) if np.ndim(found) == 0 else found


def charge(table, v):
    """Charge into VGND and the 0 pins in coulombs, counted from VVG = 0."""
    return _charge(table, table.c, v)


def supply_charge(table, v):
    """Charge into VPWR and VPB in coulombs, counted from VVG = 0."""
    if table.cvdd is None:
        raise ValueError("this table reads no supply")
    return _charge(table, table.cvdd, v)


def pin_charge(table, pin, v):
    """Charge into one held pin in coulombs, counted from VVG = 0."""
    if pin not in table.pins:
        raise ValueError(f"the table holds no pin {pin!r}: it has {', '.join(table.pins) or 'none'}")
    return _charge(table, table.pins[pin], v)


# POINTS AND GRID

def candidates(low, high):
    dense = low + DENSE_STEP * np.arange(int(np.floor((high - low) / DENSE_STEP + 1e-9)) + 1)
    near = NEAR_ZERO_STEP * np.arange(-round(NEAR_ZERO_SPAN / NEAR_ZERO_STEP),
                                      round(NEAR_ZERO_SPAN / NEAR_ZERO_STEP) + 1)
    points = np.concatenate([dense, near, KEPT, [high]])
    return np.unique(np.round(points[(points >= low - RANGE_SLACK) & (points <= high + RANGE_SLACK)], 12))


def kept_points(points):
    return [points[0], points[-1]] + [p for p in KEPT if points[0] < p < points[-1]]


def _fits(points, columns, floors, start, stop, tolerance_pct):
    inside = slice(start + 1, stop)
    if stop - start < 2:
        return True
    share = (points[inside] - points[start]) / (points[stop] - points[start])
    for values, floor in zip(columns, floors):
        line = values[start] + share * (values[stop] - values[start])
        if np.max(relative_pct(line, values[inside], floor)) > tolerance_pct:
            return False
    return True


def coarsen(points, columns, kept, tolerance_pct=GRID_TOLERANCE_PCT):
    """Indices of the fewest points, taken greedily from the low end, whose
    straight lines hold every column at every point between them to
    tolerance_pct. Kept points are always taken."""
    points = np.asarray(points, dtype=float)
    columns = [np.asarray(c, dtype=float) for c in columns]
    floors = [column_floor(c) for c in columns]
    kept_index = {0, len(points) - 1}
    for p in kept:
        index = int(np.argmin(np.abs(points - p)))
        if abs(points[index] - p) > RANGE_SLACK:
            raise ValueError(f"kept point {p} V is not a measured point")
        kept_index.add(index)
    chosen = [0]
    while chosen[-1] < len(points) - 1:
        start = chosen[-1]
        limit = min(i for i in kept_index if i > start)
        stop = start + 1
        while stop < limit and _fits(points, columns, floors, start, stop + 1, tolerance_pct):
            stop += 1
        chosen.append(stop)
    return chosen


# AC READINGS

@dataclass
class Readings:
    """Capacitances in fF by column at LOW and CHECK, and the c column at
    FAST, each a row a VVG point."""
    points: np.ndarray
    low: dict
    check: dict
    fast: np.ndarray

    def merged(self, other):
        points = np.concatenate([self.points, other.points])
        order = np.argsort(points, kind="stable")
        points = points[order]
        if np.any(np.diff(points) == 0):
            raise ValueError("a VVG point is read twice")
        join = lambda mine, theirs: {n: np.concatenate([mine[n], theirs[n]])[order] for n in mine}
        return Readings(points, join(self.low, other.low), join(self.check, other.check),
                        np.concatenate([self.fast, other.fast])[order])

    def find(self, v):
        """Index of the reading at v, or None."""
        found = int(np.searchsorted(self.points, v - SAME_POINT))
        if found < len(self.points) and abs(self.points[found] - v) <= SAME_POINT:
            return found
        return None

    def index(self, v):
        found = self.find(v)
        if found is None:
            raise ValueError(f"no reading at {v!r} V")
        return found


def ac_readings(run, column_saves):
    """Im(I) / (2 pi f) in fF from an AC points run, each column the sum of
    its saved currents."""
    frequencies = np.asarray(run["frequency"], dtype=float)
    picked = []
    for wanted in (LOW_FREQUENCY, CHECK_FREQUENCY, FAST_FREQUENCY):
        matches = np.flatnonzero(np.isclose(frequencies, wanted, rtol=1e-9, atol=0))
        if len(matches) != 1:
            raise NgspiceError(f"AC run at {frequencies} Hz holds no single {wanted:g} Hz")
        picked.append(int(matches[0]))
    if "c" not in column_saves:
        raise ValueError("the columns hold no c")
    columns = {}
    for name, saves in column_saves.items():
        current = sum(np.asarray(run[save]) for save in saves)
        columns[name] = current.imag / (2 * np.pi * frequencies) / FEMTO
    points = np.asarray(run["points"], dtype=float)
    order = np.argsort(points, kind="stable")
    at = lambda index: {name: values[order, index] for name, values in columns.items()}
    return Readings(points[order], at(picked[0]), at(picked[1]), columns["c"][order, picked[2]])


def frequency_check(readings, floors):
    """Worst change from LOW to CHECK over every point and column, in %, with
    its VVG and column."""
    worst = (0.0, float(readings.points[0]), "c")
    for name in floors:
        errors = relative_pct(readings.check[name], readings.low[name], floors[name])
        index = int(np.argmax(errors))
        if errors[index] > worst[0]:
            worst = (float(errors[index]), float(readings.points[index]), name)
    return worst


def slow_share(readings, high):
    """Share of the LOW capacitance that does not follow at FAST, in %, at
    VVG = 0 and as its largest magnitude up to high, with its VVG."""
    share = (readings.low["c"] - readings.fast) / readings.low["c"] * 100
    zero = int(np.argmin(np.abs(readings.points)))
    if abs(readings.points[zero]) > RANGE_SLACK:
        raise ValueError("the readings hold no point at VVG = 0")
    below = np.flatnonzero(readings.points <= high + RANGE_SLACK)
    index = below[int(np.argmax(np.abs(share[below])))]
    return float(share[zero]), float(share[index]), float(readings.points[index])


# GRID BY MID-POINTS
# The first pass reads every candidate point, and the coarsest grid that holds
# them is chosen. Each later pass reads the mid-points of the intervals not yet
# judged, where the first pass did not read them already, and cuts those that
# miss.

@dataclass
class Step:
    lo: float
    hi: float
    column: str
    jump_ff: float

    @property
    def charge_fc(self):
        return abs(self.jump_ff) * (self.hi - self.lo) / 2


class Tabulation:
    def __init__(self, dense, kept):
        self.readings = dense
        self.floors = {name: column_floor(values) for name, values in dense.low.items()}
        chosen = coarsen(dense.points, list(dense.low.values()), kept)
        self.grid = [float(dense.points[i]) for i in chosen]
        self.open = list(zip(self.grid, self.grid[1:]))
        self.cutting = []
        self.judged = {}
        self.steps = []

    def wanted(self):
        points = [(lo + hi) / 2 for lo, hi in self.open]
        for lo, hi in self.cutting:
            edges = [lo + (hi - lo) * k / SPLIT for k in range(SPLIT + 1)]
            points += edges[1:-1] + [(a + b) / 2 for a, b in zip(edges, edges[1:])]
        return np.array(sorted(p for p in points if self.readings.find(p) is None))

    def take(self, readings=None):
        """Judge the open intervals and the cuts with the new readings, and
        return the points the next pass must read."""
        if readings is not None:
            self.readings = self.readings.merged(readings)
        for lo, hi in self.cutting:
            edges = [lo + (hi - lo) * k / SPLIT for k in range(SPLIT + 1)]
            self.grid += edges[1:-1]
            self.open += list(zip(edges, edges[1:]))
        self.grid.sort()
        self.cutting = []
        for lo, hi in self.open:
            found = self.judge(lo, hi)
            if report.decide(found[0], MIDPOINT_LIMIT_PCT):
                self.judged[(lo, hi)] = found
            elif hi - lo <= MIN_WIDTH and self.on_one_side(lo, hi):
                self.steps.append(self.step(lo, hi))
            elif hi - lo <= MIN_WIDTH:
                self.judged[(lo, hi)] = found
            else:
                self.judged[(lo, hi)] = found
                self.cutting.append((lo, hi))
        self.open = []

    def judge(self, lo, hi):
        ends = [self.readings.index(v) for v in (lo, (lo + hi) / 2, hi)]
        worst = (0.0, (lo + hi) / 2, "c")
        for name, values in self.readings.low.items():
            line = (values[ends[0]] + values[ends[2]]) / 2
            error = float(relative_pct(line, values[ends[1]], self.floors[name]))
            if error > worst[0]:
                worst = (error, (lo + hi) / 2, name)
        return worst

    def on_one_side(self, lo, hi):
        """Whether the mid-point reads as one end does, as across a step."""
        ends = [self.readings.index(v) for v in (lo, (lo + hi) / 2, hi)]
        for side in (ends[0], ends[2]):
            if all(relative_pct(values[ends[1]], values[side], self.floors[name]) <= MIDPOINT_LIMIT_PCT
                   for name, values in self.readings.low.items()):
                return True
        return False

    def step(self, lo, hi):
        low, high = self.readings.index(lo), self.readings.index(hi)
        jumps = {name: values[high] - values[low] for name, values in self.readings.low.items()}
        name = max(jumps, key=lambda n: abs(jumps[n]) / self.floors[n])
        return Step(lo, hi, name, float(jumps[name]))

    def table(self):
        index = [self.readings.index(v) for v in self.grid]
        pick = lambda values: tuple(float(values[i]) for i in index)
        low = self.readings.low
        pins = {name[len("pin "):]: pick(values) for name, values in low.items() if name.startswith("pin ")}
        return Table(tuple(self.grid), pick(low["c"]), pick(self.readings.fast),
                     pick(low["cvdd"]) if "cvdd" in low else None, pins)

    def midpoint(self):
        """Worst mid-point of the grid's intervals other than steps, in %,
        with its VVG and column. An interval still being cut counts."""
        intervals = set(zip(self.grid, self.grid[1:]))
        step_intervals = {(s.lo, s.hi) for s in self.steps}
        missing = intervals - step_intervals - set(self.judged)
        if missing:
            raise ValueError(f"{len(missing)} grid intervals were never judged")
        found = [self.judged[i] for i in intervals - step_intervals]
        return max(found, key=lambda f: f[0]) if found else (0.0, self.grid[0], "c")


def tabulate(read, keys, points, kept):
    """Tabulation by key. read takes the points wanted by key and returns
    their Readings by key, from one ngspice load."""
    dense = read({key: points for key in keys})
    found = {key: Tabulation(dense[key], kept) for key in keys}
    for _ in range(SPLIT_PASSES + 1):
        busy = [key for key in keys if found[key].open or found[key].cutting]
        if not busy:
            break
        wanted = {key: found[key].wanted() for key in busy}
        wanted = {key: values for key, values in wanted.items() if len(values)}
        readings = read(wanted) if wanted else {}
        for key in busy:
            found[key].take(readings.get(key))
    return found


# CHARGE FROM A RAMP

@dataclass
class RampCharge:
    vvg: np.ndarray
    charges: dict


def ramp_charge(run, low, high, dc_grid, dc, column_saves):
    """Charge by column in coulombs against VVG over [low, high] of one rising
    ramp, with the DC current at each VVG taken off, counted from low.

    dc holds each column's DC current on dc_grid."""
    vvg = np.asarray(run[VVG_VOLTAGE], dtype=float)
    inside = np.flatnonzero((vvg >= low - RANGE_SLACK) & (vvg <= high + RANGE_SLACK))
    if len(inside) < 2 or inside[-1] - inside[0] + 1 != len(inside):
        raise NgspiceError("the ramp does not cross its range in one pass")
    span = slice(inside[0], inside[-1] + 1)
    v = np.clip(vvg[span], low, high)
    if abs(v[0] - low) > 1e-6 or abs(v[-1] - high) > 1e-6:
        raise NgspiceError(f"the ramp covers {v[0]:.6g} to {v[-1]:.6g} V, not {low:.6g} to {high:.6g} V")
    if not np.all(np.diff(v) > 0):
        raise NgspiceError("VVG does not rise all along the ramp")

    time_points = np.asarray(run["time"], dtype=float)[span]
    charges = {}
    for name, saves in column_saves.items():
        current = sum(np.asarray(run[save], dtype=float) for save in saves)[span]
        excess = current - interpolate(dc_grid, dc[name], v)
        charges[name] = np.concatenate([[0.0], np.cumsum(np.diff(time_points) * (excess[1:] + excess[:-1]) / 2)])
    return RampCharge(v, charges)


def ramp_capacitance(ramp, column, lo, hi):
    """Average dQ/dV of a ramp over [lo, hi], in fF."""
    ends = interpolate(ramp.vvg, ramp.charges[column], [lo, hi])
    return float((ends[1] - ends[0]) / (hi - lo) / FEMTO)


def table_capacitance(table, column, lo, hi):
    """Average capacitance of a table over [lo, hi], in fF."""
    values = table.columns()[column]
    return float((_integral(table, values, hi) - _integral(table, values, lo)) / (hi - lo))


# CIRCUITS

def pin_current(pin):
    return f"i(vsense_{pin.lower()})"


def sensed_drivers(cell):
    """Each input's level source and copy of VVG, read through a 0 V source."""
    drivers = []
    for pin in cell.inputs:
        level, follower = cells._driver(pin)
        node = pin.lower()
        drivers += [f"{level} {node}_level 0 0", f"{follower} {node}_drive {node}_level vvg 0 0",
                    f"vsense_{node} {node}_drive {node} 0"]
    return drivers


def cell_deck(corner, header, netlist, cell):
    drivers = sensed_drivers(cell)
    nodes = {"VGND": "vgnd", "VNB": "0", "VPB": "pvdd", "VPWR": "pvdd"}
    ports = " ".join(nodes.get(p, p.lower()) for p in cell.ports)
    template = Template((DECKS / "capacitance.sp").read_text())
    return template.substitute(cell=cell.name, corner=corner.name, header=header, netlist=netlist,
                               vdd=f"{corner.vdd:g}", drivers="\n".join(drivers), ports=ports,
                               abstol=f"{ABSTOL:g}", reltol=f"{RELTOL:g}", chgtol=f"{CHGTOL:g}")


def footer_deck(corner, header, width):
    template = Template((DECKS / "footer_drain.sp").read_text())
    return template.substitute(corner=corner.name, header=header, width=f"{width:g}",
                               length=f"{FOOTER_LENGTH:g}")


def saves(cell_inputs):
    return [VVG_VOLTAGE, GROUND_CURRENT, SUPPLY_CURRENT] + [pin_current(p) for p in cell_inputs]


def column_saves(cell_inputs, vector):
    """The saved currents that make each column of a vector's table."""
    moving = [GROUND_CURRENT] + [pin_current(p) for p, level in zip(cell_inputs, vector) if level == "0"]
    found = {"c": moving, "cvdd": [SUPPLY_CURRENT]}
    found.update({f"pin {p}": [pin_current(p)] for p, level in zip(cell_inputs, vector) if level != "0"})
    return found


def ac_points(values, alters):
    return SmallSignalPoints("vvg", list(values), LOW_FREQUENCY, FAST_FREQUENCY, PER_DECADE, alters=list(alters))


def ramp(start, stop, rate, alters):
    """A rising transient from start to stop at rate (V/s), led in by LEAD V."""
    lead_time = LEAD / rate
    stop_time = lead_time + (stop - start) / rate
    shape = (f"alter @vvg[pwl] = [ 0 {start - LEAD:.12g} {lead_time:.12g} {start:.12g} "
             f"{stop_time:.12g} {stop:.12g} ]")
    largest = STEP_VOLTS / rate
    return Transient(stop_time, largest, int(math.ceil(POINT_SHARE * stop_time / largest)),
                     alters=list(alters) + [shape])


# CELL CHARACTERISATION

@dataclass
class VectorCapacitance:
    vector: str
    table: Table
    frequency_pct: float
    frequency_vvg: float
    frequency_column: str
    midpoint_pct: float
    midpoint_vvg: float
    midpoint_column: str
    steps: list
    share_at_zero_pct: float
    share_pct: float
    share_vvg: float

    @property
    def written(self):
        return (report.decide(self.frequency_pct, FREQUENCY_LIMIT_PCT)
                and report.decide(self.midpoint_pct, MIDPOINT_LIMIT_PCT))


def vector_capacitance(key, tabulation, share_top):
    return VectorCapacitance(key, tabulation.table(), *frequency_check(tabulation.readings, tabulation.floors),
                             *tabulation.midpoint(), list(tabulation.steps),
                             *slow_share(tabulation.readings, share_top))


@dataclass
class Comparison:
    column: str
    lo: float
    hi: float
    ramp_ff: float
    table_ff: float
    pct: float


@dataclass
class CellCapacitance:
    cell: str
    corner: str
    vdd: float
    vectors: list
    worst_vector: str
    second: list
    lag: Comparison
    seconds: float

    @property
    def frequency_pct(self):
        return report.worst({v.vector: v.frequency_pct for v in self.vectors})[1]

    @property
    def cap_ac_pct(self):
        return report.worst({c.column: c.pct for c in self.second})[1]

    @property
    def slow_pct(self):
        return report.worst({v.vector: abs(v.share_pct) for v in self.vectors})[1]


def ac_vector(vector_results):
    """The vector with the highest current at VVG = 0."""
    currents = {v.vector: v.current_at_zero for v in vector_results}
    if len(currents) == 1:
        return next(iter(currents))
    return report.pick_worst_vector(currents)[0]


def second_simulation(table, ramp_charges, floors, lo=SECOND_VVG - SECOND_HALF_SPAN,
                      hi=SECOND_VVG + SECOND_HALF_SPAN):
    """Every column of the slow ramp against the table over [lo, hi]."""
    found = []
    for name in table.columns():
        measured = ramp_capacitance(ramp_charges, name, lo, hi)
        expected = table_capacitance(table, name, lo, hi)
        found.append(Comparison(name, lo, hi, measured, expected,
                                float(relative_pct(measured, expected, floors[name]))))
    return found


def lag_study(table, ramp_charges, floor):
    """The worst bin of the fast ramp's c against the table's, LAG_BIN wide."""
    edges = np.arange(table.v_lo, table.v_hi + RANGE_SLACK, LAG_BIN)
    if edges[-1] < table.v_hi - RANGE_SLACK:
        edges = np.append(edges, table.v_hi)
    worst = None
    for lo, hi in zip(edges, edges[1:]):
        measured = ramp_capacitance(ramp_charges, "c", lo, hi)
        expected = table_capacitance(table, "c", lo, hi)
        found = Comparison("c", float(lo), float(hi), measured, expected,
                           float(relative_pct(measured, expected, floor)))
        if worst is None or found.pct > worst.pct:
            worst = found
    return worst


def vector_tables(corner, header, netlist, cell, folder, cache, vectors):
    """Each vector's table with its checks, read by AC runs. The same
    vectors in the same order hit the same cache entries from any bench."""
    if len(set(vectors)) != len(vectors):
        raise ValueError(f"{cell.name}: a vector is given twice")
    grid = cells.fine_grid(corner)
    points = candidates(grid[0], grid[-1])
    deck = cell_deck(corner, header, netlist, cell)
    names = saves(cell.inputs)
    passes = []

    def read(wanted):
        analyses = [ac_points(values, cells.vector_alters(cell, v, corner.vdd)) for v, values in wanted.items()]
        path = Path(folder) / f"{cell.short_name}_capacitance_{len(passes)}.sp"
        passes.append(len(analyses))
        results = simulate_analyses(deck, path, analyses, names, cache)
        return {v: ac_readings(run, column_saves(cell.inputs, v)) for v, run in zip(wanted, results)}

    tabulations = tabulate(read, vectors, points, kept_points(points))
    return [vector_capacitance(v, tabulations[v], corner.vdd / 2) for v in vectors], tabulations


def characterise(corner, header, netlist, cell, folder, cache, vector_results):
    start = time.monotonic()
    found, tabulations = vector_tables(corner, header, netlist, cell, folder, cache,
                                       [v.vector for v in vector_results])
    grid = cells.fine_grid(corner)
    deck = cell_deck(corner, header, netlist, cell)
    names = saves(cell.inputs)

    worst = ac_vector(vector_results)
    alters = cells.vector_alters(cell, worst, corner.vdd)
    slow_lo, slow_hi = SECOND_VVG - SECOND_HALF_SPAN, SECOND_VVG + SECOND_HALF_SPAN
    analyses = [Sweep("vvg", grid[0], grid[-1], cells.FINE_STEP, alters=alters),
                ramp(grid[0], grid[-1], FAST_RATE, alters), ramp(slow_lo, slow_hi, SLOW_RATE, alters)]
    path = Path(folder) / f"{cell.short_name}_capacitance_ramps.sp"
    dc, fast_run, slow_run = simulate_analyses(deck, path, analyses, names, cache)
    if len(dc[VVG_VOLTAGE]) != len(grid) or np.max(np.abs(dc[VVG_VOLTAGE] - grid)) > 1e-9:
        raise NgspiceError("the DC sweep does not lie on the grid")
    groups = column_saves(cell.inputs, worst)
    dc_columns = {name: sum(np.asarray(dc[save], dtype=float) for save in group) for name, group in groups.items()}
    table = next(v.table for v in found if v.vector == worst)
    floors = tabulations[worst].floors
    slow = ramp_charge(slow_run, slow_lo, slow_hi, grid, dc_columns, groups)
    fast = ramp_charge(fast_run, grid[0], grid[-1], grid, dc_columns, {"c": groups["c"]})
    return CellCapacitance(cell.name, corner.name, corner.vdd, found, worst, second_simulation(table, slow, floors),
                           lag_study(table, fast, floors["c"]), time.monotonic() - start)


# FOOTER DRAIN

@dataclass
class FooterDrain:
    width: float
    corner: str
    capacitance: VectorCapacitance
    seconds: float

    @property
    def table(self):
        return self.capacitance.table


def footer_drain(corner, header, width, folder, cache):
    """The drain capacitance of an nfet_g5v0d10v5 footer asleep, width in um,
    over the cells' range of VVG."""
    start = time.monotonic()
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"footer width {width} um")
    grid = cells.fine_grid(corner)
    points = candidates(grid[0], grid[-1])
    deck = footer_deck(corner, header, width)
    passes = []

    def read(wanted):
        path = Path(folder) / f"footer_{width:g}_drain_{len(passes)}.sp"
        passes.append(1)
        (run,) = simulate_analyses(deck, path, [ac_points(wanted["drain"], [])], [GROUND_CURRENT], cache)
        return {"drain": ac_readings(run, {"c": [GROUND_CURRENT]})}

    tabulation = tabulate(read, ["drain"], points, kept_points(points))["drain"]
    return FooterDrain(width, corner.name, vector_capacitance("drain", tabulation, corner.vdd / 2),
                       time.monotonic() - start)


# REPORT AND MODEL

def _steps_text(steps):
    if not steps:
        return "no step"
    largest = max(steps, key=lambda step: step.charge_fc)
    return (f"{len(steps)} step{'s' if len(steps) > 1 else ''}, largest charge error {largest.charge_fc:.1e} fC "
            f"({largest.column} jumps {largest.jump_ff:+.4f} fF at {largest.lo:+.6f} V)")


def summary(result):
    lines = [f"{result.cell} {result.corner} capacitance ({result.seconds:.1f} s), AC at {LOW_FREQUENCY:g} Hz, "
             f"checked at {CHECK_FREQUENCY:g} Hz (limit {FREQUENCY_LIMIT_PCT:g} %) and at mid-points "
             f"(limit {MIDPOINT_LIMIT_PCT:g} %), fast column at {FAST_FREQUENCY:.0e} Hz"]
    for c in result.second:
        lines.append(f"  slow ramp {SLOW_RATE:.0e} V/s on {result.worst_vector}, {c.lo:+.3f} to {c.hi:+.3f} V, "
                     f"{c.column}: ramp {c.ramp_ff:.4f} fF, table {c.table_ff:.4f} fF, {c.pct:.3f} % apart")
    lag = result.lag
    lines.append(f"  fast ramp {FAST_RATE:.0e} V/s on {result.worst_vector} (study): worst {lag.pct:.2f} % from "
                 f"{lag.lo:+.3f} to {lag.hi:+.3f} V, ramp {lag.ramp_ff:.4f} fF, table {lag.table_ff:.4f} fF")
    lines.append(f"  {'vector':8} {'points':>6} {'freq %':>9} {'at V':>7} {'mid %':>6} {'at V':>8} {'column':>7} "
                 f"{'slow@0 %':>9} {'slow max %':>10} {'at V':>7} written  steps")
    for v in result.vectors:
        lines.append(f"  {v.vector:8} {len(v.table.vvg):6d} {v.frequency_pct:9.2e} {v.frequency_vvg:+7.3f} "
                     f"{v.midpoint_pct:6.3f} {v.midpoint_vvg:+8.4f} {v.midpoint_column:>7} "
                     f"{v.share_at_zero_pct:9.3f} {v.share_pct:10.3f} {v.share_vvg:+7.3f} "
                     f"{'yes' if v.written else 'no':7}  {_steps_text(v.steps)}")
    lines.append(f"  slow share: (C at {LOW_FREQUENCY:g} Hz - C at {FAST_FREQUENCY:.0e} Hz) / C at "
                 f"{LOW_FREQUENCY:g} Hz, at 0 V and its largest magnitude up to VDD/2 = {result.vdd / 2:.3f} V")
    for v in result.vectors:
        pins = list(v.table.pins)
        lines.append(f"  {v.vector} table in fF: {'V':>9} {'C':>8} {'C fast':>8} {'Cvdd':>8} "
                     + " ".join(f"{'C ' + p:>8}" for p in pins))
        for index, vvg in enumerate(v.table.vvg):
            lines.append(f"  {'':15}{vvg:+9.6f} {v.table.c[index]:8.4f} {v.table.c_fast[index]:8.4f} "
                         f"{v.table.cvdd[index]:8.4f} " + " ".join(f"{v.table.pins[p][index]:8.4f}" for p in pins))
    return lines


def footer_summary(result):
    v = result.capacitance
    return [f"footer {result.width:g} um {result.corner} drain capacitance ({result.seconds:.1f} s): "
            f"{len(v.table.vvg)} points, frequency change {v.frequency_pct:.2e} % at {v.frequency_vvg:+.4f} V, "
            f"mid-points {v.midpoint_pct:.3f} % at {v.midpoint_vvg:+.6f} V, {_steps_text(v.steps)}"]


def written(result):
    """The tables of the vectors that pass both checks, and the reason each
    other vector is left out. None where no vector passes."""
    kept = {v.vector: v.table.to_dict() for v in result.vectors if v.written}
    left_out = {v.vector: f"frequency change {v.frequency_pct:.3g} % (limit {FREQUENCY_LIMIT_PCT:g} %), "
                          f"mid-points {v.midpoint_pct:.3g} % (limit {MIDPOINT_LIMIT_PCT:g} %)"
                for v in result.vectors if not v.written}
    if not kept:
        return None, left_out
    return {"cell": result.cell, "corner": result.corner, "unit": UNIT, "vectors": kept}, left_out


def read_model(data):
    """Tables by vector from the form that written gives."""
    if not isinstance(data, dict) or set(data) != {"cell", "corner", "unit", "vectors"}:
        raise ValueError("capacitance model needs exactly cell, corner, unit and vectors")
    if data["unit"] != UNIT:
        raise ValueError(f"capacitance model unit {data['unit']!r}, expected {UNIT!r}")
    if not isinstance(data["vectors"], dict) or not data["vectors"]:
        raise ValueError("capacitance model without vectors")
    return {vector: Table.from_dict(entry) for vector, entry in data["vectors"].items()}
