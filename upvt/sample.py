import itertools
import json
from pathlib import Path

import numpy as np

from . import corner as corner_mod, netlist, ngspice, pads, windows

QUANTITIES = {"cell_rise": "d_rise", "cell_fall": "d_fall",
              "rise_transition": "s_rise", "fall_transition": "s_fall"}


class SampleError(Exception):
    pass


def grid_points(description):
    grid = description["grid"]
    return [tuple(p) for p in itertools.product(grid["vccd"], grid["vddio"], grid["temp"])]


def holdout_corners(description, count, seed):
    """Corners the fit never sees: the centre of one grid cell, then uniform draws that keep
    clear of every grid line by a tenth of the cell."""
    rng = np.random.default_rng(seed)
    grid = description["grid"]
    axes = [np.asarray(grid[a], dtype=float) for a in corner_mod.AXES]
    corners = []
    if count >= 1:
        cell = [int(rng.integers(0, len(a) - 1)) for a in axes]
        corners.append(tuple(round(float((a[i] + a[i + 1]) / 2), 4) for a, i in zip(axes, cell)))
    while len(corners) < count:
        point = []
        for axis in axes:
            value = float(rng.uniform(axis[0], axis[-1]))
            i = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
            clearance = 0.1 * (axis[i + 1] - axis[i])
            if min(abs(value - axis[i]), abs(axis[i + 1] - value)) < clearance:
                break
            point.append(round(value, 4))
        else:
            corners.append(tuple(point))
    return corners


# POINTS

def table_point(arc_class, mode, pvt, transition_ns, load_pf):
    vccd, vddio, temp = pvt
    point = {"deck": arc_class["deck"], "mode": pads.mode_name(mode), "vccd": vccd,
             "vddio": vddio, "temp": temp, "cload": load_pf * 1e-12,
             "tramp": windows.full_swing(transition_ns)}
    return windows.output_window(arc_class, point)


def pincap_point(description, pvt):
    spec = description["pincap"]
    vccd, vddio, temp = pvt
    point = {"deck": spec["deck"], "mode": pads.mode_name(pads.parse_mode(spec["mode"])),
             "vccd": vccd, "vddio": vddio, "temp": temp}
    return windows.pincap_window(point, spec["ramp_ns"])


def table_keys(pvts, transitions, loads):
    return [(tuple(pvt), t, c) for pvt in pvts for t in transitions for c in loads]


def run_tables(description, arc_class, requests, workers, run_root, cache, net,
               label="grid", options=None):
    """Direct runs of one arc class at (mode, (pvt, transition, load)) requests, every mode
    in the same ngspice processes: {request: measures in ns}, and the failures."""
    points = [table_point(arc_class, mode, *key) for mode, key in requests]
    records = ngspice.run_points(arc_class["deck"], description, points, net, workers,
                                 run_root, cache, windows.output_identity(arc_class),
                                 widen=lambda p: windows.output_window(arc_class, p, 2.0),
                                 label=f"{label}_{arc_class['name']}", options=options)
    results, failures = {}, []
    for (mode, key), record in zip(requests, records):
        name = pads.mode_name(mode)
        if record["status"] != "ok":
            failures.append({"point": key, "mode": name, "message": record.get("message", ""),
                             "run": record.get("run")})
            continue
        results[(name, key)] = {q: record["measures"][q] * 1e9 for q in QUANTITIES.values()}
    return results, failures, count_runs(records)


def run_pincap(description, pvts, workers, run_root, cache, net, label="grid", options=None):
    spec = description["pincap"]
    points = [pincap_point(description, pvt) for pvt in pvts]
    records = ngspice.run_points(spec["deck"], description, points, net, workers,
                                 run_root, cache, windows.pincap_identity(spec),
                                 widen=lambda p: windows.pincap_window(p, spec["ramp_ns"], 2.0),
                                 label=f"{label}_pincap", options=options)
    results, failures = {}, []
    for pvt, record in zip(pvts, records):
        if record["status"] != "ok":
            failures.append({"point": pvt, "message": record.get("message", ""),
                             "run": record.get("run")})
            continue
        m = record["measures"]
        results[tuple(pvt)] = {"c_rise": m["c_rise"] * 1e12, "c_fall": m["c_fall"] * 1e12}
    return results, failures, count_runs(records)


