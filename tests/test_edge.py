import numpy as np
import pytest

from leakfit import block, capacitance, cells, composition, edge
from leakfit.cache import simulate_analyses
from leakfit.netlist import read_all
from leakfit.ngspice import Transient
from leakfit.pieces import Piece, PiecewiseModel

from conftest import CASES

FIT_TIMES = np.linspace(edge.EDGE_START, edge.EDGE_STOP, edge.FIT_POINTS)


@pytest.fixture(scope="module")
def found_cells(netlists):
    folder, combined = netlists
    return read_all([combined])


# FIT

@pytest.mark.parametrize("fast, branch, tau", [(1e-15, 6e-15, 2e-11), (5e-15, 1e-15, 1e-10), (0.0, 4e-15, 5e-12)])
def test_fit_finds_a_network_it_was_given(fast, branch, tau):
    tau = float(edge.TAU_GRID[np.argmin(np.abs(edge.TAU_GRID - tau))])
    charge = fast * edge.wave(FIT_TIMES, 0.3) + branch * edge.lagged(tau, FIT_TIMES, 0.3)
    found_fast, found_branch, found_tau, miss = edge.fit_charge(FIT_TIMES, charge, 0.3)
    assert found_tau == tau
    assert found_fast == pytest.approx(fast, abs=1e-19)
    assert found_branch == pytest.approx(branch, abs=1e-19)
    assert miss < 1e-21


def test_fit_keeps_both_capacitances_at_or_above_zero():
    charge = 3e-15 * edge.wave(FIT_TIMES, 0.3)
    fast, branch, tau, miss = edge.fit_charge(FIT_TIMES, charge, 0.3)
    assert fast >= 0 and branch >= 0
    assert fast + branch == pytest.approx(3e-15, rel=1e-3)


@pytest.mark.parametrize("charge", [np.full(201, np.nan), np.zeros(3)])
def test_fit_of_a_garbled_charge_fails(charge):
    with pytest.raises(ValueError):
        edge.fit_charge(FIT_TIMES[:len(charge)], charge, 0.3)


# DEPTH LOOKUP

def two_depths():
    return {0.1: edge.EdgeFit("111", 0.1, 1e-15, 6e-15, 1e-11, {"A": 2e-15}),
            0.3: edge.EdgeFit("111", 0.3, 2e-15, 9e-15, 3e-11, {"A": 3e-15})}


def test_fit_between_depths_and_beyond_them():
    fits = two_depths()
    middle = edge.at_depth(fits, 0.25)
    assert middle.fast == pytest.approx(1.75e-15) and middle.branch == pytest.approx(8.25e-15)
    assert middle.tau == pytest.approx(2.5e-11) and middle.pins["A"] == pytest.approx(2.75e-15)
    assert edge.at_depth(fits, 0.05).fast == 1e-15
    assert edge.at_depth(fits, 0.45).branch == 9e-15


# BLOCK NETWORK

def pair_tables(found_cells, vectors):
    model = PiecewiseModel([Piece(-0.45, 1.8, 1e-12, 0.0, "linear")])
    fits, models = {}, {}
    for name, vector in vectors:
        fits.setdefault(name, {})[vector] = two_depths()
        fits[name][vector] = {d: edge.EdgeFit(vector, d, f.fast, f.branch, f.tau,
                                              {p: 1e-15 for p, level in zip(found_cells[name].inputs, vector)
                                               if level == "0"})
                              for d, f in two_depths().items()}
        models.setdefault(name, {})[vector] = model
    return fits, models


def test_block_whose_cells_are_off_the_table_fails(found_cells):
    case = composition.load_case(CASES / "block_pair.toml", found_cells)
    fits, models = pair_tables(found_cells, [("sky130_fd_sc_hd__nand3_1", "000")])
    with pytest.raises(composition.CaseError, match="off the edge network's table"):
        edge.network(case, found_cells, "1110", fits, models, 0.3)


def test_zero_pin_charge_sits_on_its_driver_branch(found_cells):
    case = composition.load_case(CASES / "block_pair.toml", found_cells)
    fits, models = pair_tables(found_cells, [("sky130_fd_sc_hd__nand3_1", "111"), ("sky130_fd_sc_hd__nor2_2", "0L")])
    found = edge.network(case, found_cells, "1110", fits, models, 0.3)
    loads = {name: load for name, _, load in found.branches}
    assert loads["u1"] == pytest.approx(9e-15 + 1e-15)
    assert loads["u2"] == pytest.approx(9e-15)
    assert found.fast == pytest.approx(4e-15)
    assert np.polyval(found.leak, 0.2) == pytest.approx(2e-12, rel=1e-6)


def test_current_that_its_polynomial_cannot_hold_fails(found_cells):
    case = composition.load_case(CASES / "block_pair.toml", found_cells)
    fits, models = pair_tables(found_cells, [("sky130_fd_sc_hd__nand3_1", "111"), ("sky130_fd_sc_hd__nor2_2", "0L")])
    models["sky130_fd_sc_hd__nor2_2"]["0L"] = PiecewiseModel([Piece(-0.45, -0.2, 1e-12, 0.0, "linear"),
                                                              Piece(-0.2, 1.8, 1e-9, 0.0, "linear")])
    with pytest.raises(ValueError, match="misses its polynomial"):
        edge.network(case, found_cells, "1110", fits, models, 0.3)


