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

# Chain devices get junctions of negligible area and perimeter. Placed without
# any, BSIM4 gives each inner node a junction current that no cell has, and a
# three-high nfet_01v8 chain at 0.1 V carries 9.4 % more in its top device than
# in its bottom one. Real junctions belong to the structural cell level.
CHANNEL_ONLY = "ad=1e-9 as=1e-9 pd=1e-9 ps=1e-9"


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
                     f"{PREFIX}{geometry.flavour} w={geometry.w:g} l={geometry.l:g} {CHANNEL_ONLY}")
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


def disagreement_pct(top_current, bottom_current):
    """How far the chain's top device current strays from its bottom one, in %."""
    top_current, bottom_current = np.asarray(top_current), np.asarray(bottom_current)
    return float(np.max(np.abs(top_current / bottom_current - 1)) * 100)


@dataclass
class StackResult:
    flavour: str
    geometry: object
    refined_worst_pct: float
    paper_worst_pct: float
    worst_length: int
    worst_vvg: float
    judged: int
    chain_pct: float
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
            results.append(StackResult(flavour, geometry, None, None, 0, math.nan, 0, math.nan, str(error)))
    return results


def _check_flavour(corner, flavour, geometry, models, points, data):
    """One flavour's chains, judged at every point against the bottom device's
    channel current. A fold with no solution raises ValueError, which leaves
    that flavour without a figure rather than ending the whole check."""
    paper_model, refined_model = models
    worst = (0.0, 0, math.nan)
    paper_worst = 0.0
    chain_pct = 0.0
    by_length = []
    for length in LENGTHS:
        top_current = data[_vector(geometry, length, 1)]
        reference = data[_vector(geometry, length, length)]
        for values in (top_current, reference):
            if len(values) != len(points) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise NgspiceError(f"{flavour} chain of {length} at {corner.name}: "
                                   "channel current not positive at every point")
        chain_pct = max(chain_pct, disagreement_pct(top_current, reference))
        by_length.append(len(points))

        gates, top, bottom = frame(geometry, corner, points, length)
        ln_is, _ = stacks.bracketed_many([refined_model] * length, gates, top, bottom)
        errors = np.abs(np.exp(ln_is) / reference - 1) * 100
        paper = np.array([stacks.fold([paper_model] * length, [g[i] for g in gates], top[i], bottom[i],
                                      "paper").current for i in range(len(points))])
        paper_worst = max(paper_worst, float(np.max(np.abs(paper / reference - 1) * 100)))
        index = int(np.argmax(errors))
        if errors[index] > worst[0]:
            worst = (float(errors[index]), length, float(points[index]))
    return StackResult(flavour, geometry, worst[0], paper_worst, worst[1], worst[2], sum(by_length), chain_pct,
                       judged_by_length=tuple(by_length))
