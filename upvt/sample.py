import itertools
import json
import os
from pathlib import Path

import numpy as np

from . import corner as corner_mod, netlist, ngspice, pads, windows

QUANTITIES = {"cell_rise": "d_rise", "cell_fall": "d_fall",
              "rise_transition": "s_rise", "fall_transition": "s_fall"}


class SampleError(Exception):
    pass


def default_workers():
    return max(1, os.cpu_count() or 1)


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


def table_point(arc_class, mode, pvt, transition_ns, load_pf):
    vccd, vddio, temp = pvt
    point = {"deck": arc_class["deck"], "mode": pads.mode_name(mode), "vccd": vccd,
             "vddio": vddio, "temp": temp, "cload": load_pf * 1e-12,
             "tramp": windows.full_swing(transition_ns)}
    return windows.output_window(arc_class, point)


def table_keys(pvts, transitions, loads):
    return [(tuple(pvt), t, c) for pvt in pvts for t in transitions for c in loads]


def run_tables(description, arc_class, mode, keys, workers, run_root, cache, net,
               label="grid"):
    """Direct runs of one arc class and mode at (pvt, transition, load) keys:
    {key: measures in ns}, and the failures."""
    points = [table_point(arc_class, mode, pvt, t, c) for pvt, t, c in keys]
    records = ngspice.run_points(arc_class["deck"], description, mode, points, net, workers,
                                 run_root, cache,
                                 widen=lambda p: windows.output_window(arc_class, p, 2.0),
                                 label=label)
    results, failures = {}, []
    for key, record in zip(keys, records):
        if record["status"] != "ok":
            failures.append({"point": key, "message": record.get("message", ""),
                             "run": record.get("run")})
            continue
        results[key] = {name: record["measures"][name] * 1e9 for name in QUANTITIES.values()}
    return results, failures


def run_pincap(description, pvts, workers, run_root, cache, net):
    spec = description["pincap"]
    mode = pads.parse_mode(spec["mode"])
    points = []
    for vccd, vddio, temp in pvts:
        point = {"deck": spec["deck"], "mode": pads.mode_name(mode), "vccd": vccd,
                 "vddio": vddio, "temp": temp}
        points.append(windows.pincap_window(point, spec["ramp_ns"]))
    records = ngspice.run_points(spec["deck"], description, mode, points, net, workers,
                                 run_root, cache,
                                 widen=lambda p: windows.pincap_window(p, spec["ramp_ns"], 2.0))
    results, failures = {}, []
    for pvt, record in zip(pvts, records):
        if record["status"] != "ok":
            failures.append({"point": pvt, "message": record.get("message", ""),
                             "run": record.get("run")})
            continue
        m = record["measures"]
        results[tuple(pvt)] = {"c_rise": m["c_rise"] * 1e12, "c_fall": m["c_fall"] * 1e12}
    return results, failures


def sample(pad, modes_text, budget, workers=None, build="build"):
    description = pads.load(pad)
    modes = pads.expand_modes(modes_text) if modes_text else \
        [pads.parse_mode(m) for c in description["arc_class"] for m in c["modes"]]
    grid = grid_points(description)
    if budget is not None and budget < len(grid):
        raise SampleError(f"--budget {budget} is below the starting grid's {len(grid)} "
                          f"PVT points")
    workers = workers or default_workers()
    net, substitutions = netlist.prepare(pad, Path(build) / "netlist")
    cache = ngspice.Cache(Path(build) / "cache")
    run_root = Path(build) / "runs" / pad
    out = {"pad": pad, "netlist": str(net), "netlist_hash": netlist.file_hash(net),
           "substitutions": [f"{n}/{i}: {r['model']} -> {r['replacement']}"
                             for n, i, r in substitutions],
           "grid": description["grid"], "grid_points": [list(p) for p in grid],
           "budget": budget, "tables": [], "pincap": None,
           "transients": 0}
    failures = []
    for arc_class in description["arc_class"]:
        for mode in pads.arc_modes(description, arc_class, modes):
            keys = table_keys(grid, arc_class["transition_ns"], arc_class["load_pf"])
            results, failed = run_tables(description, arc_class, mode, keys, workers,
                                         run_root, cache, net)
            failures += [dict(f, arc=arc_class["name"], mode=pads.mode_name(mode))
                         for f in failed]
            out["transients"] += len(results) + len(failed)
            out["tables"].append({"arc": arc_class["name"], "mode": pads.mode_name(mode),
                                  "runs": [{"pvt": list(k[0]), "transition": k[1],
                                            "load": k[2], "measures": v}
                                           for k, v in results.items()]})
    caps, failed = run_pincap(description, grid, workers, run_root, cache, net)
    failures += [dict(f, arc="pincap") for f in failed]
    out["transients"] += len(caps) + len(failed)
    out["pincap"] = [{"pvt": list(k), "measures": v} for k, v in caps.items()]
    out["failures"] = failures
    path = Path(build) / "samples" / pad / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    return path, out
