import numpy as np
import pytest

from leakfit import block, capacitance, slow, solver, states
from leakfit.pieces import Piece, PiecewiseModel

LOW, TOP, VDD, START = -0.45, 1.5, 1.8, 2e-9


# A STATE THAT CHANGES NOTHING
# Two instances whose node is decoupled from VVG and whose pin current does
# not depend on it: the block with states must then follow the one-state
# fine integration of the same block.

def exponential(at_zero, k):
    return PiecewiseModel([Piece(LOW, TOP, at_zero, k, "exponential")])


def flat_table(c_ff, cvdd_ff):
    grid = (LOW, 0.0, TOP)
    return capacitance.Table(grid, (c_ff,) * 3, (c_ff,) * 3, (cvdd_ff,) * 3, {})


def decoupled_tables(model, supply, c_ff, cvdd_ff):
    vvg = np.linspace(LOW, TOP, 40)
    offsets = np.linspace(-0.5, 2.5, 31)
    v, d = np.meshgrid(vvg, offsets)
    x = v + d
    currents = {"pin": slow.Surface("pin", vvg, offsets, model.current(v), 1e-12),
                "node": slow.Surface("node", vvg, offsets, 1e-12 * (1.0 - x)),
                "supply": slow.Surface("supply", vvg, offsets, supply.current(v), 1e-12)}
    flat = lambda value: slow.Surface("c", vvg, offsets, np.full_like(v, value))
    capacitances = {"c_vv": flat(c_ff), "c_vx": flat(0.0), "c_xv": flat(0.0), "c_xx": flat(2.0),
                    "c_supplyv": flat(cvdd_ff), "c_supplyx": flat(0.0)}
    return slow.NodeTables("v", "x", "tt_110C_1v80", currents, capacitances, (vvg, np.ones_like(vvg)), {}, 0, 0, 0)


def made_block():
    plain, slow_model = exponential(40e-12, 6.0), exponential(25e-12, 4.0)
    plain_supply, slow_supply = exponential(45e-12, 3.0), exponential(30e-12, 2.0)
    footer = PiecewiseModel([Piece(LOW, TOP, 5e-12, -12.0, "exponential")])
    groups = [solver.Group("plain", "0", 3, plain, plain_supply), solver.Group("slow", "1", 2, slow_model, slow_supply)]
    grid = np.array([LOW, 0.0, TOP])
    farads = (3 * 6.0 + 2 * 9.0 + 4.0) * 1e-15 * np.ones(3)
    supply = (3 * -1.0 + 2 * -1.5) * 1e-15 * np.ones(3)
    base = solver.BlockModel("made", VDD, TOP, groups, footer, grid, farads, supply)
    library = block.Library({}, {}, {"slow": {"1": flat_table(9.0, -1.5)}})
    built = {("slow", "1"): decoupled_tables(slow_model, slow_supply, 9.0, -1.5)}
    return base, library, built


def started(v0=-0.25, span=5e5):
    """The made block with its states, started at v0 after a straight edge,
    and its sample times."""
    base, library, built = made_block()
    with_states = states.state_block(base, library, built)
    wave = (np.array([0.0, 1e-9, 1.1e-9, START]), np.array([0.0, 0.0, v0, v0]))
    return base, with_states, states.start(with_states, wave, v0, START), START * np.geomspace(1, span, 18)


def test_state_that_changes_nothing_follows_the_one_state_integration():
    base, with_states, begun, times = started()
    v0 = -0.25
    assert with_states.rest_capacitance(0.1) == pytest.approx((3 * 6.0 + 4.0) * 1e-15)
    found = states.integrate(with_states, begun, START, times, VDD)
    expected = solver.integrate(base, v0, START, times)
    assert np.max(np.abs(found.vvg - expected)) < 2e-5


def test_energy_of_a_state_that_changes_nothing_matches_the_one_state_form():
    base, with_states, begun, times = started()
    found = states.integrate(with_states, begun, START, times, VDD)
    one_state = solver.written(base, -0.25, START, times).trajectory
    for at in times[[6, 12, 17]]:
        assert found.energy_saved(at) == pytest.approx(one_state.energy_saved(at), rel=5e-3, abs=1e-19)


def test_energy_at_a_time_not_kept_fails():
    _, with_states, begun, times = started(-0.2, 1e3)
    found = states.integrate(with_states, begun, START, times, VDD)
    with pytest.raises(states.StateError, match="did not keep"):
        found.energy_saved(1.5e-7)


# REGION SOLVER

def test_region_solver_stays_near_the_fine_integration():
    _, with_states, begun, times = started()
    fine = states.integrate(with_states, begun, START, times, VDD)
    found = states.written(with_states, begun, START, times, fine.vvg, VDD)
    assert found.within and found.gap_mv <= solver.GAP_LIMIT_MV
    assert found.solution.rooted
    assert found.solution.energy_saved(times[-1]) == pytest.approx(fine.energy_saved(times[-1]), rel=1e-2)


# A LINEAR TWO-STATE REGION
# dV/dt = -V/tau1 + x/tau2 and dx/dt = -x/tau3 with constant mass: the
# region's matrix exponential against Radau on the same equations.

class LinearBlock:
    groups = [object()]

    def rates(self, t, y):
        v, x = y[0], y[1]
        return np.array([-v / 2e-6 + x / 5e-6, -x / 1e-6, 1e-12 * v, 1e-16 * x])


def test_matrix_exponential_region_against_radau():
    from scipy.integrate import solve_ivp
    block_like = LinearBlock()
    system = states.linear_system(block_like, np.array([0.1, 0.05]))
    w0 = np.array([0.1, 0.05, 0.0, 0.0])
    found = solve_ivp(lambda t, w: block_like.rates(t, w[:2]), (0, 8e-6), w0, method="Radau", rtol=1e-11,
                      atol=1e-20, t_eval=[1e-6, 4e-6, 8e-6])
    for index, at in enumerate([1e-6, 4e-6, 8e-6]):
        assert states.advance(system, w0, at) == pytest.approx(found.y[:, index], rel=1e-6, abs=1e-22)


def test_leave_time_is_the_crossing_of_the_exponential():
    block_like = LinearBlock()
    system = states.linear_system(block_like, np.array([0.0, 0.0]))
    w0 = np.array([0.0, 0.1, 0.0, 0.0])
    # From V = 0 and x = 0.1 V, V rises while x drains and then falls back.
    # Its crossing of 5 mV on the way up is found, and a level it never
    # reaches gives None.
    crossing = states.leave_time(system, w0, 0.005, 1e-3)
    assert states.advance(system, w0, crossing)[0] == pytest.approx(0.005, rel=1e-9)
    assert states.advance(system, w0, crossing * 0.99)[0] < 0.005
    assert states.leave_time(system, w0, 1.0, 1e-3) is None
