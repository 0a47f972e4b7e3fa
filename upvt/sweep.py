import json
import statistics
import sys
from pathlib import Path

import numpy as np

from . import extract, kit, liberty, ngspice, pads, sample
from .check import interpolate
from .surrogate import Multilinear, from_domain, to_domain

# Dense sweeps that chose the fitted PVT grid and measure the load and transition index,
# in the manner of the grid-size identification of "Power Macro-Modelling for Firm-Macro",
# section 3. doc/grid_study.rst gives the runs and their figures.

GRID_VDDIO = [2.97, 3.0525, 3.135, 3.2175, 3.3, 3.3825, 3.465, 3.5475, 3.63]
GRID_TEMP = [-40.0, 1.25, 42.5, 83.75, 125.0]
GRID_VCCD = [1.62, 1.71, 1.8, 1.89, 1.98]
GRID_ENTRIES = [(1.5, 50.0), (0.05, 1.0), (0.05, 15.0)]
INDEX_TRANSITIONS = [0.05, 0.4, 0.775, 1.15, 1.5]
INDEX_LOADS = [1.0, 2.25, 3.5, 5.5, 7.5, 11.25, 15.0, 22.5, 30.0, 40.0, 50.0]
INDEX_PVTS = [(1.8, 3.3, 25.0), (1.62, 2.97, 125.0), (1.98, 3.63, -40.0)]
# The table interpolation's share of the 5% bound.
TABLE_SHARE = 0.02


class SweepError(Exception):
    pass


def grid_requests():
    """VDDIO by temperature at VCCD 1.8 V, and VCCD at two fixed VDDIO and temperatures."""
    pvts = [(1.8, v, t) for v in GRID_VDDIO for t in GRID_TEMP]
    pvts += [(v, 3.3, 42.5) for v in GRID_VCCD if v != 1.8]
    pvts += [(v, 2.97, -40.0) for v in GRID_VCCD if v != 1.8]
    return [(p, t, c) for p in pvts for t, c in GRID_ENTRIES]


def index_requests():
    return [(p, t, c) for p in INDEX_PVTS for t in INDEX_TRANSITIONS for c in INDEX_LOADS]


# ERRORS

def surface_error(table, lines, dense, domain="log"):
    """Worst relative error of a multilinear surface on candidate grid lines against dense
    values off those lines. table maps a tuple of axis values to a value, lines and dense
    hold one list per axis."""
    grid = np.empty(tuple(len(a) for a in lines))
    for index in np.ndindex(grid.shape):
        key = tuple(a[i] for a, i in zip(lines, index))
        if key not in table:
            raise SweepError(f"no swept value at grid point {key}")
        grid[index] = table[key]
    model = Multilinear(lines, to_domain(grid, domain))
    worst, at = 0.0, None
    for index in np.ndindex(tuple(len(a) for a in dense)):
        key = tuple(a[i] for a, i in zip(dense, index))
        if all(k in a for k, a in zip(key, lines)):
            continue
        if key not in table:
            raise SweepError(f"no swept value at {key}")
        error = abs(float(from_domain(model(key), domain)) / table[key] - 1.0)
        if error > worst:
            worst, at = error, key
    return worst, at


def halfway_errors(table, transitions, loads):
    """Worst error of straight-line interpolation at the swept points inside each interval
    of a load and a transition index, as a timing tool interpolates: {interval: error}."""
    errors = {}
    for axis, index, other in (("load", loads, transitions), ("transition", transitions, loads)):
        for a, b in zip(index[:-1], index[1:]):
            worst = 0.0
            for key, value in table.items():
                x, fixed = (key[1], key[0]) if axis == "load" else (key[0], key[1])
                if not a < x < b or fixed not in other:
                    continue
                low = table[(fixed, a) if axis == "load" else (a, fixed)]
                high = table[(fixed, b) if axis == "load" else (b, fixed)]
                line = low + (high - low) * (x - a) / (b - a)
                worst = max(worst, abs(line / value - 1.0))
            errors[(axis, a, b)] = worst
    return errors


def table_error(table, transitions, loads, dense_transitions, dense_loads):
    """Worst error of a bilinear table on the index against every swept point off it."""
    values = np.array([[table[(t, c)] for c in loads] for t in transitions])
    worst = 0.0
    for t in dense_transitions:
        for c in dense_loads:
            if t in transitions and c in loads:
                continue
            worst = max(worst, abs(interpolate(transitions, loads, values, t, c) /
                                   table[(t, c)] - 1.0))
    return worst