# START CHECK

def check(start_mv, size="rule", vector="1110"):
    reference = block.Reference("pair", size, 4.55, "tt", vector, 1e-17, 1e-4, 1e-3, 1e-7, 10000, 0.1, -0.3, 1.1e-9,
                                1e-4, 0.1, [2e-9], [-0.25], {}, {}, 1.0)
    return block.StartCheck(reference, edge.Start(-0.25 - start_mv * 1e-3, -0.29, 1.1e-9, 0.25, 0.5))


@pytest.mark.parametrize("start_mv, passes", [(9.99, True), (10.01, False)])
def test_start_either_side_of_its_limit(start_mv, passes):
    assert check(start_mv).passes is passes


@pytest.mark.parametrize("errors", [(2.0, 7.0, 12.0), (12.0, 7.0, 2.0)])
def test_start_figure_is_the_worst_case_that_meets_the_limit_in_either_order(errors):
    starts = [check(e, vector=v) for e, v in zip(errors, ("0000", "1110", "1111"))]
    found = block.BlockStudy(None, "tt", {}, (), [], [], 0.0, starts)
    assert found.start_mv == pytest.approx(7.0)
    assert [c.reference.vector for c in found.start_misses] == ["0000" if errors[0] > 10 else "1111"]


def test_start_row_with_no_case_left_has_no_figure():
    case = composition.BlockCase("pair", [], [], [], [])
    repeat = block.Repeat(check(1.0).reference, None, 0.5, 2e-9)
    found = block.BlockStudy(case, "tt", {}, (), [], [repeat], 0.0, [check(11.0), check(12.0, vector="0000")])
    assert found.start_mv is None
    assert [name for name, _ in block.figures(found)] == ["pair_repeat_mv", "pair_edge_mv"]


def test_start_below_the_lowest_vvg_fails(found_cells, tt, tmp_path, monkeypatch):
    case = composition.load_case(CASES / "block_pair.toml", found_cells)
    fits, models = pair_tables(found_cells, [("sky130_fd_sc_hd__nand3_1", "111"), ("sky130_fd_sc_hd__nor2_2", "0L")])
    monkeypatch.setattr(edge, "solve", lambda *a: (-0.5, -0.6, 1.1e-9, 0.1, (None, None)))
    with pytest.raises(ValueError, match="below the lowest VVG"):
        edge.start(case, found_cells, tt[0], tt[1], 4.55, "1110", fits, models, tmp_path, None, "rule")


# SECOND SIMULATION

@pytest.mark.ngspice
def test_edge_network_of_one_vector_against_the_cell_at_another_depth(found_cells, netlists, tt, tmp_path, cache):
    # nand3_1 111 fitted at 0.1 and 0.3 V is read at 0.2 V against a direct
    # run at 0.2 V, at the end of the edge, where a factor of 2 in the fast
    # capacitance moves the charge by about 9 % and one in the branch by more.
    corner, header = tt
    _, combined = netlists
    cell = found_cells["sky130_fd_sc_hd__nand3_1"]
    result = cells.characterise(corner, header, combined, cell, tmp_path, cache, ["111"])
    model = result.vectors[0].model
    fits = edge.characterise(corner, header, combined, cell, tmp_path, cache, ["111"], {"111": model})["111"]
    network = edge.at_depth(fits, 0.2)

    deck = capacitance.cell_deck(corner, header, combined, cell).replace("abstol=1e-18", "abstol=1e-16")
    shape = (f"alter @vvg[pwl] = [ 0 0 {edge.EDGE_START} 0 {edge.EDGE_END} -0.2 {edge.EDGE_STOP} -0.2 ]")
    run = Transient(edge.EDGE_STOP, edge.EDGE_STEP, 6000, alters=cells.vector_alters(cell, "111", corner.vdd) + [shape])
    (found,) = simulate_analyses(deck, tmp_path / "second.sp", [run], capacitance.saves(cell.inputs), cache)
    current = found[capacitance.GROUND_CURRENT] + model.current(found[capacitance.VVG_VOLTAGE])
    direct = np.interp(edge.EDGE_END, found["time"], edge.running_charge(found["time"], current))
    predicted = (network.fast * edge.wave(edge.EDGE_END, 0.2)
                 + network.branch * edge.lagged(network.tau, np.array([edge.EDGE_END]), 0.2)[0])
    assert direct < 0
    assert predicted == pytest.approx(direct, rel=0.03), f"network {predicted:.4e} C, cell {direct:.4e} C"


def test_known_current_models_are_not_measured_again(found_cells, tt, tmp_path, monkeypatch):
    case = composition.load_case(CASES / "block_pair.toml", found_cells)
    _, models = pair_tables(found_cells, [("sky130_fd_sc_hd__nand3_1", "111"), ("sky130_fd_sc_hd__nor2_2", "0L")])
    monkeypatch.setattr(block.cell_models, "characterise", lambda *a: pytest.fail("measured again"))
    monkeypatch.setattr(edge, "characterise", lambda corner, header, netlist, cell, folder, cache, vectors, given:
                        {v: given[v] for v in vectors})
    found, _ = block.edge_tables(case, found_cells, tt[0], tt[1], "cells.spice", tmp_path, None, models)
    assert found == models
