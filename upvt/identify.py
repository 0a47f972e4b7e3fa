import itertools
import math

import numpy as np

from . import corner as corner_mod, grid as grid_mod, subgrid as subgrid_mod
from .surrogate import choose_domain, from_domain, to_domain

AXES = corner_mod.AXES
FACE_AXES = grid_mod.FACE_AXES


# LATTICE

def finest_step(box, axis, depth):
    low, high = box[axis]
    return (float(high) - float(low)) / 2 ** depth


def lattice(box, depth):
    """Every line that a simulated point could lie on, grid or intermediate: the box edges
    halved depth times."""
    lines = {}
    for axis in AXES:
        low = float(box[axis][0])
        step = finest_step(box, axis, depth)
        lines[axis] = [round(low + k * step, 9) for k in range(2 ** depth + 1)]
    return lines


def off_lattice(point, box, depth, clearance):
    """Whether a point keeps clear of every lattice line by clearance finest steps on every
    axis."""
    for axis, value in zip(AXES, point):
        low = float(box[axis][0])
        step = finest_step(box, axis, depth)
        offset = (value - low) / step
        if abs(offset - round(offset)) < clearance:
            return False
    return True


# RULES

# What identification is made of. The provenance key holds these, not the grids they reach.
RULE_VERSION = "2"
ERROR_RULE = "root mean square relative error per axis at single-axis midpoints picks the " \
             "axis, which stops the unit where it cannot be halved; worst entry at every " \
             "intermediate point; each against the larger of the value and 5% or 2 ps"
SENTINEL_RULE = "table corners and the most curved entry at the starting grid"
INTERMEDIATE_RULE = "single-axis midpoints and cell centres"
COEFFICIENT_RULE = "each VCCD interval has a coefficient grid over VDDIO and temperature " \
                   "on its upper face, from the box corners up; the lowest face, each upper " \
                   "face and the VCCD midpoints of its grid are halved by their own errors, " \
                   "an upper face's by the error of its VCCD difference"


def rules(description):
    """The identification inputs of a pad: starting lines, midpoint rule, share, depth and
    sentinel rule."""
    given = description.get("identification")
    if not isinstance(given, dict):
        raise ValueError(f"the description of {description.get('pad')} has no "
                         f"[identification] table")
    middle = list(given.get("middle", []))
    unknown = [a for a in middle if a not in AXES]
    if unknown:
        raise ValueError(f"[identification] middle names {unknown}, not one of {AXES}")
    share = float(given["share_pct"])
    depth = int(given["depth"])
    if not 0.0 < share < 5.0:
        raise ValueError(f"[identification] share_pct {share} is not inside the 5% bound")
    if depth < 2:
        raise ValueError(f"[identification] depth {depth} cannot hold a middle line and "
                         f"its halves")
    found = {"version": RULE_VERSION, "middle": middle, "share_pct": share, "depth": depth,
             "intermediate": INTERMEDIATE_RULE, "error": ERROR_RULE,
             "sentinels": SENTINEL_RULE}
    coefficient = given.get("vccd_coefficient", False)
    if not isinstance(coefficient, bool):
        raise ValueError(f"[identification] vccd_coefficient {coefficient!r} is not true or "
                         f"false")
    if coefficient:
        found["coefficient"] = COEFFICIENT_RULE
    if "subgrid_pct" in given:
        part = given["subgrid_pct"]
        if isinstance(part, bool) or not isinstance(part, (int, float)) or \
                not 0.0 < float(part) < share:
            raise ValueError(f"[identification] subgrid_pct {part!r} is not a share inside "
                             f"share_pct {share}")
        found["subgrid"] = subgrid_mod.RULE
        found["subgrid_pct"] = float(part)
    return found


def pvt_share(rules, thinned=True):
    """The share that the PVT rounds stop at: the surrogate's, less the sub-grid's where the
    sub-grid leaves loads out. The two errors compound, so the PVT share is the ratio."""
    share = rules["share_pct"] / 100.0
    if not thinned or "subgrid_pct" not in rules:
        return share
    return (1.0 + share) / (1.0 + rules["subgrid_pct"] / 100.0) - 1.0


class IdentifyError(Exception):
    pass


# LINES AND POINTS

def midpoint(low, high):
    return round(0.5 * (low + high), 9)


