import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import fitting, report
from .cache import simulate
from .netlist import FLAVOURS, PREFIX, polarity_of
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

# BSIM4 clamps its subthreshold exponent far below a device's off current: the
# nfet_g5v0d10v5 reads a flat 1.15e-20 A below VGS = -1.2 V at VS = 1.15 V.
# Points more than this many decades under the off current (VS = 0, VGS = 0,
# VDS = VDD) leave the domain.
FLOOR_DECADES = 9
LIMIT_PCT = 5.0

# Windows split until the split set reads within SPLIT_PCT. The split set is
# the fit grid's half-step lattice, faces and edges included, and its worst
# points lie on the domain's cut edges, so it works to a target below the 5 %
# that the staggered points (half a step off in every axis) must meet for a
# device to be written.
SPLIT_PCT = 4.0
MAX_WINDOWS = 512
SENTINEL = "@m.xsentinel.msky130_fd_pr__nfet_01v8[id]"
COMPONENTS = ("ibd", "ibs", "igidl", "igisl")


@dataclass(frozen=True)
class Geometry:
    flavour: str
    w: float
    l: float

    @property
    def polarity(self):
        return polarity_of(self.flavour)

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
        by_polarity[polarity_of(flavour)].add((w, l))
    found = set(used)
    for flavour in FLAVOURS:
        if flavour == FOOTER_FLAVOUR or any(f == flavour for f, _, _ in used):
            continue
        found |= {(flavour, w, l) for w, l in by_polarity[polarity_of(flavour)]}
    found.add((FOOTER_FLAVOUR, FOOTER_W, FOOTER_L))
    return [Geometry(*g) for g in sorted(found)]


def stack_geometries(cells):
    counts = Counter((t.flavour, t.w, t.l) for cell in cells.values() for t in cell.transistors)
    chosen = {}
    for flavour in FLAVOURS:
        if flavour == FOOTER_FLAVOUR:
            chosen[flavour] = Geometry(flavour, FOOTER_W, FOOTER_L)
            continue
        own = [(n, g) for g, n in counts.items() if g[0] == flavour]
        twins = [(n, g) for g, n in counts.items() if polarity_of(g[0]) == polarity_of(flavour)]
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


def domain(corner, polarity, level="refined"):
    floor, ceiling = rails(corner, polarity)
    lo = (floor, -corner.vdd, fitting.LOWEST_VDS_IN_VT[level] * corner.vt)
    hi = (ceiling - 4 * corner.vt, VGS_HIGH, ceiling - floor)
    return lo, hi


def in_domain(corner, polarity, vs, vgs, vds, level="refined"):
    (lo, hi), (floor, ceiling) = domain(corner, polarity, level), rails(corner, polarity)
    vs, vgs, vds = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vs, vgs, vds)))
    inside = np.ones(vs.shape, dtype=bool)
    for value, low, high in zip((vs, vgs, vds), lo, hi):
        inside &= (value >= low - 1e-9) & (value <= high + 1e-9)
    return inside & (vs + vgs >= floor - 1e-9) & (vs + vgs <= ceiling + 1e-9) & (vs + vds <= ceiling + 1e-9)


def lines(corner, axis):
    """Grid lines of one axis, shared by both polarities: GRID_STEP apart, with
    every domain end of either polarity added. Below 4 vT the VDS lines halve
    towards the lowest refined VDS, where the bottom devices of stacks sit."""
    ends = [domain(corner, p)[side][axis] for p in "np" for side in (0, 1)]
    start = min(ends)
    if axis == 2:
        start = 4 * corner.vt
        ends += [corner.vt * 4 / 2 ** k for k in range(5)]
    regular = np.arange(start, max(ends) + 1e-9, GRID_STEP)
    regular = [v for v in regular if min(abs(v - e) for e in ends) > 1e-6]
    return np.unique(np.array(regular + ends))


