import numpy as np
import pytest

from leakfit import chains, devices, fitting
from leakfit.corners import corner

TT = corner("tt_110C_1v80")


def data(vs, vgs, vds, current):
    return fitting.DeviceData(np.atleast_1d(vs), np.atleast_1d(vgs), np.atleast_1d(vds), np.atleast_1d(current))


# FRAME DOMAINS

def test_rails_per_polarity():
    assert devices.rails(TT, "n") == (devices.LOWEST_VVG, 1.8)
    assert devices.rails(TT, "p") == (0.0, 1.8 - devices.LOWEST_VVG)


@pytest.mark.parametrize("polarity, point, inside", [
    ("n", (-0.45, 0.0, 1.0), True),
    ("n", (-0.46, 0.0, 1.0), False),
    ("p", (-0.01, 0.0, 1.0), False),
    ("p", (0.0, 0.0, 2.1), True),
    ("n", (0.0, 0.0, 1.81), False),
    ("n", (0.5, -0.96, 0.5), False),
    ("n", (0.5, -0.94, 0.5), True),
    ("n", (0.5, 0.51, 0.5), False),
])
def test_domain_edges(polarity, point, inside):
    assert bool(devices.in_domain(TT, polarity, *point)) is inside


def test_refined_domain_reaches_below_four_thermal_voltages():
    point = (0.2, 0.0, 0.3 * TT.vt)
    assert devices.in_domain(TT, "n", *point)
    assert not devices.in_domain(TT, "n", *point, level="paper")
    assert not devices.in_domain(TT, "n", 0.2, 0.0, 0.24 * TT.vt)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_lines_hold_every_domain_end_once(polarity):
    for axis in range(3):
        values = devices.lines(TT, polarity, axis)
        assert np.all(np.diff(values) > 1e-6)
        lo, hi = devices.domain(TT, polarity)
        assert np.min(np.abs(values - lo[axis])) == 0 and np.min(np.abs(values - hi[axis])) == 0


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_floor_and_ceiling_pass_through_nodes(polarity):
    vs, vgs, vds = devices.base_lines(TT, polarity)
    floor, ceiling = devices.rails(TT, polarity)
    assert np.all(np.isin(np.round(floor - vs[vs <= floor + 1.8], 9), np.round(vgs, 9)))
    assert np.all(np.isin(np.round(ceiling - vs, 9), np.round(vds, 9)))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_split_set_leaves_out_fit_points_and_keeps_the_staggered_ones(polarity):
    own = devices.base_lines(TT, polarity)
    fit = set(zip(*(np.round(a, 9) for a in devices.polarity_points(TT, polarity, own))))
    split = devices.polarity_points(TT, polarity, own, split=True)
    assert not fit & set(zip(*(np.round(a, 9) for a in split)))
    staggered = devices.staggered_part(own, data(*split, np.ones(len(split[0]))))
    assert 0 < len(staggered.vs) < len(split[0])
    for axis, values in enumerate((staggered.vs, staggered.vgs, staggered.vds)):
        assert not np.any(np.isin(np.round(values, 9), np.round(own[axis], 9)))


# CURRENT FLOOR

@pytest.mark.parametrize("decades, kept", [(devices.FLOOR_DECADES - 0.01, True), (devices.FLOOR_DECADES + 0.01, False)])
def test_floor_just_past_its_limit(decades, kept):
    off = 1e-11
    kept_data, mask = devices.above_floor(data(0.5, -0.5, 0.5, off * 10.0 ** -decades), off)
    assert bool(mask[0]) is kept and len(kept_data.vs) == int(kept)


# POINT TABLES

def test_lone_point_is_listed_twice():
    assert devices._table([0.5]) == "0, 0.5, 1, 0.5"
    assert devices._table([0.5, 0.7]) == "0, 0.5, 1, 0.7"


def test_point_deck_tables_match_the_points():
    points = (np.array([0.1, 0.2]), np.array([-0.3, 0.0]), np.array([1.0, 0.9]))
    deck = devices.device_deck(TT, "header.spice", [devices.Geometry("nfet_01v8", 0.65, 0.15)], points)
    assert "bd dn 0 v = pwl(v(index), 0, 1.1, 1, 1.1)" in deck
    assert "bg gn 0 v = pwl(v(index), 0, -0.2, 1, 0.2)" in deck
    assert "bs sn 0 v = pwl(v(index), 0, 0.1, 1, 0.2)" in deck


