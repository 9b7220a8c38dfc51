import math
from collections import Counter
from dataclasses import dataclass, replace

import numpy as np

from . import report, stacks
from .devices import LOWEST_VVG
from .model import Window
from .netlist import reached
from .pieces import relative_error

SUPPLY, GROUND = "VPWR", "VGND"
LEVELS = ("paper", "refined")
SAMPLE_STRIDE = 50
SIDES = ("drain", "source")


class StructureError(ValueError):
    pass


# OFF NETWORK
# The paper's section 2.3: a static stage leaks through whichever of its two
# networks is off. Y high leaves the pull-down off between Y (at VDD) and VGND
# (at VVG). Y low leaves the pull-up off between VPWR and Y, which sits at VVG
# through the on pull-down. In the device frame the chain's top is Y in both
# cases and its bottom is the network's own rail.

@dataclass(frozen=True)
class Member:
    """Parallel devices of one geometry and gate between the same two nodes,
    upper being the node nearer Y."""
    names: tuple
    gate: str
    flavour: str
    w: float
    l: float
    upper: str
    lower: str

    @property
    def count(self):
        return len(self.names)

    @property
    def geometry(self):
        return f"{self.flavour}_w{self.w:g}_l{self.l:g}"


@dataclass(frozen=True)
class Branch:
    members: tuple
    on: tuple

    @property
    def off_count(self):
        return self.on.count(False)

    @property
    def label(self):
        return "-".join(f"{m.count}x{m.gate}" if m.count > 1 else m.gate for m in self.members)


@dataclass(frozen=True)
class OffNetwork:
    cell: str
    vector: str
    polarity: str
    branches: tuple
    levels: dict
    on_devices: tuple

    @property
    def output_high(self):
        return self.polarity == "n"


def _is_on(transistor, inputs):
    if transistor.gate not in inputs:
        raise StructureError(f"{transistor.name}: gate {transistor.gate} is not an input, so the cell is "
                             "not a single static stage")
    return inputs[transistor.gate] == ("1" if transistor.polarity == "n" else "0")


def off_network(cell, vector):
    if len(cell.outputs) != 1:
        raise StructureError(f"{cell.name} has outputs {cell.outputs}; a single static stage has one")
    if len(vector) != len(cell.inputs) or any(v not in "01" for v in vector):
        raise StructureError(f"vector '{vector}' does not fit the inputs {''.join(cell.inputs)} of {cell.name}")
    output = cell.outputs[0]
    inputs = dict(zip(cell.inputs, vector))
    on = tuple(t for t in cell.transistors if _is_on(t, inputs))
    low = output in reached(GROUND, [t for t in on if t.polarity == "n"])
    high = output in reached(SUPPLY, [t for t in on if t.polarity == "p"])
    if low == high:
        state = "both networks conduct" if low else "neither network conducts"
        raise StructureError(f"{cell.name} {vector}: {state}, so {output} is not a static level")
    polarity, rail = ("n", GROUND) if high else ("p", SUPPLY)
    members = _merged([t for t in cell.transistors if t.polarity == polarity])
    branches = tuple(_branch(path, inputs) for path in _paths(members, output, rail))
    _check_disjoint(cell, vector, branches, output, rail)
    return OffNetwork(cell.name, vector, polarity, branches, inputs, on)


def _merged(devices):
    groups = {}
    for t in devices:
        key = (frozenset((t.drain, t.source)), t.gate, t.flavour, t.w, t.l)
        groups.setdefault(key, []).append(t.name)
    return [(sorted(nodes), gate, flavour, w, l, tuple(sorted(names)))
            for (nodes, gate, flavour, w, l), names in groups.items()]


def _paths(members, top, bottom):
    found = []

    def walk(node, used, visited):
        if node == bottom:
            found.append(list(used))
            return
        for index, (nodes, gate, flavour, w, l, names) in enumerate(members):
            if index in {u[0] for u in used} or node not in nodes or len(nodes) != 2:
                continue
            other = nodes[1] if nodes[0] == node else nodes[0]
            if other in visited:
                continue
            used.append((index, Member(names, gate, flavour, w, l, node, other)))
            walk(other, used, visited | {other})
            used.pop()

    walk(top, [], {top})
    if not found:
        raise StructureError(f"no path through the off network from {top} to {bottom}")
    return [[member for _, member in path] for path in sorted(found, key=lambda p: [i for i, _ in p])]


