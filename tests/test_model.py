import numpy as np
import pytest

from leakfit.model import DeviceModel, Window, ln_law, load_models, save_models, thermal_voltage

VT = thermal_voltage(110)


def two_windows(blend=0.05):
    # Windows meet at VS = 0.5 V; every exponent differs between them.
    left = Window((0.0, -1.0, 0.1), (0.5, 0.5, 1.5), -30.0, 20.0, 2.0, 27.0)
    right = Window((0.5, -1.0, 0.1), (1.0, 0.5, 1.5), -28.8, 21.0, 1.5, 28.5)
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, True, [left, right], blend)


def at(model, vs, vgs, vds):
    return float(model.ln_current(vs + vgs, vs + vds, vs))


def test_thermal_voltage_at_110_c():
    assert thermal_voltage(110) == pytest.approx(0.033017, abs=1e-6)


def test_law_with_and_without_factor():
    assert ln_law(-30.0, 20.0, 2.0, 27.0, 0.1, 1.0, 0.1) == pytest.approx(-30.0 + 2.0 + 2.0 - 2.7)
    with_factor = ln_law(-30.0, 20.0, 2.0, 27.0, 0.1, 0.1 + 4 * VT, 0.1, VT)
    without = ln_law(-30.0, 20.0, 2.0, 27.0, 0.1, 0.1 + 4 * VT, 0.1)
    assert with_factor - without == pytest.approx(np.log(1 - np.exp(-4)))


def test_own_window_away_from_faces():
    model = two_windows()
    for vs, window in ((0.2, model.windows[0]), (0.8, model.windows[1])):
        expected = ln_law(window.ln_i0, window.k1, window.k2, window.k3, vs - 0.2, vs + 0.6, vs, VT)
        assert at(model, vs, -0.2, 0.6) == pytest.approx(expected, abs=1e-12)


def test_blend_is_continuous_across_a_face():
    model = two_windows()
    values = [at(model, vs, -0.2, 0.6) for vs in np.linspace(0.4, 0.6, 2001)]
    assert np.max(np.abs(np.diff(values))) < 1e-3
    unblended = two_windows(blend=0.0)
    steps = [at(unblended, vs, -0.2, 0.6) for vs in (0.5 - 1e-9, 0.5 + 1e-9)]
    assert abs(steps[1] - steps[0]) > 0.1


def test_blend_halfway_in_both_directions():
    model = two_windows()
    left, right = model.windows
    point = (0.5 - 0.025, -0.2, 0.6)
    weights = model.weights(point[0] + point[1], point[0] + point[2], point[0])
    assert weights == pytest.approx([2 / 3, 1 / 3])
    point = (0.5 + 0.025, -0.2, 0.6)
    weights = model.weights(point[0] + point[1], point[0] + point[2], point[0])
    assert weights == pytest.approx([1 / 3, 2 / 3])


def test_point_path_equals_array_path():
    model = two_windows()
    vs = np.array([-0.3, 0.2, 0.47, 0.5, 0.53, 0.9, 1.4])
    vgs, vds = np.full(7, -0.3), np.full(7, 0.7)
    arrays = model.exponents(vs + vgs, vs + vds, vs)
    for index, value in enumerate(vs):
        point = model.exponents(float(value + vgs[index]), float(value + vds[index]), float(value))
        assert point == pytest.approx([a[index] for a in arrays], abs=1e-12)


def test_outside_the_box_takes_the_nearest_face():
    model = two_windows()
    assert model.exponents(1.5 - 0.2, 1.5 + 0.6, 1.5) == pytest.approx(model.exponents(0.8, 1.6, 1.0))


def test_models_round_trip(tmp_path):
    model = two_windows()
    save_models(tmp_path / "devices.json", [model])
    again = load_models(tmp_path / "devices.json")[0]
    assert again == model
    assert at(again, 0.49, -0.1, 0.5) == at(model, 0.49, -0.1, 0.5)


def row_of_windows(count=6, blend=0.05):
    windows = [Window((0.2 * k, -1.0, 0.1), (0.2 * (k + 1), 0.5, 1.5), -30.0 + 0.3 * k, 20.0 + 0.1 * k,
                      2.0 - 0.05 * k, 27.0 + 0.2 * k) for k in range(count)]
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, True, windows, blend)


def test_chosen_windows_give_the_same_bits():
    model = row_of_windows()
    vs = np.array([0.37, 0.4, 0.41, 0.43, 0.55])
    vg, vd = vs - 0.3, vs + 0.7
    chosen = np.array([1, 2, 3])
    assert np.array_equal(model.ln_current(vg, vd, vs, chosen), model.ln_current(vg, vd, vs))
    assert np.array_equal(model.window_index(vg, vd, vs, chosen), model.window_index(vg, vd, vs))


