import math

import numpy as np
import pytest

from leakfit import block, capacitance, slow
from leakfit.netlist import read_all

NAND3 = "sky130_fd_sc_hd__nand3_1"


# SURFACES
# A table whose corners all differ: V at -0.1, 0 and 0.2 V, offsets at 0.1
# and 0.3 V, values 1 to 6 with no two alike.

def corners_surface(scale=None):
    return slow.Surface("made", [-0.1, 0.0, 0.2], [0.1, 0.3], [[1.0, 2.0, 4.0], [3.0, 5.0, 6.0]], scale)


def test_surface_at_its_grid_points():
    surface = corners_surface()
    assert surface.value(0.0, 0.1) == pytest.approx(2.0)
    assert surface.value(0.2, 0.5) == pytest.approx(6.0)


def test_surface_off_the_grid_in_both_axes():
    # V = -0.05 halfway in the first interval, d = 0.15 a quarter up:
    # 0.75 * (1.5) + 0.25 * (4.0) = 2.125.
    assert corners_surface().value(-0.05, -0.05 + 0.15) == pytest.approx(2.125)


def test_surface_in_the_last_interval_of_both_axes():
    # V = 0.15, three quarters into the last interval; d = 0.25, three
    # quarters up: 0.25 * (0.25 * 2 + 0.75 * 4) + 0.75 * (0.25 * 5 + 0.75 * 6) = 5.1875.
    assert corners_surface().value(0.15, 0.15 + 0.25) == pytest.approx(5.1875)


@pytest.mark.parametrize("v, x", [(-0.05, 0.1), (0.15, 0.4), (0.2, 0.5), (-0.1, 0.0)])
def test_surface_at_one_point_matches_its_arrays(v, x):
    surface = corners_surface(0.5)
    assert surface.at(v, x) == pytest.approx(surface.value(v, x), rel=1e-12)


def test_surface_at_one_point_outside_fails():
    with pytest.raises(ValueError, match="outside"):
        corners_surface().at(0.3, 0.5)


def test_surface_follows_an_exponential_between_points():
    vvg, offsets = np.linspace(-0.2, 0.2, 5), np.linspace(0.0, 0.4, 5)
    v, d = np.meshgrid(vvg, offsets)
    values = 1e-9 * np.exp(20 * v - 15 * d)
    surface = slow.Surface("current", vvg, offsets, values, 1e-15)
    at_v, at_d = 0.05, 0.15
    exact = 1e-9 * math.exp(20 * at_v - 15 * at_d)
    assert surface.value(at_v, at_v + at_d) == pytest.approx(exact, rel=1e-6)


def test_surface_passes_a_zero_crossing_straight():
    surface = slow.Surface("current", [0.0, 1.0], [0.0, 1.0], [[-1e-12, 1e-12], [-1e-12, 1e-12]], 1e-10)
    assert surface.value(0.5, 0.5 + 0.5) == pytest.approx(0.0, abs=1e-18)
    assert surface.value(0.25, 0.25) == pytest.approx(-0.5e-12, rel=1e-3)


@pytest.mark.parametrize("v, x", [(0.3, 0.5), (0.0, 0.05), (0.0, 0.4), (-0.2, 0.0)])
def test_surface_outside_its_grid_fails(v, x):
    with pytest.raises(ValueError, match="outside"):
        corners_surface().value(v, x)


@pytest.mark.parametrize("values, message", [([[1.0, 2.0], [3.0, 4.0]], "shape"),
                                             ([[1.0, 2.0, math.nan], [3.0, 5.0, 6.0]], "non-finite")])
def test_garbled_surface_fails(values, message):
    with pytest.raises(ValueError, match=message):
        slow.Surface("made", [-0.1, 0.0, 0.2], [0.1, 0.3], values)


def test_surface_with_a_zero_scale_fails():
    with pytest.raises(ValueError, match="scale"):
        corners_surface(0.0)


# LINEAR NETWORK
# A node x joined to the pin's side by g1 = 2 nS and to VDD by g2 = 3 nS, with
# Cc = 1 fF to the pin's side and Cg = 3 fF to ground. At low frequency the
# pin sees (Cc g2 + g1 Cg) / (g1 + g2) - g1 g2 (Cc + Cg) / (g1 + g2)^2
# = (3 + 6) / 5 - 6 * 4 / 25 = 1.8 - 0.96 = 0.84 fF, and x follows V with a
# slope of g1 / (g1 + g2) = 0.4.

G1, G2, CC, CG, VDD = 2e-9, 3e-9, 1.0, 3.0, 1.8


def linear_tables(pin, node, c_vv, c_vx, c_xv, c_xx, equilibrium):
    vvg, offsets = np.linspace(-0.5, 0.5, 11), np.linspace(-1.0, 2.0, 31)
    v, d = np.meshgrid(vvg, offsets)
    x = v + d
    currents = {"pin": slow.Surface("pin", vvg, offsets, pin(v, x)),
                "node": slow.Surface("node", vvg, offsets, node(v, x)),
                "supply": slow.Surface("supply", vvg, offsets, np.zeros_like(v))}
    flat = lambda value: slow.Surface("c", vvg, offsets, np.full_like(v, value))
    capacitances = {"c_vv": flat(c_vv), "c_vx": flat(c_vx), "c_xv": flat(c_xv), "c_xx": flat(c_xx),
                    "c_supplyv": flat(0.0), "c_supplyx": flat(0.0)}
    return slow.NodeTables("made", "x", "tt_110C_1v80", currents, capacitances, (vvg, equilibrium(vvg)), {},
                           0.0, 0.0, 0.0)


