#!/usr/bin/env python3
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

import leakfit
from leakfit import stacks
from leakfit.fitting import DeviceData, errors_pct, fit_refined
from leakfit.model import thermal_voltage

VT = thermal_voltage(110)
VDD = 1.8
LO = (0.0, -1.0, 4 * VT)
HI = (1.0, 0.5, 1.2)
STEPS = (6, 10, 5)
BENDS = (2.0, 6.0, 1.5)
LIMIT_PCT = 1.0
MAX_WINDOWS = 64
META = {"flavour": "nfet_01v8", "w": 0.65, "l": 0.15, "corner": "tt_110C_1v80"}
CHAIN_VVG = [-0.2, 0.0, 0.15, 0.4]


# SYNTHETIC DEVICE
# A law bent along every axis and cut by VS + VDS <= VDD, so the fit splits on
# all three axes and grows boxes under the cut.

def points(staggered):
    axes = []
    for a, b, n in zip(LO, HI, STEPS):
        line = np.linspace(a, b, n + 1)
        axes.append((line[:-1] + line[1:]) / 2 if staggered else line)
    vs, vgs, vds = (x.ravel() for x in np.meshgrid(*axes, indexing="ij"))
    keep = vs + vds <= VDD
    return vs[keep], vgs[keep], vds[keep]


def current(vs, vgs, vds):
    bend = BENDS[0] * vs ** 2 + BENDS[1] * vgs ** 2 + BENDS[2] * vds ** 2
    return np.exp(-30.0 + 20.0 * (vs + vgs) + 2.0 * (vs + vds) - 26.0 * vs - bend) * -np.expm1(-vds / VT)


def device(staggered):
    vs, vgs, vds = points(staggered)
    return DeviceData(vs, vgs, vds, current(vs, vgs, vds))


def as_lists(data):
    return {name: getattr(data, name).tolist() for name in ("vs", "vgs", "vds", "current")}


def commit():
    folder = Path(leakfit.__file__).resolve().parent
    return subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


def simd():
    from numpy._core._multiarray_umath import __cpu_features__
    return sorted(name for name, found in __cpu_features__.items() if found)


# OUTCOME
# The golden file holds the inputs as well, so a host whose exp differs in the
# last bit still fits the same numbers.

def outcome(fit_grid, staggered):
    model, log = fit_refined(fit_grid, staggered, LO, HI, VT, META, limit_pct=LIMIT_PCT, max_windows=MAX_WINDOWS)
    gates = [np.array(CHAIN_VVG)] * 3
    ln_is, _ = stacks.bracketed_many([model] * 3, gates, VDD, np.array(CHAIN_VVG))
    return {
        "windows": [[list(w.lo), list(w.hi), w.ln_i0, w.k1, w.k2, w.k3] for w in model.windows],
        "splits": [[s.window, s.worst_pct, s.axis, s.at] for s in log.splits],
        "stop": log.stop,
        "errors_pct": errors_pct(model, staggered).tolist(),
        "owner": model.window_index(staggered.vg, staggered.vd, staggered.vs).tolist(),
        "chain_ln_is": ln_is.tolist(),
    }


def main():
    fit_grid, staggered = device(False), device(True)
    golden = {
        "written_by": "tests/cases/fit_golden.py",
        "leakfit_commit": commit(),
        "simd": simd(),
        "fit_grid": as_lists(fit_grid),
        "staggered": as_lists(staggered),
        "outcome": outcome(fit_grid, staggered),
    }
    Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".json")).write_text(
        json.dumps(golden, indent=0) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
