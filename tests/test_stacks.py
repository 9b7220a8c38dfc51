import math

import numpy as np
import pytest

from leakfit import stacks
from leakfit.model import DeviceModel, Window, thermal_voltage
from leakfit.stacks import bracketed, closed_form, fold, solve_linear

VT = thermal_voltage(110)
VDD = 1.8
DOMAIN_LO = (-0.3, -1.8, 0.0)
DOMAIN_HI = (1.8, 0.5, 1.8)


def device(ln_i0=-30.0, k1=13.0, k2=2.0, k3=14.0, factor=True):
    window = Window(DOMAIN_LO, DOMAIN_HI, ln_i0, k1, k2, k3)
    return DeviceModel("nfet_01v8", 0.65, 0.15, "tt_110C_1v80", "refined", VT, factor, [window])


def exponents(devices):
    return [(w.ln_i0, w.k1, w.k2, w.k3) for d in devices for w in d.windows]


def residuals(devices, gates, v_top, v_bottom, ln_is, nodes):
    chain = [v_top, *nodes, v_bottom]
    return [float(d.ln_current(g, vd, vs)) - ln_is for d, g, vd, vs in zip(devices, gates, chain, chain[1:])]


def ordered(v_top, nodes, v_bottom):
    chain = [v_top, *nodes, v_bottom]
    return all(math.isfinite(v) for v in chain) and all(a > b for a, b in zip(chain, chain[1:]))


# DR-6 shapes, NMOS frame, output high and every gate at VVG. A weak DIBL
# puts their bottom nodes near 1 vT. o211ai_1 has C1 over B1 over the pair
# A1, A2 in parallel, so its chain ends in one device of twice the width.

NAND3_000 = [device(k2=1.0)] * 3
O211AI_0000 = [device(k2=1.0), device(k2=1.0), device(ln_i0=-30.0 + math.log(2), k2=1.0)]


def fixed_point(devices, gates, v_top, v_bottom, passes=120):
    rows = np.array(exponents(devices))
    offsets = np.zeros(len(devices))
    for _ in range(passes):
        ln_is, nodes = solve_linear(rows + np.outer(offsets, [1, 0, 0, 0]), gates, v_top, v_bottom)
        drops = -np.diff([v_top, *nodes, v_bottom])
        if np.any(drops <= 0):
            return "undefined"
        updated = np.log(-np.expm1(-drops / VT))
        if np.max(np.abs(updated - offsets)) < 1e-10:
            return "converged"
        offsets = updated
    return "not converged"


# CLOSED FORM

@pytest.mark.parametrize("count", [1, 2, 3, 4])
@pytest.mark.parametrize("v_bottom", [0.0, 0.2])
def test_closed_form_matches_linear_solve(count, v_bottom):
    devices = [device()] * count
    gates = [v_bottom] * count
    ln_is, nodes = closed_form(devices, gates, VDD, v_bottom)
    ln_ref, nodes_ref = solve_linear(exponents(devices), gates, VDD, v_bottom)
    assert ln_is == pytest.approx(ln_ref, abs=1e-10)
    assert nodes == pytest.approx(nodes_ref, abs=1e-10)
    assert len(nodes) == count - 1


def test_closed_form_matches_linear_solve_unequal():
    devices = [device(-29.0, 12.5, 1.2, 14.5), device(-30.5, 13.5, 2.8, 13.8),
               device(-31.0, 13.0, 1.9, 15.0), device(-28.7, 14.0, 2.2, 14.2)]
    gates = [0.05, -0.1, 0.15, 0.1]
    ln_is, nodes = closed_form(devices, gates, 1.7, 0.1)
    ln_ref, nodes_ref = solve_linear(exponents(devices), gates, 1.7, 0.1)
    assert ln_is == pytest.approx(ln_ref, abs=1e-10)
    assert nodes == pytest.approx(nodes_ref, abs=1e-10)


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_closed_form_is_equation_11(count):
    k1, k2, k3 = 13.0, 1.8, 14.0
    ln_i0 = [-30.0, -29.4, -30.6, -29.8][:count]
    devices = [device(i, k1, k2, k3) for i in ln_i0]
    va, vvg = VDD, 0.15
    weights = [k2 ** (count - 1 - i) * k3 ** i for i in range(count)]
    a = sum(w * i for w, i in zip(weights, ln_i0))
    b = sum(weights)
    ln_series = (k2 ** count * va + a) / b + (k1 * b - k3 ** count) / b * vvg
    ln_is, _ = closed_form(devices, [vvg] * count, va, vvg)
    assert ln_is == pytest.approx(ln_series, abs=1e-10)


