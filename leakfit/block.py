import itertools
import json
import math
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import capacitance, cells as cell_models, composition, edge, footer, pieces, report, slow, solver, states as state_models
from .cache import simulate_analyses
from .capacitance import FOOTER_LENGTH
from .devices import DECKS
from .footer import EDGE_END, EDGE_START, READ_TIME as FIRST_SAMPLE
from .ngspice import NgspiceError, StallError, Sweep, Transient

# SAMPLES
SAMPLE_COUNT = 18
EARLY_TIME = 1e-6
SETTLE_MV = 1.0

# TRANSIENT SETTINGS
# The largest step is a ten-thousandth of the stop time. A run that does not
# come within SETTLE_MV of its balance is run again four times longer, at most
# STOP_TRIES times in all. The step bound adds EDGE_STEPS to the count of
# largest steps; the first runs here took about 60 steps more than that.
STEP_SHARE = 1e-4
FIRST_STOP = 1e-3
STOP_TRIES = 3
EDGE_STEPS = 2000
ABSTOL = 1e-16
RELTOL = 1e-4
CHGTOL = 1e-17
STALL_CHGTOL = 1e-16
DEFAULT_CHGTOL = 1e-14
LADDER = (CHGTOL, STALL_CHGTOL)

# The repeat at reltol 1e-5 stalled at the SLEEP edge at 1e-17 and at 1e-16 on
# the rule-sized footer at every corner, and ran at ngspice's default, so the
# repeat may fall back to it. The table names the setting that ran.
REPEAT_LADDER = (CHGTOL, STALL_CHGTOL, DEFAULT_CHGTOL)
REPEAT_RELTOL = 1e-5
REPEAT_STEP_DIVISOR = 4
REPEAT_LIMIT_MV = 1.5

# FOOTER SIZES
# The paper's rule sizes the footer at the block's total NMOS width; the
# quarter size shows a block on a weaker footer.
SIZES = {"rule": 1.0, "quarter": 0.25}

SURVEY_LIMIT = 1024
NODES = {"VGND": "vgnd", "VNB": "0", "VPB": "pvdd", "VPWR": "pvdd"}


def footer_widths(case, cells):
    total = composition.nmos_width(case, cells)
    return {size: round(total * share, 6) for size, share in SIZES.items()}


def input_source(net):
    return f"vin_{net}"


SUPPLY_SAVE = "i(vsupply)"


def supply_saves(case):
    return [SUPPLY_SAVE] + [f"i({input_source(net)})" for net in case.inputs]


# DECKS

def block_deck(case, cells, corner, header, netlist, vector, width=None, reltol=RELTOL, chgtol=CHGTOL):
    """The block at one input vector. With no width VGND is tied to ground
    through a 0 V source, the ungated block."""
    instances = []
    for instance in case.instances:
        cell = cells[instance.cell]
        ports = " ".join(NODES.get(port, instance.pins.get(port, "")) for port in cell.ports)
        instances.append(f"x{instance.name} {ports} {instance.cell}")
    inputs = [f"{input_source(net)} {net} 0 {corner.vdd if bit == '1' else 0:g}"
              for net, bit in zip(case.inputs, vector)]
    if width is None:
        footer, text = "vtie vgnd 0 0", "ungated"
    else:
        footer = (f"xfooter vgnd sleep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width:g} l={FOOTER_LENGTH:g}")
        text = f"footer w={width:g}"
    template = Template((DECKS / "block.sp").read_text())
    return template.substitute(block=case.name, corner=corner.name, vector=vector, footer_text=text,
                               header=header, netlist=netlist, reltol=f"{reltol:g}", chgtol=f"{chgtol:g}",
                               abstol=f"{ABSTOL:g}", vdd=f"{corner.vdd:g}", edge_start=f"{EDGE_START:g}",
                               edge_end=f"{EDGE_END:g}", footer=footer, inputs="\n".join(inputs),
                               instances="\n".join(instances))


# UNGATED BLOCK
# One operating point a vector with VGND at ground. The current into the tie
# is the block's leakage at VVG = 0, and the supply and input currents are the
# ungated side of the Es check.

@dataclass
class Ungated:
    vector: str
    ground: float
    currents: dict


def ungated(case, cells, corner, header, netlist, folder, cache, vectors):
    saves = ["i(vtie)"] + supply_saves(case)
    deck = block_deck(case, cells, corner, header, netlist, "0" * len(case.inputs))
    sweeps = []
    for vector in vectors:
        alters = [f"alter {input_source(net)} dc = {corner.vdd if bit == '1' else 0:g}"
                  for net, bit in zip(case.inputs, vector)]
        sweeps.append(Sweep("vtie", 0.0, 0.0, 1.0, alters=alters))
    runs = simulate_analyses(deck, Path(folder) / f"{case.name}_ungated.sp", sweeps, saves, cache)
    found = {}
    for vector, run in zip(vectors, runs):
        values = {name: float(run[name][0]) for name in saves}
        if not all(math.isfinite(v) for v in values.values()):
            raise NgspiceError(f"{case.name} {vector} at {corner.name}: non-finite ungated current")
        found[vector] = Ungated(vector, values["i(vtie)"], {n: values[n] for n in saves[1:]})
    return found


def extremes(leakage):
    """The most and the least leaky vectors, by the ungated ground current."""
    ranked = sorted(leakage, key=lambda vector: (-leakage[vector], vector))
    least = sorted(leakage, key=lambda vector: (leakage[vector], vector))[0]
    return ranked[0], least


def survey(case, cells, corner, header, netlist, folder, cache):
    """Every input vector's ungated operating point, so the sample can be
    checked to hold the block's most and least leaky and the energy check
    has the ungated supply current."""
    count = 2 ** len(case.inputs)
    if count > SURVEY_LIMIT:
        raise composition.CaseError(f"block {case.name} has {count} input vectors, more than the survey's "
                                    f"{SURVEY_LIMIT}")
    vectors = ["".join(bits) for bits in itertools.product("01", repeat=len(case.inputs))]
    return ungated(case, cells, corner, header, netlist, folder, cache, vectors)


