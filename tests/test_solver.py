import json
import math

import numpy as np
import pytest

from leakfit import block, capacitance, composition, solver
from leakfit.footer import EDGE_START
from leakfit.netlist import read_all
from leakfit.pieces import Piece, PiecewiseModel

from conftest import CASES

LOW, TOP, VDD = -0.45, 1.5, 1.8
START = 2e-9


# SMALL BLOCKS

def straight(at_zero, slope):
    """A current of at_zero - slope*V over the whole range, in A."""
    return PiecewiseModel([Piece(LOW, TOP, at_zero, slope, "linear")])


def hand_block(groups, footer, farads, supply_farads=0.0, grid=(LOW, 0.0, TOP)):
    """groups: (count, pin model, supply model). Constant capacitances in F
    unless given per grid point."""
    grid = np.asarray(grid, dtype=float)
    made = [solver.Group(f"cell{index}", "v", count, model, supply)
            for index, (count, model, supply) in enumerate(groups)]
    return solver.BlockModel("hand", VDD, TOP, made, footer, grid, np.broadcast_to(farads, grid.shape).astype(float),
                             np.broadcast_to(supply_farads, grid.shape).astype(float))


def stored_block(scale=1.0, reverse=False):
    data = json.loads((CASES / "block_steady.json").read_text())
    groups = []
    for entry in data["groups"]:
        model = PiecewiseModel.from_dict(entry["model"])
        if scale != 1.0:
            model = PiecewiseModel([Piece(p.v_lo, p.v_hi, p.ii * scale, p.ki, p.kind) for p in model.pieces])
        groups.append(solver.Group(entry["cell"], entry["vector"], entry["count"], model, model))
    if reverse:
        groups.reverse()
    grid = np.array(data["vvg_v"])
    return solver.BlockModel("stored", data["vdd"], data["top"], groups,
                             PiecewiseModel.from_dict(data["footer"]), grid,
                             np.array(data["c_ff"]) * capacitance.FEMTO, np.array(data["cvdd_ff"]) * capacitance.FEMTO)


# SINGLE REGION, HAND CALCULATION
# Cells 10 pA - 20 pA/V * V, footer 5 pA/V * V, C = 10 fF: the net current
# 10 pA - 25 pA/V * V has its root at 0.4 V and C/S = 400 us. From V0 =
# -0.2 V, V(t) = 0.4 - 0.6 exp(-t/400 us), so after 400 us V = 0.4 - 0.6/e =
# 0.179272 V, and V reaches 0 V after 400 us * ln(1.5) = 162.186 us and
# 0.2 V after 400 us * ln(3) = 439.445 us.

def linear_block():
    return hand_block([(1, straight(10e-12, 20e-12), straight(10e-12, 20e-12))], straight(0.0, -5e-12), 10e-15)


def test_single_region_closed_form_against_the_hand_calculation():
    trajectory = solver.solve(linear_block(), -0.2, START, 1)
    assert trajectory.v_stop == pytest.approx(0.4, abs=1e-9)
    assert trajectory.vvg(START + 400e-6) == pytest.approx(0.179272, abs=1e-6)
    assert trajectory.vvg(START) == pytest.approx(-0.2, abs=1e-12)


def test_crossing_times_against_the_hand_calculation():
    trajectory = solver.solve(linear_block(), -0.2, START, 3)
    first, second, last = trajectory.regions
    assert first.end - START == pytest.approx(162.186e-6, rel=1e-5)
    assert second.end - START == pytest.approx(439.445e-6, rel=1e-5)
    assert math.isinf(last.end)
    assert trajectory.vvg(second.end) == pytest.approx(0.2, abs=1e-9)


def test_fine_integration_holds_the_hand_case():
    times = START + np.array([1e-6, 100e-6, 400e-6, 2e-3])
    expected = 0.4 - 0.6 * np.exp(-(times - START) / 400e-6)
    assert np.max(np.abs(solver.integrate(linear_block(), -0.2, START, times) - expected)) < 1e-6


