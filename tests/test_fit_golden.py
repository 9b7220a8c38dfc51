import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from leakfit import stacks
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


@pytest.mark.parametrize("name", ["windows", "errors_pct"])
def test_figures_are_unchanged(outcome, name):
    golden, found = GOLDEN["outcome"][name], outcome[name]
    if name == "windows":
        golden, found = [w[2:] for w in golden], [w[2:] for w in found]
    golden, found = np.array(golden), np.array(found)
    if GOLDEN["simd"] == GENERATOR.simd():
        assert np.array_equal(found, golden)
    else:
        np.testing.assert_allclose(found, golden, rtol=1e-12, atol=0)


# The fold solves ln Is to LN_TOLERANCE, and the file was written while it
# still found the nodes from the bottom up. The search now runs from the top
# down, which reaches the same root by another path, so the stack is held to
# ten times that tolerance rather than to the bit.
def test_stack_solve_is_unchanged(outcome):
    found, golden = np.array(outcome["chain_ln_is"]), np.array(GOLDEN["outcome"]["chain_ln_is"])
    np.testing.assert_allclose(found, golden, rtol=0, atol=10 * stacks.LN_TOLERANCE)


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
