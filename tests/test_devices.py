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
    ("n", (-0.3, 0.0, 1.0), True),
    ("n", (-0.31, 0.0, 1.0), False),
    ("p", (-0.01, 0.0, 1.0), False),
    ("p", (0.0, 0.0, 2.1), True),
    ("n", (0.0, 0.0, 1.81), False),
    ("n", (0.5, -0.81, 0.5), False),
    ("n", (0.5, -0.79, 0.5), True),
    ("n", (0.5, 0.51, 0.5), False),
])
def test_domain_edges(polarity, point, inside):
    assert bool(devices.in_domain(TT, polarity, *point)) is inside


def test_refined_domain_reaches_below_four_thermal_voltages():
    point = (0.2, 0.0, 0.3 * TT.vt)
    assert devices.in_domain(TT, "n", *point)
    assert not devices.in_domain(TT, "n", *point, level="paper")
    assert not devices.in_domain(TT, "n", 0.2, 0.0, 0.24 * TT.vt)


def test_lines_hold_every_domain_end_once():
    for axis in range(3):
        values = devices.lines(TT, axis)
        assert np.all(np.diff(values) > 1e-6)
        for polarity in "np":
            lo, hi = devices.domain(TT, polarity)
            assert np.min(np.abs(values - lo[axis])) == 0 and np.min(np.abs(values - hi[axis])) == 0


def test_split_set_leaves_out_fit_points_and_keeps_the_staggered_ones():
    fit = set(zip(*(np.round(a, 9) for a in devices.grid_points(TT))))
    split = devices.grid_points(TT, split=True)
    assert not fit & set(zip(*(np.round(a, 9) for a in split)))
    staggered = devices.staggered_part(TT, data(*split, np.ones(len(split[0]))))
    assert 0 < len(staggered.vs) < len(split[0])
    for axis, values in enumerate((staggered.vs, staggered.vgs, staggered.vds)):
        assert not np.any(np.isin(np.round(values, 9), np.round(devices.lines(TT, axis), 9)))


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


# STACK SCOPE

@pytest.mark.parametrize("top, bottom, judged", [(1.0101, 1.0, False), (1.0099, 1.0, True),
                                                  (1.0, 1.0102, False), (1.0, 1.0098, True)])
def test_stack_scope_just_past_the_junction_share(top, bottom, judged):
    assert bool(chains.in_scope(top, bottom)) is judged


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
    failed = chains.StackResult("nfet_01v8", geometry, None, None, 0, float("nan"), 0, 0, "no bracket")
    names = [name for name, _ in device_figures([written], [failed])]
    assert "nfet_01v8_worst_pct" in names
    assert not any(name.startswith("stack_") for name in names)
    solved = chains.StackResult("nfet_01v8", geometry, 2.0, 60.0, 2, 0.1, 50, 10)
    assert ("stack_nfet_01v8_worst_pct", 2.0) in device_figures([written], [solved])
