from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm
from scipy.optimize import brentq

from . import capacitance, slow, solver
from .footer import EDGE_START

# FINE INTEGRATION
# The block with a state per slow cell vector, integrated by Radau on the
# tables themselves. Voltages are held to ATOL_V and charges to ATOL_Q.
RTOL = 1e-8
ATOL_V = 1e-8
ATOL_Q = 1e-22
FIRST_STEP = 1e-13


class StateError(ValueError):
    pass


# BLOCK WITH STATES
# The merged block of the step-solver, with the groups that hold a slow
# state taken out of its quasi-static currents, capacitance and supply
# column and put back through their (V, x) tables. Each group's instances
# share one state. A 1 pin's charge stays booked from the quasi-static
# tables, since the held AC runs do not read the 1 pins apart.

@dataclass
class StateGroup:
    cell: str
    vector: str
    count: int
    tables: object
    model: object
    supply: object


@dataclass
class StateBlock:
    base: object
    groups: list
    rest_farads: np.ndarray
    rest_supply: np.ndarray

    def rest_capacitance(self, v):
        return float(capacitance.interpolate(self.base.grid, self.rest_farads, v))

    def rest_supply_charge(self, v):
        return solver.column_charge(self.base.grid, self.rest_supply, v)

    def quasi_static_current(self, v):
        return float(self.base.cells_current(v)) - sum(g.count * float(g.model.current(v)) for g in self.groups)

    def quasi_static_supply(self, v):
        return float(self.base.supply_current(v)) - sum(g.count * float(g.supply.current(v)) for g in self.groups)

    def supply_at_zero(self):
        return self.quasi_static_supply(0.0) + sum(
            g.count * g.tables.currents["supply"].at(0.0, g.tables.x_eq(0.0)) for g in self.groups)

    def rates(self, t, y):
        """dV/dt and each dx/dt, with the supply current and the rate of the
        states' stored supply charge."""
        v = float(y[0])
        size = len(self.groups) + 1
        mass = np.zeros((size, size))
        force = np.zeros(size)
        mass[0, 0] = self.rest_capacitance(v)
        force[0] = self.quasi_static_current(v) - float(self.base.footer_current(v))
        supply = self.quasi_static_supply(v)
        for index, group in enumerate(self.groups, 1):
            x = float(y[index])
            caps, currents = group.tables.capacitances, group.tables.currents
            mass[0, 0] += group.count * caps["c_vv"].at(v, x) * capacitance.FEMTO
            mass[0, index] = group.count * caps["c_vx"].at(v, x) * capacitance.FEMTO
            mass[index, 0] = caps["c_xv"].at(v, x) * capacitance.FEMTO
            mass[index, index] = caps["c_xx"].at(v, x) * capacitance.FEMTO
            force[0] += group.count * currents["pin"].at(v, x)
            force[index] = currents["node"].at(v, x)
            supply += group.count * currents["supply"].at(v, x)
        change = np.linalg.solve(mass, force)
        stored = sum(group.count * (group.tables.capacitances["c_supplyv"].at(v, float(y[index])) * change[0]
                                    + group.tables.capacitances["c_supplyx"].at(v, float(y[index])) * change[index])
                     for index, group in enumerate(self.groups, 1)) * capacitance.FEMTO
        return np.concatenate([change, [supply, stored]])


def state_block(base, library, states):
    """The block with states from its quasi-static model, the library and the
    built states by (cell, vector)."""
    groups = []
    rest_farads = np.array(base.farads, dtype=float)
    rest_supply = np.array(base.supply_farads, dtype=float)
    for group in base.groups:
        tables = states.get((group.cell, group.vector))
        if tables is None:
            continue
        table = library.tables[group.cell][group.vector]
        rest_farads = rest_farads - group.count * solver.on_grid(table, table.c, base.grid)
        rest_supply = rest_supply - group.count * solver.on_grid(table, table.cvdd, base.grid)
        groups.append(StateGroup(group.cell, group.vector, group.count, tables, group.model, group.supply))
    return StateBlock(base, groups, rest_farads, rest_supply)


# START
# Each state starts at its equilibrium at VVG = 0 before the edge and is
# carried through the edge along the edge network's VVG, to the first sample.

