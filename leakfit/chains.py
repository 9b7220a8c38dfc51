import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import stacks
from .cache import simulate
from .cells import fine_grid
from .devices import DECKS, LIMIT_PCT
from .netlist import PREFIX
from .ngspice import NgspiceError, Sweep

LENGTHS = (1, 2, 3, 4)
CHECK_STEP = 0.025

# The fold carries one channel current down the chain. Where the inner nodes'
# junctions take more than this share of it, ngspice's top and bottom devices
# carry different currents and there is no single current to compare; such
# points are counted and left to the structural level, which adds junctions.
JUNCTION_SHARE = 0.01


def mid_grid(corner):
    """VVG points 12.5 mV off a 25 mV grid, across the cells' range; no device fit reads them."""
    grid = fine_grid(corner)
    return np.arange(grid[0] + CHECK_STEP / 2, grid[-1], CHECK_STEP)


def _instance(geometry, length, index):
    return f"xs_{geometry.flavour}_{length}_{index}"


def _vector(geometry, length, index):
    return f"@m.{_instance(geometry, length, index)}.m{PREFIX}{geometry.flavour}[id]"


# CIRCUIT
# A chain is listed from the frame's top (index 1, the drain end) to its bottom.

def chain_lines(geometry, length):
    if geometry.polarity == "n":
        top, bottom, gate, bulk = "pvdd", "vvg", "vvg", "0"
    else:
        top, bottom, gate, bulk = "vvg", "pvdd", "pvdd", "pvdd"
    lines = []
    for index in range(1, length + 1):
        drain = top if index == 1 else f"c_{geometry.flavour}_{length}_{index - 1}"
        source = bottom if index == length else f"c_{geometry.flavour}_{length}_{index}"
        lines.append(f"{_instance(geometry, length, index)} {drain} {gate} {source} {bulk} "
                     f"{PREFIX}{geometry.flavour} w={geometry.w:g} l={geometry.l:g}")
    return lines


def stack_deck(corner, header, chosen):
    lines = []
    for geometry in chosen.values():
        for length in LENGTHS:
            lines += chain_lines(geometry, length)
    template = Template((DECKS / "stacks.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}",
                               chains="\n".join(lines))


# FOLD AGAINST DIRECT RUNS

def frame(geometry, corner, vvg, length):
    vvg = np.asarray(vvg, dtype=float)
    if geometry.polarity == "n":
        return [vvg] * length, np.full_like(vvg, corner.vdd), vvg
    return [np.zeros_like(vvg)] * length, corner.vdd - vvg, np.zeros_like(vvg)


def in_scope(top_current, bottom_current):
    """Points where the chain carries one channel current, to within JUNCTION_SHARE."""
    return np.abs(np.asarray(top_current) / np.asarray(bottom_current) - 1) <= JUNCTION_SHARE


@dataclass
class StackResult:
    flavour: str
    geometry: object
    refined_worst_pct: float
    paper_worst_pct: float
    worst_length: int
    worst_vvg: float
    judged: int
    outside: int
    failure: str = ""
    judged_by_length: tuple = ()

    @property
    def passes(self):
        return self.refined_worst_pct <= LIMIT_PCT


def check(corner, header, chosen, models, folder, cache):
    """models maps a flavour to its (paper, refined) DeviceModel of the chosen geometry."""
    points = mid_grid(corner)
    sweep = Sweep("vvg", points[0], points[-1], CHECK_STEP)
    saves = sorted({_vector(g, n, i) for g in chosen.values() for n in LENGTHS for i in (1, n)})
    deck = stack_deck(corner, header, chosen)
    data = simulate(deck, Path(folder) / "stacks.sp", [sweep], saves, cache)[0]

    results = []
    for flavour, geometry in chosen.items():
        try:
            results.append(_check_flavour(corner, flavour, geometry, models[flavour], points, data))
        except ValueError as error:
            results.append(StackResult(flavour, geometry, None, None, 0, math.nan, 0, 0, str(error)))
    return results


def _check_flavour(corner, flavour, geometry, models, points, data):
    """One flavour's chains. A fold with no solution raises ValueError, which
    leaves that flavour without a figure rather than ending the whole check."""
    paper_model, refined_model = models
    worst = (0.0, 0, math.nan)
    paper_worst = 0.0
    judged = outside = 0
    by_length = []
    for length in LENGTHS:
        top_current = data[_vector(geometry, length, 1)]
        reference = data[_vector(geometry, length, length)]
        for values in (top_current, reference):
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise NgspiceError(f"{flavour} chain of {length} at {corner.name}: "
                                   "channel current not positive")
        scope = in_scope(top_current, reference)
        judged += int(scope.sum())
        outside += int((~scope).sum())
        by_length.append(int(scope.sum()))
        if not scope.any():
            continue
        gates, top, bottom = frame(geometry, corner, points[scope], length)
        ln_is, _ = stacks.bracketed_many([refined_model] * length, gates, top, bottom)
        errors = np.abs(np.exp(ln_is) / reference[scope] - 1) * 100
        paper = np.array([stacks.fold([paper_model] * length, [g[i] for g in gates], top[i], bottom[i],
                                      "paper").current for i in range(int(scope.sum()))])
        paper_worst = max(paper_worst, float(np.max(np.abs(paper / reference[scope] - 1) * 100)))
        index = int(np.argmax(errors))
        if errors[index] > worst[0]:
            worst = (float(errors[index]), length, float(points[scope][index]))
    if not judged:
        raise NgspiceError(f"{flavour} at {corner.name}: no chain point within the fold's scope")
    return StackResult(flavour, geometry, worst[0], paper_worst, worst[1], worst[2], judged, outside,
                       judged_by_length=tuple(by_length))
