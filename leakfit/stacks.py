import math
from dataclasses import dataclass

import numpy as np

from .model import ln_law

WINDOW_PASSES = 8
BRACKET_EXPANSIONS = 12
NODE_TOLERANCE = 1e-15
LN_TOLERANCE = 1e-13
RESIDUAL_TOLERANCE = 1e-9

# With KCL at its inner nodes, a forward junction on the last node can make
# the bottom device's current change by a million times more than ln Is
# (nand3_1 (0,0,0) at VVG = -0.45 V at tt), so its balance is held to this
# share of the top device's current once ln Is is solved to LN_TOLERANCE.
KCL_TOLERANCE = 1e-6

# Outside the trial currents for which every node exists, the bottom device's
# mismatch is held at this value with the sign of its far side, so the search
# on ln Is sees finite ends.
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
# is found from the top down as the source voltage at which the device above
# it carries the trial current, at least at the chain's bottom and strictly
# below the device's drain. A fitted law falls steeply with its source, through
# K3 and the factor, but it need not rise everywhere with its drain: where two
# windows blend, ln I can dip by a few parts in 10^4 over a few mV of drain
# (nfet_01v8 0.65/0.15 at tt near VD = 1.46 V), and a search on the drain then
# picks between roots and leaves the chain unbalanced. Side +1 means the trial
# current is too small for a node to exist, side -1 that it is too large.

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


def _sources_for(device, gate, drain, v_bottom, ln_is, active):
    def shortfall(source):
        return ln_is - np.asarray(_ln_current(device, gate, drain, source), dtype=float)

    at_bottom = shortfall(v_bottom)
    highest = np.nextafter(drain, v_bottom)
    at_highest = shortfall(highest)
    side = np.where(at_bottom > 0, -1, np.where(at_highest <= 0, 1, 0))
    side = np.where(active, side, 0)
    solve = active & (side == 0)
    sources = _increasing_root(shortfall, v_bottom * np.ones_like(highest), highest, at_bottom, at_highest,
                               solve, NODE_TOLERANCE)
    return sources, side


def signed_current(device, gate, upper, lower):
    """Current from upper to lower, negative where the device runs in reverse."""
    upper, lower = np.broadcast_arrays(np.asarray(upper, dtype=float), np.asarray(lower, dtype=float))
    forward = upper >= lower
    with np.errstate(over="ignore"):
        ahead = np.exp(np.asarray(_ln_current(device, gate, np.where(forward, upper, lower),
                                              np.where(forward, lower, upper)), dtype=float))
    return np.where(upper == lower, 0.0, np.where(forward, ahead, -ahead))


def _nodes_from_top(devices, gates, v_top, v_bottom, ln_is, sinks=None, lowest=None):
    """Inner nodes, the side of each point, and the current that each device
    must carry: ln currents, and with sinks the bottom device's current itself,
    which may be negative. sinks(k, node) is the current that leaves inner
    node k into the bulk, which the device below no longer carries. The last
    inner node may fall to lowest, below the chain's bottom, where the bottom
    device runs in reverse."""
    count = len(ln_is)
    nodes = []
    side = np.zeros(count, dtype=int)
    drain = v_top
    target = ln_is
    targets = [target]
    last = len(devices) - 2
    for index, (device, gate) in enumerate(zip(devices[:-1], gates[:-1])):
        floor = lowest if index == last and lowest is not None else v_bottom
        sources, found = _sources_for(device, gate, drain, floor, target, side == 0)
        side = np.where(side == 0, found, side)
        drain = np.where(side == 0, sources, drain)
        nodes.append(drain)
        if sinks is not None:
            remaining = np.exp(target) - np.asarray(sinks(index, drain), dtype=float)
            if index == last:
                targets.append(remaining)
                break

            # A node that takes all of the trial current into its bulk marks
            # the trial as too small.
            side = np.where((side == 0) & ~(remaining > 0), 1, side)
            with np.errstate(divide="ignore", invalid="ignore"):
                target = np.where(side == 0, np.log(remaining), target)
        targets.append(target)
    return nodes, side, targets


