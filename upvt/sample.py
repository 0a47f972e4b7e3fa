import itertools
import json
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, extract, ngspice, pads, windows

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def measures_of(arc_class):
    """Deck measure per Liberty quantity for an arc class, in table order."""
    return {q: arc_class["measures"][q] for q in QUANTITIES if q in arc_class["measures"]}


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

def table_point(description, arc_class, mode, pvt, transition_ns, load_pf):
    vccd, vddio, temp = pvt
    tramp = windows.full_swing(transition_ns, decks.slew_band(description))
    point = {"deck": arc_class["deck"], "mode": pads.mode_name(mode), "vccd": vccd,
             "vddio": vddio, "temp": temp, "tramp": tramp}
    if arc_class["deck"] == "disable":
        return windows.disable_window(point)
    point["cload"] = load_pf * 1e-12
    return windows.output_window(description, point)


def widen(description, point):
    if point["deck"] in ("disable", "disable_one"):
        return windows.disable_window(point, 2.0)
    if point["deck"] == "output_pulled":
        return windows.split_window(description, point, 2.0)
    return windows.output_window(description, point, 2.0)


def entry_points(description, arc_class, mode, key, collapse=True):
    """The transients of one table entry as (template, point). A split template runs one
    transient per edge kind of the output deck, or per side of a disable. With collapse, a
    transient that times only edges of a kind SLOW does not act on runs at SLOW=0."""
    template = pads.template_for(description, arc_class, mode)
    point = table_point(description, arc_class, mode, *key)
    kinds = pads.edge_kinds(description, mode)
    edges = pads.measured_edges(description, arc_class, mode)
    if template == arc_class["deck"]:
        points = [(template, point, {kinds[e] for e in edges})]
    elif template == "output_pulled":
        points = []
        for kind in sorted({kinds[e] for e in edges}):
            flags = {e: int(e in edges and kinds[e] == kind) for e in ("rise", "fall")}
            own = {k: v for k, v in point.items() if k != "half"}
            points.append((template, windows.split_window(
                description, dict(own, deck=template, kind=kind, **flags)), {kind}))
    else:
        by_out = int(arc_class.get("trigger", "OE_N") == "OUT")
        points = [(template, dict(point, deck=template, high=int(e == "rise"),
                                  low=int(e == "fall"), by_out=by_out), {kinds[e]})
                  for e in edges]
    free = set(description.get("slow_free", []))
    if not collapse or mode.get("slow") != "1":
        return [(t, p) for t, p, _ in points]
    # The SLOW=0 entry has the same transients in the same order, windows included.
    fast = entry_points(description, arc_class, dict(mode, slow="0"), key)
    return [fast[n] if timed <= free else (t, p) for n, (t, p, timed) in enumerate(points)]


def pincap_point(description, pvt):
    spec = description["pincap"]
    vccd, vddio, temp = pvt
    point = {"deck": spec["deck"], "mode": pads.mode_name(pads.parse_mode(spec["mode"])),
             "vccd": vccd, "vddio": vddio, "temp": temp}
    return windows.pincap_window(point, spec["ramp_ns"])


def table_keys(pvts, transitions, loads):
    """Table entries as (pvt, transition, load); a table without a load index has None."""
    return [(tuple(pvt), t, c) for pvt in pvts for t in transitions for c in (loads or [None])]


def run_tables(description, arc_class, requests, workers, run_root, cache, net,
               label="grid", options=None, collapse=True):
    """Direct runs of one arc class at (mode, (pvt, transition, load)) requests, every mode
    of a template in the same ngspice processes: {request: measures in ns}, and the
    failures. Without collapse every transient runs at its own SLOW level."""
    by_template, owners = {}, []
    for mode, key in requests:
        parts = entry_points(description, arc_class, mode, key, collapse)
        owners.append(parts)
        for template, point in parts:
            by_template.setdefault(template, []).append(point)
    records, counts = {}, {"simulated": 0, "cached": 0}
    for template, points in by_template.items():
        done = ngspice.run_points(template, description, points, net, workers, run_root,
                                  cache, windows.identity(description, template),
                                  widen=lambda p: widen(description, p),
                                  label=f"{label}_{arc_class['name']}", options=options)
        for point, record in zip(points, done):
            records[id(point)] = record
        for name, value in count_runs(done).items():
            counts[name] += value
    results, failures = {}, []
    for (mode, key), parts in zip(requests, owners):
        name = pads.mode_name(mode)
        found, failed = {}, None
        for _, point in parts:
            record = records[id(point)]
            if record["status"] != "ok":
                failed = record
                break
            found.update(record["measures"])
        if failed is not None:
            failures.append({"point": key, "mode": name, "message": failed.get("message", ""),
                             "run": failed.get("run")})
            continue
        measures = pads.mode_measures(description, arc_class, mode)
        results[(name, key)] = {m: found[m] * 1e9 for m in measures.values()}
    return results, failures, counts


def run_capacitances(description, name, pvts, workers, run_root, cache, net, label, options,
                     point, identity, widen, values):
    """A capacitance deck at PVT points: {pvt: values(measures)}, and the failures."""
    spec = description[name]
    records = ngspice.run_points(spec["deck"], description,
                                 [point(description, pvt) for pvt in pvts], net, workers,
                                 run_root, cache, identity, widen=widen,
                                 label=f"{label}_{name}", options=options)
    results, failures = {}, []
    for pvt, record in zip(pvts, records):
        if record["status"] != "ok":
            failures.append({"point": pvt, "message": record.get("message", ""),
                             "run": record.get("run")})
            continue
        results[tuple(pvt)] = values(record["measures"])
    return results, failures, count_runs(records)


