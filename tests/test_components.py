import copy
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from leakfit import components
from leakfit.cache import Cache, simulate
from leakfit.components import ComponentError, ComponentSet, Diffusion, Footprint
from leakfit.devices import LOWEST_VVG
from leakfit.netlist import Cell, Transistor
from leakfit.ngspice import Sweep

VDD = 1.8
AXIS = np.array([-0.45, 0.3, 1.05, 1.8])

# nand3_1 X3 and X1, as extracted
NMOS = Transistor("X3", "Y", "A", "a_193_47", "VNB", "nfet_01v8", 0.65, 0.15, 0.169, 0.10725, 1.82, 0.98)
PMOS = Transistor("X1", "Y", "A", "VPWR", "VPB", "pfet_01v8_hvt", 1.0, 0.15, 0.26, 0.165, 2.52, 1.33)


# HAND-MADE TABLES
# Junction lines with unequal entries, GIDL surfaces that the interpolation
# must reproduce exactly: ln |I| bilinear in (X, G) for the PMOS, I itself
# bilinear and changing sign for the NMOS source.

def pmos_gidl(x, g):
    return -2e-13 * np.exp(3.0 * x - 5.0 * g + 1.5 * x * g)


def nmos_source_gidl(x, g):
    return 1e-14 * (0.3 - 2.0 * x + 1.2 * g + 0.7 * x * g)


def hand_set(checks=True):
    x, g = np.meshgrid(AXIS, AXIS, indexing="ij")
    zero = np.zeros((4, 4))
    tables = {
        Footprint.of(NMOS): {"drain": Diffusion(np.array([4e-9, -1e-13, 2e-12, 3.5e-12]), zero),
                             "source": Diffusion(np.array([2e-9, -3e-13, 1e-12, 1.5e-12]), nmos_source_gidl(x, g))},
        Footprint.of(PMOS): {"drain": Diffusion(np.array([-4e-12, -3e-12, -2e-12, 0.0]), pmos_gidl(x, g)),
                             "source": Diffusion(np.array([-1e-12, -7e-13, -4e-13, 0.0]), zero)},
    }
    figures = {f: {name: 0.1 for name in components.CHECKS} for f in tables} if checks else None
    return ComponentSet("tt_110C_1v80", VDD, AXIS, AXIS, tables, figures)


# LINE

@pytest.mark.parametrize("v, expected", [
    (-0.2, 4e-9 + (-0.2 + 0.45) / 0.75 * (-1e-13 - 4e-9)),
    (1.4, 2e-12 + (1.4 - 1.05) / 0.75 * (3.5e-12 - 2e-12)),
    (-0.45, 4e-9), (1.8, 3.5e-12), (1.8 + 5e-10, 3.5e-12), (-0.45 - 5e-10, 4e-9)])
def test_junction_line(v, expected):
    found = hand_set().out_of_diffusion(NMOS, "drain", v, 0.777)
    assert float(found) == pytest.approx(expected, rel=1e-12, abs=0)


# SURFACE

@pytest.mark.parametrize("x, g", [(1.5, 1.6), (-0.3, 0.1), (0.9, 1.7), (1.8, -0.45), (-0.45, 1.8), (1.8, 1.8),
                                  (0.3, 1.3)])
def test_gidl_surface_in_ln(x, g):
    found = hand_set().parts(PMOS, "drain", x, g)[1]
    assert float(found) == pytest.approx(pmos_gidl(x, g), rel=1e-9, abs=0)


@pytest.mark.parametrize("x, g", [(1.5, 1.6), (-0.3, 0.1), (0.6, -0.2), (1.8, -0.45)])
def test_gidl_surface_linear_across_sign(x, g):
    x_corners, g_corners = np.meshgrid(AXIS, AXIS, indexing="ij")
    table = nmos_source_gidl(x_corners, g_corners)
    assert np.any(table > 0) and np.any(table < 0)
    found = hand_set().parts(NMOS, "source", x, g)[1]
    assert float(found) == pytest.approx(nmos_source_gidl(x, g), rel=1e-9, abs=0)


