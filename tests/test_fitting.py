import math

import numpy as np
import pytest

from scipy.optimize import linprog

from leakfit import fitting
from leakfit.fitting import DeviceData, errors_pct, fit_paper, fit_refined, fit_window, gate_points
from leakfit.model import DeviceModel, Window, thermal_voltage

VT = thermal_voltage(110)
VDD = 1.8
LN_I0, K1, K2, K3 = -30.0, 20.0, 2.0, 26.0
META = {"flavour": "nfet_01v8", "w": 0.65, "l": 0.15, "corner": "tt_110C_1v80"}

LO = (0.0, -1.0, 4 * VT)
HI = (1.0, 0.5, 0.8)
STEPS = (20, 3, 3)


# SYNTHETIC DEVICE

def law(vs, vgs, vds, factor=True, curvature=0.0, bends=(0.0, 0.0, 0.0)):
    vg, vd = vs + vgs, vs + vds
    bend = bends[0] * vs ** 2 + bends[1] * vgs ** 2 + bends[2] * vds ** 2
    current = np.exp(LN_I0 + K1 * vg + K2 * vd - K3 * vs - curvature * vs ** 2 - bend)
    if factor:
        current = current * -np.expm1(-vds / VT)
    return current


def grid(lo, hi, steps, staggered=False):
    axes = []
    for a, b, n in zip(lo, hi, steps):
        line = np.linspace(a, b, n + 1)
        if staggered:
            line = (line[:-1] + line[1:]) / 2
        axes.append(line)
    vs, vgs, vds = (x.ravel() for x in np.meshgrid(*axes, indexing="ij"))
    keep = vs + vds <= VDD
    return vs[keep], vgs[keep], vds[keep]


def device(lo=LO, hi=HI, steps=STEPS, staggered=False, **law_options):
    vs, vgs, vds = grid(lo, hi, steps, staggered)
    return DeviceData(vs, vgs, vds, law(vs, vgs, vds, **law_options))


def scaled(data, index, factor):
    current = data.current.copy()
    current[index] = current[index] / factor
    return DeviceData(data.vs, data.vgs, data.vds, current)


def nearest(data, vs, vgs, vds):
    return int(np.argmin((data.vs - vs) ** 2 + (data.vgs - vgs) ** 2 + (data.vds - vds) ** 2))


# REFINED FIT

def test_refined_recovers_exponents():
    model, log = fit_refined(device(), device(staggered=True), LO, HI, VT, META)

    assert model.level == "refined" and model.factor
    assert len(model.windows) == 1
    assert log.splits == [] and log.stop == "within limit"
    window = model.windows[0]
    for fitted, true in zip((window.ln_i0, window.k1, window.k2, window.k3), (LN_I0, K1, K2, K3)):
        assert fitted == pytest.approx(true, rel=1e-6)


@pytest.mark.parametrize("factor, lowest", [(False, 4.0), (True, 0.25)])
def test_points_below_the_lowest_vds_are_not_fitted(factor, lowest):
    data = device()
    vs = np.array([0.5, 0.5])
    vgs = np.array([0.0, 0.0])
    vds = np.array([lowest * VT * (1 - 1e-6), lowest * VT])
    current = law(vs, vgs, vds) * np.array([3.0, 1.0])
    merged = DeviceData(*(np.concatenate([getattr(data, a), b])
                          for a, b in (("vs", vs), ("vgs", vgs), ("vds", vds), ("current", current))))
    if not factor:
        merged.current = merged.current / -np.expm1(-merged.vds / VT)

    window = fit_window(merged, (0.0, -1.0, 0.0), HI, VT, factor=factor)

    assert window.k2 == pytest.approx(K2, rel=1e-6)
    assert window.k3 == pytest.approx(K3, rel=1e-6)


def test_curved_law_splits_until_within_limit():
    fit_grid = device(curvature=2.0)
    staggered = device(staggered=True, curvature=2.0)

    model, log = fit_refined(fit_grid, staggered, LO, HI, VT, META)

    assert log.stop == "within limit"
    assert len(model.windows) > 1
    assert {split.axis for split in log.splits} == {"vs"}
    assert errors_pct(model, staggered).max() <= 5.0


def test_unreachable_limit_stops_at_max_windows():
    staggered = device(staggered=True)
    staggered = scaled(staggered, slice(None), 1.2)

    model, log = fit_refined(device(), staggered, LO, HI, VT, META, max_windows=4)

    assert len(model.windows) == 4
    assert len(log.splits) == 3
    assert log.stop == "max windows"
    assert log.worst_pct == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("factor, windows, stop", [(1.0501, 2, "max windows"), (1.0499, 1, "within limit")])