def kit_median(ours, kit_tables, shift, points):
    """Median of |ours / kit - 1| over (quantity, transition, external load) points, with
    the kit's table read at total load, that is external load plus the kit's PAD
    capacitance. ours(quantity, transition, load) gives our value."""
    errors = []
    for quantity, transition, load in points:
        index_1, index_2, values = kit_tables[quantity]
        reference = interpolate(index_1, index_2, values, transition, load + shift)
        errors.append(abs(ours(quantity, transition, load) / reference - 1.0))
    if not errors:
        raise SweepError("no point to compare with the kit")
    return statistics.median(errors)


def report_kit(description, records, transitions, loads, refined, out=print):
    """The kit median on the nominal sweep for the present index, for the index that
    bisects every interval past its share, and at the kit's own index points."""
    arc_class = description["arc_class"][0]
    arcs, caps = liberty.read_tables(kit.kit_liberty(
        description["pad"], description["process"], description["kit_corner"]).read_text())
    when = liberty.literals(liberty.when_of(description, arc_class["modes"][0]))
    key = (arc_class["pin"], arc_class["related_pin"], arc_class["timing_type"], when)
    if key not in arcs:
        raise SweepError(f"the kit has no arc {key}")
    nominal = tuple(description["nominal"][a] for a in ("vccd", "vddio", "temp"))
    table = {(r["transition"], r["load"]): r["measures"] for r in records
             if tuple(r["pvt"]) == nominal}
    quantities = sample.measures_of(arc_class)

    def ours(quantity, transition, load):
        values = np.array([[table[(t, c)][quantities[quantity]] for c in INDEX_LOADS]
                           for t in INDEX_TRANSITIONS])
        return interpolate(INDEX_TRANSITIONS, INDEX_LOADS, values, transition, load)

    shift = caps[arc_class["pin"]]
    sets = {"present index": [(q, t, c) for q in quantities for t in transitions for c in loads],
            "bisected index": [(q, t, c) for q in quantities for t in refined[0]
                               for c in refined[1]]}
    k1, k2, _ = arcs[key]["cell_rise"]
    sets["the kit's index points"] = [
        (q, t, c - shift) for q in quantities for t in k1 for c in k2
        if INDEX_TRANSITIONS[0] <= t <= INDEX_TRANSITIONS[-1]
        and INDEX_LOADS[0] <= c - shift <= INDEX_LOADS[-1]]
    for name, points in sets.items():
        median = kit_median(ours, arcs[key], shift, points)
        out(f"kit median at nominal, {name}: {100 * median:.2f}% over {len(points)} entries")


# COMMAND

def run(pad, which, workers=None, build="build"):
    description = pads.load(pad)
    arc_class = description["arc_class"][0]
    mode = pads.parse_mode(arc_class["modes"][0])
    net = extract.of_record(pad, build, description)
    requests = grid_requests() if which == "grid" else index_requests()
    results, failed, counts = sample.run_tables(
        description, arc_class, [(mode, r) for r in requests],
        workers or ngspice.default_workers(), Path(build) / "runs" / pad / "sweep",
        ngspice.Cache(Path(build) / "cache"), net, label=f"sweep_{which}")
    if failed:
        raise SweepError(f"{len(failed)} sweep points failed, first {failed[0]['message']}")
    records = [{"pvt": list(pvt), "transition": t, "load": c, "measures": m}
               for (_, (pvt, t, c)), m in results.items()]
    path = Path(build) / "sweep" / f"{which}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"arc": arc_class["name"], "mode": pads.mode_name(mode),
                                "transients": counts, "records": records}, indent=1))
    return path, records, counts


