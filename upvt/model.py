import hashlib
import json
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, kit, netlist, ngspice, pads, paths, windows
from .sample import QUANTITIES
from .surrogate import Multilinear, choose_domain, from_domain, to_domain

DIGITS = 6
FORMAT = 2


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
    """What every table of a pad shares: deck templates, options, netlist, model files."""
    deck_names = sorted({c["deck"] for c in description["arc_class"]} |
                        {description["pincap"]["deck"]})
    return {
        "decks": {d: hashlib.sha256(decks.template_text(d).encode()).hexdigest()
                  for d in deck_names},
        "options": decks.OPTIONS,
        "parser": ngspice.PARSER_VERSION,
        "window_rule": ngspice.WINDOW_RULE,
        "netlist": netlist.body_hash(net),
        "models": ngspice.models_hash(str(kit.model_lib())),
        "ngspice": ngspice.ngspice_version() if version else None,
    }


def provenance_key(provenance):
    """Hash of every provenance field but the ngspice version, which the proof's
    re-simulation judges."""
    fields = {k: v for k, v in provenance.items() if k not in ("key", "ngspice")}
    return hashlib.sha256(canonical(fields).encode()).hexdigest()


def current_provenance(description, net, version=True):
    """The provenance the checkout gives: every mode of every arc class the pad description
    lists, its grid, index points and box."""
    fields = provenance_fields(description, net, version)
    tables, index = {}, {}
    for arc_class in description["arc_class"]:
        window = windows.output_identity(arc_class)
        for mode in arc_class["modes"]:
            mode = pads.parse_mode(mode)
            tables[f"{arc_class['name']}:{pads.mode_name(mode)}"] = ngspice.table_key(
                arc_class["deck"], description, mode, net, window)
        index[arc_class["name"]] = {"transition_ns": list(map(float, arc_class["transition_ns"])),
                                    "load_pf": list(map(float, arc_class["load_pf"]))}
    spec = description["pincap"]
    fields["tables"] = tables
    fields["pincap"] = ngspice.table_key(spec["deck"], description,
                                         pads.parse_mode(spec["mode"]), net,
                                         windows.pincap_identity(spec))
    fields["grid"] = {a: list(map(float, description["grid"][a])) for a in corner_mod.AXES}
    fields["index"] = index
    fields["box"] = {a: list(map(float, description["box"][a])) for a in corner_mod.AXES}
    fields["key"] = provenance_key(fields)
    return fields


def stale_fields(committed, current):
    return sorted(k for k in set(committed) | set(current)
                  if k not in ("key", "ngspice") and committed.get(k) != current.get(k))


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
    missing = [k for k in ("grid", "tables", "pincap", "provenance", "failures")
               if k not in data]
    if missing:
        raise ModelError(f"samples at {path} lack {', '.join(missing)}; run upvt sample again")
    return data


def grid_array(runs, axes, transitions, loads, measure):
    shape = tuple(len(a) for a in axes) + (len(transitions), len(loads))
    values = np.full(shape, np.nan)
    for run in runs:
        index = tuple(list(a).index(v) for a, v in zip(axes, run["pvt"]))
        index += (transitions.index(run["transition"]), loads.index(run["load"]))
        values[index] = run["measures"][measure]
    if np.isnan(values).any():
        raise ModelError(f"{int(np.isnan(values).sum())} grid entries of {measure} were "
                         f"not simulated")
    return values


def pvt_array(runs, axes, measure):
    values = np.full(tuple(len(a) for a in axes), np.nan)
    for run in runs:
        index = tuple(list(a).index(v) for a, v in zip(axes, run["pvt"]))
        values[index] = run["measures"][measure]
    if np.isnan(values).any():
        raise ModelError(f"pin capacitance {measure} is missing at some grid points")
    return values


# FIT

def fit(pad, name="cnd", build="build", release=False, from_release=False):
    description = pads.load(pad)
    net, _ = netlist.prepare(pad, Path(build) / "netlist")
    if from_release:
        data = samples_from_model(load_release(pad, description, net))
    else:
        data = load_samples(pad, build)
    axes = [list(map(float, data["grid"][a])) for a in corner_mod.AXES]
    provenance = dict(data["provenance"])
    if provenance["netlist"] != netlist.body_hash(net):
        raise ModelError("the prepared netlist changed since the sample; sample again")

    tables, keys, index = [], {}, {}
    for group in data["tables"]:
        transitions = list(map(float, group["transition_ns"]))
        loads = list(map(float, group["load_pf"]))
        keys[f"{group['arc']}:{group['mode']}"] = group["key"]
        index[group["arc"]] = {"transition_ns": transitions, "load_pf": loads}
        for quantity, measure in QUANTITIES.items():
            values = rounded(grid_array(group["runs"], axes, transitions, loads, measure))
            domain, _ = choose_domain(axes, values)
            tables.append({"arc": group["arc"], "mode": group["mode"], "quantity": quantity,
                           "transition_ns": transitions, "load_pf": loads,
                           "domain": domain, "values": values.tolist()})
    pincap = data["pincap"]
    provenance.update(tables=keys, pincap=pincap["key"],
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
    }
    model["digest"] = digest(model)
    path = model_path(pad, description["process"], name, build)
    write(path, model)
    if release:
        write(release_path(pad, description["process"], name), model)
    return path


