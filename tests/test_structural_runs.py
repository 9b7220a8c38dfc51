import numpy as np
import pytest

from leakfit import cells, components, devices, pieces, stacks, structural
from leakfit.cache import Cache, simulate
from leakfit.devices import LIMIT_PCT, Geometry
from leakfit.netlist import read
from leakfit.ngspice import Sweep

NAND3 = "sky130_fd_sc_hd__nand3_1"
NOR2 = "sky130_fd_sc_hd__nor2_2"
GEOMETRIES = [Geometry("nfet_01v8", 0.65, 0.15), Geometry("pfet_01v8_hvt", 1.0, 0.15)]
# The pair is read at VVG = 0, where the design review found it. Above about
# 0.1 V the pin current of nand3_1 (0,1,1) changes sign, where the channel and
# the junctions nearly cancel.
PAIR_POINTS = np.array([0.0])

# The chain that treats the pass devices as shorts carried 31 % more channel
# current than the chain that keeps them in nand3_1 (1,1,0) at VVG = 0 in the
# design review (DR-1), and 27 % more in nor2_2 (1,0).
SHORTED_HIGH_PCT = 20.0


# FIXTURES
# The two geometries of nand3_1 and nor2_2, fitted on their own at tt. The
# grid lines then follow these two devices alone, so the models differ a
# little from the main job's, which fits all nine together.

@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("structural")
    return folder, Cache(folder / "cache")


@pytest.fixture(scope="module")
def cells_read(netlists):
    folder, _ = netlists
    return {name: read(folder / f"{name}.spice")[name] for name in (NAND3, NOR2)}


@pytest.fixture(scope="module")
def fitted(tt, workspace):
    corner, header = tt
    folder, cache = workspace
    results, _, _ = devices.characterise(corner, header, GEOMETRIES, folder, cache, log=lambda line: None)
    unwritten = [r.geometry.name for r in results if not r.written]
    assert not unwritten, f"not written at tt: {unwritten}"
    return {"refined": {r.refined.name: r.refined for r in results},
            "paper": {r.paper.name: r.paper for r in results}}


@pytest.fixture(scope="module")
def tables(tt, workspace, cells_read):
    corner, header = tt
    folder, cache = workspace
    return components.measure(corner, header, cells_read, folder, cache)


def direct(tt, workspace, netlists, cell, vector, points):
    """Pin current of one vector at the given VVG points, from the cell deck."""
    corner, header = tt
    folder, cache = workspace
    netlist_path = netlists[0] / f"{cell.name}.spice"
    alters = cells.vector_alters(cell, vector, corner.vdd)
    runs = [Sweep("vvg", float(v), float(v), 1.0, alters=alters if k == 0 else []) for k, v in enumerate(points)]
    deck = cells.cell_deck(corner, header, netlist_path, cell)
    data = simulate(deck, folder / f"{cell.short_name}_direct.sp", runs, [cells.PIN_CURRENT], cache)
    return np.array([float(d[cells.PIN_CURRENT][0]) for d in data])


def shorted(chain):
    """The chain with its pass devices taken as shorts, the failing case of DR-1."""
    first_off = chain.branch.on.index(False)
    kept = tuple(i for i in chain.kept if i >= first_off)
    groups = (chain.groups[0] + sum(chain.groups[1:first_off + 1], ()),) + chain.groups[first_off + 1:]
    return structural.Chain(chain.branch, kept, groups)


# DR-1
# Each pair is taken in both orders: the structural model must put the pair
# the same way round as ngspice, each vector within the cell limit at VVG = 0
# with the floor of the cell check, while the chain that shorts the pass
# devices reads high.

PAIRS = [(NAND3, "110", "011"), (NAND3, "011", "110"), (NOR2, "10", "01"), (NOR2, "01", "10")]
WITH_PASS = {NAND3: "110", NOR2: "10"}


def channel_currents(cell, vector, models, vdd, points):
    """Channel current of the chain that keeps the pass devices and of the
    chain that shorts them."""
    network = structural.off_network(cell, vector)
    (chain,) = structural.chains_of(network, "refined")
    found = []
    for kept in (chain, shorted(chain)):
        fold = [structural.scaled(models[m.geometry], m.count) for m in kept.members]
        gates = structural.frame_gates(kept, network.polarity, vdd, points)
        top, bottom = structural.frame_ends(network, vdd, points)
        ln_is, _ = stacks.bracketed_many(fold, gates, top, bottom)
        found.append(np.exp(ln_is))
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, first, second", PAIRS)
def test_pass_devices_kept_in_the_chain(tt, workspace, netlists, cells_read, fitted, tables, cell_name, first,
                                        second):
    corner, _ = tt
    cell = cells_read[cell_name]
    measured = {v: direct(tt, workspace, netlists, cell, v, PAIR_POINTS) for v in (first, second)}
    modelled = {}
    for vector in (first, second):
        network = structural.off_network(cell, vector)
        modelled[vector] = structural.current(cell, network, fitted["refined"], "refined", corner.vdd, PAIR_POINTS,
                                              tables).total
        floor = cells.FLOOR_SHARE * abs(measured[vector][0])
        errors = pieces.relative_error(modelled[vector], measured[vector], floor) * 100
        assert np.all(errors <= LIMIT_PCT), f"{cell.short_name} {vector}: structural errors {errors} %"

    direct_ratio = measured[first] / measured[second]
    model_ratio = modelled[first] / modelled[second]
    assert np.all(np.sign(direct_ratio - 1) == np.sign(model_ratio - 1))

    kept, cut = channel_currents(cell, WITH_PASS[cell_name], fitted["refined"], corner.vdd, PAIR_POINTS)
    assert np.all(cut / kept - 1 > SHORTED_HIGH_PCT / 100)


# DR-2
# The pin current carries GIDL and junction current besides the channel's.
# The characterised model, taken from the pin, holds these points within the
# cell limit, while the paper's channel-only fold misses nor2_2 (1,1) at 0 V.

DR2_POINTS = {(NOR2, "11"): np.array([0.0, 0.1]), (NAND3, "011"): np.array([1.2, 1.3, 1.4, 1.5, 1.6])}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, vector", list(DR2_POINTS))
def test_pin_current_beyond_the_channel(tt, workspace, netlists, cells_read, cell_name, vector):
    corner, header = tt
    folder, cache = workspace
    cell = cells_read[cell_name]
    points = DR2_POINTS[(cell_name, vector)]
    result = cells.characterise(corner, header, netlists[0] / f"{cell_name}.spice", cell, folder, cache,
                                vector_list=[vector])
    (written,) = result.vectors
    measured = direct(tt, workspace, netlists, cell, vector, points)
    errors = pieces.relative_error(written.model.current(points), measured, written.floor) * 100
    assert np.all(errors <= LIMIT_PCT), f"{cell.short_name} {vector}: characterised errors {errors} %"


@pytest.mark.ngspice
def test_channel_alone_misses_nor2_at_both_high(tt, workspace, netlists, cells_read, fitted):
    corner, _ = tt
    cell = cells_read[NOR2]
    points = DR2_POINTS[(NOR2, "11")]
    measured = direct(tt, workspace, netlists, cell, "11", points)
    network = structural.off_network(cell, "11")
    channel = structural.current(cell, network, fitted["paper"], "paper", corner.vdd, points).total
    floor = cells.FLOOR_SHARE * abs(measured[0])
    assert np.all(pieces.relative_error(channel, measured, floor) > 0.5)