def test_quasi_static_capacitance_of_a_linear_network():
    tables = linear_tables(lambda v, x: G1 * (x - v), lambda v, x: G1 * (v - x) + G2 * (VDD - x),
                           CC, -CC, -CC, CC + CG, lambda v: (G1 * v + G2 * VDD) / (G1 + G2))
    v = np.array([-0.2, 0.0, 0.3])
    x = np.array([tables.x_eq(a) for a in v])
    found = slow.quasi_static_capacitance(tables.currents, tables.capacitances, v, x, G1 / (G1 + G2))
    assert found == pytest.approx(np.full(3, 0.84), rel=1e-6)


# STEP RESPONSE
# VVG steps by 0.1 V in 1 ps. The node, joined to VVG by R = 1 GOhm, with
# Cc = 1 fF to VVG and Cx = 3 fF to ground, first moves by Cc/(Cc + Cx) of
# the step and then follows with tau = R (Cc + Cx) = 4 us. The charge into
# the pin is V1 (1 - a) (Cc exp(-t/tau) + (Cc + Cx)(1 - exp(-t/tau))), with
# a = 0.25: 0.075 fC at once and 0.3 fC at the end.

R, CX, V1 = 1e9, 3.0, 0.1


def step_tables():
    return linear_tables(lambda v, x: (x - v) / R, lambda v, x: (v - x) / R, CC, -CC, -CC, CC + CX,
                         lambda v: v)


def test_two_state_step_response_against_the_closed_form():
    at = np.concatenate([[0.0, 1e-12], np.geomspace(2e-12, 4e-5, 600)])
    levels = np.where(at > 0, V1, 0.0)
    samples = np.array([1e-9, 1e-6, 4e-6, 1e-5, 3e-5])
    found = slow.two_state_charge(step_tables(), at, levels, samples)
    tau = R * (CC + CX) * 1e-15
    a = CC / (CC + CX)
    expected = V1 * (1 - a) * (CC * np.exp(-samples / tau) + (CC + CX) * (1 - np.exp(-samples / tau))) * 1e-15
    assert np.max(np.abs(np.asarray(found) / expected - 1)) < 1e-3


# CELL CHECK PIECES

def test_forced_source_replaces_the_vvg_line():
    deck = "* title\nvvg vvg 0 dc 0 ac 1 pwl(0 0 1 0)\nr1 vvg 0 1k\n.end\n"
    found = slow.forced_source(deck, [0.0, 1e-9, 2e-9], [0.0, -0.2, -0.2])
    assert "pwl(0 0 1 0)" not in found
    assert "+ 1e-09 -0.2" in found and found.count("vvg vvg 0") == 1


def test_forced_source_without_a_vvg_line_fails():
    with pytest.raises(ValueError, match="no VVG source"):
        slow.forced_source("* title\nr1 a 0 1k\n.end\n", [0.0, 1.0], [0.0, 0.0])


@pytest.mark.parametrize("miss_fc, passes", [(0.0099, True), (0.0101, False)])
def test_cell_check_limit_is_one_percent_of_the_stored_charge(miss_fc, passes):
    check = slow.CellCheck("10", "x", "ref", [1e-9, 1e-6], [-1e-15, -0.9e-15], [-1e-15, (-0.9 + miss_fc) * 1e-15],
                           [-1.2e-15, -0.9e-15], 1e-15, 0.0)
    assert check.passes is passes
    assert check.quasi_static_pct == pytest.approx(20.0)


# TIES

def test_node_at_vvg_is_tied_there_and_leaves_the_slow_list():
    points = np.array([-0.15, 0.0, 0.15])
    ties = slow.tied_to(points + np.array([0.0005, -0.0002, 0.004]), points, VDD)
    assert ties == ["VVG", "VVG", ""]
    share = slow.NodeShare("a", [3.0, 3.0, 3.0], list(points), ties)
    found = slow.VectorDetection("101", [share])
    assert found.slow_in(-0.15, -0.1, bracket=False) == []
    assert found.slow_in(0.1, 0.15, bracket=False) == ["a"]


def test_node_at_vdd_is_tied_there():
    assert slow.tied_to(np.array([1.7995]), np.array([0.0]), VDD) == ["VDD"]


# SOURCE OF A WAVEFORM

class Case:
    sample = ["1", "0"]


def test_source_reference_takes_the_rule_size_first(monkeypatch):
    references = [block.Reference("b", size, 1.0, "tt", vector, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, [], [], {}, {}, 0)
                  for size in ("quarter", "rule") for vector in ("1", "0")]
    monkeypatch.setattr(block.composition, "instance_vectors", lambda case, cells, vector: {"u1": "1" + vector})
    case = Case()
    case.instances = [type("Instance", (), {"name": "u1", "cell": "c"})()]
    found = block.source_reference(case, {}, references, "c", "10")
    assert (found.size, found.vector) == ("rule", "0")
    assert block.source_reference(case, {}, references, "c", "11") is not None
    assert block.source_reference(case, {}, references, "c", "01") is None


# TABLES ON THE KIT

@pytest.mark.ngspice
def test_joined_nodes_at_two_voltages_are_refused_as_one_state(tt, netlists, tmp_path, cache):
    corner, header = tt
    folder, _ = netlists
    path = folder / f"{NAND3}.spice"
    cell = read_all([path])[NAND3]
    table = capacitance.Table((-0.45, 0.0, 1.5), (5.0,) * 3, (5.0,) * 3, (1.0,) * 3, {})
    with pytest.raises(ValueError, match="not tied into one state"):
        slow.node_tables(corner, header, path, cell, tmp_path, cache, "LLL", ["a_193_47", "a_109_47"], -0.1, 0.1,
                         table, 1e-14)
