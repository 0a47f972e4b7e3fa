import json
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, extract, identify, keys, model as model_mod, ngspice
from . import pads, windows

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def measures_of(arc_class):
    """Deck measure per Liberty quantity for an arc class, in table order."""
    return {q: arc_class["measures"][q] for q in QUANTITIES if q in arc_class["measures"]}


class SampleError(Exception):
    pass


# A held-out corner keeps this share of the finest lattice step from every lattice line.
CLEARANCE = 0.25


def holdout_corners(description, count, seed):
    """Corners the fit never sees: uniform draws over the box that keep clear of every line
    that identification could reach on every axis, so no round simulates them."""
    rng = np.random.default_rng(seed)
    box = description["box"]
    depth = identify.rules(description)["depth"]
    corners = []
    while len(corners) < count:
        point = tuple(round(float(rng.uniform(*map(float, box[a]))), 4)
                      for a in corner_mod.AXES)
        if identify.off_lattice(point, box, depth, CLEARANCE):
            corners.append(point)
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

def listed(description, arc_class, mode):
    return pads.mode_name(mode) in {pads.mode_name(pads.parse_mode(m)) for m in arc_class["modes"]}


def requested_modes(description, modes_text):
    """The modes to sample, each listed by some arc class, and the modes asked for that have
    input arcs only. Without modes_text, every described mode."""
    names = {}
    for arc_class in description["arc_class"]:
        for text in arc_class["modes"]:
            mode = pads.parse_mode(text)
            names.setdefault(pads.mode_name(mode), mode)
    if not modes_text:
        return list(names.values()), []
    kept, inputs_only = {}, []
    for mode in pads.expand_modes(modes_text):
        full = dict(pads.parse_mode(description["arc_class"][0]["modes"][0]), **mode)
        name = pads.mode_name(full)
        kinds = pads.edge_kinds(description, full)
        if name in names:
            kept.setdefault(name, names[name])
        elif {kinds["rise"], kinds["fall"]} == {"released"}:
            if not kinds.get("input"):
                raise pads.PadError(f"mode {name} has no arc of the pad")
            inputs_only.append(name)
        else:
            raise pads.PadError(f"mode {name} is not among the modes of any arc class in the "
                                f"pad description")
    return list(kept.values()), inputs_only


def error_floor():
    """The value below which a delay error counts against 2 ps rather than 5% of it, in ns."""
    from .check import BOUND_PCT, BOUND_PS
    return BOUND_PS / 1000.0 / (BOUND_PCT / 100.0)


def units_of(description, modes):
    """An identification unit per mode, with the arc classes that exist in it, and one per
    capacitance deck."""
    units, floor = [], error_floor()
    for mode in modes:
        arcs = {}
        for arc_class in description["arc_class"]:
            if not listed(description, arc_class, mode):
                continue
            index = pads.index_of(arc_class, mode)
            entries = [(t, c) for t in index["transition_ns"] for c in index["load_pf"] or [None]]
            arcs[arc_class["name"]] = {
                "entries": entries, "floor": floor,
                "quantities": list(pads.mode_measures(description, arc_class, mode))}
        units.append(identify.Unit(pads.mode_name(mode), arcs))
    units.append(identify.Unit("pincap", {"pincap": {
        "entries": [(None, None)], "floor": 0.0, "quantities": ["c_rise", "c_fall"]}}))
    pins = description["inputcap"]["pins"]
    units.append(identify.Unit("inputcap", {"inputcap": {
        "entries": [(None, None)], "floor": 0.0,
        "quantities": [f"{pin}:{edge}" for pin in pins for edge in ("c_rise", "c_fall")]}}))
    return units


def transient_keys(description, unit, mode):
    """The distinct transients that the unit's measured entries took. The arc classes of a
    deck share its transients, a split template takes several, and a SLOW=1 entry takes the
    SLOW=0 transients of the edges that SLOW does not act on."""
    if mode is None:
        return {(unit.name, p) for values in unit.values.values() for p, _, _ in values}
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    found = set()
    for (arc, _), values in unit.values.items():
        for pvt, t, c in values:
            for template, point in entry_points(description, arc_classes[arc], mode,
                                                (pvt, t, c)):
                found.add((template, json.dumps(point, sort_keys=True)))
    return found


def transient_count(description, unit, mode):
    return len(transient_keys(description, unit, mode))