def count_runs(records):
    """Transients ngspice ran for these records, and records read from the cache."""
    cached = sum(1 for r in records if r.get("cached"))
    return {"simulated": len(records) - cached, "cached": cached}


# SAMPLE

def requested_modes(description, modes_text):
    if modes_text:
        return pads.expand_modes(modes_text)
    return [pads.parse_mode(m) for c in description["arc_class"] for m in c["modes"]]


def sample(pad, modes_text, budget, workers=None, build="build", resimulate=False):
    from . import model as model_mod
    description = pads.load(pad)
    modes = requested_modes(description, modes_text)
    grid = grid_points(description)
    if budget is not None and budget < len(grid):
        raise SampleError(f"--budget {budget} is below the starting grid's {len(grid)} "
                          f"PVT points")
    workers = workers or ngspice.default_workers()
    net, substitutions = netlist.prepare(pad, Path(build) / "netlist")
    cache = ngspice.Cache(Path(build) / "cache")
    run_root = Path(build) / "runs" / pad
    release = None if resimulate else model_mod.release_or_none(pad, description)
    out = {"pad": pad, "netlist": str(net),
           "substitutions": [f"{n}/{i}: {r['model']} -> {r['replacement']}"
                             for n, i, r in substitutions],
           "provenance": model_mod.provenance_fields(description, net),
           "grid": description["grid"], "grid_points": [list(p) for p in grid],
           "budget": budget, "tables": [], "pincap": None,
           "transients": {"simulated": 0, "cached": 0, "release": 0}}
    failures = []

    for arc_class in description["arc_class"]:
        transitions = list(map(float, arc_class["transition_ns"]))
        loads = list(map(float, arc_class["load_pf"]))
        requests, groups = [], []
        for mode in pads.arc_modes(description, arc_class, modes):
            key = ngspice.table_key(arc_class["deck"], description, mode, net,
                                    windows.output_identity(arc_class))
            group = {"arc": arc_class["name"], "mode": pads.mode_name(mode), "key": key,
                     "transition_ns": transitions, "load_pf": loads, "runs": []}
            groups.append(group)
            reused = model_mod.release_runs(release, group, description["grid"])
            if reused is not None:
                group.update(source="release", runs=reused)
                out["transients"]["release"] += len(reused)
                continue
            group["source"] = "ngspice"
            requests += [(mode, k) for k in table_keys(grid, transitions, loads)]
        if requests:
            results, failed, counts = run_tables(description, arc_class, requests, workers,
                                                 run_root, cache, net)
            failures += [dict(f, arc=arc_class["name"]) for f in failed]
            for name in counts:
                out["transients"][name] += counts[name]
            for (name, (pvt, t, c)), measures in results.items():
                group = next(g for g in groups if g["mode"] == name)
                group["runs"].append({"pvt": list(pvt), "transition": t, "load": c,
                                      "measures": measures})
        out["tables"] += groups

    spec = description["pincap"]
    mode = pads.parse_mode(spec["mode"])
    key = ngspice.table_key(spec["deck"], description, mode, net, windows.pincap_identity(spec))
    pincap = {"pin": spec["pin"], "mode": pads.mode_name(mode), "key": key, "runs": []}
    reused = model_mod.release_pincap_runs(release, pincap, description["grid"])
    if reused is not None:
        pincap.update(source="release", runs=reused)
        out["transients"]["release"] += len(reused)
    else:
        caps, failed, counts = run_pincap(description, grid, workers, run_root, cache, net)
        failures += [dict(f, arc="pincap") for f in failed]
        for name in counts:
            out["transients"][name] += counts[name]
        pincap.update(source="ngspice",
                      runs=[{"pvt": list(k), "measures": v} for k, v in caps.items()])
    out["pincap"] = pincap
    out["failures"] = failures
    if release is not None and all(g["source"] == "release" for g in out["tables"] + [pincap]):
        # Nothing was simulated, so the values are still those of the committed ngspice.
        out["provenance"]["ngspice"] = release["provenance"].get("ngspice")
    path = Path(build) / "samples" / pad / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    return path, out
