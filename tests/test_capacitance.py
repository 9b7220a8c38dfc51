import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES
from leakfit import cache as cache_module
from leakfit import capacitance, cells, netlist
from leakfit.cache import simulate, simulate_analyses
from leakfit.ngspice import NgspiceError, Session, StallError, Sweep, Transient, run_transient

NAND3 = "sky130_fd_sc_hd__nand3_1"
FEMTO = 1e-15

# Hand table with unequal steps and no two entries alike
VVG = (-0.45, -0.2, 0.0, 0.1, 0.35, 1.6)
C_FF = (7.5, 6.0, 7.0, 8.25, 5.125, 2.0)
FAST_FF = (7.25, 5.5, 6.75, 8.0, 4.5, 1.25)
CVDD_FF = (-1.5, -2.25, -1.0, -0.75, -3.0, 0.5)
PIN_FF = (-0.375, -0.5, -0.625, -0.875, -1.125, -0.25)


def hand_table(**changes):
    fields = dict(vvg=VVG, c=C_FF, c_fast=FAST_FF, cvdd=CVDD_FF, pins={"A": PIN_FF})
    fields.update(changes)
    return capacitance.Table(**fields)


def trapezoid(values, v):
    """Integral of the hand column from 0 to v by trapezoids over the grid
    points in between and the interpolated end, in fC."""
    grid = np.array(VVG)
    inside = [p for p in grid if min(0.0, v) < p < max(0.0, v)]
    nodes = sorted(set([0.0, v] + inside))
    heights = np.interp(nodes, grid, values)
    total = sum((b - a) * (hb + ha) / 2 for a, b, ha, hb in zip(nodes, nodes[1:], heights, heights[1:]))
    return total if v >= 0 else -total


# INTERPOLATION

def test_interpolation_off_the_grid_and_in_the_last_interval():
    grid = [0.0, 1.0, 3.0, 4.0, 7.0]
    values = [2.0, -1.0, 5.0, 11.0, 3.0]
    assert capacitance.interpolate(grid, values, [0.5, 2.0, 5.5]) == pytest.approx([0.5, 2.0, 7.0], rel=1e-12, abs=0)
    assert capacitance.interpolate(grid, values, [0.0, 7.0]) == pytest.approx([2.0, 3.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("point", [-1e-6, 7.0 + 1e-6, math.nan, math.inf])
def test_interpolation_refuses_outside_and_non_finite(point):
    with pytest.raises(ValueError):
        capacitance.interpolate([0.0, 1.0, 3.0, 4.0, 7.0], [2.0, -1.0, 5.0, 11.0, 3.0], [point])


@pytest.mark.parametrize("grid, values", [([0.0, 1.0, 1.0], [1.0, 2.0, 3.0]), ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]),
                                          ([0.0, 1.0], [1.0, 2.0, 3.0]), ([0.0, 1.0], [1.0, math.nan])])
def test_interpolation_refuses_a_bad_table(grid, values):
    with pytest.raises(ValueError):
        capacitance.interpolate(grid, values, [0.5])


# TABLE LOOKUP

@pytest.mark.parametrize("column, values", [("c", C_FF), ("c_fast", FAST_FF), ("cvdd", CVDD_FF), ("pin A", PIN_FF)])
def test_lookup_off_the_grid_and_in_the_last_interval(column, values):
    table = hand_table()
    for v in (-0.3, 0.05, 0.2, 1.0, 1.5):
        below = max(i for i, p in enumerate(VVG) if p <= v)
        share = (v - VVG[below]) / (VVG[below + 1] - VVG[below])
        expected = values[below] + share * (values[below + 1] - values[below])
        assert capacitance.capacitance_at(table, v, column) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("v", [-0.45, -0.3, -0.2, 0.05, 0.1, 0.35, 1.0, 1.6])
def test_charges_against_trapezoids(v):
    table = hand_table()
    assert capacitance.charge(table, v) == pytest.approx(trapezoid(C_FF, v) * FEMTO, rel=1e-12, abs=1e-30)
    assert capacitance.supply_charge(table, v) == pytest.approx(trapezoid(CVDD_FF, v) * FEMTO, rel=1e-12, abs=1e-30)
    assert capacitance.pin_charge(table, "A", v) == pytest.approx(trapezoid(PIN_FF, v) * FEMTO, rel=1e-12, abs=1e-30)


