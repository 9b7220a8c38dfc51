import json

import numpy as np
import pytest

from leakfit.pieces import (SLOPE_LIMIT, Piece, PiecewiseModel, fit_across_crossings, fit_pieces, relative_error,
                            sign_changes)

STEP = 0.025


def grid(lo, hi):
    return lo + STEP * np.arange(round((hi - lo) / STEP) + 1)


def floor_of(v, i):
    return 0.01 * abs(np.interp(0.0, v, i))


def measured_ends(model, v, i):
    for piece in model.pieces:
        yield piece, i[v == piece.v_lo][0], i[v == piece.v_hi][0]


def three_points(error):
    # Middle point placed so that the exponential through the ends is off by
    # exactly `error` of the point's own value.
    v = np.array([0.0, STEP, 2 * STEP])
    i = 1e-12 * np.exp(-12.0 * v)
    i[1] = i[1] / (1 + error)
    return v, i


# ONE PIECE

def test_pure_exponential_is_one_piece():
    v = grid(-0.2, 1.6)
    i = 2e-12 * np.exp(-3.5 * v)
    model = fit_pieces(v, i, floor_of(v, i))

    assert model.piece_count == 1
    assert model.flagged == 0
    piece = model.pieces[0]
    assert piece.kind == "exponential"
    assert piece.ii == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert piece.ki == pytest.approx(3.5, rel=1e-12)
    assert (piece.v_lo, piece.v_hi) == (v[0], v[-1])


def test_negative_exponential_keeps_its_sign():
    v = grid(0.0, 1.0)
    i = -4e-13 * np.exp(-2.0 * v)
    model = fit_pieces(v, i, floor_of(v, i))

    assert model.piece_count == 1
    assert model.pieces[0].ii == pytest.approx(-4e-13, rel=1e-12, abs=0)
    assert model.pieces[0].ki == pytest.approx(2.0, rel=1e-12)


# SPLITS

def test_kink_splits_at_the_kink_and_holds_every_point():
    v = grid(0.0, 1.0)
    i = np.where(v <= 0.5, 1e-12 * np.exp(-10.0 * v), 1e-12 * np.exp(-5.0 - 20.0 * (v - 0.5)))
    floor = floor_of(v, i)
    model = fit_pieces(v, i, floor)

    # The chord across the kink misses its grid point by about 21 %, so the
    # split lands on 0.5 V exactly.
    assert model.piece_count == 2
    assert model.pieces[0].v_hi == model.pieces[1].v_lo == v[20]
    assert np.max(relative_error(model.current(v), i, floor)) <= 0.01


def test_point_just_past_tolerance_splits():
    v, i = three_points(0.0101)
    assert relative_error(Piece.through(v[0], i[0], v[2], i[2]).current(v[1]), i[1], 1e-30) \
        == pytest.approx(0.0101, rel=1e-9)
    model = fit_pieces(v, i, floor=1e-30)
    assert model.piece_count == 2


def test_point_just_inside_tolerance_merges():
    v, i = three_points(0.0099)
    model = fit_pieces(v, i, floor=1e-30)
    assert model.piece_count == 1


def test_tolerance_argument_moves_the_limit():
    v, i = three_points(0.0101)
    assert fit_pieces(v, i, floor=1e-30, tolerance=0.0102).piece_count == 1
    assert fit_pieces(v, i, floor=1e-30, tolerance=0.0100).piece_count == 2


# SIGN CHANGE AND FLOOR

def test_sign_change_gives_flagged_linear_piece():
    v = grid(0.0, 1.5)
    i = 3e-12 * np.exp(-4.0 * v) - 2e-13
    crossing = np.log(15.0) / 4.0
    floor = floor_of(v, i)
    model = fit_pieces(v, i, floor)

    assert model.flagged >= 1
    holding = [p for p in model.pieces if p.v_lo <= crossing <= p.v_hi]
    assert len(holding) == 1 and holding[0].kind == "linear"
    for piece, i_lo, i_hi in measured_ends(model, v, i):
        if piece.kind == "linear":
            assert i_lo * i_hi <= 0 or abs(np.log(i_lo / i_hi)) / (piece.v_hi - piece.v_lo) > SLOPE_LIMIT
        else:
            assert i_lo * i_hi > 0
    assert np.max(relative_error(model.current(v), i, floor)) <= 0.01


