import math

import numpy as np
import pytest

from leakfit import cells, devices, netlist
from leakfit.cache import simulate
from leakfit.devices import Geometry
from leakfit.ngspice import NgspiceError, Sweep

NAND3 = "sky130_fd_sc_hd__nand3_1"
NAND3_PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
VVG = 0.4123

# Pin currents at tt_110C_1v80 from a separate deck, positive out of VGND
REVIEW_PA = {"111": 21.05, "000": -3.95}
CELL_SHARE = 0.02
DEVICE_SHARE = 0.005

# Off-state frame point (VS, VGS, VDS) read for every flavour
FRAME_POINT = (0.2, -0.1, 1.0)
GEOMETRIES = [Geometry("nfet_01v8", 0.65, 0.15), Geometry("nfet_01v8_lvt", 0.65, 0.15),
              Geometry("pfet_01v8", 1.0, 0.15), Geometry("pfet_01v8_hvt", 1.0, 0.15),
              Geometry("nfet_g5v0d10v5", 8.0, 0.5)]

# The dummy source belongs to no project deck, so a one-point dc of it is a
# plain operating point that the session still screens for fallback lines.
OPERATING_POINT = Sweep("vdummy", 0.0, 0.0, 1.0)


def agrees(value, reference, share):
    return abs(value / reference - 1) <= share


@pytest.mark.parametrize("value, expected", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
                                             (2.0, False), (0.5, False), (-1.0, False), (math.nan, False)])
def test_agreement_bound(value, expected):
    assert agrees(value * 3e-12, 3e-12, CELL_SHARE) is expected
    assert agrees(value * -3e-12, -3e-12, CELL_SHARE) is expected


# CELL

def nand3_deck(header, netlist_path, vdd, vector, vvg=VVG):
    levels = [vdd if bit == "1" else vvg for bit in vector]
    return (f"* second nand3_1 bench {vector}\n.include {header}\n.include {netlist_path}\n"
            ".option gmin=1e-18 abstol=1e-18\n"
            f"vpwr vpwr 0 {vdd:g}\nvgnd vgnd 0 {vvg:g}\n"
            f"va a 0 {levels[0]:g}\nvb b 0 {levels[1]:g}\nvc c 0 {levels[2]:g}\n"
            "vdummy dummy 0 0\n"
            f"xnand a b c vgnd 0 vpwr vpwr y {NAND3}\n.end\n")


def nand3_reading(tt, netlist_path, vector, folder, cache, vvg=VVG):
    corner, header = tt
    deck = nand3_deck(header, netlist_path, corner.vdd, vector, vvg)
    # i(vgnd) runs from node vgnd through the source to ground, and the cell's
    # pin is the only other branch on vgnd, so it is the current out of VGND.
    data = simulate(deck, folder / "second_nand3.sp", [OPERATING_POINT], ["i(vgnd)", "v(y)"], cache)[0]
    return float(data["i(vgnd)"][0]), float(data["v(y)"][0])


def nand3_supply(tt, netlist_path, vector, folder, cache, vvg):
    """The current that vpwr delivers into VPWR and VPB, and the pin current."""
    corner, header = tt
    deck = nand3_deck(header, netlist_path, corner.vdd, vector, vvg)
    data = simulate(deck, folder / "second_nand3_supply.sp", [OPERATING_POINT], ["i(vpwr)", "i(vgnd)"], cache)[0]
    return -float(data["i(vpwr)"][0]), float(data["i(vgnd)"][0])


@pytest.mark.ngspice
def test_cell_model_against_second_deck(tt, netlists, tmp_path, cache):
    corner, header = tt
    netlist_path = netlists[0] / f"{NAND3}.spice"
    cell = netlist.read(netlist_path)[NAND3]
    assert cell.ports == NAND3_PORTS
    vector_list = list(REVIEW_PA)
    result = cells.characterise(corner, header, netlist_path, cell, tmp_path, cache, vector_list=vector_list)
    assert [v.vector for v in result.vectors] == vector_list

    for written in result.vectors:
        second, output = nand3_reading(tt, netlist_path, written.vector, tmp_path, cache)
        modelled = float(written.model.current(np.array([VVG]))[0])
        expected_output = VVG if written.vector == "111" else corner.vdd
        assert output == pytest.approx(expected_output, abs=0.01)
        assert agrees(second, REVIEW_PA[written.vector] * 1e-12, CELL_SHARE), \
            f"{written.vector}: second deck {second * 1e12:.4f} pA, review {REVIEW_PA[written.vector]} pA"
        assert agrees(modelled, second, CELL_SHARE), \
            f"{written.vector}: written model {modelled * 1e12:.4f} pA, second deck {second * 1e12:.4f} pA"


# Below 0 V the diffusions on VGND are forward-biased against the substrate
# at ground, so the pin carries far more than the supply delivers.