def point_transients(description, names):
    """Transients of one direct corner with whole tables of the units named, a mode or a
    capacitance deck each."""
    pvt = tuple(float(description["nominal"][a]) for a in corner_mod.AXES)
    found = set()
    for name in names:
        if name in ("pincap", "inputcap"):
            found.add((name, pvt))
            continue
        mode = pads.parse_mode(name)
        for arc_class in description["arc_class"]:
            if not listed(description, arc_class, mode):
                continue
            index = pads.index_of(arc_class, mode)
            for t in index["transition_ns"]:
                for c in index["load_pf"] or [None]:
                    for template, point in entry_points(description, arc_class, mode,
                                                        (pvt, t, c)):
                        found.add((template, json.dumps(point, sort_keys=True)))
    return len(found)


class Simulator:
    """Runs identification's requests: committed values where the committed model holds
    them under the same table key and index, ngspice for the rest."""

    def __init__(self, description, modes, net, workers, run_root, cache, release):
        self.description, self.net, self.workers = description, net, workers
        self.run_root, self.cache = run_root, cache
        self.modes = {pads.mode_name(m): m for m in modes}
        self.counts = {"simulated": 0, "cached": 0, "release": 0}
        self.keys = table_keys_of(description, modes, net)
        self.committed = model_mod.committed_values(release, description, self.keys)

    def __call__(self, requests):
        found, failures = {}, []
        for arc_class in self.description["arc_class"]:
            runs = []
            for name, arcs in requests.items():
                wanted = arcs.get(arc_class["name"])
                if not wanted or name not in self.modes:
                    continue
                held = self.committed.get((arc_class["name"], name), {})
                for key in sorted(wanted, key=repr):
                    if key in held:
                        for quantity, value in held[key].items():
                            found.setdefault(name, {}).setdefault(
                                (arc_class["name"], quantity), {})[key] = value
                        self.counts["release"] += 1
                    else:
                        runs.append((self.modes[name], key))
            if not runs:
                continue
            results, failed, counts = run_tables(self.description, arc_class, runs,
                                                 self.workers, self.run_root, self.cache,
                                                 self.net)
            failures += [dict(f, arc=arc_class["name"]) for f in failed]
            for count in ("simulated", "cached"):
                self.counts[count] += counts[count]
            measures = {pads.mode_name(m): pads.mode_measures(self.description, arc_class, m)
                        for m in self.modes.values()}
            for (name, key), values in results.items():
                for quantity, measure in measures[name].items():
                    found.setdefault(name, {}).setdefault(
                        (arc_class["name"], quantity), {})[key] = values[measure]
        for name in ("pincap", "inputcap"):
            if name in requests:
                failures += self.capacitance(name, requests[name][name], found)
        if failures:
            first = failures[0]
            raise SampleError(f"{len(failures)} failed points; a round with a failed point "
                              f"is not measured: first {first.get('arc')} "
                              f"{first.get('mode', '')} at {first['point']}: "
                              f"{first['message']} ({first.get('run')})")
        return found

    def capacitance(self, name, wanted, found):
        pvts = sorted({pvt for pvt, _, _ in wanted})
        held = self.committed.get((name, name), {})
        todo = []
        for pvt in pvts:
            if (pvt, None, None) in held:
                for quantity, value in held[(pvt, None, None)].items():
                    found.setdefault(name, {}).setdefault((name, quantity), {})[
                        (pvt, None, None)] = value
                self.counts["release"] += 1
            else:
                todo.append(pvt)
        if not todo:
            return []
        run = run_pincap if name == "pincap" else run_inputcap
        caps, failed, counts = run(self.description, todo, self.workers, self.run_root,
                                   self.cache, self.net)
        for count in ("simulated", "cached"):
            self.counts[count] += counts[count]
        for pvt, values in caps.items():
            flat = values if name == "pincap" else \
                {f"{pin}:{edge}": v for pin, edges in values.items() for edge, v in edges.items()}
            for quantity, value in flat.items():
                found.setdefault(name, {}).setdefault((name, quantity), {})[
                    (pvt, None, None)] = value
        return [dict(f, arc=name) for f in failed]


def table_keys_of(description, modes, net):
    """The table key of every arc class in every mode sampled, and of the capacitance
    decks: {(arc, mode name): key}."""
    found = {}
    for arc_class in description["arc_class"]:
        for mode in (m for m in modes if listed(description, arc_class, m)):
            template = pads.template_for(description, arc_class, mode)
            found[(arc_class["name"], pads.mode_name(mode))] = keys.table_key(
                template, description, mode, net, windows.identity(description, template)(mode))
    for name, identity in (("pincap", windows.pincap_identity),
                           ("inputcap", windows.inputcap_identity)):
        spec = description[name]
        found[(name, name)] = keys.table_key(spec["deck"], description,
                                             pads.parse_mode(spec["mode"]), net, identity(spec))
    return found


