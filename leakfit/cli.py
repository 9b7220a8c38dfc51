import argparse
import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import block, capacitance, cells, chains, components, composition, devices, footer, report, slow, solver, structural
from .cache import default_cache
from .corners import SetupError, header_file, load_corners
from .model import save_models
from .netlist import NetlistError, read
from .ngspice import NgspiceError

CHARACTERISED = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_2"]
GEOMETRY_ONLY = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__o211ai_1", "sky130_fd_sc_hd__mux2_1",
                 "sky130_fd_sc_hd__xor2_1"]


# NETLISTS

def netlist_cells(paths, names):
    found = {}
    for path in paths:
        found.update(read(path))
    missing = [n for n in names if n not in found]
    if missing:
        raise NetlistError(f"no netlist holds {', '.join(missing)}")
    return {n: found[n] for n in names}


def folder_netlists(folder, names):
    paths = [Path(folder) / f"{n}.spice" for n in names]
    return paths, netlist_cells(paths, names)


# DEVICES AND STACKS

def flavour_figures(results):
    figures = {}
    for result in results:
        name = result.geometry.name
        entry = figures.setdefault(result.geometry.flavour, {"written": {}, "all": {}, "paper": {}})
        entry["all"][name] = result.refined_worst_pct
        entry["paper"][name] = result.paper_worst_pct
        if result.written:
            entry["written"][name] = result.refined_worst_pct
    return figures


def fit_devices(corner, header, geometry_cells, folder, cache, log):
    geometries = devices.device_geometries(geometry_cells)
    return devices.characterise(corner, header, geometries, folder, cache, log)


def run_devices(corner, header, geometry_cells, folder, cache, log):
    results, stored, grid = fit_devices(corner, header, geometry_cells, folder, cache, log)
    chosen = devices.stack_geometries(geometry_cells)
    models = {}
    for result in results:
        for flavour, geometry in chosen.items():
            if result.geometry == geometry:
                models[flavour] = (result.paper, result.refined)
    stack_results = chains.check(corner, header, chosen, models, folder, cache)
    return results, stored, grid, stack_results


def device_lines(corner, results, grid, stack_results):
    lines = [f"devices at {corner.name}, {grid.points} grid points measured"] + grid.summary() + [
             f"  {'device':32} {'windows':>7} {'stagger %':>9} {'unseen %':>9} {'paper %':>8} written  splits stopped"]
    for r in results:
        lines.append(f"  {r.geometry.name:32} {r.windows:7d} {r.refined_split_pct:9.3f} "
                     f"{r.refined_worst_pct:9.3f} {r.paper_worst_pct:8.2f} {'yes' if r.written else 'no':7}  {r.stop}")
    for flavour in sorted({r.geometry.flavour for r in results}):
        own = [r for r in results if r.geometry.flavour == flavour]
        for level, errors in (("refined", [r.gate_errors_pct for r in own]),
                              ("paper", [r.paper_errors_pct for r in own])):
            lines += report.format_histogram(f"{flavour} {corner.name} {level}",
                                             report.histogram(np.concatenate(errors)))
    lines.append(f"stacks at {corner.name} (channel-only chains of 1 to 4, every mid-grid VVG judged)")
    lines.append(f"  {'flavour':16} {'geometry':10} {'refined %':>9} {'paper %':>9} {'worst at':>14} "
                 f"{'judged':>6} {'chain %':>8}  judged n=1/2/3/4")
    for s in stack_results:
        geometry = f"{s.geometry.w:g}/{s.geometry.l:g}"
        if s.failure:
            lines.append(f"  {s.flavour:16} {geometry:10} fold failed, no figure: {s.failure}")
            continue
        lines.append(f"  {s.flavour:16} {geometry:10} {s.refined_worst_pct:9.3f} {s.paper_worst_pct:9.2f}   "
                     f"n={s.worst_length} {s.worst_vvg:+.3f} V {s.judged:6d} {s.chain_pct:8.3f}  "
                     f"{'/'.join(str(n) for n in s.judged_by_length)}")
    lines.append("  chain %: worst disagreement of a chain's top and bottom channel currents in ngspice")
    return lines


