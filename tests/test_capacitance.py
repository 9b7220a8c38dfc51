import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES
from leakfit import cache as cache_module
from leakfit import capacitance
from leakfit import cells, netlist
from leakfit.cache import simulate, simulate_analyses
from leakfit.ngspice import NgspiceError, Session, Sweep, Transient, run_transient
from leakfit.pieces import Piece, PiecewiseModel

NAND3 = "sky130_fd_sc_hd__nand3_1"
FEMTO = 1e-15

# Hand table with unequal widths and entries
EDGES = [-0.45, -0.2, 0.1, 0.35, 1.6]
C_FF = [7.5, 6.0, 8.25, 5.125]
CVDD_FF = [-1.5, -2.25, -0.75, -3.0]

# Linear capacitors from the VVG node: 7.5 fF to ground and 2.5 fF to the supply
GROUND_FF = 7.5
SUPPLY_FF = 2.5


def hand_table():
    return capacitance.Table([capacitance.Row(lo, hi, c, s) for lo, hi, c, s in zip(EDGES, EDGES[1:], C_FF, CVDD_FF)])


def hand_model(edges=EDGES):
    return PiecewiseModel([Piece(lo, hi, 1e-12, 5.0, "exponential") for lo, hi in zip(edges, edges[1:])])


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


# LOOKUP

@pytest.mark.parametrize("v, pins_fc, supply_fc", [
    (-0.3, -(6.0 * 0.2 + 7.5 * 0.1), 2.25 * 0.2 + 1.5 * 0.1),
    (0.2, 6.0 * 0.1 + 8.25 * 0.1, -2.25 * 0.1 - 0.75 * 0.1),
    (0.35, 6.0 * 0.1 + 8.25 * 0.25, -2.25 * 0.1 - 0.75 * 0.25),
    (1.0, 6.0 * 0.1 + 8.25 * 0.25 + 5.125 * 0.65, -2.25 * 0.1 - 0.75 * 0.25 - 3.0 * 0.65),
    (-0.45, -(6.0 * 0.2 + 7.5 * 0.25), 2.25 * 0.2 + 1.5 * 0.25),
    (1.6, 6.0 * 0.1 + 8.25 * 0.25 + 5.125 * 1.25, -2.25 * 0.1 - 0.75 * 0.25 - 3.0 * 1.25),
    (0.0, 0.0, 0.0)])
