import math

import numpy as np

from .corner import AXES
from .surrogate import Multilinear

RULE = "full tables at the box corners; elsewhere every transition at a sub-grid of the " \
       "loads, read as the ratio to the corners' multilinear surface in logarithms, " \
       "interpolated linearly in log load; the sub-grid starts from the load ends and " \
       "takes the left-out load of the worst error at the starting grid's other points"


class SubgridError(Exception):
    pass


# ANCHORS

def anchors(lines):
    """The unit's box corners, which every grid of the unit holds."""
    ends = {a: (float(lines[a][0]), float(lines[a][-1])) for a in AXES}
    return [(v, d, t) for v in ends["vccd"] for d in ends["vddio"] for t in ends["temp"]]


def whole(loads):
    """Whether a load index is too short for a sub-grid."""
    return len(loads) <= 2


class Anchored:
    """The anchors' full tables as one surface over the box corners, in logarithms."""

    def __init__(self, tables, transitions, loads):
        """tables: {anchor: array of transitions by loads}, every anchor of a grid."""
        points = sorted(tables)
        axes = [sorted({p[k] for p in points}) for k in range(3)]
        if len(points) != 8 or any(len(a) != 2 for a in axes):
            raise SubgridError(f"the anchors need the eight box corners, not {len(points)} "
                               f"points")
        shape = (2, 2, 2, len(transitions), len(loads))
        values = np.empty(shape)
        for pvt, table in tables.items():
            table = np.asarray(table, dtype=float)
            if table.shape != shape[3:]:
                raise SubgridError(f"the anchor table at {pvt} has shape {table.shape}, not "
                                   f"{shape[3:]}")
            if not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise SubgridError(f"the anchor table at {pvt} has a value that is not "
                                   f"positive and finite")
            values[tuple(axes[k].index(pvt[k]) for k in range(3))] = np.log(table)
        self.surface = Multilinear(axes, values)
        self.transitions, self.loads = list(transitions), list(loads)

    def __call__(self, pvt):
        return np.exp(self.surface(pvt))


def reconstruct(anchored, pvt, kept, entries):
    """The whole table at a point from its entries at the kept loads: {(transition, load):
    value} for every transition. Returns transitions by loads."""
    loads = anchored.loads
    if kept[0] != loads[0] or kept[-1] != loads[-1]:
        raise SubgridError(f"the sub-grid {kept} does not hold the load ends")
    shape = anchored(pvt)
    out = np.empty(shape.shape)
    x = np.log(loads)
    at = [loads.index(c) for c in kept]
    for i, transition in enumerate(anchored.transitions):
        ratio = []
        for c, j in zip(kept, at):
            value = entries.get((transition, c))
            if value is None or not math.isfinite(value) or value <= 0:
                raise SubgridError(f"no positive value at {pvt}, {transition} ns, {c} pF for "
                                   f"the sub-grid")
            ratio.append(value / shape[i, j])
        out[i] = shape[i] * np.interp(x, x[at], ratio)
    return out


# IDENTIFICATION

def left_out_errors(tables, lines, transitions, loads, kept, floor):
    """Worst error of the reconstruction at the entries it leaves out, over the points of
    tables that are no anchors, as (error, quantity, point, transition, load)."""
    worst = (0.0, None, None, None, None)
    corners = set(anchors(lines))
    for quantity, by_point in tables.items():
        anchored = Anchored({p: by_point[p] for p in corners}, transitions, loads)
        for pvt, table in sorted(by_point.items()):
            if pvt in corners:
                continue
            table = np.asarray(table, dtype=float)
            entries = {(t, c): table[i, loads.index(c)]
                       for i, t in enumerate(transitions) for c in kept}
            rebuilt = reconstruct(anchored, pvt, kept, entries)
            for i, t in enumerate(transitions):
                for j, c in enumerate(loads):
                    error = abs(rebuilt[i, j] - table[i, j]) / max(abs(table[i, j]), floor)
                    if error > worst[0]:
                        worst = (error, quantity, pvt, t, c)
    return worst


def identify(tables, lines, transitions, loads, share, floor, kept=None):
    """The sub-grid of a unit from whole tables at the anchors and other points: {quantity:
    {pvt: transitions by loads}}. Starts from the load ends, or the loads kept so far; while
    the worst left-out error is above the share, the load where it lies joins. Returns the
    kept loads and the rounds."""
    kept = sorted(set(kept or []) | {loads[0], loads[-1]})
    rounds = []
    if not any(p not in set(anchors(lines)) for by_point in tables.values()
               for p in by_point):
        raise SubgridError("the starting grid has no point besides the anchors to measure "
                           "the sub-grid at")
    while True:
        error, quantity, pvt, transition, load = left_out_errors(
            tables, lines, transitions, loads, kept, floor)
        rounds.append({"loads": list(kept), "worst_pct": 100.0 * error,
                       "worst_at": None if quantity is None else {
                           "quantity": quantity, "pvt": list(pvt), "transition": transition,
                           "load": load}})
        if error <= share or len(kept) == len(loads):
            return kept, rounds
        kept = sorted(set(kept) | {load})