def test_chosen_windows_without_a_blend_pick_the_nearest():
    model = row_of_windows(blend=0.0)
    vs = np.array([0.39, 0.41, 0.59])
    vg, vd = vs - 0.3, vs + 0.7
    assert np.array_equal(model.weights(vg, vd, vs, np.array([1, 2])), model.weights(vg, vd, vs))


# BUCKETS

def tiled(counts=(5, 4, 3), blend=0.05, gap=False):
    # A box tiled by windows of unequal widths, every window with its own law.
    edges = [np.cumsum(np.r_[0, np.linspace(1, 2, n)]) for n in counts]
    edges = [lo + (hi - lo) * e / e[-1] for e, lo, hi in zip(edges, (0.0, -1.0, 0.05), (1.0, 0.5, 1.5))]
    windows = []
    for i in range(counts[0]):
        for j in range(counts[1]):
            for k in range(counts[2]):
                if gap and (i, j, k) == (1, 1, 1):
                    continue
                n = len(windows)
                windows.append(Window((edges[0][i], edges[1][j], edges[2][k]),
                                      (edges[0][i + 1], edges[1][j + 1], edges[2][k + 1]),
                                      -30.0 + 0.11 * n, 20.0 + 0.07 * n, 2.0 - 0.013 * n, 27.0 + 0.05 * n))
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, True, windows, blend)


def full_search(model, vg, vd, vs):
    # The search of every window, as before the buckets.
    outside = model._outside(vg, vd, vs)
    weight = np.prod(np.clip(1 - outside / model.blend, 0, 1), axis=-1)
    weight = weight / np.sum(weight, axis=-1, keepdims=True)
    return weight, np.argmin(np.sum(outside ** 2, axis=-1), axis=-1)


def probe_points(model, count=400, seed=3):
    rng = np.random.default_rng(seed)
    lo, hi = model._tables()[3:]
    inside = rng.uniform(lo - 0.1, hi + 0.1, size=(count, 3))
    faces = np.array([w.lo for w in model.windows] + [w.hi for w in model.windows], dtype=float)
    near = faces + rng.uniform(-model.blend, model.blend, size=faces.shape)
    points = np.concatenate([inside, faces, near])
    vs, vgs, vds = points.T
    return vs + vgs, vs + vds, vs


@pytest.mark.parametrize("blend", [0.05, 0.02])
def test_buckets_give_the_bits_of_a_full_search(blend):
    model = tiled(blend=blend)
    vg, vd, vs = probe_points(model)
    weight, index = full_search(model, vg, vd, vs)

    assert np.array_equal(model.weights(vg, vd, vs), weight)
    assert np.array_equal(model.window_index(vg, vd, vs), index)

    # One point sums the weights first and divides after, as it always has.
    outside = model._outside(vg, vd, vs)
    raw = np.prod(np.clip(1 - outside / model.blend, 0, 1), axis=-1)
    for number in range(0, len(vs), 37):
        own = tuple((raw[number] @ model._tables()[2]) / raw[number].sum())
        assert model.exponents(float(vg[number]), float(vd[number]), float(vs[number])) == own


def test_points_off_the_box_take_its_nearest_face_through_buckets():
    model = tiled()
    vs = np.array([-0.4, 1.7, 0.5])
    vg, vd = vs + np.array([-1.6, 0.9, 0.0]), vs + np.array([0.01, 2.0, 0.7])
    weight, index = full_search(model, vg, vd, vs)
    assert np.array_equal(model.weights(vg, vd, vs), weight)
    assert np.array_equal(model.window_index(vg, vd, vs), index)


def test_a_box_with_a_hole_leaves_the_buckets_for_a_full_search():
    model = tiled(counts=(3, 3, 3), gap=True)
    assert not model._buckets()[0]
    vg, vd, vs = probe_points(model, count=50)
    chosen = np.arange(len(model.windows))
    assert np.array_equal(model.ln_current(vg, vd, vs), model.ln_current(vg, vd, vs, chosen), equal_nan=True)


def test_split_window_keeps_the_tables_of_a_rebuild():
    model = tiled()
    model._tables()
    first = model.windows[7]
    middle = (first.lo[0] + first.hi[0]) / 2
    halves = [Window(first.lo, (middle,) + first.hi[1:], -31.0, 19.0, 2.5, 26.0),
              Window((middle,) + first.lo[1:], first.hi, -29.0, 21.0, 1.5, 28.0)]

    model.split_window(7, halves)
    kept = model._tables()
    rebuilt = tiled()
    rebuilt.windows[7:8] = halves

    for ours, theirs in zip(kept, rebuilt._tables()):
        assert np.array_equal(ours, theirs)


def test_one_search_gives_current_and_window():
    model = tiled()
    vg, vd, vs = probe_points(model, count=60)
    chosen = np.arange(len(model.windows))
    ln_current, index = model.ln_current_and_window(vg, vd, vs, chosen)
    assert np.array_equal(ln_current, model.ln_current(vg, vd, vs, chosen), equal_nan=True)
    assert np.array_equal(index, model.window_index(vg, vd, vs, chosen))
