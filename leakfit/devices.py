import hashlib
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

# The deepest VVG that any characterised table reaches. Blocks of nand3_1 and
# nor2_2 on the paper's footer sizing kick VVG to -0.30 to -0.37 V at every
# corner, so the range keeps a margin below the deepest of them.
LOWEST_VVG = -0.45
FOOTER_FLAVOUR = "nfet_g5v0d10v5"
FOOTER_W = 8.0
FOOTER_L = 0.5
GRID_STEP = 0.1
VGS_HIGH = 0.5
GATE_SEED = 2008

# BSIM4 clamps its subthreshold exponent far below a device's off current: the
# nfet_g5v0d10v5 reads a flat 1.15e-20 A below VGS = -1.2 V at VS = 1.15 V, and
# ln I bends into that clamp over the decade above it. Points more than this
# many decades under the off current (VS = 0, VGS = 0, VDS = VDD) leave the
# domain.
FLOOR_DECADES = 8
LIMIT_PCT = 5.0

# Windows split until the split set reads within SPLIT_PCT. The split set is
# the fit grid's half-step lattice, faces and edges included, and its worst
# points lie on the domain's cut edges, so it works to a target below the 5 %
# that the staggered points (half a step off in every axis) must meet for a
# device to be written.
SPLIT_PCT = 4.0
MAX_WINDOWS = 2048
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


def _with_ends(regular, ends):
    regular = [v for v in regular if min(abs(v - e) for e in ends) > 1e-6]
    return np.unique(np.array(list(regular) + list(ends), dtype=float))


def lines(corner, polarity, axis):
    """Base grid lines of one axis of a polarity, GRID_STEP apart, with the
    domain's ends added. VS lines run up from the low rail, VGS lines sit on
    multiples of the step and VDS lines run down from the full rail span, so
    that the VG floor (VS + VGS = low rail) and the VD ceiling (VS + VDS = high
    rail) pass through grid nodes. Below 4 vT the VDS lines halve towards the
    lowest refined VDS, where the bottom devices of stacks sit."""
    (lo, hi), (floor, ceiling) = domain(corner, polarity), rails(corner, polarity)
    if axis == 0:
        regular = floor + GRID_STEP * np.arange(int(np.floor((hi[0] - floor) / GRID_STEP + 1e-9)) + 1)
        return _with_ends(regular, [lo[0], hi[0]])
    if axis == 1:
        first, last = int(np.ceil(lo[1] / GRID_STEP - 1e-9)), int(np.floor(hi[1] / GRID_STEP + 1e-9))
        return _with_ends(GRID_STEP * np.arange(first, last + 1), [lo[1], hi[1]])
    span = ceiling - floor
    regular = span - GRID_STEP * np.arange(int(np.floor((span - 4 * corner.vt) / GRID_STEP + 1e-9)) + 1)
    return _with_ends(regular, [hi[2]] + [corner.vt * 4 / 2 ** k for k in range(5)])


def base_lines(corner, polarity):
    return tuple(lines(corner, polarity, axis) for axis in range(3))


def grid_points(corner, polarity_lines=None, split=False):
    """(VS, VGS, VDS) arrays of the fit grid over both polarities, each on its
    own lines (base_lines where none are given).

    The split set is the fit grid's half-step lattice without the fit points:
    points half a step off the grid in one, two or all three axes, so window
    faces and edges are read as well as window interiors."""
    polarity_lines = polarity_lines or {p: base_lines(corner, p) for p in "np"}
    found = [polarity_points(corner, p, own, split) for p, own in sorted(polarity_lines.items())]
    stacked = np.unique(np.round(np.concatenate([np.stack(f, axis=-1) for f in found]), 12), axis=0)
    return stacked[:, 0], stacked[:, 1], stacked[:, 2]


def polarity_points(corner, polarity, own, split=False):
    axes = list(own)
    if split:
        axes = [np.sort(np.concatenate([values, (values[:-1] + values[1:]) / 2])) for values in own]
    vs, vgs, vds = (a.ravel() for a in np.meshgrid(*axes, indexing="ij"))
    keep = in_domain(corner, polarity, vs, vgs, vds)
    if split:
        keep &= ~(np.isin(vs, own[0]) & np.isin(vgs, own[1]) & np.isin(vds, own[2]))
    return vs[keep], vgs[keep], vds[keep]


