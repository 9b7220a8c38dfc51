import json
from dataclasses import dataclass, field, asdict

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def ln_law(ln_i0, k1, k2, k3, vg, vd, vs, vt=None):
    """ln of the subthreshold law, with the (1 - exp(-VDS/vT)) factor where vt is given."""
    value = ln_i0 + k1 * vg + k2 * vd - k3 * vs
    if vt is not None:
        with np.errstate(divide="ignore", invalid="ignore"):
            value = value + np.log(-np.expm1(-(vd - vs) / vt))
    return value


# DEVICE WINDOW
# Bounds are in the device frame, as (VS, VGS, VDS) from the bulk rail.

@dataclass
class Window:
    lo: tuple
    hi: tuple
    ln_i0: float
    k1: float
    k2: float
    k3: float

    def contains(self, vs, vgs, vds):
        point = np.stack([vs, vgs, vds], axis=-1)
        return np.all((point >= np.array(self.lo) - 1e-12) & (point <= np.array(self.hi) + 1e-12), axis=-1)

    def distance(self, vs, vgs, vds):
        point = np.stack([vs, vgs, vds], axis=-1)
        below = np.clip(np.array(self.lo) - point, 0, None)
        above = np.clip(point - np.array(self.hi), 0, None)
        return np.sqrt(np.sum((below + above) ** 2, axis=-1))


# DEVICE MODEL
# I = I0 * exp(K1*VG + K2*VD - K3*VS) * (1 - exp(-VDS/vT)), with the factor
# kept only where `factor` is set (the refined level).
#
# Within `blend` volts of a shared face the exponents are averaged with the
# neighbour's, weighted by distance, so the current has no step there. A step
# would leave a stack's node solve no root.

BLEND = 0.02
BUCKETS = 32
REACH_MARGIN = 1e-9

