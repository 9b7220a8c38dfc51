import shutil

import numpy as np
import pytest

from conftest import CASES
from leakfit import cache as cache_module
from leakfit.cache import Cache, key, simulate
from leakfit.ngspice import Sweep

SAVES = ["i(vd)"]


def deck(netlist):
    return f"* divider\n.include {netlist}\nxr top 0 divider\nvd top 0 1\n.end\n"


def count_runs(monkeypatch):
    runs = []
    original = cache_module.run_sweep

    def counting(*arguments, **keywords):
        runs.append(1)
        return original(*arguments, **keywords)

    monkeypatch.setattr(cache_module, "run_sweep", counting)
    return runs


@pytest.fixture
def two_folders(tmp_path):
    folders = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(CASES / "divider.spice", folder / "divider.spice")
        folders.append(folder)
    return folders


def test_same_netlist_from_two_folders_hits(two_folders, cache, monkeypatch):
    runs = count_runs(monkeypatch)
    results = [simulate(deck(f / "divider.spice"), f / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)
               for f in two_folders]
    assert len(runs) == 1
    assert np.array_equal(results[0][0]["i(vd)"], results[1][0]["i(vd)"])


def test_edited_netlist_at_same_path_misses(two_folders, cache, monkeypatch):
    runs = count_runs(monkeypatch)
    folder = two_folders[0]
    netlist = folder / "divider.spice"
    first = simulate(deck(netlist), folder / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)
    netlist.write_text(netlist.read_text().replace("r2 mid 0 1k", "r2 mid 0 3k"))
    second = simulate(deck(netlist), folder / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)
    assert len(runs) == 2
    assert first[0]["i(vd)"][-1] == pytest.approx(-0.5e-3)
    assert second[0]["i(vd)"][-1] == pytest.approx(-0.25e-3)


def test_truncated_entry_is_simulated_again(two_folders, cache, monkeypatch):
    runs = count_runs(monkeypatch)
    folder = two_folders[0]
    text = deck(folder / "divider.spice")
    simulate(text, folder / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)
    entries = list(cache.folder.rglob("*.npz"))
    assert len(entries) == 1
    entries[0].write_bytes(entries[0].read_bytes()[:40])
    again = simulate(text, folder / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)
    assert len(runs) == 2
    assert again[0]["i(vd)"][-1] == pytest.approx(-0.5e-3)


def test_analysis_commands_enter_the_key(two_folders):
    text = deck(two_folders[0] / "divider.spice")
    assert key(text, two_folders[0], ["dc vd 0 1 0.5"], "45") != key(text, two_folders[0], ["dc vd 0 1 0.25"], "45")
    assert key(text, two_folders[0], ["dc vd 0 1 0.5"], "45") != key(text, two_folders[0], ["dc vd 0 1 0.5"], "46")


def test_missing_include_fails(tmp_path, cache):
    with pytest.raises(Exception, match="missing"):
        simulate(deck(tmp_path / "absent.spice"), tmp_path / "run.sp", [Sweep("vd", 0, 1, 0.5)], SAVES, cache)


def test_store_is_atomic(tmp_path):
    store = Cache(tmp_path)
    store.store("ab" * 32, [{"x": np.arange(3.0)}])
    assert not list(tmp_path.rglob("*.tmp"))
    assert np.array_equal(store.load("ab" * 32)[0]["x"], np.arange(3.0))