def start_lines(box, rules):
    """The box edges on every axis, and the middle line where the rules name it."""
    lines = {}
    for axis in AXES:
        low, high = map(float, box[axis])
        lines[axis] = [low, midpoint(low, high), high] if axis in rules["middle"] else \
            [low, high]
    return lines


def start_grid(box, rules):
    """The starting grid: the starting lines, and with a VCCD coefficient grid an upper
    face on the box corners."""
    lines = start_lines(box, rules)
    if "coefficient" not in rules:
        return lines
    return dict(lines, faces=[{a: list(map(float, box[a])) for a in FACE_AXES}])


def points_of(lines):
    if grid_mod.faced(lines):
        return grid_mod.points(lines)
    return list(itertools.product(*(lines[a] for a in AXES)))


def plane_points(lines, axes):
    """Single-axis midpoints of a grid's lines on the axes given, each with the axis it
    halves, then cell centres with None."""
    halves = {a: [midpoint(x, y) for x, y in zip(lines[a], lines[a][1:])] for a in axes}
    found = {}
    for axis in axes:
        choices = [halves[a] if a == axis else lines[a] for a in axes]
        for point in itertools.product(*choices):
            found[point] = axis
    for point in itertools.product(*(halves[a] for a in axes)):
        found[point] = None
    return found


def faced_points(grid):
    """Intermediate points of a grid with a VCCD coefficient grid. Those of the lowest face
    carry its axis, those of upper face k carry 'facek:' and the axis, and the VCCD
    midpoints at an upper face's grid points carry 'vccd'. Cell centres carry None."""
    vccd = [float(v) for v in grid["vccd"]]
    faces = grid_mod.face_lines(grid)
    found = {}
    for k, (level, face) in enumerate(zip(vccd, faces)):
        for (vddio, temp), axis in plane_points(face, FACE_AXES).items():
            group = None if axis is None else (axis if k == 0 else f"face{k}:{axis}")
            found[(level, vddio, temp)] = group
    for k in range(1, len(vccd)):
        middle = midpoint(vccd[k - 1], vccd[k])
        for (vddio, temp), axis in plane_points(faces[k], FACE_AXES).items():
            if axis is None:
                found[(middle, vddio, temp)] = None
        for vddio, temp in itertools.product(faces[k]["vddio"], faces[k]["temp"]):
            found[(middle, vddio, temp)] = "vccd"
    return found


def companion(point, grid):
    """The point on the face below an upper face's intermediate point, whose value gives
    that point's VCCD difference."""
    vccd = [float(v) for v in grid["vccd"]]
    return (vccd[vccd.index(point[0]) - 1],) + tuple(point[1:])


def round_points(lines):
    """What a round simulates: the intermediate points, and with a VCCD coefficient grid
    the points below its upper faces' intermediate points that the grid and those points
    do not hold already, with None."""
    found = intermediate_points(lines)
    if not grid_mod.faced(lines):
        return found
    held = set(points_of(lines))
    for point, group in list(found.items()):
        if group is not None and group.startswith("face"):
            below = companion(point, lines)
            if below not in held and below not in found:
                found[below] = None
    return found


def intermediate_points(lines):
    """Single-axis midpoints, each with the axis it halves, then cell centres with None."""
    if grid_mod.faced(lines):
        return faced_points(lines)
    halves = {a: [midpoint(x, y) for x, y in zip(lines[a], lines[a][1:])] for a in AXES}
    found = {}
    for axis in AXES:
        choices = [halves[a] if a == axis else lines[a] for a in AXES]
        for point in itertools.product(*choices):
            found[point] = axis
    for point in itertools.product(*(halves[a] for a in AXES)):
        found[point] = None
    return found


def group_lines(lines, group):
    """The box axis of a group, and the lines that halving it halves."""
    if group.startswith("face"):
        face, _, axis = group.partition(":")
        return axis, lines["faces"][int(face[4:]) - 1][axis]
    return group, lines[group]


def can_halve(lines, axis, box, depth):
    """Whether halving an axis keeps the next round's midpoints on the lattice, so that no
    simulated point is finer than depth halvings of the box."""
    axis, values = group_lines(lines, axis)
    spacing = min(b - a for a, b in zip(values, values[1:]))
    return spacing / 4.0 >= finest_step(box, axis, depth) * (1.0 - 1e-9)


def split(values):
    return sorted(set(values) | {midpoint(x, y) for x, y in zip(values, values[1:])})