@dataclass
class DeviceModel:
    flavour: str
    w: float
    l: float
    corner: str
    level: str
    vt: float
    factor: bool
    windows: list = field(default_factory=list)
    blend: float = BLEND

    @property
    def name(self):
        return f"{self.flavour}_w{self.w:g}_l{self.l:g}"

    def _key(self):
        windows = self.windows
        return (id(windows), len(windows), id(windows[0]), id(windows[-1]))

    def _tables(self):
        windows = self.windows
        key = self._key()
        cached = self.__dict__.get("_cached")
        if cached is None or cached[0] != key:
            lo = np.array([w.lo for w in windows], dtype=float)
            hi = np.array([w.hi for w in windows], dtype=float)
            table = np.array([[w.ln_i0, w.k1, w.k2, w.k3] for w in windows], dtype=float)
            cached = self._cached = (key, lo, hi, table, lo.min(axis=0), hi.max(axis=0))
        return cached[1:]

    def split_window(self, index, halves):
        """Put halves in the place of window index, keeping the tables in step."""
        cached = self.__dict__.get("_cached")
        current = cached is not None and cached[0] == self._key()
        self.windows[index:index + 1] = halves
        if not current:
            return
        _, lo, hi, table, box_lo, box_hi = cached
        new_lo = np.array([w.lo for w in halves], dtype=float)
        new_hi = np.array([w.hi for w in halves], dtype=float)
        new_table = np.array([[w.ln_i0, w.k1, w.k2, w.k3] for w in halves], dtype=float)
        lo = np.concatenate([lo[:index], new_lo, lo[index + 1:]])
        hi = np.concatenate([hi[:index], new_hi, hi[index + 1:]])
        table = np.concatenate([table[:index], new_table, table[index + 1:]])
        self._cached = (self._key(), lo, hi, table, lo.min(axis=0), hi.max(axis=0))

    def bounds(self):
        """Lower and upper corners of every window, one row a window."""
        return self._tables()[:2]

    def _clipped(self, vg, vd, vs):
        vg, vd, vs = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg, vd, vs)))
        _, _, _, box_lo, box_hi = self._tables()

        # Outside the fitted box the point is first moved onto it, so the
        # window weights stay continuous there too.
        return np.clip(np.stack([vs, vg - vs, vd - vs], axis=-1), box_lo, box_hi)

    def _outside(self, vg, vd, vs, chosen=None):
        lo, hi = self._tables()[:2]
        if chosen is not None:
            lo, hi = lo[chosen], hi[chosen]
        point = self._clipped(vg, vd, vs)[..., None, :]
        return np.maximum(lo - point, 0) + np.maximum(point - hi, 0)

    def _spread(self, values, chosen):
        if chosen is None:
            return values
        full = np.zeros(values.shape[:-1] + (len(self.windows),))
        full[..., chosen] = values
        return full

    # BUCKETS
    # A uniform grid over the fitted box, each bucket listing in rising order
    # the windows that reach it within the blend. A point is weighed against its
    # bucket's windows only, and the weights are spread back over every window
    # before the sums, so that they add in the same order as a search of all.

    def _buckets(self):
        lo, hi, _, box_lo, box_hi = self._tables()
        key = self._cached[0]
        cached = self.__dict__.get("_bucketed")
        if cached is None or cached[0] != key:
            extent = box_hi - box_lo
            cell = np.where(extent > 0, extent / BUCKETS, 1.0)
            reach = max(self.blend, 0.0) + REACH_MARGIN
            first = np.clip(np.floor((lo - reach - box_lo) / cell).astype(int), 0, BUCKETS - 1)
            last = np.clip(np.floor((hi + reach - box_lo) / cell).astype(int), 0, BUCKETS - 1)
            buckets, members = [], []
            for number, (a, b) in enumerate(zip(first, last)):
                cells = np.meshgrid(*(np.arange(x, y + 1) for x, y in zip(a, b)), indexing="ij")
                flat = np.ravel_multi_index(tuple(c.ravel() for c in cells), (BUCKETS,) * 3)
                buckets.append(flat)
                members.append(np.full(flat.size, number))
            buckets, members = np.concatenate(buckets), np.concatenate(members)
            order = np.argsort(buckets, kind="stable")
            counts = np.bincount(buckets, minlength=BUCKETS ** 3)
            offsets = np.concatenate([[0], np.cumsum(counts)])
            usable = bool(np.all(counts > 0))
            cached = self._bucketed = (key, usable, offsets, members[order], cell)
        return cached[1:]

    def _bucket_of(self, point):
        cell = self._buckets()[3]
        cells = np.clip(np.floor((point - self._tables()[3]) / cell).astype(int), 0, BUCKETS - 1)
        return (cells[..., 0] * BUCKETS + cells[..., 1]) * BUCKETS + cells[..., 2]

    def _candidates(self, point):
        """Window numbers that may weigh on each point, rising, the last one
        repeated to a common width; None where the buckets cannot serve."""
        usable, offsets, members, _ = self._buckets()
        if not usable:
            return None
        bucket = self._bucket_of(point)
        start = offsets[bucket]
        count = offsets[bucket + 1] - start
        width = int(count.max()) if count.size else 1
        return members[start[..., None] + np.minimum(np.arange(width), count[..., None] - 1)]

    def _bucket_outside(self, point):
        candidates = self._candidates(point)
        if candidates is None:
            return None, None
        lo, hi = self._tables()[:2]
        point = point[..., None, :]
        return candidates, np.maximum(lo[candidates] - point, 0) + np.maximum(point - hi[candidates], 0)

    def _bucket_weights(self, vg, vd, vs):
        point = self._clipped(vg, vd, vs)
        candidates, outside = self._bucket_outside(point.reshape(-1, 3))
        if candidates is None:
            return None
        weight = np.prod(np.clip(1 - outside / self.blend, 0, 1), axis=-1)
        full = np.zeros((len(candidates), len(self.windows)))
        rows = np.arange(len(candidates))[:, None]
        full[rows, candidates] = weight
        total = np.sum(full, axis=-1, keepdims=True)
        if not np.all(total > 0):
            return None

        # The zeros divide to zero, so only the candidates are divided.
        full[rows, candidates] = weight / total
        return full.reshape(point.shape[:-1] + (len(self.windows),))

    def window_index(self, vg, vd, vs, chosen=None):
        """The window that holds each point. chosen, ascending window numbers,
        limits the search to windows known to hold every point."""
        if chosen is None and len(self.windows) > 1:
            candidates, outside = self._bucket_outside(self._clipped(vg, vd, vs))
            if candidates is not None:
                score = np.sum(outside ** 2, axis=-1)
                pick = np.argmin(score, axis=-1)[..., None]
                if np.all(np.take_along_axis(score, pick, axis=-1) == 0):
                    return np.take_along_axis(candidates, pick, axis=-1)[..., 0]
        nearest = np.argmin(np.sum(self._outside(vg, vd, vs, chosen) ** 2, axis=-1), axis=-1)
        return nearest if chosen is None else np.asarray(chosen)[nearest]

    def weights(self, vg, vd, vs, chosen=None):
        """Blend weights of every window at each point. chosen, ascending window
        numbers, limits the work to windows known to reach every point within
        the blend; the rest are zero, and the sums run in the same order."""
        if chosen is None and self.blend > 0 and len(self.windows) > 1:
            found = self._bucket_weights(vg, vd, vs)
            if found is not None:
                return found
        outside = self._outside(vg, vd, vs, chosen)
        if self.blend > 0 and len(self.windows) > 1:
            weight = self._spread(np.prod(np.clip(1 - outside / self.blend, 0, 1), axis=-1), chosen)
            total = np.sum(weight, axis=-1, keepdims=True)
            if np.all(total > 0):
                return weight / total
        outside = self._spread(np.sqrt(np.sum(outside ** 2, axis=-1)), chosen)
        if chosen is not None:
            outside[..., np.setdiff1d(np.arange(len(self.windows)), chosen)] = np.inf
        nearest = np.argmin(outside, axis=-1)
        own = np.zeros(outside.shape)
        np.put_along_axis(own, nearest[..., None], 1.0, axis=-1)
        if self.blend <= 0 or len(self.windows) == 1:
            return own
        return np.where(total > 0, weight / np.where(total > 0, total, 1), own)

    def ln_current_and_window(self, vg, vd, vs, chosen):
        """ln_current and window_index at the same points over the same chosen
        windows, from one search of them."""
        vg, vd, vs = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg, vd, vs)))
        outside = self._outside(vg, vd, vs, chosen)
        nearest = np.asarray(chosen)[np.argmin(np.sum(outside ** 2, axis=-1), axis=-1)]
        weight = None
        if self.blend > 0 and len(self.windows) > 1:
            own = np.prod(np.clip(1 - outside / self.blend, 0, 1), axis=-1)
            weight = self._spread(own, chosen)
            total = np.sum(weight, axis=-1, keepdims=True)
            if np.all(total > 0):
                weight[..., chosen] = own / total
            else:
                weight = None
        if weight is None:
            weight = self.weights(vg, vd, vs, chosen)
        blended = weight @ self._tables()[2]
        exponents = (blended[..., 0], blended[..., 1], blended[..., 2], blended[..., 3])
        return ln_law(*exponents, vg, vd, vs, self.vt if self.factor else None), nearest

    def exponents(self, vg, vd, vs, chosen=None):
        if chosen is None and np.ndim(vg) == 0 and np.ndim(vd) == 0 and np.ndim(vs) == 0:
            return self._point_exponents(float(vg), float(vd), float(vs))
        table = self._tables()[2]
        blended = self.weights(vg, vd, vs, chosen) @ table
        return blended[..., 0], blended[..., 1], blended[..., 2], blended[..., 3]

    def _point_exponents(self, vg, vd, vs):
        # Same law as weights(), for one point. The stack solve calls it
        # thousands of times, where array set-up would dominate.
        lo, hi, table, box_lo, box_hi = self._tables()
        point = np.minimum(np.maximum((vs, vg - vs, vd - vs), box_lo), box_hi)
        if self.blend > 0 and len(self.windows) > 1 and self._buckets()[0]:
            offsets, members = self._buckets()[1:3]
            bucket = self._bucket_of(point)
            candidates = members[offsets[bucket]:offsets[bucket + 1]]
            outside = np.maximum(lo[candidates] - point, 0) + np.maximum(point - hi[candidates], 0)
            weight = np.zeros(len(self.windows))
            weight[candidates] = np.prod(np.clip(1 - outside / self.blend, 0, 1), axis=1)
            total = weight.sum()
            if total > 0:
                return tuple((weight @ table) / total)
        outside = np.maximum(lo - point, 0) + np.maximum(point - hi, 0)
        if self.blend > 0 and len(self.windows) > 1:
            weight = np.prod(np.clip(1 - outside / self.blend, 0, 1), axis=1)
            total = weight.sum()
            if total > 0:
                return tuple((weight @ table) / total)
        return tuple(table[np.argmin(np.sum(outside * outside, axis=1))])

    def ln_current(self, vg, vd, vs, chosen=None):
        vg, vd, vs = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg, vd, vs)))
        return ln_law(*self.exponents(vg, vd, vs, chosen), vg, vd, vs, self.vt if self.factor else None)

    def current(self, vg, vd, vs, chosen=None):
        return np.exp(self.ln_current(vg, vd, vs, chosen))

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data["windows"] = [Window(tuple(w["lo"]), tuple(w["hi"]), w["ln_i0"], w["k1"], w["k2"], w["k3"])
                           for w in data["windows"]]
        return cls(**data)


def save_models(path, models):
    with open(path, "w") as handle:
        json.dump([m.to_dict() for m in models], handle, indent=1)


def load_models(path):
    with open(path) as handle:
        return [DeviceModel.from_dict(d) for d in json.load(handle)]
