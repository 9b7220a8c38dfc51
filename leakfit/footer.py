import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import pieces, report
from .cache import simulate, simulate_analyses
from .capacitance import FEMTO, FOOTER_LENGTH
from .cells import FINE_STEP, FLOOR_SHARE, OFF_GRID_COUNT, fine_grid
from .devices import DECKS, LIMIT_PCT
from .ngspice import NgspiceError, Sweep, Transient

UNIT = "A"
DRAIN_CURRENT = "i(vsense_vgnd)"
OFF_GRID_SEED = 2101

# Summary currents, VVG in V
SUMMARY_VVG = (-0.3, -0.1, 0.02, 0.3)

# The footer carries no current at VVG = 0, where its source and drain
# exchange, so its error floor is a share of the current one fine step above.
FLOOR_VVG = FINE_STEP

# Kick table axis and check loads in fF, limit in mV
LOADS_FF = (20.0, 25.0, 30.0, 35.0, 45.0, 50.0, 60.0, 70.0, 85.0, 100.0, 120.0, 145.0, 175.0, 210.0, 255.0, 320.0)
CHECK_LOADS_FF = (20.0, 40.0, 80.0)
KICK_LIMIT_MV = 3.0
CHARGE_UNIT = "fC"
LOAD_UNIT = "fF"

# SLEEP EDGE
# SLEEP falls from VDD to 0 V between EDGE_START and EDGE_END, and the first
# sample of every block, the kick and V0 is read 1 ns after it starts to fall.
# The block reference and the edge network take these times from here.
EDGE_START = 1e-9
EDGE_END = 1.1e-9
READ_TIME = EDGE_START + 1e-9

# The kick runs keep ngspice's default chgtol, because a smaller one makes
# them crawl at the SLEEP edge (chgtol = 1e-17 stopped three of four footer
# decks). The point cap is POINT_SHARE times the stop time over MAX_STEP.
# abstol is 1e-14, because at 1e-16 the 37.05 um footer stopped at start-up
# on 85 fF at tt, and 1e-14 A over the 2 ns of a run is 2e-8 fC.
MAX_STEP = 1e-12
POINT_SHARE = 2
ABSTOL = 1e-14
RELTOL = 1e-4
VVG_VOLTAGE = "v(vvg)"

# Largest VVG magnitude before the edge, in V
SETTLED_VVG = 1e-6


# ENTRY CHECKS

def _checked_width(width):
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not (math.isfinite(width) and width > 0):
        raise ValueError(f"footer width {width!r} um")
    return float(width)


def _numbers(name, values):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} is {values!r}, not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} holds {value!r}, not a number")
    return tuple(float(value) for value in values)


def _identity(data, keys, unit):
    if not isinstance(data, dict) or set(data) != keys:
        found = sorted(data) if isinstance(data, dict) else data
        raise ValueError(f"footer entry {found!r}, expected exactly {sorted(keys)}")
    if data["unit"] != unit:
        raise ValueError(f"footer entry unit {data['unit']!r}, expected {unit!r}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"footer entry corner {data['corner']!r}")
    return _checked_width(data["width_um"]), data["corner"]


# CURRENT CIRCUIT

def footer_deck(corner, header, width):
    template = Template((DECKS / "footer.sp").read_text())
    return template.substitute(corner=corner.name, header=header, width=f"{width:g}", length=f"{FOOTER_LENGTH:g}")


def off_grid(corner):
    grid = fine_grid(corner)
    generator = np.random.default_rng(OFF_GRID_SEED)
    return np.sort(generator.uniform(grid[0], grid[-1], OFF_GRID_COUNT))


def measure(corner, header, width, folder, cache):
    """Footer current on the fine grid, at its mid-points and at the off-grid
    points, in A out of the virtual ground."""
    grid = fine_grid(corner)
    sweeps = [Sweep("vvg", grid[0], grid[-1], FINE_STEP),
              Sweep("vvg", grid[0] + FINE_STEP / 2, grid[-1] - FINE_STEP / 2, FINE_STEP)]
    sweeps += [Sweep("vvg", point, point, 1.0) for point in off_grid(corner)]
    deck = footer_deck(corner, header, width)
    data = simulate(deck, Path(folder) / f"footer_{width:g}.sp", sweeps, [DRAIN_CURRENT], cache)
    on_grid = data[0][DRAIN_CURRENT]
    mid = data[1][DRAIN_CURRENT]
    off = np.array([run[DRAIN_CURRENT][0] for run in data[2:]])
    for name, values in (("grid", on_grid), ("mid", mid), ("off", off)):
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"footer {width:g} um at {corner.name}: non-finite {name} current")
    return grid, on_grid, mid, off