def _branch(members, inputs):
    on = tuple(inputs[m.gate] == ("1" if m.flavour.startswith("nfet") else "0") for m in members)
    return Branch(tuple(members), on)


def _check_disjoint(cell, vector, branches, top, bottom):
    inner = Counter(m.lower for b in branches for m in b.members[:-1])
    shared = sorted(node for node, count in inner.items() if count > 1 and node not in (top, bottom))
    if shared:
        raise StructureError(f"{cell.name} {vector}: branches share {', '.join(shared)}, which a sum of "
                             "series folds cannot take")
    for branch in branches:
        if branch.off_count == 0:
            raise StructureError(f"{cell.name} {vector}: branch {branch.label} is on from end to end")


# REDUCTION
# An on device below the topmost off device has its source at or near the
# network's own rail, so it is at full drive and a short. An on device above
# it passes the far rail down to the off device only to about a threshold
# below, so it stays in the chain with its gate at its rail (design review,
# DR-1).

@dataclass(frozen=True)
class Chain:
    branch: Branch
    kept: tuple
    groups: tuple

    @property
    def members(self):
        return tuple(self.branch.members[i] for i in self.kept)

    @property
    def on(self):
        return tuple(self.branch.on[i] for i in self.kept)

    @property
    def off_count(self):
        return self.on.count(False)

    @property
    def label(self):
        return self.branch.label


def reduced(branch):
    """The chain of a branch, and the nodes of each chain node: groups[0] holds
    Y, groups[-1] the rail, and groups[k] the nodes shorted together between
    kept members k-1 and k."""
    first_off = branch.on.index(False)
    kept = tuple(i for i, on in enumerate(branch.on) if i <= first_off or not on)
    groups = [[branch.members[0].upper]]
    for index, member in enumerate(branch.members):
        if index in kept:
            groups.append([member.lower])
        else:
            groups[-1].append(member.lower)
    return Chain(branch, kept, tuple(tuple(g) for g in groups))


def chains_of(network, level):
    """Every chain for the refined level, the chains with fewest off devices
    (the dominant ones) for the paper's."""
    chains = [reduced(b) for b in network.branches]
    if level == "paper":
        fewest = min(c.off_count for c in chains)
        chains = [c for c in chains if c.off_count == fewest]
    return chains


# CHANNEL CURRENT

def scaled(model, count):
    """A model of count such devices in parallel."""
    if count == 1:
        return model
    shift = math.log(count)
    windows = [Window(w.lo, w.hi, w.ln_i0 + shift, w.k1, w.k2, w.k3) for w in model.windows]
    return replace(model, windows=windows)


def frame_gates(chain, polarity, vdd, vvg):
    """Gate voltages of the chain in the device frame: an input at 1 sits at
    VDD and one at 0 at VVG, and a PMOS frame voltage is its drop below VDD."""
    gates = []
    for member, on in zip(chain.members, chain.on):
        at_supply = member.flavour.startswith("nfet") == on
        node = np.full_like(vvg, vdd) if at_supply else vvg
        gates.append(node if polarity == "n" else vdd - node)
    return gates


def frame_ends(network, vdd, vvg):
    if network.polarity == "n":
        return np.full_like(vvg, vdd), vvg
    return vdd - vvg, np.zeros_like(vvg)


