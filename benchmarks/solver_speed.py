#!/usr/bin/env python3
import argparse
import json
import os
import sys
import tempfile
import time
from pathlib import Path

# One BLAS thread, as the run keeps to one core
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np

from leakfit import block, cells, cli, composition, solver
from leakfit.corners import header_file, load_corners
from leakfit.footer import READ_TIME as FIRST_SAMPLE

# The solver's own time is a few milliseconds, so it is taken as the mean of
# REPEATS solves.
REPEATS = 50


def load_models(folder, case, characterised, corner, size, vector):
    library = block.load_library(folder / "cells")
    parts = block.load_footer(folder / "footer" / f"{case.name}_{size}.json")
    entries = json.loads((folder / "blocks" / f"{case.name}.json").read_text())
    entry = next(e for e in entries if e["size"] == size and e["vector"] == vector)
    if "start" not in entry or "solver" not in entry:
        raise SystemExit(f"{case.name} {size} {vector} at {corner.name} has no written start or solver result")
    model = solver.block_model(case, characterised, vector, library.currents, library.supplies, library.tables,
                               parts.current, parts.drain, corner.vdd, cells.fine_grid(corner)[-1])
    return model, entry["start"]["v0"], entry["solver"]["regions"], entry["start"]["seconds"]


def main():
    parser = argparse.ArgumentParser(description="the step-solver's wall time against the block's transient")
    parser.add_argument("--corner", default="tt_110C_1v80")
    parser.add_argument("--size", default="rule")
    parser.add_argument("--vector", help="default: the case's first sampled vector")
    parser.add_argument("--case", default=str(block.BLOCK_CASES[0]))
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--models", default="build/models")
    options = parser.parse_args()

    _, corners = load_corners()
    corner = corners[options.corner]
    _, characterised = cli.folder_netlists(options.netlists, cli.CHARACTERISED)
    case = composition.load_case(Path(options.case), characterised)
    vector = options.vector or case.sample[0]
    folder = Path(options.models).resolve() / corner.name

    # TRANSIENT
    # No cache, so the transient runs in full: the deck's load and the run.
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        header = header_file(corner, scratch)
        combined = scratch / "cells.spice"
        combined.write_text("".join(cell.text() for cell in characterised.values()))
        began = time.perf_counter()
        found = block.reference(case, characterised, corner, header, combined, scratch, None, options.size,
                                block.footer_widths(case, characterised)[options.size], vector)
        transient_wall = time.perf_counter() - began

    # MODEL LOAD AND SOLVER
    began = time.perf_counter()
    model, v0, count, start_seconds = load_models(folder, case, characterised, corner, options.size, vector)
    load_seconds = time.perf_counter() - began
    times = np.asarray(found.times)
    began = time.perf_counter()
    for _ in range(REPEATS):
        samples = solver.solve(model, v0, FIRST_SAMPLE, count).vvg(times)
    solve_seconds = (time.perf_counter() - began) / REPEATS

    worst = float(np.max(np.abs(samples - np.asarray(found.samples)))) * 1e3
    print(f"{case.name} {options.size} {vector} at {corner.name}, {count} regions, worst {worst:.3f} mV")
    print(f"transient: {found.seconds:.2f} s in ngspice's run, {transient_wall:.2f} s with the deck's load, "
          f"{found.steps} steps")
    print(f"solver: {solve_seconds * 1e3:.2f} ms a solve (mean of {REPEATS}), model load {load_seconds * 1e3:.1f} ms")
    print(f"start: the edge network's two solves took {start_seconds:.2f} s in ngspice in the main job")
    print(f"ratio without the model load: {transient_wall / solve_seconds:.0f}")
    print(f"ratio with the model load: {transient_wall / (solve_seconds + load_seconds):.0f}")
    print(f"ratio with the model load and the start: "
          f"{transient_wall / (solve_seconds + load_seconds + start_seconds):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