# JUDGEMENT

def error_floor(grid, currents):
    """FLOOR_SHARE of the current at VVG = FLOOR_VVG, in A."""
    grid = np.asarray(grid, dtype=float)
    above = np.flatnonzero(np.abs(grid - FLOOR_VVG) < 1e-9)
    if len(above) != 1:
        raise ValueError(f"the grid holds no single point at {FLOOR_VVG:g} V")
    floor = FLOOR_SHARE * abs(float(currents[above[0]]))
    if not (math.isfinite(floor) and floor > 0):
        raise ValueError(f"the footer carries no current at {FLOOR_VVG:g} V")
    return floor


def judge(model, points, reference, floor):
    """Errors in % at each point, the worst and its VVG."""
    points = np.asarray(points, dtype=float)
    errors = pieces.relative_error(model.current(points), reference, floor) * 100
    worst = int(np.argmax(errors))
    return errors, float(errors[worst]), float(points[worst])


# CHARACTERISATION

@dataclass
class FooterResult:
    width: float
    corner: str
    model: pieces.PiecewiseModel
    floor: float
    worst_pct: float
    worst_vvg: float
    errors_pct: object = field(repr=False)
    points: object = field(repr=False)
    reference: object = field(repr=False)
    seconds: float = 0.0


def characterise(corner, header, width, folder, cache):
    start = time.monotonic()
    width = _checked_width(width)
    grid, on_grid, mid, off = measure(corner, header, width, folder, cache)
    floor = error_floor(grid, on_grid)
    model = pieces.fit_pieces(grid, on_grid, floor)

    points = np.concatenate([grid[:-1] + FINE_STEP / 2, off_grid(corner)])
    reference = np.concatenate([mid, off])
    errors, worst_pct, worst_vvg = judge(model, points, reference, floor)
    return FooterResult(width, corner.name, model, floor, worst_pct, worst_vvg, errors, points, reference,
                        time.monotonic() - start)


def written(result):
    return report.decide(result.worst_pct, LIMIT_PCT)


# MODEL FILE

@dataclass(frozen=True)
class FooterModel:
    width: float
    corner: str
    model: pieces.PiecewiseModel

    def current(self, v):
        return self.model.current(v)


def to_dict(result):
    return {"width_um": result.width, "corner": result.corner, "unit": UNIT, "model": result.model.to_dict()}


def from_dict(data):
    width, corner = _identity(data, {"width_um", "corner", "unit", "model"}, UNIT)
    entry = data["model"]
    if not isinstance(entry, dict) or set(entry) != {"pieces"} or not isinstance(entry["pieces"], list):
        raise ValueError(f"footer model {entry!r} is not a list of pieces")
    try:
        model = pieces.PiecewiseModel.from_dict(entry)
    except (KeyError, TypeError) as error:
        raise ValueError(f"garbled footer piece: {error!r}") from error
    return FooterModel(width, corner, model)


def summary(result):
    lines = [f"footer {result.width:g} um {result.corner}: {result.model.piece_count} pieces, "
             f"{result.model.flagged} linear, worst {result.worst_pct:.3f} % at {result.worst_vvg:+.4f} V "
             f"(limit {LIMIT_PCT:g} %, floor {result.floor * 1e12:.4g} pA), "
             f"{'written' if written(result) else 'missed'} ({result.seconds:.1f} s)",
             f"  {'VVG V':>7} {'current pA':>12}"]
    for v in SUMMARY_VVG:
        lines.append(f"  {v:+7.3f} {result.model.current(v) * 1e12:12.4f}")
    lines += report.format_histogram(f"footer {result.width:g} um {result.corner} characterised",
                                     report.histogram(result.errors_pct))
    return lines