def test_zero_corner_reads_linear():
    table = np.array([[0.0, 2.0], [3.0, 5.0]])
    found = components.surface_lookup(np.array([0.0, 1.0]), table, 0.25, 0.5)
    assert float(found) == pytest.approx(0.75 * 0.5 * 0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 5.0,
                                         rel=1e-12, abs=0)


def test_sum_of_parts():
    chosen = hand_set()
    junction = -3e-13 + (0.6 - 0.3) / 0.75 * (1e-12 + 3e-13)
    found = chosen.out_of_diffusion(NMOS, "source", 0.6, -0.2)
    assert float(found) == pytest.approx(junction + nmos_source_gidl(0.6, -0.2), rel=1e-9, abs=0)


def test_voltages_broadcast():
    chosen = hand_set()
    assert chosen.out_of_diffusion(PMOS, "drain", np.array([0.0, 0.5, 1.0]), 0.2).shape == (3,)
    grid = chosen.out_of_diffusion(PMOS, "drain", np.linspace(0, 1, 3)[:, None], np.linspace(0, 1, 4)[None, :])
    assert grid.shape == (3, 4)
    assert grid[2, 1] == pytest.approx(float(chosen.out_of_diffusion(PMOS, "drain", 1.0, 1 / 3)), rel=1e-12, abs=0)


# REFUSALS

@pytest.mark.parametrize("v", [VDD + 2e-9, LOWEST_VVG - 2e-9, math.nan, math.inf, -math.inf])
def test_voltage_outside_fails(v):
    chosen = hand_set()
    with pytest.raises(ValueError):
        chosen.out_of_diffusion(NMOS, "drain", v, 0.5)
    with pytest.raises(ValueError):
        chosen.out_of_diffusion(NMOS, "drain", 0.5, v)
    with pytest.raises(ValueError):
        chosen.out_of_diffusion(NMOS, "drain", np.array([0.5, v]), 0.5)


def test_unknown_geometry_or_side_fails():
    chosen = hand_set()
    for other in (replace(NMOS, drain_area=0.17), replace(NMOS, source_perimeter=None), replace(PMOS, w=0.42),
                  replace(NMOS, flavour="nfet_01v8_lvt")):
        with pytest.raises(ValueError, match="not measured"):
            chosen.out_of_diffusion(other, "drain", 0.5, 0.5)
    for side in ("gate", "Drain", "bulk"):
        with pytest.raises(ValueError, match="neither"):
            chosen.out_of_diffusion(NMOS, side, 0.5, 0.5)
    with pytest.raises(ValueError):
        chosen.out_of_diffusion("X3", "drain", 0.5, 0.5)


# STORAGE

def test_round_trip():
    chosen = hand_set()
    again = ComponentSet.from_dict(json.loads(json.dumps(chosen.to_dict())))
    x, g = np.meshgrid(np.linspace(-0.45, 1.8, 7), np.linspace(-0.45, 1.8, 5), indexing="ij")
    for transistor in (NMOS, PMOS):
        for side in components.SIDES:
            assert np.array_equal(again.out_of_diffusion(transistor, side, x, g),
                                  chosen.out_of_diffusion(transistor, side, x, g))
    assert again.checks == chosen.checks


def _garble(change):
    data = hand_set().to_dict()
    change(data)
    return data


