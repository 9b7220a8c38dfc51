import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import nnls

from . import capacitance, cells, composition
from .cache import simulate_analyses
from .capacitance import FOOTER_LENGTH
from .devices import DECKS, LOWEST_VVG
from .footer import EDGE_END, EDGE_START, READ_TIME as FIRST_SAMPLE
from .ngspice import Transient

# EDGE CHARACTERISATION
# VVG falls from 0 to -depth in 100 ps, as at the SLEEP edge, and holds. The
# charge into the VGND pin, with the DC current of the cell's model taken off,
# is fitted by a capacitance that follows at once and one that follows through
# a resistance. Each 0 pin's charge is kept apart as a capacitance, because in
# a block that charge comes through the pin's driver and not from VVG itself.
DEPTHS = (0.1, 0.3)
EDGE_STOP = 3e-9
EDGE_STEP = 1e-12
FIT_POINTS = 201
TAU_GRID = np.geomspace(1e-12, 1e-9, 80)

# The cells' capacitance deck reads DC points at abstol 1e-18. At that setting
# a 100 ps edge stopped at start-up, so the edge runs take 1e-16.
ABSTOL = 1e-16

# NETWORK SOLVE
# The block's reduced network beside its footer, run half a nanosecond past
# the first sample, at ngspice's default chgtol as the footer-alone decks.
SOLVE_STOP = 2.5e-9
SOLVE_STEP = 1e-12
SOLVE_ABSTOL = 1e-14
LEAK_DEGREE = 10
LEAK_POINTS = 201
LEAK_TOP = 0.05
LEAK_SHARE = 0.01
START_LIMIT_MV = 10.0


def wave(times, depth):
    return np.interp(times, [0.0, EDGE_START, EDGE_END, EDGE_STOP], [0.0, 0.0, -depth, -depth])


def lagged(tau, times, depth):
    """The voltage of a node that follows the edge through a time constant
    tau, by implicit Euler on a 1 ps grid, read at times."""
    grid = np.arange(0.0, EDGE_STOP + EDGE_STEP / 2, EDGE_STEP)
    driven = wave(grid, depth)
    node = np.empty_like(grid)
    share = EDGE_STEP / tau
    value = 0.0
    for index, target in enumerate(driven):
        if index:
            value = (value + share * target) / (1.0 + share)
        node[index] = value
    return np.interp(times, grid, node)


@dataclass(frozen=True)
class EdgeFit:
    vector: str
    depth: float
    fast: float
    branch: float
    tau: float
    pins: dict = field(default_factory=dict)
    error_fc: float = 0.0


def fit_charge(times, charge, depth):
    """Fast and branch capacitances in F and the branch's time constant that
    best give the charge (C) at times, both capacitances at least 0."""
    times = np.asarray(times, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if not (np.all(np.isfinite(charge)) and len(charge) == len(times) and len(times) > 3):
        raise ValueError("edge charge must be finite, one value a time point")
    best = None
    for tau in TAU_GRID:
        columns = np.vstack([wave(times, depth), lagged(tau, times, depth)]).T
        found, _ = nnls(-columns * 1e15, -charge * 1e15)
        miss = float(np.max(np.abs(columns @ found - charge)))
        if best is None or miss < best[0]:
            best = (miss, float(tau), found)
    miss, tau, (fast, branch) = best
    return float(fast), float(branch), tau, miss


def edge_runs(corner, header, netlist, cell, folder, cache, vector_list):
    deck = capacitance.cell_deck(corner, header, netlist, cell).replace(
        f"abstol={capacitance.ABSTOL:g}", f"abstol={ABSTOL:g}")
    if f"abstol={ABSTOL:g}" not in deck:
        raise ValueError("the capacitance deck no longer sets abstol where the edge runs expect it")
    runs = []
    for vector in vector_list:
        alters = cells.vector_alters(cell, vector, corner.vdd)
        for depth in DEPTHS:
            shape = (f"alter @vvg[pwl] = [ 0 0 {EDGE_START:.12g} 0 {EDGE_END:.12g} {-depth:.12g} "
                     f"{EDGE_STOP:.12g} {-depth:.12g} ]")
            runs.append(Transient(EDGE_STOP, EDGE_STEP, int(2 * EDGE_STOP / EDGE_STEP), alters=alters + [shape]))
    return simulate_analyses(deck, Path(folder) / f"{cell.short_name}_edge.sp", runs, capacitance.saves(cell.inputs),
                             cache)


def running_charge(time_points, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time_points))])


