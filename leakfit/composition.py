import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .netlist import polarity_of, reached

SUPPLY, GROUND = "VPWR", "VGND"
RAILS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
CASE_KEYS = {"block", "instance"}
BLOCK_KEYS = {"name", "inputs", "sample", "about"}
INSTANCE_KEYS = {"name", "cell", "pins"}


class CaseError(ValueError):
    pass


# SWITCH-LEVEL EVALUATION
# A node takes a level once an on path of one polarity joins it to a rail and
# none of the other does. Each stage's output then gates the next stage, so
# the loop runs until nothing more is decided.

def evaluate_cell(cell, levels):
    """Levels of every node of a static cell, given its input levels (True is
    high). Nodes that no on path reaches, such as an off stack's inner nodes,
    are left out."""
    missing = [p for p in cell.inputs if p not in levels]
    if missing:
        raise CaseError(f"{cell.name}: no level for {', '.join(missing)}")
    known = dict(RAILS)
    known.update({p: bool(levels[p]) for p in cell.inputs})
    while True:
        on = [t for t in cell.transistors
              if t.gate in known and known[t.gate] == (polarity_of(t.flavour) == "n")]
        high = reached(SUPPLY, [t for t in on if polarity_of(t.flavour) == "p"])
        low = reached(GROUND, [t for t in on if polarity_of(t.flavour) == "n"])
        clash = sorted(high & low)
        if clash:
            raise CaseError(f"{cell.name}: {', '.join(clash)} driven both ways at "
                            f"{''.join('1' if levels[p] else '0' for p in cell.inputs)}")
        found = {node: True for node in high}
        found.update({node: False for node in low})
        added = {node for node in found if node not in known}
        if not added:
            break
        known.update({node: found[node] for node in added})
    for output in cell.outputs:
        if output not in known:
            raise CaseError(f"{cell.name}: output {output} takes no static level")
    return known


# CASE FILE

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class BlockCase:
    name: str
    inputs: list
    sample: list
    instances: list
    order: list
    path: Path = None

    @property
    def nets(self):
        found = set(self.inputs)
        for instance in self.instances:
            found.update(instance.pins.values())
        return found


def _fail(path, text):
    raise CaseError(f"{path}: {text}")


def _strings(path, where, values):
    if not isinstance(values, list) or not values or not all(isinstance(v, str) and v for v in values):
        _fail(path, f"{where} must be a list of names")
    repeated = sorted(n for n, count in Counter(values).items() if count > 1)
    if repeated:
        _fail(path, f"{where} repeats {', '.join(repeated)}")
    return list(values)


