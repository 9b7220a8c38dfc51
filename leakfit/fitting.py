import functools
import math
from dataclasses import dataclass

import lmfit
import numpy as np
from scipy.optimize._highspy import _core as highs

from leakfit.model import DeviceModel, Window, ln_law

AXES = ("vs", "vgs", "vds")
COEFFICIENTS = ("ln_i0", "k1", "k2", "k3")
MIN_POINTS = 8
FACE_POINTS = 4
# The paper drops the (1 - exp(-VDS/vT)) factor and fits above 4 vT, where it
# costs under 1.8 %. The refined level keeps the factor and fits down to vT/4,
# where the bottom devices of a stack sit.
LOWEST_VDS_IN_VT = {"paper": 4.0, "refined": 0.25}

# Same slack as Window.contains, so a fit box and the model agree on its faces.
EDGE = 1e-12

# Grid lines closer than this are one line.
LINE_TOLERANCE = 1e-9

# Cuts whose worst errors differ by less than this share are equal.
TIE = 1e-9

DRAW_BATCH = 64
DRAW_ROUNDS = 1000


# DEVICE DATA
# Device frame, NMOS convention: voltages from the bulk rail. A PMOS sweep is
# converted by the caller (V' = VDD - V), so its currents are positive too.

@dataclass
class DeviceData:
    vs: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.vs, self.vgs, self.vds, self.current = (
            np.asarray(x, dtype=float) for x in (self.vs, self.vgs, self.vds, self.current))
        shapes = {x.shape for x in (self.vs, self.vgs, self.vds, self.current)}
        if len(shapes) != 1 or self.vs.ndim != 1:
            raise ValueError(f"device data arrays must be one-dimensional and of one length, got {sorted(shapes)}")

    @property
    def vg(self):
        cached = self.__dict__.get("_vg")
        if cached is None or cached[0] is not self.vs or cached[1] is not self.vgs:
            cached = self._vg = (self.vs, self.vgs, self.vs + self.vgs)
        return cached[2]

    @property
    def lines(self):
        """The distinct values of each axis, the grid lines of a fit grid."""
        cached = self.__dict__.get("_lines")
        if cached is None or cached[0] is not self.vs:
            cached = self._lines = (self.vs, _grid_lines(self))
        return cached[1]

    @property
    def lattice(self):
        """Each axis's distinct values and a dense array of row numbers over
        them (-1 where no point lies), kept for box searches; None where two
        rows share a point."""
        cached = self.__dict__.get("_lattice")
        if cached is None or cached[0] is not self.vs:
            cached = self._lattice = (self.vs, _lattice(self))
        return cached[1]

    @property
    def vd(self):
        cached = self.__dict__.get("_vd")
        if cached is None or cached[0] is not self.vs or cached[1] is not self.vds:
            cached = self._vd = (self.vs, self.vds, self.vs + self.vds)
        return cached[2]


@dataclass
class Split:
    window: int
    worst_pct: float
    axis: str
    at: float


# Stop is "within limit", "max windows" or "no split left".
@dataclass
class SplitLog:
    splits: list
    stop: str
    window_worst_pct: list

    @property
    def worst_pct(self):
        return max(self.window_worst_pct)


# CHECKS

def _check_data(data, name):
    for axis in AXES:
        if not np.all(np.isfinite(getattr(data, axis))):
            raise ValueError(f"{name}: {axis} is not finite everywhere")
    if not np.all(np.isfinite(data.current)):
        raise ValueError(f"{name}: current is not finite everywhere")
    if not np.all(data.current > 0):
        raise ValueError(f"{name}: current is not positive everywhere, lowest {data.current.min():g} A")


def _box(lo, hi):
    lo = tuple(float(x) for x in lo)
    hi = tuple(float(x) for x in hi)
    if len(lo) != 3 or len(hi) != 3:
        raise ValueError(f"a box needs (vs, vgs, vds) bounds, got {lo} and {hi}")
    if not all(math.isfinite(x) for x in lo + hi):
        raise ValueError(f"box bounds must be finite, got {lo} and {hi}")
    if any(a > b for a, b in zip(lo, hi)):
        raise ValueError(f"box lower bound {lo} lies above its upper bound {hi}")
    return lo, hi


def _check_vt(vt):
    if not (math.isfinite(vt) and vt > 0):
        raise ValueError(f"thermal voltage must be finite and positive, got {vt}")


# LOG-LINEAR FIT