def characterise(corner, header, netlist, cell, folder, cache, vector_list, models):
    """Edge fits of each vector at each depth. models gives each vector's
    characterised current, whose DC share the fit takes off."""
    results = edge_runs(corner, header, netlist, cell, folder, cache, vector_list)
    fit_times = np.linspace(EDGE_START, EDGE_STOP, FIT_POINTS)
    found = {}
    for index, vector in enumerate(vector_list):
        model = models[vector]
        for step, depth in enumerate(DEPTHS):
            run = results[index * len(DEPTHS) + step]
            times, vvg = run["time"], run[capacitance.VVG_VOLTAGE]
            dc = model.current(np.clip(vvg, model.v_lo, model.v_hi))
            charge = running_charge(times, run[capacitance.GROUND_CURRENT] + dc)
            fast, branch, tau, miss = fit_charge(fit_times, np.interp(fit_times, times, charge), depth)
            pins = {}
            for pin, level in zip(cell.inputs, vector):
                if level == "0":
                    pin_charge = running_charge(times, run[capacitance.pin_current(pin)])
                    pins[pin] = float(pin_charge[-1]) / -depth
            found.setdefault(vector, {})[depth] = EdgeFit(vector, depth, fast, branch, tau, pins, miss * 1e15)
    return found


def at_depth(fits, depth):
    """A vector's fit at depth, linear between the characterised depths and
    held at the end ones beyond them."""
    depths = sorted(fits)
    low, high = depths[0], depths[-1]
    share = min(max((depth - low) / (high - low), 0.0), 1.0)
    a, b = fits[low], fits[high]
    mix = lambda x, y: (1 - share) * x + share * y
    return EdgeFit(a.vector, depth, mix(a.fast, b.fast), mix(a.branch, b.branch), mix(a.tau, b.tau),
                   {p: mix(a.pins[p], b.pins[p]) for p in a.pins}, max(a.error_fc, b.error_fc))


# BLOCK NETWORK
# Each instance puts its fast capacitance on VVG and its branch on a node of
# its own behind a resistance. A 0 pin's capacitance sits on its driver's
# branch node, which stands for the driver's output that holds the net low.
# The cells' DC current enters as a polynomial in VVG.

@dataclass
class Network:
    fast: float
    branches: list
    leak: list
    depth: float


