import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import report
from .cache import simulate
from .devices import DECKS, LOWEST_VVG, SENTINEL
from .netlist import FLAVOURS, PREFIX, polarity_of
from .ngspice import NgspiceError, Sweep

# The junction current is interpolated linearly in its signed value on 1 mV
# steps. Next to zero bias a junction rises as 1 - exp(-V / n vT), and a line
# over the first step of width h reads low by about h / (4 n vT) there: 2.9 %
# for a PMOS next to VDD on 5 mV steps at tt, 0.6 % on 1 mV steps. GIDL is
# read in (diffusion, gate) on 25 mV steps and interpolated in ln where a
# cell's corners share a sign.
JUNCTION_STEP = 0.001
GIDL_STEP = 0.025
JUNCTION_GATE = 0.0
LIMIT_PCT = 1.0
FLOOR_SHARE = 1e-3
SLACK = 1e-9

# Gate tunnelling is off in every bin of the five flavours (igcmod = igbmod =
# 0), so the tables carry no gate current. The gate source must read no more than
# abstol over every sweep, so that a card with tunnelling on stops the
# measurement instead of leaving a current out.
GATE_LIMIT = 1e-18
GATE_CURRENTS = ("i(vg)", "i(exgate)")

SIDES = ("drain", "source")
READINGS = {"drain": ("ibd", "igidl"), "source": ("ibs", "igisl")}
CHECKS = tuple(f"{table} {side}" for table in ("junction", "GIDL", "sum") for side in SIDES)
KIND = "leakfit components"


class ComponentError(ValueError):
    pass


# SIGNS
# ngspice gives ibd, ibs, igidl and igisl of a PMOS in the NMOS sense of the
# BSIM4 equations. KCL on tied instances at tt settles the real sense: the
# current out of a diffusion into the bulk is s * (gidl - junction), with
# s = +1 for an NMOS and -1 for a PMOS.

def real_sense(polarity, junction, gidl):
    sense = 1.0 if polarity == "n" else -1.0
    return -sense * np.asarray(junction, dtype=float), sense * np.asarray(gidl, dtype=float)


# FOOTPRINTS
# One footprint is one instance geometry of the cells, junctions included.

@dataclass(frozen=True)
class Footprint:
    flavour: str
    w: float
    l: float
    drain_area: float = None
    source_area: float = None
    drain_perimeter: float = None
    source_perimeter: float = None

    @classmethod
    def of(cls, transistor):
        if isinstance(transistor, Footprint):
            return transistor
        try:
            return cls(transistor.flavour, transistor.w, transistor.l, transistor.drain_area,
                       transistor.source_area, transistor.drain_perimeter, transistor.source_perimeter)
        except AttributeError as error:
            raise ComponentError(f"{transistor!r} is not a transistor") from error

    @property
    def polarity(self):
        return polarity_of(self.flavour)

    @property
    def junction(self):
        return {"ad": self.drain_area, "as": self.source_area, "pd": self.drain_perimeter,
                "ps": self.source_perimeter}

    @property
    def name(self):
        shape = "".join(f" {key}{value:g}" for key, value in self.junction.items() if value is not None)
        return f"{self.flavour} w{self.w:g} l{self.l:g}{shape}"

    def order(self):
        return (self.flavour, self.w, self.l) + tuple(-1.0 if v is None else v for v in self.junction.values())

    def instance_lines(self, instance):
        diffusion, gate = ("x", "g") if self.polarity == "n" else ("xp", "gp")
        drain, source = f"{instance}_drain", f"{instance}_source"
        shape = "".join(f" {key}={value:.12g}" for key, value in self.junction.items() if value is not None)
        return [f"v{drain} {diffusion} {drain} 0", f"v{source} {diffusion} {source} 0",
                f"{instance} {drain} {gate} {source} 0 {PREFIX}{self.flavour} w={self.w:.12g} l={self.l:.12g}{shape}"]


def footprints(cells):
    found = {Footprint.of(t) for cell in cells.values() for t in cell.transistors}
    if not found:
        raise ComponentError("the cells hold no transistor")
    return sorted(found, key=Footprint.order)


# INTERPOLATION

def line_lookup(axis, values, v):
    return np.interp(v, axis, values)


