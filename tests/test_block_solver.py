import builtins
import json
from types import SimpleNamespace

import numpy as np
import pytest

from leakfit import block, capacitance, cli, solver
from leakfit.corners import SetupError
from leakfit.pieces import Piece, PiecewiseModel

LOW, TOP = -0.45, 1.5


# BLOCK TABLE
# A start, trajectory or energy that misses stays out of the written table.

def reference(size, vector):
    return block.Reference("pair", size, 10.0, "tt_110C_1v80", vector, 1e-17, 1e-4, 1e-3, 1e-7, 10000, 0.04, -0.25,
                           1.1e-9, 5e-5, 0.04, [2e-9, 5e-5], [-0.25, 0.04], {}, {}, 5.0)


def start_check(found, start_mv):
    start = SimpleNamespace(v0=found.samples[0] - start_mv * 1e-3, edge_minimum=-0.3, seconds=0.3)
    return block.StartCheck(found, start)


def solver_check(found, worst_mv, es_pct):
    trajectory = SimpleNamespace(v_stop=0.04, rooted=True, planned=18)
    solution = SimpleNamespace(trajectory=trajectory, gap_mv=0.2, fine=np.asarray(found.samples))
    samples = [found.samples[0] + worst_mv * 1e-3, found.samples[1]]
    energy = [block.EnergyPoint(1e-6, -10e-15, -10e-15 * (1 + es_pct / 100), 0.0, 1e-15)]
    return block.SolverCheck(found, samples[0], solution, None, samples, samples, energy, 0.01)


def test_table_keeps_only_what_meets_its_limit(tmp_path):
    kept, missed = reference("rule", "1110"), reference("rule", "0000")
    path = block.write_table([kept, missed], tmp_path / "pair.json",
                             [start_check(kept, 3.0), start_check(missed, 10.5)],
                             [solver_check(kept, 9.9, 4.9), solver_check(missed, 10.1, 5.1)])
    first, second = json.loads(path.read_text())
    assert first["start"]["start_mv"] == pytest.approx(3.0) and first["solver"]["worst_mv"] == pytest.approx(9.9)
    assert first["energy_saved"][0]["model_j"] == pytest.approx(-10.49e-15)
    assert "start" not in second and "solver" not in second and "energy_saved" not in second


def test_table_of_an_unsolved_case_has_no_solver_entry(tmp_path):
    found = reference("quarter", "1110")
    path = block.write_table([found], tmp_path / "pair.json", [start_check(found, 1.0)], [])
    assert "solver" not in json.loads(path.read_text())[0]


# WRITTEN MODELS READ BACK

def written_cell(folder, drop=None):
    model = PiecewiseModel([Piece(LOW, TOP, 1e-12, 3.0, "exponential")]).to_dict()
    table = capacitance.Table((LOW, 0.0, TOP), (5.0, 6.0, 7.0), (4.0, 5.0, 6.0), (-1.0, -1.0, -1.0), {"A": (1.0,) * 3})
    data = {"cell": "sky130_fd_sc_hd__nor2_2", "corner": "tt_110C_1v80", "unit": "A", "vectors": {"10": model},
            "supply": {"10": model}, "capacitance": {"cell": "sky130_fd_sc_hd__nor2_2", "corner": "tt_110C_1v80",
                                                     "unit": "fF", "vectors": {"10": table.to_dict()}}}
    if drop:
        data.pop(drop)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nor2_2.json").write_text(json.dumps(data))
    return folder


def test_library_reads_back(tmp_path):
    library = block.load_library(written_cell(tmp_path / "cells"))
    assert library.supplies["sky130_fd_sc_hd__nor2_2"]["10"].current(0.0) == pytest.approx(1e-12)
    assert library.tables["sky130_fd_sc_hd__nor2_2"]["10"].c == (5.0, 6.0, 7.0)


def test_library_without_supply_models_fails(tmp_path):
    with pytest.raises(ValueError, match="lacks supply"):
        block.load_library(written_cell(tmp_path / "cells", drop="supply"))


def test_library_from_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no written cell models"):
        block.load_library(tmp_path)


def test_footer_left_out_fails_to_load(tmp_path):
    path = tmp_path / "gates16_rule.json"
    path.write_text(json.dumps({"block": "gates16", "size": "rule", "kick": {}}))
    with pytest.raises(ValueError, match="lacks current, drain"):
        block.load_footer(path)


# PLOT

def plotted_case():
    times = np.geomspace(2e-9, 1e-4, 50)
    found = SimpleNamespace(wave=(times, 0.04 - 0.3 * np.exp(-times / 1e-5)), times=list(times[::3]),
                            samples=list(0.04 - 0.3 * np.exp(-times[::3] / 1e-5)))
    trajectory = SimpleNamespace(vvg=lambda at: 0.04 - 0.3 * np.exp(-np.asarray(at) / 1e-5))
    return found, trajectory


def test_plot_writes_a_png(tmp_path):
    pytest.importorskip("matplotlib")
    found, trajectory = plotted_case()
    path = tmp_path / "vvg.png"
    cli.plot(path, SimpleNamespace(name="gates16"), "rule", "01001000", SimpleNamespace(name="tt_110C_1v80"), found,
             trajectory)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_matplotlib_says_so(tmp_path, monkeypatch):
    real = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name.startswith("matplotlib"):
            raise ImportError(name)
        return real(name, *args, **kwargs)

    monkeypatch.setattr(builtins, "__import__", refuse)
    found, trajectory = plotted_case()
    with pytest.raises(SetupError, match="optional extra"):
        cli.plot(tmp_path / "vvg.png", SimpleNamespace(name="gates16"), "rule", "01001000",
                 SimpleNamespace(name="tt_110C_1v80"), found, trajectory)


def test_block_command_without_the_main_job_fails_with_a_message(tmp_path, netlists, capsys):
    folder, _ = netlists
    status = cli.main(["block", "--corner", "tt_110C_1v80", "--netlists", str(folder), "--models",
                       str(tmp_path / "models")])
    assert status == 1
    assert "gates16.json" in capsys.readouterr().err


def test_block_command_of_an_unknown_corner_fails(tmp_path, capsys):
    assert cli.main(["block", "--corner", "nokit_corner", "--models", str(tmp_path)]) == 1
    assert "unknown corner" in capsys.readouterr().err


# LIMITS OF THE BLOCK ROWS

@pytest.mark.parametrize("worst_mv, passes", [(9.99, True), (10.01, False)])
def test_trajectory_limit(worst_mv, passes):
    assert solver_check(reference("rule", "1110"), worst_mv, 1.0).passes is passes


@pytest.mark.parametrize("es_pct, passes", [(4.99, True), (5.01, False)])
def test_energy_limit(es_pct, passes):
    check = solver_check(reference("rule", "1110"), 1.0, es_pct)
    assert check.es_pct == pytest.approx(es_pct)
    assert check.es_passes is passes
