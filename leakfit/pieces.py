import math
from dataclasses import asdict, dataclass, fields

import numpy as np

KINDS = ("exponential", "linear")
RANGE_SLACK = 1e-9
EXPONENT_LIMIT = 600

# Leakage against VVG rises or falls at most about 40 /V (channel and
# junction exponents). A steeper piece lies beside a zero crossing, where the
# current is the difference of two leakages and runs straight, so it is
# written as a line and flagged.
SLOPE_LIMIT = 100.0


def relative_error(model_value, reference, floor):
    """|model - reference| / max(|reference|, floor), with floor in amperes."""
    model_value = np.asarray(model_value, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (math.isfinite(floor) and floor > 0):
        raise ValueError(f"error floor must be finite and positive, got {floor}")
    if not (np.all(np.isfinite(model_value)) and np.all(np.isfinite(reference))):
        raise ValueError("relative error of a non-finite current")
    return np.abs(model_value - reference) / np.maximum(np.abs(reference), floor)


# SIGN CHANGES

def sign_changes(values):
    """Indices j of the intervals from point j to point j + 1 across which
    the values change sign or touch zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("sign changes need a one-dimensional run of at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("sign changes of a non-finite value")
    signs = np.sign(values)
    return np.flatnonzero(signs[:-1] * signs[1:] <= 0)


# PIECE
# An exponential piece is I = ii*exp(-ki*V). A linear piece is I = ii - ki*V,
# so a positive ki means a current that falls with VVG in both kinds.

@dataclass(frozen=True)
class Piece:
    v_lo: float
    v_hi: float
    ii: float
    ki: float
    kind: str

    @classmethod
    def through(cls, v_lo, i_lo, v_hi, i_hi):
        v_lo, i_lo, v_hi, i_hi = float(v_lo), float(i_lo), float(v_hi), float(i_hi)
        if i_lo != 0 and i_hi != 0 and (i_lo > 0) == (i_hi > 0):
            ki = math.log(i_lo / i_hi) / (v_hi - v_lo)
            if abs(ki) <= SLOPE_LIMIT and max(abs(ki * v_lo), abs(ki * v_hi)) < EXPONENT_LIMIT:
                return cls(v_lo, v_hi, i_lo * math.exp(ki * v_lo), ki, "exponential")

        # Ends many decades apart beside a zero crossing can push ii out of the
        # normal double range, where it overflows or loses digits. Such a piece
        # is written as a line and flagged like one that changes sign.
        slope = (i_hi - i_lo) / (v_hi - v_lo)
        return cls(v_lo, v_hi, i_lo - slope * v_lo, -slope, "linear")

    def current(self, v):
        if self.kind == "linear":
            return self.ii - self.ki * v
        return self.ii * np.exp(-self.ki * v)


# PIECEWISE MODEL

@dataclass
class PiecewiseModel:
    pieces: list

    def __post_init__(self):
        if not self.pieces:
            raise ValueError("piecewise model without pieces")
        for piece in self.pieces:
            if piece.kind not in KINDS:
                raise ValueError(f"unknown piece kind {piece.kind!r}")
            numbers = (piece.v_lo, piece.v_hi, piece.ii, piece.ki)
            if not all(math.isfinite(x) for x in numbers):
                raise ValueError(f"non-finite piece {piece}")
            if not piece.v_lo < piece.v_hi:
                raise ValueError(f"piece from {piece.v_lo} V to {piece.v_hi} V is empty or reversed")
        for below, above in zip(self.pieces, self.pieces[1:]):
            if below.v_hi != above.v_lo:
                raise ValueError(f"pieces do not meet: {below.v_hi} V and {above.v_lo} V")

    @property
    def piece_count(self):
        return len(self.pieces)

    @property
    def flagged(self):
        return sum(piece.kind == "linear" for piece in self.pieces)

    @property
    def v_lo(self):
        return self.pieces[0].v_lo

    @property
    def v_hi(self):
        return self.pieces[-1].v_hi

    def current(self, v):
        v = np.asarray(v, dtype=float)
        if not np.all(np.isfinite(v)):
            raise ValueError("current asked at a non-finite VVG")
        if np.any(v < self.v_lo - RANGE_SLACK) or np.any(v > self.v_hi + RANGE_SLACK):
            raise ValueError(f"VVG outside the characterised range {self.v_lo} to {self.v_hi} V")

        edges, ii, ki, linear = self._arrays()
        index = np.searchsorted(edges, v, side="right")
        result = np.empty_like(v)
        straight = linear[index]
        result[straight] = ii[index][straight] - ki[index][straight] * v[straight]
        bent = ~straight
        result[bent] = ii[index][bent] * np.exp(-ki[index][bent] * v[bent])
        return float(result) if result.ndim == 0 else result

    def _arrays(self):
        """The pieces as arrays, kept until the list of pieces changes."""
        key = tuple(id(piece) for piece in self.pieces)
        cached = self.__dict__.get("_cached")
        if cached is None or cached[0] != key:
            cached = (key, np.array([piece.v_hi for piece in self.pieces[:-1]]),
                      np.array([piece.ii for piece in self.pieces]), np.array([piece.ki for piece in self.pieces]),
                      np.array([piece.kind == "linear" for piece in self.pieces]))
            self.__dict__["_cached"] = cached
        return cached[1:]

    def to_dict(self):
        return {"pieces": [asdict(piece) for piece in self.pieces]}

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in fields(Piece)}
        pieces = []
        for entry in data["pieces"]:
            if set(entry) != names:
                raise ValueError(f"piece fields {sorted(entry)}, expected {sorted(names)}")
            pieces.append(Piece(float(entry["v_lo"]), float(entry["v_hi"]), float(entry["ii"]),
                                float(entry["ki"]), entry["kind"]))
        return cls(pieces)


# GREEDY MERGE

def _checked_sweep(v, i):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or i.ndim != 1:
        raise ValueError("VVG and current must be one-dimensional")
    if len(v) != len(i):
        raise ValueError(f"{len(v)} VVG points against {len(i)} currents")
    if len(v) < 2:
        raise ValueError("a sweep needs at least two points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("non-finite value in the sweep")
    if not np.all(np.diff(v) > 0):
        raise ValueError("VVG must increase strictly")
    return v, i


def fit_pieces(v, i, floor, tolerance=0.01):
    """Pieces through the measured (v, i); floor is the error floor in amperes."""
    v, i = _checked_sweep(v, i)
    if not (math.isfinite(floor) and floor > 0):
        raise ValueError(f"error floor must be finite and positive, got {floor}")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be finite and positive, got {tolerance}")

    pieces = []
    start = 0
    last = len(v) - 1
    while start < last:
        end = start + 1
        piece = Piece.through(v[start], i[start], v[end], i[end])
        while end < last:
            trial = Piece.through(v[start], i[start], v[end + 1], i[end + 1])
            inside = slice(start + 1, end + 1)
            if np.max(relative_error(trial.current(v[inside]), i[inside], floor)) > tolerance:
                break
            piece, end = trial, end + 1
        pieces.append(piece)
        start = end
    return PiecewiseModel(pieces)


# PIECES ACROSS A ZERO CROSSING
# A line merged over the points beside a crossing may leave each of them by
# the merge's 1 % of its current, many times the floor that sets the error at
# the crossing itself. So the interval across which the measured current
# changes sign is a piece of its own, and the merge runs on each side of it.

def fit_across_crossings(v, i, floor, tolerance=0.01):
    """Pieces as fit_pieces merges them, with every interval across which the
    measured current changes sign a line of its own through its two ends."""
    v, i = _checked_sweep(v, i)
    crossings = sign_changes(i)
    cuts = sorted({0, len(v) - 1, *crossings.tolist(), *(crossings + 1).tolist()})
    found = []
    for lo, hi in zip(cuts, cuts[1:]):
        found += fit_pieces(v[lo:hi + 1], i[lo:hi + 1], floor, tolerance).pieces
    return PiecewiseModel(found)
