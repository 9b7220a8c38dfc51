import math

import numpy as np
import pytest

from leakfit.report import decide, figure_line, format_histogram, histogram, pick_worst_vector, worst


# WORST

def test_worst_in_both_orders():
    assert worst({"nand3_1": 3.2, "nor2_2": 4.7}) == ("nor2_2", 4.7)
    assert worst({"nor2_2": 4.7, "nand3_1": 3.2}) == ("nor2_2", 4.7)


def test_tie_goes_to_the_key_that_sorts_first():
    # Equal errors pick the key whose text sorts first, whatever the order.
    assert worst({"b": 2.0, "a": 2.0, "c": 1.0}) == ("a", 2.0)
    assert worst({"c": 1.0, "a": 2.0, "b": 2.0}) == ("a", 2.0)


@pytest.mark.parametrize("errors", [
    {},
    {"a": 1.0, "b": math.nan},
    {"a": math.inf},
    {"a": 1.0, "b": -0.5},
])
def test_worst_rejects_garbled_errors(errors):
    with pytest.raises(ValueError):
        worst(errors)


# WORST VECTOR

def test_worst_vector_in_both_orders():
    assert pick_worst_vector({"011": 2.1e-12, "111": 6.5e-12, "000": 0.4e-12}) == ("111", "011")
    assert pick_worst_vector({"000": 0.4e-12, "111": 6.5e-12, "011": 2.1e-12}) == ("111", "011")


def test_worst_vector_tie_goes_to_the_vector_that_sorts_first():
    # Equal currents pick the vector whose text sorts first, whatever the order.
    assert pick_worst_vector({"110": 5e-12, "011": 5e-12, "000": 1e-12}) == ("011", "110")
    assert pick_worst_vector({"000": 1e-12, "110": 5e-12, "011": 5e-12}) == ("011", "110")


@pytest.mark.parametrize("currents", [
    {},
    {"11": 6.5e-12},
    {"11": 6.5e-12, "10": math.nan},
    {"11": math.inf, "10": 1e-12},
])
def test_worst_vector_rejects_garbled_currents(currents):
    with pytest.raises(ValueError):
        pick_worst_vector(currents)


# MISS DECISION

@pytest.mark.parametrize("worst_pct, passes", [(5.01, False), (4.99, True), (5.00, True)])
def test_decide_at_the_limit(worst_pct, passes):
    assert decide(worst_pct, 5) is passes


@pytest.mark.parametrize("worst_pct, limit_pct", [
    (math.nan, 5.0), (1.0, math.nan), (math.inf, 5.0), (-1.0, 5.0), (1.0, -5.0),
])
def test_decide_rejects_garbled_figures(worst_pct, limit_pct):
    with pytest.raises(ValueError):
        decide(worst_pct, limit_pct)


# HISTOGRAM
# Bins are closed below and open above: [0, 0.5), [0.5, 1.0), and so on.

def test_half_percent_goes_in_the_second_bin():
    assert histogram([0.5]) == [(0.0, 0.5, 0), (0.5, 1.0, 1)]
    assert histogram([np.nextafter(0.5, 0.0)]) == [(0.0, 0.5, 1)]


def test_histogram_counts_magnitudes_up_to_the_largest():
    rows = histogram([0.1, -0.2, 0.49, 1.0, -1.7])
    assert rows == [(0.0, 0.5, 3), (0.5, 1.0, 0), (1.0, 1.5, 1), (1.5, 2.0, 1)]


def test_histogram_of_zero_errors():
    assert histogram([0.0, 0.0]) == [(0.0, 0.5, 2)]


def test_histogram_bin_width():
    assert histogram([0.3, 1.2], bin_pct=1.0) == [(0.0, 1.0, 1), (1.0, 2.0, 1)]


@pytest.mark.parametrize("errors, bin_pct", [
    ([], 0.5),
    ([0.1, math.nan], 0.5),
    ([0.1, math.inf], 0.5),
    ([0.1], 0.0),
    ([0.1], -0.5),
    ([0.1], math.nan),
])
def test_histogram_rejects_garbled_input(errors, bin_pct):
    with pytest.raises(ValueError):
        histogram(errors, bin_pct)


def test_format_histogram():
    lines = format_histogram("nand3_1 current error", histogram([0.1, 0.2, 0.7]))
    assert lines[0] == "nand3_1 current error"
    assert lines[2].split()[:3] == ["0.00", "0.50", "2"]
    assert lines[2].endswith("#" * 40)
    assert lines[3].split()[:3] == ["0.50", "1.00", "1"]
    assert lines[3].endswith(" " + "#" * 20)


@pytest.mark.parametrize("rows", [[], [(0.0, 0.5, 0)]])
def test_format_histogram_rejects_empty_rows(rows):
    with pytest.raises(ValueError):
        format_histogram("empty", rows)


# FIGURES

@pytest.mark.parametrize("value, text", [
    (3.2145, "3.2145"),
    (5.0, "5"),
    (0.000123456, "0.000123456"),
    (1234567.0, "1234567"),
    (-2.5, "-2.5"),
    (np.float64(12.5), "12.5"),
])
def test_figure_line_is_plain_decimal(value, text):
    assert figure_line("nfet_01v8_worst_pct", value) == f"nfet_01v8_worst_pct = {text}"


def test_figure_line_never_uses_an_exponent():
    line = figure_line("nand3_1_worst_pct", 1.5e-7)
    assert line == "nand3_1_worst_pct = 0.00000015"
    assert "e" not in line.split(" = ")[1]


@pytest.mark.parametrize("name, value", [
    ("nand3_1_worst_pct", math.nan),
    ("nand3_1_worst_pct", math.inf),
    ("", 1.0),
    ("nand3_1 worst", 1.0),
    ("nand3_1=worst", 1.0),
    ("1nand", 1.0),
])
def test_figure_line_rejects_garbled_figures(name, value):
    with pytest.raises(ValueError):
        figure_line(name, value)