def test_closed_form_settles_on_own_windows():
    split = device()
    split.windows = [Window(DOMAIN_LO, (0.5, 0.5, 1.8), -30.0, 13.0, 2.0, 14.0),
                     Window((0.5, -1.8, 0.0), DOMAIN_HI, -30.2, 12.8, 2.1, 14.3)]
    devices = [split] * 3
    ln_is, nodes = closed_form(devices, [0.0] * 3, VDD, 0.0)
    chain = [VDD, *nodes, 0.0]
    own = [tuple(float(x) for x in d.exponents(0.0, vd, vs)) for d, vd, vs in zip(devices, chain, chain[1:])]
    ln_ref, nodes_ref = solve_linear(own, [0.0] * 3, VDD, 0.0)
    assert ln_is == pytest.approx(ln_ref, abs=1e-10)
    assert nodes == pytest.approx(nodes_ref, abs=1e-10)


def test_closed_form_raises_when_windows_alternate():
    # Strong below VS 0.1 V puts the node above it, weak above puts it below.
    top = device()
    top.windows = [Window(DOMAIN_LO, (0.1, 0.5, 1.8), -26.0, 13.0, 2.0, 14.0),
                   Window((0.1, -1.8, 0.0), DOMAIN_HI, -34.0, 13.0, 2.0, 14.0)]
    with pytest.raises(ValueError, match="window"):
        closed_form([top, device()], [0.0, 0.0], VDD, 0.0)


# BRACKETED SOLVE

@pytest.mark.parametrize("v_bottom", [0.0, 0.1, 0.2])
def test_one_device_is_its_own_current(v_bottom):
    single = device()
    ln_is, nodes = bracketed([single], [v_bottom], VDD, v_bottom)
    assert nodes == []
    assert ln_is == pytest.approx(float(single.ln_current(v_bottom, VDD, v_bottom)), abs=1e-12)


@pytest.mark.parametrize("count", [2, 3, 4])
@pytest.mark.parametrize("v_bottom", [0.0, 0.1, 0.2])
def test_bracketed_nodes_and_residuals(count, v_bottom):
    devices = [device()] * count
    gates = [v_bottom] * count
    ln_is, nodes = bracketed(devices, gates, VDD, v_bottom)
    assert len(nodes) == count - 1
    assert ordered(VDD, nodes, v_bottom)
    assert max(abs(r) for r in residuals(devices, gates, VDD, v_bottom, ln_is, nodes)) < 1e-9


@pytest.mark.parametrize("shape", [NAND3_000, O211AI_0000], ids=["nand3_1_000", "o211ai_1_0000"])
@pytest.mark.parametrize("v_bottom", [0.0, 0.1, 0.2])
def test_bracketed_converges_where_fixed_point_fails(shape, v_bottom):
    gates = [v_bottom] * len(shape)
    assert fixed_point(shape, gates, VDD, v_bottom) != "converged"
    ln_is, nodes = bracketed(shape, gates, VDD, v_bottom)
    assert ordered(VDD, nodes, v_bottom)
    assert max(abs(r) for r in residuals(shape, gates, VDD, v_bottom, ln_is, nodes)) < 1e-9
    assert nodes[-1] - v_bottom < 2 * VT


def test_o211ai_closed_form_node_falls_below_bottom():
    _, nodes = closed_form(O211AI_0000, [0.0] * 3, VDD, 0.0)
    assert nodes[-1] < 0.0


@pytest.mark.parametrize("expansions, raises", [(3, True), (4, False)])
def test_bracket_expansion_limit(monkeypatch, expansions, raises):
    # Across 0.01 vT the factor lowers ln I by 4.6, which the fourth expansion reaches.
    monkeypatch.setattr(stacks, "BRACKET_EXPANSIONS", expansions)
    single = device()
    v_top = 0.01 * VT
    if raises:
        with pytest.raises(ValueError, match="bracket"):
            bracketed([single], [0.0], v_top, 0.0)
    else:
        ln_is, _ = bracketed([single], [0.0], v_top, 0.0)
        assert ln_is == pytest.approx(float(single.ln_current(0.0, v_top, 0.0)), abs=1e-12)