@dataclass
class Start:
    y: np.ndarray
    edge_supply_dc: float


def start(block, wave, v0, first):
    times, levels = (np.asarray(a, dtype=float) for a in wave)
    kept = times <= first
    at = np.append(times[kept], first)
    path_levels = np.append(levels[kept], v0)
    y = [v0]
    stored, delivered = 0.0, 0.0
    for group in block.groups:
        path = slow.carry(group.tables, at, path_levels)
        y.append(float(path["x"][-1]))
        stored += group.count * float(path["supply_stored"][-1])
        delivered += group.count * float(path["supply_dc"][-1])

    # The quasi-static groups' supply current across the edge is taken as the
    # mean of its ends, as the one-state solver does.
    rest = (first - EDGE_START) * (block.quasi_static_supply(0.0) + block.quasi_static_supply(v0)) / 2
    return Start(np.array(y + [0.0, stored]), delivered + rest)


# SOLUTION

@dataclass
class StateSolution:
    times: np.ndarray
    vvg: np.ndarray
    states: np.ndarray
    supply_dc: np.ndarray
    supply_stored: np.ndarray
    block: object = field(repr=False)
    vdd: float = 0.0

    def energy_saved(self, t):
        """Es(t) in J, as the one-state form with the states' supply current
        and stored supply charge."""
        index = int(np.argmin(np.abs(self.times - t)))
        if abs(self.times[index] - t) > 1e-15 * max(1.0, t) + 1e-18:
            raise StateError(f"Es asked at {t:.3g} s, which the solution did not keep")
        stored = self.block.rest_supply_charge(float(self.vvg[index])) + self.supply_stored[index]
        return self.vdd * (self.block.supply_at_zero() * (t - EDGE_START) - self.supply_dc[index] - stored)


def integrate(block, begun, first, times, vdd):
    times = np.asarray(times, dtype=float)
    size = len(block.groups) + 1
    tolerance = [ATOL_V] * size + [ATOL_Q, ATOL_Q]
    found = solve_ivp(block.rates, (first, float(times[-1])), begun.y, method="Radau", t_eval=times, rtol=RTOL,
                      atol=tolerance, first_step=FIRST_STEP)
    if not found.success:
        raise StateError(f"the block with states did not integrate: {found.message}")
    return StateSolution(times, found.y[0], found.y[1:size], found.y[size] + begun.edge_supply_dc, found.y[size + 1],
                         block, vdd)


# REGION SOLVER
# VVG's rise from V0 to V_stop in uniform regions, as in the one-state
# solver. In each region the system M dy/dt = f(y) is made linear about a
# point, M fixed and f by its slopes, and the region's solution is the
# matrix exponential of the augmented system, the supply's two charges
# riding along. The time VVG leaves the region is a bracketed root. The
# first pass takes the states at the region's entry; a second pass takes
# them halfway through. The last region is made linear about the steady
# state, so that it ends there.
SLOPE_VOLTS = 1e-4
LEAVE_TRIES = 200
LEAVE_GROWTH = 2.0


def equilibrium(block, v):
    """Each state's equilibrium at VVG = v, from its free sweep."""
    return [group.tables.x_eq(v) for group in block.groups]


def steady(block, v0):
    """V_stop with every state at its equilibrium: the first root of the net
    current above V0, or the top of the range where it stays positive."""
    def net(v):
        y = np.array([v] + equilibrium(block, v))
        return float(block.rates(0.0, y)[0])

    # The states' tables end a margin above the range the block visits, and
    # the scan stops there.
    top = min([block.base.top] + [min(g.tables.currents["pin"].vvg[-1], g.tables.capacitances["c_vv"].vvg[-1])
                                  for g in block.groups]) - solver.SCAN_STEP
    points = np.append(np.arange(v0, top, solver.SCAN_STEP), top)
    for index, point in enumerate(points):
        if index and net(float(point)) <= 0:
            return float(brentq(net, points[index - 1], point, xtol=solver.ROOT_TOLERANCE)), True
    return float(top), False


