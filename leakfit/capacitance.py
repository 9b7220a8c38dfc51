import math
import time
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path
from string import Template

import numpy as np

from . import cells, report
from .cache import simulate_analyses
from .devices import DECKS
from .ngspice import NgspiceError, SmallSignal, Sweep, Transient

UNIT = "fF"
FEMTO = 1e-15
RANGE_SLACK = 1e-9
KINDS = ("rising", "slow", "falling")

# Ramp rates in V/s and the rate check
FAST_RATE = 1e8
SLOW_RATE = 1e7
RATE_LIMIT_PCT = 2.0
FLOOR_SHARE = 0.01

# A ramp under-reads over its first 10 to 20 mV while the nodes behind on
# channels catch up with it (nand3_1 111 at tt: 3.3 fF over the first
# millivolt of a ramp started at 0 V, against 7.6 fF passing through 0 V).
# Every ramp therefore starts this far outside the range it measures.
LEAD = 0.05

# The largest transient step moves VVG by STEP_VOLTS at either rate, and a run
# that needs more than POINT_SHARE times that many points fails.
STEP_VOLTS = 1e-3
POINT_SHARE = 4

# AC point. The cell's worst vector (highest current at VVG = 0) carries the
# largest DC current to subtract. At +0.3 V every corner's range holds it,
# far from the ends of both ramps and clear of 0 V, where a ramp started at
# the rest voltage reads low.
AC_VVG = 0.3

# At 10 MHz the reading moved by at most 0.06 % over a decade either side and
# |Re/Im| was at most 4.1e-3, for both cells at all three corners. Both figures
# are printed with the check.
AC_FREQUENCY = 1e7
LOCAL_HALF_WIDTH = 0.005

# Saved vectors
GROUND_CURRENT = "i(vsense_vgnd)"
SUPPLY_CURRENT = "i(vsense_vdd)"
VVG_VOLTAGE = "v(vvg)"


# Transients keep the DC decks' abstol of 1e-18. With no edge to stall on,
# every ramp of both cells ran with it at all three corners, and at the
# operating point before a ramp the pin current matched the DC sweep.
@dataclass(frozen=True)
class Settings:
    abstol: float = 1e-18
    reltol: float = 1e-4
    chgtol: float = 1e-17
    step_volts: float = STEP_VOLTS


SETTINGS = Settings()

# Each is compared with the settings of the run on the rising ramp of every vector.
STUDIES = {"step / 4": lambda s: replace(s, step_volts=s.step_volts / 4),
           "reltol / 10": lambda s: replace(s, reltol=s.reltol / 10)}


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


# TABLE

@dataclass(frozen=True)
class Row:
    v_lo: float
    v_hi: float
    c_ff: float
    cvdd_ff: float


@dataclass
class Table:
    rows: list

    def __post_init__(self):
        if not self.rows:
            raise ValueError("capacitance table without rows")
        for row in self.rows:
            if not all(math.isfinite(x) for x in (row.v_lo, row.v_hi, row.c_ff, row.cvdd_ff)):
                raise ValueError(f"non-finite row {row}")
            if not row.v_lo < row.v_hi:
                raise ValueError(f"row from {row.v_lo} V to {row.v_hi} V is empty or reversed")
        for below, above in zip(self.rows, self.rows[1:]):
            if below.v_hi != above.v_lo:
                raise ValueError(f"rows do not meet: {below.v_hi} V and {above.v_lo} V")

    @property
    def v_lo(self):
        return self.rows[0].v_lo

    @property
    def v_hi(self):
        return self.rows[-1].v_hi

    def to_dict(self):
        return {"unit": UNIT, "rows": [asdict(row) for row in self.rows]}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or set(data) != {"unit", "rows"}:
            raise ValueError(f"table fields {sorted(data) if isinstance(data, dict) else data!r}, "
                             "expected rows and unit")
        if data["unit"] != UNIT:
            raise ValueError(f"table unit {data['unit']!r}, expected {UNIT!r}")
        if not isinstance(data["rows"], list):
            raise ValueError(f"table rows {data['rows']!r} are not a list")
        names = {field.name for field in fields(Row)}
        rows = []
        for entry in data["rows"]:
            if not isinstance(entry, dict) or set(entry) != names:
                raise ValueError(f"row {entry!r}, expected fields {sorted(names)}")
            values = {}
            for name in names:
                if isinstance(entry[name], bool) or not isinstance(entry[name], (int, float)):
                    raise ValueError(f"row field {name} = {entry[name]!r} is not a number")
                values[name] = float(entry[name])
            rows.append(Row(**values))
        return cls(rows)