def _lattice(data):
    axes, index = [], []
    for values in (data.vs, data.vgs, data.vds):
        unique, position = np.unique(values, return_inverse=True)
        axes.append(unique)
        index.append(position)
    rows = np.full(tuple(len(a) for a in axes), -1, dtype=np.int64)
    rows[tuple(index)] = np.arange(len(data.vs))
    if np.count_nonzero(rows >= 0) != len(data.vs):
        return None
    return axes, rows


def _box_rows(data, lo, hi, slack, ordered=True):
    """Row numbers of the points within the box grown by slack (shrunk where
    it is negative, and then its faces left out), rising where ordered."""
    lattice = data.lattice
    if lattice is None:
        return np.flatnonzero(_box_mask(data, lo, hi, slack))
    axes, rows = lattice
    first, last = ("left", "right") if slack >= 0 else ("right", "left")
    block = []
    for axis in range(3):
        values = axes[axis]
        block.append(slice(values.searchsorted(lo[axis] - slack, first), values.searchsorted(hi[axis] + slack, last)))
    found = rows[tuple(block)]
    found = found[found >= 0]
    return np.sort(found) if ordered else found.ravel()


def _box_mask(data, lo, hi, slack):
    keep = np.ones(len(data.vs), dtype=bool)
    for values, low, high in ((data.vs, lo[0], hi[0]), (data.vgs, lo[1], hi[1]), (data.vds, lo[2], hi[2])):
        if slack >= 0:
            keep &= (values >= low - slack) & (values <= high + slack)
        else:
            keep &= (values > low - slack) & (values < high + slack)
    return keep


def _inside(data, lo, hi, ordered=True):
    return _box_rows(data, lo, hi, EDGE, ordered)


def _within(data, lo, hi):
    """Inside the box and on none of its faces, so that no other window shares the point."""
    return _box_rows(data, lo, hi, -LINE_TOLERANCE, ordered=False)


def _usable(data, vt, factor=True):
    level = "refined" if factor else "paper"
    return data.vds >= LOWEST_VDS_IN_VT[level] * vt - EDGE


def _design(data, rows):
    vs = data.vs[rows]
    return np.column_stack([np.ones_like(vs), data.vg[rows], data.vd[rows], -vs])


def _spans(data, rows):
    return np.linalg.matrix_rank(_design(data, rows)) == len(COEFFICIENTS)


def _fit_rows(data, lo, hi, vt, factor=True):
    """The fit points of a box and what keeps them from a fit (None when
    nothing does): the points inside the box, or, where fewer than MIN_POINTS
    of them span VS, VGS and VDS, those inside the box grown by one grid line
    on every side, as often as it takes.

    A box cut by the domain's VD ceiling, VG floor or current floor can hold a
    few points on one line, too few to fit, and without the growth such a
    window could never split."""
    usable = _usable(data, vt, factor)
    lines = data.lines
    lo, hi = list(lo), list(hi)
    box = (tuple(lo), tuple(hi))
    while True:
        rows = _inside(data, lo, hi)
        rows = rows[usable[rows]]
        enough = len(rows) >= MIN_POINTS
        if enough and _spans(data, rows):
            return rows, None
        grown = False
        for axis, line in enumerate(lines):
            below = line[line < lo[axis] - LINE_TOLERANCE]
            above = line[line > hi[axis] + LINE_TOLERANCE]
            if below.size:
                lo[axis], grown = float(below[-1]), True
            if above.size:
                hi[axis], grown = float(above[0]), True
        if not grown:
            if not enough:
                return rows, f"box {box[0]} to {box[1]} holds {len(rows)} fit points, fewer than {MIN_POINTS}"
            return rows, f"box {box[0]} to {box[1]} does not span VS, VGS and VDS"


def _worst_relative(design, target, coefficients):
    return np.max(np.abs(np.expm1(design @ coefficients - target)))


def _refine(design, target, start):
    params = lmfit.Parameters()
    for name, value in zip(COEFFICIENTS, start):
        params.add(name, value=value)

    def residual(params):
        coefficients = np.array([params[name].value for name in COEFFICIENTS])
        return np.expm1(design @ coefficients - target)

    result = lmfit.minimize(residual, params, method="leastsq")
    if not result.success:
        raise RuntimeError(f"relative-error refinement failed: {result.message}")
    refined = np.array([result.params[name].value for name in COEFFICIENTS])

    # Least squares on the relative error need not lower the worst point, so
    # keep the log-domain start where the refinement raised it.
    if _worst_relative(design, target, refined) > _worst_relative(design, target, start):
        return start
    return refined


