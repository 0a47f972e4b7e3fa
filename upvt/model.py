import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, extract, kit, netlist, ngspice, pads, paths, windows
from .families import FAMILIES, combine
from .surrogate import Multilinear, choose_domain, from_domain, to_domain

DIGITS = 6
FORMAT = 3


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
    """What every table of a pad shares: deck templates, options, netlist, model files. The
    netlist is recorded by its kind, the key of what it is made from, and its text, which
    sample, fit and the proof compare but predict does not."""
    return {
        "decks": decks.template_hashes(description),
        "options": decks.OPTIONS,
        "parser": ngspice.PARSER_VERSION,
        "window_rule": ngspice.WINDOW_RULE,
        "netlist": netlist.body_hash(net),
        "netlist_kind": description.get("netlist", "plain"),
        "netlist_inputs": extract.inputs_key(description),
        "models": ngspice.models_hash(str(kit.model_lib())),
        "ngspice": ngspice.ngspice_version() if version else None,
    }


# Fields the provenance key leaves out. The proof's re-simulation judges a change of ngspice,
# or of Magic where it moves the reduced netlist's text while its inputs stay.
UNKEYED = ("key", "ngspice", "netlist")


def provenance_key(provenance):
    """Hash of every provenance field but those UNKEYED."""
    fields = {k: v for k, v in provenance.items() if k not in UNKEYED}
    return hashlib.sha256(canonical(fields).encode()).hexdigest()


def current_provenance(description, net, version=True):
    """The provenance the checkout gives: every mode of every arc class the pad description
    lists, its grid, index points and box. The table keys read only the ports of net, which
    may be the schematic, so predict needs no extraction; its text is recorded under
    netlist."""
    fields = provenance_fields(description, net, version)
    tables, index = {}, {}
    for arc_class in description["arc_class"]:
        for mode in arc_class["modes"]:
            mode = pads.parse_mode(mode)
            name = f"{arc_class['name']}:{pads.mode_name(mode)}"
            template = pads.template_for(description, arc_class, mode)
            tables[name] = ngspice.table_key(template, description, mode, net,
                                             windows.identity(description, template)(mode))
            index[name] = dict(pads.index_of(arc_class, mode),
                               measures=pads.mode_measures(description, arc_class, mode))
    spec = description["pincap"]
    fields["tables"] = tables
    fields["pincap"] = ngspice.table_key(spec["deck"], description,
                                         pads.parse_mode(spec["mode"]), net,
                                         windows.pincap_identity(spec))
    inputs = description["inputcap"]
    fields["inputcap"] = ngspice.table_key(inputs["deck"], description,
                                           pads.parse_mode(inputs["mode"]), net,
                                           windows.inputcap_identity(inputs))
    fields["inputcap_pins"] = list(inputs["pins"])
    fields["grid"] = {a: list(map(float, description["grid"][a])) for a in corner_mod.AXES}
    fields["index"] = index
    fields["box"] = {a: list(map(float, description["box"][a])) for a in corner_mod.AXES}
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


def grid_index(axes, pvt):
    """Index of a grid point on the PVT axes, which must hold it."""
    return tuple(list(axes[a]).index(v) for a, v in zip(corner_mod.AXES, pvt))


def load_samples(pad, build="build"):
    path = Path(build) / "samples" / pad / "points.json"
    if not path.is_file():
        raise ModelError(f"no samples at {path}; run upvt sample first")
    data = json_object(path, "samples at")
    if data.get("failures"):
        raise ModelError(f"{len(data['failures'])} failed points in {path}; "
                         f"a sample with failed points is not fitted")
    missing = [k for k in ("grid", "tables", "pincap", "inputcap", "provenance", "failures")
               if k not in data]
    if missing:
        raise ModelError(f"samples at {path} lack {', '.join(missing)}; run upvt sample again")
    return data