# ENERGY, HAND CALCULATION
# No cell leaks, and the footer's 20 pA/V brings VVG back from -0.2 V to 0 V
# through C = 10 fF, V(t) = -0.2 exp(-t/500 us). With 4 fF to VDD the cvdd
# column is -4 fF (charge into VPWR per volt of VVG rise), so Es = VDD *
# 4 fF * V(t): -0.52975 fJ after 500 us.

def test_energy_without_leakage_is_vdd_cvdd_vvg():
    model = hand_block([(1, straight(0.0, 0.0), straight(0.0, 0.0))], straight(0.0, -20e-12), 10e-15, -4e-15)
    trajectory = solver.solve(model, -0.2, START, 18)
    for elapsed in (1e-6, 100e-6, 500e-6, 3e-3):
        at = START + elapsed
        assert trajectory.energy_saved(at) == pytest.approx(VDD * 4e-15 * trajectory.vvg(at), rel=1e-9, abs=1e-24)
    assert trajectory.energy_saved(START + 500e-6) == pytest.approx(-0.52975e-15, rel=1e-3)


def test_equation_21_agrees_where_the_footer_carries_nothing():
    cells = PiecewiseModel([Piece(LOW, TOP, 50e-12, 3.0, "exponential")])
    model = hand_block([(2, cells, cells)], straight(0.0, 0.0), 10e-15)
    trajectory = solver.solve(model, -0.1, START, 18)
    assert not solver.steady(model, -0.1)[1]
    at = START + 20e-6
    assert trajectory._region(at) is not trajectory.regions[-1]
    assert trajectory.energy_saved(at) == pytest.approx(trajectory.energy_saved_paper(at), rel=1e-6)


def test_energy_books_the_supply_current_not_the_pin_current():
    pin = straight(10e-12, 0.0)
    supply = straight(4e-12, 0.0)
    model = hand_block([(1, pin, supply)], straight(0.0, -10e-12), 10e-15)
    trajectory = solver.solve(model, -0.1, START, 18)
    at = START + 1e-6
    drawn = 4e-12 * (at - EDGE_START)
    assert trajectory.energy_saved(at) == pytest.approx(VDD * (4e-12 * (at - EDGE_START) - drawn), abs=1e-22)


# STEADY VVG
# The stored block at V_stop = 0.39521 V: 3 * 20 pA * exp(-4 V) = 12.348 pA,
# 2 * 10 pA * exp(-2 V) = 9.073 pA and the footer 2 pA * exp(6 V) = 21.421 pA.
# K_cells = (4 * 12.348 + 2 * 9.073) / 21.421 = 3.1529 /V, K_net = 6 + 3.1529 =
# 9.1529 /V, so cells 5 % stronger move V_stop by ln(1.05) / 9.1529 = 5.3306 mV.

def test_steady_of_the_stored_block_against_the_hand_calculation():
    v_stop, rooted = solver.steady(stored_block(), -0.3)
    assert rooted and v_stop == pytest.approx(0.39521, abs=2e-5)


def test_cell_currents_five_percent_up_move_the_steady_vvg_as_calculated():
    before, _ = solver.steady(stored_block(), -0.3)
    after, _ = solver.steady(stored_block(1.05), -0.3)
    assert (after - before) == pytest.approx(5.3306e-3, rel=5e-3)


def test_steady_ignores_the_order_of_unequal_groups():
    forward, _ = solver.steady(stored_block(), -0.3)
    backward, _ = solver.steady(stored_block(reverse=True), -0.3)
    assert forward == backward


@pytest.mark.parametrize("reverse", [False, True])
def test_steady_takes_the_first_root_above_v0(reverse):
    # The net current falls through zero at 0.2 V and rises through it
    # again at 0.6 V, the two groups listed in either order.
    falling = PiecewiseModel([Piece(LOW, 0.4, 20e-12, 100e-12, "linear"),
                              Piece(0.4, TOP, -60e-12, -100e-12, "linear")])
    flat = straight(5e-12, 0.0)
    groups = [(1, falling, falling), (1, flat, flat)]
    model = hand_block(groups[::-1] if reverse else groups, straight(5e-12, 0.0), 10e-15)
    assert solver.steady(model, -0.1) == (pytest.approx(0.2, abs=1e-8), True)