# MINIMAX LINEAR PROGRAM
# scipy's linprog spends about half of each call on argument and option checks,
# and a refined corner solves 18,000 to 20,000 of these. So each window's
# program goes to the HiGHS that scipy ships, with the model and the options
# that linprog(method="highs") would pass it, but for presolve. HiGHS's
# presolve finds nothing to remove in these programs (its log says so for each
# of the 1,849 programs of an nfet_01v8 0.42/0.15 fit at tt) and then solves
# the program as given, so we leave it out and save half of each solve. A test
# holds the result equal to linprog's bit for bit, and fails if a scipy release
# moves this interface.

def _highs_options():
    options = highs.HighsOptions()
    options.presolve = "off"
    options.highs_debug_level = highs.HighsDebugLevel.kHighsDebugLevelNone
    options.log_to_console = False
    options.output_flag = False
    options.simplex_strategy = highs.simplex_constants.SimplexStrategy.kSimplexStrategyDual
    return options


HIGHS_OPTIONS = _highs_options()


@functools.cache
def _highs_solver():
    # One solver a process: building one costs as much as a small solve, and
    # clearSolver and passModel leave nothing of the last program behind.
    solver = highs._Highs()
    solver.passOptions(HIGHS_OPTIONS)
    return solver


def _minimax(design, target):
    """Coefficients that minimise the worst log-domain residual (a Chebyshev fit)."""
    count, width = design.shape
    cost = np.zeros(width + 1)
    cost[-1] = 1.0
    limits = np.concatenate([target, -target])

    # The bound matrix [design, -1; -design, -1] in column-wise sparse form
    # without its zeros, as scipy's csc_array builds it. HiGHS drops entries
    # below 1e-9 itself (VG can be 6e-17 where VS + VGS should be 0), as it
    # does on linprog's path.
    index, value, start = [], [], [0]
    for column in design.T:
        rows = np.flatnonzero(column != 0)
        index += [rows, rows + count]
        value += [column[rows], -column[rows]]
        start.append(start[-1] + 2 * len(rows))
    index.append(np.arange(2 * count))
    value.append(np.full(2 * count, -1.0))
    start.append(start[-1] + 2 * count)
    index, value = np.concatenate(index).astype(np.int32), np.concatenate(value)
    columns, rows = width + 1, 2 * count
    lower = np.concatenate([np.full(width, -highs.kHighsInf), [0.0]])

    solver = _highs_solver()
    solver.clearSolver()
    passed = solver.passModel(columns, rows, len(value), int(highs.MatrixFormat.kColwise),
                              int(highs.ObjSense.kMinimize), 0.0, cost, lower, np.full(columns, highs.kHighsInf),
                              np.full(rows, -highs.kHighsInf), limits, np.array(start, dtype=np.int32), index,
                              value, np.zeros(columns, dtype=np.int32))
    if passed == highs.HighsStatus.kError:
        raise RuntimeError("minimax fit failed: HiGHS refused the program")
    solver.run()
    status = solver.getModelStatus()
    if status != highs.HighsModelStatus.kOptimal:
        raise RuntimeError(f"minimax fit failed: {solver.modelStatusToString(status)}")
    return np.array(solver.getSolution().col_value)[:width]


def fit_window(data, lo, hi, vt, factor):
    _check_data(data, "fit grid")
    _check_vt(vt)
    lo, hi = _box(lo, hi)
    rows, problem = _fit_rows(data, lo, hi, vt, factor)
    if problem:
        raise ValueError(problem)
    return _fit_on(data, rows, lo, hi, vt, factor)


def _fit_on(data, rows, lo, hi, vt, factor):
    design = _design(data, rows)
    target = np.log(data.current[rows])
    if factor:
        target = target - np.log(-np.expm1(-data.vds[rows] / vt))

    # The paper fits by least squares. The refined level is held to a worst
    # error, so its windows are fitted for the least worst residual.
    if factor:
        coefficients = _minimax(design, target)
    else:
        start = np.linalg.lstsq(design, target, rcond=None)[0]
        coefficients = _refine(design, target, start)
    ln_i0, k1, k2, k3 = (float(x) for x in coefficients)
    return Window(lo, hi, ln_i0, k1, k2, k3)


def _model(meta, level, vt, factor, windows):
    return DeviceModel(flavour=meta["flavour"], w=meta["w"], l=meta["l"], corner=meta["corner"],
                       level=level, vt=vt, factor=factor, windows=windows)


def errors_pct(model, data, chosen=None):
    _check_data(data, "reference")
    return _relative_pct(model, model.current(data.vg, data.vd, data.vs, chosen), data)


def _relative_pct(model, predicted, data):
    if not np.all(np.isfinite(predicted)):
        raise ValueError(f"{model.name} gives a non-finite current inside the reference set")
    return np.abs(predicted / data.current - 1) * 100