def grid_points(corner, split=False):
    """(VS, VGS, VDS) arrays of the fit grid over both polarities.

    The split set is the fit grid's half-step lattice without the fit points:
    points half a step off the grid in one, two or all three axes, so window
    faces and edges are read as well as window interiors."""
    grid = [lines(corner, a) for a in range(3)]
    axes = grid
    if split:
        axes = [np.sort(np.concatenate([values, (values[:-1] + values[1:]) / 2])) for values in grid]
    vs, vgs, vds = (a.ravel() for a in np.meshgrid(*axes, indexing="ij"))
    keep = in_domain(corner, "n", vs, vgs, vds) | in_domain(corner, "p", vs, vgs, vds)
    if split:
        keep &= ~(np.isin(vs, grid[0]) & np.isin(vgs, grid[1]) & np.isin(vds, grid[2]))
    return vs[keep], vgs[keep], vds[keep]


# CIRCUIT

# A list of arbitrary points is one DC sweep of an index, each frame node
# following its own piecewise-linear table of that index.
POINT_DRIVE = ("vindex index 0 0\nbd dn 0 v = pwl(v(index), {drains})\n"
               "bg gn 0 v = pwl(v(index), {gates})\nbs sn 0 v = pwl(v(index), {sources})")
POINT_CHUNK = 2000


def _table(values):
    # ngspice's pwl() needs two abscissae, so a lone point is listed twice.
    values = list(values) * (2 if len(values) == 1 else 1)
    return ", ".join(f"{index}, {value:.12g}" for index, value in enumerate(values))