def write(path, model):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = {"generator": model["generator"]}
    ordered.update((k, v) for k, v in model.items() if k != "generator")
    path.write_text(json.dumps(ordered, separators=(",", ":")) + "\n")


# LOADING

REQUIRED = ("generator", "format", "pad", "process", "model", "axes", "box", "provenance",
            "digest", "tables", "pincap")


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


def load_release(pad, description, net=None):
    model = read(release_path(pad, description["process"], "cnd"))
    if net is not None:
        check_netlist(model, net, release_path(pad, description["process"], "cnd"))
    return model


def release_or_none(pad, description):
    if not release_path(pad, description["process"], "cnd").is_file():
        return None
    return read(release_path(pad, description["process"], "cnd"))


def check_netlist(model, net, path):
    if netlist.body_hash(net) != model["provenance"].get("netlist"):
        raise ModelError(f"model {path} was fitted on another prepared netlist than {net}")


def load(pad, name="cnd", build="build", committed=False):
    """The build's model when there is one, else the committed release model. A model
    whose provenance key differs from the checkout's is refused."""
    description = pads.load(pad)
    path = model_path(pad, description["process"], name, build)
    if committed or not path.is_file():
        built, path = path, release_path(pad, description["process"], name)
        if not path.is_file():
            raise ModelError(f"no model at {built} and no committed model at {path}; run "
                             f"upvt sample and upvt fit")
    model = read(path)
    net, _ = netlist.prepare(pad, Path(build) / "netlist")
    check_netlist(model, net, path)
    current = current_provenance(description, net, version=False)
    if current["key"] != model["provenance"].get("key"):
        fields = stale_fields(model["provenance"], current)
        raise ModelError(f"{path}: {STALE} (provenance differs in: "
                         f"{', '.join(fields) or 'key'})")
    model["path"] = str(path)
    return model


# COMMITTED VALUES AS SAMPLES

def release_runs(release, group, grid):
    """The committed grid values of a table whose key, grid and index equal the sample's."""
    if release is None:
        return None
    provenance = release["provenance"]
    name = f"{group['arc']}:{group['mode']}"
    axes = {a: list(map(float, grid[a])) for a in corner_mod.AXES}
    index = provenance.get("index", {}).get(group["arc"])
    if (provenance.get("tables", {}).get(name) != group["key"] or release["axes"] != axes
            or index != {"transition_ns": group["transition_ns"],
                         "load_pf": group["load_pf"]}):
        return None
    tables = {t["quantity"]: np.asarray(t["values"]) for t in release["tables"]
              if t["arc"] == group["arc"] and t["mode"] == group["mode"]}
    if set(tables) != set(QUANTITIES):
        return None
    runs = []
    for i, vccd in enumerate(axes["vccd"]):
        for j, vddio in enumerate(axes["vddio"]):
            for k, temp in enumerate(axes["temp"]):
                for m, transition in enumerate(group["transition_ns"]):
                    for n, load in enumerate(group["load_pf"]):
                        runs.append({"pvt": [vccd, vddio, temp], "transition": transition,
                                     "load": load,
                                     "measures": {measure: float(tables[q][i, j, k, m, n])
                                                  for q, measure in QUANTITIES.items()}})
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


def samples_from_model(model):
    """A sample rebuilt from a model's grid values, so that fit can run without ngspice."""
    provenance = model["provenance"]
    grid = model["axes"]
    tables = []
    for name, key in provenance["tables"].items():
        arc, _, mode = name.partition(":")
        index = provenance["index"][arc]
        group = {"arc": arc, "mode": mode, "key": key, **index}
        group["runs"] = release_runs(model, group, grid)
        if group["runs"] is None:
            raise ModelError(f"model table {name} is incomplete")
        tables.append(group)
    pincap = {"pin": model["pincap"]["pin"], "mode": model["pincap"]["mode"],
              "key": provenance["pincap"]}
    pincap["runs"] = release_pincap_runs(model, pincap, grid)
    fields = {k: v for k, v in provenance.items()
              if k not in ("tables", "pincap", "grid", "index", "box", "key")}
    return {"grid": grid, "tables": tables, "pincap": pincap, "provenance": fields,
            "failures": []}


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
    return tables, cap