def grid_array(runs, axes, transitions, loads, measure):
    """Grid values of one measure, shaped PVT by transition by load, or PVT by transition
    for a table without a load index."""
    shape = tuple(len(a) for a in axes) + (len(transitions),) + ((len(loads),) if loads else ())
    values = np.full(shape, np.nan)
    for run in runs:
        index = tuple(list(a).index(v) for a, v in zip(axes, run["pvt"]))
        index += (transitions.index(run["transition"]),)
        if loads:
            index += (loads.index(run["load"]),)
        values[index] = run["measures"][measure]
    if np.isnan(values).any():
        raise ModelError(f"{int(np.isnan(values).sum())} grid entries of {measure} were "
                         f"not simulated")
    return values


def pvt_array(runs, axes, measure, pin=None):
    values = np.full(tuple(len(a) for a in axes), np.nan)
    for run in runs:
        index = tuple(list(a).index(v) for a, v in zip(axes, run["pvt"]))
        values[index] = run["measures"][pin][measure] if pin else run["measures"][measure]
    if np.isnan(values).any():
        raise ModelError(f"pin capacitance {measure} of {pin or 'PAD'} is missing at some "
                         f"grid points")
    return values


# FIT

def fit(pad, name="cnd", build="build", release=False, from_release=False, write_files=True,
        data=None):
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
    axes = [list(map(float, data["grid"][a])) for a in corner_mod.AXES]
    provenance = dict(data["provenance"])

    # GRID VALUES PER MODE
    keys, index, own = {}, {}, {}
    for group in data["tables"]:
        if group["arc"] not in arc_classes:
            raise ModelError(f"sample table {group['arc']} is no arc class of {pad}")
        transitions = list(map(float, group["transition_ns"]))
        loads = list(map(float, group["load_pf"]))
        keys[f"{group['arc']}:{group['mode']}"] = group["key"]
        measures = pads.mode_measures(description, arc_classes[group["arc"]], group["mode"])
        index[f"{group['arc']}:{group['mode']}"] = {
            "transition_ns": transitions, "load_pf": loads, "measures": measures}
        for quantity, measure in measures.items():
            values = rounded(grid_array(group["runs"], axes, transitions, loads, measure))
            own.setdefault((group["arc"], quantity), {})[group["mode"]] = \
                (transitions, loads, values)

    # MODEL FAMILY
    # bb and lin pool the modes of a table on the union of their index points, each mode's
    # table read through its own index, and every mode takes one domain: the logarithm only
    # where every mode's own choice is the logarithm.
    tables = []
    for (arc, quantity), by_mode in own.items():
        domains = [choose_domain(axes, v)[0] for _, _, v in by_mode.values()]
        domain = "log" if all(d == "log" for d in domains) else "plain"
        if name == "cnd":
            fitted = {mode: v for mode, (_, _, v) in by_mode.items()}
        else:
            union_t = sorted({x for t, _, _ in by_mode.values() for x in t})
            union_l = sorted({x for _, c, _ in by_mode.values() for x in c})
            pooled = combine(name, {mode: resample(v, t, l, union_t, union_l, domain)
                                    for mode, (t, l, v) in by_mode.items()}, domain)
            fitted = {mode: restrict(pooled[mode], union_t, union_l, *by_mode[mode][:2])
                      for mode in by_mode}
        for mode, values in fitted.items():
            transitions, loads, _ = by_mode[mode]
            tables.append({"arc": arc, "mode": mode, "quantity": quantity,
                           "transition_ns": list(transitions), "load_pf": list(loads),
                           "domain": domain, "values": rounded(values).tolist()})

    pincap = data["pincap"]
    inputcap = data["inputcap"]
    provenance.update(tables=keys, pincap=pincap["key"], inputcap=inputcap["key"],
                      inputcap_pins=list(inputcap["pins"]),
                      grid=dict(zip(corner_mod.AXES, axes)), index=index,
                      box={a: list(map(float, description["box"][a])) for a in corner_mod.AXES})
    provenance["key"] = provenance_key(provenance)

    command = f"upvt fit --pad {pad} --model {name}" + (" --release" if release else "") + \
        (" --from-release" if from_release else "")
    model = {
        "generator": f"generated by '{command}' from ngspice runs; grid values at {DIGITS} "
                     f"significant digits, checked by 'upvt proof'; do not edit",
        "format": FORMAT, "pad": pad, "process": description["process"], "model": name,
        "axes": dict(zip(corner_mod.AXES, axes)), "box": description["box"],
        "provenance": provenance,
        "tables": tables,
        "pincap": {"pin": pincap["pin"], "mode": pincap["mode"],
                   "c_rise": rounded(pvt_array(pincap["runs"], axes, "c_rise")).tolist(),
                   "c_fall": rounded(pvt_array(pincap["runs"], axes, "c_fall")).tolist()},
        "inputcap": {"mode": inputcap["mode"],
                     "pins": {pin: {m: rounded(pvt_array(inputcap["runs"], axes, m,
                                                         pin)).tolist()
                                    for m in ("c_rise", "c_fall")}
                              for pin in inputcap["pins"]}},
    }
    model["digest"] = digest(model)
    if not write_files:
        return model
    path = model_path(pad, description["process"], name, build)
    write(path, model)
    selected_path(pad, description["process"], build).write_text(name + "\n")
    if release:
        write(release_path(pad, description["process"], name), model)
    return path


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

