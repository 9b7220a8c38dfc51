import time
import pytest

from leakfit import cells, chains, devices
from leakfit.cache import simulate
from leakfit.cli import CHARACTERISED, GEOMETRY_ONLY, netlist_cells
from leakfit.corners import header_file, load_corners
from leakfit.ngspice import Sweep

POINTS = 100


def circuits(corner, header, netlist):
    geometry_cells = netlist_cells([netlist], CHARACTERISED + GEOMETRY_ONLY)
    geometries = devices.device_geometries(geometry_cells)
    chosen = devices.stack_geometries(geometry_cells)
    points = devices.grid_points(corner)
    yield ("devices", devices.device_deck(corner, header, geometries, tuple(p[:POINTS] for p in points)),
           "vindex", [g.vector() for g in geometries])
    yield ("stacks", chains.stack_deck(corner, header, chosen), "vvg", ["i(vsupply)"])
    for name in CHARACTERISED:
        cell = geometry_cells[name]
        yield (cell.short_name, cells.cell_deck(corner, header, netlist, cell), "vvg", [cells.PIN_CURRENT])


@pytest.mark.parametrize("corner_name", list(load_corners()[1]))
def test_hundred_dc_points(corner_name, netlists, tmp_path, capsys):
    netlist = netlists[1]
    corner = load_corners()[1][corner_name]
    header = header_file(corner, tmp_path)
    lines = []
    for name, deck, source, saves in circuits(corner, header, netlist):
        start = time.monotonic()
        sweep = Sweep(source, 0.0, (POINTS - 1) * 0.01, 0.01)
        data = simulate(deck, tmp_path / f"{name}.sp", [sweep], saves, cache=None)[0]
        seconds = time.monotonic() - start
        assert all(len(values) == POINTS for values in data.values())
        lines.append(f"{corner.name} {name}: {POINTS} DC points with load in {seconds * 1000:.0f} ms")
    with capsys.disabled():
        print("\n" + "\n".join(lines))
