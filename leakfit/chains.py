from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import stacks
from .cache import simulate
from .cells import FINE_STEP, fine_grid
from .devices import DECKS, LIMIT_PCT
from .netlist import PREFIX
from .ngspice import NgspiceError, Sweep

LENGTHS = (1, 2, 3, 4)


def mid_grid(corner):
    """Mid-points of the cells' fine VVG grid, which no device fit reads."""
    grid = fine_grid(corner)
    return grid[:-1] + FINE_STEP / 2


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
    if geometry.polarity == "n":
        return [vvg] * length, corner.vdd, vvg
    return [0.0] * length, corner.vdd - vvg, 0.0


@dataclass
class StackResult:
    flavour: str
    geometry: object
    refined_worst_pct: float
    paper_worst_pct: float
    worst_length: int
    worst_vvg: float

    @property
    def passes(self):
        return self.refined_worst_pct <= LIMIT_PCT


def check(corner, header, chosen, models, folder, cache):
    """models maps a flavour to its (paper, refined) DeviceModel of the chosen geometry."""
    points = mid_grid(corner)
    sweep = Sweep("vvg", points[0], points[-1], FINE_STEP)
    saves = [_vector(g, n, n) for g in chosen.values() for n in LENGTHS]
    deck = stack_deck(corner, header, chosen)
    data = simulate(deck, Path(folder) / "stacks.sp", [sweep], saves, cache)[0]

    results = []
    for flavour, geometry in chosen.items():
        paper_model, refined_model = models[flavour]
        worst = (-1.0, 0, 0.0)
        paper_worst = 0.0
        for length in LENGTHS:
            reference = data[_vector(geometry, length, length)]
            if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
                raise NgspiceError(f"{flavour} chain of {length} at {corner.name}: "
                                   "channel current not positive")
            for vvg, measured in zip(points, reference):
                gates, top, bottom = frame(geometry, corner, vvg, length)
                refined = stacks.fold([refined_model] * length, gates, top, bottom, "refined").current
                paper = stacks.fold([paper_model] * length, gates, top, bottom, "paper").current
                error = abs(refined / measured - 1) * 100
                if error > worst[0]:
                    worst = (error, length, float(vvg))
                paper_worst = max(paper_worst, abs(paper / measured - 1) * 100)
        results.append(StackResult(flavour, geometry, worst[0], paper_worst, worst[1], worst[2]))
    return results
