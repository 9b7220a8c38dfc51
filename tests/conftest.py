import subprocess
from pathlib import Path

import pytest

from leakfit.cache import Cache
from leakfit.cli import CHARACTERISED, GEOMETRY_ONLY
from leakfit.corners import corner, header_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture(scope="session")
def tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tt")
    c = corner("tt_110C_1v80")
    return c, header_file(c, folder)


@pytest.fixture
def cache(tmp_path):
    return Cache(tmp_path / "cache")


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    names = CHARACTERISED + GEOMETRY_ONLY
    done = subprocess.run(["signoff", "extract", "signoff/leakfit.toml", *names, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed: {done.stdout}{done.stderr}")
    combined = folder / "cells.spice"
    combined.write_text("".join((folder / f"{n}.spice").read_text() for n in names))
    return folder, combined