REQUIRED = ("generator", "format", "pad", "process", "model", "axes", "box", "provenance",
            "digest", "tables", "pincap", "inputcap")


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


def load(pad, name=None, build="build", committed=False):
    """The build's model when there is one, else the committed release model. A model
    whose provenance key differs from the checkout's is refused. Without a name, the family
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
    schematic, _ = netlist.prepare(pad, Path(build) / "netlist", description=description)
    current = current_provenance(description, schematic, version=False)
    if current["key"] != model["provenance"].get("key"):
        fields = stale_fields(model["provenance"], current)
        raise ModelError(f"{path}: {STALE} (provenance differs in: "
                         f"{', '.join(fields) or 'key'})")
    model["path"] = str(path)
    return model


# COMMITTED VALUES AS SAMPLES

def release_runs(release, group, grid, arc_class, description):
    """The committed grid values of a table whose key, grid and index equal the sample's."""
    if release is None:
        return None
    provenance = release["provenance"]
    name = f"{group['arc']}:{group['mode']}"
    axes = {a: list(map(float, grid[a])) for a in corner_mod.AXES}
    index = provenance.get("index", {}).get(name)
    measures = pads.mode_measures(description, arc_class, group["mode"])
    if (provenance.get("tables", {}).get(name) != group["key"] or release["axes"] != axes
            or index != {"transition_ns": group["transition_ns"],
                         "load_pf": group["load_pf"], "measures": measures}):
        return None
    tables = {t["quantity"]: np.asarray(t["values"]) for t in release["tables"]
              if t["arc"] == group["arc"] and t["mode"] == group["mode"]}
    if set(tables) != set(measures):
        return None
    runs = []
    loads = group["load_pf"] or [None]
    for i, vccd in enumerate(axes["vccd"]):
        for j, vddio in enumerate(axes["vddio"]):
            for k, temp in enumerate(axes["temp"]):
                for m, transition in enumerate(group["transition_ns"]):
                    for n, load in enumerate(loads):
                        at = (i, j, k, m) + ((n,) if load is not None else ())
                        runs.append({"pvt": [vccd, vddio, temp], "transition": transition,
                                     "load": load,
                                     "measures": {measure: float(tables[q][at])
                                                  for q, measure in measures.items()}})
    return runs