def test_split_just_past_limit(factor, windows, stop):
    staggered = device(staggered=True)
    staggered = scaled(staggered, nearest(staggered, 0.3, 0.0, 0.4), factor)

    model, log = fit_refined(device(), staggered, LO, HI, VT, META, max_windows=2)

    assert len(model.windows) == windows
    assert log.stop == stop


@pytest.mark.parametrize("lower, upper, picked", [(1.08, 1.12, 1), (1.12, 1.08, 0)])
def test_split_picks_worst_window(lower, upper, picked):
    staggered = device(staggered=True)
    staggered = scaled(staggered, nearest(staggered, 0.225, 0.0, 0.4), lower)
    staggered = scaled(staggered, nearest(staggered, 0.775, 0.0, 0.4), upper)

    _, log = fit_refined(device(), staggered, LO, HI, VT, META, max_windows=3)

    first, second = log.splits
    assert (first.window, first.axis, first.at) == (0, "vs", pytest.approx(0.5))
    assert second.window == picked
    assert second.worst_pct == pytest.approx(100 * (max(lower, upper) - 1), rel=1e-6)


@pytest.mark.parametrize("bends, axis", [((0.0, 0.0, 40.0), "vds"), ((0.0, 40.0, 0.0), "vgs"),
                                         ((40.0, 0.0, 0.0), "vs")])
def test_split_takes_the_axis_that_reads_least(bends, axis):
    lo, hi, steps = (0.0, -1.0, 4 * VT), (0.4, 0.5, 1.0), (8, 4, 6)
    fit_grid = device(lo, hi, steps, bends=bends)
    staggered = device(lo, hi, steps, staggered=True, bends=bends)

    _, log = fit_refined(fit_grid, staggered, lo, hi, VT, META, max_windows=2)

    assert [split.axis for split in log.splits] == [axis]


@pytest.mark.parametrize("steps, axis", [((8, 2, 4), "vs"), ((4, 2, 8), "vds"), ((2, 8, 4), "vgs")])
def test_equal_cuts_go_to_the_longest_axis(steps, axis):
    lo, hi = (0.0, -1.0, 4 * VT), (0.4, 0.5, 1.0)
    staggered = device(lo, hi, steps, staggered=True)
    staggered = scaled(staggered, slice(None), 1.2)

    _, log = fit_refined(device(lo, hi, steps), staggered, lo, hi, VT, META, max_windows=2)

    assert [split.axis for split in log.splits] == [axis]


def test_window_under_the_ceiling_splits_on_borrowed_points():
    # Under VD <= VDD a box in the corner holds a staircase of fit points, too
    # few to fit on their own, so its box grows until it holds enough.
    lo, hi, steps = (0.0, -0.5, 4 * VT), (1.0, 0.0, 1.8 - 4 * VT), (10, 1, 10)
    fit_grid = device(lo, hi, steps, curvature=8.0)
    staggered = device(lo, hi, steps, staggered=True, curvature=8.0)
    corner_lo = (0.7, -0.5, 0.9)
    held = (fit_grid.vs >= 0.7 - 1e-9) & (fit_grid.vds >= 0.9 - 1e-9)
    assert held.sum() == 6

    window = fit_window(fit_grid, corner_lo, hi, VT, factor=True)
    assert np.all(np.isfinite([window.ln_i0, window.k1, window.k2, window.k3]))
    model, log = fit_refined(fit_grid, staggered, lo, hi, VT, META, max_windows=256)
    assert log.stop == "within limit"
    assert errors_pct(model, staggered).max() <= 5.0


def test_unsplittable_worst_window_passes_to_next():
    lo, hi, steps = (0.0, -0.5, 4 * VT), (0.3, 0.0, 0.5), (3, 1, 1)
    staggered = device(lo, hi, steps, staggered=True)
    staggered = scaled(staggered, nearest(staggered, 0.05, -0.25, 0.3), 1.12)
    staggered = scaled(staggered, nearest(staggered, 0.25, -0.25, 0.3), 1.08)

    model, log = fit_refined(device(lo, hi, steps), staggered, lo, hi, VT, META, max_windows=3)

    first, second = log.splits
    assert first.at == pytest.approx(0.1)
    assert second.window == 1
    assert len(model.windows) == 3
    assert log.stop == "max windows"