def test_charge_at_zero_is_zero_and_a_pair_of_points_at_once():
    table = hand_table()
    assert capacitance.charge(table, 0.0) == 0.0
    both = capacitance.charge(table, np.array([-0.3, 1.0]))
    assert both == pytest.approx([trapezoid(C_FF, -0.3) * FEMTO, trapezoid(C_FF, 1.0) * FEMTO], rel=1e-12, abs=0)


@pytest.mark.parametrize("v", [-0.45 - 1e-6, 1.6 + 1e-6, math.nan, -math.inf])
def test_charge_refuses_outside_the_table(v):
    for lookup in (capacitance.charge, capacitance.supply_charge):
        with pytest.raises(ValueError):
            lookup(hand_table(), v)


def test_charge_needs_zero_inside_the_table():
    table = capacitance.Table((0.1, 0.3), (5.0, 5.5), (4.0, 4.5), (-1.0, -1.25))
    with pytest.raises(ValueError, match="VVG = 0"):
        capacitance.charge(table, 0.2)


def test_table_without_supply_or_pin_refuses_those_lookups():
    table = hand_table(cvdd=None, pins={})
    with pytest.raises(ValueError, match="no supply"):
        capacitance.supply_charge(table, 0.1)
    with pytest.raises(ValueError, match="no pin"):
        capacitance.pin_charge(table, "A", 0.1)


# TABLE FILE

def test_table_round_trip():
    text = json.dumps(hand_table().to_dict())
    data = json.loads(text)
    assert data["unit"] == "fF" and "VPWR and VPB" in data["signs"]
    assert capacitance.Table.from_dict(data) == hand_table()
    footer = hand_table(cvdd=None, pins={})
    assert capacitance.Table.from_dict(json.loads(json.dumps(footer.to_dict()))) == footer


def garbled(change):
    data = hand_table().to_dict()
    change(data)
    return data


@pytest.mark.parametrize("data", [
    garbled(lambda d: d.update(unit="pF")),
    garbled(lambda d: d.pop("unit")),
    garbled(lambda d: d.update(signs="charge out of the cell")),
    garbled(lambda d: d.update(frequency_hz=10.0)),
    garbled(lambda d: d.update(fast_frequency_hz=1e6)),
    garbled(lambda d: d.pop("c_ff")),
    garbled(lambda d: d.update(c_pf=d["c_ff"])),
    garbled(lambda d: d["c_ff"].pop()),
    garbled(lambda d: d["vvg_v"].pop()),
    garbled(lambda d: d["pins_ff"]["A"].pop()),
    garbled(lambda d: d["cvdd_ff"].__setitem__(2, "7.0")),
    garbled(lambda d: d["c_ff"].__setitem__(2, True)),
    garbled(lambda d: d["c_ff"].__setitem__(2, math.nan)),
    garbled(lambda d: d["vvg_v"].__setitem__(2, -0.3)),
    garbled(lambda d: d.update(pins_ff=[1.0])),
    garbled(lambda d: d.update(vvg_v=[])),
    garbled(lambda d: d.update(extra=1)),
    [1, 2]])
def test_garbled_table_fails(data):
    with pytest.raises(ValueError):
        capacitance.Table.from_dict(data)


def model_text():
    return json.dumps({"cell": NAND3, "corner": "tt_110C_1v80", "unit": "fF",
                       "vectors": {"111": hand_table().to_dict()}})


def test_model_reads_back():
    assert capacitance.read_model(json.loads(model_text()))["111"] == hand_table()