# CELLS
# Each characterised cell gets its written model, the structural study from
# the device fits and the junction and GIDL tables, and its capacitance. The
# vectors are every 0/1 vector and the L vectors that the blocks put on the
# cell. The structural study reads 0/1 vectors only.

def block_cases(found_cells):
    return [composition.load_case(path, found_cells) for path in block.BLOCK_CASES]


def cell_vectors(cell, cases, found_cells):
    needed = set()
    for case in cases:
        needed.update(composition.needed_vectors(case, found_cells).get(cell.name, []))
    plain = cells.vectors(cell)
    return plain + sorted(needed - set(plain))

@dataclass
class CellStudy:
    result: object
    judged: dict
    capacitance: object
    detections: list
    detection_seconds: float


def structural_models(results):
    return {"refined": {r.refined.name: r.refined for r in results if r.written},
            "paper": {r.paper.name: r.paper for r in results}}


def study_cell(corner, header, netlist, cell, folder, cache, models, tables, vector_list):
    result = cells.characterise(corner, header, netlist, cell, folder, cache, vector_list)
    top = cells.fine_grid(corner)[-1]
    judged = {v.vector: structural.judge(cell, v, models, tables, corner.vdd, top) for v in result.vectors
              if set(v.vector) <= set("01")}
    measured = capacitance.characterise(corner, header, netlist, cell, folder, cache, result.vectors)
    began = time.monotonic()
    detections = slow.detect(corner, header, netlist, cell, folder, cache, vector_list)
    return CellStudy(result, judged, measured, detections, time.monotonic() - began)


def cell_lines(study, corner, cell):
    result = study.result
    return (cells.summary(result) + structural.summary(result.cell, result.corner, study.judged)
            + capacitance.summary(study.capacitance)
            + slow.summary(cell, corner, study.detections, study.detection_seconds))


def cell_figures(cell, study):
    measured = study.capacitance
    figures = [(f"{cell.short_name}_worst_pct", study.result.worst_pct),
               (f"{cell.short_name}_supply_worst_pct", study.result.supply_worst_pct),
               (f"{cell.short_name}_cap_ac_pct", measured.cap_ac_pct),
               (f"{cell.short_name}_cap_freq_pct", measured.frequency_pct),
               (f"{cell.short_name}_cap_slow_pct", measured.slow_pct),
               (f"{cell.short_name}_ramp_lag_pct", measured.lag.pct)]
    crossing = study.result.crossing_worst_pct
    if crossing is not None:
        figures.append((f"{cell.short_name}_crossing_worst_pct", crossing))
    for level, name in (("refined", "structural"), ("paper", "paper")):
        found = structural.worst_of(study.judged, level)
        if found is not None:
            figures.append((f"{cell.short_name}_{name}_worst_pct", found[1]))
    return figures


# FOOTER
# Each block's footer at its two sizes: the current model, the drain table
# and the kick table with its check against floating-drain transients.

@dataclass
class FooterStudy:
    current: object
    drain: object
    kick: object
    check: object


def study_footer(corner, header, width, folder, cache):
    current = footer.characterise(corner, header, width, folder, cache)
    drain = capacitance.footer_drain(corner, header, width, folder, cache)
    kick = footer.kick_table(corner, header, width, folder, cache)
    check = footer.kick_check(corner, header, width, folder, cache, kick)
    return FooterStudy(current, drain, kick, check)


def footer_lines(case, size, found):
    drain = found.drain.capacitance
    lines = [f"footer of {case.name}, {size} size, {found.current.width:g} um"]
    lines += footer.summary(found.current) + footer.kick_summary(found.kick, found.check)
    lines.append(f"  drain table: {len(drain.table.vvg)} points, {drain.table.c[0]:.4f} fF at "
                 f"{drain.table.vvg[0]:+.3f} V, {capacitance.capacitance_at(drain.table, 0.0):.4f} fF at 0 V, "
                 f"frequency change {drain.frequency_pct:.2e} %, mid-points {drain.midpoint_pct:.3f} %, "
                 f"{'written' if drain.written else 'not written'}")
    return lines