def chain_current(network, chain, models, level, vdd, vvg, sinks=None):
    """Channel current that one chain delivers to the VGND pin at each VVG,
    and its inner nodes in real voltages, top first. At the refined level
    sinks(k, node) gives the frame current that leaves inner node k into the
    bulk, and the chain keeps KCL there."""
    missing = sorted({m.geometry for m in chain.members if m.geometry not in models})
    if missing:
        raise StructureError(f"no {level} model of {', '.join(missing)}")
    devices = [scaled(models[m.geometry], m.count) for m in chain.members]
    gates = frame_gates(chain, network.polarity, vdd, vvg)
    top, bottom = frame_ends(network, vdd, vvg)
    if level == "refined":
        # In the pull-down the last inner node may fall below VVG, where the
        # bottom device runs in reverse and feeds that node's junctions from
        # VGND. A pull-up node cannot rise above VDD, the top of the tables.
        lowest = np.full_like(vvg, LOWEST_VVG) if network.polarity == "n" else bottom
        currents, nodes = stacks.balanced_many(devices, gates, top, bottom, sinks, lowest)

        # The pull-down's bottom device feeds VGND. The pull-up's top device
        # feeds Y, which is low and tied to VGND.
        delivered = currents[-1] if network.polarity == "n" else currents[0]
    else:
        solved = [stacks.closed_form(devices, [g[i] for g in gates], top[i], bottom[i]) for i in range(len(vvg))]
        delivered = np.exp([s[0] for s in solved])
        nodes = [np.array([s[1][k] for s in solved]) for k in range(len(devices) - 1)]
    if network.polarity == "p":
        nodes = [vdd - n for n in nodes]
    return delivered, nodes


# NODE VOLTAGES AND COMPONENTS
# A diffusion's junction and GIDL current leaves its node into the bulk. On a
# node tied to VGND through on NMOS devices (Y too when it is low) it is drawn
# through the pin. On an inner node of an off chain it enters the chain's KCL:
# the device above the node carries the device below's current plus the
# node's. Nodes at VDD are fed from VPWR.

def gate_voltage(network, transistor, vdd, vvg):
    if network.levels.get(transistor.gate) is None:
        raise StructureError(f"{transistor.name}: gate {transistor.gate} is not an input")
    return np.full_like(vvg, vdd) if network.levels[transistor.gate] == "1" else vvg


def node_sinks(cell, network, chain, components, vdd, vvg):
    """sinks(k, node) for the chain's inner nodes, in the device frame."""
    diffusions = {}
    for group_index, group in enumerate(chain.groups[1:-1]):
        diffusions[group_index] = [(t, side) for t in cell.transistors
                                   for side, node in zip(SIDES, (t.drain, t.source)) if node in group]

    def sinks(index, node):
        real = node if network.polarity == "n" else vdd - node
        total = np.zeros_like(real)
        for t, side in diffusions[index]:
            total = total + components.out_of_diffusion(t, side, real, gate_voltage(network, t, vdd, vvg))
        return total if network.polarity == "n" else -total

    return sinks


def tied_to_pin(network):
    return reached(GROUND, [t for t in network.on_devices if t.polarity == "n"])


def component_current(cell, network, components, vdd, vvg):
    """Junction and GIDL current out of the VGND pin from the diffusions on
    nodes tied to VGND, per transistor."""
    tied = tied_to_pin(network)
    parts = {}
    for t in cell.transistors:
        total = np.zeros_like(vvg)
        for side, node in zip(SIDES, (t.drain, t.source)):
            if node in tied:
                total = total - components.out_of_diffusion(t, side, vvg, gate_voltage(network, t, vdd, vvg))
        parts[t.name] = total
    return parts


# PIN CURRENT

@dataclass
class StructuralCurrent:
    total: object
    chains: dict
    components: object


def current(cell, network, models, level, vdd, vvg, components=None):
    """Structural current out of the VGND pin at each VVG. models maps a device
    geometry name to its DeviceModel of the level. The refined level also
    takes the component tables, keeps KCL at each chain's inner nodes and adds
    the junction and GIDL current of the diffusions tied to VGND."""
    vvg = np.atleast_1d(np.asarray(vvg, dtype=float))
    if level not in LEVELS:
        raise StructureError(f"unknown structural level '{level}', expected one of {', '.join(LEVELS)}")
    if level == "refined" and components is None:
        raise StructureError("the refined level needs the component tables")
    chains = {}
    total = np.zeros_like(vvg)
    for chain in chains_of(network, level):
        sinks = node_sinks(cell, network, chain, components, vdd, vvg) if level == "refined" else None
        part, _ = chain_current(network, chain, models, level, vdd, vvg, sinks)
        chains[chain.label] = part
        total = total + part
    if level == "paper":
        return StructuralCurrent(total, chains, np.zeros_like(vvg))
    added = sum(component_current(cell, network, components, vdd, vvg).values(), np.zeros_like(vvg))
    return StructuralCurrent(total + added, chains, added)


