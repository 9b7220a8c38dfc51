import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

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
# Each node is found strictly above its source and at most at the top. Side +1
# means the trial current is too small for that, side -1 that it is too large.
# A node at the top leaves the device above it no current, so the balance
# check also holds every node below its upper neighbour.

def _drain_for(device, gate, source, v_top, ln_is):
    def excess(drain):
        return float(_ln_current(device, gate, drain, source)) - ln_is

    if excess(v_top) < 0:
        return None, -1
    lowest = float(np.nextafter(source, v_top))
    if excess(lowest) >= 0:
        return None, 1
    return brentq(excess, lowest, v_top, xtol=NODE_TOLERANCE), 0


def _nodes_below(devices, gates, v_top, v_bottom, ln_is):
    nodes = []
    source = v_bottom
    for device, gate in zip(devices[:0:-1], gates[:0:-1]):
        source, side = _drain_for(device, gate, source, v_top, ln_is)
        if side:
            return None, side
        nodes.insert(0, source)
    return nodes, 0


def _mismatch(devices, gates, v_top, v_bottom, ln_is):
    nodes, side = _nodes_below(devices, gates, v_top, v_bottom, ln_is)
    if side:
        return side * MISMATCH_LIMIT
    source = nodes[0] if nodes else v_bottom
    value = float(devices[0].ln_current(gates[0], v_top, source)) - ln_is
    return float(np.clip(value, -MISMATCH_LIMIT, MISMATCH_LIMIT))


def _bracket(mismatch, start, first):
    direction = 1.0 if first > 0 else -1.0
    near, step = start, 1.0
    for _ in range(BRACKET_EXPANSIONS):
        far = start + direction * step
        if mismatch(far) * first <= 0:
            return min(near, far), max(near, far)
        near, step = far, 2 * step
    raise ValueError(f"no bracket on the chain current within {BRACKET_EXPANSIONS} expansions from ln Is = {start}")


def bracketed(devices, gates, v_top, v_bottom):
    gates, v_top, v_bottom = _check_chain(len(devices), gates, v_top, v_bottom)

    # A window choice that keeps changing still gives a usable start.
    start, _, _ = _settle_windows(devices, gates, v_top, v_bottom)

    def mismatch(ln_is):
        return _mismatch(devices, gates, v_top, v_bottom, ln_is)

    first = mismatch(start)
    if first == 0:
        ln_is = start
    else:
        low, high = _bracket(mismatch, start, first)
        ln_is = brentq(mismatch, low, high, xtol=LN_TOLERANCE)

    # balance check
    nodes, side = _nodes_below(devices, gates, v_top, v_bottom, ln_is)
    if side:
        raise ValueError(f"no node voltages carry ln Is = {ln_is}")
    chain = [v_top, *nodes, v_bottom]
    residuals = [float(_ln_current(device, gate, drain, source)) - ln_is
                 for device, gate, drain, source in zip(devices, gates, chain, chain[1:])]
    worst = float(np.max(np.abs(residuals)))
    if not worst < RESIDUAL_TOLERANCE:
        raise ValueError(f"chain currents disagree by {worst:.3g} in ln at ln Is = {ln_is}, nodes {nodes}")
    return float(ln_is), nodes


# FOLD

def fold(devices, gates, v_top, v_bottom, level):
    solvers = {"paper": closed_form, "refined": bracketed}
    if level not in solvers:
        raise ValueError(f"unknown fold level '{level}', expected one of {', '.join(solvers)}")
    ln_is, nodes = solvers[level](devices, gates, v_top, v_bottom)
    return StackCurrent(current=math.exp(ln_is), ln_is=ln_is, nodes=nodes)