def write_footer(path, case, size, found, corner):
    misses = []
    entry = {"block": case.name, "size": size, "kick": found.kick.to_dict()}
    if footer.written(found.current):
        entry["current"] = footer.to_dict(found.current)
    else:
        misses.append(f"miss:footer/{case.name}/{size}/{corner.name}  current left out: worst "
                      f"{found.current.worst_pct:.2f} % at unseen VVG, limit {devices.LIMIT_PCT:g} %")
    if found.drain.capacitance.written:
        entry["drain"] = found.drain.capacitance.table.to_dict()
    else:
        misses.append(f"miss:footer/{case.name}/{size}/{corner.name}  drain table left out")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry, indent=1))
    return misses


# MAIN JOB
# Each corner runs in its own worker, which prints a line as each device,
# the stack check and each cell finishes, so a long run shows where it is.

def progress(corner_name, out=sys.stdout):
    def say(line):
        print(f"progress {corner_name}: {line}", file=out, flush=True)
    return say


def corner_job(arguments):
    corner_name, netlists, out = arguments
    netlists, out = Path(netlists).resolve(), Path(out).resolve()
    _, corners = load_corners()
    corner = corners[corner_name]
    run = Path(out).parent / "run" / corner.name
    cache = default_cache()
    lines = []
    header = header_file(corner, run)
    _, characterised = folder_netlists(netlists, CHARACTERISED)
    _, geometry_cells = folder_netlists(netlists, CHARACTERISED + GEOMETRY_ONLY)
    start = time.monotonic()
    say = progress(corner.name)

    def log(line):
        lines.append(line)
        say(line)

    results, stored, grid, stack_results = run_devices(corner, header, geometry_cells, run, cache, log)
    say(f"stacks checked, {time.monotonic() - start:.1f} s")
    folder = Path(out) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    save_models(folder / "devices.json", [r.refined for r in results if r.written])
    save_models(folder / "devices_paper.json", [r.paper for r in results])
    np.savez(folder / "components.npz", **{f"{g.name}/{name}": values for g, parts in stored.items()
                                          for name, values in parts.items()})
    lines += device_lines(corner, results, grid, stack_results)
    misses = [f"miss:{r.geometry.name}/{corner.name}  left out of devices.json: staggered error "
              f"{r.refined_split_pct:.2f} %, unseen {r.refined_worst_pct:.2f} %, over {r.windows} windows, "
              f"limit {devices.LIMIT_PCT:g} %" for r in results if not r.written]

    tables = components.measure(corner, header, characterised, run, cache)
    (folder / "components.json").write_text(json.dumps(tables.to_dict(), indent=1))
    lines += components.summary(tables)
    say(f"junction and GIDL tables measured, {time.monotonic() - start:.1f} s")
    models = structural_models(results)
    cases = block_cases(characterised)
    library = block.Library({}, {}, {})
    for name, cell in characterised.items():
        netlist = Path(netlists) / f"{name}.spice"
        study = study_cell(corner, header, netlist, cell, run, cache, models, tables,
                           cell_vectors(cell, cases, characterised))
        result = study.result
        block.add_cell(library, result, study.capacitance.vectors)
        say(f"cell {cell.short_name}: worst {result.worst_pct:.3f} %, {time.monotonic() - start:.1f} s")
        lines += cell_lines(study, corner, cell)
        tables_written, left_out = capacitance.written(study.capacitance)
        for vector, reason in left_out.items():
            misses.append(f"miss:capacitance/{cell.short_name}/{vector}/{corner.name}  left out of cells/: {reason}")
        if cells.write_if_passing(result, folder / "cells", tables_written) is None:
            misses.append(f"miss:{cell.short_name}/{corner.name}  left out of cells/: {cells.miss_reason(result)}")
    combined = Path(out).parent / "run" / f"cells.{corner.name}.spice"
    combined.write_text("".join(cell.text() for cell in characterised.values()))
    for case in cases:
        footers = {}
        for size, width in block.footer_widths(case, characterised).items():
            found = study_footer(corner, header, width, run, cache)
            lines += footer_lines(case, size, found)
            misses += write_footer(folder / "footer" / f"{case.name}_{size}.json", case, size, found, corner)
            footers[size] = block.written_footer(found.current, found.drain)
            say(f"footer {case.name} {size}: worst {found.current.worst_pct:.3f} %, "
                f"{time.monotonic() - start:.1f} s")
        studied = block.study(case, characterised, corner, header, combined, run, cache, say, library, footers)
        lines += block.study_lines(studied)
        block.write_table(studied.references, folder / "blocks" / f"{case.name}.json", studied.starts,
                          studied.checks)
        misses += block.miss_lines(studied)
        say(f"block {case.name}: {len(studied.references)} transients, {time.monotonic() - start:.1f} s")
    lines.append(f"corner {corner.name} done in {time.monotonic() - start:.1f} s")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return lines, misses


