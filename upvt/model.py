import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, extract, grid as grid_mod, identify, keys, kit
from . import netlist, ngspice, pads, paths, subgrid as subgrid_mod, windows
from .families import FAMILIES, combine
from .surrogate import Multilinear, choose_domain, from_domain, to_domain

DIGITS = 6
FORMAT = 4


class ModelError(Exception):
    pass


STALE = "stale model: rerun upvt sample and upvt fit"


def model_path(pad, process, name="cnd", build="build"):
    return Path(build) / "model" / f"{pad}.{process}.{name}.json"


def release_path(pad, process, name="cnd"):
    return paths.project_root() / "models" / f"{pad}.{process}.{name}.json"


def summary_path(pad, process, name="cnd"):
    return release_path(pad, process, name).with_suffix(".check.json")


def rounded(values):
    return np.vectorize(lambda v: float(f"{v:.{DIGITS}g}"))(np.asarray(values, dtype=float))


# PROVENANCE

def provenance_fields(description, net, version=True):
    """What every table of a pad shares: deck templates, options, thresholds, netlist, model
    files and identification's inputs. The netlist is recorded by its kind, the key of what
    it is made from, and its text, which sample, fit and the proof compare but predict does
    not. Without a netlist the text is left out."""
    return {
        "decks": decks.template_hashes(description),
        "options": decks.OPTIONS,
        "thresholds": decks.threshold_fields(description),
        "parser": keys.PARSER_VERSION,
        "window_rule": keys.WINDOW_RULE,
        "netlist": netlist.body_hash(net) if net is not None else None,
        "netlist_kind": description.get("netlist", "plain"),
        "netlist_inputs": keys.inputs_key(description),
        "models": keys.models_hash(str(kit.model_lib())),
        "identification": identify.rules(description),
        "ngspice": ngspice.ngspice_version() if version else None,
    }


# Fields the provenance key leaves out. The proof's re-simulation judges a change of ngspice,
# or of Magic where it moves the reduced netlist's text while its inputs stay. The table keys
# hash the rendered decks, which predict does not render; the proof and sample compare them.
UNKEYED = ("key", "ngspice", "netlist", "tables", "pincap", "inputcap")

# Description fields that no deck reads: the sign-off file, the modes CI runs, the Liberty
# pin supplies and the arc classes' mode lists, whose modes the model holds or not.
UNSIMULATED = ("signoff", "ci_modes", "pin_supplies", "arc_class")


def provenance_key(provenance):
    """Hash of every provenance field but those UNKEYED."""
    fields = {k: v for k, v in provenance.items() if k not in UNKEYED}
    return hashlib.sha256(canonical(fields).encode()).hexdigest()


def held_modes(held):
    return sorted({name.partition(":")[2] for name in held})


def description_fields(description, held):
    """The pad description as the decks read it for the tables held ("ARC:MODE"): every
    field but those no deck reads, and each held arc class without its mode lists."""
    fields = {k: v for k, v in description.items() if k not in UNSIMULATED}
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    fields["arc_class"] = {}
    for name in sorted(held):
        arc, _, mode = name.partition(":")
        if arc not in arc_classes:
            raise ModelError(f"the model holds {name}, and {arc} is no arc class of "
                             f"{description['pad']}")
        arc_class = arc_classes[arc]
        listed = {pads.mode_name(pads.parse_mode(m)) for m in arc_class["modes"]}
        if mode not in listed:
            raise ModelError(f"the model holds {name}, and the pad description no longer "
                             f"lists {mode} for {arc}")
        fields["arc_class"][arc] = {k: v for k, v in arc_class.items()
                                    if k not in ("modes", "index")}
    return fields


def table_index(description, held):
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    index = {}
    for name in sorted(held):
        arc, _, mode = name.partition(":")
        index[name] = dict(pads.index_of(arc_classes[arc], mode),
                           measures=pads.mode_measures(description, arc_classes[arc], mode))
    return index