def _mismatch(devices, gates, v_top, v_bottom, ln_is, sinks=None, lowest=None):
    nodes, side, targets = _nodes_from_top(devices, gates, v_top, v_bottom, ln_is, sinks, lowest)
    drain = nodes[-1] if nodes else v_top
    if sinks is not None and nodes:
        # The bottom device's current can change sign, so the mismatch is taken
        # on the current itself, scaled by the trial current.
        carried = signed_current(devices[-1], gates[-1], drain, v_bottom)
        value = (carried - targets[-1]) / np.exp(ln_is)
    else:
        value = np.asarray(_ln_current(devices[-1], gates[-1], drain, v_bottom), dtype=float) - targets[-1]
    if np.any(np.isnan(value) & (side == 0)):
        raise ValueError(f"the bottom device's current is not a number at ln Is = {ln_is[np.isnan(value)][0]}")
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
    ln_currents, nodes = _solve_many(devices, gates, v_top, v_bottom)
    return ln_currents[0], nodes


def balanced_many(devices, gates, v_top, v_bottom, sinks, lowest=None):
    """The refined fold with KCL at each inner node: sinks(k, node) gives, one
    entry a point, the current that leaves inner node k into the bulk, and
    the last inner node may fall to lowest (one entry a point), below the
    bottom. Returns the current of each device, top first, the bottom one
    signed, and the inner nodes."""
    targets, nodes = _solve_many(devices, gates, v_top, v_bottom, sinks, lowest)
    currents = [np.exp(target) for target in targets]
    if len(devices) > 1:
        currents[-1] = targets[-1]
    return currents, nodes


def _solve_many(devices, gates, v_top, v_bottom, sinks=None, lowest=None):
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

    if lowest is not None:
        lowest = np.broadcast_to(np.asarray(lowest, dtype=float), shape).ravel()

    def mismatch(ln_is):
        return _mismatch(devices, gates, v_top, v_bottom, ln_is, sinks, lowest)

    # The mismatch falls as ln Is rises, so the root search runs on its negative.
    first = mismatch(start)
    low, high, f_low, f_high = _bracket(mismatch, start, first)
    ln_is = np.where(first == 0, start, np.nan)
    search = first != 0
    found = _increasing_root(lambda x: -mismatch(x), low, high, -f_low, -f_high, search, LN_TOLERANCE)
    ln_is = np.where(search, found, ln_is)

    # balance check
    nodes, side, targets = _nodes_from_top(devices, gates, v_top, v_bottom, ln_is, sinks, lowest)
    if np.any(side != 0):
        raise ValueError(f"no node voltages carry ln Is = {ln_is[side != 0][0]}")
    chain = [v_top, *nodes, v_bottom]
    residuals = [np.asarray(_ln_current(device, gate, drain, source), dtype=float) - target
                 for device, gate, drain, source, target in zip(devices, gates, chain, chain[1:], targets)]
    limits = np.full(len(devices), RESIDUAL_TOLERANCE)
    if sinks is not None and nodes:
        residuals[-1] = (signed_current(devices[-1], gates[-1], chain[-2], v_bottom) - targets[-1]) / np.exp(ln_is)
        limits[-1] = KCL_TOLERANCE
    residuals = np.abs(np.array(residuals))
    over = np.max(residuals / limits[:, None], axis=0)
    if not np.all(over < 1):
        bad = int(np.argmax(over))
        device = int(np.argmax(residuals[:, bad] / limits))
        raise ValueError(f"chain currents disagree by {residuals[device, bad]:.3g} at device {device + 1} at "
                         f"ln Is = {ln_is[bad]}, nodes {[float(n[bad]) for n in nodes]}")
    return [target.reshape(shape) for target in targets], [n.reshape(shape) for n in nodes]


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
