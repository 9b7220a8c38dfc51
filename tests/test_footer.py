import math

import numpy as np
import pytest

from leakfit import footer
from leakfit.cache import simulate
from leakfit.ngspice import Sweep
from leakfit.pieces import Piece, PiecewiseModel

SMALL_WIDTH = 9.2625
SECOND_SHARE = 0.02

# Hand kick table with no two entries alike
LOADS_FF = (20.0, 30.0, 45.0, 60.0, 90.0, 135.0, 200.0, 320.0)
CHARGE_FC = (6.25, 7.5, 8.625, 9.25, 10.125, 10.75, 11.125, 11.5)


def hand_table(**changes):
    fields = dict(width=SMALL_WIDTH, corner="tt_110C_1v80", loads_ff=LOADS_FF, charge_fc=CHARGE_FC)
    fields.update(changes)
    return footer.KickTable(**fields)


# ERROR FLOOR AND WORST POINT

def test_floor_is_a_share_of_the_current_one_step_above_zero():
    grid = np.array([-0.002, -0.001, 0.0, 0.001, 0.002])
    currents = np.array([-7e-12, -3e-12, 0.0, 2e-12, 5e-12])
    assert footer.error_floor(grid, currents) == pytest.approx(2e-14, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="no current"):
        footer.error_floor(grid, np.array([-7e-12, -3e-12, 0.0, 0.0, 5e-12]))
    with pytest.raises(ValueError, match="no single point"):
        footer.error_floor(grid[:3], currents[:3])


def hand_result(miss_pct):
    # I = 1e-10 * V, read at 0.5 mV against a reference near 0 A, so the
    # error is judged against the floor and not the reference.
    model = PiecewiseModel([Piece(-0.01, 0.01, 0.0, -1e-10, "linear")])
    floor = 1e-12
    points = np.array([0.0005, 0.004])
    reference = model.current(points)
    reference[0] -= miss_pct / 100 * floor
    errors, worst_pct, worst_vvg = footer.judge(model, points, reference, floor)
    return footer.FooterResult(SMALL_WIDTH, "tt_110C_1v80", model, floor, worst_pct, worst_vvg, errors, points,
                               reference)


@pytest.mark.parametrize("miss_pct, written", [(5.01, False), (4.99, True)])
def test_footer_written_within_the_limit(miss_pct, written):
    result = hand_result(miss_pct)
    assert result.worst_pct == pytest.approx(miss_pct, rel=1e-9, abs=0)
    assert result.worst_vvg == 0.0005
    assert footer.written(result) is written


@pytest.mark.parametrize("points", [[-0.2, 0.3], [0.3, -0.2]])
def test_worst_point_in_either_order(points):
    model = PiecewiseModel([Piece(-0.45, 1.5, 1e-12, 2.0, "exponential")])
    exact = model.current(np.array(points))
    shares = {-0.2: 0.02, 0.3: 0.03}
    reference = exact / (1 + np.array([shares[p] for p in points]))
    _, worst_pct, worst_vvg = footer.judge(model, points, reference, 1e-18)
    assert worst_vvg == 0.3
    assert worst_pct == pytest.approx(3.0, rel=1e-9, abs=0)


def test_model_file_reads_back_and_refuses_a_garbled_entry():
    result = hand_result(1.0)
    data = footer.to_dict(result)
    found = footer.from_dict(data)
    assert (found.width, found.corner, found.model) == (result.width, result.corner, result.model)
    for change in ({"unit": "pA"}, {"width_um": "9.2625"}, {"model": {"pieces": [{"v_lo": 0.0}]}},
                   {"model": {"pieces": [dict(data["model"]["pieces"][0], v_lo="low")]}}):
        with pytest.raises(ValueError):
            footer.from_dict(dict(data, **change))
    with pytest.raises(ValueError):
        footer.from_dict({key: data[key] for key in ("width_um", "corner", "unit")})


# KICK LOOKUP

def test_kick_between_loads_and_in_the_last_interval():
    # Linear in 1/Q against 1/C: 37.5 fF lies 0.6 of the way from 30 to 45 fF
    # in 1/C, and 260 fF lies 8/13 of the way from 200 to 320 fF.
    table = hand_table()
    between = 1 / (0.4 / 7.5 + 0.6 / 8.625)
    last = 1 / (5 / 13 / 11.125 + 8 / 13 / 11.5)
    assert table.charge(37.5) == pytest.approx(between, rel=1e-12, abs=0)
    assert table.charge(260.0) == pytest.approx(last, rel=1e-12, abs=0)
    assert table.vvg(37.5) == pytest.approx(-between / 37.5, rel=1e-12, abs=0)
    assert table.charge(45) == pytest.approx(8.625, rel=1e-12, abs=0)


def test_kick_table_of_a_charge_not_drawn_out_fails():
    with pytest.raises(ValueError, match="not all drawn out"):
        hand_table(charge_fc=(6.25, 7.5, 8.625, 0.0, 10.125, 10.75, 11.125, 11.5))


