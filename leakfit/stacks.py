import math
from dataclasses import dataclass

import numpy as np

from .model import ln_law

WINDOW_PASSES = 8
BRACKET_EXPANSIONS = 12
NODE_TOLERANCE = 1e-15
LN_TOLERANCE = 1e-13
RESIDUAL_TOLERANCE = 1e-9

# Outside the trial currents for which every node exists, the top mismatch is
# held at this value with the sign of its far side, so brentq sees finite ends.
MISMATCH_LIMIT = 1e3


@dataclass
class StackCurrent:
    current: float
    ln_is: float
    nodes: list


# INPUT CHECKS

def _check_chain(count, gates, v_top, v_bottom):
    if count == 0:
        raise ValueError("empty chain")
    if len(gates) != count:
        raise ValueError(f"chain of {count} devices has {len(gates)} gate voltages")
    gates = [float(v) for v in gates]
    v_top, v_bottom = float(v_top), float(v_bottom)
    if not all(math.isfinite(v) for v in [*gates, v_top, v_bottom]):
        raise ValueError(f"non-finite voltage in chain: gates {gates}, top {v_top}, bottom {v_bottom}")
    if not v_top > v_bottom:
        raise ValueError(f"chain top {v_top} V is not above its bottom {v_bottom} V")
    return gates, v_top, v_bottom


def _ln_current(device, gate, drain, source):
    ln_i0, k1, k2, k3 = device.exponents(gate, drain, source)
    return ln_law(ln_i0, k1, k2, k3, gate, drain, source, device.vt if device.factor else None)


# LINEAR SYSTEM
# Row i of the exponents is (ln I0, K1, K2, K3) of device i, top first.

def solve_linear(exponents, gates, v_top, v_bottom):
    rows = np.asarray(exponents, dtype=float).reshape(-1, 4)
    gates, v_top, v_bottom = _check_chain(len(rows), gates, v_top, v_bottom)
    count = len(rows)
    matrix = np.zeros((count, count))
    rhs = -(rows[:, 0] + rows[:, 1] * np.array(gates))
    for i, (_, _, k2, k3) in enumerate(rows):
        if i == 0:
            rhs[i] -= k2 * v_top
        else:
            matrix[i, i - 1] += k2
        if i == count - 1:
            rhs[i] += k3 * v_bottom
        else:
            matrix[i, i] -= k3
        matrix[i, count - 1] = -1.0
    solution = np.linalg.solve(matrix, rhs)
    return float(solution[-1]), [float(v) for v in solution[:-1]]


def _closed_exponents(exponents, gates, v_top, v_bottom):
    rows = np.asarray(exponents, dtype=float)
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 3] <= 0):
        raise ValueError(f"exponents need to be finite with K3 above zero, got {rows.tolist()}")
    ln_i0, k1, k2, k3 = rows.T
    count = len(rows)

    # weights and sums
    weights = np.array([np.prod(k3[:i]) * np.prod(k2[i + 1:]) for i in range(count)])
    drive = ln_i0 + k1 * np.array(gates)
    b = weights.sum()
    a = weights @ drive
    if not b > 0:
        raise ValueError(f"series weights sum to {b}, exponents {rows.tolist()}")
    ln_is = (k2[0] * weights[0] * v_top + a - k3[-1] * weights[-1] * v_bottom) / b

    # inner nodes from the top down
    nodes = []
    drain = v_top
    for i in range(count - 1):
        drain = (drive[i] + k2[i] * drain - ln_is) / k3[i]
        nodes.append(float(drain))
    return float(ln_is), nodes


def _exponents_at(devices, gates, v_top, nodes, v_bottom):
    drains = [v_top, *nodes]
    sources = [*nodes, v_bottom]
    return [tuple(float(x) for x in device.exponents(gate, drain, source))
            for device, gate, drain, source in zip(devices, gates, drains, sources)]


def _settle_windows(devices, gates, v_top, v_bottom):
    nodes = [float(v) for v in np.linspace(v_top, v_bottom, len(devices) + 1)[1:-1]]
    used = None
    for _ in range(WINDOW_PASSES):
        exponents = _exponents_at(devices, gates, v_top, nodes, v_bottom)
        if exponents == used:
            return ln_is, nodes, True
        used = exponents
        ln_is, nodes = _closed_exponents(exponents, gates, v_top, v_bottom)
    return ln_is, nodes, False