def linear_system(block, point):
    """B and b of w' = B w + b about a point, w = (V, x..., supply charge
    from the DC current, stored supply charge of the states)."""
    size = len(block.groups) + 1
    base = block.rates(0.0, point)
    slopes = np.zeros((size + 2, size))
    for column in range(size):
        step = np.zeros(size)
        step[column] = SLOPE_VOLTS
        slopes[:, column] = (block.rates(0.0, point + step) - block.rates(0.0, point - step)) / (2 * SLOPE_VOLTS)
    whole = np.zeros((size + 3, size + 3))
    whole[:size + 2, :size] = slopes
    whole[:size + 2, size + 2] = base - slopes @ point
    return whole


def advance(whole, w, elapsed):
    return (expm(whole * elapsed) @ np.append(w, 1.0))[:-1]


def leave_time(whole, w, v_high, longest):
    """First time the region's VVG reaches v_high, or None within longest."""
    rate = (whole @ np.append(w, 1.0))[0]
    guess = (v_high - w[0]) / rate if rate > 0 else longest
    low, high = 0.0, min(max(guess, 1e-15), longest)
    for _ in range(LEAVE_TRIES):
        if advance(whole, w, high)[0] >= v_high:
            return brentq(lambda t: advance(whole, w, t)[0] - v_high, low, high, xtol=1e-18, rtol=1e-12)
        if high >= longest:
            return None
        low, high = high, min(high * LEAVE_GROWTH, longest)
    return None


@dataclass
class RegionSolution:
    count: int
    v_stop: float
    rooted: bool
    starts: list
    states: list
    systems: list
    block: object = field(repr=False)
    vdd: float = 0.0
    edge_supply_dc: float = 0.0

    def state_at(self, t):
        index = max(0, int(np.searchsorted(self.starts, t, side="right")) - 1)
        return advance(self.systems[index], self.states[index], t - self.starts[index])

    def vvg(self, times):
        return np.array([self.state_at(float(t))[0] for t in times])

    def energy_saved(self, t):
        w = self.state_at(t)
        size = len(self.block.groups) + 1
        stored = self.block.rest_supply_charge(float(w[0])) + w[size + 1]
        return self.vdd * (self.block.supply_at_zero() * (t - EDGE_START) - (w[size] + self.edge_supply_dc) - stored)


def solve_regions(block, begun, first, count, longest, vdd):
    """The region solver from the start, with count uniform regions."""
    size = len(block.groups) + 1
    v0 = float(begun.y[0])
    v_stop, rooted = steady(block, v0)
    edges = np.linspace(v0, v_stop, count + 1)
    w = np.array(begun.y, dtype=float)
    starts, states, systems = [], [], []
    t = float(first)
    for index, (v_low, v_high) in enumerate(zip(edges, edges[1:])):
        last = index == count - 1
        if last:
            point = np.array([v_stop] + equilibrium(block, v_stop))
            system = linear_system(block, point)
        else:
            point = np.array([(v_low + v_high) / 2] + list(w[1:size]))
            system = linear_system(block, point)
            halfway = leave_time(system, w, (v_low + v_high) / 2, longest)
            if halfway is not None:
                point = np.array([(v_low + v_high) / 2] + list(advance(system, w, halfway)[1:size]))
                system = linear_system(block, point)
        starts.append(t)
        states.append(w.copy())
        systems.append(system)
        if last:
            break
        spent = leave_time(system, w, v_high, longest)
        if spent is None:
            break
        w = advance(system, w, spent)
        w[0] = v_high
        t += spent
    return RegionSolution(count, v_stop, rooted, starts, states, systems, block, vdd, begun.edge_supply_dc)


@dataclass
class WrittenRegions:
    solution: RegionSolution
    gap_mv: float
    counts: list
    within: bool


def written(block, begun, first, times, fine, vdd):
    """Regions doubled from the paper's 18 until the samples stand within
    the one-state solver's gap of the fine integration."""
    count = solver.PAPER_COUNT
    tried = []
    longest = float(times[-1]) * 10
    while True:
        found = solve_regions(block, begun, first, count, longest, vdd)
        gap = float(np.max(np.abs(found.vvg(times) - fine))) * 1e3
        tried.append((count, gap))
        if gap <= solver.GAP_LIMIT_MV or count >= solver.LARGEST_COUNT:
            return WrittenRegions(found, gap, tried, gap <= solver.GAP_LIMIT_MV)
        count *= 2