def network(case, found_cells, vector, fits, models, depth):
    per_instance = composition.instance_vectors(case, found_cells, vector)
    missing = sorted({f"{i.cell} {per_instance[i.name]}" for i in case.instances
                      if per_instance[i.name] not in fits.get(i.cell, {})})
    if missing:
        raise composition.CaseError(f"block {case.name} at {vector}: {', '.join(missing)} "
                                    f"{'is' if len(missing) == 1 else 'are'} off the edge network's table")
    drivers = {}
    for instance in case.instances:
        for pin in found_cells[instance.cell].outputs:
            drivers[instance.pins[pin]] = instance.name
    chosen = {i.name: at_depth(fits[i.cell][per_instance[i.name]], depth) for i in case.instances}
    loads = {name: fit.branch for name, fit in chosen.items()}
    for instance in case.instances:
        for pin, value in chosen[instance.name].pins.items():
            loads[drivers[instance.pins[pin]]] += value
    branches = [(name, chosen[name].tau / chosen[name].branch, loads[name]) for name in sorted(loads)
                if chosen[name].branch > 0]
    orphans = [name for name in loads if chosen[name].branch <= 0 and loads[name] > 0]
    if orphans:
        raise ValueError(f"block {case.name} at {vector}: {', '.join(orphans)} drive 0 pins but have no branch")

    grid = np.linspace(LOWEST_VVG, LEAK_TOP, LEAK_POINTS)
    total = np.zeros_like(grid)
    for instance in case.instances:
        total += models[instance.cell][per_instance[instance.name]].current(grid)
    leak = np.polyfit(grid, total, LEAK_DEGREE)
    miss = float(np.max(np.abs(np.polyval(leak, grid) - total)))
    scale = float(np.max(np.abs(total)))
    if not (scale > 0 and miss <= LEAK_SHARE * scale):
        raise ValueError(f"block {case.name} at {vector}: the cells' current misses its polynomial by "
                         f"{miss:.3g} A of {scale:.3g} A, more than {LEAK_SHARE:.0%}")
    fast = sum(fit.fast for fit in chosen.values())
    return Network(fast, branches, [float(c) for c in leak], depth)


def horner(coefficients, node):
    text = f"({coefficients[0]:.12e})"
    for value in coefficients[1:]:
        text = f"({value:.12e})+v({node})*({text})"
    return text


def network_deck(found, corner, header, width):
    lines = []
    for name, resistance, load in found.branches:
        lines.append(f"r_{name} vgnd s_{name} {resistance:.9e}")
        lines.append(f"c_{name} s_{name} 0 {load:.9e}")
    template = Template((DECKS / "edge.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}",
                               edge_start=f"{EDGE_START:g}", edge_end=f"{EDGE_END:g}", width=f"{width:g}",
                               length=f"{FOOTER_LENGTH:g}", abstol=f"{SOLVE_ABSTOL:g}", fast=f"{found.fast:.9e}",
                               leak=horner(found.leak, "vgnd"), branches="\n".join(lines))


# START
# The network is solved at the depth of the deeper characterised edge, and
# once more with each fit taken at the depth that first solve reached.

@dataclass
class Start:
    v0: float
    edge_minimum: float
    edge_time: float
    depth: float
    seconds: float
    wave: tuple = field(default=None, repr=False, compare=False)


def solve(found, corner, header, width, path, cache):
    deck = network_deck(found, corner, header, width)
    (run,) = simulate_analyses(deck, path, [Transient(SOLVE_STOP, SOLVE_STEP, int(2 * SOLVE_STOP / SOLVE_STEP))],
                               ["v(vgnd)"], cache)
    times, vvg = run["time"], run["v(vgnd)"]
    lowest = int(np.argmin(vvg))
    return (float(np.interp(FIRST_SAMPLE, times, vvg)), float(vvg[lowest]), float(times[lowest]),
            float(run["seconds"]), (times, vvg))


def start(case, found_cells, corner, header, width, vector, fits, models, folder, cache, name):
    """V0 and the edge minimum of one block, footer size and vector. Its
    seconds are the two solves' own wall time, which the cache keeps."""
    depth = max(DEPTHS)
    seconds = 0.0
    for attempt in range(2):
        found = network(case, found_cells, vector, fits, models, depth)
        path = Path(folder) / f"{case.name}_{name}_{vector}_edge_{attempt}.sp"
        v0, minimum, when, spent, wave = solve(found, corner, header, width, path, cache)
        seconds += spent
        depth = -v0
    if not (math.isfinite(v0) and v0 >= LOWEST_VVG):
        raise ValueError(f"block {case.name} {name} {vector} at {corner.name}: V0 {v0:+.4f} V lies below the "
                         f"lowest VVG {LOWEST_VVG:g} V")
    return Start(v0, minimum, when, found.depth, seconds, wave)