def _interval(axis, v):
    index = np.clip(np.searchsorted(axis, v, side="right") - 1, 0, len(axis) - 2)
    fraction = np.clip((v - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, fraction


def surface_lookup(axis, table, x, g):
    """Bilinear in ln |I| where a cell's four corners share a sign and none is
    zero, bilinear in I elsewhere."""
    i, t = _interval(axis, x)
    j, u = _interval(axis, g)
    corners = np.stack([table[i, j], table[i + 1, j], table[i, j + 1], table[i + 1, j + 1]])
    weights = np.stack([(1 - t) * (1 - u), t * (1 - u), (1 - t) * u, t * u])
    linear = np.sum(weights * corners, axis=0)
    same = np.all(corners > 0, axis=0) | np.all(corners < 0, axis=0)
    with np.errstate(divide="ignore"):
        logs = np.where(same, np.log(np.abs(corners)), 0.0)
    logged = np.sign(corners[0]) * np.exp(np.sum(weights * logs, axis=0))
    return np.where(same, logged, linear)


# COMPONENT SET

@dataclass
class Diffusion:
    junction: np.ndarray
    gidl: np.ndarray


def _number(value, what, low=-math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ComponentError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not (math.isfinite(value) and value >= low):
        raise ComponentError(f"{what} is {value}")
    return value


def _axis(values, vdd, what):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise ComponentError(f"the {what} axis is not a rising list of voltages")
    if abs(axis[0] - LOWEST_VVG) > SLACK or abs(axis[-1] - vdd) > SLACK:
        raise ComponentError(f"the {what} axis runs from {axis[0]:g} to {axis[-1]:g} V, not from "
                             f"{LOWEST_VVG:g} to {vdd:g} V")
    return axis


class ComponentSet:
    """Junction and GIDL currents per footprint and diffusion, in amperes out
    of the diffusion into the bulk, against real node voltages."""

    def __init__(self, corner, vdd, junction_axis, gidl_axis, tables, checks=None, gate_current=0.0):
        self.corner = str(corner)
        self.vdd = _number(vdd, "VDD")
        self.junction_axis = _axis(junction_axis, self.vdd, "junction")
        self.gidl_axis = _axis(gidl_axis, self.vdd, "GIDL")
        self.gate_current = _number(gate_current, "gate current")
        self.tables = {}
        for footprint, sides in tables.items():
            if not isinstance(footprint, Footprint) or set(sides) != set(SIDES):
                raise ComponentError(f"{footprint!r} needs a table for each of {', '.join(SIDES)}")
            self.tables[footprint] = {side: self._diffusion(footprint, side, sides[side]) for side in SIDES}
        if not self.tables:
            raise ComponentError("a component set needs a footprint")
        self.checks = None
        if checks is not None:
            self.checked(checks)

    def _diffusion(self, footprint, side, table):
        junction = np.asarray(table.junction, dtype=float)
        gidl = np.asarray(table.gidl, dtype=float)
        if junction.shape != self.junction_axis.shape or gidl.shape != (len(self.gidl_axis),) * 2:
            raise ComponentError(f"{footprint.name} {side}: tables of {junction.shape} and {gidl.shape} "
                                 f"do not fit the axes")
        if not (np.all(np.isfinite(junction)) and np.all(np.isfinite(gidl))):
            raise ComponentError(f"{footprint.name} {side}: non-finite current in a table")
        return Diffusion(junction, gidl)

    def checked(self, checks):
        if set(checks) != set(self.tables):
            raise ComponentError("the checks do not name the footprints of the tables")
        found = {}
        for footprint, figures in checks.items():
            if set(figures) != set(CHECKS):
                raise ComponentError(f"{footprint.name}: checks {sorted(figures)} are not {list(CHECKS)}")
            found[footprint] = {name: _number(figures[name], f"{footprint.name} {name} %", low=0.0)
                                for name in CHECKS}
            name, worst = report.worst(found[footprint])
            if not report.decide(worst, LIMIT_PCT):
                raise ComponentError(f"{footprint.name}: {name} missed its mid-points by {worst:.3f} %")
        self.checks = found

    # LOOKUP

    def _table(self, transistor, side):
        if side not in SIDES:
            raise ComponentError(f"side '{side}' is neither drain nor source")
        footprint = Footprint.of(transistor)
        if footprint not in self.tables:
            raise ComponentError(f"{footprint.name} was not measured at {self.corner}")
        return self.tables[footprint][side]

    def _voltages(self, *values):
        arrays = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in values))
        for array in arrays:
            if not np.all(np.isfinite(array)):
                raise ComponentError("non-finite voltage")
            if np.any(array < LOWEST_VVG - SLACK) or np.any(array > self.vdd + SLACK):
                raise ComponentError(f"voltage from {np.min(array):g} to {np.max(array):g} V lies outside "
                                     f"{LOWEST_VVG:g} to {self.vdd:g} V")
        return arrays

    def parts(self, transistor, side, v_diffusion, v_gate):
        """(junction, GIDL) out of the diffusion into the bulk, in amperes."""
        table = self._table(transistor, side)
        v_diffusion, v_gate = self._voltages(v_diffusion, v_gate)
        return (line_lookup(self.junction_axis, table.junction, v_diffusion),
                surface_lookup(self.gidl_axis, table.gidl, v_diffusion, v_gate))

    def out_of_diffusion(self, transistor, side, v_diffusion, v_gate):
        junction, gidl = self.parts(transistor, side, v_diffusion, v_gate)
        return junction + gidl

    # STORAGE

    def to_dict(self):
        if self.checks is None:
            raise ComponentError("an unchecked component set is not written")
        entries = []
        for footprint in sorted(self.tables, key=Footprint.order):
            entry = {"flavour": footprint.flavour, "w": footprint.w, "l": footprint.l, **footprint.junction}
            for side in SIDES:
                table = self.tables[footprint][side]
                entry[side] = {"junction": table.junction.tolist(), "gidl": table.gidl.tolist()}
            entry["check_pct"] = dict(self.checks[footprint])
            entries.append(entry)
        return {"kind": KIND, "unit": "A", "corner": self.corner, "vdd": self.vdd,
                "gate_current": self.gate_current, "junction_axis": self.junction_axis.tolist(),
                "gidl_axis": self.gidl_axis.tolist(), "footprints": entries}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls._from_dict(data)
        except ComponentError:
            raise
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ComponentError(f"garbled component set: {error!r}") from error

    @classmethod
    def _from_dict(cls, data):
        keys = {"kind", "unit", "corner", "vdd", "gate_current", "junction_axis", "gidl_axis", "footprints"}
        if not isinstance(data, dict) or set(data) != keys:
            raise ComponentError(f"a component set has the keys {sorted(keys)}")
        if data["kind"] != KIND or data["unit"] != "A" or not isinstance(data["corner"], str):
            raise ComponentError(f"not a {KIND} set in amperes: {data['kind']!r}, {data['unit']!r}")
        vdd = _number(data["vdd"], "VDD")
        gate = _number(data["gate_current"], "gate current")
        if abs(gate) > GATE_LIMIT:
            raise ComponentError(f"the set records a gate current of {gate:g} A")
        entry_keys = {"flavour", "w", "l", "ad", "as", "pd", "ps", "check_pct", *SIDES}
        tables, checks = {}, {}
        for entry in data["footprints"]:
            if not isinstance(entry, dict) or set(entry) != entry_keys:
                raise ComponentError(f"a footprint entry has the keys {sorted(entry_keys)}")
            if entry["flavour"] not in FLAVOURS:
                raise ComponentError(f"unknown flavour {entry['flavour']!r}")
            shape = [None if entry[k] is None else _number(entry[k], k, low=0.0) for k in ("ad", "as", "pd", "ps")]
            footprint = Footprint(entry["flavour"], _number(entry["w"], "w", low=1e-9),
                                  _number(entry["l"], "l", low=1e-9), *shape)
            if footprint in tables:
                raise ComponentError(f"{footprint.name} is listed twice")
            sides = {}
            for side in SIDES:
                if not isinstance(entry[side], dict) or set(entry[side]) != {"junction", "gidl"}:
                    raise ComponentError(f"{footprint.name} {side} needs a junction and a GIDL table")
                values = [np.array(entry[side][k], dtype=float) for k in ("junction", "gidl")]
                sides[side] = Diffusion(*values)
            tables[footprint] = sides
            if not isinstance(entry["check_pct"], dict):
                raise ComponentError(f"{footprint.name} has no check figures")
            checks[footprint] = entry["check_pct"]
        return cls(data["corner"], vdd, data["junction_axis"], data["gidl_axis"], tables, checks, gate)


# MID-POINT CHECK

def miss_pct(model, reference, floor):
    """|model - reference| / max(|reference|, floor) in %, where a zero scale
    passes only an exact zero."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.size == 0 or model.shape != reference.shape:
        raise ComponentError(f"{reference.size} references for {model.size} mid-points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference)) and math.isfinite(floor) and floor >= 0):
        raise ComponentError("non-finite current or floor at the mid-points")
    scale = np.maximum(np.abs(reference), floor)
    difference = np.abs(model - reference)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(scale > 0, 100 * difference / scale, np.where(difference > 0, np.inf, 0.0))


def midpoints(axis):
    return (axis[:-1] + axis[1:]) / 2


def floor_of(values):
    return FLOOR_SHARE * float(np.max(np.abs(values)))


def check(components, footprint, readings):
    """Worst % of each table of a footprint at its mid-points.

    readings holds, per side and in the real sense, the junction current at
    the junction mid-points (gate at JUNCTION_GATE), and the junction and GIDL
    currents at the GIDL cell centres, indexed (diffusion, gate)."""
    x_line = midpoints(components.junction_axis)
    x_centre, g_centre = np.meshgrid(midpoints(components.gidl_axis), midpoints(components.gidl_axis),
                                     indexing="ij")
    x_grid, g_grid = np.meshgrid(components.gidl_axis, components.gidl_axis, indexing="ij")
    found, where = {}, {}
    for side in SIDES:
        table = components.tables[footprint][side]
        line_reading, junction_reading, gidl_reading = readings[side]
        junction_line, _ = components.parts(footprint, side, x_line, JUNCTION_GATE)
        junction, gidl = components.parts(footprint, side, x_centre, g_centre)
        on_grid = sum(components.parts(footprint, side, x_grid, g_grid))
        judged = {f"junction {side}": (junction_line, line_reading, floor_of(table.junction), x_line, None),
                  f"GIDL {side}": (gidl, gidl_reading, floor_of(table.gidl), x_centre, g_centre),
                  f"sum {side}": (junction + gidl, junction_reading + gidl_reading, floor_of(on_grid),
                                  x_centre, g_centre)}
        for name, (model, reference, floor, xs, gs) in judged.items():
            errors = miss_pct(model, reference, floor)
            worst = int(np.argmax(errors))
            found[name] = float(errors.flat[worst])
            where[name] = (float(xs.flat[worst]), JUNCTION_GATE if gs is None else float(gs.flat[worst]))
    ranked = sorted(CHECKS, key=lambda name: (-found[name], name))
    name = ranked[0]
    if not (math.isfinite(found[name]) and report.decide(found[name], LIMIT_PCT)):
        x, g = where[name]
        raise ComponentError(f"{footprint.name} at {components.corner}: the {name} table misses by "
                             f"{found[name]:.4g} % at X = {x:.4f} V, G = {g:.4f} V (limit {LIMIT_PCT:g} %)")
    return found


def check_gate(current):
    current = float(current)
    if not (math.isfinite(current) and abs(current) <= GATE_LIMIT):
        raise ComponentError(f"the gate source carries {current:.4g} A, above {GATE_LIMIT:g} A, so the "
                             "cards give gate current that the tables leave out")
    return current


# CIRCUIT

def axis(corner, step):
    span = corner.vdd - LOWEST_VVG
    count = int(math.ceil(span / step - 1e-9))
    return LOWEST_VVG + span * np.arange(count + 1) / count


def instance(index):
    return f"xc{index}"


def vector(index, footprint, quantity):
    return f"@m.{instance(index)}.m{PREFIX}{footprint.flavour}[{quantity}]"


def deck(corner, header, found):
    lines = [text for index, f in enumerate(found) for text in f.instance_lines(instance(index))]
    template = Template((DECKS / "components.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}",
                               instances="\n".join(lines))


def _sweep(values, gate):
    step = float(values[1] - values[0])
    return Sweep("vx", float(values[0]), float(values[-1]), step, alters=[f"alter vg = {gate:.12g}"])


# MEASUREMENT

def measure(corner, header, cells, folder, cache):
    found = footprints(cells)
    line_axis, surface_axis = axis(corner, JUNCTION_STEP), axis(corner, GIDL_STEP)
    surface_mid = midpoints(surface_axis)
    count = len(surface_axis)

    # sweeps in reading order
    sweeps = [_sweep(line_axis, JUNCTION_GATE), _sweep(midpoints(line_axis), JUNCTION_GATE)]
    sweeps += [_sweep(surface_axis, g) for g in surface_axis]
    sweeps += [_sweep(surface_mid, g) for g in surface_mid]
    names = [vector(index, f, q) for index, f in enumerate(found) for side in SIDES for q in READINGS[side]]
    data = simulate(deck(corner, header, found), Path(folder) / "components.sp", sweeps,
                    [SENTINEL, *GATE_CURRENTS] + names, cache, sentinel=SENTINEL)
    gate_current = check_gate(max(float(np.max(np.abs(d[name]))) for d in data for name in GATE_CURRENTS))

    def read(name, block):
        values = np.stack([d[name] for d in block], axis=1) if isinstance(block, list) else block[name]
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"{name} at {corner.name}: non-finite current")
        return values

    # tables and mid-point readings
    grid_block, centre_block = data[2:2 + count], data[2 + count:]
    tables, readings = {}, {}
    for index, f in enumerate(found):
        tables[f], readings[f] = {}, {}
        for side in SIDES:
            junction_name, gidl_name = (vector(index, f, q) for q in READINGS[side])
            line_table, _ = real_sense(f.polarity, read(junction_name, data[0]), 0.0)
            _, gidl_table = real_sense(f.polarity, 0.0, read(gidl_name, grid_block))
            tables[f][side] = Diffusion(line_table, gidl_table)
            line_reading, _ = real_sense(f.polarity, read(junction_name, data[1]), 0.0)
            readings[f][side] = (line_reading, *real_sense(f.polarity, read(junction_name, centre_block),
                                                          read(gidl_name, centre_block)))

    # mid-point check
    components = ComponentSet(corner.name, corner.vdd, line_axis, surface_axis, tables,
                              gate_current=gate_current)
    components.checked({f: check(components, f, readings[f]) for f in found})
    return components


# REPORT

def summary(components):
    if components.checks is None:
        raise ComponentError("an unchecked component set has no summary")
    line_steps = len(components.junction_axis) - 1
    surface_steps = len(components.gidl_axis) - 1
    span = components.vdd - LOWEST_VVG
    lines = [f"components at {components.corner}: {len(components.tables)} footprints, junction on "
             f"{span / line_steps * 1e3:.4g} mV steps read at {line_steps} mid-points, GIDL on "
             f"{span / surface_steps * 1e3:.4g} mV steps read at {surface_steps ** 2} cell centres, "
             f"largest gate current {components.gate_current:.3g} A",
             f"  worst % of max(|reference|, {FLOOR_SHARE:g} of the table's largest current), limit "
             f"{LIMIT_PCT:g} %; junction current out of each diffusion in A",
             f"  {'footprint':56} {'junction':>8} {'GIDL':>8} {'sum':>8}  {'drain 0.1 V':>11} "
             f"{'drain VDD':>11} {'source 0.1 V':>12} {'source VDD':>11}"]
    for footprint in sorted(components.tables, key=Footprint.order):
        figures = components.checks[footprint]
        worst = [max(figures[f"{table} {side}"] for side in SIDES) for table in ("junction", "GIDL", "sum")]
        currents = [float(components.parts(footprint, side, v, JUNCTION_GATE)[0])
                    for side in SIDES for v in (0.1, components.vdd)]
        lines.append(f"  {footprint.name:56} {worst[0]:8.4f} {worst[1]:8.4f} {worst[2]:8.4f}  "
                     f"{currents[0]:+11.3e} {currents[1]:+11.3e} {currents[2]:+12.3e} {currents[3]:+11.3e}")
    return lines