def halved(lines, axis):
    out = {a: list(v) for a, v in lines.items() if a != "faces"}
    if not grid_mod.faced(lines):
        out[axis] = split(lines[axis])
        return out
    faces = [{a: list(f[a]) for a in FACE_AXES} for f in lines["faces"]]
    if axis == "vccd":
        # Both halves of an interval start from its coefficient grid.
        out["vccd"] = split(lines["vccd"])
        faces = [dict(f) for f in faces for _ in range(2)]
    elif axis.startswith("face"):
        face, _, name = axis.partition(":")
        faces[int(face[4:]) - 1][name] = split(faces[int(face[4:]) - 1][name])
    else:
        out[axis] = split(lines[axis])
    out["faces"] = faces
    return out


def first_round_points(box, rules):
    """Distinct PVT points of the starting grid and its first round, the least budget."""
    lines = start_grid(box, rules)
    return len(set(points_of(lines)) | set(round_points(lines)))


# UNITS
# A unit is what identification gives a grid of its own: the tables of one mode, or one
# capacitance deck. Each arc of a unit has entries (transition, load) that one transient
# serves for all of its quantities, and every quantity is a table of its own values.

class Unit:
    def __init__(self, name, arcs):
        """arcs: {arc: {"entries": [(transition, load)], "quantities": [...], "floor": x}},
        where floor is the value below which an error counts against the floor instead."""
        self.name = name
        self.arcs = arcs
        self.values = {(arc, q): {} for arc, spec in arcs.items() for q in spec["quantities"]}
        self.sentinels = {}
        self.subgrid = None
        self.corners = set()
        self.subgrid_rounds = []
        self.subgrid_points = []
        self.anchored = {}
        self.lines = None
        self.measured = None
        self.rounds = []
        self.stopped = None
        self.next_points = None

    def missing(self, arc, points, entries):
        """Entries of an arc not yet measured at the points, as (pvt, transition, load)."""
        quantity = self.arcs[arc]["quantities"][0]
        held = self.values[(arc, quantity)]
        return {(p, t, c) for p in points for t, c in entries if (p, t, c) not in held}

    def index(self, arc):
        entries = self.arcs[arc]["entries"]
        return (sorted({t for t, _ in entries}),
                sorted({c for _, c in entries if c is not None}))

    def thinned(self, arc):
        """Whether the sub-grid leaves entries of an arc out at points that are no
        anchors."""
        return self.subgrid is not None and not subgrid_mod.whole(self.index(arc)[1])

    def entries_at(self, arc, pvt=None):
        """The entries a grid point simulates: the whole table at an anchor, the sub-grid
        elsewhere. None stands for a point that is no anchor."""
        entries = self.arcs[arc]["entries"]
        if not self.thinned(arc) or pvt in self.corners:
            return entries
        return [(t, c) for t, c in entries if c in self.subgrid]

    def full_request(self, points):
        return {arc: set().union(*(self.missing(arc, [p], self.entries_at(arc, p))
                                   for p in points))
                for arc in self.arcs}

    def choose_subgrid(self, lines, share, points):
        """The unit's sub-grid from whole tables at the points given and the anchors of
        the grid. It starts from the loads already kept, so a sub-grid only grows. A
        unit with a non-positive value keeps every load, since a ratio cannot carry it."""
        self.corners = set(subgrid_mod.anchors(lines))
        thinned = [arc for arc in self.arcs if not subgrid_mod.whole(self.index(arc)[1])]
        if not thinned:
            return
        indices = {tuple(map(tuple, self.index(arc))) for arc in thinned}
        if len(indices) != 1:
            raise IdentifyError(f"{self.name} has arcs on unequal load indices, and its "
                                f"sub-grid needs one")
        transitions, loads = self.index(thinned[0])
        measured = sorted(set(points) | self.corners)
        tables = {}
        for arc in thinned:
            for quantity in self.arcs[arc]["quantities"]:
                held = self.values[(arc, quantity)]
                missing = [(p, t, c) for p in measured for t in transitions for c in loads
                           if (p, t, c) not in held]
                if missing:
                    raise IdentifyError(f"{self.name} {arc} {quantity} has no value at "
                                        f"{missing[0]} for its sub-grid")
                tables[(arc, quantity)] = {
                    p: np.array([[held[(p, t, c)] for c in loads] for t in transitions])
                    for p in measured}
        self.subgrid_points = [list(p) for p in measured if p not in self.corners]
        if any(np.any(table <= 0) for by_point in tables.values()
               for table in by_point.values()):
            self.subgrid = list(loads)
            self.subgrid_rounds = [{"loads": list(loads), "worst_pct": 0.0,
                                    "worst_at": None, "whole": "a non-positive value"}]
            return
        floor = min(self.arcs[arc]["floor"] for arc in thinned)
        try:
            kept, rounds = subgrid_mod.identify(tables, lines, transitions, loads, share,
                                                floor, self.subgrid)
        except subgrid_mod.SubgridError as error:
            raise IdentifyError(f"{self.name}: {error}")
        self.subgrid = kept
        self.subgrid_rounds += rounds

    def share(self, rules):
        """The unit's PVT share: the whole surrogate share where its sub-grid keeps every
        load."""
        thinned = [arc for arc in self.arcs if self.thinned(arc)]
        whole = not thinned or set(self.subgrid) >= set(self.index(thinned[0])[1])
        return pvt_share(rules, not whole)

    def check_points(self, lines):
        """Points of the first round that the sub-grid is measured at as well: its cell
        centres, which get whole tables."""
        if self.subgrid is None:
            return []
        return [p for p, group in intermediate_points(lines).items() if group is None]

    def table_at(self, arc, quantity, pvt):
        """{(transition, load): value} of a grid point, the entries that the sub-grid left
        out rebuilt from the anchors."""
        held = self.values[(arc, quantity)]
        entries = self.arcs[arc]["entries"]
        found = {(t, c): held[(pvt, t, c)] for t, c in entries if (pvt, t, c) in held}
        if len(found) == len(entries):
            return found
        if not self.thinned(arc) or pvt in self.corners:
            t, c = next(e for e in entries if e not in found)
            raise IdentifyError(f"{self.name} {arc} {quantity} has no value at {pvt}, {t} ns, "
                                f"{c} pF")
        transitions, loads = self.index(arc)
        if (arc, quantity) not in self.anchored:
            self.anchored[(arc, quantity)] = subgrid_mod.Anchored(
                {p: [[held[(p, t, c)] for c in loads] for t in transitions]
                 for p in self.corners}, transitions, loads)
        try:
            rebuilt = subgrid_mod.reconstruct(self.anchored[(arc, quantity)], pvt,
                                              self.subgrid, found)
        except subgrid_mod.SubgridError as error:
            raise IdentifyError(f"{self.name} {arc} {quantity}: {error}")
        return {(t, c): float(rebuilt[i, loads.index(c)])
                for i, t in enumerate(transitions) for c in loads}

    def sentinel_request(self, points):
        return {arc: self.missing(arc, points, self.sentinels[arc]) for arc in self.arcs}

    def array(self, arc, quantity, lines):
        """Values on a grid, PVT by entry: one array, or one a face with a VCCD
        coefficient grid."""
        entries = self.arcs[arc]["entries"]
        out = grid_mod.empty(lines, (len(entries),))
        for pvt in points_of(lines):
            table = self.table_at(arc, quantity, pvt)
            for e, entry in enumerate(entries):
                grid_mod.put(lines, out, pvt, (e,), table[entry])
        return out


