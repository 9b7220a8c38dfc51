import math
from dataclasses import replace

import pytest

from leakfit import devices, fitting, stacks
from leakfit.cache import simulate
from leakfit.model import Window
from leakfit.ngspice import Sweep

NFET = devices.Geometry("nfet_01v8", 0.65, 0.15)


@pytest.fixture(scope="module")
def nfet(tt, tmp_path_factory):
    corner, header = tt
    folder = tmp_path_factory.mktemp("nfet")
    off = devices.off_currents(corner, header, [NFET], folder, None)[NFET]
    fit = devices.measure(corner, header, [NFET], devices.grid_points(corner), folder, None)[NFET][0]
    split = devices.measure(corner, header, [NFET], devices.grid_points(corner, split=True), folder, None)[NFET][0]
    lo, hi = devices.domain(corner, "n")
    meta = {"flavour": NFET.flavour, "w": NFET.w, "l": NFET.l, "corner": corner.name}
    model, _ = fitting.fit_refined(devices.above_floor(fit, off)[0], devices.above_floor(split, off)[0], lo, hi,
                                   corner.vt, meta, limit_pct=devices.SPLIT_PCT, max_windows=devices.MAX_WINDOWS)
    return model


def doubled(model):
    """Two equal devices in parallel, as one device of twice the current."""
    windows = [Window(w.lo, w.hi, w.ln_i0 + math.log(2), w.k1, w.k2, w.k3) for w in model.windows]
    return replace(model, windows=windows)


# CELL STACKS
# NMOS chains of the cells, output high, from the output (top) to VVG. A gate
# at 0 follows VVG; at L it is held at true ground.

CASES = {
    "nand3_1 000": (["vvg", "vvg", "vvg"], [1, 1, 1]),
    "nand3_1 L00": (["0", "vvg", "vvg"], [1, 1, 1]),
    "o211ai_1 0000": (["vvg", "vvg", "vvg"], [1, 1, 2]),
}


def chain_deck(header, gates, widths):
    lines = ["* cell stack", f".include {header}", ".option gmin=1e-18 abstol=1e-18",
             "vsupply pvdd 0 1.8", "vvg vvg 0 0"]
    nodes = ["pvdd"] + [f"n{i}" for i in range(1, len(gates))] + ["vvg"]
    for index, (gate, width) in enumerate(zip(gates, widths)):
        for copy in range(width):
            lines.append(f"xm{index}_{copy} {nodes[index]} {gate} {nodes[index + 1]} 0 "
                         f"sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    return "\n".join(lines + [".end"]) + "\n"


@pytest.mark.parametrize("case", list(CASES))
def test_cell_stacks_against_ngspice(case, nfet, tt, tmp_path):
    corner, header = tt
    gates, widths = CASES[case]
    bottom = [f"@m.xm{len(gates) - 1}_{copy}.msky130_fd_pr__nfet_01v8[id]" for copy in range(widths[-1])]
    nodes = [f"v(n{i})" for i in range(1, len(gates))]
    sweep = Sweep("vvg", 0.0, 0.2, 0.1)
    data = simulate(chain_deck(header, gates, widths), tmp_path / "chain.sp", [sweep], bottom + nodes)[0]
    measured = sum(data[name] for name in bottom)

    models = [doubled(nfet) if w == 2 else nfet for w in widths]
    for index, vvg in enumerate([0.0, 0.1, 0.2]):
        gate_voltages = [0.0 if g == "0" else vvg for g in gates]
        result = stacks.fold(models, gate_voltages, corner.vdd, vvg, "refined")
        chain = [corner.vdd, *result.nodes, vvg]
        assert all(math.isfinite(v) for v in chain)
        assert all(a > b for a, b in zip(chain, chain[1:]))
        assert result.current == pytest.approx(measured[index], rel=0.05)
        for node, name in zip(result.nodes, nodes):
            assert node == pytest.approx(data[name][index], abs=0.01)
