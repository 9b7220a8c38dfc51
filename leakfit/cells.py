import itertools
import json
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import pieces, report
from .cache import simulate
from .devices import DECKS, LIMIT_PCT, LOWEST_VVG
from .ngspice import NgspiceError, Sweep

# A vector whose current changes sign near VVG = 0 has an error floor of 1 % of
# a small I(0), and a 25 mV grid misses it there by several times the current
# (nand3_1 001 at tt: 407 % at 13 mV). A 1 mV grid holds it.
FINE_STEP = 0.001
OFF_GRID_COUNT = 16
OFF_GRID_SEED = 2008
FLOOR_SHARE = 0.01
PIN_CURRENT = "i(vpin)"
SUPPLY_CURRENT = "i(vsupply)"
LEVELS = "01L"

# ngspice's source current runs into its positive node, so the supply's
# delivered current is the negative of i(vsupply).
SIGNS = {PIN_CURRENT: 1.0, SUPPLY_CURRENT: -1.0}

# Beside a zero crossing the current is the difference of two leakages and
# bends within a millivolt, while its floor is small. A line through the 1 mV
# ends missed nand3_1 000 at ss by 15 % of its floor there. So each grid
# interval across which the pin or supply current changes sign is read again
# at CROSSING_STEP, and the finer interval that holds the crossing is a line of
# its own.
CROSSING_STEP = 1e-4

# Within about a tenth of a millivolt of a zero crossing the current lies below
# the floor, which then sets the error, and the mid-points and seeded points
# land there only by chance. So every grid interval in which a written model
# changes sign is read again at CHECK_STEP, half a step off every point that
# the fit read.
CHECK_STEP = 1e-5


# VECTORS AND GRIDS

def vectors(cell, levels="01"):
    return ["".join(v) for v in itertools.product(levels, repeat=len(cell.inputs))]


def fine_grid(corner):
    count = int(np.floor((corner.vvg_high - LOWEST_VVG) / FINE_STEP + 1e-9))
    return LOWEST_VVG + FINE_STEP * np.arange(count + 1)


def off_grid(corner, vector):
    grid = fine_grid(corner)
    generator = np.random.default_rng(OFF_GRID_SEED + int(vector.translate(str.maketrans(LEVELS, "012")), 3))
    return np.sort(generator.uniform(grid[0], grid[-1], OFF_GRID_COUNT))


# CIRCUIT

def _driver(pin):
    return f"v_{pin.lower()}", f"e_{pin.lower()}"


def cell_deck(corner, header, netlist, cell):
    drivers = []
    for pin in cell.inputs:
        level, follower = _driver(pin)
        drivers.append(f"{level} {pin.lower()}_level 0 0")
        drivers.append(f"{follower} {pin.lower()} {pin.lower()}_level vvg 0 0")
    nodes = {"VGND": "vgnd", "VNB": "0", "VPB": "pvdd", "VPWR": "pvdd"}
    ports = " ".join(nodes.get(p, p.lower()) for p in cell.ports)
    template = Template((DECKS / "cell.sp").read_text())
    return template.substitute(cell=cell.name, corner=corner.name, header=header, netlist=netlist,
                               vdd=f"{corner.vdd:g}", drivers="\n".join(drivers), ports=ports)


def vector_alters(cell, vector, vdd):
    if len(vector) != len(cell.inputs) or any(v not in LEVELS for v in vector):
        raise ValueError(f"vector '{vector}' does not fit the inputs {''.join(cell.inputs)} "
                         f"of {cell.name}")
    alters = []
    for pin, value in zip(cell.inputs, vector):
        level, follower = _driver(pin)
        alters.append(f"alter {level} = {vdd if value == '1' else 0:g}")
        alters.append(f"alter {follower} gain = {1 if value == '0' else 0}")
    return alters


# CHARACTERISATION

@dataclass
class VectorResult:
    vector: str
    model: object
    current_at_zero: float
    worst_pct: float
    worst_vvg: float
    errors_pct: object = field(repr=False)
    points: object = field(repr=False, default=None)
    reference: object = field(repr=False, default=None)
    floor: float = 0.0
    supply: object = None
    supply_worst_pct: float = 0.0
    supply_worst_vvg: float = 0.0
    supply_floor: float = 0.0
    crossing: object = None
    supply_crossing: object = None

    def crossings(self):
        """The crossing checks of the pin and supply models, where each has one."""
        return {f"{self.vector} {name}": check for name, check in (("pin", self.crossing),
                                                                 ("supply", self.supply_crossing))
                if check is not None}