GARBLED = {
    "kind": lambda d: d.update(kind="leakfit cells"),
    "unit": lambda d: d.update(unit="pA"),
    "missing key": lambda d: d.pop("gidl_axis"),
    "extra key": lambda d: d.update(note="x"),
    "not a number": lambda d: d.update(vdd="1.8"),
    "axis short of VDD": lambda d: d.update(junction_axis=[-0.45, 0.3, 1.05, 1.7]),
    "axis not rising": lambda d: d.update(gidl_axis=[-0.45, 1.05, 0.3, 1.8]),
    "nan in a table": lambda d: d["footprints"][0]["drain"]["junction"].__setitem__(1, math.nan),
    "short table": lambda d: d["footprints"][0]["source"]["junction"].pop(),
    "ragged surface": lambda d: d["footprints"][1]["drain"]["gidl"][2].pop(),
    "side missing": lambda d: d["footprints"][1].pop("source"),
    "unknown flavour": lambda d: d["footprints"][0].update(flavour="nfet_nokit"),
    "negative area": lambda d: d["footprints"][0].update(ad=-0.1),
    "width as text": lambda d: d["footprints"][0].update(w="0.65"),
    "listed twice": lambda d: d["footprints"].append(copy.deepcopy(d["footprints"][0])),
    "no footprints": lambda d: d.update(footprints=[]),
    "check missing": lambda d: d["footprints"][0]["check_pct"].pop("GIDL source"),
    "check past limit": lambda d: d["footprints"][1]["check_pct"].update({"sum drain": 1.0001}),
    "check negative": lambda d: d["footprints"][1]["check_pct"].update({"sum drain": -0.1}),
    "gate current": lambda d: d.update(gate_current=2e-18),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_dict_fails(name):
    with pytest.raises(ValueError):
        ComponentSet.from_dict(_garble(GARBLED[name]))


@pytest.mark.parametrize("data", [None, [], "components", {"kind": components.KIND}])
def test_not_a_set_fails(data):
    with pytest.raises(ValueError):
        ComponentSet.from_dict(data)


def test_unchecked_set_is_not_written():
    with pytest.raises(ValueError, match="unchecked"):
        hand_set(checks=False).to_dict()
    with pytest.raises(ValueError, match="unchecked"):
        components.summary(hand_set(checks=False))


# MID-POINT CHECK

def readings_of(chosen, footprint):
    """Readings that the set's own lookups reproduce exactly."""
    x_line = components.midpoints(chosen.junction_axis)
    x, g = np.meshgrid(components.midpoints(chosen.gidl_axis), components.midpoints(chosen.gidl_axis),
                       indexing="ij")
    found = {}
    for side in components.SIDES:
        line = chosen.parts(footprint, side, x_line, components.JUNCTION_GATE)[0]
        found[side] = (line, *chosen.parts(footprint, side, x, g))
    return found


def test_check_holds_own_lookups():
    chosen = hand_set(checks=False)
    figures = components.check(chosen, Footprint.of(PMOS), readings_of(chosen, Footprint.of(PMOS)))
    assert set(figures) == set(components.CHECKS)
    assert max(figures.values()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("miss, fails", [(0.999, False), (1.001, True)])
def test_junction_check_at_its_limit(miss, fails):
    chosen = hand_set(checks=False)
    footprint = Footprint.of(NMOS)
    readings = readings_of(chosen, footprint)
    line = readings["source"][0].copy()
    line[0] /= 1 + miss / 100
    readings["source"] = (line, *readings["source"][1:])
    if fails:
        with pytest.raises(ValueError, match="junction source"):
            components.check(chosen, footprint, readings)
    else:
        assert components.check(chosen, footprint, readings)["junction source"] == pytest.approx(miss, rel=1e-9)


@pytest.mark.parametrize("miss, fails", [(0.99, False), (1.01, True)])
def test_gidl_check_at_its_limit(miss, fails):
    chosen = hand_set(checks=False)
    footprint = Footprint.of(PMOS)
    readings = readings_of(chosen, footprint)
    gidl = readings["drain"][2].copy()
    gidl[2, 0] /= 1 + miss / 100
    readings["drain"] = (*readings["drain"][:2], gidl)
    if fails:
        with pytest.raises(ValueError, match="GIDL drain"):
            components.check(chosen, footprint, readings)
    else:
        assert components.check(chosen, footprint, readings)["GIDL drain"] == pytest.approx(miss, rel=1e-6)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_floor_at_its_limit(share, fails):
    # The hand-made PMOS drain GIDL is largest at X = 1.8 V, G = -0.45 V. A
    # centre far below the floor misses by a share of the floor.
    chosen = hand_set(checks=False)
    footprint = Footprint.of(PMOS)
    readings = readings_of(chosen, footprint)
    floor = components.FLOOR_SHARE * np.max(np.abs(chosen.tables[footprint]["drain"].gidl))
    gidl = readings["drain"][2].copy()
    assert abs(gidl[0, 2]) < floor / 100
    gidl[0, 2] += share * floor
    readings["drain"] = (*readings["drain"][:2], gidl)
    if fails:
        with pytest.raises(ValueError):
            components.check(chosen, footprint, readings)
    else:
        assert components.check(chosen, footprint, readings)["GIDL drain"] == pytest.approx(share * 100, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, 1.2), (1.2, 0.5)])