def most_curved(unit, arc, points):
    """The interior load entry whose values leave the straight line between its load
    neighbours by the largest share, over every quantity and the points given, among the
    entries that a point off the anchors simulates. None where those have fewer than three
    loads."""
    entries = unit.entries_at(arc)
    transitions = sorted({t for t, _ in entries})
    loads = sorted({c for _, c in entries if c is not None})
    if len(loads) < 3:
        return None
    best, chosen = -1.0, None
    for t in transitions:
        for j in range(1, len(loads) - 1):
            low, mid, high = loads[j - 1], loads[j], loads[j + 1]
            share = (mid - low) / (high - low)
            for quantity in unit.arcs[arc]["quantities"]:
                held = unit.values[(arc, quantity)]
                for p in points:
                    value = held[(p, t, mid)]
                    line = held[(p, t, low)] * (1 - share) + held[(p, t, high)] * share
                    curve = abs(value - line) / abs(value)
                    if curve > best:
                        best, chosen = curve, (t, mid)
    return chosen


def sentinel_entries(unit, arc, points):
    """The table's corners and its most curved entry, in table order."""
    entries = unit.entries_at(arc)
    transitions = sorted({t for t, _ in entries})
    loads = sorted({c for _, c in entries if c is not None}) or [None]
    chosen = {(t, c) for t in (transitions[0], transitions[-1]) for c in (loads[0], loads[-1])}
    curved = most_curved(unit, arc, points)
    if curved is not None:
        chosen.add(curved)
    return [e for e in entries if e in chosen]