def test_window_one_step_wide_stays():
    lo, hi = (0.0, -0.5, 4 * VT), (0.1, 0.0, 0.5)
    staggered = scaled(device(lo, hi, (1, 1, 1), staggered=True), 0, 1.2)

    model, log = fit_refined(device(lo, hi, (1, 1, 1)), staggered, lo, hi, VT, META)

    assert len(model.windows) == 1
    assert log.stop == "no split left"


def test_staggered_outside_domain_raises():
    staggered = device(staggered=True)
    staggered = DeviceData(staggered.vs + 0.5, staggered.vgs, staggered.vds, staggered.current)
    with pytest.raises(ValueError, match="outside the domain"):
        fit_refined(device(), staggered, LO, HI, VT, META)


def test_window_without_staggered_point_raises():
    empty = DeviceData([], [], [], [])
    with pytest.raises(ValueError, match="no staggered point"):
        fit_refined(device(), empty, LO, HI, VT, META)


# PAPER FIT

def test_paper_fit_shows_factor_at_low_vds():
    steps = (10, 3, 20)
    data = device(steps=steps)

    paper = fit_paper(data, LO, HI, VT, META)
    refined, _ = fit_refined(data, device(steps=steps, staggered=True), LO, HI, VT, META)

    assert paper.level == "paper" and not paper.factor and len(paper.windows) == 1
    errors = errors_pct(paper, data)
    assert data.vds[np.argmax(errors)] == pytest.approx(4 * VT)
    assert errors.max() > 1.0
    assert errors_pct(refined, data).max() < 1e-6


def test_factor_at_four_thermal_voltages():
    share = 1 - (1 - math.exp(-4))
    assert 100 * share == pytest.approx(1.83, abs=0.005)

    # Fit above 30 vT, where the factor is within 1e-13 of 1, so the paper
    # model holds the rest of the law.
    lo, hi = (0.0, -1.0, 30 * VT), (0.3, 0.5, 1.5)
    paper = fit_paper(device(lo, hi, (3, 3, 3)), lo, hi, VT, META)
    point = DeviceData([0.3], [0.0], [4 * VT], law(np.array([0.3]), np.array([0.0]), np.array([4 * VT])))

    missing = 1 - point.current[0] / paper.current(point.vg, point.vd, point.vs)[0]
    assert missing == pytest.approx(share, rel=1e-6)
    assert errors_pct(paper, point)[0] == pytest.approx(100 * share / (1 - share), rel=1e-6)


# REFINEMENT

def log_domain_start(data, factor=True):
    mask = data.vds >= 4 * VT
    design = np.column_stack([np.ones(mask.sum()), data.vg[mask], data.vd[mask], -data.vs[mask]])
    target = np.log(data.current[mask])
    if factor:
        target = target - np.log(-np.expm1(-data.vds[mask] / VT))
    start = np.linalg.lstsq(design, target, rcond=None)[0]
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, factor, [Window(LO, HI, *start)])


def fitted_window(data, factor=True):
    window = fit_window(data, LO, HI, VT, factor=factor)
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, factor, [window])


def worst_log_residual(model, data):
    return np.max(np.abs(np.log(model.current(data.vg, data.vd, data.vs) / data.current)))


def test_refined_window_is_minimax():
    # A law curved in VS: least squares leaves 1.27 nepers at the ends, the
    # minimax fit spreads the residual to 1.00 at both ends and the middle.
    data = device(curvature=8.0)
    assert worst_log_residual(log_domain_start(data), data) == pytest.approx(1.2667, abs=1e-3)
    assert worst_log_residual(fitted_window(data), data) == pytest.approx(1.0, abs=1e-6)


def test_paper_refinement_keeps_start_where_worst_would_rise():
    data = scaled(device(), 5, 1 / 3)

    start = log_domain_start(data, factor=False).windows[0]
    window = fitted_window(data, factor=False).windows[0]

    np.testing.assert_allclose([window.ln_i0, window.k1, window.k2, window.k3],
                               [start.ln_i0, start.k1, start.k2, start.k3], rtol=1e-12)


# BAD INPUT

def test_box_with_seven_points_raises_and_eight_fits():
    lo, hi = (0.0, -0.5, 4 * VT), (0.1, 0.0, 0.5)
    data = device(lo, hi, (1, 1, 1))
    assert len(data.vs) == 8
    fit_window(data, lo, hi, VT, factor=True)

    seven = DeviceData(data.vs[1:], data.vgs[1:], data.vds[1:], data.current[1:])
    with pytest.raises(ValueError, match="7 fit points"):
        fit_window(seven, lo, hi, VT, factor=True)