@pytest.mark.parametrize("slope, kind", [(SLOPE_LIMIT * 1.01, "linear"), (SLOPE_LIMIT * 0.99, "exponential")])
def test_steep_piece_is_linear(slope, kind):
    piece = Piece.through(0.0, 1e-12, 0.001, 1e-12 * np.exp(-slope * 0.001))
    assert piece.kind == kind


def test_zero_end_gives_linear_piece():
    v = np.array([0.0, STEP, 2 * STEP])
    i = np.array([2e-12, 1e-12, 0.0])
    model = fit_pieces(v, i, floor=1e-14)

    assert model.piece_count == 1
    assert model.pieces[0].kind == "linear"
    assert model.flagged == 1
    assert model.current(2 * STEP) == pytest.approx(0.0, abs=1e-27)


def test_floor_holds_a_point_beside_the_zero_crossing():
    # The middle point is 1e-16 A where the line through the ends reads 0, a
    # 100 % miss on its own value but 0.1 % of a 1e-13 A floor.
    v = np.array([0.0, STEP, 2 * STEP])
    i = np.array([1e-12, 1e-16, -1e-12])

    assert fit_pieces(v, i, floor=1e-13).piece_count == 1
    assert fit_pieces(v, i, floor=1e-20).piece_count == 2


def test_ends_out_of_double_range_give_linear_piece():
    v = np.array([1.0, 1.0 + STEP])
    i = np.array([1e-12, 1e-30])
    model = fit_pieces(v, i, floor=1e-14)

    assert model.pieces[0].kind == "linear"
    assert model.flagged == 1
    np.testing.assert_allclose(model.current(v), i, rtol=0, atol=1e-26)


# EVALUATION

def smooth_sweep():
    v = grid(-0.1, 1.3)
    i = 1e-12 * (np.exp(-8.0 * v) + 0.05 * np.exp(-1.0 * v))
    return v, i


def test_model_passes_through_every_piece_end():
    v, i = smooth_sweep()
    model = fit_pieces(v, i, floor_of(v, i))

    assert model.piece_count >= 3
    for piece, i_lo, i_hi in measured_ends(model, v, i):
        assert piece.current(piece.v_lo) == pytest.approx(i_lo, rel=1e-12, abs=0)
        assert piece.current(piece.v_hi) == pytest.approx(i_hi, rel=1e-12, abs=0)
        assert model.current(piece.v_lo) == pytest.approx(i_lo, rel=1e-12, abs=0)
        assert model.current(piece.v_hi) == pytest.approx(i_hi, rel=1e-12, abs=0)


def test_interpolation_off_grid_and_at_range_ends():
    v, i = smooth_sweep()
    assert len(np.unique(i)) == len(i)
    model = fit_pieces(v, i, floor_of(v, i))

    def expected(x):
        for piece, i_lo, i_hi in measured_ends(model, v, i):
            if piece.v_lo <= x <= piece.v_hi:
                return i_lo * (i_hi / i_lo) ** ((x - piece.v_lo) / (piece.v_hi - piece.v_lo))

    points = np.array([
        v[0],
        0.5 * (v[0] + v[1]),
        0.5 * (v[7] + v[8]) + 0.003,
        model.pieces[1].v_lo + 0.001,
        v[-2] + 0.01,
        v[-1],
    ])
    np.testing.assert_allclose(model.current(points), [expected(x) for x in points], rtol=1e-12)
    assert model.current(v[0]) == pytest.approx(i[0], rel=1e-12, abs=0)
    assert model.current(v[-1]) == pytest.approx(i[-1], rel=1e-12, abs=0)