def run_pincap(description, pvts, workers, run_root, cache, net, label="grid", options=None):
    """PAD capacitance at PVT points: {pvt: {"c_rise", "c_fall"} in pF}."""
    spec = description["pincap"]
    return run_capacitances(
        description, "pincap", pvts, workers, run_root, cache, net, label, options,
        pincap_point, windows.pincap_identity(spec),
        lambda p: windows.pincap_window(p, spec["ramp_ns"], 2.0),
        lambda m: {"c_rise": m["c_rise"] * 1e12, "c_fall": m["c_fall"] * 1e12})


def inputcap_point(description, pvt):
    from .decks import INPUT_TAGS, mode_tag
    spec = description["inputcap"]
    unknown = [pin for pin in spec["pins"] if mode_tag(pin) not in INPUT_TAGS]
    if unknown:
        raise pads.PadError(f"the input capacitance deck does not ramp {', '.join(unknown)}")
    vccd, vddio, temp = pvt
    point = {"deck": spec["deck"], "mode": pads.mode_name(pads.parse_mode(spec["mode"])),
             "vccd": vccd, "vddio": vddio, "temp": temp}
    return windows.inputcap_window(point, spec["ramp_ns"])


def run_inputcap(description, pvts, workers, run_root, cache, net, label="grid", options=None):
    """Input pin capacitances at PVT points: {pvt: {pin: {"c_rise", "c_fall"} in pF}}."""
    from .decks import mode_tag
    spec = description["inputcap"]
    return run_capacitances(
        description, "inputcap", pvts, workers, run_root, cache, net, label, options,
        inputcap_point, windows.inputcap_identity(spec),
        lambda p: windows.inputcap_window(p, spec["ramp_ns"], 2.0),
        lambda m: {pin: {edge: m[f"c_{mode_tag(pin)}_{edge[2:]}"] * 1e12
                         for edge in ("c_rise", "c_fall")} for pin in spec["pins"]})


def count_runs(records):
    """Transients ngspice ran for these records, and records read from the cache."""
    cached = sum(1 for r in records if r.get("cached"))
    return {"simulated": len(records) - cached, "cached": cached}


# SAMPLE

def requested_modes(description, modes_text):
    if modes_text:
        return pads.expand_modes(modes_text)
    modes = {}
    for arc_class in description["arc_class"]:
        for text in arc_class["modes"]:
            mode = pads.parse_mode(text)
            modes.setdefault(pads.mode_name(mode), mode)
    return list(modes.values())


def sample(pad, modes_text, budget, workers=None, build="build", resimulate=False):
    from . import model as model_mod
    description = pads.load(pad)
    modes = requested_modes(description, modes_text)
    grid = grid_points(description)
    if budget is not None and budget < len(grid):
        raise SampleError(f"--budget {budget} is below the starting grid's {len(grid)} "
                          f"PVT points")
    workers = workers or ngspice.default_workers()
    net = extract.of_record(pad, build, description)
    cache = ngspice.Cache(Path(build) / "cache")
    run_root = Path(build) / "runs" / pad
    release = None if resimulate else model_mod.release_or_none(pad, description, net)
    out = {"pad": pad, "netlist": str(net),
           "provenance": model_mod.provenance_fields(description, net),
           "grid": description["grid"], "grid_points": [list(p) for p in grid],
           "budget": budget, "tables": [], "pincap": None,
           "transients": {"simulated": 0, "cached": 0, "release": 0}}
    failures = []

    for arc_class in description["arc_class"]:
        requests, groups = [], []
        for mode in pads.arc_modes(description, arc_class, modes):
            index = pads.index_of(arc_class, mode)
            transitions, loads = index["transition_ns"], index["load_pf"]
            template = pads.template_for(description, arc_class, mode)
            key = ngspice.table_key(template, description, mode, net,
                                    windows.identity(description, template)(mode))
            group = {"arc": arc_class["name"], "mode": pads.mode_name(mode), "key": key,
                     "transition_ns": transitions, "load_pf": loads, "runs": []}
            groups.append(group)
            reused = model_mod.release_runs(release, group, description["grid"], arc_class,
                                            description)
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

    # CAPACITANCES
    def capacitance(name, identity, group, reuse, run):
        spec = description[name]
        mode = pads.parse_mode(spec["mode"])
        group.update(mode=pads.mode_name(mode), runs=[],
                     key=ngspice.table_key(spec["deck"], description, mode, net, identity))
        reused = reuse(release, group, description["grid"])
        if reused is not None:
            group.update(source="release", runs=reused)
            out["transients"]["release"] += len(reused)
            return group
        caps, failed, counts = run(description, grid, workers, run_root, cache, net)
        failures.extend(dict(f, arc=name) for f in failed)
        for count in counts:
            out["transients"][count] += counts[count]
        group.update(source="ngspice",
                     runs=[{"pvt": list(k), "measures": v} for k, v in caps.items()])
        return group

    pincap = capacitance("pincap", windows.pincap_identity(description["pincap"]),
                         {"pin": description["pincap"]["pin"]},
                         model_mod.release_pincap_runs, run_pincap)
    inputcap = capacitance("inputcap", windows.inputcap_identity(description["inputcap"]),
                           {"pins": description["inputcap"]["pins"]},
                           model_mod.release_inputcap_runs, run_inputcap)
    out["pincap"] = pincap
    out["inputcap"] = inputcap
    out["failures"] = failures
    groups = out["tables"] + [pincap, inputcap]
    if release is not None and all(g["source"] == "release" for g in groups):
        # Nothing was simulated, so the values are still those of the committed ngspice.
        out["provenance"]["ngspice"] = release["provenance"].get("ngspice")
    path = Path(build) / "samples" / pad / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    return path, out