@pytest.mark.ngspice
@pytest.mark.parametrize("vvg", [VVG, -0.25])
def test_supply_model_against_second_deck(tt, netlists, tmp_path, cache, vvg):
    corner, header = tt
    netlist_path = netlists[0] / f"{NAND3}.spice"
    cell = netlist.read(netlist_path)[NAND3]
    result = cells.characterise(corner, header, netlist_path, cell, tmp_path, cache, vector_list=list(REVIEW_PA))
    for written in result.vectors:
        supply, pin = nand3_supply(tt, netlist_path, written.vector, tmp_path, cache, vvg)
        modelled = float(written.supply.current(np.array([vvg]))[0])
        assert supply > 0
        assert agrees(modelled, supply, CELL_SHARE), \
            f"{written.vector} at {vvg} V: supply model {modelled * 1e12:.4f} pA, second deck {supply * 1e12:.4f} pA"
        if vvg < 0:
            assert pin > 10 * supply


@pytest.mark.ngspice
@pytest.mark.parametrize("fault, message", [("missing include", "is missing"),
                                            ("cell not in include", "did not load")])
def test_second_deck_refuses_bad_netlist(tt, netlists, tmp_path, fault, message):
    if fault == "missing include":
        netlist_path = tmp_path / f"{NAND3}.spice"
    else:
        netlist_path = netlists[0] / "sky130_fd_sc_hd__nor2_2.spice"
    with pytest.raises(NgspiceError, match=message):
        nand3_reading(tt, netlist_path, "111", tmp_path, None)


# DEVICES

def device_deck(header, geometry, vdd):
    vs, vgs, vds = FRAME_POINT
    bulk, source, gate, drain = 0.0, vs, vs + vgs, vs + vds
    if geometry.polarity == "p":
        bulk, source, gate, drain = vdd, vdd - source, vdd - gate, vdd - drain
    return (f"* second {geometry.name}\n.include {header}\n.option gmin=1e-18 abstol=1e-18\n"
            f"vb b 0 {bulk:.12g}\nvd d 0 {drain:.12g}\nvg g 0 {gate:.12g}\nvs s 0 {source:.12g}\n"
            "vdummy dummy 0 0\n"
            f"xdevice d g s b sky130_fd_pr__{geometry.flavour} w={geometry.w:g} l={geometry.l:g}\n.end\n")


@pytest.mark.ngspice
@pytest.mark.parametrize("geometry", GEOMETRIES, ids=lambda g: g.name)
def test_channel_current_against_second_deck(tt, tmp_path, cache, geometry):
    corner, header = tt
    assert devices.in_domain(corner, geometry.polarity, *FRAME_POINT)
    measured = devices.measure(corner, header, [geometry], tuple([x] for x in FRAME_POINT), tmp_path,
                               cache)[geometry][0].current
    assert len(measured) == 1

    channel = f"@m.xdevice.msky130_fd_pr__{geometry.flavour}[id]"
    data = simulate(device_deck(header, geometry, corner.vdd), tmp_path / "second_device.sp", [OPERATING_POINT],
                    [channel, "i(vd)"], cache)[0]
    second = float(data[channel][0])
    into_drain = -float(data["i(vd)"][0])

    # ngspice gives BSIM4 id with the polarity folded in, so an off PMOS
    # conducting from source to drain reads a positive id while the current
    # into its drain terminal is negative. The frame mirrors only voltages and
    # both decks read the same positive id.
    assert second > 0
    assert np.sign(into_drain) == (1 if geometry.polarity == "n" else -1)
    assert agrees(float(measured[0]), second, DEVICE_SHARE), \
        f"{geometry.name}: device deck {measured[0]:.6e} A, second deck {second:.6e} A"


# NAND3_1 000 BESIDE ITS CROSSING
# One characterisation at tt serves both tests. The crossing check's direct
# run is read at both ends of the crossing interval against the second deck.
# The two ends lie about half a millivolt from the crossing, where the current
# is several times its floor, so a swapped sign or a factor of 2 shows.

@pytest.fixture(scope="module")
def crossing_vector(tt, netlists, tmp_path_factory):
    corner, header = tt
    folder = tmp_path_factory.mktemp("crossing")
    netlist_path = netlists[0] / f"{NAND3}.spice"
    cell = netlist.read(netlist_path)[NAND3]
    written = cells.characterise(corner, header, netlist_path, cell, folder, None, vector_list=["000"]).vectors[0]
    return netlist_path, written


@pytest.mark.ngspice
def test_crossing_check_against_second_deck(tt, crossing_vector, tmp_path, cache):
    netlist_path, written = crossing_vector
    check = written.crossing
    assert check is not None and check.intervals == 1
    assert check.reference[0] * check.reference[-1] < 0
    for index in (0, -1):
        vvg = float(check.points[index])
        second, _ = nand3_reading(tt, netlist_path, "000", tmp_path, cache, vvg=vvg)
        assert abs(second) > 3 * written.floor
        assert agrees(check.reference[index], second, CELL_SHARE), \
            f"at {vvg * 1e3:.3f} mV: crossing run {check.reference[index]:.4e} A, second deck {second:.4e} A"


@pytest.mark.ngspice
def test_crossing_is_a_line_a_tenth_of_a_millivolt_wide(crossing_vector):
    _, written = crossing_vector
    holding = [p for p in written.model.pieces if p.current(p.v_lo) * p.current(p.v_hi) < 0]
    assert len(holding) == 1 and holding[0].kind == "linear"
    assert holding[0].v_hi - holding[0].v_lo == pytest.approx(cells.CROSSING_STEP, rel=1e-6)
    assert written.crossing.worst_pct <= cells.LIMIT_PCT