def test_scalar_in_scalar_out():
    v, i = smooth_sweep()
    model = fit_pieces(v, i, floor_of(v, i))
    assert isinstance(model.current(0.3), float)
    assert model.current(np.array([[0.3, 0.4]])).shape == (1, 2)


def test_range_slack():
    v, i = smooth_sweep()
    model = fit_pieces(v, i, floor_of(v, i))

    assert model.current(v[-1] + 5e-10) == pytest.approx(i[-1], rel=1e-8, abs=0)
    assert model.current(v[0] - 5e-10) == pytest.approx(i[0], rel=1e-8, abs=0)
    with pytest.raises(ValueError):
        model.current(v[-1] + 2e-9)
    with pytest.raises(ValueError):
        model.current(v[0] - 2e-9)
    with pytest.raises(ValueError):
        model.current(np.array([0.2, 1.5]))
    with pytest.raises(ValueError):
        model.current(np.nan)


# RELATIVE ERROR

def test_relative_error_uses_the_larger_of_reference_and_floor():
    errors = relative_error([1.1, 0.02], [1.0, 0.01], floor=0.1)
    np.testing.assert_allclose(errors, [0.1, 0.1])


@pytest.mark.parametrize("floor", [0.0, -1.0, np.nan, np.inf])
def test_relative_error_rejects_bad_floor(floor):
    with pytest.raises(ValueError):
        relative_error(1.0, 1.0, floor)


def test_relative_error_rejects_nan():
    with pytest.raises(ValueError):
        relative_error([1.0, np.nan], [1.0, 1.0], 0.1)


# SERIALISATION

def test_json_round_trip():
    v, i = smooth_sweep()
    model = fit_pieces(v, i, floor_of(v, i))
    again = PiecewiseModel.from_dict(json.loads(json.dumps(model.to_dict())))

    assert again == model
    np.testing.assert_array_equal(again.current(v), model.current(v))


def garbled(change):
    v, i = smooth_sweep()
    data = fit_pieces(v, i, floor_of(v, i)).to_dict()
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda d: d["pieces"][0].update(kind="cubic"),
    lambda d: d["pieces"][1].update(v_lo=d["pieces"][1]["v_lo"] + 0.001),
    lambda d: d["pieces"][0].update(v_hi=d["pieces"][0]["v_lo"]),
    lambda d: d["pieces"][0].update(ii=float("nan")),
    lambda d: d["pieces"][0].pop("ki"),
    lambda d: d["pieces"][0].update(extra=1.0),
    lambda d: d.update(pieces=[]),
    lambda d: d.pop("pieces"),
])
def test_garbled_dict_raises(change):
    with pytest.raises((ValueError, KeyError)):
        PiecewiseModel.from_dict(garbled(change))


# GARBLED SWEEPS

@pytest.mark.parametrize("v, i", [
    ([0.0, 0.025, 0.05], [1.0, np.nan, 0.5]),
    ([0.0, np.nan, 0.05], [1.0, 0.8, 0.5]),
    ([0.0, 0.025, 0.05], [1.0, np.inf, 0.5]),
    ([0.05, 0.025, 0.0], [1.0, 0.8, 0.5]),
    ([0.0, 0.025, 0.025], [1.0, 0.8, 0.5]),
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 0.025, 0.05], [1.0, 0.8]),
    ([[0.0, 0.025]], [[1.0, 0.8]]),
])
def test_garbled_sweep_raises(v, i):
    with pytest.raises(ValueError):
        fit_pieces(v, i, floor=0.01)


@pytest.mark.parametrize("floor", [0.0, -1e-14, np.nan, np.inf])
def test_bad_floor_raises(floor):
    with pytest.raises(ValueError):
        fit_pieces([0.0, 0.025], [1e-12, 0.9e-12], floor)


# SIGN CHANGES