def command_run(options):
    _, corners = load_corners()
    names = options.corners.split(",") if options.corners else list(corners)
    unknown = [n for n in names if n not in corners]
    if unknown:
        raise SetupError(f"unknown corner {', '.join(unknown)}: the specification has {', '.join(corners)}")
    jobs = [(n, options.netlists, options.out) for n in names]
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=max(1, min(options.jobs, len(jobs))), mp_context=context) as pool:
        outcomes = list(pool.map(corner_job, jobs))
    misses = []
    for lines, corner_misses in outcomes:
        print("\n".join(lines))
        misses += corner_misses
    print("misses:" if misses else "misses: none")
    for line in misses:
        print(f"  {line}")
    return 0


# SIGNOFF BENCHES
# One run per corner. The bench characterises at signoff's corner, with
# signoff's header and extracted netlist, and prints the figures its rows judge.

def bench_environment():
    needed = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in needed if not os.environ.get(n)]
    if missing:
        raise SetupError(f"a bench runs under signoff, which sets {', '.join(missing)}")
    _, corners = load_corners()
    name = os.environ["SIGNOFF_CORNER"]
    if name not in corners:
        raise SetupError(f"unknown corner '{name}'")
    paths = [Path(os.environ[n]).resolve() for n in needed[1:]]
    return (corners[name], *paths)


def device_figures(results, stack_results):
    """Figures of the devices bench. A gated figure covers written devices only;
    a device that misses is printed on the stretch rows and listed."""
    figures = []
    for flavour, entry in sorted(flavour_figures(results).items()):
        if entry["written"]:
            figures.append((f"{flavour}_worst_pct", report.worst(entry["written"])[1]))
        figures.append((f"{flavour}_all_worst_pct", report.worst(entry["all"])[1]))
        figures.append((f"{flavour}_paper_worst_pct", report.worst(entry["paper"])[1]))
    written = {r.geometry for r in results if r.written}
    for s in stack_results:
        if s.failure:
            continue
        if s.geometry in written:
            figures.append((f"stack_{s.flavour}_worst_pct", s.refined_worst_pct))
        figures.append((f"stack_{s.flavour}_all_worst_pct", s.refined_worst_pct))
        figures.append((f"stack_{s.flavour}_paper_worst_pct", s.paper_worst_pct))
    return figures


def bench_devices(log):
    corner, header, netlist, folder = bench_environment()
    geometry_cells = netlist_cells([netlist], CHARACTERISED + GEOMETRY_ONLY)
    start = time.monotonic()
    results, _, grid, stack_results = run_devices(corner, header, geometry_cells, folder, default_cache(), log)
    for line in device_lines(corner, results, grid, stack_results):
        log(line)
    log(f"devices bench {corner.name}: {time.monotonic() - start:.1f} s wall")
    return device_figures(results, stack_results)