# PAPER LEVEL

def fit_paper(fit_grid, domain_lo, domain_hi, vt, meta):
    window = fit_window(fit_grid, domain_lo, domain_hi, vt, factor=False)
    return _model(meta, "paper", vt, False, [window])


# REFINED LEVEL

def _grid_lines(data):
    lines = []
    for values in (data.vs, data.vgs, data.vds):
        unique = np.unique(values)
        keep = np.concatenate([[True], np.diff(unique) > LINE_TOLERANCE])
        lines.append(unique[keep])
    return lines


def _box_worst_pct(window, data, vt):
    """Worst error of one window's own law over the points inside its box."""
    inside = _inside(data, window.lo, window.hi, ordered=False)
    ln_model = ln_law(window.ln_i0, window.k1, window.k2, window.k3, data.vg[inside], data.vd[inside],
                      data.vs[inside], vt)
    return float(np.max(np.abs(np.expm1(ln_model - np.log(data.current[inside])))) * 100)


def _rows_points(data, rows):
    return np.stack([data.vs[rows], data.vgs[rows], data.vds[rows]], axis=-1)


def _split(window, fit_grid, split_set, lines, vt):
    lo, hi = window.lo, window.hi

    # The domain is cut by VD <= VDD, so a box can be partly empty. Axes are
    # measured over the grid lines that lie between the points inside the box.
    held = np.concatenate([_rows_points(fit_grid, _inside(fit_grid, lo, hi, ordered=False)),
                           _rows_points(split_set, _inside(split_set, lo, hi, ordered=False))])
    inner = [line[(line > held[:, axis].min() + LINE_TOLERANCE) & (line < held[:, axis].max() - LINE_TOLERANCE)]
             for axis, line in enumerate(lines)]

    # Each axis is cut at the line nearest the middle of its points (the lower
    # line on a tie), and the cut whose halves read the least worst error on
    # the split set wins. Equal cuts go to the axis with more grid steps.
    best = None
    for axis in sorted(range(len(AXES)), key=lambda a: -len(inner[a])):
        if not inner[axis].size:
            continue
        middle = (held[:, axis].min() + held[:, axis].max()) / 2
        distance = np.abs(inner[axis] - middle)
        at = float(inner[axis][np.flatnonzero(distance <= distance.min() + LINE_TOLERANCE)[0]])

        lower_hi = hi[:axis] + (at,) + hi[axis + 1:]
        upper_lo = lo[:axis] + (at,) + lo[axis + 1:]
        halves = ((lo, lower_hi), (upper_lo, hi))
        rows = []
        for a, b in halves:
            found, problem = _fit_rows(fit_grid, a, b, vt)
            if problem or not len(_within(split_set, a, b)):
                break
            rows.append(found)
        else:
            # A cut loses once either half reads no better than the best cut
            # so far, so the second half is fitted only when the first leaves
            # the cut a chance.
            windows, worst = [], -math.inf
            for (a, b), found in zip(halves, rows):
                windows.append(_fit_on(fit_grid, found, a, b, vt, True))
                worst = max(worst, _box_worst_pct(windows[-1], split_set, vt))
                if best is not None and not worst < best[0] * (1 - TIE):
                    break
            else:
                best = (worst, windows, axis, at)
    return best[1:] if best else None


