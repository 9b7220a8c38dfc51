import json
import math

import numpy as np
import pytest

from leakfit.cells import (CHECK_STEP, CROSSING_STEP, FINE_STEP, LIMIT_PCT, CellResult, CrossingCheck, VectorResult,
                           crossing_check, interval_sweeps, model_path, write, write_if_passing)
from leakfit.pieces import Piece, PiecewiseModel, fit_pieces

CELL = "sky130_fd_sc_hd__nand3_1"
CORNER = "tt_110C_1v80"


def vector(name, worst_pct, current=2e-12, supply_pct=1.0, crossing_pct=None, supply_crossing_pct=None):
    v = -0.3 + 0.025 * np.arange(85)
    model = fit_pieces(v, current * np.exp(-3.5 * v), 0.01 * current)
    supply = fit_pieces(v, 1.1 * current * np.exp(-2.5 * v), 0.01 * current)
    crossing, supply_crossing = (None if pct is None else CrossingCheck(1, pct, 0.0012)
                                 for pct in (crossing_pct, supply_crossing_pct))
    return VectorResult(name, model, current, worst_pct, 0.0125, np.array([worst_pct]), supply=supply,
                        supply_worst_pct=supply_pct, crossing=crossing, supply_crossing=supply_crossing)


def cell(*vectors):
    return CellResult(CELL, CORNER, list(vectors), 0.0)


def read_back(path):
    data = json.loads(path.read_text())
    return data, {name: PiecewiseModel.from_dict(model) for name, model in data["vectors"].items()}


# AT THE LIMIT

def test_limit_is_five_percent():
    assert LIMIT_PCT == 5.0


@pytest.mark.parametrize("worst_pct", [4.99, 5.0])
def test_cell_just_inside_is_written_and_reads_back(tmp_path, worst_pct):
    result = cell(vector("000", worst_pct), vector("111", 1.0, current=6.5e-12))
    path = write_if_passing(result, tmp_path / "cells")

    assert path == tmp_path / "cells" / "nand3_1.json"
    data, models = read_back(path)
    assert (data["cell"], data["corner"], data["unit"]) == (CELL, CORNER, "A")
    assert models == {v.vector: v.model for v in result.vectors}
    assert {name: PiecewiseModel.from_dict(entry) for name, entry in data["supply"].items()} == {
        v.vector: v.supply for v in result.vectors}


@pytest.mark.parametrize("supply_pct", [5.0, 5.01])
def test_supply_current_decides_with_the_pin(tmp_path, supply_pct):
    result = cell(vector("000", 1.0), vector("111", 1.0, supply_pct=supply_pct))
    path = write_if_passing(result, tmp_path / "cells")
    assert (path is not None) == (supply_pct <= LIMIT_PCT)
    assert result.supply_worst_pct == supply_pct


def test_cell_just_past_is_not_written(tmp_path):
    folder = tmp_path / "cells"
    assert write_if_passing(cell(vector("000", 5.01)), folder) is None
    assert not (folder / "nand3_1.json").exists()


def test_cell_just_past_removes_its_earlier_file(tmp_path):
    folder = tmp_path / "cells"
    earlier = write(cell(vector("000", 1.0)), folder)
    other = write(CellResult("sky130_fd_sc_hd__nor2_2", CORNER, [vector("00", 1.0)], 0.0), folder)

    assert write_if_passing(cell(vector("000", 5.01)), folder) is None
    assert not earlier.exists()
    assert other.exists()


# WORST VECTOR DECIDES

@pytest.mark.parametrize("errors", [(5.01, 0.5), (0.5, 5.01)])
def test_worse_vector_past_the_limit_leaves_the_cell_out(tmp_path, errors):
    result = cell(vector("000", errors[0]), vector("111", errors[1]))
    assert result.worst_pct == 5.01
    assert write_if_passing(result, tmp_path) is None
    assert not model_path(result, tmp_path).exists()


@pytest.mark.parametrize("errors", [(4.99, 0.5), (0.5, 4.99)])
def test_worse_vector_inside_the_limit_writes_the_cell(tmp_path, errors):
    result = cell(vector("000", errors[0]), vector("111", errors[1]))
    assert result.worst_pct == 4.99
    path = write_if_passing(result, tmp_path)
    assert set(read_back(path)[1]) == {"000", "111"}


