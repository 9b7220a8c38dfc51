#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

# One BLAS thread, as the run keeps to one core
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from leakfit import cache, capacitance, cells, chains, cli, components, devices, structural
from leakfit.cache import Cache
from leakfit.corners import header_file, load_corners


# SIMULATION CLOCK
# The devices step interleaves sweeps and fits, so the time spent in the
# cached simulate call is booked apart and the rest of the step counts as fits.

class Clock:
    def __init__(self):
        self.seconds = 0.0
        self.loads = 0

    def wrap(self, simulate):
        session_load = cache.Session.load

        def counted_load(session, *args, **kwargs):
            self.loads += 1
            return session_load(session, *args, **kwargs)

        def timed(*args, **kwargs):
            start = time.perf_counter()
            cache.Session.load = counted_load
            try:
                return simulate(*args, **kwargs)
            finally:
                cache.Session.load = session_load
                self.seconds += time.perf_counter() - start
        return timed


def one_pass(corner, netlists, folder, store):
    header = header_file(corner, folder)
    _, characterised = cli.folder_netlists(netlists, cli.CHARACTERISED)
    _, geometry_cells = cli.folder_netlists(netlists, cli.CHARACTERISED + cli.GEOMETRY_ONLY)
    clock = Clock()
    original = devices.simulate
    devices.simulate = clock.wrap(original)
    try:
        start = time.perf_counter()
        geometries = devices.device_geometries(geometry_cells)
        results, _, _ = devices.characterise(corner, header, geometries, folder, store, log=lambda line: None)
        device_seconds = time.perf_counter() - start
    finally:
        devices.simulate = original

    start = time.perf_counter()
    chosen = devices.stack_geometries(geometry_cells)
    models = {f: (r.paper, r.refined) for r in results for f, g in chosen.items() if r.geometry == g}
    chains.check(corner, header, chosen, models, folder, store)
    stack_seconds = time.perf_counter() - start

    steps = cell_steps(corner, header, netlists, characterised, results, folder, store)
    row = {"devices": clock.seconds, "fits": device_seconds - clock.seconds, "stacks": stack_seconds,
           "cells": sum(seconds[0] for seconds in steps.values()), "device loads": clock.loads}
    return row, steps


# CELL STEPS
# Each cell runs the steps of the corner job on its own, so the junction
# tables are measured for that one cell rather than for both together.

def cell_steps(corner, header, netlists, characterised, results, folder, store):
    models = cli.structural_models(results)
    top = cells.fine_grid(corner)[-1]
    steps = {}
    for name, cell in characterised.items():
        netlist_path = netlists / f"{name}.spice"
        marks = [time.perf_counter()]
        result = cells.characterise(corner, header, netlist_path, cell, folder, store)
        marks.append(time.perf_counter())
        tables = components.measure(corner, header, {name: cell}, folder, store)
        marks.append(time.perf_counter())
        capacitance.characterise(corner, header, netlist_path, cell, folder, store, result.vectors)
        marks.append(time.perf_counter())
        for vector_result in result.vectors:
            structural.judge(cell, vector_result, models, tables, corner.vdd, top)
        marks.append(time.perf_counter())
        steps[cell.short_name] = [end - begin for begin, end in zip(marks, marks[1:])]
    return steps


def main():
    parser = argparse.ArgumentParser(description="wall time of each step of one corner, cold and warm")
    parser.add_argument("--corner", default="tt_110C_1v80")
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--cpu", type=int, help="core to pin to (default: the first one allowed)")
    options = parser.parse_args()

    cpu = options.cpu if options.cpu is not None else min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpu})
    _, corners = load_corners()
    corner = corners[options.corner]
    netlists = Path(options.netlists).resolve()

    with tempfile.TemporaryDirectory(prefix="leakfit-bench-") as scratch:
        store = Cache(Path(scratch) / "cache")
        rows = []
        for label in ("cold", "warm"):
            rows.append((label, *one_pass(corner, netlists, Path(scratch) / "run", store)))

    print(f"corner {corner.name}, one core (cpu {cpu}), seconds of wall time")
    print(f"{'pass':6} {'devices':>8} {'fits':>8} {'stacks':>8} {'cells':>8} {'total':>8} {'loads':>6}")
    for label, row, _ in rows:
        total = row["devices"] + row["fits"] + row["stacks"] + row["cells"]
        print(f"{label:6} {row['devices']:8.1f} {row['fits']:8.1f} {row['stacks']:8.1f} {row['cells']:8.1f} "
              f"{total:8.1f} {row['device loads']:6d}")

    for label, _, steps in rows:
        print()
        print(f"cells, {label} pass, seconds of wall time")
        print(f"{'cell':10} {'model':>8} {'junction':>8} {'capacitance':>11} {'structural':>10} {'total':>8}")
        for name, (model, junction, capacity, study) in steps.items():
            print(f"{name:10} {model:8.1f} {junction:8.1f} {capacity:11.1f} {study:10.1f} "
                  f"{model + junction + capacity + study:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
