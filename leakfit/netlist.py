import re
from dataclasses import dataclass, field
from pathlib import Path

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "nfet_g5v0d10v5")
PREFIX = "sky130_fd_pr__"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def polarity_of(flavour):
    return "p" if flavour.startswith("pfet") else "n"


def spice_number(text):
    """A SPICE value with its scale suffix: 0.65, 650000u and 6.5e+05u are one width."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    flavour: str
    w: float
    l: float
    drain_area: float = None
    source_area: float = None
    drain_perimeter: float = None
    source_perimeter: float = None

    @property
    def polarity(self):
        return polarity_of(self.flavour)


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    @property
    def short_name(self):
        return self.name.split("__", 1)[-1]

    @property
    def inputs(self):
        outputs = {"Y", "X", "Q", "QN"}
        supplies = {"VGND", "VNB", "VPB", "VPWR"}
        return [p for p in self.ports if p not in outputs | supplies]

    @property
    def outputs(self):
        return [p for p in self.ports if p in {"Y", "X"}]

    def text(self):
        return "\n".join(self.lines) + "\n"


def _joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            values[name.lower()] = value
    return values


def parse(text, source="netlist"):
    cells = {}
    current = None
    for number, line in enumerate(_joined(text), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            if current is not None:
                current.lines.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside {current.name}")
            if len(words) < 3:
                raise NetlistError(f"{source}:{number}: .subckt without ports")
            current = Cell(words[1], [w for w in words[2:] if "=" not in w], lines=[line])
            continue
        if current is None:
            continue
        current.lines.append(line)
        if head == ".ends":
            cells[current.name] = current
            current = None
        elif head.startswith("x") and any(PREFIX in w for w in words):
            current.transistors.append(_transistor(words, source, number))
        elif head.startswith(("c", "r")):
            continue
        elif head.startswith("."):
            raise NetlistError(f"{source}:{number}: unexpected '{words[0]}' inside {current.name}")
        else:
            raise NetlistError(f"{source}:{number}: cannot read '{line.strip()}'")
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return cells


def _transistor(words, source, number):
    nodes = [w for w in words[1:] if "=" not in w]
    if len(nodes) != 5:
        raise NetlistError(f"{source}:{number}: a transistor needs four nodes and a model")
    model = nodes[4]
    flavour = model[len(PREFIX):] if model.startswith(PREFIX) else model
    if flavour not in FLAVOURS:
        raise NetlistError(f"{source}:{number}: device {model} is not a characterised flavour")
    parameters = _parameters(words)
    try:
        w, l = round(spice_number(parameters["w"]), 9), round(spice_number(parameters["l"]), 9)
    except (KeyError, ValueError) as error:
        raise NetlistError(f"{source}:{number}: transistor {words[0]} lacks a numeric w or l") from error

    # junction geometry, where the netlist gives it
    junction = {}
    for key in ("ad", "as", "pd", "ps"):
        if key in parameters:
            try:
                junction[key] = spice_number(parameters[key])
            except ValueError as error:
                raise NetlistError(f"{source}:{number}: transistor {words[0]} has {key}="
                                   f"{parameters[key]}, which is not a number") from error
    return Transistor(words[0], nodes[0], nodes[1], nodes[2], nodes[3], flavour, w, l, junction.get("ad"),
                      junction.get("as"), junction.get("pd"), junction.get("ps"))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    cells = parse(text, str(path))
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def read_all(paths):
    cells = {}
    for path in paths:
        cells.update(read(path))
    return cells


def reached(start, transistors):
    """Nodes joined to start through the given transistors' channels."""
    seen, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for t in transistors:
            for a, b in ((t.drain, t.source), (t.source, t.drain)):
                if a == node and b not in seen:
                    seen.add(b)
                    frontier.append(b)
    return seen


def geometries(cells):
    found = set()
    for cell in cells.values():
        for transistor in cell.transistors:
            found.add((transistor.flavour, transistor.w, transistor.l))
    return sorted(found)