@pytest.mark.parametrize("values, expected", [
    ([3.0, 1.0, -1.0, -2.0], [1]),
    ([-3.0, -1.0, 1.0, 2.0], [1]),
    ([3.0, 0.0, -1.0], [0, 1]),
    ([3.0, 0.0, 1.0], [0, 1]),
    ([3.0, -1e-300, 2.0], [0, 1]),
    ([3.0, 2.0, 1.0], []),
])
def test_sign_changes(values, expected):
    assert list(sign_changes(values)) == expected


@pytest.mark.parametrize("values", [[1.0, np.nan, -1.0], [1.0, np.inf], [1.0], [], [[1.0, -1.0]]])
def test_garbled_sign_changes_raise(values):
    with pytest.raises(ValueError):
        sign_changes(values)


# PIECES ACROSS A ZERO CROSSING
# A difference of two leakages on a 1 mV grid with a tenth-of-a-millivolt
# grid inside the interval that holds its crossing.

def crossing_sweep():
    coarse = -0.01 + 0.001 * np.arange(31)
    fine = 0.004 + 0.0001 * np.arange(1, 10)
    v = np.sort(np.concatenate([coarse, fine]))
    i = 2e-13 * np.exp(-20.0 * v) - 1.8e-13 * np.exp(2.0 * v)
    return v, i


def test_crossing_interval_is_a_line_of_its_own():
    v, i = crossing_sweep()
    floor = floor_of(v, i)
    model = fit_across_crossings(v, i, floor)

    crossing = np.log(2e-13 / 1.8e-13) / 22.0
    holding = [p for p in model.pieces if p.v_lo <= crossing <= p.v_hi]
    assert len(holding) == 1 and holding[0].kind == "linear"
    assert holding[0].v_hi - holding[0].v_lo == pytest.approx(0.0001, rel=1e-6)
    for piece, i_lo, i_hi in measured_ends(model, v, i):
        assert piece.current(piece.v_lo) == pytest.approx(i_lo, rel=1e-9)
        assert piece.current(piece.v_hi) == pytest.approx(i_hi, rel=1e-9)
    assert np.max(relative_error(model.current(v), i, floor)) <= 0.01


def test_a_merged_line_may_span_the_crossing_where_the_crossing_fit_does_not():
    v, i = crossing_sweep()
    floor = floor_of(v, i)
    spanning = [p for p in fit_pieces(v, i, floor).pieces if p.current(p.v_lo) * p.current(p.v_hi) < 0]
    assert spanning and spanning[0].v_hi - spanning[0].v_lo > 0.0001
    for piece in fit_across_crossings(v, i, floor).pieces:
        if piece.current(piece.v_lo) * piece.current(piece.v_hi) < 0:
            assert piece.v_hi - piece.v_lo == pytest.approx(0.0001, rel=1e-6)


def test_zero_at_a_point_cuts_on_both_sides():
    v = 0.001 * np.arange(7)
    i = np.array([3e-13, 2e-13, 1e-13, 0.0, -1e-13, -2e-13, -3e-13])
    model = fit_across_crossings(v, i, floor=1e-15)
    assert [(p.v_lo, p.v_hi) for p in model.pieces] == [(v[0], v[2]), (v[2], v[3]), (v[3], v[4]), (v[4], v[6])]


def test_without_a_sign_change_the_pieces_are_the_merge():
    v = grid(-0.2, 1.6)
    i = np.where(v <= 0.5, 1e-12 * np.exp(-10.0 * v), 1e-12 * np.exp(-5.0 - 20.0 * (v - 0.5)))
    assert fit_across_crossings(v, i, floor_of(v, i)) == fit_pieces(v, i, floor_of(v, i))


@pytest.mark.parametrize("v, i", [
    ([0.0, 0.001, 0.002], [1.0, np.nan, -0.5]),
    ([0.002, 0.001, 0.0], [1.0, 0.8, -0.5]),
    ([0.0], [1.0]),
    ([0.0, 0.001, 0.002], [1.0, -0.8]),
])
def test_garbled_sweep_across_a_crossing_raises(v, i):
    with pytest.raises(ValueError):
        fit_across_crossings(v, i, floor=0.01)