def test_footer_dropped_stops_at_the_top_with_a_value():
    cells = PiecewiseModel([Piece(LOW, TOP, 50e-12, 3.0, "exponential")])
    model = hand_block([(2, cells, cells)], straight(0.0, 0.0), 10e-15)
    times = START * np.geomspace(1, 1e6, 18)
    solution = solver.written(model, -0.1, START, times)
    assert solution.trajectory.v_stop == TOP and not solution.trajectory.rooted
    assert np.all(np.isfinite(solution.trajectory.vvg(times)))


def test_net_current_not_charging_at_v0_fails():
    model = hand_block([(1, straight(1e-12, 0.0), straight(1e-12, 0.0))], straight(2e-12, 0.0), 10e-15)
    with pytest.raises(solver.SolverError, match="not charging"):
        solver.steady(model, 0.1)


def test_v0_below_the_tables_fails():
    with pytest.raises(solver.SolverError, match="outside the block's tables"):
        solver.steady(linear_block(), -0.5)


# REGION CAPACITANCE
# Table at -0.45, -0.1, 0, 0.2, 0.7, 1.5 V holding 30, 26, 21, 17, 12 and
# 9 fF. [-0.3, -0.2] lies inside the first interval, where C runs 30 -
# 4 * (V + 0.45) / 0.35: 28.2857 fF at -0.3 and 27.1429 fF at -0.2 V, mean
# 27.7143 fF. [-0.05, 0.5] crosses two grid points: 23.5 fF at -0.05 and
# 14 fF at 0.5 V give (0.05 * 22.25 + 0.2 * 19 + 0.3 * 15.5) / 0.55 =
# 17.3864 fF. [1.0, 1.4] lies in the last interval: 10.875 and 9.375 fF,
# mean 10.125 fF.

@pytest.mark.parametrize("low, high, expected_ff", [(-0.3, -0.2, 27.7143), (-0.05, 0.5, 17.3864),
                                                   (1.0, 1.4, 10.125)])
def test_region_capacitance_off_the_grid(low, high, expected_ff):
    model = hand_block([(1, straight(1e-12, 0.0), straight(1e-12, 0.0))], straight(0.0, 0.0),
                       np.array([30.0, 26.0, 21.0, 17.0, 12.0, 9.0]) * 1e-15,
                       grid=(LOW, -0.1, 0.0, 0.2, 0.7, TOP))
    assert solver.region_capacitance(model, low, high) * 1e15 == pytest.approx(expected_ff, rel=1e-5)


def test_region_capacitance_outside_the_table_fails():
    with pytest.raises(ValueError, match="outside the grid"):
        solver.region_capacitance(linear_block(), 1.4, 1.6)


# WRITTEN REGION COUNT

def curved_block():
    cells = PiecewiseModel([Piece(LOW, TOP, 200e-12, 12.0, "exponential")])
    footer = PiecewiseModel([Piece(LOW, TOP, 1e-12, -8.0, "exponential")])
    return hand_block([(4, cells, cells)], footer, 40e-15)


def test_written_solver_doubles_until_within_the_gap():
    times = START * np.geomspace(1, 1e5, 18)
    solution = solver.written(curved_block(), -0.35, START, times)
    assert solution.within and solution.gap_mv <= solver.GAP_LIMIT_MV
    assert [count for count, _ in solution.counts] == [18 * 2 ** n for n in range(len(solution.counts))]
    assert all(gap > solver.GAP_LIMIT_MV for _, gap in solution.counts[:-1])


def test_written_solver_stops_at_its_largest_count(monkeypatch):
    monkeypatch.setattr(solver, "LARGEST_COUNT", 36)
    monkeypatch.setattr(solver, "GAP_LIMIT_MV", 1e-9)
    solution = solver.written(curved_block(), -0.35, START, START * np.geomspace(1, 1e5, 18))
    assert not solution.within and [count for count, _ in solution.counts] == [18, 36]


