import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import fitting
from .cache import simulate
from .netlist import FLAVOURS, PREFIX
from .ngspice import NgspiceError, Sweep

DECKS = Path(__file__).resolve().parent.parent / "decks"

# The deepest VVG that any characterised table reaches. The sleep-entry kick of
# the smallest block load studied in planning reached -288 mV.
LOWEST_VVG = -0.3
FOOTER_FLAVOUR = "nfet_g5v0d10v5"
FOOTER_W = 8.0
FOOTER_L = 0.5
GRID_STEP = 0.1
VGS_HIGH = 0.5
GATE_SEED = 2008
LIMIT_PCT = 5.0
MAX_WINDOWS = 256
SENTINEL = "@m.xsentinel.msky130_fd_pr__nfet_01v8[id]"
COMPONENTS = ("ibd", "ibs", "igidl", "igisl")


@dataclass(frozen=True)
class Geometry:
    flavour: str
    w: float
    l: float

    @property
    def polarity(self):
        return "p" if self.flavour.startswith("pfet") else "n"

    @property
    def name(self):
        return f"{self.flavour}_w{self.w:g}_l{self.l:g}"

    @property
    def instance(self):
        return f"xd_{self.name.replace('.', 'p')}"

    def vector(self, quantity="id"):
        return f"@m.{self.instance}.m{PREFIX}{self.flavour}[{quantity}]"


# GEOMETRIES

def device_geometries(cells):
    used = {(t.flavour, t.w, t.l) for cell in cells.values() for t in cell.transistors}
    by_polarity = {"n": set(), "p": set()}
    for flavour, w, l in used:
        by_polarity["p" if flavour.startswith("pfet") else "n"].add((w, l))
    found = set(used)
    for flavour in FLAVOURS:
        if flavour == FOOTER_FLAVOUR or any(f == flavour for f, _, _ in used):
            continue
        polarity = "p" if flavour.startswith("pfet") else "n"
        found |= {(flavour, w, l) for w, l in by_polarity[polarity]}
    found.add((FOOTER_FLAVOUR, FOOTER_W, FOOTER_L))
    return [Geometry(*g) for g in sorted(found)]


def stack_geometries(cells):
    counts = Counter((t.flavour, t.w, t.l) for cell in cells.values() for t in cell.transistors)
    chosen = {}
    for flavour in FLAVOURS:
        if flavour == FOOTER_FLAVOUR:
            chosen[flavour] = Geometry(flavour, FOOTER_W, FOOTER_L)
            continue
        polarity = "p" if flavour.startswith("pfet") else "n"
        own = [(n, g) for g, n in counts.items() if g[0] == flavour]
        twins = [(n, g) for g, n in counts.items() if (g[0].startswith("pfet")) == (polarity == "p")]
        pool = own or twins
        if not pool:
            raise NgspiceError(f"no cell geometry to build a {flavour} stack from")
        _, (_, w, l) = max(pool, key=lambda item: (item[0], item[1][1], item[1][2]))
        chosen[flavour] = Geometry(flavour, w, l)
    return chosen


# FIT DOMAIN
# Device frame: voltages from the bulk rail, PMOS voltages as drops below VDD.
# Real nodes lie between LOWEST_VVG and VDD, so an NMOS frame voltage lies in
# [LOWEST_VVG, VDD] and a PMOS one in [0, VDD - LOWEST_VVG].

def rails(corner, polarity):
    if polarity == "n":
        return LOWEST_VVG, corner.vdd
    return 0.0, corner.vdd - LOWEST_VVG


def domain(corner, polarity):
    floor, ceiling = rails(corner, polarity)
    lo = (floor, -corner.vdd, 4 * corner.vt)
    hi = (ceiling - 4 * corner.vt, VGS_HIGH, ceiling - floor)
    return lo, hi


def in_domain(corner, polarity, vs, vgs, vds):
    (lo, hi), (floor, ceiling) = domain(corner, polarity), rails(corner, polarity)
    vs, vgs, vds = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vs, vgs, vds)))
    inside = np.ones(vs.shape, dtype=bool)
    for value, low, high in zip((vs, vgs, vds), lo, hi):
        inside &= (value >= low - 1e-9) & (value <= high + 1e-9)
    return inside & (vs + vgs >= floor - 1e-9) & (vs + vgs <= ceiling + 1e-9) & (vs + vds <= ceiling + 1e-9)


def lines(corner, axis):
    """Grid lines of one axis, shared by both polarities: GRID_STEP apart from the
    lowest value, with every domain end of either polarity added."""
    ends = [domain(corner, p)[side][axis] for p in "np" for side in (0, 1)]
    regular = np.arange(min(ends), max(ends) + 1e-9, GRID_STEP)
    values = np.unique(np.round(np.concatenate([regular, ends]), 9))
    return values[np.concatenate([[True], np.diff(values) > 1e-6])]


def grid_groups(corner, staggered=False):
    """(VS, VGS, VDS values) groups, one VD sweep each, over both polarities."""
    axes = [lines(corner, a) for a in range(3)]
    if staggered:
        axes = [(values[:-1] + values[1:]) / 2 for values in axes]
    vs_axis, vgs_axis, vds_axis = axes
    groups = []
    for vs in vs_axis:
        for vgs in vgs_axis:
            keep = in_domain(corner, "n", vs, vgs, vds_axis) | in_domain(corner, "p", vs, vgs, vds_axis)
            if keep.any():
                groups.append((vs, vgs, vds_axis[keep]))
    return groups