# GARBLED RESULTS

@pytest.mark.parametrize("vectors", [
    [vector("000", math.nan)],
    [vector("000", math.inf)],
    [vector("000", 1.0), vector("111", math.nan)],
    [vector("000", -1.0)],
    [],
])
def test_garbled_result_raises_and_writes_nothing(tmp_path, vectors):
    folder = tmp_path / "cells"
    with pytest.raises(ValueError):
        write_if_passing(cell(*vectors), folder)
    assert not folder.exists() or not any(folder.iterdir())


# CROSSINGS

@pytest.mark.parametrize("crossing_pct", [5.0, 5.01])
def test_crossing_decides_with_the_pin(tmp_path, crossing_pct):
    result = cell(vector("000", 1.0, crossing_pct=crossing_pct), vector("111", 1.0))
    path = write_if_passing(result, tmp_path / "cells")
    assert (path is not None) == (crossing_pct <= LIMIT_PCT)
    assert result.crossing_worst_pct == crossing_pct


@pytest.mark.parametrize("errors", [(5.01, 0.5), (0.5, 5.01)])
def test_worse_crossing_of_pin_or_supply_decides(tmp_path, errors):
    result = cell(vector("000", 1.0, crossing_pct=errors[0]), vector("001", 1.0, supply_crossing_pct=errors[1]))
    assert result.crossing_worst_pct == 5.01
    assert write_if_passing(result, tmp_path) is None


def test_cell_whose_models_keep_their_sign_has_no_crossing_figure(tmp_path):
    result = cell(vector("000", 1.0), vector("111", 1.0))
    assert result.crossing_worst_pct is None
    assert write_if_passing(result, tmp_path) is not None


@pytest.mark.parametrize("pct", [math.nan, -1.0])
def test_garbled_crossing_raises(tmp_path, pct):
    with pytest.raises(ValueError):
        write_if_passing(cell(vector("000", 1.0, crossing_pct=pct)), tmp_path / "cells")


# A line through zero at 1.5 uV with a floor of 1e-16 A; the reference
# leaves the model by a share of the floor at the crossing itself.
LINE = PiecewiseModel([Piece(0.0, 0.001, 1.5e-16, 1e-10, "linear")])
FLOOR = 1e-16


@pytest.mark.parametrize("gap, inside", [(0.0499, True), (0.0501, False)])
def test_crossing_check_just_inside_and_past_the_limit(gap, inside):
    points = np.array([0.5e-6, 1.5e-6, 2.5e-6])
    reference = LINE.current(points) + np.array([0.0, gap * FLOOR, 0.0])
    check = crossing_check(LINE, FLOOR, [0], points, reference)
    assert check.worst_pct == pytest.approx(gap * 100, rel=1e-6)
    assert check.worst_vvg == 1.5e-6
    assert (check.worst_pct <= LIMIT_PCT) == inside


@pytest.mark.parametrize("points, reference", [
    ([1e-6, 2e-6], [0.0, np.nan]),
    ([1e-6, 2e-6], [0.0, np.inf]),
    ([1e-6, 2e-6], [0.0]),
    ([], []),
])
def test_crossing_check_of_a_garbled_run_raises(points, reference):
    with pytest.raises(ValueError):
        crossing_check(LINE, FLOOR, [0], points, reference)


def test_check_points_stay_off_every_point_the_fit_reads():
    grid = -0.45 + FINE_STEP * np.arange(2000)
    sweeps = interval_sweeps(grid, [451, 452], ["alter v_a = 0"], CHECK_STEP, CHECK_STEP / 2)
    finer = interval_sweeps(grid, [451], [], CROSSING_STEP, CROSSING_STEP)[0].values
    assert len(finer) == 9 and grid[451] < finer[0] and finer[-1] < grid[452]
    assert [s.alters for s in sweeps] == [["alter v_a = 0"], []]
    for sweep, j in zip(sweeps, (451, 452)):
        points = sweep.values
        assert len(points) == round(FINE_STEP / CHECK_STEP)
        assert grid[j] < points[0] and points[-1] < grid[j + 1]
        steps = (points - grid[j]) / CROSSING_STEP
        assert np.min(np.abs(steps - np.round(steps))) > 0.04