def device_deck(corner, header, geometries, points):
    vs, vgs, vds = points
    drive = POINT_DRIVE.format(drains=_table(vs + vds), gates=_table(vs + vgs), sources=_table(vs))
    lines = []
    for g in geometries:
        if g.polarity == "n":
            nodes = "dn gn sn 0"
        else:
            nodes = "dp gp sp pvdd"
        lines.append(f"{g.instance} {nodes} {PREFIX}{g.flavour} w={g.w:g} l={g.l:g}")
    template = Template((DECKS / "devices.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}", drive=drive,
                               devices="\n".join(lines))


def measure(corner, header, geometries, points, folder, cache, components=False):
    vs, vgs, vds = (np.asarray(p, dtype=float) for p in points)
    saves = [SENTINEL] + [g.vector() for g in geometries]
    if components:
        saves += [g.vector(q) for g in geometries for q in COMPONENTS]
    parts = {name: [] for name in saves}
    for start in range(0, len(vs), POINT_CHUNK):
        chunk = slice(start, start + POINT_CHUNK)
        count = len(vs[chunk])
        deck = device_deck(corner, header, geometries, (vs[chunk], vgs[chunk], vds[chunk]))
        sweep = Sweep("vindex", 0.0, float(count - 1), 1.0)
        result = simulate(deck, Path(folder) / "devices.sp", [sweep], saves, cache, sentinel=SENTINEL)[0]
        for name in saves:
            parts[name].append(result[name])
    data = {}
    for g in geometries:
        keep = in_domain(corner, g.polarity, vs, vgs, vds)
        current = np.concatenate(parts[g.vector()])[keep]
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise NgspiceError(f"{g.name} at {corner.name}: channel current not positive at "
                               f"{int(np.sum(~(current > 0)))} points")
        extra = {q: np.concatenate(parts[g.vector(q)])[keep] for q in COMPONENTS} if components else {}
        data[g] = (fitting.DeviceData(vs[keep], vgs[keep], vds[keep], current), extra)
    return data


def off_currents(corner, header, geometries, folder, cache):
    point = (np.array([0.0]), np.array([0.0]), np.array([corner.vdd]))
    return {g: float(d.current[0]) for g, (d, _) in measure(corner, header, geometries, point, folder,
                                                             cache).items()}


def staggered_part(corner, data):
    """The points of the split set half a step off the fit grid in all three axes."""
    off_grid = [~np.isin(np.round(values, 9), np.round(lines(corner, a), 9))
                for a, values in enumerate((data.vs, data.vgs, data.vds))]
    keep = off_grid[0] & off_grid[1] & off_grid[2]
    return fitting.DeviceData(data.vs[keep], data.vgs[keep], data.vds[keep], data.current[keep])


def above_floor(data, off_current):
    keep = data.current >= off_current * 10.0 ** -FLOOR_DECADES
    return fitting.DeviceData(data.vs[keep], data.vgs[keep], data.vds[keep], data.current[keep]), keep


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
        return report.decide(self.refined_split_pct, LIMIT_PCT)


def characterise(corner, header, geometries, folder, cache, log=print):
    start = time.monotonic()
    off = off_currents(corner, header, geometries, folder, cache)
    fit_data = measure(corner, header, geometries, grid_points(corner), folder, cache, components=True)
    lattice = measure(corner, header, geometries, grid_points(corner, split=True), folder, cache)

    fits = {}
    components = {}
    for g in geometries:
        lo, hi = domain(corner, g.polarity)
        meta = {"flavour": g.flavour, "w": g.w, "l": g.l, "corner": corner.name}
        fit_grid, keep = above_floor(fit_data[g][0], off[g])
        components[g] = {name: values[keep] for name, values in fit_data[g][1].items()}
        split_grid, _ = above_floor(lattice[g][0], off[g])
        paper = fitting.fit_paper(fit_grid, *domain(corner, g.polarity, "paper"), corner.vt, meta)
        refined, _ = fitting.fit_refined(fit_grid, split_grid, lo, hi, corner.vt, meta,
                                         limit_pct=SPLIT_PCT, max_windows=MAX_WINDOWS)
        fits[g] = (paper, refined, split_grid)

    # GATE SET
    # Drawn after the splits and read by no fit: seeded points over the domain,
    # shared by the devices of a polarity, and points on each device's own
    # window faces. Each polarity's points are measured together.
    own = {}
    for g in geometries:
        lo, hi = domain(corner, g.polarity)
        reachable = lambda vs, vgs, vds, polarity=g.polarity: in_domain(corner, polarity, vs, vgs, vds)
        seed = GATE_SEED + "np".index(g.polarity)
        own[g] = fitting.gate_points(lo, hi, fits[g][1].windows, reachable, seed)
    gate = {}
    for polarity in "np":
        group = [g for g in geometries if g.polarity == polarity]
        if not group:
            continue
        union = tuple(np.concatenate([own[g][a] for g in group]) for a in range(3))
        measured = measure(corner, header, group, union, folder, cache)
        for g in group:
            if len(measured[g][0].vs) != len(union[0]):
                raise ValueError(f"{g.name}: {len(union[0]) - len(measured[g][0].vs)} gate points fell "
                                 "outside the domain they were drawn in")
        offset = 0
        for g in group:
            part = slice(offset, offset + len(own[g][0]))
            data = measured[g][0]
            gate[g] = fitting.DeviceData(data.vs[part], data.vgs[part], data.vds[part], data.current[part])
            offset += len(own[g][0])

    results = []
    for g in geometries:
        paper, refined, split_grid = fits[g]
        reference, _ = above_floor(gate[g], off[g])
        gate_errors = fitting.errors_pct(refined, reference)
        paper_domain = in_domain(corner, g.polarity, reference.vs, reference.vgs, reference.vds, "paper")
        paper_errors = fitting.errors_pct(paper, fitting.DeviceData(
            reference.vs[paper_domain], reference.vgs[paper_domain], reference.vds[paper_domain],
            reference.current[paper_domain]))
        split_errors = fitting.errors_pct(refined, staggered_part(corner, split_grid))
        results.append(DeviceResult(g, paper, refined, float(np.max(paper_errors)),
                                    float(np.max(gate_errors)), float(np.max(split_errors)),
                                    gate_errors, paper_errors, len(refined.windows)))
    count = sum(len(points[0]) for points in own.values())
    log(f"devices {corner.name}: {len(geometries)} geometries, {count} gate points, "
        f"{time.monotonic() - start:.1f} s")
    return results, components