def release_pincap_runs(release, pincap, grid):
    if release is None:
        return None
    axes = {a: list(map(float, grid[a])) for a in corner_mod.AXES}
    if release["provenance"].get("pincap") != pincap["key"] or release["axes"] != axes:
        return None
    rise = np.asarray(release["pincap"]["c_rise"])
    fall = np.asarray(release["pincap"]["c_fall"])
    runs = []
    for i, vccd in enumerate(axes["vccd"]):
        for j, vddio in enumerate(axes["vddio"]):
            for k, temp in enumerate(axes["temp"]):
                runs.append({"pvt": [vccd, vddio, temp],
                             "measures": {"c_rise": float(rise[i, j, k]),
                                          "c_fall": float(fall[i, j, k])}})
    return runs


def release_inputcap_runs(release, inputcap, grid):
    if release is None or "inputcap" not in release:
        return None
    axes = {a: list(map(float, grid[a])) for a in corner_mod.AXES}
    committed = release["inputcap"]
    if (release["provenance"].get("inputcap") != inputcap["key"] or release["axes"] != axes
            or list(committed["pins"]) != list(inputcap["pins"])):
        return None
    arrays = {pin: {m: np.asarray(v[m]) for m in ("c_rise", "c_fall")}
              for pin, v in committed["pins"].items()}
    runs = []
    for index in np.ndindex(*(len(axes[a]) for a in corner_mod.AXES)):
        pvt = [axes[a][k] for a, k in zip(corner_mod.AXES, index)]
        runs.append({"pvt": pvt, "measures": {pin: {m: float(a[m][index]) for m in a}
                                              for pin, a in arrays.items()}})
    return runs


def samples_from_model(model, description):
    """A sample rebuilt from a model's grid values, so that fit can run without ngspice."""
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    provenance = model["provenance"]
    grid = model["axes"]
    tables = []
    for name, key in provenance["tables"].items():
        arc, _, mode = name.partition(":")
        if arc not in arc_classes:
            raise ModelError(f"model table {name} is no arc class of {model['pad']}")
        index = provenance["index"][name]
        group = {"arc": arc, "mode": mode, "key": key,
                 "transition_ns": index["transition_ns"], "load_pf": index["load_pf"]}
        group["runs"] = release_runs(model, group, grid, arc_classes[arc], description)
        if group["runs"] is None:
            raise ModelError(f"model table {name} is incomplete")
        tables.append(group)
    pincap = {"pin": model["pincap"]["pin"], "mode": model["pincap"]["mode"],
              "key": provenance["pincap"]}
    pincap["runs"] = release_pincap_runs(model, pincap, grid)
    inputcap = {"pins": list(model["inputcap"]["pins"]), "mode": model["inputcap"]["mode"],
                "key": provenance["inputcap"]}
    inputcap["runs"] = release_inputcap_runs(model, inputcap, grid)
    fields = {k: v for k, v in provenance.items()
              if k not in ("tables", "pincap", "inputcap", "inputcap_pins", "grid", "index",
                           "box", "key")}
    return {"grid": grid, "tables": tables, "pincap": pincap, "inputcap": inputcap,
            "provenance": fields, "failures": []}


# LOOKUP

def lookup(model, corner):
    """Every table and the pin capacitance at a corner, extrapolating on every axis."""
    axes = [model["axes"][a] for a in corner_mod.AXES]
    point = (corner.vccd, corner.vddio, corner.temp)
    tables = []
    for table in model["tables"]:
        surface = Multilinear(axes, to_domain(table["values"], table["domain"]))
        values = from_domain(surface(point), table["domain"])
        tables.append(dict(table, values=np.asarray(values)))
    caps = 0.5 * (np.asarray(model["pincap"]["c_rise"]) + np.asarray(model["pincap"]["c_fall"]))
    cap = float(Multilinear(axes, caps)(point))
    inputs = {pin: float(Multilinear(axes, 0.5 * (np.asarray(v["c_rise"]) +
                                                  np.asarray(v["c_fall"])))(point))
              for pin, v in model["inputcap"]["pins"].items()}
    return tables, cap, inputs