def test_flat_box_grows_to_the_next_lines():
    window = fit_window(device(), (0.5, -1.0, 4 * VT), (0.5, 0.5, 0.8), VT, factor=True)
    for fitted, true in zip((window.ln_i0, window.k1, window.k2, window.k3), (LN_I0, K1, K2, K3)):
        assert fitted == pytest.approx(true, rel=1e-6)


def test_flat_data_raises():
    data = device()
    flat = DeviceData(np.full_like(data.vs, 0.5), data.vgs, data.vds, data.current)
    with pytest.raises(ValueError, match="does not span"):
        fit_window(flat, LO, HI, VT, factor=True)


@pytest.mark.parametrize("bad", [math.nan, -1e-15, 0.0, math.inf])
def test_bad_current_raises(bad):
    data = scaled(device(), 5, 1.0)
    data.current[5] = bad
    with pytest.raises(ValueError, match="current"):
        fit_window(data, LO, HI, VT, factor=True)


def test_bad_reference_raises():
    model = fit_paper(device(), LO, HI, VT, META)
    data = scaled(device(), 5, 1.0)
    data.current[5] = -1e-15
    with pytest.raises(ValueError, match="not positive"):
        errors_pct(model, data)


def test_unequal_lengths_raise():
    with pytest.raises(ValueError, match="one length"):
        DeviceData([0.0, 0.1], [0.0, 0.0], [0.5, 0.5], [1e-12])


# MINIMAX PROGRAM

def linprog_minimax(design, target):
    count, width = design.shape
    bound = np.vstack([np.hstack([design, -np.ones((count, 1))]), np.hstack([-design, -np.ones((count, 1))])])
    cost = np.zeros(width + 1)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=bound, b_ub=np.concatenate([target, -target]),
                     bounds=[(None, None)] * width + [(0, None)], method="highs")
    assert result.success
    return result.x[:width]


@pytest.mark.parametrize("box", [(LO, HI), ((0.0, -1.0, 4 * VT), (0.2, 0.0, 0.3)),
                                 ((0.5, -0.5, 0.3), (1.0, 0.5, 0.8)), ((0.3, -1.0, 0.4), (0.35, -0.4, 0.4))])
def test_minimax_equals_linprog_bit_for_bit(box):
    # Lines at 0 and 0.1 V steps give exact zeros and sums such as 0.3 - 0.3
    # that leave 6e-17 in the design, which HiGHS drops on both paths.
    data = device(curvature=2.0, bends=(0.0, 3.0, 1.0))
    rows, problem = fitting._fit_rows(data, *box, VT)
    assert problem is None
    design = fitting._design(data, rows)
    target = np.log(data.current[rows]) - np.log(-np.expm1(-data.vds[rows] / VT))

    assert np.array_equal(fitting._minimax(design, target), linprog_minimax(design, target))


def test_minimax_of_a_garbled_target_fails():
    step = np.arange(8.0)
    design = np.column_stack([np.ones(8), step, step ** 2, step ** 3])
    target = np.zeros(8)
    target[3] = np.nan
    with pytest.raises(RuntimeError, match="minimax fit failed"):
        fitting._minimax(design, target)


# BOX SEARCH

def random_boxes(count, seed):
    rng = np.random.default_rng(seed)
    for _ in range(count):
        a, b = rng.uniform(LO, HI), rng.uniform(LO, HI)
        yield tuple(np.minimum(a, b)), tuple(np.maximum(a, b))


@pytest.mark.parametrize("slack", [fitting.EDGE, -fitting.LINE_TOLERANCE, 0.02])
def test_lattice_search_equals_point_tests(slack):
    data = device(staggered=False)
    boxes = list(random_boxes(40, 7)) + [(LO, HI), ((0.05, -0.5, 0.2), (0.05, -0.5, 0.2)),
                                         ((0.05, -0.5, 0.2), (0.1, 0.0, 0.3))]
    for lo, hi in boxes:
        expected = np.flatnonzero(fitting._box_mask(data, lo, hi, slack))
        assert np.array_equal(fitting._box_rows(data, lo, hi, slack), expected)
        assert np.array_equal(np.sort(fitting._box_rows(data, lo, hi, slack, ordered=False)), expected)