def dominant(chains, index):
    """The chain that carries most of the current at point index."""
    return max(sorted(chains), key=lambda label: chains[label][index])


# STUDY AGAINST DIRECT RUNS
# Both levels are judged at the characterised model's unseen points with its
# error floor. A network or fold that the derivation cannot take leaves that
# level of the vector without a figure and says why.

@dataclass
class Judged:
    level: str
    worst_pct: float
    worst_vvg: float
    errors_pct: object
    carries_most: tuple = ()
    component_share: tuple = ()
    failure: str = ""


def judge(cell, vector_result, models, components, vdd, top):
    """Both levels of one vector: models maps each level to its device models
    by geometry name; top is the vector's highest grid point."""
    judged = {}
    ends = np.array([0.0, top])
    for level in LEVELS:
        try:
            network = off_network(cell, vector_result.vector)

            # A fold with no solution at some points keeps every point's root
            # search running to its pass limit, which takes minutes on the full
            # set, so a sparse subset is tried first and fails fast.
            sample = vector_result.points[::SAMPLE_STRIDE]
            current(cell, network, models[level], level, vdd, sample, components)
            found = current(cell, network, models[level], level, vdd, vector_result.points, components)
            at_ends = current(cell, network, models[level], level, vdd, ends, components)
        except ValueError as error:
            judged[level] = Judged(level, math.nan, math.nan, np.empty(0), failure=str(error))
            continue
        errors = relative_error(found.total, vector_result.reference, vector_result.floor) * 100
        worst = int(np.argmax(errors))
        most = tuple(dominant(at_ends.chains, k) for k in range(2))
        share = tuple(float(at_ends.components[k] / at_ends.total[k]) if at_ends.total[k] else math.nan
                      for k in range(2))
        judged[level] = Judged(level, float(errors[worst]), float(vector_result.points[worst]), errors, most, share)
    return judged


def worst_of(judged_by_vector, level):
    """Worst error of a level over the vectors, or None where any vector has no
    figure at that level."""
    found = {vector: judged[level] for vector, judged in judged_by_vector.items()}
    if not found or any(j.failure for j in found.values()):
        return None
    return report.worst({vector: j.worst_pct for vector, j in found.items()})


# REPORT

def summary(cell_name, corner_name, judged_by_vector):
    lines = [f"{cell_name} {corner_name} structural study (device fits folded per vector, judged at the "
             "characterised model's unseen points)",
             f"  {'vector':8} {'refined %':>10} {'paper %':>10}  {'carries most at 0 V / top':28} "
             "junction and GIDL share at 0 V / top"]
    for vector, judged in judged_by_vector.items():
        figures = [f"{'failed':>10}" if judged[level].failure else f"{judged[level].worst_pct:10.2f}"
                   for level in ("refined", "paper")]
        refined = judged["refined"]
        where, share = "", ""
        if not refined.failure:
            where = " / ".join(refined.carries_most)
            share = " / ".join(f"{100 * s:.0f} %" for s in refined.component_share)
        lines.append(f"  {vector:8} {figures[0]} {figures[1]}  {where:28} {share}")
        for level in LEVELS:
            if judged[level].failure:
                lines.append(f"    {level} failed: {judged[level].failure}")
    for level in ("refined", "paper"):
        found = worst_of(judged_by_vector, level)
        lines.append(f"  {level} worst: " + ("no figure, a vector failed" if found is None
                                             else f"{found[1]:.2f} % ({found[0]})"))
        errors = [j[level].errors_pct for j in judged_by_vector.values() if not j[level].failure]
        if errors:
            lines += report.format_histogram(f"{cell_name} {corner_name} structural {level}",
                                             report.histogram(np.concatenate(errors)))
    return lines