# CIRCUIT

def device_deck(corner, header, geometries):
    lines = []
    for g in geometries:
        if g.polarity == "n":
            nodes = "dn gn sn 0"
        else:
            nodes = "dp gp sp pvdd"
        lines.append(f"{g.instance} {nodes} {PREFIX}{g.flavour} w={g.w:g} l={g.l:g}")
    template = Template((DECKS / "devices.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}",
                               devices="\n".join(lines))


def _runs(values):
    """Evenly spaced runs of a sorted axis, one DC sweep each."""
    runs, start = [], 0
    for index in range(1, len(values) + 1):
        end = index == len(values)
        if not end and index - start < 2:
            continue
        if end or abs((values[index] - values[index - 1]) - (values[start + 1] - values[start])) > 1e-9:
            runs.append(values[start:index])
            start = index
    return runs


def _sweeps(groups):
    sweeps = []
    for vs, vgs, vds in groups:
        alters = [f"alter vs = {vs:.9g}", f"alter vg = {vs + vgs:.9g}"]
        for run in _runs(vds):
            step = run[1] - run[0] if len(run) > 1 else 1.0
            sweeps.append(Sweep("vd", vs + run[0], vs + run[-1], step, alters=alters))
    return sweeps


def measure(corner, header, geometries, groups, folder, cache, components=False):
    deck = device_deck(corner, header, geometries)
    saves = [SENTINEL] + [g.vector() for g in geometries]
    if components:
        saves += [g.vector(q) for g in geometries for q in COMPONENTS]
    results = simulate(deck, Path(folder) / "devices.sp", _sweeps(groups), saves, cache,
                       sentinel=SENTINEL)
    vs = np.concatenate([np.full(len(vds), s) for s, _, vds in groups])
    vgs = np.concatenate([np.full(len(vds), g) for _, g, vds in groups])
    vds = np.concatenate([d for _, _, d in groups])
    data = {}
    for g in geometries:
        keep = in_domain(corner, g.polarity, vs, vgs, vds)
        current = np.concatenate([r[g.vector()] for r in results])[keep]
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise NgspiceError(f"{g.name} at {corner.name}: channel current not positive at "
                               f"{int(np.sum(~(current > 0)))} points")
        parts = {}
        if components:
            parts = {q: np.concatenate([r[g.vector(q)] for r in results])[keep] for q in COMPONENTS}
        data[g] = (fitting.DeviceData(vs[keep], vgs[keep], vds[keep], current), parts)
    return data


def measure_points(corner, header, geometries, points, folder, cache):
    vs, vgs, vds = points
    groups = [(s, g, np.array([d])) for s, g, d in zip(vs, vgs, vds)]
    return measure(corner, header, geometries, groups, folder, cache)


# FITS

@dataclass
class DeviceResult:
    geometry: Geometry
    paper: object
    refined: object
    paper_worst_pct: float
    refined_worst_pct: float
    refined_split_pct: float
    gate_errors_pct: object
    paper_errors_pct: object
    windows: int

    @property
    def written(self):
        return self.refined_split_pct <= LIMIT_PCT


def characterise(corner, header, geometries, folder, cache, log=print):
    start = time.monotonic()
    fit_data = measure(corner, header, geometries, grid_groups(corner), folder, cache, components=True)
    staggered = measure(corner, header, geometries, grid_groups(corner, staggered=True), folder, cache)

    fits = {}
    for g in geometries:
        lo, hi = domain(corner, g.polarity)
        meta = {"flavour": g.flavour, "w": g.w, "l": g.l, "corner": corner.name}
        paper = fitting.fit_paper(fit_data[g][0], lo, hi, corner.vt, meta)
        refined, _ = fitting.fit_refined(fit_data[g][0], staggered[g][0], lo, hi, corner.vt, meta,
                                         limit_pct=LIMIT_PCT, max_windows=MAX_WINDOWS)
        fits[g] = (paper, refined)

    # GATE SET
    # Drawn after the splits, read by no fit, and shared by the devices of a polarity.
    points = {}
    for index, polarity in enumerate("np"):
        lo, hi = domain(corner, polarity)
        windows = [w for g in geometries if g.polarity == polarity for w in fits[g][1].windows]
        reachable = lambda vs, vgs, vds, polarity=polarity: in_domain(corner, polarity, vs, vgs, vds)
        points[polarity] = fitting.gate_points(lo, hi, windows, reachable, GATE_SEED + index)
    union = tuple(np.concatenate([points["n"][a], points["p"][a]]) for a in range(3))
    gate = measure_points(corner, header, geometries, union, folder, cache)

    results = []
    for g in geometries:
        paper, refined = fits[g]
        reference = gate[g][0]
        gate_errors = fitting.errors_pct(refined, reference)
        paper_errors = fitting.errors_pct(paper, reference)
        split_errors = fitting.errors_pct(refined, staggered[g][0])
        results.append(DeviceResult(g, paper, refined, float(np.max(paper_errors)),
                                    float(np.max(gate_errors)), float(np.max(split_errors)),
                                    gate_errors, paper_errors, len(refined.windows)))
    count = sum(len(p[0]) for p in points.values())
    log(f"devices {corner.name}: {len(geometries)} geometries, {count} gate points, "
        f"{time.monotonic() - start:.1f} s")
    components = {g: fit_data[g][1] for g in geometries}
    return results, components