def supply_delivered(point):
    """The current the supply delivers at an ungated operating point, in A."""
    return -point.currents[SUPPLY_SAVE]


def check_sample(case, leakage, corner_name):
    most, least = extremes(leakage)
    missing = [v for v in (most, least) if v not in case.sample]
    if missing:
        raise composition.CaseError(
            f"block {case.name} at {corner_name}: the sample lacks the most leaky vector {most} "
            f"({leakage[most] * 1e12:.2f} pA) or the least leaky {least} ({leakage[least] * 1e12:.2f} pA)")
    return most, least


# REFERENCE TRANSIENT

@dataclass
class Reference:
    block: str
    size: str
    width: float
    corner: str
    vector: str
    chgtol: float
    reltol: float
    stop: float
    max_step: float
    steps: int
    balance: float
    lowest: float
    lowest_time: float
    settle: float
    last: float
    times: list
    samples: list
    early_charge: dict
    sample_charge: dict
    seconds: float
    stalls: list = field(default_factory=list)
    wave: tuple = field(default=None, repr=False, compare=False)

    def to_dict(self):
        found = asdict(self)
        found.pop("wave")
        return found


def sample_times(settle):
    if not settle > FIRST_SAMPLE:
        raise ValueError(f"settle time {settle:.3g} s is not after the first sample at {FIRST_SAMPLE:.3g} s")
    return np.geomspace(FIRST_SAMPLE, settle, SAMPLE_COUNT)


def settle_time(time, vvg, balance, after):
    """First time at or after `after` from which VVG stays within SETTLE_MV of
    the balance to the end of the run, or None."""
    outside = np.flatnonzero((np.abs(vvg - balance) > SETTLE_MV * 1e-3) | (time < after))
    if len(outside) == 0:
        return float(time[0])
    last = int(outside[-1])
    return None if last == len(time) - 1 else float(time[last + 1])


def delivered_charge(time, current, at):
    """Charge a source delivered from the start to each time in at, in C.
    ngspice's source current runs into its positive node, so a supply that
    delivers charge reads negative."""
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return [float(-v) for v in np.interp(at, time, running)]


def step_bound(stop, max_step):
    return int(math.ceil(stop / max_step)) + EDGE_STEPS


def _run(deck, path, corner, stop, divisor, saves, cache):
    max_step = stop * STEP_SHARE / divisor
    balance = Sweep("voffset", -corner.vdd, -corner.vdd, 1.0)
    transient = Transient(stop, max_step, step_bound(stop, max_step), alters=["alter voffset dc = 0"])
    return simulate_analyses(deck, path, [balance, transient], saves, cache), max_step


def reference(case, cells, corner, header, netlist, folder, cache, size, width, vector, reltol=RELTOL,
              divisor=1, log=lambda line: None, ladder=LADDER, stop=FIRST_STOP):
    """The transistor-level transient of one block, footer size and vector.
    A run that the stall rule stops before the first sample runs again at the
    next charge tolerance of the ladder. Its seconds are the transient's own
    wall time, which the cache keeps with the run."""
    saves = ["v(vgnd)"] + supply_saves(case)
    stalls = []
    for _ in range(STOP_TRIES):
        for step, chgtol in enumerate(ladder):
            deck = block_deck(case, cells, corner, header, netlist, vector, width, reltol, chgtol)
            path = Path(folder) / f"{case.name}_{size}_{vector}_{len(stalls)}.sp"
            try:
                (dc, run), max_step = _run(deck, path, corner, stop, divisor, saves, cache)
                break
            except StallError as error:
                if step == len(ladder) - 1 or error.last_time > FIRST_SAMPLE:
                    raise
                stalls.append(f"chgtol {chgtol:g} stalled at {error.last_time:.6g} s")
                log(f"{case.name} {size} {vector} {corner.name}: {stalls[-1]}, run again at {ladder[step + 1]:g}")
        ladder = ladder[step:]
        balance = float(dc["v(vgnd)"][0])
        times, vvg = run["time"], run["v(vgnd)"]
        after = times >= EDGE_START
        lowest_index = int(np.flatnonzero(after)[np.argmin(vvg[after])])
        settle = settle_time(times, vvg, balance, times[lowest_index])
        if settle is not None:
            break
        log(f"{case.name} {size} {vector} {corner.name}: {vvg[-1]:+.5f} V at {stop:.3g} s is more than "
            f"{SETTLE_MV:g} mV from the balance {balance:+.5f} V, run four times longer")
        stop *= 4
    else:
        raise NgspiceError(f"{case.name} {size} {vector} at {corner.name} did not settle within {SETTLE_MV:g} mV "
                           f"of its balance {balance:+.5f} V in {stop / 4:.3g} s")
    at = sample_times(settle)
    charges = {name: delivered_charge(times, run[name], at) for name in saves[1:]}
    early = {name: delivered_charge(times, run[name], [EARLY_TIME])[0] for name in saves[1:]}
    return Reference(case.name, size, width, corner.name, vector, chgtol, reltol, stop, max_step, len(times),
                     balance, float(vvg[lowest_index]), float(times[lowest_index]), settle, float(vvg[-1]),
                     [float(t) for t in at], [float(v) for v in np.interp(at, times, vvg)], early, charges,
                     float(run["seconds"]), stalls, (times, vvg))


# REPEAT
# Each block's first vector runs again at reltol 1e-5 and a step four times
# finer, and the finer waveform is read at the first run's sample times.

@dataclass
class Repeat:
    first: Reference
    finer: Reference
    shift_mv: float
    at: float

    @property
    def passes(self):
        return report.decide(self.shift_mv, REPEAT_LIMIT_MV)


def repeat(case, cells, corner, header, netlist, folder, cache, first, log=lambda line: None):
    ladder = tuple(c for c in REPEAT_LADDER if c >= first.chgtol)
    finer = reference(case, cells, corner, header, netlist, Path(folder) / "repeat", cache, first.size, first.width,
                      first.vector, REPEAT_RELTOL, REPEAT_STEP_DIVISOR, log, ladder, first.stop)
    return compare_repeat(first, finer)


