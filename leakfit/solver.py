import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import capacitance, composition
from .footer import EDGE_START

# REGIONS
# Each region's currents are straight lines fitted on LINE_POINTS equally
# spaced points. The written solver doubles the paper's 18 uniform regions
# until its samples stand within GAP_LIMIT_MV of a fine integration of the
# same tables, at most LARGEST_COUNT regions.
PAPER_COUNT = 18
LINE_POINTS = 9
GAP_LIMIT_MV = 0.5
LARGEST_COUNT = 18 * 2 ** 7

# The steady VVG is the first root of the net current above V0, bracketed on
# a grid of SCAN_STEP and refined by brentq to ROOT_TOLERANCE.
SCAN_STEP = 1e-3
ROOT_TOLERANCE = 1e-9

# FINE INTEGRATION
# The reference of the region solver is C(V) dV/dt = I(V) on the tables
# themselves, integrated as t(V), the integral of C/I, on FINE_POINTS points.
# Towards a root the points are spaced evenly in ln(V_stop - V), where the
# integrand stays smooth, down to CLOSEST_V below the root.
FINE_POINTS = 200001
CLOSEST_V = 1e-9

# A series this short stands in for expm1(x)/x and its integral where x is
# so small that the closed forms lose their digits.
SERIES_BELOW = 1e-6


class SolverError(ValueError):
    pass


# BLOCK MODEL
# Instances with the same cell and vector are merged into one group
# (equation 14). The block's capacitance and its supply column are summed on
# the union of the tables' grids, where the sum is exactly piecewise linear.

@dataclass
class Group:
    cell: str
    vector: str
    count: int
    model: object
    supply: object


@dataclass
class BlockModel:
    name: str
    vdd: float
    top: float
    groups: list
    footer: object
    grid: np.ndarray
    farads: np.ndarray
    supply_farads: np.ndarray

    def cells_current(self, v):
        return sum(g.count * g.model.current(v) for g in self.groups)

    def supply_current(self, v):
        return sum(g.count * g.supply.current(v) for g in self.groups)

    def footer_current(self, v):
        return self.footer.current(v)

    def net_current(self, v):
        return self.cells_current(v) - self.footer_current(v)

    def capacitance(self, v):
        return capacitance.interpolate(self.grid, self.farads, v)

    def charge(self, v):
        return column_charge(self.grid, self.farads, v)

    def supply_charge(self, v):
        return column_charge(self.grid, self.supply_farads, v)


def column_charge(grid, values, v):
    """Integral of a piecewise-linear column from 0 to v, in coulombs."""
    running = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])

    def integral(point):
        here = capacitance.interpolate(grid, values, point)
        index = np.clip(np.searchsorted(grid, point, side="right") - 1, 0, len(grid) - 2)
        return running[index] + (point - grid[index]) * (values[index] + here) / 2

    found = integral(np.asarray(v, dtype=float)) - integral(0.0)
    return float(found) if np.ndim(found) == 0 else found


def on_grid(table, column, grid):
    return capacitance.interpolate(table.vvg, column, grid) * capacitance.FEMTO


def block_model(case, cells, vector, models, supplies, tables, footer, drain, vdd, top):
    """The merged block at one input vector. models, supplies and tables
    hold each cell's pin current model, supply current model and capacitance
    table by cell and vector; footer is the footer's current model and drain
    its capacitance table."""
    per_instance = composition.instance_vectors(case, cells, vector)
    missing = sorted({f"{i.cell} {per_instance[i.name]}" for i in case.instances
                      if any(per_instance[i.name] not in found.get(i.cell, {})
                             for found in (models, supplies, tables))})
    if missing:
        raise composition.CaseError(f"block {case.name} at {vector}: no current model or capacitance table for "
                                    f"{', '.join(missing)}")
    counts = {}
    for instance in case.instances:
        key = (instance.cell, per_instance[instance.name])
        counts[key] = counts.get(key, 0) + 1
    groups = [Group(cell, cell_vector, count, models[cell][cell_vector], supplies[cell][cell_vector])
              for (cell, cell_vector), count in sorted(counts.items())]

    used = [tables[cell][cell_vector] for cell, cell_vector in counts] + [drain]
    low = max(t.v_lo for t in used)
    high = min(t.v_hi for t in used)
    grid = np.unique(np.concatenate([np.asarray(t.vvg)[(np.asarray(t.vvg) >= low) & (np.asarray(t.vvg) <= high)]
                                     for t in used]))

    # A 1 pin's charge comes from whatever drives its net: VDD through a
    # gated cell's PMOS, or one of the block's own input sources, which the
    # supply never delivers.
    farads = on_grid(drain, drain.c, grid)
    supply = np.zeros_like(grid)
    for instance in case.instances:
        table = tables[instance.cell][per_instance[instance.name]]
        farads = farads + on_grid(table, table.c, grid)
        supply = supply + on_grid(table, table.cvdd, grid)
        cell = cells[instance.cell]
        for pin, level in zip(cell.inputs, per_instance[instance.name]):
            if level == "1" and instance.pins[pin] not in case.inputs:
                supply = supply + on_grid(table, table.pins[pin], grid)
    return BlockModel(case.name, vdd, top, groups, footer, grid, farads, supply)