def bench_cells(log):
    corner, header, netlist, folder = bench_environment()
    geometry_cells = netlist_cells([netlist], CHARACTERISED + GEOMETRY_ONLY)
    characterised = {name: geometry_cells[name] for name in CHARACTERISED}
    cache = default_cache()
    start = time.monotonic()
    results, _, _ = fit_devices(corner, header, geometry_cells, folder, cache, lambda line: None)
    log(f"device fits for the structural study: {time.monotonic() - start:.1f} s")
    tables = components.measure(corner, header, characterised, folder, cache)
    for line in components.summary(tables):
        log(line)
    models = structural_models(results)
    cases = block_cases(characterised)
    figures = []
    for name, cell in characterised.items():
        study = study_cell(corner, header, netlist, cell, folder, cache, models, tables,
                           cell_vectors(cell, cases, characterised))
        for line in cell_lines(study, corner, cell):
            log(line)
        figures += cell_figures(cell, study)
    log(f"cells bench {corner.name}: {time.monotonic() - start:.1f} s wall")
    return figures


def characterised_bench():
    corner, header, netlist, folder = bench_environment()
    return corner, header, netlist, folder, netlist_cells([netlist], CHARACTERISED), default_cache()


def bench_footer(log):
    corner, header, netlist, folder, characterised, cache = characterised_bench()
    start = time.monotonic()
    figures = []
    for case in block_cases(characterised):
        for size, width in block.footer_widths(case, characterised).items():
            found = study_footer(corner, header, width, folder, cache)
            for line in footer_lines(case, size, found):
                log(line)
            figures += [(f"footer_{case.name}_{size}_worst_pct", found.current.worst_pct),
                        (f"footer_{case.name}_{size}_kick_mv", found.check.worst_mv)]
    log(f"footer bench {corner.name}: {time.monotonic() - start:.1f} s wall")
    return figures


def bench_block(log):
    corner, header, netlist, folder, characterised, cache = characterised_bench()
    start = time.monotonic()
    figures = []
    cases = block_cases(characterised)

    # The cells bench's vector lists, so that its cache entries serve here.
    vector_lists = {name: cell_vectors(cell, cases, characterised) for name, cell in characterised.items()}
    library = block.cell_library(corner, header, netlist, characterised, folder, cache, vector_lists)
    log(f"cell models and capacitance tables of {sum(len(v) for v in vector_lists.values())} vectors: "
        f"{time.monotonic() - start:.1f} s")
    for case in cases:
        found = block.study(case, characterised, corner, header, netlist, folder, cache, log, library)
        for line in block.study_lines(found) + block.miss_lines(found):
            log(line)
        figures += block.figures(found)
    log(f"block bench {corner.name}: {time.monotonic() - start:.1f} s wall")
    return figures


BENCHES = {"devices": bench_devices, "cells": bench_cells, "footer": bench_footer, "block": bench_block}


def command_bench(options):
    log_lines = []
    benches = BENCHES
    figures = benches[options.bench](log_lines.append)
    for line in log_lines:
        print(f"# {line}")
    for name, value in figures:
        print(report.figure_line(name, value))
    return 0


# ONE BLOCK CASE
# The written models of the main job against the block's transient for one
# footer size, vector and corner, printed sample by sample and, with --plot,
# drawn. The transient comes from the cache where the main job left it.