def fit_refined(fit_grid, staggered, domain_lo, domain_hi, vt, meta, limit_pct=5.0, max_windows=64):
    if not (math.isfinite(limit_pct) and limit_pct > 0):
        raise ValueError(f"error limit must be finite and positive, got {limit_pct}")
    if max_windows < 1:
        raise ValueError(f"at least one window is needed, got max_windows={max_windows}")
    domain_lo, domain_hi = _box(domain_lo, domain_hi)
    _check_data(staggered, "staggered grid")
    outside = len(staggered.vs) - len(_inside(staggered, domain_lo, domain_hi))
    if outside:
        raise ValueError(f"{outside} staggered points lie outside the domain {domain_lo} to {domain_hi}")

    lines = fit_grid.lines
    window = fit_window(fit_grid, domain_lo, domain_hi, vt, factor=True)
    model = _model(meta, "refined", vt, True, [window])
    splits = []
    errors = errors_pct(model, staggered)
    owner = np.zeros(len(errors), dtype=int)
    worst = _worst_by_window(model, errors, owner, np.full(1, -np.inf), np.zeros(1, dtype=int))
    unsplittable = set()

    # Split the worst splittable window
    while True:
        over = [int(i) for i in np.argsort(-worst, kind="stable") if worst[i] > limit_pct]
        if not over:
            stop = "within limit"
            break
        if len(model.windows) >= max_windows:
            stop = "max windows"
            break

        for index in over:
            if id(model.windows[index]) in unsplittable:
                continue
            split = _split(model.windows[index], fit_grid, staggered, lines, vt)
            if split:
                break
            unsplittable.add(id(model.windows[index]))
        else:
            stop = "no split left"
            break

        halves, axis, at = split
        splits.append(Split(index, float(worst[index]), AXES[axis], at))
        old = model.windows[index]
        model.split_window(index, halves)
        owner[owner > index] += 1

        # Only points within the blend of the old window see a new law, and
        # only windows within the blend of those points weigh on them.
        reach = model.blend + EDGE
        near = _box_rows(staggered, old.lo, old.hi, reach)
        subset = DeviceData(staggered.vs[near], staggered.vgs[near], staggered.vds[near], staggered.current[near])
        lower, upper = model.bounds()
        chosen = np.flatnonzero(np.all((lower <= np.array(old.hi) + 2 * reach)
                                       & (upper >= np.array(old.lo) - 2 * reach), axis=-1))
        errors[near], owner[near] = _errors_and_windows(model, subset, chosen)

        # Those points kept to the chosen windows, so only their worst moves.
        worst = np.insert(worst, index, worst[index])
        worst = _worst_by_window(model, errors, owner, worst, chosen)

    return model, SplitLog(splits, stop, [float(v) for v in worst])


def _errors_and_windows(model, data, chosen):
    ln_current, owners = model.ln_current_and_window(data.vg, data.vd, data.vs, chosen)
    return _relative_pct(model, np.exp(ln_current), data), owners


def _worst_by_window(model, errors, owner, worst, renewed):
    """Worst error of each window, renewed for the window numbers given."""
    worst = worst.copy()
    worst[renewed] = -np.inf
    marked = np.zeros(len(worst), dtype=bool)
    marked[renewed] = True
    held = marked[owner]
    np.maximum.at(worst, owner[held], errors[held])
    empty = renewed[~np.isfinite(worst[renewed])]
    if empty.size:
        window = model.windows[int(empty[0])]
        raise ValueError(f"window {window.lo} to {window.hi} holds no staggered point")
    return worst


# GATE SET

def _draw(rng, count, candidates, accept):
    kept = [np.empty((0, 3))]
    total = 0
    for _ in range(DRAW_ROUNDS):
        if total >= count:
            break
        batch = candidates(rng, DRAW_BATCH)
        batch = batch[accept(batch)]
        kept.append(batch)
        total += len(batch)
    if total < count:
        raise ValueError(f"found {total} of {count} gate points inside the physical domain")
    return np.concatenate(kept)[:count]


def gate_points(domain_lo, domain_hi, windows, reachable, seed, count=256):
    """Seeded points over the domain and on every window's faces.

    reachable(vs, vgs, vds) -> bool array keeps the points a circuit can bias.
    """
    domain_lo, domain_hi = _box(domain_lo, domain_hi)
    if count < 0:
        raise ValueError(f"gate point count must not be negative, got {count}")
    for window in windows:
        if not (np.all(np.array(window.lo) >= np.array(domain_lo) - EDGE)
                and np.all(np.array(window.hi) <= np.array(domain_hi) + EDGE)):
            raise ValueError(f"window {window.lo} to {window.hi} reaches outside the domain")

    lo, hi = np.array(domain_lo), np.array(domain_hi)

    def physical(batch):
        inside = np.all((batch >= lo - EDGE) & (batch <= hi + EDGE), axis=-1)
        return inside & np.asarray(reachable(batch[:, 0], batch[:, 1], batch[:, 2]), dtype=bool)

    rng = np.random.default_rng(seed)
    groups = [_draw(rng, count, lambda r, n: r.uniform(lo, hi, size=(n, 3)), physical)]

    # Window faces
    for window in windows:
        face_lo, face_hi = np.array(window.lo), np.array(window.hi)

        def on_face(r, n, face_lo=face_lo, face_hi=face_hi):
            batch = r.uniform(face_lo, face_hi, size=(n, 3))
            axis = r.integers(0, 3, size=n)
            side = r.integers(0, 2, size=n)
            batch[np.arange(n), axis] = np.where(side == 1, face_hi[axis], face_lo[axis])
            return batch

        groups.append(_draw(rng, FACE_POINTS, on_face, physical))

    points = np.concatenate(groups)
    return points[:, 0], points[:, 1], points[:, 2]