# CLOSED FORM

def closed_form(devices, gates, v_top, v_bottom):
    gates, v_top, v_bottom = _check_chain(len(devices), gates, v_top, v_bottom)
    ln_is, nodes, settled = _settle_windows(devices, gates, v_top, v_bottom)
    if not settled:
        raise ValueError(f"window choice of the chain still changes after {WINDOW_PASSES} passes")
    return ln_is, nodes


# BRACKETED SOLVE
# Vectorised over points: every array below holds one entry a point. Each node
# is found strictly above its source and at most at the top. Side +1 means the
# trial current is too small for that, side -1 that it is too large. A node at
# the top leaves the device above it no current, so the balance check also
# holds every node below its upper neighbour.

ROOT_PASSES = 200


def _increasing_root(function, low, high, f_low, f_high, active, xtol):
    """Illinois regula falsi on f increasing in x, with f(low) < 0 < f(high)."""
    low, high, f_low, f_high = (np.array(x, dtype=float) for x in (low, high, f_low, f_high))
    active = np.array(active, dtype=bool)
    root = np.where(active, 0.5 * (low + high), np.nan)
    moved = np.zeros(low.shape, dtype=int)
    for _ in range(ROOT_PASSES):
        if not active.any():
            return root
        with np.errstate(all="ignore"):
            guess = (low * f_high - high * f_low) / (f_high - f_low)
        guess = np.where(np.isfinite(guess) & (guess > low) & (guess < high), guess, 0.5 * (low + high))
        value = function(guess)
        root = np.where(active, guess, root)
        done = active & ((value == 0) | (high - low <= xtol))
        up = active & (value > 0)
        down = active & (value < 0)

        # Illinois step: an end that stays put twice has its value halved
        f_low = np.where(up & (moved == 1), f_low / 2, np.where(down, value, f_low))
        f_high = np.where(down & (moved == -1), f_high / 2, np.where(up, value, f_high))
        high = np.where(up, guess, high)
        low = np.where(down, guess, low)
        moved = np.where(up, 1, np.where(down, -1, moved))
        active &= ~done & np.isfinite(value)
    raise ValueError(f"root search did not settle in {ROOT_PASSES} passes")


def _drains_for(device, gate, source, v_top, ln_is, active):
    def excess(drain):
        return np.asarray(_ln_current(device, gate, drain, source), dtype=float) - ln_is

    at_top = excess(v_top)
    lowest = np.nextafter(source, v_top)
    at_lowest = excess(lowest)
    side = np.where(at_top < 0, -1, np.where(at_lowest >= 0, 1, 0))
    side = np.where(active, side, 0)
    solve = active & (side == 0)
    drains = _increasing_root(excess, lowest, v_top * np.ones_like(lowest), at_lowest, at_top, solve,
                              NODE_TOLERANCE)
    return drains, side


def _nodes_below(devices, gates, v_top, v_bottom, ln_is):
    count = len(ln_is)
    nodes = []
    side = np.zeros(count, dtype=int)
    source = v_bottom
    for device, gate in zip(devices[:0:-1], gates[:0:-1]):
        drains, found = _drains_for(device, gate, source, v_top, ln_is, side == 0)
        side = np.where(side == 0, found, side)
        source = np.where(side == 0, drains, source)
        nodes.insert(0, source)
    return nodes, side


def _mismatch(devices, gates, v_top, v_bottom, ln_is):
    nodes, side = _nodes_below(devices, gates, v_top, v_bottom, ln_is)
    source = nodes[0] if nodes else v_bottom
    value = np.asarray(_ln_current(devices[0], gates[0], v_top, source), dtype=float) - ln_is
    if np.any(np.isnan(value) & (side == 0)):
        raise ValueError(f"the top device's current is not a number at ln Is = {ln_is[np.isnan(value)][0]}")
    return np.where(side != 0, side * MISMATCH_LIMIT, np.clip(value, -MISMATCH_LIMIT, MISMATCH_LIMIT))