@dataclass
class CellResult:
    cell: str
    corner: str
    vectors: list
    seconds: float

    @property
    def worst_pct(self):
        return report.worst({v.vector: v.worst_pct for v in self.vectors})[1]

    @property
    def crossing_worst_pct(self):
        """Worst error through the intervals where a model changes sign, or
        None where no model of the cell does."""
        found = {name: check.worst_pct for v in self.vectors for name, check in v.crossings().items()}
        return report.worst(found)[1] if found else None

    @property
    def passes(self):
        crossing = self.crossing_worst_pct
        return (report.decide(self.worst_pct, LIMIT_PCT) and report.decide(self.supply_worst_pct, LIMIT_PCT)
                and (crossing is None or report.decide(crossing, LIMIT_PCT)))

    @property
    def supply_worst_pct(self):
        return report.worst({v.vector: v.supply_worst_pct for v in self.vectors})[1]

    def model_dict(self, capacitance=None):
        found = {"cell": self.cell, "corner": self.corner, "unit": "A",
                 "vectors": {v.vector: v.model.to_dict() for v in self.vectors},
                 "supply": {v.vector: v.supply.to_dict() for v in self.vectors}}
        if capacitance is not None:
            found["capacitance"] = capacitance
        return found


def measure(corner, header, netlist, cell, folder, cache, vector_list):
    """Per vector, the pin current and the current the supply delivers, each
    on the grid, at its mid-points and at the off-grid points."""
    grid = fine_grid(corner)
    sweeps = []
    for vector in vector_list:
        alters = vector_alters(cell, vector, corner.vdd)
        sweeps.append(Sweep("vvg", grid[0], grid[-1], FINE_STEP, alters=alters))
        sweeps.append(Sweep("vvg", grid[0] + FINE_STEP / 2, grid[-1] - FINE_STEP / 2, FINE_STEP,
                            alters=alters))
        for index, point in enumerate(off_grid(corner, vector)):
            sweeps.append(Sweep("vvg", point, point, 1.0, alters=alters if index == 0 else []))
    deck = cell_deck(corner, header, netlist, cell)
    data = simulate(deck, Path(folder) / f"{cell.short_name}.sp", sweeps, [PIN_CURRENT, SUPPLY_CURRENT], cache)
    per_vector = 2 + OFF_GRID_COUNT
    measured = {}
    for index, vector in enumerate(vector_list):
        block = data[index * per_vector:(index + 1) * per_vector]
        found = {}
        for save, sign in SIGNS.items():
            on_grid = sign * block[0][save]
            mid = sign * block[1][save]
            off = sign * np.array([b[save][0] for b in block[2:]])
            for name, values in (("grid", on_grid), ("mid", mid), ("off", off)):
                if not np.all(np.isfinite(values)):
                    raise NgspiceError(f"{cell.name} {vector} at {corner.name}: non-finite {name} {save}")
            found[save] = (on_grid, mid, off)
        measured[vector] = found
    return grid, measured


def interval_sweeps(grid, intervals, alters, step, inset):
    """One sweep through each grid interval, from inset past its lower end to
    inset short of its upper end, with the vector's alters on the first."""
    return [Sweep("vvg", grid[j] + inset, grid[j + 1] - inset, step, alters=alters if n == 0 else [])
            for n, j in enumerate(intervals)]


def refine(corner, header, netlist, cell, folder, cache, grid, measured):
    """Per vector, the grid with the finer points of every interval across
    which its pin or supply current changes sign, and both currents on it."""
    sweeps = []
    spans = {}
    for vector, found in measured.items():
        intervals = sorted(set(pieces.sign_changes(found[PIN_CURRENT][0]))
                           | set(pieces.sign_changes(found[SUPPLY_CURRENT][0])))
        spans[vector] = range(len(sweeps), len(sweeps) + len(intervals))
        sweeps += interval_sweeps(grid, intervals, vector_alters(cell, vector, corner.vdd), CROSSING_STEP,
                                  CROSSING_STEP)
    data = []
    if sweeps:
        deck = cell_deck(corner, header, netlist, cell)
        data = simulate(deck, Path(folder) / f"{cell.short_name}_refined.sp", sweeps,
                        [PIN_CURRENT, SUPPLY_CURRENT], cache)

    refined = {}
    for vector, found in measured.items():
        points = np.concatenate([grid] + [sweeps[k].values for k in spans[vector]])
        order = np.argsort(points, kind="stable")
        currents = {}
        for save, sign in SIGNS.items():
            values = np.concatenate([found[save][0]] + [sign * data[k][save] for k in spans[vector]])
            if not np.all(np.isfinite(values)):
                raise NgspiceError(f"{cell.name} {vector} at {corner.name}: non-finite {save} across a crossing")
            currents[save] = values[order]
        refined[vector] = (points[order], currents)
    return refined