# STEADY VVG

def steady(model, v0):
    """V_stop and whether it is a root of the net current. Where the net
    current stays positive up to the top of the range, V_stop is the top."""
    if not model.grid[0] <= v0 < model.top:
        raise SolverError(f"V0 {v0:+.4f} V lies outside the block's tables, {model.grid[0]:+.3f} to "
                          f"{model.top:+.3f} V")
    points = np.append(np.arange(v0, model.top, SCAN_STEP), model.top)
    net = model.net_current(points)
    if not net[0] > 0:
        raise SolverError(f"block {model.name}: the net current at V0 {v0:+.4f} V is {net[0]:.3g} A, not charging")
    falls = np.flatnonzero(net <= 0)
    if len(falls) == 0:
        return float(model.top), False
    index = int(falls[0])
    if net[index] == 0:
        return float(points[index]), True
    return float(brentq(model.net_current, points[index - 1], points[index], xtol=ROOT_TOLERANCE)), True


# REGION LINES

@dataclass
class Region:
    v_lo: float
    v_hi: float
    slope: float
    offset: float
    supply_slope: float
    supply_offset: float
    farads: float
    start: float = 0.0
    entry: float = 0.0
    end: float = math.inf
    stuck: bool = False

    def rate(self, v):
        return self.slope * v + self.offset


def line(points, values):
    """Least-squares slope and offset."""
    slope, offset = np.polyfit(points, values, 1)
    return float(slope), float(offset)


def region_lines(model, v_lo, v_hi, v_stop, pinned):
    points = np.linspace(v_lo, v_hi, LINE_POINTS)
    cells_slope, cells_offset = line(points, model.cells_current(points))
    footer_slope, footer_offset = line(points, model.footer_current(points))
    supply_slope, supply_offset = line(points, model.supply_current(points))
    slope, offset = cells_slope - footer_slope, cells_offset - footer_offset
    if pinned:
        # The last line passes through zero at V_stop: a free line puts its
        # root about 10 mV from the true one.
        shift = points - v_stop
        slope = float(np.dot(shift, model.net_current(points)) / np.dot(shift, shift))
        offset = -slope * v_stop
    return slope, offset, supply_slope, supply_offset


def region_capacitance(model, v_lo, v_hi):
    """C_r, the block's charge across the region over its width, in F."""
    return (model.charge(v_hi) - model.charge(v_lo)) / (v_hi - v_lo)


def regions(model, v0, v_stop, count, pinned=True):
    edges = np.linspace(v0, v_stop, count + 1)
    found = []
    for index, (v_lo, v_hi) in enumerate(zip(edges, edges[1:])):
        slope, offset, supply_slope, supply_offset = region_lines(model, v_lo, v_hi, v_stop,
                                                                  pinned and index == count - 1)
        found.append(Region(float(v_lo), float(v_hi), slope, offset, supply_slope, supply_offset,
                            region_capacitance(model, v_lo, v_hi)))
    return found


# CLOSED FORM
# Inside region r, C_r dV/dt = S_r V + T_r from V_r at t_r, so
# V = V_r + g/S_r * expm1(S_r (t - t_r) / C_r) with g = S_r V_r + T_r, and VVG
# leaves the region at t_r + C_r/S_r * log1p(S_r (V_r+1 - V_r) / g).

def _growth(x):
    """expm1(x)/x."""
    return 1.0 + x / 2 + x * x / 6 if abs(x) < SERIES_BELOW else math.expm1(x) / x


def _growth_integral(x):
    """(expm1(x) - x)/x**2, the integral of _growth."""
    return 0.5 + x / 6 + x * x / 24 if abs(x) < SERIES_BELOW else (math.expm1(x) - x) / (x * x)


def rise(region, elapsed):
    """VVG after elapsed seconds in the region."""
    if region.stuck:
        return region.entry
    x = region.slope * elapsed / region.farads
    return region.entry + region.rate(region.entry) * elapsed / region.farads * _growth(x)


def rise_integral(region, elapsed):
    """Integral of VVG over the first elapsed seconds in the region, V*s."""
    if region.stuck:
        return region.entry * elapsed
    x = region.slope * elapsed / region.farads
    return (region.entry * elapsed
            + region.rate(region.entry) * elapsed * elapsed / region.farads * _growth_integral(x))


def crossing(region):
    """Seconds from entry to the region's upper end, or inf where the line
    holds VVG inside the region."""
    g = region.rate(region.entry)
    width = region.v_hi - region.entry
    if g <= 0:
        return math.inf
    if region.slope == 0:
        return region.farads * width / g
    ratio = region.slope * width / g
    if ratio <= -1:
        return math.inf
    return region.farads * math.log1p(ratio) / region.slope