# KICK TABLE
# Charge in fC that the SLEEP edge draws out of a linear load of C fF, read
# as -C * VVG at READ_TIME, and held at the end values beyond the axis.
# Between axis points the lookup is linear in 1/Q against 1/C, which follows
# the charge's approach to its limit on large loads. A straight line in Q on
# eight loads missed floating-drain runs by up to 4.6 mV on a 37.05 um footer.

@dataclass(frozen=True)
class KickTable:
    width: float
    corner: str
    loads_ff: tuple
    charge_fc: tuple

    def __post_init__(self):
        if len(self.loads_ff) < 2 or len(self.charge_fc) != len(self.loads_ff):
            raise ValueError(f"kick table of {len(self.loads_ff)} loads and {len(self.charge_fc)} charges")
        values = np.array([self.loads_ff, self.charge_fc], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError("non-finite entry in the kick table")
        if not (self.loads_ff[0] > 0 and np.all(np.diff(self.loads_ff) > 0)):
            raise ValueError(f"kick table loads {self.loads_ff} do not rise strictly from above 0 fF")
        if not min(self.charge_fc) > 0:
            raise ValueError(f"kick table charges {self.charge_fc} are not all drawn out of the load")

    def charge(self, c_ff):
        if isinstance(c_ff, bool) or not isinstance(c_ff, (int, float, np.floating, np.integer)):
            raise ValueError(f"load {c_ff!r} is not a number")
        if not (math.isfinite(c_ff) and c_ff > 0):
            raise ValueError(f"load of {c_ff} fF")
        c_ff = float(c_ff)
        if c_ff <= self.loads_ff[0]:
            return float(self.charge_fc[0])
        if c_ff >= self.loads_ff[-1]:
            return float(self.charge_fc[-1])
        inverse_loads = 1.0 / np.asarray(self.loads_ff, dtype=float)[::-1]
        inverse_charges = 1.0 / np.asarray(self.charge_fc, dtype=float)[::-1]
        return float(1.0 / np.interp(1.0 / c_ff, inverse_loads, inverse_charges))

    def vvg(self, c_ff):
        """VVG after the edge on a load of c_ff, in V."""
        return -self.charge(c_ff) / float(c_ff)

    def to_dict(self):
        return {"width_um": self.width, "corner": self.corner, "unit": CHARGE_UNIT, "load_unit": LOAD_UNIT,
                "loads_ff": list(self.loads_ff), "charge_fc": list(self.charge_fc)}

    @classmethod
    def from_dict(cls, data):
        keys = {"width_um", "corner", "unit", "load_unit", "loads_ff", "charge_fc"}
        width, corner = _identity(data, keys, CHARGE_UNIT)
        if data["load_unit"] != LOAD_UNIT:
            raise ValueError(f"kick table load unit {data['load_unit']!r}, expected {LOAD_UNIT!r}")
        return cls(width, corner, _numbers("loads_ff", data["loads_ff"]), _numbers("charge_fc", data["charge_fc"]))


def kick_deck(corner, header, width):
    template = Template((DECKS / "kick.sp").read_text())
    return template.substitute(corner=corner.name, header=header, width=f"{width:g}", length=f"{FOOTER_LENGTH:g}",
                               vdd=f"{corner.vdd:g}", edge_start=f"{EDGE_START:.12g}", edge_end=f"{EDGE_END:.12g}",
                               load=f"{LOADS_FF[0] * FEMTO:.12g}", abstol=f"{ABSTOL:g}", reltol=f"{RELTOL:g}")


def kick_run(load_ff):
    return Transient(READ_TIME, MAX_STEP, int(math.ceil(POINT_SHARE * READ_TIME / MAX_STEP)),
                     alters=[f"alter cload = {load_ff * FEMTO:.12g}"])


def kick_vvg(corner, header, width, folder, cache, loads_ff, name):
    """VVG at READ_TIME in V for each load, from one load of the circuit."""
    width = _checked_width(width)
    deck = kick_deck(corner, header, width)
    path = Path(folder) / f"footer_{width:g}_{name}.sp"
    runs = simulate_analyses(deck, path, [kick_run(load) for load in loads_ff], [VVG_VOLTAGE], cache)
    found = []
    for load, run in zip(loads_ff, runs):
        times = np.asarray(run["time"], dtype=float)
        vvg = np.asarray(run[VVG_VOLTAGE], dtype=float)
        if not np.all(np.isfinite(vvg)):
            raise NgspiceError(f"footer {width:g} um on {load:g} fF at {corner.name}: non-finite VVG")
        before = float(np.interp(EDGE_START, times, vvg))
        if abs(before) > SETTLED_VVG:
            raise NgspiceError(f"footer {width:g} um on {load:g} fF at {corner.name}: VVG is {before:.3g} V "
                               "before the edge, not 0 V")
        found.append(float(np.interp(READ_TIME, times, vvg)))
    return found


def kick_table(corner, header, width, folder, cache):
    vvg = kick_vvg(corner, header, width, folder, cache, LOADS_FF, "kick")
    return KickTable(_checked_width(width), corner.name, LOADS_FF,
                     tuple(-load * v for load, v in zip(LOADS_FF, vvg)))


# KICK CHECK

@dataclass(frozen=True)
class KickRow:
    load_ff: float
    transient_mv: float
    table_mv: float

    @property
    def difference_mv(self):
        return self.transient_mv - self.table_mv


@dataclass
class KickCheck:
    width: float
    corner: str
    rows: list
    seconds: float = 0.0

    @property
    def worst(self):
        """The load that misses most and its miss in mV."""
        return report.worst({row.load_ff: abs(row.difference_mv) for row in self.rows})

    @property
    def worst_mv(self):
        return self.worst[1]

    @property
    def passes(self):
        return report.decide(self.worst_mv, KICK_LIMIT_MV)


def kick_check(corner, header, width, folder, cache, table):
    """Floating-drain runs at CHECK_LOADS_FF against the table's VVG."""
    start = time.monotonic()
    width = _checked_width(width)
    if (table.width, table.corner) != (width, corner.name):
        raise ValueError(f"kick table of {table.width:g} um at {table.corner} checked as {width:g} um at "
                         f"{corner.name}")
    vvg = kick_vvg(corner, header, width, folder, cache, CHECK_LOADS_FF, "kick_check")
    rows = [KickRow(load, v * 1e3, table.vvg(load) * 1e3) for load, v in zip(CHECK_LOADS_FF, vvg)]
    return KickCheck(width, corner.name, rows, time.monotonic() - start)


def kick_summary(table, check):
    lines = [f"footer {table.width:g} um {table.corner} kick, VVG at {READ_TIME * 1e9:g} ns with SLEEP falling "
             f"from {EDGE_START * 1e9:g} to {EDGE_END * 1e9:g} ns",
             f"  {'load fF':>8} {'charge fC':>10} {'VVG mV':>9}"]
    for load, charge in zip(table.loads_ff, table.charge_fc):
        lines.append(f"  {load:8g} {charge:10.4f} {table.vvg(load) * 1e3:9.3f}")
    load, miss = check.worst
    lines.append(f"  floating-drain check: worst {miss:.3f} mV on {load:g} fF (limit {KICK_LIMIT_MV:g} mV), "
                 f"{'passes' if check.passes else 'fails'} ({check.seconds:.1f} s)")
    lines.append(f"  {'load fF':>8} {'run mV':>9} {'table mV':>9} {'apart mV':>9}")
    for row in check.rows:
        lines.append(f"  {row.load_ff:8g} {row.transient_mv:9.3f} {row.table_mv:9.3f} {row.difference_mv:+9.3f}")
    return lines