# DEVICE WRITING

def result(split_pct):
    return devices.DeviceResult(devices.Geometry("nfet_01v8", 0.65, 0.15), None, None, 0.0, 0.0, split_pct,
                                None, None, 1)


@pytest.mark.parametrize("split_pct, written", [(5.01, False), (4.99, True), (5.0, True)])
def test_device_written_at_the_limit(split_pct, written):
    assert result(split_pct).written is written


# CHAIN DISAGREEMENT

@pytest.mark.parametrize("top, bottom, pct", [([1.02, 1.0], [1.0, 1.0], 2.0), ([1.0, 1.0], [1.0, 1.02], 1.96),
                                              ([1.0, 0.97], [1.0, 1.0], 3.0)])
def test_chain_disagreement_takes_the_worst_point(top, bottom, pct):
    assert chains.disagreement_pct(top, bottom) == pytest.approx(pct, abs=0.01)


def test_stack_geometries_pick_the_most_used_size():
    from leakfit.netlist import parse
    cells = parse(".subckt c A Y VGND VPWR\n"
                  "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                  "X3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends c\n")
    chosen = devices.stack_geometries(cells)
    assert chosen["nfet_01v8"] == devices.Geometry("nfet_01v8", 0.65, 0.15)
    assert chosen["nfet_01v8_lvt"] == devices.Geometry("nfet_01v8_lvt", 0.65, 0.15)
    assert chosen["pfet_01v8"] == devices.Geometry("pfet_01v8", 1.0, 0.15)
    assert chosen["nfet_g5v0d10v5"] == devices.Geometry("nfet_g5v0d10v5", devices.FOOTER_W, devices.FOOTER_L)


def test_failed_fold_prints_no_stack_figure():
    from leakfit.cli import device_figures
    geometry = devices.Geometry("nfet_01v8", 0.65, 0.15)
    written = devices.DeviceResult(geometry, None, None, 80.0, 4.0, 3.0, None, None, 10)
    failed = chains.StackResult("nfet_01v8", geometry, None, None, 0, float("nan"), 0, float("nan"), "no bracket")
    names = [name for name, _ in device_figures([written], [failed])]
    assert "nfet_01v8_worst_pct" in names
    assert not any(name.startswith("stack_") for name in names)
    solved = chains.StackResult("nfet_01v8", geometry, 2.0, 60.0, 2, 0.1, 50, 0.5)
    assert ("stack_nfet_01v8_worst_pct", 2.0) in device_figures([written], [solved])


# BEND LINES

class LawStore:
    """Stands in for the point store: each device's current follows its own
    law of (VS, VGS, VDS), with the factor, and no simulator is run."""

    def __init__(self, corner, laws):
        self.corner, self.laws = corner, laws

    def data(self, geometry, points, components=False):
        vs, vgs, vds = (np.asarray(p, dtype=float) for p in points)
        current = np.exp(self.laws[geometry](vs, vgs, vds)) * -np.expm1(-vds / self.corner.vt)
        return fitting.DeviceData(vs, vgs, vds, current), {}


def gate_bend(curvature, low=-0.4, high=-0.1):
    """ln I linear but for a VGS bend of the given curvature (/V^2) between low and high."""
    def law(vs, vgs, vds):
        inside = np.clip(vgs, low, high)
        return -30.0 + 20.0 * vgs - 2.0 * vs + 1.0 * vds - curvature / 2 * (inside - (low + high) / 2) ** 2
    return law


PMOS = devices.Geometry("pfet_01v8_hvt", 1.0, 0.15)
PMOS_WIDE = devices.Geometry("pfet_01v8_hvt", 0.42, 0.15)


def refine(laws):
    off = {g: 1e-25 for g in laws}
    return devices.refine_lines(TT, LawStore(TT, laws), list(laws), off)


def test_bend_probes_sit_on_mid_lines_inside_the_domain():
    own = devices.base_lines(TT, "n")
    probe = [np.zeros(len(line) - 1, dtype=bool) for line in own]
    probe[1][5] = True
    mids, lows, highs, axes, intervals = devices.bend_probes(TT, "n", own, probe)
    assert len(mids) > 0 and np.all(axes == 1) and np.all(intervals == 5)
    assert np.allclose(mids[:, 1], (own[1][5] + own[1][6]) / 2)
    assert np.allclose(lows[:, 1], own[1][5]) and np.allclose(highs[:, 1], own[1][6])
    assert np.all(devices.in_domain(TT, "n", *mids.T))


def test_gate_bend_adds_gate_lines_and_their_mirror_on_vs():
    # 100 /V^2 still sags 3.1 % over the first halves, so a second level of
    # quarter lines is added, and their mirrors are new VS lines.
    lines, added = refine({PMOS: gate_bend(100.0)})
    assert len(added["p"][0]) > 0
    gate = np.array(sorted(added["p"][1]))
    assert len(gate) > 0 and np.all((gate > -0.4 - 0.1) & (gate < -0.1 + 0.1))
    lo, hi = devices.domain(TT, "p")
    floor, ceiling = devices.rails(TT, "p")
    mirror = [floor - v for v in gate if lo[0] < floor - v < hi[0]]
    assert mirror and np.all(np.isin(np.round(mirror, 9), np.round(lines["p"][0], 9)))
    drains = [ceiling - v for v in added["p"][0] if lo[2] < ceiling - v < hi[2]]
    assert np.all(np.isin(np.round(drains, 9), np.round(lines["p"][2], 9)))
    for axis in range(3):
        assert np.all(np.isin(np.round(added["p"][axis], 9), np.round(lines["p"][axis], 9)))


@pytest.mark.parametrize("curvature, refined", [(12.0, True), (11.8, False)])
def test_gate_bend_just_past_its_limit(curvature, refined):
    # Over a 0.1 V step a bend c sags by c * 0.1^2 / 8 in ln I: 12 /V^2 reads
    # 1.51 %, past BEND_PCT, and 11.8 /V^2 reads 1.486 %.
    _, added = refine({PMOS: gate_bend(curvature, low=-1.0, high=0.4)})
    assert bool(added["p"][1]) is refined


@pytest.mark.parametrize("first, second", [(40.0, 0.0), (0.0, 40.0)])
def test_the_more_bent_device_of_a_polarity_decides(first, second):
    _, added = refine({PMOS: gate_bend(first), PMOS_WIDE: gate_bend(second)})
    assert len(added["p"][1]) > 0


def test_straight_law_adds_no_line():
    lines, added = refine({PMOS: gate_bend(0.0)})
    assert added["p"] == [[], [], []]
    for axis in range(3):
        assert np.array_equal(lines["p"][axis], devices.base_lines(TT, "p")[axis])


# POINT STORE

def test_point_store_simulates_each_point_once(monkeypatch):
    geometries = [devices.Geometry("nfet_01v8", 0.42, 0.15), devices.Geometry("nfet_01v8_lvt", 0.42, 0.15)]
    simulated = []

    def fake(corner, header, chosen, points, folder, cache, saves):
        vs, vgs, vds = points
        simulated.append(len(vs))
        return {name: 1e-12 * (1 + vs + 2 * vgs + 3 * vds + k) for k, name in enumerate(saves)}

    monkeypatch.setattr(devices, "_simulate", fake)
    store = devices.PointStore(TT, "header", geometries, "folder", None)
    first = (np.array([0.1, 0.2, 0.3]), np.array([-0.1, -0.2, -0.3]), np.array([1.0, 1.1, 1.2]))
    overlap = (np.array([0.3, 0.4]), np.array([-0.3, -0.4]), np.array([1.2, 1.3]))

    one, _ = store.data(geometries[0], first)
    two, _ = store.data(geometries[1], first)
    again, _ = store.data(geometries[0], first)
    late, _ = store.data(geometries[0], overlap)

    assert simulated == [3, 1]
    assert np.array_equal(one.current, again.current)
    assert not np.array_equal(one.current, two.current)
    assert late.current[0] == one.current[2]