@dataclass
class Trajectory:
    v0: float
    start: float
    v_stop: float
    rooted: bool
    regions: list
    supply_at_zero: float
    supply_at_start: float
    vdd: float
    planned: int
    model: object = field(repr=False)

    @property
    def count(self):
        return len(self.regions)

    def _region(self, t):
        if t < self.start:
            raise SolverError(f"VVG asked at {t:.3g} s, before the solver's start at {self.start:.3g} s")
        for region in self.regions:
            if t < region.end:
                return region
        return self.regions[-1]

    def vvg(self, times):
        values = [rise(r, t - r.start) for t in np.atleast_1d(times) for r in [self._region(t)]]
        return np.array(values) if np.ndim(times) else values[0]

    def supply_delivered(self, t):
        """Charge the supply delivered to the cells' leakage from the start
        to t, from the regions' supply lines."""
        total = 0.0
        for region in self.regions:
            if t <= region.start:
                break
            elapsed = min(t, region.end) - region.start
            total += region.supply_slope * rise_integral(region, elapsed) + region.supply_offset * elapsed
        return total

    def energy_saved(self, t):
        """Es(t) in J. The block is ungated until the SLEEP edge, so Icircuit(0)
        and the supply current cancel there. Across the edge, up to the first
        sample, the supply current is taken as the mean of its ends."""
        edge = (self.start - EDGE_START) * (self.supply_at_zero + self.supply_at_start) / 2
        drawn = edge + self.supply_delivered(t)
        stored = self.model.supply_charge(float(self.vvg(t)))
        return self.vdd * (self.supply_at_zero * (t - EDGE_START) - drawn - stored)

    def energy_saved_paper(self, t):
        """The paper's equation 21: VDD*Icircuit*t less VDD times the charge
        on the virtual ground, a footer that does not leak."""
        return self.vdd * (self.supply_at_zero * (t - EDGE_START) - self.model.charge(float(self.vvg(t))))


def solve(model, v0, start, count, v_stop=None, pinned=True):
    """The step-solver from V0 at start (s) with count uniform regions. The
    paper's form leaves the last line free (pinned False)."""
    rooted = True
    if v_stop is None:
        v_stop, rooted = steady(model, v0)
    found = regions(model, v0, v_stop, count, pinned)
    time_point, level = float(start), float(v0)
    for index, region in enumerate(found):
        region.start, region.entry = time_point, level
        if region.rate(level) <= 0:
            region.stuck = True
        spent = math.inf if index == len(found) - 1 else crossing(region)
        region.end = time_point + spent
        if not math.isfinite(spent):
            found = found[:index + 1]
            break
        time_point, level = region.end, region.v_hi
    return Trajectory(float(v0), float(start), float(v_stop), rooted, found, float(model.supply_current(0.0)),
                      float(model.supply_current(v0)), model.vdd, count, model)


# FINE INTEGRATION

def integrate(model, v0, start, times, v_stop=None, rooted=True):
    """VVG at times from C(V) dV/dt = I(V) on the tables themselves. Where
    V_stop is not a root VVG reaches the top of the range and stays there."""
    times = np.asarray(times, dtype=float)
    if np.any(times < start) or np.any(np.diff(times) <= 0):
        raise SolverError("integration times must increase and start at or after the solver's start")
    if v_stop is None:
        v_stop, rooted = steady(model, v0)
    if rooted:
        depth = np.linspace(math.log(v_stop - v0), math.log(CLOSEST_V), FINE_POINTS)
        levels = v_stop - np.exp(depth)
        integrand = model.capacitance(levels) * (v_stop - levels) / model.net_current(levels)
        steps = -np.diff(depth)
    else:
        levels = np.linspace(v0, v_stop, FINE_POINTS)
        integrand = model.capacitance(levels) / model.net_current(levels)
        steps = np.diff(levels)
    if not (np.all(np.isfinite(integrand)) and np.all(integrand > 0)):
        raise SolverError(f"block {model.name}: the net current does not stay positive from V0 {v0:+.4f} V to "
                          f"V_stop {v_stop:+.4f} V")
    elapsed = np.concatenate([[0.0], np.cumsum(steps * (integrand[1:] + integrand[:-1]) / 2)])
    return np.interp(times, start + elapsed, levels)


# WRITTEN SOLVER

@dataclass
class Solution:
    trajectory: Trajectory
    gap_mv: float
    counts: list
    within: bool
    fine: np.ndarray = field(repr=False)

    @property
    def count(self):
        return self.trajectory.count


def written(model, v0, start, times):
    """The solver with as many regions as hold its samples within
    GAP_LIMIT_MV of the fine integration, doubling from the paper's 18."""
    v_stop, rooted = steady(model, v0)
    fine = integrate(model, v0, start, times, v_stop, rooted)
    tried = []
    count = PAPER_COUNT
    while True:
        trajectory = solve(model, v0, start, count, v_stop)
        trajectory.rooted = rooted
        gap = float(np.max(np.abs(trajectory.vvg(times) - fine))) * 1e3
        tried.append((count, gap))
        if gap <= GAP_LIMIT_MV or count >= LARGEST_COUNT:
            return Solution(trajectory, gap, tried, gap <= GAP_LIMIT_MV, fine)
        count *= 2