def test_truncated_model_text_fails():
    text = model_text()
    with pytest.raises(ValueError):
        capacitance.read_model(json.loads(text[:len(text) // 2]))


@pytest.mark.parametrize("change", [lambda d: d.update(unit="pF"), lambda d: d.pop("corner"),
                                    lambda d: d.update(vectors={}),
                                    lambda d: d["vectors"]["111"].update(unit="pF"),
                                    lambda d: d["vectors"]["111"]["c_ff"].pop()])
def test_garbled_model_fails(change):
    data = json.loads(model_text())
    change(data)
    with pytest.raises(ValueError):
        capacitance.read_model(data)


# GRID

def test_candidates_are_fine_near_zero_and_hold_both_ends():
    points = capacitance.candidates(-0.45, 1.668)
    assert points[0] == -0.45 and points[-1] == 1.668
    near = points[np.abs(points) <= capacitance.NEAR_ZERO_SPAN + 1e-12]
    assert np.max(np.diff(near)) == pytest.approx(capacitance.NEAR_ZERO_STEP, rel=1e-9, abs=0)
    assert np.max(np.diff(points)) <= capacitance.DENSE_STEP + 1e-12
    assert set(capacitance.KEPT) <= set(np.round(points, 12))


def bent(points):
    """A column with a kink at 0.2 V and a curve above it."""
    return np.where(points < 0.2, 5.0 + points, 5.2 + 4 * (points - 0.2) ** 2)


def test_coarsen_holds_every_point_and_keeps_the_kept():
    points = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    values = bent(points)
    kept = [-0.45, 1.0, 0.0, 0.005]
    chosen = capacitance.coarsen(points, [values], kept)
    grid = points[chosen]
    assert {-0.45, 0.0, 0.005, 1.0} <= set(grid)
    error = capacitance.relative_pct(np.interp(points, grid, values[chosen]), values, 0.05)
    assert np.max(error) <= capacitance.GRID_TOLERANCE_PCT
    assert len(grid) < 60


def test_coarsen_of_a_straight_line_keeps_only_the_kept():
    points = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    chosen = capacitance.coarsen(points, [3.0 - points], [-0.45, 1.0, 0.0])
    assert list(points[chosen]) == [-0.45, 0.0, 1.0]


def test_coarsen_just_past_its_tolerance_takes_the_middle_point():
    points = np.array([0.0, 0.5, 1.0])
    tolerance = capacitance.GRID_TOLERANCE_PCT / 100
    assert capacitance.coarsen(points, [np.array([1.0, 1.0 + 0.99 * tolerance, 1.0])], []) == [0, 2]
    assert capacitance.coarsen(points, [np.array([1.0, 1.0 + 1.01 * tolerance, 1.0])], []) == [0, 1, 2]


def test_zero_column_has_no_floor():
    with pytest.raises(ValueError, match="zero throughout"):
        capacitance.column_floor(np.zeros(4))


# AC READINGS AND CHECKS

def readings(points, low, check=None, fast=None):
    low = {name: np.asarray(values, dtype=float) for name, values in low.items()}
    check = low if check is None else {name: np.asarray(values, dtype=float) for name, values in check.items()}
    fast = low["c"] if fast is None else np.asarray(fast, dtype=float)
    return capacitance.Readings(np.asarray(points, dtype=float), low, check, fast)


def ac_run(points, farads_at, frequencies=(0.01, 0.1, 1.0, 10.0, 1e8), conductance=2e-9):
    """Currents of a linear capacitance farads_at(v, f) beside a conductance."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    grid_f, grid_v = np.meshgrid(frequencies, points)
    current = conductance + 2j * np.pi * grid_f * farads_at(grid_v, grid_f)
    return {"frequency": frequencies, "points": points, capacitance.GROUND_CURRENT: current,
            capacitance.SUPPLY_CURRENT: -0.25 * current}


def test_ac_readings_of_a_linear_capacitor():
    found = capacitance.ac_readings(ac_run([0.3, -0.1], lambda v, f: 7e-15 + 0 * v),
                                    {"c": [capacitance.GROUND_CURRENT], "cvdd": [capacitance.SUPPLY_CURRENT]})
    assert list(found.points) == [-0.1, 0.3]
    assert found.low["c"] == pytest.approx([7.0, 7.0], rel=1e-12, abs=0)
    assert found.check["cvdd"] == pytest.approx([-1.75, -1.75], rel=1e-12, abs=0)
    assert found.fast == pytest.approx([7.0, 7.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("frequencies", [(0.1, 1.0, 1e8), (0.01, 1.0, 1e8), (0.01, 0.1, 1e7)])
def test_ac_readings_refuse_a_run_without_its_frequencies(frequencies):
    with pytest.raises(NgspiceError):
        capacitance.ac_readings(ac_run([0.0], lambda v, f: 7e-15 + 0 * v, frequencies),
                                {"c": [capacitance.GROUND_CURRENT]})


@pytest.mark.parametrize("factor, passes", [(1.000999, True), (0.999001, True), (1.001001, False), (0.998999, False)])
def test_frequency_check_just_either_side_of_its_limit(factor, passes):
    found = readings([0.0, 0.5], {"c": [6.0, 5.0], "cvdd": [-1.0, -2.0]},
                     {"c": [6.0, 5.0 * factor], "cvdd": [-1.0, -2.0]})
    pct, vvg, column = capacitance.frequency_check(found, {"c": 0.06, "cvdd": 0.02})
    assert (vvg, column) == (0.5, "c")
    assert pct == pytest.approx(abs(factor - 1) * 100, rel=1e-6, abs=0)
    assert report_passes(pct, capacitance.FREQUENCY_LIMIT_PCT) is passes


def report_passes(pct, limit):
    from leakfit import report
    return report.decide(pct, limit)


@pytest.mark.parametrize("shifts", [(1.003, 1.002), (1.002, 1.003)])
def test_frequency_check_takes_the_worst_column_in_either_order(shifts):
    found = readings([0.0, 0.5], {"c": [6.0, 5.0], "cvdd": [-1.0, -2.0]},
                     {"c": [6.0 * shifts[0], 5.0], "cvdd": [-1.0, -2.0 * shifts[1]]})
    pct, vvg, column = capacitance.frequency_check(found, {"c": 0.06, "cvdd": 0.02})
    assert (vvg, column) == ((0.0, "c") if shifts[0] > shifts[1] else (0.5, "cvdd"))
    assert pct == pytest.approx(0.3, rel=1e-6, abs=0)


def test_slow_share_at_zero_and_largest_below_the_top():
    found = readings([-0.2, 0.0, 0.4, 0.8, 1.2], {"c": [10.0, 10.0, 10.0, 10.0, 10.0]},
                     fast=[9.9, 9.5, 11.0, 8.0, 1.0])
    at_zero, largest, where = capacitance.slow_share(found, 0.9)
    assert at_zero == pytest.approx(5.0, rel=1e-12, abs=0)
    assert (largest, where) == (pytest.approx(20.0, rel=1e-12, abs=0), 0.8)
    found = readings([-0.2, 0.0, 0.4, 0.8, 1.2], {"c": [10.0] * 5}, fast=[9.9, 9.5, 13.0, 8.0, 1.0])
    assert capacitance.slow_share(found, 0.9)[1:] == (pytest.approx(-30.0, rel=1e-12, abs=0), 0.4)


# TABULATION BY MID-POINTS
# A made-up cell whose capacitance has a kink, a curve and a jump.

JUMP_AT = 0.61


def made_up(v):
    return np.where(v < JUMP_AT, 6.0 - 2.0 * np.abs(v - 0.2) + 3.0 * v ** 2, 4.0 + 0.5 * v)


def reader(column=made_up, log=None):
    def read(wanted):
        if log is not None:
            log.append({key: len(points) for key, points in wanted.items()})
        return {key: readings(points, {"c": column(np.asarray(points)), "cvdd": -0.2 * column(np.asarray(points))})
                for key, points in wanted.items()}
    return read


def test_tabulation_holds_its_mid_points_and_keeps_a_jump_as_a_step():
    points = capacitance.candidates(-0.45, 1.2)
    log = []
    found = capacitance.tabulate(reader(log=log), ["v"], points, capacitance.kept_points(points))["v"]
    table = found.table()
    pct, vvg, column = found.midpoint()
    assert pct <= capacitance.MIDPOINT_LIMIT_PCT
    (step,) = found.steps
    assert step.lo < JUMP_AT <= step.hi and step.hi - step.lo <= capacitance.MIN_WIDTH
    assert step.charge_fc < 1e-5
    assert capacitance.charge(table, 1.2) == pytest.approx(
        (np.trapezoid(made_up(np.linspace(0, JUMP_AT - 1e-12, 200001)), dx=(JUMP_AT - 1e-12) / 200000)
         + 4.0 * (1.2 - JUMP_AT) + 0.25 * (1.2 ** 2 - JUMP_AT ** 2)) * FEMTO,
        rel=capacitance.GRID_TOLERANCE_PCT / 100, abs=0)
    assert 1 < len(log) <= capacitance.SPLIT_PASSES + 2
    assert len(table.vvg) < 200


def wiggle(v):
    """A ripple of 4 % between 0.1 and 0.11 V, with a period below the
    narrowest cut."""
    return np.where((v > 0.1) & (v < 0.11), 5.0 + 0.2 * np.sin((v - 0.1) * 2 * np.pi / 3.1e-7), 5.0)


def test_tabulation_judges_mid_points_that_the_first_pass_read():
    points = np.round(np.arange(0.0, 0.0205, 0.001), 12)
    log = []
    found = capacitance.tabulate(reader(lambda v: 5.0 + 0 * v, log), ["v"], points, [0.0, 0.01, 0.02])["v"]
    assert found.grid == [0.0, 0.01, 0.02]
    assert len(log) == 1
    assert found.midpoint()[0] == 0.0


def test_tabulation_that_cannot_hold_a_wiggle_misses():
    points = capacitance.candidates(-0.45, 0.5)
    found = capacitance.tabulate(reader(wiggle), ["v"], points, capacitance.kept_points(points))["v"]
    assert found.midpoint()[0] > capacitance.MIDPOINT_LIMIT_PCT


@pytest.mark.parametrize("bumps", [(1.02, 1.01), (1.01, 1.02)])
def test_mid_point_check_takes_the_worst_column_in_either_order(bumps):
    found = capacitance.Tabulation(readings([0.0, 0.1], {"c": [5.0, 5.0], "cvdd": [-1.0, -1.0]}), [0.0, 0.1])
    assert list(found.wanted()) == [0.05]
    with pytest.raises(ValueError, match="never judged"):
        found.midpoint()
    found.take(readings([0.05], {"c": [5.0 * bumps[0]], "cvdd": [-1.0 * bumps[1]]}))
    pct, vvg, column = found.midpoint()
    assert vvg == 0.05
    assert column == ("c" if bumps[0] > bumps[1] else "cvdd")
    assert pct == pytest.approx((max(bumps) - 1) / max(bumps) * 100, rel=1e-9, abs=0)


def test_vector_is_written_only_within_both_limits():
    table = hand_table()
    base = dict(vector="111", table=table, frequency_vvg=0.0, frequency_column="c", midpoint_vvg=0.0,
                midpoint_column="c", steps=[], share_at_zero_pct=0.0, share_pct=0.0, share_vvg=0.0)
    make = lambda f, m: capacitance.VectorCapacitance(frequency_pct=f, midpoint_pct=m, **base)
    assert make(0.1, 0.5).written
    assert not make(0.1001, 0.5).written
    assert not make(0.1, 0.5001).written


# RAMPS

def synthetic_ramp(low, high, rate, farads=6e-15, seed=7):
    """A rising ramp of a linear capacitor beside a leak linear in VVG, on
    uneven time steps, with its lead-in below low."""
    generator = np.random.default_rng(seed)
    stop_time = (high - low + capacitance.LEAD) / rate
    steps = generator.uniform(0.2, 1.2, 4000) * stop_time / 1500
    time_points = np.concatenate([[0.0], np.cumsum(steps)])
    lead_time = capacitance.LEAD / rate
    time_points = np.unique(np.concatenate([time_points[time_points < stop_time], [lead_time, stop_time]]))
    vvg = low - capacitance.LEAD + rate * time_points
    vvg[time_points == lead_time] = low
    vvg[-1] = high
    return {"time": time_points, capacitance.VVG_VOLTAGE: vvg,
            capacitance.GROUND_CURRENT: farads * rate + dc_pins(vvg),
            capacitance.SUPPLY_CURRENT: -0.25 * farads * rate + dc_supply(vvg)}


def dc_pins(v):
    return 3e-12 + 4e-11 * v


def dc_supply(v):
    return 5e-12 - 2e-12 * v


COLUMNS = {"c": [capacitance.GROUND_CURRENT], "cvdd": [capacitance.SUPPLY_CURRENT]}


def ramp_charges(low=0.25, high=0.35, rate=1e3):
    grid = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    run = synthetic_ramp(low, high, rate)
    return capacitance.ramp_charge(run, low, high, grid, {"c": dc_pins(grid), "cvdd": dc_supply(grid)}, COLUMNS)


def test_ramp_charge_takes_off_the_dc_current():
    found = ramp_charges()
    assert found.vvg[0] == 0.25 and found.vvg[-1] == 0.35
    assert found.charges["c"] == pytest.approx(6 * FEMTO * (found.vvg - 0.25), rel=1e-7, abs=1e-27)
    assert capacitance.ramp_capacitance(found, "cvdd", 0.26, 0.34) == pytest.approx(-1.5, rel=1e-7, abs=0)


def test_ramp_that_turns_back_fails():
    run = synthetic_ramp(0.25, 0.35, 1e3)
    middle = len(run["time"]) // 2
    run[capacitance.VVG_VOLTAGE][middle] = run[capacitance.VVG_VOLTAGE][middle - 2]
    grid = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    with pytest.raises(NgspiceError, match="rise"):
        capacitance.ramp_charge(run, 0.25, 0.35, grid, {"c": dc_pins(grid), "cvdd": dc_supply(grid)}, COLUMNS)


def test_ramp_short_of_its_range_fails():
    run = synthetic_ramp(0.25, 0.35, 1e3)
    keep = run[capacitance.VVG_VOLTAGE] < 0.33
    run = {name: values[keep] for name, values in run.items()}
    grid = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    with pytest.raises(NgspiceError, match="not 0.25"):
        capacitance.ramp_charge(run, 0.25, 0.35, grid, {"c": dc_pins(grid), "cvdd": dc_supply(grid)}, COLUMNS)


def flat_table(c_ff, cvdd_ff):
    return capacitance.Table((-0.45, 0.0, 1.0), (c_ff,) * 3, (c_ff,) * 3, (cvdd_ff,) * 3)


@pytest.mark.parametrize("c_ff, expected_pct", [(6.0, 0.0), (6.0 / 1.05, 5.0), (6.0 / 0.95, 5.0), (3.0, 100.0)])
def test_second_simulation_against_the_table(c_ff, expected_pct):
    found = capacitance.second_simulation(flat_table(c_ff, -1.5), ramp_charges(), {"c": 0.06, "cvdd": 0.015})
    by_column = {c.column: c for c in found}
    assert by_column["c"].ramp_ff == pytest.approx(6.0, rel=1e-7, abs=0)
    assert by_column["c"].pct == pytest.approx(expected_pct, rel=1e-5, abs=1e-5)
    assert by_column["cvdd"].pct == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("factors", [(1.06, 1.04), (1.04, 1.06)])
def test_second_simulation_worst_column_in_either_order(factors):
    result = capacitance.CellCapacitance("cell", "tt", 1.8, [], "111", capacitance.second_simulation(
        flat_table(6.0 * factors[0], -1.5 * factors[1]), ramp_charges(), {"c": 0.06, "cvdd": 0.015}), None, 0.0)
    assert result.cap_ac_pct == pytest.approx((1 - 1 / max(factors)) * 100, rel=1e-5, abs=0)


def test_lag_study_finds_the_worst_bin():
    run = synthetic_ramp(-0.45, 1.0, 1e8)
    grid = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    charges = capacitance.ramp_charge(run, -0.45, 1.0, grid, {"c": dc_pins(grid)}, {"c": COLUMNS["c"]})
    table = capacitance.Table((-0.45, 0.5, 0.51, 0.52, 1.0), (6.0, 6.0, 3.0, 6.0, 6.0), (6.0,) * 5, (0.0,) * 5)
    worst = capacitance.lag_study(table, charges, 0.06)
    assert (worst.lo, worst.hi) == (pytest.approx(0.5, abs=1e-9), pytest.approx(0.55, abs=1e-9))
    assert worst.pct == pytest.approx((6.0 / ((0.02 * 4.5 + 0.03 * 6.0) / 0.05) - 1) * 100, rel=1e-5, abs=0)


@pytest.mark.parametrize("dips", [(3.0, 4.5), (4.5, 3.0)])
def test_lag_study_takes_the_deeper_dip_in_either_order(dips):
    run = synthetic_ramp(-0.45, 1.0, 1e8)
    grid = np.round(np.arange(-0.45, 1.0005, 0.001), 12)
    charges = capacitance.ramp_charge(run, -0.45, 1.0, grid, {"c": dc_pins(grid)}, {"c": COLUMNS["c"]})
    vvg = (-0.45, -0.2, -0.19, -0.18, 0.5, 0.51, 0.52, 1.0)
    table = capacitance.Table(vvg, (6.0, 6.0, dips[0], 6.0, 6.0, dips[1], 6.0, 6.0), (6.0,) * 8, (0.0,) * 8)
    worst = capacitance.lag_study(table, charges, 0.06)
    assert worst.lo == pytest.approx(-0.2 if dips[0] < dips[1] else 0.5, abs=1e-9)


def test_ac_vector_is_the_highest_current_at_zero():
    for currents in ({"111": 4.5e-11, "011": 1.3e-11}, {"011": 1.3e-11, "111": 4.5e-11}):
        results = [SimpleNamespace(vector=k, current_at_zero=v) for k, v in currents.items()]
        assert capacitance.ac_vector(results) == "111"


# TRANSIENT RUNNER

class ScriptedSession:
    """Answers a transient with given lines and time points."""

    deck = "scripted"

    def __init__(self, lines, time_points):
        self.lines = lines
        self.time_points = np.asarray(time_points, dtype=float)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def watch(self, text, verdict):
        self.commands.append(text)
        return list(self.lines), verdict(list(self.time_points))

    def vector(self, name):
        return np.zeros(len(self.time_points)) if name != "time" else self.time_points


def test_transient_with_a_problem_line_fails():
    session = ScriptedSession(["stderr singular matrix: check node x"], np.linspace(0, 1.2e-10, 30))
    with pytest.raises(NgspiceError, match="failed at 1.2e-10"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])


def test_transient_whose_step_fell_below_the_floor_is_a_stall():
    session = ScriptedSession(["stderr Warning: timestep too small; time = 1.2e-10"], np.linspace(0, 1.2e-10, 30))
    with pytest.raises(StallError, match="stalled at 1.2e-10") as caught:
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])
    assert caught.value.last_time == pytest.approx(1.2e-10)


def test_transient_over_its_cap_fails():
    session = ScriptedSession([], np.linspace(0, 1e-9, 401))
    with pytest.raises(NgspiceError, match="cap of 400"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])


def test_transient_short_of_its_stop_fails():
    session = ScriptedSession([], np.linspace(0, 0.9e-9, 300))
    with pytest.raises(NgspiceError, match="short of"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])


def linear_deck(vdd):
    return ("* linear capacitors driven like VVG\n"
            f".option gmin=1e-18 abstol={capacitance.ABSTOL:g} reltol={capacitance.RELTOL:g} "
            f"chgtol={capacitance.CHGTOL:g} method=gear\n"
            f"vsupply supply 0 {vdd:g}\nvsense_vdd supply pvdd 0\n"
            "vvg vvg 0 dc 0 ac 1 pwl(0 0 1 0)\nvsense_vgnd vvg vgnd 0\n"
            "cground vgnd 0 7.5f\ncsupply vgnd pvdd 2.5f\n.end\n")


def test_real_transient_over_its_cap_fails_and_leaves_ngspice_ready(tmp_path):
    # The first steps of a run are smaller than the largest, so a cap of
    # exactly stop / largest step cannot hold it.
    run = capacitance.ramp(0.0, 0.5, capacitance.FAST_RATE, [])
    tight = Transient(run.stop, run.max_step, int(math.ceil(run.stop / run.max_step)), run.alters)
    with pytest.raises(NgspiceError, match="cap of"):
        simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", [tight], capacitance.saves([]))
    (again,) = simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", [run], capacitance.saves([]))
    assert again["time"][-1] == pytest.approx(run.stop)


# CACHE

def test_dc_sweeps_cached_by_simulate_hit_from_the_mixed_runner(tmp_path, cache, monkeypatch):
    deck = f"* divider\n.include {CASES / 'divider.spice'}\nxr top 0 divider\nvd top 0 1\n.end\n"
    sweeps = [Sweep("vd", 0, 1, 0.5)]
    first = simulate(deck, tmp_path / "run.sp", sweeps, ["i(vd)"], cache)
    monkeypatch.setattr(cache_module, "run_sweep", lambda *a, **k: pytest.fail("ran again"))
    second = simulate_analyses(deck, tmp_path / "run.sp", sweeps, ["i(vd)"], cache)
    assert np.array_equal(first[0]["i(vd)"], second[0]["i(vd)"])


def test_transient_and_ac_points_come_back_from_the_cache(tmp_path, cache, monkeypatch):
    analyses = [capacitance.ramp(0.0, 0.5, capacitance.FAST_RATE, []), capacitance.ac_points([0.3, -0.2], [])]
    first = simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", analyses, capacitance.saves([]), cache)
    for name in ("run_transient", "run_small_signal_points"):
        monkeypatch.setattr(cache_module, name, lambda *a, **k: pytest.fail("ran again"))
    second = simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", analyses, capacitance.saves([]), cache)
    assert np.iscomplexobj(second[1][capacitance.GROUND_CURRENT])
    assert second[1][capacitance.GROUND_CURRENT].shape == (2, 11)
    for was, now in zip(first, second):
        assert set(was) == set(now)
        assert all(np.array_equal(was[name], now[name]) for name in was)


# HAND CASE
# VGND through R to a node with C2 and a leak R_leak to ground. With the DC
# current taken off, the pin draws C2 * a^2 per volt, a = R_leak / (R + R_leak):
# the node stands a little below a * VVG while it charges, so the leak takes a
# little less than its DC share and the pin gives back C2 * a * (1 - a). C2 * a
# alone, the stored charge's slope, is 1 / a = 4 / 3 of it here.

def hand_deck(r, r_leak, c2):
    return ("* resistor, capacitor and leak from VGND\n.option gmin=1e-18 abstol=1e-18\n"
            "vvg vvg 0 dc 0 ac 1\nvsense_vgnd vvg vgnd 0\n"
            f"r1 vgnd node {r:g}\nc2 node 0 {c2:g}\nrleak node 0 {r_leak:g}\n.end\n")


def hand_reading(tmp_path, r, r_leak, c2):
    (run,) = simulate_analyses(hand_deck(r, r_leak, c2), tmp_path / "hand.sp",
                               [capacitance.ac_points([-0.3, 0.0, 0.3], [])], [capacitance.GROUND_CURRENT])
    return capacitance.ac_readings(run, {"c": [capacitance.GROUND_CURRENT]})


@pytest.mark.ngspice
def test_hand_case_quasi_static_capacitance(tmp_path):
    r, r_leak, c2 = 1e9, 3e9, 10e-15
    found = hand_reading(tmp_path, r, r_leak, c2)
    share = r_leak / (r + r_leak)
    assert found.low["c"] == pytest.approx([c2 * share ** 2 / FEMTO] * 3, rel=1e-3, abs=0)
    assert abs(found.low["c"][0] / (c2 * share / FEMTO) - 1) > 0.2
    assert capacitance.frequency_check(found, {"c": 0.01})[0] <= capacitance.FREQUENCY_LIMIT_PCT


@pytest.mark.ngspice
def test_hand_case_fast_column_and_slow_share(tmp_path):
    r, r_leak, c2 = 1e6, 3e6, 10e-15
    found = hand_reading(tmp_path, r, r_leak, c2)
    omega = 2 * math.pi * capacitance.FAST_FREQUENCY
    admittance = 1 / (r + 1 / (1 / r_leak + 1j * omega * c2))
    assert found.fast == pytest.approx([admittance.imag / omega / FEMTO] * 3, rel=1e-3, abs=0)
    share = (1 - admittance.imag / omega / (c2 * (r_leak / (r + r_leak)) ** 2)) * 100
    assert capacitance.slow_share(found, 0.3)[0] == pytest.approx(share, rel=1e-3, abs=0)
    assert share > 50


@pytest.mark.ngspice
def test_hand_case_read_at_its_corner_fails_the_frequency_check(tmp_path):
    c2 = 1e-15
    r = 1 / (2 * math.pi * capacitance.LOW_FREQUENCY * c2)
    found = hand_reading(tmp_path, r, 3 * r, c2)
    assert capacitance.frequency_check(found, {"c": 0.01})[0] > capacitance.FREQUENCY_LIMIT_PCT


# NGSPICE AT TT

@pytest.mark.ngspice
def test_nand3_vector_at_tt(tt, netlists, tmp_path, cache):
    corner, header = tt
    path = netlists[0] / f"{NAND3}.spice"
    cell = netlist.read(path)[NAND3]
    vector_results = cells.characterise(corner, header, path, cell, tmp_path, cache, vector_list=["011"]).vectors
    result = capacitance.characterise(corner, header, path, cell, tmp_path, cache, vector_results)

    (found,) = result.vectors
    assert found.written and result.worst_vector == "011"
    assert found.table.v_lo == pytest.approx(-0.45, abs=1e-12) and 0.0 in found.table.vvg
    assert set(found.table.pins) == {"B", "C"}
    assert result.cap_ac_pct < 1.0
    data, left_out = capacitance.written(result)
    assert left_out == {}
    assert capacitance.read_model(json.loads(json.dumps(data)))["011"] == found.table
    assert any("slow ramp" in line for line in capacitance.summary(result))


@pytest.mark.ngspice
def test_footer_drain_at_tt(tt, tmp_path, cache):
    corner, header = tt
    found = capacitance.footer_drain(corner, header, 20.8, tmp_path, cache)
    assert capacitance.capacitance_at(found.table, -1e-4) == pytest.approx(5.47, rel=0.01, abs=0)
    assert capacitance.capacitance_at(found.table, 0.0) == pytest.approx(10.64, rel=0.01, abs=0)
    assert found.capacitance.written
    assert any(step.lo < 0.0 <= step.hi for step in found.capacitance.steps)
    assert found.table.cvdd is None and found.table.pins == {}