def test_paper_form_leaves_the_last_line_free():
    model = curved_block()
    v_stop, _ = solver.steady(model, -0.35)
    pinned = solver.solve(model, -0.35, START, 18).regions[-1]
    free = solver.solve(model, -0.35, START, 18, pinned=False).regions[-1]
    assert pinned.rate(v_stop) == pytest.approx(0.0, abs=1e-25)
    assert abs(free.rate(v_stop)) > 1e-16


# BLOCK MODEL FROM A CASE
# Pair at 1000: u1 (nand3_1) sees 1LL with A on a primary input, and its
# high output drives u2 (nor2_2) A, so u2 sees 1L. Only u2's A is booked to
# the supply.

@pytest.fixture(scope="module")
def pair(netlists):
    folder, combined = netlists
    found = read_all([combined])
    return composition.load_case(CASES / "block_pair.toml", found), found


def constant_table(c_ff, cvdd_ff, pins):
    grid = (LOW, 0.0, TOP)
    return capacitance.Table(grid, (c_ff,) * 3, (c_ff,) * 3, (cvdd_ff,) * 3,
                             {pin: (value,) * 3 for pin, value in pins.items()})


def test_one_pins_are_booked_to_their_driver(pair):
    case, found = pair
    model = straight(1e-12, 0.0)
    tables = {"sky130_fd_sc_hd__nand3_1": {"1LL": constant_table(5.0, 1.0, {"A": 10.0, "B": 1000.0,
                                                                            "C": 1000.0})},
              "sky130_fd_sc_hd__nor2_2": {"1L": constant_table(7.0, 2.0, {"A": 100.0, "B": 1000.0})}}
    models = {name: {vector: model for vector in entry} for name, entry in tables.items()}
    drain = capacitance.Table((LOW, 0.0, TOP), (3.0,) * 3, (3.0,) * 3)
    built = solver.block_model(case, found, "1000", models, models, tables, straight(0.0, -1e-12), drain, VDD, TOP)
    assert built.capacitance(0.3) * 1e15 == pytest.approx(15.0)
    assert built.supply_charge(0.1) * 1e15 == pytest.approx((1.0 + 2.0 + 100.0) * 0.1)


def test_block_model_without_a_table_fails(pair):
    case, found = pair
    model = straight(1e-12, 0.0)
    models = {"sky130_fd_sc_hd__nand3_1": {"1LL": model}, "sky130_fd_sc_hd__nor2_2": {"1L": model}}
    drain = capacitance.Table((LOW, 0.0, TOP), (3.0,) * 3, (3.0,) * 3)
    with pytest.raises(composition.CaseError, match="nor2_2 1L"):
        solver.block_model(case, found, "1000", models, models,
                           {"sky130_fd_sc_hd__nand3_1": {"1LL": constant_table(5.0, 1.0, {"A": 1.0, "B": 1.0,
                                                                                         "C": 1.0})}},
                           straight(0.0, -1e-12), drain, VDD, TOP)


# CHECK FIGURES

def test_energy_error_uses_the_floor_only_where_the_reference_is_small():
    assert block.EnergyPoint(1e-6, 10e-15, 10.5e-15, 0.0, 1e-15).pct == pytest.approx(5.0)
    assert block.EnergyPoint(1e-6, 0.1e-15, 0.6e-15, 0.0, 1e-15).pct == pytest.approx(50.0)


@pytest.mark.parametrize("values", [{"a": 4.0, "b": 9.0, "c": 12.0}, {"c": 12.0, "b": 9.0, "a": 4.0}])
def test_gated_worst_takes_the_passing_cases_in_either_order(values):
    passing = {key: value <= 10 for key, value in values.items()}
    assert block.gated_worst(values, passing) == 9.0


def test_gated_worst_with_none_passing_gives_the_worst_of_all():
    values = {"a": 12.0, "b": 30.0}
    assert block.gated_worst(values, {"a": False, "b": False}) == 30.0