def test_check_names_the_worse_side(first, second):
    chosen = hand_set(checks=False)
    footprint = Footprint.of(NMOS)
    readings = readings_of(chosen, footprint)
    for side, miss in zip(components.SIDES, (first, second)):
        line = readings[side][0].copy()
        line[0] /= 1 + miss / 100
        readings[side] = (line, *readings[side][1:])
    worse = components.SIDES[int(second > first)]
    with pytest.raises(ValueError, match=f"junction {worse} table misses by 1.2 %"):
        components.check(chosen, footprint, readings)


def test_zero_table_passes_only_zero():
    assert components.miss_pct(np.zeros(3), np.zeros(3), 0.0).max() == 0.0
    assert components.miss_pct(np.array([0.0, 1e-30]), np.zeros(2), 0.0).max() == math.inf
    for model, reference in ((np.array([]), np.array([])), (np.array([1.0, math.nan]), np.ones(2)),
                             (np.ones(2), np.ones(3))):
        with pytest.raises(ValueError):
            components.miss_pct(model, reference, 1e-15)


@pytest.mark.parametrize("current, passes", [(0.0, True), (1e-18, True), (-1e-18, True), (1.01e-18, False),
                                             (-2e-18, False), (math.nan, False)])
def test_gate_current_limit(current, passes):
    if passes:
        assert components.check_gate(current) == current
    else:
        with pytest.raises(ValueError):
            components.check_gate(current)


def test_recorded_miss_is_refused():
    figures = {f: {name: 0.1 for name in components.CHECKS} for f in (Footprint.of(NMOS), Footprint.of(PMOS))}
    figures[Footprint.of(PMOS)]["junction drain"] = 1.0001
    with pytest.raises(ValueError, match="junction drain"):
        hand_set(checks=False).checked(figures)


# GEOMETRY AND GRID

def test_footprints_of_cells():
    swapped = replace(NMOS, name="X9", drain_area=NMOS.source_area, source_area=NMOS.drain_area,
                      drain_perimeter=NMOS.source_perimeter, source_perimeter=NMOS.drain_perimeter)
    cells = {"a": Cell("a", [], [NMOS, PMOS, replace(NMOS, name="X4")]), "b": Cell("b", [], [swapped])}
    found = components.footprints(cells)
    assert len(found) == 3 and Footprint.of(swapped) != Footprint.of(NMOS)
    with pytest.raises(ValueError):
        components.footprints({"empty": Cell("empty", [])})


def test_axis_reaches_both_ends(tt):
    corner, _ = tt
    for step in (components.JUNCTION_STEP, components.GIDL_STEP):
        axis = components.axis(corner, step)
        assert axis[0] == LOWEST_VVG and axis[-1] == pytest.approx(corner.vdd, abs=1e-12)
        assert np.max(np.diff(axis)) <= step + 1e-12
        assert not np.any(np.isin(np.round(components.midpoints(axis), 9), np.round(axis, 9)))


def test_summary_lines():
    lines = components.summary(hand_set())
    assert len(lines) == 3 + 2
    assert "pfet_01v8_hvt w1 l0.15 ad0.26 as0.165 pd2.52 ps1.33" in lines[-1]
    assert f"{-3e-12 - 0.2 / 0.75 * 1e-12:+11.3e}" in lines[-1]


# SECOND SIMULATION
# A deck of its own, with the PMOS bulk at VDD as in the cells: the current
# that each diffusion source delivers into its tied drain and source must
# equal the two tables' sum.