def compare_repeat(first, finer):
    """Largest sample shift of the finer run against the first, in mV."""
    if finer.wave is None:
        raise ValueError(f"the repeat of {first.block} {first.vector} kept no waveform to read")
    times, vvg = finer.wave
    if first.times[-1] > times[-1]:
        raise ValueError(f"the repeat of {first.block} {first.vector} ends at {times[-1]:.3g} s, before the "
                         f"first run's last sample at {first.times[-1]:.3g} s")
    shifts = np.abs(np.interp(first.times, times, vvg) - np.asarray(first.samples)) * 1e3
    worst = int(np.argmax(shifts))
    return Repeat(first, finer, float(shifts[worst]), float(first.times[worst]))


# TABLE
# A small table per block and corner: the samples, the lowest VVG, the
# balance and the run's cost, with no waveform.

def write_table(references, path, starts=(), checks=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    entries = [r.to_dict() for r in references]

    # A start, trajectory or energy that misses is reported on the miss list,
    # not written as a result.
    for entry, check in zip(entries, starts):
        if check.passes:
            entry["start"] = {"v0": check.start.v0, "edge_minimum": check.start.edge_minimum,
                              "start_mv": check.start_mv, "seconds": check.start.seconds}
    solved = {(c.reference.size, c.reference.vector): c for c in checks}
    for entry, found in zip(entries, references):
        check = solved.get((found.size, found.vector))
        if check is not None and check.passes:
            trajectory = check.solution.trajectory
            entry["solver"] = {"v_stop": trajectory.v_stop if trajectory.rooted else None,
                               "regions": trajectory.planned, "gap_mv": check.solution.gap_mv,
                               "samples": check.model_samples, "worst_mv": check.worst_mv,
                               "average_mv": check.average_mv}
            if check.es_passes:
                entry["energy_saved"] = [{"time": p.time, "model_j": p.model, "reference_j": p.reference}
                                         for p in check.energy]
    path.write_text(json.dumps(entries, indent=1))
    return path


def summary(references, repeats, leakage=None, sample_extremes=None):
    lines = []
    if leakage is not None:
        most, least = sample_extremes
        lines.append(f"  leakage at VVG = 0 over all {len(leakage)} vectors, ungated: most {most} "
                     f"{leakage[most] * 1e12:.2f} pA, least {least} {leakage[least] * 1e12:.2f} pA, both sampled")
    lines.append(f"  {'size':8} {'W um':>8} {'vector':10} {'chgtol':>7} {'stop s':>8} {'steps':>6} {'lowest V':>9} "
                 f"{'at ns':>6} {'2 ns V':>8} {'balance V':>9} {'last V':>9} {'settle s':>9} {'run s':>7}")
    for r in references:
        lines.append(f"  {r.size:8} {r.width:8.4f} {r.vector:10} {r.chgtol:7.0e} {r.stop:8.1e} {r.steps:6d} "
                     f"{r.lowest:+9.5f} {r.lowest_time * 1e9:6.3f} {r.samples[0]:+8.5f} {r.balance:+9.5f} "
                     f"{r.last:+9.5f} {r.settle:9.3e} {r.seconds:7.1f}")
        for stall in r.stalls:
            lines.append(f"  {'':8} {'':8} {r.vector:10} {stall}")
    for r in repeats:
        lines.append(f"  repeat of {r.first.size} {r.first.vector} at reltol {REPEAT_RELTOL:g} and a step "
                     f"{REPEAT_STEP_DIVISOR} times finer ({r.finer.steps} steps, chgtol {r.finer.chgtol:g}, "
                     f"{r.finer.seconds:.1f} s): largest shift {r.shift_mv:.3f} mV at {r.at:.3e} s, "
                     f"limit {REPEAT_LIMIT_MV:g} mV")
    return lines


# CELL AND FOOTER MODELS
# The step-solver reads each cell vector's pin and supply current models and
# its capacitance table, and each footer size's current model and drain
# table. A cell or table that misses its own check is left out, and a case
# that needs it is not solved.

@dataclass
class Library:
    currents: dict
    supplies: dict
    tables: dict
    left_out: list = field(default_factory=list)


def cell_library(corner, header, netlist, found_cells, folder, cache, vector_lists):
    """The written models of each cell for the vectors given per cell. The
    cells bench characterises the same lists, so its cache entries serve."""
    library = Library({}, {}, {})
    for name, vectors in vector_lists.items():
        cell = found_cells[name]
        result = cell_models.characterise(corner, header, netlist, cell, folder, cache, vectors)
        measured, _ = capacitance.vector_tables(corner, header, netlist, cell, folder, cache, vectors)
        add_cell(library, result, measured)
    return library


def add_cell(library, result, measured):
    """Put one cell's results into the library, or say why they are left out."""
    if not result.passes:
        library.left_out.append(f"{result.cell}: {cell_models.miss_reason(result)}")
        return
    library.currents[result.cell] = {v.vector: v.model for v in result.vectors}
    library.supplies[result.cell] = {v.vector: v.supply for v in result.vectors}
    library.tables[result.cell] = {v.vector: v.table for v in measured if v.written}
    library.left_out += [f"{result.cell} {v.vector}: capacitance table not written" for v in measured
                         if not v.written]


@dataclass
class FooterParts:
    width: float
    current: object
    drain: object


def written_footer(current, drain):
    """A footer's parts where its current model and drain table are written,
    else the reason they are not."""
    if not footer.written(current):
        return f"the {current.width:g} um footer's current model misses by {current.worst_pct:.2f} %"
    if not drain.capacitance.written:
        return f"the {drain.width:g} um footer's drain table is not written"
    return FooterParts(current.width, current.model, drain.table)


def load_library(folder):
    """The written cell models of one corner, as the main job writes them."""
    library = Library({}, {}, {})
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise ValueError(f"no written cell models in {folder}")
    for path in paths:
        data = json.loads(path.read_text())
        missing = {"cell", "vectors", "supply", "capacitance"} - set(data)
        if missing:
            raise ValueError(f"{path} lacks {', '.join(sorted(missing))}")
        name = data["cell"]
        library.currents[name] = {v: pieces.PiecewiseModel.from_dict(m) for v, m in data["vectors"].items()}
        library.supplies[name] = {v: pieces.PiecewiseModel.from_dict(m) for v, m in data["supply"].items()}
        library.tables[name] = capacitance.read_model(data["capacitance"])
    return library


def load_footer(path):
    """A footer's written current model and drain table."""
    data = json.loads(Path(path).read_text())
    missing = {"current", "drain"} - set(data)
    if missing:
        raise ValueError(f"{path} lacks {', '.join(sorted(missing))}: the footer was not written")
    current = footer.from_dict(data["current"])
    return FooterParts(current.width, current.model, capacitance.Table.from_dict(data["drain"]))


def footer_parts(corner, header, width, folder, cache):
    return written_footer(footer.characterise(corner, header, width, folder, cache),
                          capacitance.footer_drain(corner, header, width, folder, cache))


# SOLVER CHECK
# The step-solver from V0 against the reference's samples, and Es(t) against
# the supply energy of the gated and ungated block at EARLY_TIME and at the
# settle time.
#
# Es is near zero about 1 us after the edge, so its error is taken against
# the larger of the reference and a floor: the energy that the ungated block
# leaks from the edge to that time, the scale of the saving being measured.

TRAJECTORY_LIMIT_MV = 10.0
ES_LIMIT_PCT = 5.0


@dataclass
class EnergyPoint:
    time: float
    reference: float
    model: float
    paper: float
    floor: float

    @property
    def pct(self):
        return abs(self.model - self.reference) / max(abs(self.reference), self.floor) * 100

    @property
    def paper_pct(self):
        return abs(self.paper - self.reference) / max(abs(self.reference), self.floor) * 100


def reference_energy(found, delivered, vdd):
    """Es of the reference at EARLY_TIME and at the settle time, in J: the
    ungated block's supply energy less the gated block's, both integrated
    from the start of the run, before the edge."""
    points = [(EARLY_TIME, found.early_charge[SUPPLY_SAVE]), (found.settle, found.sample_charge[SUPPLY_SAVE][-1])]
    return [(at, vdd * (delivered * at - charge)) for at, charge in points]


@dataclass
class SolverCheck:
    reference: Reference
    v0: float
    solution: object
    paper: object
    model_samples: list
    paper_samples: list
    energy: list
    seconds: float

    @property
    def key(self):
        return f"{self.reference.size} {self.reference.vector}"

    @property
    def errors_mv(self):
        return np.abs(np.asarray(self.model_samples) - np.asarray(self.reference.samples)) * 1e3

    @property
    def worst_mv(self):
        return float(np.max(self.errors_mv))

    @property
    def worst_at(self):
        return float(self.reference.times[int(np.argmax(self.errors_mv))])

    @property
    def average_mv(self):
        return float(np.mean(self.errors_mv))

    @property
    def paper_worst_mv(self):
        return float(np.max(np.abs(np.asarray(self.paper_samples) - np.asarray(self.reference.samples)))) * 1e3

    @property
    def paper_gap_mv(self):
        """The paper's 18 regions against the fine integration of the same tables."""
        return float(np.max(np.abs(np.asarray(self.paper_samples) - self.solution.fine))) * 1e3

    @property
    def es_pct(self):
        return max(point.pct for point in self.energy)

    @property
    def es_paper_pct(self):
        return max(point.paper_pct for point in self.energy)

    @property
    def passes(self):
        return report.decide(self.worst_mv, TRAJECTORY_LIMIT_MV)

    @property
    def es_passes(self):
        return report.decide(self.es_pct, ES_LIMIT_PCT)


@dataclass
class StateCheck:
    reference: Reference
    samples: list
    energy: list
    regions: object = None
    region_samples: list = field(default_factory=list)
    region_energy: list = field(default_factory=list)

    @property
    def region_worst_mv(self):
        return float(np.max(np.abs(np.asarray(self.region_samples) - np.asarray(self.reference.samples)))) * 1e3

    @property
    def region_es_pct(self):
        return max(point.pct for point in self.region_energy)

    @property
    def key(self):
        return f"{self.reference.size} {self.reference.vector}"

    @property
    def worst_mv(self):
        return float(np.max(np.abs(np.asarray(self.samples) - np.asarray(self.reference.samples)))) * 1e3

    @property
    def es_pct(self):
        return max(point.pct for point in self.energy)


def check_states(found, begun, model, library, built, delivered, vdd):
    """The block with a state per slow cell vector, integrated finely from V0
    and the states carried through the edge, against the reference."""
    block_states = state_models.state_block(model, library, built)
    first = found.times[0]
    start_state = state_models.start(block_states, begun.wave, begun.v0, first)
    times = np.unique(np.concatenate([found.times, [EARLY_TIME]]))
    solution = state_models.integrate(block_states, start_state, first, times, vdd)
    samples = [float(np.interp(t, solution.times, solution.vvg)) for t in found.times]
    energy = []
    for at, value in reference_energy(found, delivered, vdd):
        energy.append(EnergyPoint(at, value, solution.energy_saved(at), 0.0, vdd * delivered * (at - EDGE_START)))
    regions = state_models.written(block_states, start_state, first, np.asarray(found.times), np.asarray(samples), vdd)
    region_samples = [float(v) for v in regions.solution.vvg(found.times)]
    region_energy = [EnergyPoint(at, value, regions.solution.energy_saved(at), 0.0, vdd * delivered * (at - EDGE_START))
                     for at, value in reference_energy(found, delivered, vdd)]
    return StateCheck(found, samples, energy, regions, region_samples, region_energy)


def check_solver(found, v0, model, delivered, vdd):
    """The written solver and the paper's 18 regions from V0, read at the
    reference's sample times, and Es at both times."""
    times = np.asarray(found.times)
    began = time.monotonic()
    solution = solver.written(model, v0, times[0], times)
    seconds = time.monotonic() - began
    paper = solver.solve(model, v0, times[0], solver.PAPER_COUNT, pinned=False)
    energy = []
    for at, value in reference_energy(found, delivered, vdd):
        floor = vdd * delivered * (at - EDGE_START)
        energy.append(EnergyPoint(at, value, solution.trajectory.energy_saved(at),
                                  solution.trajectory.energy_saved_paper(at), floor))
    return SolverCheck(found, v0, solution, paper, [float(v) for v in solution.trajectory.vvg(times)],
                       [float(v) for v in paper.vvg(times)], energy, seconds)


# SLOW NODES IN A BLOCK
# A cell vector holds slow nodes where its detection passes the limit over
# the VVG range that the block's references visit at this corner, from their
# lowest VVG to their highest balance. The sample must hold a vector that puts
# at least SLOW_SHARE of the block's gates on slow nodes.

SLOW_SHARE = 0.25


@dataclass
class SlowCase:
    vector: str
    instances: dict

    def share(self, case):
        return len(self.instances) / len(case.instances)


def slow_instances(case, cells, detections, low, high):
    """Per sampled vector, each instance that holds slow nodes, with its cell
    vector and the nodes in their joined groups."""
    found = []
    for vector in case.sample:
        per_instance = composition.instance_vectors(case, cells, vector)
        held = {}
        for instance in case.instances:
            cell_vector = per_instance[instance.name]
            nodes = detections[instance.cell][cell_vector].slow_in(low, high)
            if nodes:
                held[instance.name] = (instance.cell, cell_vector, slow.joined_groups(cells[instance.cell], nodes))
        found.append(SlowCase(vector, held))
    return found


def check_slow_sample(case, slow_cases, corner_name):
    best = max(slow_cases, key=lambda found: (found.share(case), found.vector))
    if best.share(case) < SLOW_SHARE:
        raise composition.CaseError(f"block {case.name} at {corner_name}: no sampled vector puts {SLOW_SHARE:.0%} of "
                                    f"its gates on slow nodes; the most is {best.vector} with "
                                    f"{len(best.instances)} of {len(case.instances)}")
    return best


def slow_lines(found):
    low, high = found.visited
    lines = [f"  slow nodes over the visited range {low:+.3f} to {high:+.3f} V: instances that hold them, their "
             f"cell vectors and the nodes that channels join into one grid"]
    for item in found.slow_cases:
        groups = {}
        for name, (cell, cell_vector, joined) in item.instances.items():
            key = (cell.split("__", 1)[-1], cell_vector, " ".join("+".join(g) for g in joined))
            groups[key] = groups.get(key, 0) + 1
        described = ", ".join(f"{count} {cell} {vector} ({nodes})" for (cell, vector, nodes), count in sorted(groups.items()))
        lines.append(f"  {item.vector:10} {len(item.instances):2d} of {len(found.case.instances)}  {described or 'none'}")
    return lines


# SLOW STATES OF A BLOCK
# Each cell vector with slow nodes over the visited range gets the tables of
# its state and the cell check under a reference's waveform. A vector whose
# slow nodes form more than one state, or whose joined nodes do not sit at
# one voltage, has no tables yet.

SLOW_CHECK_LIMIT_PCT = slow.CHECK_LIMIT_PCT


@dataclass
class SlowState:
    cell: str
    vector: str
    nodes: list
    tables: object = None
    check: object = None
    reason: str = ""

    @property
    def key(self):
        return f"{self.cell.split('__', 1)[-1]} {self.vector}"


def source_reference(case, cells, references, cell_name, cell_vector):
    """The first reference, rule size first, that puts the cell vector on an
    instance."""
    ordered = sorted(references, key=lambda r: (r.size != "rule", case.sample.index(r.vector)))
    for found in ordered:
        per_instance = composition.instance_vectors(case, cells, found.vector)
        if any(i.cell == cell_name and per_instance[i.name] == cell_vector for i in case.instances):
            return found
    return None


def slow_states(case, cells, corner, header, netlist, folder, cache, detections, visited, references, library):
    found = []
    for name, vectors in composition.needed_vectors(case, cells).items():
        for vector in vectors:
            nodes = detections[name][vector].slow_in(*visited)
            if not nodes:
                continue
            groups = slow.joined_groups(cells[name], nodes)
            state = SlowState(name, vector, nodes)
            found.append(state)
            if len(groups) != 1:
                state.reason = f"{len(groups)} separate groups of slow nodes, one state each, which the check does not hold"
                continue
            shares = {share.node: share for share in detections[name][vector].nodes}
            ports = {node: shares[node].partly_tied(*visited) for node in groups[0]}
            tied = [f"{node} to {port}" for node, port in ports.items() if port]
            if tied:
                # An on channel that ties the node over part of the range makes
                # its current swing by nanoamperes across a millivolt there,
                # which the band of the tables does not resolve.
                state.reason = f"tied over part of the visited range ({', '.join(tied)})"
                continue
            model, table = library.currents[name][vector], library.tables[name][vector]
            floor = cell_models.FLOOR_SHARE * abs(float(model.current(0.0)))
            try:
                state.tables = slow.node_tables(corner, header, netlist, cells[name], folder, cache, vector, groups[0],
                                                *visited, table, floor)
            except NgspiceError as error:
                state.reason = f"ngspice refused a point of its tables: {str(error).splitlines()[0]}"
                continue
            except ValueError as error:
                state.reason = str(error)
                continue
            reference_run = source_reference(case, cells, references, name, vector)
            state.check = slow.cell_check(corner, header, netlist, cells[name], folder, cache, state.tables, model,
                                          table, reference_run,
                                          f"{case.name} {reference_run.size} {reference_run.vector}")
    return found


def state_lines(found):
    lines = [f"  slow states: tables on a grid sheared along x = s V + d ({slow.TABLE_V_STEP * 1e3:g} mV in V, "
             f"{slow.TABLE_D_STEP * 1e3:g} mV in d, {slow.BAND_D_STEP * 1e3:g} mV within {slow.BAND_HALF * 1e3:g} mV "
             f"of equilibrium), worst at the centres of their cells; the pin current and the capacitance that the "
             f"tables give at equilibrium against the quasi-static model; the cell under the named reference's "
             f"waveform, charge into VGND and the 0 pins against the transistors over the stored charge (limit "
             f"{SLOW_CHECK_LIMIT_PCT:g} %)",
             f"  {'cell vector':14} {'state':20} {'s':>5} {'grid':>7} {'pin %':>7} {'node %':>7} {'cap %':>6} {'eq I %':>6} "
             f"{'eq C %':>6} {'two-state %':>11} {'quasi-static %':>14} {'s':>5}  waveform"]
    for state in found.states:
        if state.tables is None:
            lines.append(f"  {state.key:14} {'+'.join(state.nodes):20} not built: {state.reason}")
            continue
        t, c = state.tables, state.check
        grid = f"{len(t.currents['pin'].vvg)}x{len(t.currents['pin'].offsets)}"
        caps = max(value[0] for name, value in t.midpoint.items() if name.startswith("c_"))
        lines.append(f"  {state.key:14} {t.node:20} {t.shear:5.2f} {grid:>7} {t.midpoint['pin'][0]:7.2f} "
                     f"{t.midpoint['node'][0]:7.2f} "
                     f"{caps:6.2f} {t.equilibrium_current_pct:6.3f} {t.equilibrium_capacitance_pct:6.3f} "
                     f"{c.two_state_pct:11.3f} {c.quasi_static_pct:14.3f} {t.seconds + c.seconds:5.1f}  {c.source}"
                     f"{'' if c.passes else '  miss'}")
    return lines


# BLOCK STUDY
# Every footer size and sampled vector of a block at one corner, the first
# vector repeated finer on each size.

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
BLOCK_CASES = [CASES / "block_gates16.toml"]


@dataclass
class StartCheck:
    reference: Reference
    start: object

    @property
    def start_mv(self):
        return abs(self.start.v0 - self.reference.samples[0]) * 1e3

    @property
    def edge_mv(self):
        return abs(self.start.edge_minimum - self.reference.lowest) * 1e3

    @property
    def passes(self):
        return report.decide(self.start_mv, edge.START_LIMIT_MV)

    @property
    def key(self):
        return f"{self.reference.size} {self.reference.vector}"


def gated_worst(values, passing):
    """Worst over the cases that meet their limit. Where none does, the
    worst over all, so that the row fails on a value."""
    chosen = {key: value for key, value in values.items() if passing[key]} or values
    return report.worst(chosen)[1]


@dataclass
class BlockStudy:
    case: object
    corner: str
    leakage: dict
    extremes: tuple
    references: list
    repeats: list
    seconds: float
    starts: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    unsolved: list = field(default_factory=list)
    slow_cases: list = field(default_factory=list)
    visited: tuple = (0.0, 0.0)
    states: list = field(default_factory=list)
    state_checks: list = field(default_factory=list)
    uncovered: list = field(default_factory=list)

    @property
    def twostate_worst_mv(self):
        return report.worst({c.key: c.worst_mv for c in self.state_checks})[1]

    @property
    def twostate_es_pct(self):
        return report.worst({c.key: c.es_pct for c in self.state_checks})[1]

    @property
    def checked_states(self):
        return [s for s in self.states if s.check is not None]

    @property
    def slow_check_pct(self):
        checked = self.checked_states
        return gated_worst({s.key: s.check.two_state_pct for s in checked}, {s.key: s.check.passes for s in checked})

    @property
    def slow_quasistatic_pct(self):
        return report.worst({s.key: s.check.quasi_static_pct for s in self.checked_states})[1]

    @property
    def repeat_mv(self):
        return report.worst({f"{r.first.size} {r.first.vector}": r.shift_mv for r in self.repeats})[1]

    @property
    def start_mv(self):
        """Worst V0 error over the cases that meet the limit, or None when none does."""
        passing = {c.key: c.start_mv for c in self.starts if c.passes}
        return report.worst(passing)[1] if passing else None

    @property
    def edge_mv(self):
        return report.worst({c.key: c.edge_mv for c in self.starts})[1]

    @property
    def start_misses(self):
        return [c for c in self.starts if not c.passes]

    @property
    def worst_mv(self):
        return gated_worst({c.key: c.worst_mv for c in self.checks}, {c.key: c.passes for c in self.checks})

    @property
    def all_worst_mv(self):
        return report.worst({c.key: c.worst_mv for c in self.checks})[1]

    @property
    def average_mv(self):
        return float(np.mean(np.concatenate([c.errors_mv for c in self.checks])))

    @property
    def paper_worst_mv(self):
        return report.worst({c.key: c.paper_worst_mv for c in self.checks})[1]

    @property
    def es_pct(self):
        return gated_worst({c.key: c.es_pct for c in self.checks}, {c.key: c.es_passes for c in self.checks})

    @property
    def es_paper_pct(self):
        return report.worst({c.key: c.es_paper_pct for c in self.checks})[1]


def edge_tables(case, found_cells, corner, header, netlist, folder, cache, known=None):
    """Each cell's characterised current and edge fits for the vectors that
    the block's sample puts on it. Current models already characterised
    come in as known, by cell and vector, and are not measured again."""
    models, fits = {}, {}
    known = known or {}
    for name, vectors in composition.needed_vectors(case, found_cells).items():
        if all(v in known.get(name, {}) for v in vectors):
            models[name] = {v: known[name][v] for v in vectors}
        else:
            result = cell_models.characterise(corner, header, netlist, found_cells[name], folder, cache, vectors)
            models[name] = {v.vector: v.model for v in result.vectors}
        fits[name] = edge.characterise(corner, header, netlist, found_cells[name], folder, cache, vectors,
                                       models[name])
    return models, fits


def study(case, cells, corner, header, netlist, folder, cache, log=lambda line: None, library=None, footers=None):
    """The block's references, starts and solver checks at one corner. The
    main job hands in its written cell models and footers; the bench gives
    none and the study characterises the vectors that the sample needs."""
    start = time.monotonic()
    points = survey(case, cells, corner, header, netlist, folder, cache)
    leakage = {vector: point.ground for vector, point in points.items()}
    sampled = check_sample(case, leakage, corner.name)
    widths = footer_widths(case, cells)
    references, repeats = [], []
    for size, width in widths.items():
        for vector in case.sample:
            found = reference(case, cells, corner, header, netlist, folder, cache, size, width, vector, log=log)
            log(f"{case.name} {size} {vector} {corner.name}: 2 ns {found.samples[0]:+.5f} V, balance "
                f"{found.balance:+.5f} V, {found.steps} steps, {found.seconds:.1f} s")
            references.append(found)
        first = next(r for r in references if r.size == size and r.vector == case.sample[0])
        repeats.append(repeat(case, cells, corner, header, netlist, folder, cache, first, log))

    needed = composition.needed_vectors(case, cells)
    visited = (min(r.lowest for r in references), max(r.balance for r in references))
    detections = {name: {d.vector: d for d in slow.detect(corner, header, netlist, cells[name], folder, cache, vectors)}
                  for name, vectors in needed.items()}
    slow_cases = slow_instances(case, cells, detections, *visited)
    check_slow_sample(case, slow_cases, corner.name)

    if library is None:
        library = cell_library(corner, header, netlist, cells, folder, cache, needed)
    began = time.monotonic()
    models, fits = edge_tables(case, cells, corner, header, netlist, folder, cache, library.currents)
    log(f"{case.name} {corner.name}: edge fits of {sum(len(v) for v in fits.values())} cell vectors at "
        f"{len(edge.DEPTHS)} depths with their current models, {time.monotonic() - began:.1f} s")
    starts = [StartCheck(r, edge.start(case, cells, corner, header, r.width, r.vector, fits, models, folder, cache,
                                       r.size)) for r in references]

    began = time.monotonic()
    states = slow_states(case, cells, corner, header, netlist, folder, cache, detections, visited, references, library)
    log(f"{case.name} {corner.name}: tables and cell checks of {sum(s.check is not None for s in states)} slow "
        f"states, {time.monotonic() - began:.1f} s")

    if footers is None:
        footers = {size: footer_parts(corner, header, width, folder, cache) for size, width in widths.items()}
    top = cell_models.fine_grid(corner)[-1]
    built = {(s.cell, s.vector): s.tables for s in states if s.tables is not None}
    checks, unsolved, state_checks, uncovered = [], list(library.left_out), [], []
    for found, begun in zip(references, starts):
        parts = footers[found.size]
        if isinstance(parts, str):
            unsolved.append(f"{found.size} {found.vector}: {parts}")
            continue
        try:
            model = solver.block_model(case, cells, found.vector, library.currents, library.supplies, library.tables,
                                       parts.current, parts.drain, corner.vdd, top)
        except composition.CaseError as error:
            unsolved.append(f"{found.size} {found.vector}: {error}")
            continue
        checks.append(check_solver(found, begun.start.v0, model, supply_delivered(points[found.vector]),
                                   corner.vdd))

        # A case whose every slow cell vector has its state runs with states
        # as a study; the others are named with the vectors they lack.
        held = slow_keys(found.vector, slow_cases)
        lacking = sorted({s.key for s in states if s.tables is None and (s.cell, s.vector) in held})
        if lacking:
            uncovered.append(f"{found.size} {found.vector}: {', '.join(lacking)} without a state")
            continue
        # A state whose path leaves its tables stops the study of that case,
        # which is then named with the reason, and the one-state rows stand.
        try:
            state_checks.append(check_states(found, begun.start, model, library, built,
                                             supply_delivered(points[found.vector]), corner.vdd))
        except ValueError as error:
            uncovered.append(f"{found.size} {found.vector}: the block with states stopped, "
                             f"{str(error).splitlines()[0]}")
    log(f"{case.name} {corner.name}: {len(state_checks)} cases with states, {len(uncovered)} without")
    return BlockStudy(case, corner.name, leakage, sampled, references, repeats, time.monotonic() - start, starts,
                      checks, unsolved, slow_cases, visited, states, state_checks, uncovered)


def slow_keys(vector, slow_cases):
    """The (cell, vector) pairs that hold slow nodes in one sampled vector."""
    found = next(item for item in slow_cases if item.vector == vector)
    return {(cell, cell_vector) for cell, cell_vector, _ in found.instances.values()}


# REPORT

def start_lines(found):
    lines = [f"  start: V0 from the edge network against the transient at {FIRST_SAMPLE * 1e9:g} ns (limit "
             f"{edge.START_LIMIT_MV:g} mV), edge minimum against the transient's lowest VVG",
             f"  {'size':8} {'vector':10} {'V0 V':>9} {'2 ns V':>9} {'mV':>6} {'edge min V':>10} {'lowest V':>9} "
             f"{'mV':>6} {'depth V':>7} {'network s':>9} {'run s':>6}"]
    for c in found.starts:
        s, r = c.start, c.reference
        lines.append(f"  {r.size:8} {r.vector:10} {s.v0:+9.5f} {r.samples[0]:+9.5f} {c.start_mv:6.2f} "
                     f"{s.edge_minimum:+10.5f} {r.lowest:+9.5f} {c.edge_mv:6.2f} {s.depth:7.3f} {s.seconds:9.2f} "
                     f"{r.seconds:6.1f}{'' if c.passes else '  miss'}")
    return lines


def solver_lines(found):
    lines = [f"  trajectory: the written solver from V0 against the transient's {SAMPLE_COUNT} samples (limit "
             f"{TRAJECTORY_LIMIT_MV:g} mV), regions doubled from {solver.PAPER_COUNT} until within "
             f"{solver.GAP_LIMIT_MV:g} mV of a fine integration of the same tables; the paper's "
             f"{solver.PAPER_COUNT} regions with a free last line beside it",
             f"  {'size':8} {'vector':10} {'V_stop V':>9} {'balance V':>9} {'regions':>7} {'gap mV':>6} "
             f"{'worst mV':>8} {'at s':>9} {'mean mV':>7} {'paper mV':>8} {'its gap':>7} {'solve s':>7}"]
    for c in found.checks:
        r, trajectory = c.reference, c.solution.trajectory
        stop = f"{trajectory.v_stop:+9.5f}" if trajectory.rooted else f"{'top':>9}"
        lines.append(f"  {r.size:8} {r.vector:10} {stop} {r.balance:+9.5f} {trajectory.planned:7d} "
                     f"{c.solution.gap_mv:6.3f} {c.worst_mv:8.3f} {c.worst_at:9.3e} {c.average_mv:7.3f} "
                     f"{c.paper_worst_mv:8.3f} {c.paper_gap_mv:7.3f} {c.seconds:7.3f}{'' if c.passes else '  miss'}")
    lines.append(f"  Es against the reference at {EARLY_TIME:g} s and at the settle time (limit {ES_LIMIT_PCT:g} %, "
                 f"floor the ungated leakage energy from the edge); the paper's equation 21 as a study")
    lines.append(f"  {'size':8} {'vector':10} {'t s':>9} {'ref fJ':>9} {'model fJ':>9} {'floor fJ':>8} {'%':>6} "
                 f"{'eq21 fJ':>9} {'eq21 %':>7}")
    for c in found.checks:
        for point in c.energy:
            lines.append(f"  {c.reference.size:8} {c.reference.vector:10} {point.time:9.3e} "
                         f"{point.reference * 1e15:9.3f} {point.model * 1e15:9.3f} {point.floor * 1e15:8.3f} "
                         f"{point.pct:6.2f} {point.paper * 1e15:9.3f} {point.paper_pct:7.1f}"
                         f"{'' if report.decide(point.pct, ES_LIMIT_PCT) else '  miss'}")
    if found.checks:
        lines.append(f"  over all {sum(len(c.errors_mv) for c in found.checks)} samples: worst "
                     f"{found.all_worst_mv:.3f} mV, mean {found.average_mv:.3f} mV")
    for text in found.unsolved:
        lines.append(f"  not solved: {text}")
    lines.append(f"  with states (a study): the block with a state per slow cell vector, integrated finely from V0, "
                 f"each state carried through the edge along the edge network's VVG")
    lines.append(f"  {'size':8} {'vector':10} {'one-state mV':>12} {'with states mV':>14} {'Es 1 us %':>9} "
                 f"{'with states %':>13} {'regions':>7} {'gap mV':>6} {'regions mV':>10} {'regions Es %':>12}")
    one_state = {c.key: c for c in found.checks}
    for c in found.state_checks:
        plain = one_state.get(c.key)
        lines.append(f"  {c.reference.size:8} {c.reference.vector:10} {plain.worst_mv if plain else float('nan'):12.3f} "
                     f"{c.worst_mv:14.3f} {plain.energy[0].pct if plain else float('nan'):9.2f} "
                     f"{c.energy[0].pct:13.2f} {c.regions.solution.count:7d} {c.regions.gap_mv:6.3f} "
                     f"{c.region_worst_mv:10.3f} {c.region_es_pct:12.2f}")
    for text in found.uncovered:
        lines.append(f"  without states: {text}")
    return lines


def study_lines(found):
    lines = [f"block {found.case.name} at {found.corner}: {len(found.references)} transients and "
             f"{len(found.repeats)} repeats in {found.seconds:.1f} s"]
    return (lines + summary(found.references, found.repeats, found.leakage, found.extremes) + slow_lines(found)
            + state_lines(found) + start_lines(found) + solver_lines(found))


def miss_lines(found):
    prefix = f"miss:{found.case.name}"
    lines = [f"{prefix}/start/{found.corner}/{c.reference.size}/{c.reference.vector}  V0 "
             f"{c.start.v0:+.5f} V, {c.start_mv:.2f} mV from the first sample {c.reference.samples[0]:+.5f} V, "
             f"limit {edge.START_LIMIT_MV:g} mV" for c in found.start_misses]
    for c in found.checks:
        where = f"{found.corner}/{c.reference.size}/{c.reference.vector}"
        if not c.passes:
            lines.append(f"{prefix}/trajectory/{where}  worst {c.worst_mv:.2f} mV at {c.worst_at:.3e} s from the "
                         f"transient, limit {TRAJECTORY_LIMIT_MV:g} mV")
        for point in c.energy:
            if not report.decide(point.pct, ES_LIMIT_PCT):
                lines.append(f"{prefix}/es/{where}/{point.time:.3g}s  Es {point.model * 1e15:.3f} fJ against "
                             f"{point.reference * 1e15:.3f} fJ, {point.pct:.2f} %, limit {ES_LIMIT_PCT:g} %")
    for text in found.unsolved:
        lines.append(f"{prefix}/solver/{found.corner}  not solved: {text}")
    for state in found.checked_states:
        if not state.check.passes:
            lines.append(f"{prefix}/slow-check/{found.corner}/{state.key.replace(' ', '/')}  two-state charge "
                         f"{state.check.two_state_pct:.3f} % of the stored charge from the transistors, limit "
                         f"{SLOW_CHECK_LIMIT_PCT:g} %")
    return lines


def figures(found):
    found_figures = [(f"{found.case.name}_repeat_mv", found.repeat_mv), (f"{found.case.name}_edge_mv", found.edge_mv)]
    if found.start_mv is not None:
        found_figures.append((f"{found.case.name}_start_mv", found.start_mv))
    if found.checks:
        found_figures += [(f"{found.case.name}_worst_mv", found.worst_mv),
                          (f"{found.case.name}_all_worst_mv", found.all_worst_mv),
                          (f"{found.case.name}_average_mv", found.average_mv),
                          (f"{found.case.name}_paper18_worst_mv", found.paper_worst_mv),
                          (f"{found.case.name}_es_pct", found.es_pct),
                          (f"{found.case.name}_es_paper_pct", found.es_paper_pct)]
    if found.state_checks:
        found_figures += [(f"{found.case.name}_twostate_worst_mv", found.twostate_worst_mv),
                          (f"{found.case.name}_twostate_es_pct", found.twostate_es_pct)]
    if found.checked_states:
        found_figures += [(f"{found.case.name}_slow_check_pct", found.slow_check_pct),
                          (f"{found.case.name}_slow_quasistatic_pct", found.slow_quasistatic_pct)]
    return found_figures
