import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from leakfit.fitting import DeviceData

CASES = Path(__file__).resolve().parent / "cases"


def _generator():
    spec = importlib.util.spec_from_file_location("fit_golden", CASES / "fit_golden.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = _generator()
GOLDEN = json.loads((CASES / "fit_golden.json").read_text())


def data(name):
    return DeviceData(**{k: np.array(v) for k, v in GOLDEN[name].items()})


@pytest.fixture(scope="module")
def outcome():
    return GENERATOR.outcome(data("fit_grid"), data("staggered"))


# SAME FIT AS THE COMMIT THAT WROTE THE FILE
# Window bounds, split order and the stop are exact on any host. The numbers
# are exact on a host with the same SIMD set; elsewhere numpy's exp and log may
# differ in the last bit, so they are held to 1e-12.

def test_windows_and_splits_are_unchanged(outcome):
    golden = GOLDEN["outcome"]
    assert [w[:2] for w in outcome["windows"]] == [w[:2] for w in golden["windows"]]
    assert [s[0::2] for s in outcome["splits"]] == [s[0::2] for s in golden["splits"]]
    assert outcome["stop"] == golden["stop"]
    assert outcome["owner"] == golden["owner"]


@pytest.mark.parametrize("name", ["windows", "errors_pct", "chain_ln_is"])
def test_figures_are_unchanged(outcome, name):
    golden, found = GOLDEN["outcome"][name], outcome[name]
    if name == "windows":
        golden, found = [w[2:] for w in golden], [w[2:] for w in found]
    golden, found = np.array(golden), np.array(found)
    if GOLDEN["simd"] == GENERATOR.simd():
        assert np.array_equal(found, golden)
    else:
        np.testing.assert_allclose(found, golden, rtol=1e-12, atol=0)


def test_split_errors_are_unchanged(outcome):
    golden = np.array([s[1] for s in GOLDEN["outcome"]["splits"]])
    found = np.array([s[1] for s in outcome["splits"]])
    if GOLDEN["simd"] == GENERATOR.simd():
        assert np.array_equal(found, golden)
    else:
        np.testing.assert_allclose(found, golden, rtol=1e-12, atol=0)


def test_golden_file_comes_from_its_generator():
    assert GOLDEN["written_by"] == "tests/cases/fit_golden.py"
    assert len(GOLDEN["outcome"]["windows"]) == GENERATOR.MAX_WINDOWS