# BEND LINES
# Along VGS, ln I of the PMOS bends by 35 to 42 /V^2 in moderate inversion at
# 110 C, a sag of 4 to 5 % over one 0.1 V step, which no log-linear window can
# take out between two grid lines. So each polarity's lines are refined where
# the measured sag, the factor divided out, exceeds BEND_PCT: the mid-point of
# an interval is read against the mean of its ends, and the interval gets the
# mid-line.
#
# The domain's VG floor and VD ceiling cut the cells along a diagonal, where
# a window near the edge has only the diagonal's nodes to fit, and the source
# moves there as the gate or drain stays put. The base lines put nodes on both
# edges, and each line added is mirrored across them onto the other axes, so
# the edge's nodes stay as close as the lines that bend.
BEND_PCT = 1.5
BEND_LEVELS = 2


def bend_probes(corner, polarity, own, probe):
    """Probe points inside the domain: (mids, lower ends, upper ends, axes,
    intervals), where probe holds, per axis, a flag for each interval to read,
    and axes and intervals name the interval that each probe reads."""
    found = []
    for axis in range(3):
        axes = list(own)
        axes[axis] = np.flatnonzero(probe[axis]).astype(float)
        index = np.stack([a.ravel() for a in np.meshgrid(*axes, indexing="ij")], axis=-1)
        k = index[:, axis].astype(int)
        line = own[axis]
        mid, low, high = index.copy(), index.copy(), index.copy()
        mid[:, axis] = (line[k] + line[k + 1]) / 2
        low[:, axis] = line[k]
        high[:, axis] = line[k + 1]
        keep = in_domain(corner, polarity, *mid.T) & in_domain(corner, polarity, *low.T) \
            & in_domain(corner, polarity, *high.T)
        found.append((mid[keep], low[keep], high[keep], np.full(int(keep.sum()), axis), k[keep]))
    return tuple(np.concatenate([f[i] for f in found]) for i in range(5))


def mirrored(corner, polarity, own, added):
    """The lines that meet the added lines of another axis on the VG floor or
    the VD ceiling, and are not lines yet: VS for added gate and drain lines,
    then VGS and VDS for every VS line added."""
    (lo, hi), (floor, ceiling) = domain(corner, polarity), rails(corner, polarity)

    def new(axis, values, lines_now):
        return sorted({round(float(v), 9) for v in values if lo[axis] < v < hi[axis]
                       and np.min(np.abs(lines_now - v)) > fitting.LINE_TOLERANCE})

    source = new(0, [floor - v for v in added[1]] + [ceiling - v for v in added[2]], own[0])
    every = list(added[0]) + source
    gate = new(1, [floor - v for v in every], own[1])
    drain = new(2, [ceiling - v for v in every], own[2])
    return source, gate, drain


def bend_sags(corner, store, group, off, probes):
    """Worst sag (%) of each probe over the devices of a polarity; NaN where
    a point lies below a device's floor."""
    mids, lows, highs = probes[:3]
    worst = np.zeros(len(mids))
    for g in group:
        logs = []
        for points in (mids, lows, highs):
            data, _ = store.data(g, tuple(points.T))
            if len(data.vs) != len(points):
                raise ValueError(f"{g.name}: bend probes fell outside the domain")
            logs.append(np.where(data.current >= off[g] * 10.0 ** -FLOOR_DECADES,
                                 _factor_free_ln(data, corner.vt), np.nan))
        worst = np.fmax(worst, np.abs(logs[0] - (logs[1] + logs[2]) / 2))
    return np.expm1(worst) * 100


def _factor_free_ln(data, vt):
    return np.log(data.current) - np.log(-np.expm1(-data.vds / vt))