def test_kick_beyond_the_axis_holds_its_end_values():
    table = hand_table()
    assert table.charge(5.0) == 6.25
    assert table.charge(48000.0) == 11.5
    assert table.vvg(48000.0) == pytest.approx(-11.5 / 48000.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("load", [math.nan, math.inf, -math.inf, 0.0, -20.0, True, "45"])
def test_kick_refuses_a_bad_load(load):
    with pytest.raises(ValueError):
        hand_table().charge(load)
    with pytest.raises(ValueError):
        hand_table().vvg(load)


@pytest.mark.parametrize("changes", [
    {"loads_ff": (20.0, 45.0, 30.0, 60.0, 90.0, 135.0, 200.0, 320.0)},
    {"loads_ff": (20.0, 30.0, 30.0, 60.0, 90.0, 135.0, 200.0, 320.0)},
    {"loads_ff": (0.0, 30.0, 45.0, 60.0, 90.0, 135.0, 200.0, 320.0)},
    {"charge_fc": (6.25, 7.5, math.nan, 9.25, 10.125, 10.75, 11.125, 11.5)},
    {"charge_fc": CHARGE_FC[:-1]},
    {"loads_ff": (20.0,), "charge_fc": (6.25,)},
])
def test_bad_kick_table_fails(changes):
    with pytest.raises(ValueError):
        hand_table(**changes)


def test_kick_table_reads_back():
    table = hand_table()
    assert footer.KickTable.from_dict(table.to_dict()) == table


@pytest.mark.parametrize("change", [
    {"unit": "pC"}, {"load_unit": "pF"}, {"width_um": 0.0}, {"width_um": True}, {"corner": 7},
    {"loads_ff": list(LOADS_FF[:-1])}, {"charge_fc": [6.25, "7.5"] + list(CHARGE_FC[2:])},
    {"charge_fc": None}, {"extra": 1},
])
def test_garbled_kick_table_fails(change):
    with pytest.raises(ValueError):
        footer.KickTable.from_dict(dict(hand_table().to_dict(), **change))


def test_truncated_kick_table_fails():
    data = hand_table().to_dict()
    del data["charge_fc"]
    with pytest.raises(ValueError):
        footer.KickTable.from_dict(data)


# KICK CHECK

def check(misses_mv):
    rows = [footer.KickRow(load, -200.0 + miss, -200.0) for load, miss in zip(footer.CHECK_LOADS_FF, misses_mv)]
    return footer.KickCheck(SMALL_WIDTH, "tt_110C_1v80", rows)


@pytest.mark.parametrize("miss_mv, passes", [(footer.KICK_LIMIT_MV + 0.01, False), (footer.KICK_LIMIT_MV - 0.01, True),
                                             (-footer.KICK_LIMIT_MV - 0.01, False)])
def test_kick_check_at_its_limit(miss_mv, passes):
    assert check([0.5, miss_mv, -1.0]).passes is passes


@pytest.mark.parametrize("misses", [[0.5, -2.5, 1.0], [0.5, 1.0, -2.5]])
def test_kick_check_takes_the_worst_load_in_either_order(misses):
    found = check(misses)
    assert found.worst == (footer.CHECK_LOADS_FF[misses.index(-2.5)], pytest.approx(2.5, rel=1e-9, abs=0))


# NGSPICE

def reverse_deck(header, width, shift):
    return (f"* second footer bench, every terminal raised by {shift:g} V\n.include {header}\n"
            ".option gmin=1e-18 abstol=1e-18\n"
            f"vreturn drain 0 0\nvshift raised 0 {shift:g}\nvdummy dummy 0 0\n"
            f"xfooter drain raised raised raised sky130_fd_pr__nfet_g5v0d10v5 w={width:g} l=0.5\n.end\n")


@pytest.mark.ngspice
def test_reverse_branch_against_a_second_deck(tt, tmp_path, cache):
    corner, header = tt
    result = footer.characterise(corner, header, SMALL_WIDTH, tmp_path, cache)
    assert footer.written(result)

    # The drain is the only other branch on its node, so i(vreturn) is the
    # current that the footer returns into the virtual ground.
    run = simulate(reverse_deck(header, SMALL_WIDTH, 0.1), tmp_path / "reverse.sp", [Sweep("vdummy", 0.0, 0.0, 1.0)],
                   ["i(vreturn)"], cache)[0]
    returned = float(run["i(vreturn)"][0])
    modelled = result.model.current(-0.1)
    assert modelled < 0 and returned > 0
    assert abs(-modelled / returned - 1) <= SECOND_SHARE, f"model {modelled:.4e} A, second deck {-returned:.4e} A"


@pytest.mark.ngspice
def test_kick_table_at_tt(tt, tmp_path, cache):
    corner, header = tt
    table = footer.kick_table(corner, header, SMALL_WIDTH, tmp_path, cache)
    assert table.loads_ff == footer.LOADS_FF
    charges = np.array(table.charge_fc)
    assert np.all(charges > 0) and np.all(np.diff(charges) > 0)
    assert charges[-1] > 1.5 * charges[0]
    depths = np.array([-table.vvg(load) for load in table.loads_ff])
    assert np.all(depths > 0) and np.all(np.diff(depths) < 0)