def _bracket(mismatch, start, first):
    direction = np.where(first > 0, 1.0, -1.0)
    near = np.array(start, dtype=float)
    low, high = near.copy(), near.copy()
    f_near = np.array(first, dtype=float)
    f_low, f_high = f_near.copy(), f_near.copy()
    open_ = first != 0
    step = 1.0
    for _ in range(BRACKET_EXPANSIONS):
        if not open_.any():
            return low, high, f_low, f_high
        far = start + direction * step
        f_far = mismatch(far)
        closed = open_ & (f_far * first <= 0)
        rising = direction > 0
        low = np.where(closed, np.where(rising, near, far), low)
        high = np.where(closed, np.where(rising, far, near), high)
        f_low = np.where(closed, np.where(rising, f_near, f_far), f_low)
        f_high = np.where(closed, np.where(rising, f_far, f_near), f_high)
        near = np.where(open_, far, near)
        f_near = np.where(open_, f_far, f_near)
        open_ &= ~closed
        step *= 2
    if open_.any():
        raise ValueError(f"no bracket on the chain current within {BRACKET_EXPANSIONS} expansions from "
                         f"ln Is = {start[open_][0]}")
    return low, high, f_low, f_high


def bracketed_many(devices, gates, v_top, v_bottom):
    """The refined fold at many points: gates a list (one a device) of scalars or
    arrays, v_top and v_bottom scalars or arrays. Returns ln Is and the inner
    nodes as arrays, one entry a point."""
    count = len(devices)
    shape = np.broadcast(*(np.asarray(g, dtype=float) for g in gates), np.asarray(v_top, dtype=float),
                         np.asarray(v_bottom, dtype=float)).shape
    gates = [np.broadcast_to(np.asarray(g, dtype=float), shape).ravel() for g in gates]
    v_top = np.broadcast_to(np.asarray(v_top, dtype=float), shape).ravel()
    v_bottom = np.broadcast_to(np.asarray(v_bottom, dtype=float), shape).ravel()
    for index in range(v_top.size):
        _check_chain(count, [g[index] for g in gates], v_top[index], v_bottom[index])

    # A window choice that keeps changing still gives a usable start.
    start = np.array([_settle_windows(devices, [g[i] for g in gates], v_top[i], v_bottom[i])[0]
                      for i in range(v_top.size)])

    def mismatch(ln_is):
        return _mismatch(devices, gates, v_top, v_bottom, ln_is)

    # The mismatch falls as ln Is rises, so the root search runs on its negative.
    first = mismatch(start)
    low, high, f_low, f_high = _bracket(mismatch, start, first)
    ln_is = np.where(first == 0, start, np.nan)
    search = first != 0
    found = _increasing_root(lambda x: -mismatch(x), low, high, -f_low, -f_high, search, LN_TOLERANCE)
    ln_is = np.where(search, found, ln_is)

    # balance check
    nodes, side = _nodes_below(devices, gates, v_top, v_bottom, ln_is)
    if np.any(side != 0):
        raise ValueError(f"no node voltages carry ln Is = {ln_is[side != 0][0]}")
    chain = [v_top, *nodes, v_bottom]
    residuals = np.array([np.asarray(_ln_current(device, gate, drain, source), dtype=float) - ln_is
                          for device, gate, drain, source in zip(devices, gates, chain, chain[1:])])
    worst = np.max(np.abs(residuals), axis=0)
    if not np.all(worst < RESIDUAL_TOLERANCE):
        bad = int(np.argmax(worst))
        raise ValueError(f"chain currents disagree by {worst[bad]:.3g} in ln at ln Is = {ln_is[bad]}, "
                         f"nodes {[float(n[bad]) for n in nodes]}")
    return ln_is.reshape(shape), [n.reshape(shape) for n in nodes]


def bracketed(devices, gates, v_top, v_bottom):
    gates, v_top, v_bottom = _check_chain(len(devices), gates, v_top, v_bottom)
    ln_is, nodes = bracketed_many(devices, gates, v_top, v_bottom)
    return float(ln_is), [float(n) for n in nodes]


# FOLD

def fold(devices, gates, v_top, v_bottom, level):
    solvers = {"paper": closed_form, "refined": bracketed}
    if level not in solvers:
        raise ValueError(f"unknown fold level '{level}', expected one of {', '.join(solvers)}")
    ln_is, nodes = solvers[level](devices, gates, v_top, v_bottom)
    return StackCurrent(current=math.exp(ln_is), ln_is=ln_is, nodes=nodes)
