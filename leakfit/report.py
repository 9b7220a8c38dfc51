import math
import re

import numpy as np

FIGURE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
FIGURE_DIGITS = 9
BAR_WIDTH = 40


# PICKERS
# Equal values go to the key whose text sorts first, so a pick never depends
# on the order in which the measurements arrived.

def _ranked(values):
    """Keys from the highest value down."""
    if not values:
        raise ValueError("nothing to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value} for {key}")
    return sorted(values, key=lambda key: (-values[key], str(key)))


def _magnitudes(errors):
    for key, value in errors.items():
        if value < 0:
            raise ValueError(f"negative error {value} for {key}; errors are magnitudes")


def worst(errors):
    key = _ranked(errors)[0]
    _magnitudes(errors)
    return key, errors[key]


def pick_worst_vector(currents_at_zero):
    """The two vectors with the highest current at VVG = 0, highest first."""
    if len(currents_at_zero) < 2:
        raise ValueError(f"{len(currents_at_zero)} vectors, a worst and a runner-up need two")
    ranked = _ranked(currents_at_zero)
    return ranked[0], ranked[1]


# MISS DECISION

def decide(worst_pct, limit_pct):
    if not (math.isfinite(worst_pct) and math.isfinite(limit_pct)):
        raise ValueError(f"cannot judge {worst_pct} against {limit_pct}")
    if worst_pct < 0 or limit_pct < 0:
        raise ValueError(f"negative error {worst_pct} or limit {limit_pct}")
    return worst_pct <= limit_pct


# HISTOGRAM
# Bins are closed below and open above, so an error of exactly 0.5 % falls in
# the second bin, from 0.5 to 1.0 %.

def histogram(errors_pct, bin_pct=0.5, top_pct=10.0):
    errors = np.abs(np.asarray(errors_pct, dtype=float)).ravel()
    if errors.size == 0:
        raise ValueError("histogram of no errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite error in histogram")
    if not (math.isfinite(bin_pct) and bin_pct > 0):
        raise ValueError(f"bin width must be finite and positive, got {bin_pct}")

    # Bins of bin_pct up to top_pct, and one more row for all that lies above.
    bins = int(round(top_pct / bin_pct))
    counts = np.bincount(np.minimum(np.floor(errors / bin_pct).astype(int), bins))
    rows = [(k * bin_pct, (k + 1) * bin_pct, int(count)) for k, count in enumerate(counts[:bins])]
    if len(counts) > bins:
        rows.append((bins * bin_pct, math.inf, int(counts[bins])))
    return rows


def format_histogram(title, rows):
    if not rows:
        raise ValueError(f"histogram {title!r} has no rows")
    tallest = max(count for _, _, count in rows)
    if tallest <= 0:
        raise ValueError(f"histogram {title!r} counts nothing")
    lines = [title, f"{'from %':>8} {'to %':>8} {'count':>7}"]
    for lo, hi, count in rows:
        bar = "#" * round(BAR_WIDTH * count / tallest)
        lines.append(f"{lo:8.2f} {hi:8.2f} {count:7d}  {bar}".rstrip())
    return lines


# FIGURES
# Signoff reads "name = number" and rejects a number that seems to lack its
# unit's prefix, so values go out in plain positional notation, never with an
# exponent.

def figure_line(name, value):
    if not FIGURE_NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} is not a plain word")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    text = np.format_float_positional(value, precision=FIGURE_DIGITS, unique=True,
                                      fractional=False, trim="-")
    return f"{name} = {text}"