# ERRORS

def relative_error(predicted, actual, floor):
    return (predicted - actual) / max(abs(actual), floor)


def domain_of(lines, values):
    """Plain values or logarithms for a table on a grid, by the error at the inner VDDIO
    lines of its lowest face. A non-positive value on any face keeps plain values."""
    if grid_mod.faced(lines):
        if any(np.any(np.asarray(v) <= 0) for v in values):
            return "plain"
        base = grid_mod.face_lines(lines)[0]
        return choose_domain([base[a] for a in FACE_AXES], values[0], axis=0)[0]
    return choose_domain([lines[a] for a in AXES], values)[0]


def fitted_surface(lines, values):
    """The surface a unit's values give on a grid, in the domain that fit would choose,
    with that domain."""
    domain = domain_of(lines, values)
    return grid_mod.surface(lines, grid_mod.apply(lines, values,
                                                  lambda v: to_domain(v, domain))), domain


def groups_of(lines):
    """Every group a round can halve, in the order that breaks ties."""
    if not grid_mod.faced(lines):
        return list(AXES)
    return list(AXES) + [f"face{k}:{a}" for k in range(1, len(lines["vccd"]))
                         for a in FACE_AXES]


def round_errors(unit, lines, points):
    """Errors of the unit's surface on a grid at its intermediate points: the root mean
    square per group over the single-axis midpoints, and the worst entry at any point. An
    upper face's midpoint counts the error of its VCCD difference from the face below,
    so that its group does not carry the lower face's error as well."""
    squares = {a: [] for a in groups_of(lines)}
    worst = None
    for (arc, quantity), held in unit.values.items():
        values = unit.array(arc, quantity, lines)
        surface, domain = fitted_surface(lines, values)
        floor = unit.arcs[arc]["floor"]
        for point, axis in points.items():
            predicted = from_domain(surface(point), domain)
            below = None
            if axis is not None and axis.startswith("face"):
                below = companion(point, lines)
                under = from_domain(surface(below), domain)
            for e, (t, c) in enumerate(unit.arcs[arc]["entries"]):
                if (point, t, c) not in held:
                    continue
                actual = held[(point, t, c)]
                error = relative_error(float(predicted[e]), actual, floor)
                if below is not None:
                    if (below, t, c) not in held:
                        raise IdentifyError(f"{unit.name} {arc} {quantity} has no value at "
                                            f"{below}, {t} ns, {c} pF below {point}")
                    step = (float(predicted[e]) - float(under[e])) - \
                        (actual - held[(below, t, c)])
                    squares[axis].append((step / max(abs(actual), floor)) ** 2)
                elif axis is not None:
                    squares[axis].append(error * error)
                if worst is None or abs(error) > abs(worst["error"]):
                    worst = {"error": error, "arc": arc, "quantity": quantity,
                             "pvt": list(point), "transition": t, "load": c,
                             "predicted": float(predicted[e]), "actual": actual}
    if worst is None:
        raise IdentifyError(f"{unit.name} has no measured entry at any intermediate point")
    rms = {a: (100.0 * math.sqrt(sum(v) / len(v)) if v else None) for a, v in squares.items()}
    return rms, worst


def worst_axis(rms, lines, box, depth):
    """The axis with the largest error, the first in axis order where two are equal, or
    None where that axis cannot be halved. Halving another axis instead would spend points
    where the error is not."""
    order = groups_of(lines)
    candidates = [a for a in order if rms.get(a) is not None]
    if not candidates:
        return None
    axis = max(candidates, key=lambda a: (rms[a], -order.index(a)))
    return axis if can_halve(lines, axis, box, depth) else None


# ROUNDS

def check_budget(budget, box, rules):
    least = first_round_points(box, rules)
    if budget is not None and budget < least:
        raise IdentifyError(f"--budget {budget} is below the {least} PVT points of the "
                            f"starting grids and their first round")
    return least


