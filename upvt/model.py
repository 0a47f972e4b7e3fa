import hashlib
import json
from pathlib import Path

import numpy as np

from . import corner as corner_mod, decks, netlist, pads
from .sample import QUANTITIES
from .surrogate import Multilinear, choose_domain, from_domain, to_domain


class ModelError(Exception):
    pass


def model_path(pad, name, build="build"):
    return Path(build) / "model" / f"{pad}.{name}.json"


def load_samples(pad, build="build"):
    path = Path(build) / "samples" / pad / "points.json"
    if not path.is_file():
        raise ModelError(f"no samples at {path}; run upvt sample first")
    data = json.loads(path.read_text())
    if data.get("failures"):
        raise ModelError(f"{len(data['failures'])} failed points in {path}; "
                         f"a sample with failed points is not fitted")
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


def fit(pad, name="cnd", build="build"):
    description = pads.load(pad)
    data = load_samples(pad, build)
    axes = [list(map(float, data["grid"][a])) for a in corner_mod.AXES]
    current = netlist.file_hash(data["netlist"])
    if current != data["netlist_hash"]:
        raise ModelError("the prepared netlist changed since the sample; sample again")
    tables = []
    for group in data["tables"]:
        arc_class = next(c for c in description["arc_class"] if c["name"] == group["arc"])
        transitions = list(map(float, arc_class["transition_ns"]))
        loads = list(map(float, arc_class["load_pf"]))
        for quantity, measure in QUANTITIES.items():
            values = grid_array(group["runs"], axes, transitions, loads, measure)
            domain, trial = choose_domain(axes, values)
            tables.append({"arc": group["arc"], "mode": group["mode"], "quantity": quantity,
                           "transition_ns": transitions, "load_pf": loads,
                           "domain": domain, "domain_trial": trial,
                           "values": to_domain(values, domain).tolist()})
    caps = np.full(tuple(len(a) for a in axes), np.nan)
    for run in data["pincap"]:
        index = tuple(a.index(v) for a, v in zip(axes, run["pvt"]))
        caps[index] = 0.5 * (run["measures"]["c_rise"] + run["measures"]["c_fall"])
    if np.isnan(caps).any():
        raise ModelError("PAD capacitance is missing at some grid points")
    model = {
        "pad": pad, "model": name, "axes": dict(zip(corner_mod.AXES, axes)),
        "box": description["box"], "netlist_hash": current,
        "decks": {d: hashlib.sha256(decks.template_text(d).encode()).hexdigest()
                  for d in decks.DECKS},
        "tables": tables,
        "pincap": {"pin": description["pincap"]["pin"], "domain": "plain",
                   "values": caps.tolist()},
    }
    path = model_path(pad, name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model, indent=1))
    return path


def load(pad, name="cnd", build="build"):
    path = model_path(pad, name, build)
    if not path.is_file():
        raise ModelError(f"no model at {path}; run upvt fit first")
    model = json.loads(path.read_text())
    net = Path(build) / "netlist" / f"{pad}.sp"
    if not net.is_file() or netlist.file_hash(net) != model["netlist_hash"]:
        raise ModelError(f"model {path} was fitted on another prepared netlist than {net}")
    return model


# LOOKUP

def lookup(model, corner):
    """Every table and the pin capacitance at a corner, extrapolating on every axis."""
    axes = [model["axes"][a] for a in corner_mod.AXES]
    point = (corner.vccd, corner.vddio, corner.temp)
    tables = []
    for table in model["tables"]:
        surface = Multilinear(axes, np.asarray(table["values"]))
        values = from_domain(surface(point), table["domain"])
        tables.append(dict(table, values=np.asarray(values)))
    cap = float(Multilinear(axes, np.asarray(model["pincap"]["values"]))(point))
    return tables, cap