def block_case(options):
    _, corners = load_corners()
    if options.corner not in corners:
        raise SetupError(f"unknown corner '{options.corner}': the specification has {', '.join(corners)}")
    corner = corners[options.corner]
    _, characterised = folder_netlists(options.netlists, CHARACTERISED)
    case = composition.load_case(Path(options.case), characterised)
    widths = block.footer_widths(case, characterised)
    if options.size not in widths:
        raise SetupError(f"unknown footer size '{options.size}': {', '.join(widths)}")
    vector = options.vector or case.sample[0]
    folder = Path(options.models).resolve() / corner.name
    entries = json.loads((folder / "blocks" / f"{case.name}.json").read_text())
    entry = next((e for e in entries if e["size"] == options.size and e["vector"] == vector), None)
    if entry is None:
        raise SetupError(f"block {case.name} has no {options.size} {vector} at {corner.name}")
    if "start" not in entry:
        raise SetupError(f"the start of {case.name} {options.size} {vector} at {corner.name} missed and is not written")

    run = Path(options.models).resolve().parent / "run" / corner.name
    header = header_file(corner, run)
    combined = run.parent / f"cells.{corner.name}.spice"
    combined.write_text("".join(cell.text() for cell in characterised.values()))
    found = block.reference(case, characterised, corner, header, combined, run, default_cache(), options.size,
                            widths[options.size], vector)
    library = block.load_library(folder / "cells")
    parts = block.load_footer(folder / "footer" / f"{case.name}_{options.size}.json")
    model = solver.block_model(case, characterised, vector, library.currents, library.supplies, library.tables,
                               parts.current, parts.drain, corner.vdd, cells.fine_grid(corner)[-1])
    solution = solver.written(model, entry["start"]["v0"], found.times[0], np.asarray(found.times))
    return case, corner, vector, found, solution


def command_block(options):
    case, corner, vector, found, solution = block_case(options)
    trajectory = solution.trajectory
    print(f"{case.name} {options.size} {vector} at {corner.name}: V0 {trajectory.v0:+.5f} V, "
          f"{trajectory.planned} regions, {solution.gap_mv:.3f} mV from the fine integration")
    print(f"{'time s':>10} {'transient V':>12} {'model V':>10} {'mV':>7}")
    model_samples = trajectory.vvg(np.asarray(found.times))
    for at, measured, modelled in zip(found.times, found.samples, model_samples):
        print(f"{at:10.3e} {measured:+12.5f} {modelled:+10.5f} {(modelled - measured) * 1e3:+7.2f}")
    if options.plot:
        plot(options.plot, case, options.size, vector, corner, found, trajectory)
        print(f"plot written to {options.plot}")
    return 0


def plot(path, case, size, vector, corner, found, trajectory):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise SetupError("--plot needs matplotlib, the optional extra: pip install -e '.[plot]'") from error
    times, vvg = found.wave
    shown = times >= found.times[0]
    dense = np.geomspace(found.times[0], found.times[-1], 400)
    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.plot(times[shown], vvg[shown] * 1e3, color="black", label="transistor-level transient")
    axes.plot(dense, trajectory.vvg(dense) * 1e3, color="tab:red", linestyle="--", label="step-solver")
    axes.plot(found.times, np.asarray(found.samples) * 1e3, "o", color="black", markersize=3, label="samples")
    axes.set_xscale("log")
    axes.set_xlabel("time (s)")
    axes.set_ylabel("VVG (mV)")
    axes.set_title(f"{case.name} {size} {vector} {corner.name}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leakfit")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise every corner and write build/models")
    run.add_argument("--corners", help="comma-separated corner names (default: all)")
    run.add_argument("--jobs", type=int, default=3)
    run.add_argument("--netlists", default="build/netlists")
    run.add_argument("--out", default="build/models")
    bench = commands.add_parser("bench", help="a signoff bench: print its figures")
    bench.add_argument("bench", choices=sorted(BENCHES))
    one = commands.add_parser("block", help="one block case: the written models against its transient")
    one.add_argument("--corner", required=True)
    one.add_argument("--size", default="rule")
    one.add_argument("--vector", help="default: the case's first sampled vector")
    one.add_argument("--case", default=str(block.BLOCK_CASES[0]))
    one.add_argument("--netlists", default="build/netlists")
    one.add_argument("--models", default="build/models")
    one.add_argument("--plot", help="write a PNG of model and transient VVG against time")
    options = parser.parse_args(argv)
    try:
        if options.command == "run":
            return command_run(options)
        if options.command == "block":
            return command_block(options)
        return command_bench(options)
    except (SetupError, NetlistError, NgspiceError, composition.CaseError, ValueError, OSError) as error:
        print(f"leakfit: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