def sample(pad, modes_text, budget, workers=None, build="build", resimulate=False):
    description = pads.load(pad)
    rules = identify.rules(description)
    try:
        identify.check_budget(budget, description["box"], rules)
    except identify.IdentifyError as error:
        raise SampleError(str(error))
    modes, inputs_only = requested_modes(description, modes_text)
    if inputs_only:
        print(f"upvt sample: {', '.join(inputs_only)} "
              f"{'has' if len(inputs_only) == 1 else 'have'} input arcs only, and the input "
              f"path is not built (upvt:arcs:pad_in in signoff/pending); sampling the other "
              f"modes")
    if not modes:
        raise SampleError("no mode asked for has an arc that upvt builds")
    workers = workers or ngspice.default_workers()
    net = netlist_of_record(pad, build, description)
    cache = ngspice.Cache(Path(build) / "cache")
    run_root = Path(build) / "runs" / pad
    release = None if resimulate else model_mod.release_or_none(pad, description, net)
    units = units_of(description, modes)
    simulate = Simulator(description, modes, net, workers, run_root, cache, release)
    try:
        used = identify.identify(units, description["box"], rules, budget, simulate,
                                 told=round_line(simulate))
    except identify.IdentifyError as error:
        raise SampleError(str(error))

    by_name = {pads.mode_name(m): m for m in modes}
    out = {"pad": pad, "netlist": str(net),
           "provenance": model_mod.provenance_fields(description, net),
           "identification": rules, "budget": budget, "points_used": len(used),
           "units": [], "transients": simulate.counts}
    taken = set()
    for unit in units:
        taken |= transient_keys(description, unit, by_name.get(unit.name))
    out["transients_used"] = len(taken)
    for unit in units:
        mode = by_name.get(unit.name)
        record = {"name": unit.name, "lines": identify.final_lines(unit),
                  "stopped": unit.stopped, "next_points": unit.next_points,
                  "rounds": unit.rounds, "subgrid": subgrid_record(unit),
                  "points": len({p for v in unit.values.values() for p, _, _ in v}),
                  "transients": transient_count(description, unit, mode), "arcs": {}}
        for arc, spec in unit.arcs.items():
            quantities = spec["quantities"]
            entries = {}
            for quantity in quantities:
                for key, value in unit.values[(arc, quantity)].items():
                    entries.setdefault(key, {})[quantity] = value
            record["arcs"][arc] = {
                "key": simulate.keys[(arc, unit.name if mode is not None else arc)],
                "transition_ns": sorted({t for t, _ in spec["entries"] if t is not None}),
                "load_pf": sorted({c for _, c in spec["entries"] if c is not None}),
                "runs": [{"pvt": list(p), "transition": t, "load": c, "measures": v}
                         for (p, t, c), v in sorted(entries.items(), key=repr)]}
        out["units"].append(record)
    path = Path(build) / "samples" / pad / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    return path, out, units


def round_line(simulate):
    """Prints each measured round as it ends, since a sample runs for hours."""
    def told(unit, record):
        at = record["worst_at"]
        counts = simulate.counts
        print(f"upvt sample: {unit.name} round {record['round']}: {record['points']} "
              f"intermediate points, worst {record['worst_pct']:.2f}% "
              f"({at.get('arc')} {at.get('quantity')} at {at.get('pvt')}); "
              f"{counts['simulated']} transients simulated so far", flush=True)
    return told


def subgrid_record(unit):
    """The loads a unit's grid points off its anchors simulate, the anchors and the rounds
    that chose them; None without a sub-grid."""
    if unit.subgrid is None:
        return None
    return {"loads": list(unit.subgrid), "anchors": [list(p) for p in sorted(unit.corners)],
            "rounds": unit.subgrid_rounds}


def netlist_of_record(pad, build, description):
    """The netlist of record, extracted first where it is missing."""
    if description.get("netlist", "plain") == "extracted" and \
            not extract.extracted_path(pad, build).is_file():
        print(f"upvt sample: no extracted netlist at {extract.extracted_path(pad, build)}; "
              f"running upvt extract")
        extract.extract(pad, build)
    return extract.of_record(pad, build, description)