def _edge_charges(table, column):
    edges = np.array([row.v_lo for row in table.rows] + [table.v_hi])
    steps = np.array([getattr(row, column) * (row.v_hi - row.v_lo) for row in table.rows]) * FEMTO
    return edges, np.concatenate([[0.0], np.cumsum(steps)])


def _charge(table, v, column):
    edges, charges = _edge_charges(table, column)
    if not edges[0] <= 0 <= edges[-1]:
        raise ValueError(f"table from {edges[0]} to {edges[-1]} V does not hold VVG = 0")
    values = interpolate(edges, charges, v) - interpolate(edges, charges, 0.0)
    return float(values) if np.ndim(values) == 0 else values


def charge(table, v):
    """Charge into the moving pins in coulombs, counted from VVG = 0."""
    return _charge(table, v, "c_ff")


def supply_charge(table, v):
    """Charge the VDD supply delivers into the cell in coulombs, counted from VVG = 0."""
    return _charge(table, v, "cvdd_ff")


# CHARGE FROM A RAMP

@dataclass
class RampCharge:
    vvg: np.ndarray
    charge: np.ndarray
    supply: np.ndarray


def ramp_charge(run, grid, dc_pins, dc_supply, pin_names):
    """Charge against VVG from one transient, over the grid's range, with the
    DC current at each VVG taken off and both charges counted from VVG = 0.

    dc_pins and dc_supply are the DC currents on the grid."""
    grid = np.asarray(grid, dtype=float)
    vvg = np.asarray(run[VVG_VOLTAGE], dtype=float)
    inside = np.flatnonzero((vvg >= grid[0] - RANGE_SLACK) & (vvg <= grid[-1] + RANGE_SLACK))
    if len(inside) < 2 or inside[-1] - inside[0] + 1 != len(inside):
        raise NgspiceError("the ramp does not cross the grid in one pass")
    span = slice(inside[0], inside[-1] + 1)
    v = np.clip(vvg[span], grid[0], grid[-1])
    if abs(min(v[0], v[-1]) - grid[0]) > 1e-6 or abs(max(v[0], v[-1]) - grid[-1]) > 1e-6:
        raise NgspiceError(f"the ramp covers {v[0]:.6g} to {v[-1]:.6g} V, not the grid "
                           f"{grid[0]:.6g} to {grid[-1]:.6g} V")
    steps = np.diff(v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise NgspiceError("VVG does not move one way along the ramp")

    time_points = np.asarray(run["time"], dtype=float)[span]
    pins = sum(np.asarray(run[name], dtype=float) for name in pin_names)[span]
    excess = pins - interpolate(grid, dc_pins, v)
    supply_excess = np.asarray(run[SUPPLY_CURRENT], dtype=float)[span] - interpolate(grid, dc_supply, v)
    charges = []
    for current in (excess, supply_excess):
        accumulated = np.concatenate([[0.0], np.cumsum(np.diff(time_points) * (current[1:] + current[:-1]) / 2)])
        charges.append(accumulated)

    order = np.argsort(v)
    v = v[order]
    charges = [q[order] - interpolate(v, q[order], 0.0) for q in charges]
    return RampCharge(v, *charges)


def table_from_ramp(model, ramp):
    """One row per piece of the current model."""
    edges = np.array([piece.v_lo for piece in model.pieces] + [model.v_hi])
    pins = interpolate(ramp.vvg, ramp.charge, edges)
    supply = interpolate(ramp.vvg, ramp.supply, edges)
    widths = np.diff(edges)
    return Table([Row(float(lo), float(hi), float(c), float(s)) for lo, hi, c, s in
                  zip(edges[:-1], edges[1:], np.diff(pins) / widths / FEMTO, np.diff(supply) / widths / FEMTO)])


def local_capacitance(ramp, v, half_width=LOCAL_HALF_WIDTH):
    """dQ/dV of the ramp over [v - half_width, v + half_width], in farads."""
    ends = interpolate(ramp.vvg, ramp.charge, [v - half_width, v + half_width])
    return float((ends[1] - ends[0]) / (2 * half_width))


def stray(table, ramp):
    """Worst distance of the table's charge from the ramp's at every ramp
    point, in fC and in % of the ramp's charge span."""
    distance = float(np.max(np.abs(charge(table, ramp.vvg) - ramp.charge)))
    span = float(np.max(ramp.charge) - np.min(ramp.charge))
    if not span > 0:
        raise ValueError("the ramp moved no charge")
    return distance / FEMTO, distance / span * 100


# COMPARISONS

def table_difference(reference, other):
    """Worst relative difference of two tables on the same rows, in %, with
    its row index and column. Each column is taken against the larger of the
    reference and FLOOR_SHARE of that column's largest magnitude."""
    if [(r.v_lo, r.v_hi) for r in reference.rows] != [(r.v_lo, r.v_hi) for r in other.rows]:
        raise ValueError("tables on different rows")
    worst = (0.0, 0, "c_ff")
    for column in ("c_ff", "cvdd_ff"):
        base = np.array([getattr(r, column) for r in reference.rows])
        compared = np.array([getattr(r, column) for r in other.rows])
        floor = FLOOR_SHARE * np.max(np.abs(base))
        if not floor > 0:
            raise ValueError(f"reference column {column} is zero throughout")
        differences = np.abs(compared - base) / np.maximum(np.abs(base), floor) * 100
        row = int(np.argmax(differences))
        if differences[row] > worst[0]:
            worst = (float(differences[row]), row, column)
    return worst


def rate_passes(rate_pct):
    return report.decide(rate_pct, RATE_LIMIT_PCT)


def ac_vector(vector_results):
    """The vector with the highest current at VVG = 0."""
    currents = {v.vector: v.current_at_zero for v in vector_results}
    if len(currents) == 1:
        return next(iter(currents))
    return report.pick_worst_vector(currents)[0]


@dataclass
class SmallSignalReading:
    capacitance: float
    plateau_pct: float
    loss_ratio: float


def ac_capacitance(run, pin_names, frequency=AC_FREQUENCY):
    """Im(I)/(2 pi f) at the frequency, with the spread over a decade either
    side (plateau_pct) and |Re/Im| there (loss_ratio)."""
    frequencies = np.asarray(run["frequency"], dtype=float)
    expected = frequency * np.array([0.1, 1.0, 10.0])
    if len(frequencies) != 3 or not np.allclose(frequencies, expected, rtol=1e-9, atol=0):
        raise NgspiceError(f"AC run at {frequencies} Hz, expected {expected} Hz")
    current = sum(np.asarray(run[name]) for name in pin_names)
    capacitances = current.imag / (2 * np.pi * frequencies)
    if not capacitances[1] > 0:
        raise NgspiceError(f"AC capacitance {capacitances[1]:.4g} F is not positive")
    plateau = float(np.max(np.abs(capacitances / capacitances[1] - 1)) * 100)
    return SmallSignalReading(float(capacitances[1]), plateau, float(abs(current.real[1] / current.imag[1])))


# CIRCUIT AND RUNS

def pin_current(pin):
    return f"i(vsense_{pin.lower()})"


def ramp_deck(corner, header, netlist, cell, settings=SETTINGS):
    drivers = []
    for pin in cell.inputs:
        level, follower = cells._driver(pin)
        node = pin.lower()
        drivers += [f"{level} {node}_level 0 0", f"{follower} {node}_drive {node}_level vvg 0 0",
                    f"vsense_{node} {node}_drive {node} 0"]
    nodes = {"VGND": "vgnd", "VNB": "0", "VPB": "pvdd", "VPWR": "pvdd"}
    ports = " ".join(nodes.get(p, p.lower()) for p in cell.ports)
    template = Template((DECKS / "ramp.sp").read_text())
    return template.substitute(cell=cell.name, corner=corner.name, header=header, netlist=netlist,
                               vdd=f"{corner.vdd:g}", drivers="\n".join(drivers), ports=ports,
                               abstol=f"{settings.abstol:g}", reltol=f"{settings.reltol:g}",
                               chgtol=f"{settings.chgtol:g}")


def saves(cell_inputs):
    return [VVG_VOLTAGE, GROUND_CURRENT, SUPPLY_CURRENT] + [pin_current(p) for p in cell_inputs]


def moving_pins(cell_inputs, vector):
    return [GROUND_CURRENT] + [pin_current(p) for p, level in zip(cell_inputs, vector) if level == "0"]


def ramp(start, stop, rate, settings, alters):
    """A transient from start to stop at rate (V/s), led in by LEAD V with a
    breakpoint where the measured range begins."""
    direction = 1 if stop > start else -1
    lead_time = LEAD / rate
    stop_time = lead_time + abs(stop - start) / rate
    shape = (f"alter @vvg[pwl] = [ 0 {start - direction * LEAD:.12g} {lead_time:.12g} {start:.12g} "
             f"{stop_time:.12g} {stop:.12g} ]")
    largest = settings.step_volts / rate
    return Transient(stop_time, largest, int(math.ceil(POINT_SHARE * stop_time / largest)),
                     alters=list(alters) + [shape])


def ramp_analyses(grid, alters, settings=SETTINGS, kinds=KINDS):
    """The DC sweep on the grid and the named ramps, in that order."""
    low, high = float(grid[0]), float(grid[-1])
    step = (high - low) / (len(grid) - 1)
    shapes = {"rising": (low, high, FAST_RATE), "slow": (low, high, SLOW_RATE), "falling": (high, low, FAST_RATE)}
    analyses = [Sweep("vvg", low, high, step, alters=list(alters))]
    for kind in kinds:
        analyses.append(ramp(*shapes[kind], settings, alters))
    return analyses


def ac_analysis(vvg, alters, frequency=AC_FREQUENCY):
    return SmallSignal(frequency / 10, frequency * 10, 1, alters=list(alters) + [f"alter vvg dc = {vvg:.12g}"])


def ramp_charges(results, grid, pin_names, kinds=KINDS):
    """RampCharge by kind from the results of ramp_analyses."""
    dc = results[0]
    if len(dc[VVG_VOLTAGE]) != len(grid) or np.max(np.abs(dc[VVG_VOLTAGE] - grid)) > 1e-9:
        raise NgspiceError("the DC sweep does not lie on the grid")
    dc_pins = sum(np.asarray(dc[name], dtype=float) for name in pin_names)
    return {kind: ramp_charge(run, grid, dc_pins, dc[SUPPLY_CURRENT], pin_names)
            for kind, run in zip(kinds, results[1:])}


# CHARACTERISATION

@dataclass
class VectorCapacitance:
    vector: str
    rising: Table
    slow: Table
    falling: Table
    rate_pct: float
    rate_row: int
    rate_column: str
    stray_fc: float
    stray_pct: float
    settings_pct: dict

    @property
    def rate_passes(self):
        return rate_passes(self.rate_pct)


@dataclass
class CellCapacitance:
    cell: str
    corner: str
    vectors: list
    ac_vector: str
    ac_vvg: float
    c_ac_ff: float
    c_ramp_ff: float
    cap_ac_pct: float
    ac_plateau_pct: float
    ac_loss_ratio: float
    seconds: float

    @property
    def rate_pct(self):
        return report.worst({v.vector: v.rate_pct for v in self.vectors})[1]


def _run_cell(corner, header, netlist, cell, folder, cache, models, settings, kinds, ac_point=None):
    grid = cells.fine_grid(corner)
    for vector, model in models.items():
        if abs(model.v_lo - grid[0]) > RANGE_SLACK or abs(model.v_hi - grid[-1]) > RANGE_SLACK:
            raise ValueError(f"{cell.name} {vector}: pieces from {model.v_lo} to {model.v_hi} V, "
                             f"grid from {grid[0]} to {grid[-1]} V")
    analyses = []
    for vector in models:
        analyses += ramp_analyses(grid, cells.vector_alters(cell, vector, corner.vdd), settings, kinds)
    if ac_point is not None:
        vector, vvg = ac_point
        analyses.append(ac_analysis(vvg, cells.vector_alters(cell, vector, corner.vdd)))
    deck = ramp_deck(corner, header, netlist, cell, settings)
    name = f"{cell.short_name}_capacitance_{settings.reltol:g}.sp"
    results = simulate_analyses(deck, Path(folder) / name, analyses, saves(cell.inputs), cache)

    per_vector = 1 + len(kinds)
    ramps = {}
    for index, vector in enumerate(models):
        block = results[index * per_vector:(index + 1) * per_vector]
        ramps[vector] = ramp_charges(block, grid, moving_pins(cell.inputs, vector), kinds)
    return ramps, (results[-1] if ac_point is not None else None)


def characterise(corner, header, netlist, cell, folder, cache, vector_results, settings=SETTINGS):
    start = time.monotonic()
    models = {v.vector: v.model for v in vector_results}
    if len(models) != len(vector_results):
        raise ValueError(f"{cell.name}: a vector is given twice")
    point = (ac_vector(vector_results), AC_VVG)
    ramps, ac_run = _run_cell(corner, header, netlist, cell, folder, cache, models, settings, KINDS, point)

    studies = {}
    for label, change in STUDIES.items():
        studies[label], _ = _run_cell(corner, header, netlist, cell, folder, cache, models, change(settings),
                                      ("rising",))

    found = []
    for vector, model in models.items():
        tables = {kind: table_from_ramp(model, ramps[vector][kind]) for kind in KINDS}
        settings_pct = {label: table_difference(tables["rising"], table_from_ramp(model, study[vector]["rising"]))[0]
                        for label, study in studies.items()}
        rate_pct, rate_row, rate_column = table_difference(tables["rising"], tables["slow"])
        stray_fc, stray_pct = stray(tables["rising"], ramps[vector]["rising"])
        found.append(VectorCapacitance(vector, tables["rising"], tables["slow"], tables["falling"], rate_pct,
                                       rate_row, rate_column, stray_fc, stray_pct, settings_pct))

    vector, vvg = point
    reading = ac_capacitance(ac_run, moving_pins(cell.inputs, vector))
    c_ramp = local_capacitance(ramps[vector]["rising"], vvg)
    return CellCapacitance(cell.name, corner.name, found, vector, vvg, reading.capacitance / FEMTO, c_ramp / FEMTO,
                           abs(c_ramp / reading.capacitance - 1) * 100, reading.plateau_pct, reading.loss_ratio,
                           time.monotonic() - start)


# REPORT AND MODEL

def summary(result):
    lines = [f"{result.cell} {result.corner} capacitance ({result.seconds:.1f} s)",
             f"  AC check: {result.ac_vector} at {result.ac_vvg:+.3f} V, {AC_FREQUENCY:.0e} Hz: "
             f"AC {result.c_ac_ff:.4f} fF, "
             f"ramp {result.c_ramp_ff:.4f} fF, {result.cap_ac_pct:.3f} % apart "
             f"(AC spread over a decade either side {result.ac_plateau_pct:.3f} %, |Re/Im| {result.ac_loss_ratio:.2e})"]
    for v in result.vectors:
        studies = ", ".join(f"{label} {pct:.3f} %" for label, pct in v.settings_pct.items())
        where = v.rising.rows[v.rate_row]
        lines.append(f"  {v.vector}: rate {v.rate_pct:.3f} % (limit {RATE_LIMIT_PCT:g} %, {v.rate_column} of piece "
                     f"{v.rate_row}, {where.v_lo:.3f} to {where.v_hi:.3f} V), table stray "
                     f"{v.stray_fc:.4f} fC = {v.stray_pct:.3f} % of the charge span, rising table moved by {studies}")
        lines.append(f"    {'piece':>5} {'v_lo':>7} {'v_hi':>7} {'C rising fF':>11} {'C slow fF':>10} "
                     f"{'C falling fF':>12} {'Cvdd fF':>8}")
        for number, (rising, slow, falling) in enumerate(zip(v.rising.rows, v.slow.rows, v.falling.rows)):
            lines.append(f"    {number:5d} {rising.v_lo:7.3f} {rising.v_hi:7.3f} {rising.c_ff:11.4f} {slow.c_ff:10.4f} "
                         f"{falling.c_ff:12.4f} {rising.cvdd_ff:8.4f}")
    return lines


def model_dict(result):
    return {"cell": result.cell, "corner": result.corner, "unit": UNIT,
            "vectors": {v.vector: {kind: getattr(v, kind).to_dict()["rows"] for kind in KINDS}
                        for v in result.vectors}}


def written(result):
    """The model of the vectors whose rising table passes the rate check, and
    the rate error of each vector left out. None where no vector passes."""
    kept = [v for v in result.vectors if v.rate_passes]
    left_out = {v.vector: v.rate_pct for v in result.vectors if not v.rate_passes}
    if not kept:
        return None, left_out
    data = model_dict(result)
    data["vectors"] = {vector: entry for vector, entry in data["vectors"].items() if vector not in left_out}
    return data, left_out


def read_model(data):
    """Tables by vector and kind from model_dict's form."""
    if not isinstance(data, dict) or set(data) != {"cell", "corner", "unit", "vectors"}:
        raise ValueError("capacitance model needs exactly cell, corner, unit and vectors")
    if data["unit"] != UNIT:
        raise ValueError(f"capacitance model unit {data['unit']!r}, expected {UNIT!r}")
    if not isinstance(data["vectors"], dict) or not data["vectors"]:
        raise ValueError("capacitance model without vectors")
    tables = {}
    for vector, entry in data["vectors"].items():
        if not isinstance(entry, dict) or set(entry) != set(KINDS):
            raise ValueError(f"vector {vector}: tables {entry!r}, expected {', '.join(KINDS)}")
        tables[vector] = {kind: Table.from_dict({"unit": data["unit"], "rows": entry[kind]}) for kind in KINDS}
    return tables