KCL_POINTS = [(-0.3123, 1.7321), (1.2345, 0.1234)]
FOOTER = Transistor("X0", "VVG", "SLEEP", "VGND", "VGND", "nfet_g5v0d10v5", 8.0, 0.5, 2.32, 2.32, 16.58, 16.58)


@pytest.fixture(scope="module")
def measured(tt, tmp_path_factory):
    corner, header = tt
    folder = tmp_path_factory.mktemp("components")
    cells = {"probe": Cell("probe", [], [NMOS, PMOS])}
    return components.measure(corner, header, cells, folder, Cache(folder / "cache"))


def kcl_deck(header, vdd, transistors):
    lines = [f"* second components bench\n.include {header}\n.option gmin=1e-18 abstol=1e-18",
             f"vsupply pvdd 0 {vdd:g}", "vg g 0 0"]
    for index, t in enumerate(transistors):
        bulk = "0" if t.polarity == "n" else "pvdd"
        lines += [f"vd{index} d{index} 0 0",
                  f"xd{index} d{index} g d{index} {bulk} sky130_fd_pr__{t.flavour} w={t.w:g} l={t.l:g} "
                  f"ad={t.drain_area:g} as={t.source_area:g} pd={t.drain_perimeter:g} ps={t.source_perimeter:g}"]
    return "\n".join(lines) + "\n.end\n"


def kcl_readings(tt, folder, transistors, points):
    corner, header = tt
    sweeps = [Sweep("vd0", x, x, 1.0, alters=[f"alter vd{k} = {x}" for k in range(1, len(transistors))]
                    + [f"alter vg = {g}"]) for x, g in points]
    names = [f"i(vd{k})" for k in range(len(transistors))] + ["i(vg)"]
    names += [f"@m.xd{k}.msky130_fd_pr__{t.flavour}[{q}]" for k, t in enumerate(transistors)
              for q in ("ibd", "ibs", "igidl", "igisl")]
    return simulate(kcl_deck(header, corner.vdd, transistors), folder / "kcl.sp", sweeps, names)


def test_kcl_against_tables(tt, measured, tmp_path):
    data = kcl_readings(tt, tmp_path, [NMOS, PMOS], KCL_POINTS)
    for (x, g), reading in zip(KCL_POINTS, data):
        assert abs(reading["i(vg)"][0]) <= components.GATE_LIMIT
        for index, t in enumerate((NMOS, PMOS)):
            # i(vdK) flows from node dK through the source, so the source
            # delivers its negative into the tied diffusions.
            delivered = -reading[f"i(vd{index})"][0]
            tables = sum(measured.out_of_diffusion(t, side, x, g) for side in components.SIDES)
            assert float(tables) == pytest.approx(delivered, rel=0.01, abs=0)

    # signs: the NMOS forward at -0.31 V draws current in, reverse at 1.23 V
    # sends it out; the PMOS drain GIDL outweighs its junction at (-0.31, 1.73)
    assert -data[0]["i(vd0)"][0] < 0 < -data[1]["i(vd0)"][0]
    junction, gidl = measured.parts(PMOS, "drain", *KCL_POINTS[0])
    assert gidl < 0 and abs(gidl) > abs(junction)


def test_nmos_gidl_sign_at_high_bias(tt, tmp_path):
    # No NMOS flavour gives measurable GIDL inside the tables' range, so the
    # NMOS sign is read on the footer flavour at 5 V with its gate at -3 V.
    reading = kcl_readings(tt, tmp_path, [FOOTER], [(5.0, -3.0)])[0]
    vector = "@m.xd0.msky130_fd_pr__nfet_g5v0d10v5"
    total = 0.0
    for junction_name, gidl_name in components.READINGS.values():
        junction, gidl = components.real_sense("n", reading[f"{vector}[{junction_name}]"][0],
                                               reading[f"{vector}[{gidl_name}]"][0])
        assert gidl > 0.5 * junction > 0
        total += junction + gidl
    assert float(total) == pytest.approx(-reading["i(vd0)"][0], rel=0.01, abs=0)
