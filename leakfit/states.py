from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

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
    table: object


@dataclass
class StateBlock:
    base: object
    groups: list
    rest_farads: np.ndarray
    rest_supply: np.ndarray

    def rest_capacitance(self, v):
        return float(capacitance.interpolate(self.base.grid, self.rest_farads, v))

    def rest_supply_charge(self, v):
        return solver._charge(self.base.grid, self.rest_supply, v)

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
        rest_farads = rest_farads - group.count * solver._on_grid(table, table.c, base.grid)
        rest_supply = rest_supply - group.count * solver._on_grid(table, table.cvdd, base.grid)
        groups.append(StateGroup(group.cell, group.vector, group.count, tables, group.model, group.supply, table))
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