def rendered_keys(description, held, net):
    """The table keys of the tables held and of the capacitance decks, from the rendered
    decks, as sample and the cache key them."""
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    tables = {}
    for name in sorted(held):
        arc, _, mode_text = name.partition(":")
        mode = pads.parse_mode(mode_text)
        template = pads.template_for(description, arc_classes[arc], mode)
        tables[name] = keys.table_key(template, description, mode, net,
                                      windows.identity(description, template)(mode))
    spec, inputs = description["pincap"], description["inputcap"]
    return {
        "tables": tables,
        "pincap": keys.table_key(spec["deck"], description, pads.parse_mode(spec["mode"]),
                                 net, windows.pincap_identity(spec)),
        "inputcap": keys.table_key(inputs["deck"], description,
                                   pads.parse_mode(inputs["mode"]), net,
                                   windows.inputcap_identity(inputs)),
    }


def current_provenance(description, net, held, version=True, rendered=True):
    """The provenance the checkout gives for the tables held. Without rendered, the table
    keys are left out, and a key of inputs alone is what predict compares."""
    fields = provenance_fields(description, net, version)
    fields.update(description=description_fields(description, held),
                  index=table_index(description, held),
                  inputcap_pins=list(description["inputcap"]["pins"]),
                  box={a: list(map(float, description["box"][a])) for a in corner_mod.AXES})
    if rendered:
        fields.update(rendered_keys(description, held, net))
    fields["key"] = provenance_key(fields)
    return fields


def stale_fields(committed, current):
    return sorted(k for k in set(committed) | set(current)
                  if k not in UNKEYED and committed.get(k) != current.get(k))


# DIGEST

def canonical(data):
    return json.dumps(data, sort_keys=True, separators=(",", ":"))


def digest(model):
    """Hash of everything in a model file but the digest itself."""
    values = {k: v for k, v in model.items() if k not in ("digest", "path")}
    return hashlib.sha256(canonical(values).encode()).hexdigest()


# SAMPLES TO GRID ARRAYS

