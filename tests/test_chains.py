import math
from dataclasses import replace
from string import Template

import pytest

from leakfit import chains, devices, stacks
from leakfit.cache import Cache, simulate
from leakfit.model import Window
from leakfit.netlist import PREFIX
from leakfit.ngspice import Sweep

NFET = devices.Geometry("nfet_01v8", 0.65, 0.15)


# The chains read the model that the main job writes to devices.json, so the
# fixture takes it from characterise and holds it to the same write decision.
@pytest.fixture(scope="module")
def nfet(tt, tmp_path_factory):
    corner, header = tt
    folder = tmp_path_factory.mktemp("nfet")
    results, _, _ = devices.characterise(corner, header, [NFET], folder, Cache(folder / "cache"))
    result = results[0]
    assert result.geometry == NFET
    assert result.written, (f"{NFET.name} at {corner.name} is not written: staggered error "
                            f"{result.refined_split_pct:.2f} % over {result.windows} windows")
    return result.refined


def doubled(model):
    """Two equal devices in parallel, as one device of twice the current."""
    windows = [Window(w.lo, w.hi, w.ln_i0 + math.log(2), w.k1, w.k2, w.k3) for w in model.windows]
    return replace(model, windows=windows)


# CELL STACKS
# NMOS chains of the cells, output high, from the output (top) to VVG. A gate
# at 0 follows VVG; at L it is held at true ground. Like the stack check, the
# chains are channel-only and run in the stack circuit's deck, with its solver
# options.

CASES = {
    "nand3_1 000": (["vvg", "vvg", "vvg"], [1, 1, 1]),
    "nand3_1 L00": (["0", "vvg", "vvg"], [1, 1, 1]),
    "o211ai_1 0000": (["vvg", "vvg", "vvg"], [1, 1, 2]),
}


def chain_deck(corner, header, gates, widths):
    nodes = ["pvdd"] + [f"n{i}" for i in range(1, len(gates))] + ["vvg"]
    lines = []
    for index, (gate, width) in enumerate(zip(gates, widths)):
        for copy in range(width):
            lines.append(f"xm{index}_{copy} {nodes[index]} {gate} {nodes[index + 1]} 0 "
                         f"{PREFIX}{NFET.flavour} w={NFET.w:g} l={NFET.l:g} {chains.CHANNEL_ONLY}")
    template = Template((devices.DECKS / "stacks.sp").read_text())
    return template.substitute(corner=corner.name, header=header, vdd=f"{corner.vdd:g}", chains="\n".join(lines))


@pytest.mark.parametrize("case", list(CASES))
def test_cell_stacks_against_ngspice(case, nfet, tt, tmp_path):
    corner, header = tt
    gates, widths = CASES[case]
    bottom = [f"@m.xm{len(gates) - 1}_{copy}.m{PREFIX}{NFET.flavour}[id]" for copy in range(widths[-1])]
    nodes = [f"v(n{i})" for i in range(1, len(gates))]
    sweep = Sweep("vvg", 0.0, 0.2, 0.1)
    data = simulate(chain_deck(corner, header, gates, widths), tmp_path / "chain.sp", [sweep], bottom + nodes)[0]
    measured = sum(data[name] for name in bottom)

    models = [doubled(nfet) if w == 2 else nfet for w in widths]
    for index, vvg in enumerate([0.0, 0.1, 0.2]):
        gate_voltages = [0.0 if g == "0" else vvg for g in gates]
        result = stacks.fold(models, gate_voltages, corner.vdd, vvg, "refined")
        offsets = [abs(node - data[name][index]) * 1e3 for node, name in zip(result.nodes, nodes)]
        print(f"{case} at {vvg:.1f} V: current {(result.current / measured[index] - 1) * 100:+.3f} %, "
              f"nodes within {max(offsets):.2f} mV")
        chain = [corner.vdd, *result.nodes, vvg]
        assert all(math.isfinite(v) for v in chain)
        assert all(a > b for a, b in zip(chain, chain[1:]))
        # pytest's default absolute tolerance of 1e-12 A exceeds every chain
        # current here, so it is turned off.
        assert result.current == pytest.approx(measured[index], rel=0.05, abs=0)
        for node, name in zip(result.nodes, nodes):
            assert node == pytest.approx(data[name][index], abs=0.01)