def identify(units, box, rules, budget, simulate, told=None):
    """Grid-size identification of every unit, round by round. simulate(requests) takes
    {unit name: {arc: {(pvt, transition, load)}}} and returns {unit name: {(arc,
    quantity): {(pvt, transition, load): value}}}, or raises on a failed point. told(unit,
    record) hears of every measured round. Returns the distinct PVT points used."""
    check_budget(budget, box, rules)
    start = start_grid(box, rules)
    used = set(points_of(start))
    first = {u.name: u.full_request(used) for u in units}
    merge(units, first, simulate(first))
    for unit in units:
        unit.lines = start
        if "subgrid" in rules:
            unit.choose_subgrid(start, rules["subgrid_pct"] / 100.0, points_of(start))
        unit.sentinels = {arc: sentinel_entries(unit, arc, points_of(start))
                          for arc in unit.arcs}

    active = list(units)
    number = 0
    while active:
        number += 1
        planned, requests, rounds, refused = set(), {}, [], []
        for unit in active:
            points = round_points(unit.lines)
            new = set(points) - used
            if budget is not None and len(used | planned | new) > budget:
                unit.stopped = "budget"
                refused.append((unit, set(points)))
                continue
            planned |= new
            request = unit.full_request(points_of(unit.lines))
            for arc, wanted in unit.sentinel_request(points).items():
                request[arc] = request[arc] | wanted
            if number == 1:
                for arc in unit.arcs:
                    request[arc] |= unit.missing(arc, unit.check_points(unit.lines),
                                                 unit.arcs[arc]["entries"])
            requests[unit.name] = request
            rounds.append((unit, points))
        if rounds:
            merge(units, requests, simulate(requests))
        used |= planned
        if number == 1 and "subgrid" in rules:
            for unit, _ in rounds:
                unit.choose_subgrid(start, rules["subgrid_pct"] / 100.0,
                                    points_of(start) + unit.check_points(start))
        for unit, points in refused:
            unit.next_points = len(points - used)
        if not rounds:
            break
        for unit, points in rounds:
            rms, worst = round_errors(unit, unit.lines, points)
            unit.measured = {a: (list(v) if a != "faces" else [dict(f) for f in v])
                             for a, v in unit.lines.items()}
            record = {"round": number, "lines": unit.measured, "points": len(points),
                      "rms_pct": rms, "worst_pct": 100.0 * abs(worst["error"]),
                      "worst_at": worst, "axis": None}
            unit.rounds.append(record)
            if told is not None:
                told(unit, record)
            if abs(worst["error"]) <= unit.share(rules):
                unit.stopped = "share"
                continue
            axis = worst_axis(rms, unit.lines, box, rules["depth"])
            if axis is None:
                unit.stopped = "depth"
                continue
            record["axis"] = axis
            unit.lines = halved(unit.lines, axis)
        active = [u for u, _ in rounds if u.stopped is None]
    return used


def merge(units, requests, found):
    """Take the values of a round. Every entry asked for must come back with a finite value
    of every quantity, or the round is not measured."""
    by_name = {u.name: u for u in units}
    for name, arcs in requests.items():
        unit = by_name[name]
        tables = found.get(name, {})
        for arc, wanted in arcs.items():
            for quantity in unit.arcs[arc]["quantities"]:
                values = tables.get((arc, quantity), {})
                for entry in sorted(wanted, key=repr):
                    value = values.get(entry)
                    if value is None or not math.isfinite(value):
                        got = "without a value" if value is None else f"as {value}"
                        raise IdentifyError(
                            f"{name} {arc} {quantity} at {entry[0]}, {entry[1]} ns, "
                            f"{entry[2]} pF came back {got}; a round with a failed point "
                            f"is not measured")
                unit.values[(arc, quantity)].update({e: values[e] for e in wanted})


def final_lines(unit):
    """The grid a unit is fitted on: the last one whose error a round measured."""
    if unit.measured is None:
        raise IdentifyError(f"{unit.name} ended before its first round")
    return unit.measured


def summary(unit):
    """What sample, fit and the report print of a unit's identification."""
    last = unit.rounds[-1]
    lines = final_lines(unit)
    shape = grid_mod.shape_text(lines)
    rounds = "1 round" if len(unit.rounds) == 1 else f"{len(unit.rounds)} rounds"
    text = (f"{unit.name}: {rounds}, grid {shape}, worst "
            f"{last['worst_pct']:.2f}% at the last round's intermediate points")
    if unit.stopped == "budget":
        at = last["worst_at"]
        text += (f", stopped by the budget above its share ({at['arc']} {at['quantity']} at "
                 f"{corner_mod.text_of(at['pvt'])}); the next round needs "
                 f"{unit.next_points} more PVT points")
    elif unit.stopped == "depth":
        text += ", stopped above its share with every axis at its finest spacing"
    return text