def json_object(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{what} {path} is not readable JSON: {error}")
    if not isinstance(data, dict):
        raise ModelError(f"{what} {path} is not a JSON object")
    return data


def grid_index(lines, pvt):
    """Index of a grid point on a unit's lines, which must hold it."""
    return tuple(list(lines[a]).index(v) for a, v in zip(corner_mod.AXES, pvt))


def on_grid(lines, pvt):
    return grid_mod.on_grid(lines, pvt)


def load_samples(pad, build="build"):
    path = Path(build) / "samples" / pad / "points.json"
    if not path.is_file():
        raise ModelError(f"no samples at {path}; run upvt sample first")
    data = json_object(path, "samples at")
    missing = [k for k in ("units", "provenance", "identification") if k not in data]
    if missing:
        raise ModelError(f"samples at {path} lack {', '.join(missing)}; run upvt sample again")
    return data


def thinned(subgrid, loads):
    return bool(subgrid) and not subgrid_mod.whole(loads)


def completed_runs(runs, lines, transitions, loads, quantities, subgrid):
    """Runs with a whole table at every grid point, the entries that the sub-grid left out
    rebuilt from the anchors. Each value is taken at the model's digits first, so that a
    fit from the committed model rebuilds the same values."""
    if not thinned(subgrid, loads):
        return runs
    kept = [c for c in loads if c in subgrid["loads"]]
    corners = {tuple(p) for p in subgrid["anchors"]}
    held = {}
    for run in runs:
        pvt = tuple(run["pvt"])
        if on_grid(lines, pvt):
            held[(pvt, run["transition"], run["load"])] = {
                q: float(f"{v:.{DIGITS}g}") for q, v in run["measures"].items()}

    def table(pvt, quantity):
        try:
            return [[held[(pvt, t, c)][quantity] for c in loads] for t in transitions]
        except KeyError:
            raise ModelError(f"the anchor at {pvt} lacks a whole table of {quantity}")

    out = list(runs)
    rebuilt = {}
    for quantity in quantities:
        try:
            anchored = subgrid_mod.Anchored({p: table(p, quantity) for p in corners},
                                            transitions, loads)
            for pvt in grid_mod.points(lines):
                if pvt in corners:
                    continue
                entries = {(t, c): held[(pvt, t, c)][quantity] for t in transitions
                           for c in kept if (pvt, t, c) in held}
                values = subgrid_mod.reconstruct(anchored, pvt, kept, entries)
                for i, t in enumerate(transitions):
                    for j, c in enumerate(loads):
                        if (pvt, t, c) not in held:
                            rebuilt.setdefault((pvt, t, c), {})[quantity] = float(values[i, j])
        except subgrid_mod.SubgridError as error:
            raise ModelError(f"{quantity}: {error}")
    for (pvt, t, c), measures in sorted(rebuilt.items(), key=repr):
        out.append({"pvt": list(pvt), "transition": t, "load": c, "measures": measures})
    return out


def grid_array(runs, lines, transitions, loads, quantity):
    """Grid values of one quantity on a unit's lines, shaped PVT by transition by load, PVT
    by transition for a table without a load index, or PVT alone for a capacitance. Runs
    off the lines are intermediate points and are returned as rows of their own."""
    trailing = ((len(transitions),) if transitions else ()) + ((len(loads),) if loads else ())
    values = grid_mod.empty(lines, trailing)
    rows = []
    for run in runs:
        pvt = tuple(run["pvt"])
        if quantity not in run["measures"]:
            raise ModelError(f"a run at {pvt} lacks {quantity}")
        if not on_grid(lines, pvt):
            rows.append(list(pvt) + [run["transition"], run["load"],
                                     float(f"{run['measures'][quantity]:.{DIGITS}g}")])
            continue
        index = ()
        if transitions:
            index += (transitions.index(run["transition"]),)
        if loads:
            index += (loads.index(run["load"]),)
        grid_mod.put(lines, values, pvt, index, run["measures"][quantity])
    if grid_mod.missing(lines, values):
        raise ModelError(f"{grid_mod.missing(lines, values)} grid entries of {quantity} were "
                         f"not simulated")
    return values, rows


# FIT

def fit(pad, name="cnd", build="build", release=False, from_release=False, write_files=True,
        data=None, say=print):
    """Fit a model family and write it; without write_files, return the model instead.
    The grid values come from the samples, the committed model, or data as given."""
    if name not in FAMILIES:
        raise ModelError(f"model {name!r} is not one of {', '.join(FAMILIES)}")
    if release and name != "cnd":
        raise ModelError("only the cnd model is released")
    description = pads.load(pad)
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    if data is None and from_release:
        data = samples_from_model(load_release(pad, description), description)
    elif data is None:
        data = load_samples(pad, build)
        net = extract.of_record(pad, build, description)
        if data["provenance"]["netlist"] != netlist.body_hash(net):
            raise ModelError(f"the netlist of record {net} changed since the sample; sample "
                             f"again")
    units = {u["name"]: u for u in data["units"]}
    for name_needed in ("pincap", "inputcap"):
        if name_needed not in units:
            raise ModelError(f"the sample has no {name_needed} unit")
    modes = [u for u in data["units"] if u["name"] not in ("pincap", "inputcap")]
    if not modes:
        raise ModelError("the sample holds no mode")

    # GRID VALUES PER MODE
    keys_held, own = {}, {}
    for unit in modes:
        lines = grid_mod.normal(unit["lines"])
        for arc, group in unit["arcs"].items():
            if arc not in arc_classes:
                raise ModelError(f"sample table {arc} is no arc class of {pad}")
            transitions = list(map(float, group["transition_ns"]))
            loads = list(map(float, group["load_pf"]))
            keys_held[f"{arc}:{unit['name']}"] = group["key"]
            quantities = list(pads.mode_measures(description, arc_classes[arc], unit["name"]))
            runs = completed_runs(group["runs"], lines, transitions, loads, quantities,
                                  unit.get("subgrid"))
            for quantity in quantities:
                values, rows = grid_array(runs, lines, transitions, loads, quantity)
                own.setdefault((arc, quantity), {})[unit["name"]] = \
                    (lines, transitions, loads, grid_mod.apply(lines, values, rounded), rows)

    # MODEL FAMILY
    # cnd keeps every mode's own grid and domain. bb and lin pool the modes at the points
    # that every pooled mode's grid holds, on the union of their index points, each mode's
    # table read through its own index, in one domain: the logarithm only where every
    # mode's own choice is the logarithm.
    common = grid_mod.common_lines([grid_mod.normal(u["lines"]) for u in modes])
    grids = {}
    tables = []
    for (arc, quantity), by_mode in own.items():
        if name == "cnd":
            fitted = {}
            for mode, (lines, transitions, loads, values, rows) in by_mode.items():
                domain = identify.domain_of(lines, values)
                fitted[mode] = (lines, domain, values)
        else:
            if any(len(common[a]) < 2 for a in corner_mod.AXES):
                raise ModelError(f"the modes of {arc} share fewer than two lines on some axis, "
                                 f"so {name} cannot pool them")
            shared = {mode: grid_mod.on_lines(lines, values, common)
                      for mode, (lines, _, _, values, _) in by_mode.items()}
            axes = [common[a] for a in corner_mod.AXES]
            domains = [choose_domain(axes, v)[0] for v in shared.values()]
            domain = "log" if all(d == "log" for d in domains) else "plain"
            union_t = sorted({x for _, t, _, _, _ in by_mode.values() for x in t})
            union_l = sorted({x for _, _, c, _, _ in by_mode.values() for x in c})
            pooled = combine(name, {mode: resample(shared[mode], *by_mode[mode][1:3], union_t,
                                                   union_l, domain)
                                    for mode in by_mode}, domain)
            fitted = {mode: (common, domain,
                             restrict(pooled[mode], union_t, union_l, *by_mode[mode][1:3]))
                      for mode in by_mode}
        for mode, (lines, domain, values) in fitted.items():
            _, transitions, loads, _, rows = by_mode[mode]
            grids[mode] = lines
            tables.append({"arc": arc, "mode": mode, "quantity": quantity,
                           "transition_ns": list(transitions), "load_pf": list(loads),
                           "domain": domain,
                           "values": grid_mod.listed(lines, grid_mod.apply(lines, values, rounded)),
                           "intermediate": rows if name == "cnd" else []})

    # CAPACITANCES
    caps = {}
    for unit_name in ("pincap", "inputcap"):
        unit = units[unit_name]
        lines = grid_mod.normal(unit["lines"])
        grids[unit_name] = lines
        runs = unit["arcs"][unit_name]["runs"]
        caps[unit_name] = {}
        for quantity in sorted({q for r in runs for q in r["measures"]}):
            values, rows = grid_array(runs, lines, [], [], quantity)
            caps[unit_name][quantity] = (
                grid_mod.listed(lines, grid_mod.apply(lines, values, rounded)), rows)
    spec, inputs = description["pincap"], description["inputcap"]
    pincap = {"pin": spec["pin"], "mode": pads.mode_name(pads.parse_mode(spec["mode"])),
              "intermediate": {}}
    for quantity in ("c_rise", "c_fall"):
        if quantity not in caps["pincap"]:
            raise ModelError(f"the pincap unit has no {quantity}")
        pincap[quantity], pincap["intermediate"][quantity] = caps["pincap"][quantity]
    inputcap = {"mode": pads.mode_name(pads.parse_mode(inputs["mode"])), "pins": {},
                "intermediate": {}}
    for pin in inputs["pins"]:
        inputcap["pins"][pin] = {}
        for edge in ("c_rise", "c_fall"):
            quantity = f"{pin}:{edge}"
            if quantity not in caps["inputcap"]:
                raise ModelError(f"the inputcap unit has no {quantity}")
            inputcap["pins"][pin][edge], inputcap["intermediate"][quantity] = \
                caps["inputcap"][quantity]

    provenance = dict(data["provenance"])
    held = sorted(keys_held)
    provenance.update(tables=keys_held, pincap=units["pincap"]["arcs"]["pincap"]["key"],
                      inputcap=units["inputcap"]["arcs"]["inputcap"]["key"],
                      inputcap_pins=list(inputs["pins"]),
                      description=description_fields(description, held),
                      index=table_index(description, held),
                      box={a: list(map(float, description["box"][a])) for a in corner_mod.AXES})
    if provenance.get("identification") != data["identification"]:
        raise ModelError("the sample's identification rules differ from its provenance")
    provenance["key"] = provenance_key(provenance)

    identification = {u["name"]: {k: u[k] for k in ("stopped", "next_points", "rounds",
                                                   "points", "transients")}
                      for u in data["units"]}
    for unit in data["units"]:
        if unit.get("subgrid"):
            identification[unit["name"]]["subgrid"] = unit["subgrid"]
    command = f"upvt fit --pad {pad} --model {name}" + (" --release" if release else "") + \
        (" --from-release" if from_release else "")
    model = {
        "generator": f"generated by '{command}' from ngspice runs; grid values at {DIGITS} "
                     f"significant digits, checked by 'upvt proof'; do not edit",
        "format": FORMAT, "pad": pad, "process": description["process"], "model": name,
        "box": description["box"], "provenance": provenance, "grids": grids,
        "identification": identification,
        "sample": {k: data.get(k) for k in ("budget", "points_used", "transients")},
        "tables": tables, "pincap": pincap, "inputcap": inputcap,
    }
    if data.get("transients_used") is not None:
        model["sample"]["transients_used"] = data["transients_used"]
    model["digest"] = digest(model)
    for unit in data["units"]:
        if unit["stopped"] != "share":
            say(f"upvt fit: {stopped_text(unit)}")
    if not write_files:
        return model
    path = model_path(pad, description["process"], name, build)
    write(path, model)
    selected_path(pad, description["process"], build).write_text(name + "\n")
    if release:
        write(release_path(pad, description["process"], name), model)
    return path


def stopped_text(unit):
    """A unit that identification stopped above its share, with its measured error."""
    last = unit["rounds"][-1]
    at = last["worst_at"]
    where = f"{at['arc']} {at['quantity']} at {corner_mod.text_of(at['pvt'])}"
    if unit["stopped"] == "budget":
        return (f"{unit['name']} stopped by the budget at {last['worst_pct']:.2f}% against "
                f"its share ({where}); the next round needs {unit['next_points']} more PVT "
                f"points")
    return (f"{unit['name']} stopped at {last['worst_pct']:.2f}% against its share ({where}) "
            f"with every axis at its finest spacing")


def resample(values, transitions, loads, new_transitions, new_loads, domain):
    """A table's grid values read at other index points, by the table lookup's own
    interpolation in the table's domain."""
    values = to_domain(values, domain)
    pvt_shape = values.shape[:3]
    index_axes = [transitions] + ([loads] if loads else [])
    new_points = [(t, c) for t in new_transitions for c in new_loads] if loads else \
        [(t,) for t in new_transitions]
    out = np.empty(pvt_shape + (len(new_transitions),) + ((len(new_loads),) if loads else ()))
    for at in np.ndindex(pvt_shape):
        surface = Multilinear(index_axes, values[at])
        flat = [surface(point) for point in new_points]
        out[at] = np.reshape(flat, out.shape[3:])
    return from_domain(out, domain)


def restrict(values, union_transitions, union_loads, transitions, loads):
    rows = [union_transitions.index(t) for t in transitions]
    values = np.take(values, rows, axis=3)
    if loads:
        values = np.take(values, [union_loads.index(c) for c in loads], axis=4)
    return values


def selected_path(pad, process, build="build"):
    return Path(build) / "model" / f"{pad}.{process}.selected"


def selected(pad, process, build="build"):
    """The model family the last fit wrote, cnd where none has run."""
    path = selected_path(pad, process, build)
    if not path.is_file():
        return "cnd"
    name = path.read_text().strip()
    if name not in FAMILIES:
        raise ModelError(f"{path} names {name!r}, not one of {', '.join(FAMILIES)}")
    return name


def write(path, model):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = {"generator": model["generator"]}
    ordered.update((k, v) for k, v in model.items() if k != "generator")
    path.write_text(json.dumps(ordered, separators=(",", ":")) + "\n")


# LOADING

REQUIRED = ("generator", "format", "pad", "process", "model", "box", "provenance", "grids",
            "identification", "digest", "tables", "pincap", "inputcap")


def read(path):
    """A model file, read and checked against its own digest."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model at {path}")
    model = json_object(path, "model")
    missing = [k for k in REQUIRED if k not in model]
    if missing:
        raise ModelError(f"model {path} lacks {', '.join(missing)}")
    if model["format"] != FORMAT:
        raise ModelError(f"model {path} has format {model['format']}, upvt reads {FORMAT}")
    try:
        found = digest(model)
    except (TypeError, ValueError) as error:
        raise ModelError(f"model {path} is garbled: {error}")
    if found != model["digest"]:
        raise ModelError(f"model {path} does not match its value digest: its values were "
                         f"edited after 'upvt fit' wrote them")
    return model


def load_release(pad, description):
    return read(release_path(pad, description["process"], "cnd"))


def release_or_none(pad, description, net):
    """The committed model for reuse by sample, or None where there is none, it cannot be
    read or it was fitted on another netlist text, in which case every table is
    simulated."""
    path = release_path(pad, description["process"], "cnd")
    if not path.is_file():
        return None
    try:
        model = read(path)
    except ModelError as error:
        print(f"upvt sample: nothing is reused from the committed model: {error}",
              file=sys.stderr)
        return None
    if model["provenance"].get("netlist") != netlist.body_hash(net):
        print(f"upvt sample: nothing is reused from the committed model: it was fitted on "
              f"another text of the netlist of record than {net}", file=sys.stderr)
        return None
    return model


def held_tables(model):
    return sorted({f"{t['arc']}:{t['mode']}" for t in model["tables"]})


def load(pad, name=None, build="build", committed=False):
    """The build's model when there is one, else the committed release model. A model
    whose key of inputs differs from the checkout's is refused. Without a name, the family
    of the last fit."""
    description = pads.load(pad)
    name = "cnd" if committed else (name or selected(pad, description["process"], build))
    path = model_path(pad, description["process"], name, build)
    if committed or not path.is_file():
        built, path = path, release_path(pad, description["process"], name)
        if not path.is_file():
            raise ModelError(f"no model at {built} and no committed model at {path}; run "
                             f"upvt sample and upvt fit")
    model = read(path)
    netlist.prepare(pad, Path(build) / "netlist", description=description)
    current = current_provenance(description, None, held_tables(model), version=False,
                                 rendered=False)
    if current["key"] != model["provenance"].get("key"):
        fields = stale_fields(model["provenance"], current)
        raise ModelError(f"{path}: {STALE} (provenance differs in: "
                         f"{', '.join(fields) or 'key'})")
    model["path"] = str(path)
    return model


# COMMITTED VALUES FOR REUSE

def committed_values(release, description, table_keys):
    """What the committed model holds of each table whose key and index equal the
    checkout's, at its grid points and intermediate points: {(arc, mode): {(pvt,
    transition, load): {quantity: value}}}. The capacitance decks stand as (name, name)
    with no transition or load."""
    if release is None:
        return {}
    provenance = release["provenance"]
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    found = {}
    for table in release["tables"]:
        name = f"{table['arc']}:{table['mode']}"
        want = table_keys.get((table["arc"], table["mode"]))
        arc_class = arc_classes.get(table["arc"])
        if want is None or arc_class is None or provenance["tables"].get(name) != want:
            continue
        index = dict(pads.index_of(arc_class, table["mode"]),
                     measures=pads.mode_measures(description, arc_class, table["mode"]))
        if provenance["index"].get(name) != index:
            continue
        held = found.setdefault((table["arc"], table["mode"]), {})
        for key, value in table_entries(release["grids"][table["mode"]], table,
                                        release["identification"][table["mode"]].get("subgrid")):
            held.setdefault(key, {})[table["quantity"]] = value
    for name in ("pincap", "inputcap"):
        if table_keys.get((name, name)) != provenance[name]:
            continue
        # The input deck measures every pin it knows, so its key holds no pin list.
        if name == "inputcap" and \
                provenance.get("inputcap_pins") != list(description["inputcap"]["pins"]):
            continue
        found[(name, name)] = capacitance_entries(release, name)
    return complete(found, release, description)


def complete(found, release, description):
    """Only entries that hold every quantity of their table serve."""
    quantities = {}
    for table in release["tables"]:
        quantities.setdefault((table["arc"], table["mode"]), set()).add(table["quantity"])
    for name in ("pincap", "inputcap"):
        quantities[(name, name)] = set(capacitance_tables(release, name))
    return {k: {e: v for e, v in held.items() if set(v) == quantities[k]}
            for k, held in found.items()}


def table_entries(lines, table, subgrid=None):
    """(pvt, transition, load) and value of every simulated grid entry and intermediate row
    of a table. An entry that the sub-grid left out was rebuilt, not simulated, and is not
    given."""
    loads = table["load_pf"] or [None]
    left_out = thinned(subgrid, table["load_pf"])
    corners = {tuple(p) for p in subgrid["anchors"]} if left_out else set()
    for pvt in grid_mod.points(lines):
        values = grid_mod.value_at(lines, table["values"], pvt)
        for m, transition in enumerate(table["transition_ns"]):
            for n, load in enumerate(loads):
                if left_out and pvt not in corners and load not in subgrid["loads"]:
                    continue
                at = (m,) + ((n,) if load is not None else ())
                yield (pvt, transition, load), float(values[at])
    for row in table.get("intermediate", []):
        yield (tuple(row[:3]), row[3], row[4]), row[5]


def capacitance_tables(model, name):
    """{quantity: (grid values, intermediate rows)} of a capacitance deck."""
    if name == "pincap":
        return {q: (model["pincap"][q], model["pincap"]["intermediate"].get(q, []))
                for q in ("c_rise", "c_fall")}
    return {f"{pin}:{edge}": (values[edge], model["inputcap"]["intermediate"].get(
                f"{pin}:{edge}", []))
            for pin, values in model["inputcap"]["pins"].items() for edge in ("c_rise", "c_fall")}


def capacitance_entries(model, name):
    """{(pvt, None, None): {quantity: value}} of a capacitance deck, at its grid points and
    intermediate points."""
    entries = {}
    lines = model["grids"][name]
    for quantity, (values, rows) in capacitance_tables(model, name).items():
        for pvt in grid_mod.points(lines):
            entries.setdefault((pvt, None, None), {})[quantity] = float(
                grid_mod.value_at(lines, values, pvt))
        for row in rows:
            entries.setdefault((tuple(row[:3]), None, None), {})[quantity] = row[5]
    return entries


def samples_from_model(model, description):
    """A sample rebuilt from a model's grid values and intermediate rows, so that fit can
    run without ngspice."""
    provenance = model["provenance"]
    units = []
    for mode in held_modes(held_tables(model)):
        arcs = {}
        for table in model["tables"]:
            if table["mode"] != mode:
                continue
            name = f"{table['arc']}:{mode}"
            group = arcs.setdefault(table["arc"], {
                "key": provenance["tables"][name], "transition_ns": table["transition_ns"],
                "load_pf": table["load_pf"], "entries": {}})
            for key, value in table_entries(model["grids"][mode], table,
                                            model["identification"][mode].get("subgrid")):
                group["entries"].setdefault(key, {})[table["quantity"]] = value
        units.append(unit_record(model, mode, arcs))
    for name in ("pincap", "inputcap"):
        arcs = {name: {"key": provenance[name], "transition_ns": [], "load_pf": [],
                       "entries": capacitance_entries(model, name)}}
        units.append(unit_record(model, name, arcs))
    fields = {k: v for k, v in provenance.items()
              if k not in ("tables", "pincap", "inputcap", "inputcap_pins", "index", "box",
                           "description", "key")}
    return {"units": units, "provenance": fields,
            "identification": provenance["identification"],
            **{k: model.get("sample", {}).get(k) for k in ("budget", "points_used",
                                                          "transients", "transients_used")}}


def unit_record(model, name, arcs):
    record = dict(model["identification"][name], name=name, lines=model["grids"][name],
                  arcs={})
    for arc, group in arcs.items():
        record["arcs"][arc] = {
            "key": group["key"], "transition_ns": group["transition_ns"],
            "load_pf": group["load_pf"],
            "runs": [{"pvt": list(p), "transition": t, "load": c, "measures": v}
                     for (p, t, c), v in group["entries"].items()]}
    return record


# LOOKUP

def lookup(model, corner):
    """Every table and the pin capacitances at a corner, each on its own grid,
    extrapolating on every axis."""
    point = (corner.vccd, corner.vddio, corner.temp)

    def mean(name, rise, fall):
        lines = model["grids"][name]
        faces = zip(grid_mod.face_arrays(lines, rise), grid_mod.face_arrays(lines, fall))
        halves = [0.5 * (r + f) for r, f in faces]
        return halves if grid_mod.faced(lines) else np.asarray(halves)

    tables = []
    for table in model["tables"]:
        lines = model["grids"][table["mode"]]
        domain = table["domain"]
        surface = grid_mod.surface(lines, grid_mod.apply(lines, table["values"],
                                                          lambda v: to_domain(v, domain)))
        values = from_domain(surface(point), domain)
        tables.append(dict(table, values=np.asarray(values)))
    pincap = model["pincap"]
    cap = float(grid_mod.surface(model["grids"]["pincap"], mean(
        "pincap", pincap["c_rise"], pincap["c_fall"]))(point))
    inputs = {pin: float(grid_mod.surface(model["grids"]["inputcap"], mean(
                  "inputcap", v["c_rise"], v["c_fall"]))(point))
              for pin, v in model["inputcap"]["pins"].items()}
    return tables, cap, inputs