# CROSSING CHECK

@dataclass
class CrossingCheck:
    intervals: int
    worst_pct: float
    worst_vvg: float
    points: object = field(repr=False, default=None)
    reference: object = field(repr=False, default=None)


def crossing_check(model, floor, intervals, points, reference):
    """The model against the direct run through its sign-changing intervals."""
    points = np.asarray(points, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if points.shape != reference.shape or points.size == 0:
        raise ValueError(f"{points.size} crossing points against {reference.size} currents")
    errors = pieces.relative_error(model.current(points), reference, floor) * 100
    worst = int(np.argmax(errors))
    return CrossingCheck(len(intervals), float(errors[worst]), float(points[worst]), points, reference)


def check_crossings(corner, header, netlist, cell, folder, cache, grid, results):
    """Set each vector's crossing checks of its pin and supply models."""
    sweeps = []
    plans = []
    for result in results:
        own = {PIN_CURRENT: pieces.sign_changes(result.model.current(grid)),
               SUPPLY_CURRENT: pieces.sign_changes(result.supply.current(grid))}
        read = sorted(set(own[PIN_CURRENT]) | set(own[SUPPLY_CURRENT]))
        plans.append((result, own, {j: len(sweeps) + n for n, j in enumerate(read)}))
        sweeps += interval_sweeps(grid, read, vector_alters(cell, result.vector, corner.vdd), CHECK_STEP,
                                  CHECK_STEP / 2)
    if not sweeps:
        return
    deck = cell_deck(corner, header, netlist, cell)
    data = simulate(deck, Path(folder) / f"{cell.short_name}_crossings.sp", sweeps,
                    [PIN_CURRENT, SUPPLY_CURRENT], cache)

    for result, own, index in plans:
        found = {}
        for save, model, floor in ((PIN_CURRENT, result.model, result.floor),
                                   (SUPPLY_CURRENT, result.supply, result.supply_floor)):
            if len(own[save]) == 0:
                found[save] = None
                continue
            points = np.concatenate([sweeps[index[j]].values for j in own[save]])
            reference = SIGNS[save] * np.concatenate([data[index[j]][save] for j in own[save]])
            if len(reference) != len(points) or not np.all(np.isfinite(reference)):
                raise NgspiceError(f"{cell.name} {result.vector} at {corner.name}: crossing check of "
                                   f"{save} read {len(reference)} values for {len(points)} points")
            found[save] = crossing_check(model, floor, own[save], points, reference)
        result.crossing, result.supply_crossing = found[PIN_CURRENT], found[SUPPLY_CURRENT]


# CHARACTERISATION

def characterise(corner, header, netlist, cell, folder, cache, vector_list=None):
    start = time.monotonic()
    vector_list = vector_list or vectors(cell)
    grid, measured = measure(corner, header, netlist, cell, folder, cache, vector_list)
    zero = int(np.argmin(np.abs(grid)))
    if abs(grid[zero]) > 1e-9:
        raise ValueError(f"the fine grid of {corner.name} does not hold VVG = 0")
    refined = refine(corner, header, netlist, cell, folder, cache, grid, measured)
    mid_points = grid[:-1] + FINE_STEP / 2

    results = []
    for vector in vector_list:
        on_grid, mid, off = measured[vector][PIN_CURRENT]
        floor = FLOOR_SHARE * abs(on_grid[zero])
        if floor <= 0:
            raise ValueError(f"{cell.name} {vector} at {corner.name} carries no current at VVG = 0")
        fitted, currents = refined[vector]
        model = pieces.fit_across_crossings(fitted, currents[PIN_CURRENT], floor)
        points = np.concatenate([mid_points, off_grid(corner, vector)])
        reference = np.concatenate([mid, off])
        errors = pieces.relative_error(model.current(points), reference, floor) * 100
        worst = int(np.argmax(errors))

        # The supply current is what the cell draws from VDD. Below 0 V part of
        # the pin current comes from the substrate through forward-biased
        # junctions, and above it part of the supply current leaves through
        # them, so energy is booked on this current and not on the pin's.
        supply_grid, supply_mid, supply_off = measured[vector][SUPPLY_CURRENT]
        supply_floor = FLOOR_SHARE * abs(supply_grid[zero])
        if supply_floor <= 0:
            raise ValueError(f"{cell.name} {vector} at {corner.name} draws no supply current at VVG = 0")
        supply = pieces.fit_across_crossings(fitted, currents[SUPPLY_CURRENT], supply_floor)
        supply_errors = pieces.relative_error(supply.current(points), np.concatenate([supply_mid, supply_off]),
                                              supply_floor) * 100
        supply_worst = int(np.argmax(supply_errors))
        results.append(VectorResult(vector, model, float(on_grid[zero]), float(errors[worst]),
                                    float(points[worst]), errors, points, reference, floor, supply,
                                    float(supply_errors[supply_worst]), float(points[supply_worst]),
                                    supply_floor))
    check_crossings(corner, header, netlist, cell, folder, cache, grid, results)
    return CellResult(cell.name, corner.name, results, time.monotonic() - start)


def model_path(result, folder):
    return Path(folder) / f"{result.cell.split('__', 1)[-1]}.json"


def write(result, folder, capacitance=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = model_path(result, folder)
    path.write_text(json.dumps(result.model_dict(capacitance), indent=1))
    return path


def write_if_passing(result, folder, capacitance=None):
    """Write a cell within LIMIT_PCT, with its capacitance table where given,
    and return its path. A cell that misses is left out, and its file from an
    earlier run is removed, so None comes back."""
    if result.passes:
        return write(result, folder, capacitance)
    model_path(result, folder).unlink(missing_ok=True)
    return None


def miss_reason(result):
    crossing = result.crossing_worst_pct
    through = "" if crossing is None else f", {crossing:.2f} % through its crossings"
    return (f"worst {result.worst_pct:.2f} % (pin) and {result.supply_worst_pct:.2f} % (supply) at unseen VVG"
            f"{through}, limit {LIMIT_PCT:g} %")


def summary(result):
    lines = [f"{result.cell} {result.corner}: worst {result.worst_pct:.3f} %, supply current worst "
             f"{result.supply_worst_pct:.3f} % ({result.seconds:.1f} s)",
             f"  {'vector':8} {'I(0) pA':>10} {'pieces':>6} {'linear':>6} {'worst %':>8} {'at V':>7} "
             f"{'Isup(0) pA':>10} {'pieces':>6} {'worst %':>8} {'at V':>7}"]
    for v in result.vectors:
        lines.append(f"  {v.vector:8} {v.current_at_zero * 1e12:10.4f} {v.model.piece_count:6d} "
                     f"{v.model.flagged:6d} {v.worst_pct:8.3f} {v.worst_vvg:7.3f} "
                     f"{float(v.supply.current(0.0)) * 1e12:10.4f} {v.supply.piece_count:6d} "
                     f"{v.supply_worst_pct:8.3f} {v.supply_worst_vvg:7.3f}")
    crossings = {name: check for v in result.vectors for name, check in v.crossings().items()}
    if crossings:
        lines.append(f"  crossings, read every {CHECK_STEP * 1e6:g} uV through each grid interval in which a "
                     f"model changes sign: worst {result.crossing_worst_pct:.3f} %")
        lines.append(f"  {'vector':8} {'model':6} {'intervals':>9} {'worst %':>8} {'at mV':>8}")
        for name, check in crossings.items():
            vector, model = name.split()
            lines.append(f"  {vector:8} {model:6} {check.intervals:9d} {check.worst_pct:8.3f} "
                         f"{check.worst_vvg * 1e3:8.3f}")
    else:
        lines.append("  crossings: no model of the cell changes sign, so none is read")
    worst, runner_up = report.pick_worst_vector({v.vector: v.current_at_zero for v in result.vectors})
    lines.append(f"  highest current at VVG = 0: {worst}, then {runner_up}")
    errors = np.concatenate([v.errors_pct for v in result.vectors])
    lines += report.format_histogram(f"{result.cell} {result.corner} characterised",
                                     report.histogram(errors))
    return lines