def refine_lines(corner, store, geometries, off):
    """Each polarity's lines, refined where the measured bend asks for it.
    Returns {polarity: (vs, vgs, vds lines)} and, per polarity, the lines added."""
    refined, added = {}, {}
    for polarity in sorted({g.polarity for g in geometries}):
        group = [g for g in geometries if g.polarity == polarity]
        own = base_lines(corner, polarity)
        probe = [np.ones(len(line) - 1, dtype=bool) for line in own]
        added[polarity] = [[], [], []]
        for _ in range(BEND_LEVELS):
            probes = bend_probes(corner, polarity, own, probe)
            bent = bend_sags(corner, store, group, off, probes) > BEND_PCT
            split = [np.zeros(len(line) - 1, dtype=bool) for line in own]
            for axis, interval in zip(probes[3][bent], probes[4][bent]):
                split[axis][interval] = True
            if not any(flags.any() for flags in split):
                break
            grown, probe = [], []
            for axis, line in enumerate(own):
                middles = (line[:-1] + line[1:])[split[axis]] / 2
                added[polarity][axis] += [float(v) for v in middles]
                grown.append(np.unique(np.concatenate([line, middles])))
                probe.append(np.isin(grown[-1][:-1], line[:-1][split[axis]]) | np.isin(grown[-1][:-1], middles))
            own = tuple(grown)

        edges = mirrored(corner, polarity, own, added[polarity])
        for axis, values in enumerate(edges):
            added[polarity][axis] += values
        own = tuple(np.unique(np.concatenate([line, values])) for line, values in zip(own, edges))
        refined[polarity] = own
    return refined, added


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


def _simulate(corner, header, geometries, points, folder, cache, saves):
    vs, vgs, vds = (np.asarray(p, dtype=float) for p in points)
    parts = {name: [] for name in saves}
    for start in range(0, len(vs), POINT_CHUNK):
        chunk = slice(start, start + POINT_CHUNK)
        count = len(vs[chunk])
        deck = device_deck(corner, header, geometries, (vs[chunk], vgs[chunk], vds[chunk]))
        sweep = Sweep("vindex", 0.0, float(count - 1), 1.0)
        result = simulate(deck, Path(folder) / "devices.sp", [sweep], [SENTINEL] + saves, cache,
                          sentinel=SENTINEL)[0]
        for name in saves:
            parts[name].append(result[name])
    return {name: np.concatenate(values) if values else np.empty(0) for name, values in parts.items()}


def _device_data(corner, geometry, points, raw, components):
    vs, vgs, vds = points
    keep = in_domain(corner, geometry.polarity, vs, vgs, vds)
    current = raw[geometry.vector()][keep]
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise NgspiceError(f"{geometry.name} at {corner.name}: channel current not positive at "
                           f"{int(np.sum(~(current > 0)))} points")
    extra = {q: raw[geometry.vector(q)][keep] for q in COMPONENTS} if components else {}
    return fitting.DeviceData(vs[keep], vgs[keep], vds[keep], current), extra


def measure(corner, header, geometries, points, folder, cache, components=False):
    points = tuple(np.asarray(p, dtype=float) for p in points)
    saves = [g.vector() for g in geometries]
    if components:
        saves += [g.vector(q) for g in geometries for q in COMPONENTS]
    raw = _simulate(corner, header, geometries, points, folder, cache, saves)
    return {g: _device_data(corner, g, points, raw, components) for g in geometries}


class PointStore:
    """Every point measured so far at a corner, with the channel and component
    currents of every device, so that a later point set simulates only the
    points it adds."""

    def __init__(self, corner, header, geometries, folder, cache):
        self.corner, self.header, self.geometries = corner, header, list(geometries)
        self.folder, self.cache = folder, cache
        self.saves = [g.vector() for g in self.geometries] + [g.vector(q) for g in self.geometries
                                                               for q in COMPONENTS]
        self.rows = {}
        self.found = {}
        self.values = {name: np.empty(0) for name in self.saves}

    @staticmethod
    def _keys(points):
        return [tuple(p) for p in np.round(np.stack(points, axis=-1), 9).tolist()]

    def add(self, points, keys=None):
        points = tuple(np.asarray(p, dtype=float) for p in points)
        new = {}
        for index, key in enumerate(keys or self._keys(points)):
            if key not in self.rows and key not in new:
                new[key] = index
        if not new:
            return
        chosen = np.array(list(new.values()))
        raw = _simulate(self.corner, self.header, self.geometries, tuple(p[chosen] for p in points),
                        self.folder, self.cache, self.saves)
        start = len(self.rows)
        for offset, key in enumerate(new):
            self.rows[key] = start + offset
        for name in self.saves:
            self.values[name] = np.concatenate([self.values[name], raw[name]])

    def data(self, geometry, points, components=False):
        points = tuple(np.asarray(p, dtype=float) for p in points)

        # The devices of a polarity read the same point sets, so each set's
        # rows are looked up once.
        digest = hashlib.sha256(np.stack(points).tobytes()).digest()
        rows = self.found.get(digest)
        if rows is None:
            keys = self._keys(points)
            self.add(points, keys)
            rows = self.found[digest] = np.array([self.rows[key] for key in keys], dtype=int)
        names = [geometry.vector()] + ([geometry.vector(q) for q in COMPONENTS] if components else [])
        raw = {name: self.values[name][rows] for name in names}
        return _device_data(self.corner, geometry, points, raw, components)