def test_bracketed_raises_on_window_jump():
    # Without blending the two windows disagree at VS 0.1 V, so no node
    # voltage balances the chain.
    top = device()
    top.windows = [Window(DOMAIN_LO, (0.1, 0.5, 1.8), -26.0, 13.0, 2.0, 14.0),
                   Window((0.1, -1.8, 0.0), DOMAIN_HI, -34.0, 13.0, 2.0, 14.0)]
    top.blend = 0.0
    with pytest.raises(ValueError, match="disagree"):
        bracketed([top, device()], [0.0, 0.0], VDD, 0.0)


def test_blended_windows_balance_across_a_face():
    top = device()
    top.windows = [Window(DOMAIN_LO, (0.1, 0.5, 1.8), -26.0, 13.0, 2.0, 14.0),
                   Window((0.1, -1.8, 0.0), DOMAIN_HI, -34.0, 13.0, 2.0, 14.0)]
    ln_is, nodes = bracketed([top, device()], [0.0, 0.0], VDD, 0.0)
    assert max(abs(r) for r in residuals([top, device()], [0.0, 0.0], VDD, 0.0, ln_is, nodes)) < 1e-9
    assert 0.05 < nodes[0] < 0.15


# FOLD LEVELS

@pytest.mark.parametrize("shape", [[device()] * 2, [device()] * 4, NAND3_000, O211AI_0000])
@pytest.mark.parametrize("v_bottom", [0.0, 0.2])
def test_refined_below_paper(shape, v_bottom):
    gates = [v_bottom] * len(shape)
    paper = fold(shape, gates, VDD, v_bottom, "paper")
    refined = fold(shape, gates, VDD, v_bottom, "refined")
    assert refined.current < paper.current
    assert refined.current == pytest.approx(math.exp(refined.ln_is), abs=0)


def test_single_device_factor():
    # Across VDD the factor rounds to one, across 2 vT it is 1 - exp(-2).
    for v_top, ratio in [(VDD, 1.0), (2 * VT, -math.expm1(-2.0))]:
        paper = fold([device()], [0.0], v_top, 0.0, "paper")
        refined = fold([device()], [0.0], v_top, 0.0, "refined")
        assert refined.current / paper.current == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("level", ["paper", "refined"])
def test_stack_of_two_below_single(level):
    single = fold([device()], [0.0], VDD, 0.0, level)
    pair = fold([device()] * 2, [0.0] * 2, VDD, 0.0, level)
    assert pair.current < single.current
    assert len(pair.nodes) == 1


# GARBLED INPUT

@pytest.mark.parametrize("level", ["paper", "refined"])
@pytest.mark.parametrize("devices, gates, v_top, v_bottom", [
    ([device()] * 2, [0.0, float("nan")], VDD, 0.0),
    ([], [], VDD, 0.0),
    ([device()] * 2, [0.0, 0.0], 0.1, 0.2),
    ([device()] * 2, [0.0, 0.0], 0.2, 0.2),
    ([device()] * 2, [0.0, 0.0], float("inf"), 0.0),
    ([device()] * 2, [0.0], VDD, 0.0),
], ids=["nan_gate", "empty", "top_below_bottom", "top_at_bottom", "infinite_top", "short_gates"])
def test_garbled_chain_raises(level, devices, gates, v_top, v_bottom):
    with pytest.raises(ValueError):
        fold(devices, gates, v_top, v_bottom, level)


def test_unknown_level_raises():
    with pytest.raises(ValueError, match="level"):
        fold([device()], [0.0], VDD, 0.0, "exact")


def test_garbled_exponents_raise():
    with pytest.raises(ValueError, match="finite"):
        closed_form([device(k3=float("nan"))], [0.0], VDD, 0.0)


def test_linear_solve_checks_its_chain():
    with pytest.raises(ValueError, match="not above"):
        solve_linear([(-30.0, 13.0, 2.0, 14.0)], [0.0], 0.0, 0.2)
