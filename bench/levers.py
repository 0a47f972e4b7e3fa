import argparse
import json

import numpy as np

from upvt import grid as grid_mod, subgrid
from upvt.corner import AXES
from upvt.sample import error_floor
from upvt.surrogate import from_domain, to_domain


def dense_tables(model):
    """(mode, lines, tables) of every mode of a dense model, format 3 or 4."""
    shared = model.get("axes")
    for mode in sorted({t["mode"] for t in model["tables"]}):
        lines = shared or model["grids"][mode]
        if grid_mod.faced(lines):
            continue
        yield mode, lines, [t for t in model["tables"] if t["mode"] == mode]


def corner_face(lines):
    return dict(lines, faces=[{a: [lines[a][0], lines[a][-1]] for a in grid_mod.FACE_AXES}
                              for _ in lines["vccd"][1:]])


def coefficient_error(lines, values, domain):
    """Worst error at the upper faces' points when each upper face keeps its corners."""
    faced = corner_face(lines)
    arrays = []
    for k, face in enumerate(grid_mod.face_lines(faced)):
        at = [[values[k][lines["vddio"].index(d)][lines["temp"].index(t)]
               for t in face["temp"]] for d in face["vddio"]]
        arrays.append(to_domain(np.asarray(at), domain))
    surface = grid_mod.surface(faced, arrays)
    worst = (0.0, None)
    for pvt in grid_mod.points(lines):
        if pvt[0] == lines["vccd"][0]:
            continue
        actual = grid_mod.value_at(lines, values, pvt)
        error = float(np.max(np.abs(from_domain(surface(pvt), domain) / actual - 1.0)))
        if error > worst[0]:
            worst = (error, pvt)
    return worst


def subgrid_errors(lines, tables):
    """The sub-grid as identify builds it, from whole tables at every grid point: the worst
    left-out error at the points off the anchors for each sub-grid it passes through."""
    thinned = [t for t in tables if not subgrid.whole(t["load_pf"])]
    if not thinned:
        return []
    transitions, loads = thinned[0]["transition_ns"], thinned[0]["load_pf"]
    by_quantity = {}
    for table in thinned:
        values = np.asarray(table["values"])
        by_quantity[(table["arc"], table["quantity"])] = {
            pvt: grid_mod.value_at(lines, values, pvt) for pvt in grid_mod.points(lines)}
    _, rounds = subgrid.identify(by_quantity, lines, transitions, loads, 0.0, error_floor())
    return rounds


def capacitances(model):
    """(name, lines, {quantity: values}) of the capacitance decks of a model."""
    for name in ("pincap", "inputcap"):
        lines = model.get("axes") or model["grids"][name]
        if name == "pincap":
            found = {q: model["pincap"][q] for q in ("c_rise", "c_fall")}
        else:
            found = {f"{pin}:{edge}": values[edge] for pin, values in
                     model["inputcap"]["pins"].items() for edge in ("c_rise", "c_fall")}
        yield name, lines, found


def main():
    parser = argparse.ArgumentParser(prog="python bench/levers.py")
    parser.add_argument("model")
    args = parser.parse_args()
    model = json.load(open(args.model))
    print(f"model {model['digest'][:12]}")
    for mode, lines, tables in dense_tables(model):
        shape = " x ".join(str(len(lines[a])) for a in AXES)
        worst = max((coefficient_error(lines, np.asarray(t["values"]), t["domain"]) +
                     (t["arc"], t["quantity"]) for t in tables), key=lambda w: w[0])
        plain = max(coefficient_error(lines, np.asarray(t["values"]), "plain")[0]
                    for t in tables)
        print(f"{mode} on {shape}: VCCD coefficient on the corners {100 * worst[0]:.2f}% "
              f"({worst[2]} {worst[3]} at {worst[1]}), {100 * plain:.2f}% in plain values")
        for row in subgrid_errors(lines, tables):
            at = row["worst_at"]
            where = "" if at is None else \
                f" ({at['quantity'][0]} {at['quantity'][1]} at {tuple(at['pvt'])}, " \
                f"{at['transition']} ns, {at['load']} pF)"
            print(f"  sub-grid {len(row['loads'])} loads "
                  f"{', '.join(f'{c:g}' for c in row['loads'])}: "
                  f"{row['worst_pct']:.2f}%{where}")
    for name, lines, found in capacitances(model):
        shape = " x ".join(str(len(lines[a])) for a in AXES)
        worst = max((coefficient_error(lines, np.asarray(v), "plain") + (q,)
                     for q, v in found.items()), key=lambda w: w[0])
        print(f"{name} on {shape}: VCCD coefficient on the corners {100 * worst[0]:.2f}% "
              f"({worst[2]} at {worst[1]})")


if __name__ == "__main__":
    main()