def report_grid(records, out=print):
    quantities = sorted(records[0]["measures"])
    candidates = {
        "VDDIO 3 lines, temperature 2 lines": ([2.97, 3.3, 3.63], [-40.0, 125.0]),
        "VDDIO 3 lines, temperature 3 lines": ([2.97, 3.3, 3.63], [-40.0, 42.5, 125.0]),
        "VDDIO 9 lines, temperature 2 lines": (GRID_VDDIO, [-40.0, 125.0]),
        "VDDIO 9 lines, temperature 3 lines": (GRID_VDDIO, [-40.0, 42.5, 125.0]),
        "VDDIO 2 lines, temperature 5 lines": ([2.97, 3.63], GRID_TEMP),
        "VDDIO 3 lines, temperature 5 lines": ([2.97, 3.3, 3.63], GRID_TEMP),
        "VDDIO 5 lines, temperature 5 lines": ([2.97, 3.135, 3.3, 3.465, 3.63], GRID_TEMP),
    }
    for name, lines in candidates.items():
        worst, where = 0.0, None
        for t, c in GRID_ENTRIES:
            for q in quantities:
                table = {(r["pvt"][1], r["pvt"][2]): r["measures"][q] for r in records
                         if r["pvt"][0] == 1.8 and (r["transition"], r["load"]) == (t, c)}
                error, at = surface_error(table, list(lines), [GRID_VDDIO, GRID_TEMP])
                if error > worst:
                    worst, where = error, (q, t, c, at)
        out(f"{name}: worst {100 * worst:.2f}% ({where[0]} at {where[1]:g} ns, "
            f"{where[2]:g} pF, VDDIO {where[3][0]:g} V, {where[3][1]:g} C)")
    for fixed in ((3.3, 42.5), (2.97, -40.0)):
        worst = 0.0
        for t, c in GRID_ENTRIES:
            for q in quantities:
                table = {(r["pvt"][0],): r["measures"][q] for r in records
                         if tuple(r["pvt"][1:]) == fixed
                         and (r["transition"], r["load"]) == (t, c)}
                worst = max(worst, surface_error(table, [[1.62, 1.98]], [GRID_VCCD])[0])
        out(f"VCCD 2 lines at VDDIO {fixed[0]:g} V, {fixed[1]:g} C: worst {100 * worst:.2f}%")


def report_index(records, transitions, loads, out=print):
    quantities = sorted(records[0]["measures"])
    worst = {}
    for pvt in INDEX_PVTS:
        for q in quantities:
            table = {(r["transition"], r["load"]): r["measures"][q] for r in records
                     if tuple(r["pvt"]) == pvt}
            for interval, error in halfway_errors(table, transitions, loads).items():
                if error > worst.get(interval, (0.0,))[0]:
                    worst[interval] = (error, q, pvt)
    for (axis, a, b), (error, q, pvt) in sorted(worst.items()):
        out(f"{axis} interval {a:g} to {b:g}: worst {100 * error:.2f}% ({q} at {pvt})")
    whole = max(table_error({(r["transition"], r["load"]): r["measures"][q] for r in records
                             if tuple(r["pvt"]) == pvt}, transitions, loads,
                            INDEX_TRANSITIONS, INDEX_LOADS)
                for pvt in INDEX_PVTS for q in quantities)
    out(f"every swept point off the index: worst {100 * whole:.2f}%")
    return worst


def bisected(transitions, loads, worst, share=TABLE_SHARE):
    """The index with the midpoint of every interval whose worst error passes the share."""
    new = {"transition": set(transitions), "load": set(loads)}
    for (axis, a, b), (error, *_) in worst.items():
        if error > share:
            new[axis].add(0.5 * (a + b))
    return sorted(new["transition"]), sorted(new["load"])


def main(pad, which, workers=None, build="build"):
    def say(line):
        print(f"upvt sweep: {line}")
    try:
        path, records, counts = run(pad, which, workers, build)
        say(f"{counts['simulated']} transients simulated, {counts['cached']} read from the "
            f"cache, written to {path}")
        if which == "grid":
            report_grid(records, say)
        else:
            description = pads.load(pad)
            arc_class = description["arc_class"][0]
            transitions = list(map(float, arc_class["transition_ns"]))
            loads = list(map(float, arc_class["load_pf"]))
            refined = bisected(transitions, loads, report_index(records, transitions, loads,
                                                                say))
            say(f"bisected index: transitions {refined[0]}, loads {refined[1]}")
            report_kit(description, records, transitions, loads, refined, say)
    except (SweepError, kit.KitError, pads.PadError, ngspice.RunError, extract.ExtractError,
            liberty.LibertyError, KeyError) as error:
        print(f"upvt sweep: {error!r}", file=sys.stderr)
        return 2
    return 0