def load_case(path, cells):
    """A block case from its TOML file, checked against the cells' netlists."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"cannot read block case {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML: {error}") from error
    unknown = sorted(set(data) - CASE_KEYS)
    if unknown or "block" not in data or "instance" not in data:
        _fail(path, "a block case holds one [block] table and [[instance]] tables"
              + (f", not {', '.join(unknown)}" if unknown else ""))
    block = data["block"]
    unknown = sorted(set(block) - BLOCK_KEYS)
    if unknown or not {"name", "inputs", "sample"} <= set(block):
        _fail(path, f"[block] needs name, inputs and sample" + (f"; unknown {', '.join(unknown)}" if unknown else ""))
    inputs = _strings(path, "[block] inputs", block["inputs"])

    instances = []
    for number, entry in enumerate(data["instance"], 1):
        if not isinstance(entry, dict) or set(entry) != INSTANCE_KEYS:
            _fail(path, f"instance {number} needs exactly name, cell and pins")
        name, cell_name, pins = entry["name"], entry["cell"], entry["pins"]
        if cell_name not in cells:
            _fail(path, f"instance {name}: unknown cell {cell_name}; the netlists hold {', '.join(sorted(cells))}")
        cell = cells[cell_name]
        if not isinstance(pins, dict) or not all(isinstance(v, str) and v for v in pins.values()):
            _fail(path, f"instance {name}: pins must map each pin to a net name")
        signal = cell.inputs + cell.outputs
        extra = sorted(set(pins) - set(signal))
        if extra:
            _fail(path, f"instance {name}: {cell_name} has no pin {', '.join(extra)}")
        open_pins = [p for p in signal if p not in pins]
        if open_pins:
            _fail(path, f"instance {name}: pin {', '.join(open_pins)} of {cell_name} is left open")
        instances.append(Instance(name, cell_name, dict(pins)))
    names = [i.name for i in instances]
    repeated = sorted(n for n, count in Counter(names).items() if count > 1)
    if repeated:
        _fail(path, f"instance name {', '.join(repeated)} used twice")
    order = _ranked(path, inputs, instances, cells)

    sample = block["sample"]
    if not isinstance(sample, list) or not sample or len(sample) > 8:
        _fail(path, "sample must list one to eight input vectors")
    for vector in sample:
        if not isinstance(vector, str) or len(vector) != len(inputs) or set(vector) - {"0", "1"}:
            _fail(path, f"sample vector {vector!r} must be {len(inputs)} characters of 0 and 1, one per input "
                  f"{' '.join(inputs)}")
    repeated = sorted(v for v, count in Counter(sample).items() if count > 1)
    if repeated:
        _fail(path, f"sample repeats {', '.join(repeated)}")
    return BlockCase(str(block["name"]), inputs, list(sample), instances, order, path)


def _ranked(path, inputs, instances, cells):
    """Instances in an order where each one's inputs are driven before it."""
    drivers = {net: "input" for net in inputs}
    for instance in instances:
        for pin in cells[instance.cell].outputs:
            net = instance.pins[pin]
            if net in drivers:
                _fail(path, f"net {net} is driven by {drivers[net]} and by {instance.name}")
            drivers[net] = instance.name
    for instance in instances:
        for pin in cells[instance.cell].inputs:
            if instance.pins[pin] not in drivers:
                _fail(path, f"instance {instance.name}: pin {pin} is on net {instance.pins[pin]}, which nothing drives")
    order, placed = [], set()
    waiting = list(instances)
    while waiting:
        ready = [i for i in waiting
                 if all(drivers[i.pins[p]] == "input" or drivers[i.pins[p]] in placed for p in cells[i.cell].inputs)]
        if not ready:
            _fail(path, f"a combinational loop runs through {', '.join(i.name for i in waiting)}")
        for instance in ready:
            order.append(instance)
            placed.add(instance.name)
        waiting = [i for i in waiting if i.name not in placed]
    return order


# LOGIC OF A VECTOR
# A low net driven by a gated cell sits at VVG, so its readers see level 0.
# A low primary input sits on an always-on source at ground, level L.

def net_levels(case, cells, vector):
    if len(vector) != len(case.inputs) or set(vector) - {"0", "1"}:
        raise CaseError(f"block {case.name}: vector {vector!r} does not fit inputs {' '.join(case.inputs)}")
    levels = {net: value == "1" for net, value in zip(case.inputs, vector)}
    for instance in case.order:
        cell = cells[instance.cell]
        known = evaluate_cell(cell, {p: levels[instance.pins[p]] for p in cell.inputs})
        for pin in cell.outputs:
            levels[instance.pins[pin]] = known[pin]
    return levels


def instance_vectors(case, cells, vector):
    """Each instance's cell vector, its characters in the cell's input order."""
    levels = net_levels(case, cells, vector)
    found = {}
    for instance in case.order:
        cell = cells[instance.cell]
        text = ""
        for pin in cell.inputs:
            net = instance.pins[pin]
            if levels[net]:
                text += "1"
            else:
                text += "L" if net in case.inputs else "0"
        found[instance.name] = text
    return found


def needed_vectors(case, cells, vectors=None):
    """Per cell, the sorted vectors that the block's sample puts on it."""
    found = {}
    for vector in vectors or case.sample:
        per_instance = instance_vectors(case, cells, vector)
        for instance in case.instances:
            found.setdefault(instance.cell, set()).add(per_instance[instance.name])
    return {cell: sorted(values) for cell, values in found.items()}


def nmos_width(case, cells):
    """Total NMOS width of the block's instances in um, the paper's footer rule."""
    return sum(t.w for i in case.instances for t in cells[i.cell].transistors if polarity_of(t.flavour) == "n")