def off_currents(corner, header, geometries, folder, cache):
    point = (np.array([0.0]), np.array([0.0]), np.array([corner.vdd]))
    return {g: float(d.current[0]) for g, (d, _) in measure(corner, header, geometries, point, folder,
                                                             cache).items()}


def staggered_part(own, data):
    """The points of the split set half a step off the fit grid (own lines) in all three axes."""
    off_grid = [~np.isin(np.round(values, 9), np.round(own[a], 9))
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
    stop: str = ""

    @property
    def written(self):
        return report.decide(self.refined_split_pct, LIMIT_PCT)


def characterise(corner, header, geometries, folder, cache, log=print):
    start = time.monotonic()
    off = off_currents(corner, header, geometries, folder, cache)
    store = PointStore(corner, header, geometries, folder, cache)
    polarity_lines, added = refine_lines(corner, store, geometries, off)

    fits = {}
    components = {}
    for g in geometries:
        own = polarity_lines[g.polarity]
        lo, hi = domain(corner, g.polarity)
        meta = {"flavour": g.flavour, "w": g.w, "l": g.l, "corner": corner.name}
        fit_data, extra = store.data(g, polarity_points(corner, g.polarity, own), components=True)
        fit_grid, keep = above_floor(fit_data, off[g])
        components[g] = {name: values[keep] for name, values in extra.items()}
        split_grid, _ = above_floor(store.data(g, polarity_points(corner, g.polarity, own, split=True))[0], off[g])
        paper = fitting.fit_paper(fit_grid, *domain(corner, g.polarity, "paper"), corner.vt, meta)
        refined, split_log = fitting.fit_refined(fit_grid, split_grid, lo, hi, corner.vt, meta,
                                                 limit_pct=SPLIT_PCT, max_windows=MAX_WINDOWS)
        fits[g] = (paper, refined, split_grid, split_log.stop)
        log(f"device {g.name} at {corner.name}: {len(refined.windows)} windows, "
            f"{time.monotonic() - start:.1f} s")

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
        paper, refined, split_grid, stop = fits[g]
        reference, _ = above_floor(gate[g], off[g])
        gate_errors = fitting.errors_pct(refined, reference)
        paper_domain = in_domain(corner, g.polarity, reference.vs, reference.vgs, reference.vds, "paper")
        paper_errors = fitting.errors_pct(paper, fitting.DeviceData(
            reference.vs[paper_domain], reference.vgs[paper_domain], reference.vds[paper_domain],
            reference.current[paper_domain]))
        split_errors = fitting.errors_pct(refined, staggered_part(polarity_lines[g.polarity], split_grid))
        results.append(DeviceResult(g, paper, refined, float(np.max(paper_errors)),
                                    float(np.max(gate_errors)), float(np.max(split_errors)),
                                    gate_errors, paper_errors, len(refined.windows), stop))
    count = sum(len(points[0]) for points in own.values())
    log(f"devices {corner.name}: {len(geometries)} geometries, {count} gate points, "
        f"{len(store.rows)} grid points, {time.monotonic() - start:.1f} s")
    return results, components, Grid(polarity_lines, added, len(store.rows))


@dataclass
class Grid:
    lines: dict
    added: dict
    points: int

    def summary(self):
        lines = []
        for polarity, own in sorted(self.lines.items()):
            counts = " ".join(f"{axis} {len(line)}" for axis, line in zip(fitting.AXES, own))
            extra = "; ".join(f"{axis} at " + " ".join(f"{v:+.4f}" for v in sorted(values))
                              for axis, values in zip(fitting.AXES, self.added[polarity]) if values)
            lines.append(f"  {'NMOS' if polarity == 'n' else 'PMOS'} lines {counts}"
                         + (f", added for bend: {extra}" if extra else ", none added for bend"))
        return lines