def test_repeated_points_fall_back_to_point_tests():
    data = device()
    doubled = DeviceData(*(np.concatenate([getattr(data, a), getattr(data, a)[:3]])
                           for a in ("vs", "vgs", "vds", "current")))
    assert doubled.lattice is None
    rows = fitting._box_rows(doubled, LO, HI, fitting.EDGE)
    assert len(rows) == len(doubled.vs)


# WORST BY WINDOW

@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_worst_by_window_takes_each_windows_greatest(first, second):
    model = fit_refined(device(), device(staggered=True), LO, HI, VT, META)[0]
    model.windows = model.windows * 3
    errors = np.array([first, second, 1.0, 2.0, 0.5])
    owner = np.array([0, 0, 1, 1, 2])
    stale = np.array([9.0, 9.0, 9.0])

    worst = fitting._worst_by_window(model, errors, owner, stale, np.array([0, 2]))

    assert worst.tolist() == [max(first, second), 9.0, 0.5]


def test_worst_by_window_with_an_empty_window_raises():
    model = fit_refined(device(), device(staggered=True), LO, HI, VT, META)[0]
    model.windows = model.windows * 2
    with pytest.raises(ValueError, match="holds no staggered point"):
        fitting._worst_by_window(model, np.array([1.0]), np.array([0]), np.zeros(2), np.array([0, 1]))


# CUTS LEFT EARLY

def test_cut_whose_first_half_loses_is_not_fitted_further(monkeypatch):
    lo, hi, steps = (0.0, -1.0, 4 * VT), (0.4, 0.5, 1.0), (8, 4, 6)
    fit_grid = device(lo, hi, steps, bends=(40.0, 0.0, 0.0))
    staggered = device(lo, hi, steps, staggered=True, bends=(40.0, 0.0, 0.0))
    window = fit_window(fit_grid, lo, hi, VT, True)
    fitted = []
    minimax = fitting._minimax
    monkeypatch.setattr(fitting, "_minimax", lambda d, t: fitted.append(len(d)) or minimax(d, t))

    halves, axis, _ = fitting._split(window, fit_grid, staggered, fit_grid.lines, VT)

    # VS, the longest axis, is cut first and reads best, so the VDS and VGS
    # cuts stop after their first half.
    assert fitting.AXES[axis] == "vs"
    assert len(fitted) == 4


# GATE SET

def below_vdd(vs, vgs, vds):
    return vs + vds <= VDD


def gate_windows():
    model, _ = fit_refined(device(curvature=2.0), device(staggered=True, curvature=2.0), LO, HI, VT, META)
    return model.windows


def test_gate_points_inside_domain_and_on_faces():
    windows = gate_windows()
    vs, vgs, vds = gate_points(LO, HI, windows, below_vdd, seed=7, count=100)

    assert len(vs) == 100 + 4 * len(windows)
    points = np.stack([vs, vgs, vds], axis=-1)
    assert np.all(points >= np.array(LO) - 1e-12) and np.all(points <= np.array(HI) + 1e-12)
    assert np.all(vs + vds <= VDD + 1e-12)

    faces = points[100:].reshape(len(windows), 4, 3)
    for window, group in zip(windows, faces):
        pinned = np.isclose(group, window.lo, rtol=0, atol=1e-12) | np.isclose(group, window.hi, rtol=0, atol=1e-12)
        assert np.all(pinned.any(axis=-1))
        assert np.all(Window(window.lo, window.hi, 0, 0, 0, 0).contains(*group.T))


def test_gate_points_respect_vdd():
    vs, vgs, vds = gate_points((0.0, -1.8, 4 * VT), (1.6, 0.5, 1.6), [], below_vdd, seed=3, count=300)
    assert np.all(vs + vds <= VDD)
    assert np.any(vs > 0.9) and np.any(vds > 0.9)


def test_gate_points_follow_seed():
    windows = gate_windows()
    first = gate_points(LO, HI, windows, below_vdd, seed=7)
    again = gate_points(LO, HI, windows, below_vdd, seed=7)
    other = gate_points(LO, HI, windows, below_vdd, seed=8)

    for a, b in zip(first, again):
        np.testing.assert_array_equal(a, b)
    assert not np.allclose(first[0], other[0])


def test_gate_points_without_physical_domain_raise():
    with pytest.raises(ValueError, match="inside the physical domain"):
        gate_points((1.0, -1.0, 0.9), (1.5, 0.5, 1.0), [], below_vdd, seed=1)