def test_charge_against_hand_sums(v, pins_fc, supply_fc):
    table = hand_table()
    assert capacitance.charge(table, v) == pytest.approx(pins_fc * FEMTO, rel=1e-12, abs=1e-30)
    assert capacitance.supply_charge(table, v) == pytest.approx(supply_fc * FEMTO, rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("v", [-0.45 - 1e-6, 1.6 + 1e-6, math.nan, -math.inf])
def test_charge_refuses_outside_the_table(v):
    for lookup in (capacitance.charge, capacitance.supply_charge):
        with pytest.raises(ValueError):
            lookup(hand_table(), v)


def test_charge_needs_zero_inside_the_table():
    table = capacitance.Table([capacitance.Row(0.1, 0.3, 5.0, -1.0)])
    with pytest.raises(ValueError, match="VVG = 0"):
        capacitance.charge(table, 0.2)


# TABLE ARITHMETIC

def linear_ramp(scale=1.0):
    vvg = np.linspace(-0.45, 1.6, 2051)
    return capacitance.RampCharge(vvg, 10 * FEMTO * scale * vvg, -2.5 * FEMTO * scale * vvg)


def table_matches(table, c_ff, cvdd_ff):
    return all(math.isclose(r.c_ff, c_ff, rel_tol=1e-9) and math.isclose(r.cvdd_ff, cvdd_ff, rel_tol=1e-9)
               for r in table.rows)


def test_linear_charge_gives_constant_capacitance():
    table = capacitance.table_from_ramp(hand_model(), linear_ramp())
    assert [(r.v_lo, r.v_hi) for r in table.rows] == list(zip(EDGES, EDGES[1:]))
    assert table_matches(table, 10.0, -2.5)
    assert capacitance.charge(table, 1.0) == pytest.approx(10 * FEMTO, rel=1e-9, abs=0)


@pytest.mark.parametrize("scale", [1e3, 1e-3])
def test_charge_a_thousand_times_off_fails(scale):
    assert not table_matches(capacitance.table_from_ramp(hand_model(), linear_ramp(scale)), 10.0, -2.5)


def test_stray_of_a_curved_charge():
    vvg = np.linspace(-0.45, 0.55, 1001)
    ramp = capacitance.RampCharge(vvg, 1e-14 * vvg ** 2, -1e-15 * vvg)
    table = capacitance.table_from_ramp(hand_model([-0.45, 0.55]), ramp)
    assert table.rows[0].c_ff == pytest.approx(1.0, rel=1e-9, abs=0)
    stray_fc, stray_pct = capacitance.stray(table, ramp)
    assert stray_fc == pytest.approx(0.2475 * 10, rel=1e-9, abs=0)
    assert stray_pct == pytest.approx(0.2475 / 0.3025 * 100, rel=1e-9, abs=0)


# CHARGE FROM A RAMP

def synthetic_run(grid, rising=True, rate=1e8, seed=7):
    """Transient of a linear capacitor with a leakage that is linear in VVG,
    on uneven time steps and with a lead-in outside the grid."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 1.2e-11, 4000)
    time_points = np.concatenate([[0.0], np.cumsum(steps)])
    start, stop = (grid[0], grid[-1]) if rising else (grid[-1], grid[0])
    direction = 1 if rising else -1
    lead_time = capacitance.LEAD / rate
    stop_time = lead_time + abs(stop - start) / rate
    time_points = np.unique(np.concatenate([time_points[time_points < stop_time], [lead_time, stop_time]]))
    vvg = start - direction * capacitance.LEAD + direction * rate * time_points
    vvg[time_points == lead_time] = start
    vvg[-1] = stop
    pins = direction * 6 * FEMTO * rate + dc_pins(vvg)
    supply = -direction * 1.5 * FEMTO * rate + dc_supply(vvg)
    return {"time": time_points, capacitance.VVG_VOLTAGE: vvg, capacitance.GROUND_CURRENT: pins,
            capacitance.SUPPLY_CURRENT: supply}


def dc_pins(v):
    return 3e-12 + 4e-11 * v


def dc_supply(v):
    return 5e-12 - 2e-12 * v


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_charge_takes_off_the_dc_current(rising):
    grid = -0.45 + 0.001 * np.arange(1001)
    run = synthetic_run(grid, rising)
    ramp = capacitance.ramp_charge(run, grid, dc_pins(grid), dc_supply(grid), [capacitance.GROUND_CURRENT])
    assert np.all(np.diff(ramp.vvg) > 0)
    assert ramp.vvg[0] == grid[0] and ramp.vvg[-1] == grid[-1]
    assert ramp.charge == pytest.approx(6 * FEMTO * ramp.vvg, rel=1e-7, abs=1e-27)
    assert ramp.supply == pytest.approx(-1.5 * FEMTO * ramp.vvg, rel=1e-7, abs=1e-27)


def test_ramp_that_turns_back_fails():
    grid = -0.45 + 0.001 * np.arange(1001)
    run = synthetic_run(grid)
    middle = len(run["time"]) // 2
    run[capacitance.VVG_VOLTAGE][middle] = run[capacitance.VVG_VOLTAGE][middle - 2]
    with pytest.raises(NgspiceError, match="one way"):
        capacitance.ramp_charge(run, grid, dc_pins(grid), dc_supply(grid), [capacitance.GROUND_CURRENT])


def test_ramp_short_of_the_grid_fails():
    grid = -0.45 + 0.001 * np.arange(1001)
    run = synthetic_run(grid)
    keep = run[capacitance.VVG_VOLTAGE] < 0.4
    run = {name: values[keep] for name, values in run.items()}
    with pytest.raises(NgspiceError, match="not the grid"):
        capacitance.ramp_charge(run, grid, dc_pins(grid), dc_supply(grid), [capacitance.GROUND_CURRENT])


# RATE AND SETTINGS COMPARISON

def scaled(table, row, column, factor):
    rows = list(table.rows)
    rows[row] = capacitance.Row(**{**rows[row].__dict__, column: getattr(rows[row], column) * factor})
    return capacitance.Table(rows)


@pytest.mark.parametrize("factor, passes", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
@pytest.mark.parametrize("column", ["c_ff", "cvdd_ff"])
def test_rate_bound(factor, passes, column):
    pct, row, worst_column = capacitance.table_difference(hand_table(), scaled(hand_table(), 2, column, factor))
    assert pct == pytest.approx(abs(factor - 1) * 100, rel=1e-6, abs=0)
    assert (row, worst_column) == (2, column)
    assert capacitance.rate_passes(pct) is passes


@pytest.mark.parametrize("rows", [(0, 3), (3, 0)])
@pytest.mark.parametrize("factors", [(1.03, 1.01), (1.01, 1.03)])
def test_worst_row_and_column_in_either_order(rows, factors):
    other = scaled(scaled(hand_table(), rows[0], "c_ff", factors[0]), rows[1], "cvdd_ff", factors[1])
    pct, row, column = capacitance.table_difference(hand_table(), other)
    expected = (rows[0], "c_ff") if factors[0] > factors[1] else (rows[1], "cvdd_ff")
    assert (row, column) == expected
    assert pct == pytest.approx(3.0, rel=1e-9, abs=0)


def test_tables_on_different_rows_are_not_compared():
    other = capacitance.Table([capacitance.Row(-0.45, 1.6, 7.0, -1.0)])
    with pytest.raises(ValueError, match="different rows"):
        capacitance.table_difference(hand_table(), other)


@pytest.mark.parametrize("currents", [{"111": 4.5e-11, "011": 1.3e-11}, {"011": 1.3e-11, "111": 4.5e-11},
                                      {"000": -4e-13, "001": 1.3e-12}])
def test_ac_vector_is_the_highest_current_at_zero(currents):
    results = [SimpleNamespace(vector=k, current_at_zero=v) for k, v in currents.items()]
    assert capacitance.ac_vector(results) == max(currents, key=currents.get)


def test_ac_vector_tie_goes_to_the_first_text():
    results = [SimpleNamespace(vector=k, current_at_zero=2e-12) for k in ("110", "101")]
    assert capacitance.ac_vector(results) == "101"


# AC READING

def ac_run(frequencies, conductance=2e-9, farads=7e-15):
    current = conductance + 2j * np.pi * np.asarray(frequencies) * farads
    return {"frequency": np.asarray(frequencies, dtype=float), capacitance.GROUND_CURRENT: current}


def test_ac_capacitance_of_a_parallel_rc():
    reading = capacitance.ac_capacitance(ac_run([1e6, 1e7, 1e8]), [capacitance.GROUND_CURRENT])
    assert reading.capacitance == pytest.approx(7e-15, rel=1e-12, abs=0)
    assert reading.plateau_pct == pytest.approx(0.0, abs=1e-9)
    assert reading.loss_ratio == pytest.approx(2e-9 / (2 * np.pi * 1e7 * 7e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("run", [ac_run([1e5, 1e6, 1e7]), ac_run([1e6, 1e7]),
                                 ac_run([1e6, 1e7, 1e8], farads=-1e-15)])
def test_ac_reading_refuses_a_wrong_run(run):
    with pytest.raises(NgspiceError):
        capacitance.ac_capacitance(run, [capacitance.GROUND_CURRENT])


# TABLE AND MODEL FILES

def test_table_round_trip():
    table = hand_table()
    text = json.dumps(table.to_dict())
    assert json.loads(text)["unit"] == "fF"
    assert capacitance.Table.from_dict(json.loads(text)) == table


def garbled(change):
    data = hand_table().to_dict()
    change(data)
    return data


@pytest.mark.parametrize("data", [
    garbled(lambda d: d.pop("unit")),
    garbled(lambda d: d.update(unit="pF")),
    garbled(lambda d: d.pop("rows")),
    garbled(lambda d: d.update(rows=[])),
    garbled(lambda d: d.update(rows=None)),
    garbled(lambda d: d["rows"][1].pop("cvdd_ff")),
    garbled(lambda d: d["rows"][1].update(c_pf=6.0)),
    garbled(lambda d: d["rows"][1].update(c_ff="6.0")),
    garbled(lambda d: d["rows"][1].update(c_ff=True)),
    garbled(lambda d: d["rows"][1].update(c_ff=math.nan)),
    garbled(lambda d: d["rows"][1].update(v_hi=0.2)),
    garbled(lambda d: d["rows"][0].update(v_hi=-0.5)),
    garbled(lambda d: d.update(extra=1)),
    [1, 2]])
def test_garbled_table_fails(data):
    with pytest.raises(ValueError):
        capacitance.Table.from_dict(data)


def model_data():
    table = hand_table().to_dict()["rows"]
    return {"cell": NAND3, "corner": "tt_110C_1v80", "unit": "fF",
            "vectors": {"111": {kind: table for kind in capacitance.KINDS}}}


def test_model_reads_back():
    tables = capacitance.read_model(json.loads(json.dumps(model_data())))
    assert tables["111"]["falling"] == hand_table()


@pytest.mark.parametrize("change", [lambda d: d.update(unit="pF"), lambda d: d.pop("corner"),
                                    lambda d: d["vectors"]["111"].pop("slow"), lambda d: d.update(vectors={}),
                                    lambda d: d["vectors"]["111"]["rising"][0].pop("c_ff"),
                                    lambda d: d["vectors"]["111"].update(rising={"unit": "fF", "rows": []})])
def test_garbled_model_fails(change):
    data = json.loads(json.dumps(model_data()))
    change(data)
    with pytest.raises(ValueError):
        capacitance.read_model(data)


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
        if text.startswith("tran"):
            return list(self.lines)
        if text == "status":
            return [f"stdout 3    {c}" for c in self.commands if c.startswith("stop after")]
        return []

    def breakpoint_number(self, text):
        return Session.breakpoint_number(self, text)

    def vector(self, name):
        return np.zeros(len(self.time_points)) if name != "time" else self.time_points


def test_transient_with_a_problem_line_fails():
    session = ScriptedSession(["stderr Warning: timestep too small; time = 1.2e-10"], np.linspace(0, 1.2e-10, 30))
    with pytest.raises(NgspiceError, match="failed at 1.2e-10"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])
    assert session.commands[-1] == "delete 3"


def test_transient_over_its_cap_fails():
    session = ScriptedSession([], np.linspace(0, 1e-9, 401))
    with pytest.raises(NgspiceError, match="cap of 400"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])


def test_transient_short_of_its_stop_fails():
    session = ScriptedSession([], np.linspace(0, 0.9e-9, 300))
    with pytest.raises(NgspiceError, match="short of"):
        run_transient(session, Transient(1e-9, 1e-11, 400), ["i(vsense_vgnd)"])


def test_cap_below_the_step_count_is_refused():
    with pytest.raises(NgspiceError, match="cannot hold"):
        Transient(1e-9, 1e-11, 99)


def linear_deck(vdd, settings=capacitance.SETTINGS):
    return ("* linear capacitors driven like VVG\n"
            f".option gmin=1e-18 abstol={settings.abstol:g} reltol={settings.reltol:g} "
            f"chgtol={settings.chgtol:g} method=gear\n"
            f"vsupply supply 0 {vdd:g}\nvsense_vdd supply pvdd 0\n"
            "vvg vvg 0 dc 0 ac 1 pwl(0 0 1 0)\nvsense_vgnd vvg vgnd 0\n"
            f"cground vgnd 0 {GROUND_FF:g}f\ncsupply vgnd pvdd {SUPPLY_FF:g}f\n.end\n")


def test_real_transient_over_its_cap_fails_and_clears_its_breakpoint(tmp_path):
    # The first steps of a run are smaller than the largest, so a cap of
    # exactly stop / largest step cannot hold it.
    run = capacitance.ramp(0.0, 0.5, capacitance.FAST_RATE, capacitance.SETTINGS, [])
    tight = Transient(run.stop, run.max_step, int(math.ceil(run.stop / run.max_step)), run.alters)
    with pytest.raises(NgspiceError, match="cap of"):
        simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", [tight], capacitance.saves([]))
    assert not any("stop after" in line for line in Session.get().command("status"))


# CACHE

def test_dc_sweeps_cached_by_simulate_hit_from_the_mixed_runner(tmp_path, cache, monkeypatch):
    deck = f"* divider\n.include {CASES / 'divider.spice'}\nxr top 0 divider\nvd top 0 1\n.end\n"
    sweeps = [Sweep("vd", 0, 1, 0.5)]
    first = simulate(deck, tmp_path / "run.sp", sweeps, ["i(vd)"], cache)
    monkeypatch.setattr(cache_module, "run_sweep", lambda *a, **k: pytest.fail("ran again"))
    second = simulate_analyses(deck, tmp_path / "run.sp", sweeps, ["i(vd)"], cache)
    assert np.array_equal(first[0]["i(vd)"], second[0]["i(vd)"])


def test_transient_and_ac_results_come_back_from_the_cache(tmp_path, cache, monkeypatch):
    analyses = [capacitance.ramp(0.0, 0.5, capacitance.FAST_RATE, capacitance.SETTINGS, []),
                capacitance.ac_analysis(0.3, [])]
    first = simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", analyses, capacitance.saves([]), cache)
    for name in ("run_transient", "run_small_signal"):
        monkeypatch.setattr(cache_module, name, lambda *a, **k: pytest.fail("ran again"))
    second = simulate_analyses(linear_deck(1.8), tmp_path / "linear.sp", analyses, capacitance.saves([]), cache)
    assert np.iscomplexobj(second[1][capacitance.GROUND_CURRENT])
    for was, now in zip(first, second):
        assert set(was) == set(now)
        assert all(np.array_equal(was[name], now[name]) for name in was)


# NGSPICE AT TT

@pytest.mark.ngspice
def test_linear_capacitor_by_ac_and_by_ramp(tt, tmp_path, cache):
    corner, _ = tt
    grid = cells.fine_grid(corner)
    analyses = capacitance.ramp_analyses(grid, []) + [capacitance.ac_analysis(capacitance.AC_VVG, [])]
    results = simulate_analyses(linear_deck(corner.vdd), tmp_path / "linear.sp", analyses, capacitance.saves([]), cache)

    total = (GROUND_FF + SUPPLY_FF) * FEMTO
    reading = capacitance.ac_capacitance(results[-1], [capacitance.GROUND_CURRENT])
    assert reading.capacitance == pytest.approx(total, rel=0.005, abs=0)
    ramps = capacitance.ramp_charges(results[:-1], grid, [capacitance.GROUND_CURRENT])
    model = hand_model([grid[0], -0.2, 0.1, 0.35, grid[-1]])
    for kind, ramp in ramps.items():
        local = capacitance.local_capacitance(ramp, capacitance.AC_VVG)
        assert local == pytest.approx(total, rel=0.005, abs=0), kind
        table = capacitance.table_from_ramp(model, ramp)
        for row in table.rows:
            assert row.c_ff == pytest.approx(GROUND_FF + SUPPLY_FF, rel=0.005, abs=0), kind
            assert row.cvdd_ff == pytest.approx(-SUPPLY_FF, rel=0.005, abs=0), kind


@pytest.mark.ngspice
def test_nand3_vector_at_tt(tt, netlists, tmp_path, cache):
    corner, header = tt
    netlist_path = netlists[0] / f"{NAND3}.spice"
    cell = netlist.read(netlist_path)[NAND3]
    vector_results = cells.characterise(corner, header, netlist_path, cell, tmp_path, cache,
                                        vector_list=["111"]).vectors
    result = capacitance.characterise(corner, header, netlist_path, cell, tmp_path, cache, vector_results)

    (found,) = result.vectors
    pieces = [(p.v_lo, p.v_hi) for p in vector_results[0].model.pieces]
    for kind in capacitance.KINDS:
        assert [(r.v_lo, r.v_hi) for r in getattr(found, kind).rows] == pieces
    assert (result.ac_vector, result.ac_vvg) == ("111", capacitance.AC_VVG)
    assert abs(result.c_ramp_ff / result.c_ac_ff - 1) < 0.01
    assert all(pct < 0.1 * capacitance.RATE_LIMIT_PCT for pct in found.settings_pct.values())
    written = json.loads(json.dumps(capacitance.model_dict(result)))
    assert capacitance.read_model(written)["111"]["rising"] == found.rising
    assert len(capacitance.summary(result)) == 3 + len(pieces) + 1
