import json
from pathlib import Path

import numpy as np
import pytest

from upvt import corner as corner_mod, extract, keys, model as model_mod, netlist, ngspice, pads
from upvt import windows

PAD = "sky130_fd_io__top_gpiov2"
QUANTITIES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def surface(axes, transitions, loads, scale):
    """Grid values whose corners all differ: each axis adds its own slope. A table without
    a load index has no load axis."""
    if not loads:
        v, io, t, tr = np.meshgrid(axes["vccd"], axes["vddio"], axes["temp"], transitions,
                                   indexing="ij")
        return scale * (1.0 + 0.3 * (1.98 - v) + 0.5 * (3.63 - io) + 0.002 * (t + 40)
                        + 0.1 * tr)
    v, io, t, tr, c = np.meshgrid(axes["vccd"], axes["vddio"], axes["temp"], transitions,
                                  loads, indexing="ij")
    return scale * (1.0 + 0.3 * (1.98 - v) + 0.5 * (3.63 - io) + 0.002 * (t + 40)
                    + 0.1 * tr + 0.05 * c)


def record_extraction(build):
    """The plain schematic where upvt extract leaves the reduced extraction, with its
    record, so that tests of the model need no sign-off run. Its ports are the pad's."""
    description = pads.load(PAD)
    schematic, _ = netlist.prepare(PAD, Path(build) / "netlist")
    path = extract.extracted_path(PAD, build)
    path.write_text(schematic.read_text())
    record = {"inputs": keys.inputs_key(description, "extracted"),
              "netlist": netlist.body_hash(path)}
    extract.record_path(PAD, build).write_text(json.dumps(record))
    return path


START = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}
# The grids that identification reached: dm=110 took the middle temperature line in its
# first round, so modes hold grids of unequal shape. Every other mode stopped on the start.
REACHED = {"dm=110,slow=0": dict(START, temp=[-40.0, 42.5, 125.0])}
SAMPLED = {"dm=110,slow=0": REACHED["dm=110,slow=0"], "dm=111,slow=0": START,
           "dm=111,slow=1": START}


def rounds_of(lines):
    """The rounds that reach a grid from the starting grid, the last one measured."""
    rounds, current = [], START
    while True:
        axis = next((a for a in corner_mod.AXES if current[a] != lines[a]), None)
        rounds.append({"round": len(rounds) + 1, "lines": current, "points": 22,
                       "rms_pct": {a: 0.5 for a in corner_mod.AXES},
                       "worst_pct": 3.0 if axis else 0.5,
                       "worst_at": {"error": 0.03 if axis else 0.005, "arc": "out_pad",
                                    "quantity": "cell_rise", "pvt": [1.8, 3.3, 42.5],
                                    "transition": 0.05, "load": 1.0, "predicted": 1.0,
                                    "actual": 1.0},
                       "axis": axis})
        if axis is None:
            return rounds
        current = dict(current, **{axis: lines[axis]})


def unit(name, lines, arcs):
    return {"name": name, "lines": lines, "stopped": "share", "next_points": None,
            "rounds": rounds_of(lines), "points": 34, "transients": 100, "arcs": arcs}


def sample_data(build, scale=1.0, sampled=None):
    """A sample as upvt sample writes it, from a formula, each mode on the grid that its
    identification reached, by default every mode the description lists. Each mode has its
    own scale, so that pooling modes changes the values."""
    description = pads.load(PAD)
    if sampled is None:
        names = dict.fromkeys(pads.mode_name(pads.parse_mode(m))
                              for c in description["arc_class"] for m in c["modes"])
        sampled = {m: REACHED.get(m, START) for m in names}
    net = record_extraction(build)
    units = []
    for number, (mode_text, axes) in enumerate(sampled.items()):
        mode = pads.parse_mode(mode_text)
        arcs = {}
        for arc_class in description["arc_class"]:
            if mode_text not in {pads.mode_name(pads.parse_mode(m)) for m in arc_class["modes"]}:
                continue
            measures = list(pads.mode_measures(description, arc_class, mode))
            index = pads.index_of(arc_class, mode)
            transitions, loads = index["transition_ns"], index["load_pf"]
            values = {q: surface(axes, transitions, loads, scale * (k + 1) * (1 + 2 * number))
                      for k, q in enumerate(measures)}
            runs = []
            for at in np.ndindex(values[measures[0]].shape):
                runs.append({"pvt": [axes["vccd"][at[0]], axes["vddio"][at[1]],
                                     axes["temp"][at[2]]],
                             "transition": transitions[at[3]],
                             "load": loads[at[4]] if loads else None,
                             "measures": {q: float(values[q][at]) for q in values}})
            template = pads.template_for(description, arc_class, mode)
            window = windows.identity(description, template)(mode)
            arcs[arc_class["name"]] = {
                "key": keys.table_key(template, description, mode, net, window),
                "transition_ns": transitions, "load_pf": loads, "runs": runs}
        units.append(unit(pads.mode_name(mode), axes, arcs))
    spec = description["pincap"]
    runs = [{"pvt": [v, io, t], "transition": None, "load": None,
             "measures": {"c_rise": 0.6 + 0.01 * t / 100, "c_fall": 0.59}}
            for v in START["vccd"] for io in START["vddio"] for t in START["temp"]]
    units.append(unit("pincap", START, {"pincap": {
        "key": keys.table_key(spec["deck"], description, pads.parse_mode(spec["mode"]), net,
                              windows.pincap_identity(spec)),
        "transition_ns": [], "load_pf": [], "runs": runs}}))
    inputs = description["inputcap"]
    runs = [{"pvt": [v, io, t], "transition": None, "load": None,
             "measures": {key: value for n, pin in enumerate(inputs["pins"])
                          for key, value in ((f"{pin}:c_rise", 0.011 + 0.001 * n + 1e-5 * t),
                                             (f"{pin}:c_fall", 0.011))}}
            for v in START["vccd"] for io in START["vddio"] for t in START["temp"]]
    units.append(unit("inputcap", START, {"inputcap": {
        "key": keys.table_key(inputs["deck"], description, pads.parse_mode(inputs["mode"]),
                              net, windows.inputcap_identity(inputs)),
        "transition_ns": [], "load_pf": [], "runs": runs}}))
    provenance = model_mod.provenance_fields(description, net, version=False)
    provenance["ngspice"] = "ngspice-45"
    data = {"pad": PAD, "provenance": provenance, "identification": provenance["identification"],
            "budget": None, "points_used": 34, "units": units,
            "transients": {"simulated": 0, "cached": 0, "release": 0}}
    path = Path(build) / "samples" / PAD / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return data


@pytest.fixture
def fitted(tmp_path, monkeypatch):
    """A build folder with a fitted model, and the committed model moved into tmp_path. The
    project's mode rows in signoff/pending name the committed model's modes, so they are
    held off this one."""
    from upvt import pending
    monkeypatch.setattr(pending, "mode_rows", lambda path=None: {})
    release = tmp_path / "models"
    monkeypatch.setattr(model_mod, "release_path",
                        lambda pad, process, name="cnd": release / f"{pad}.{process}.{name}.json")
    build = tmp_path / "build"
    sample_data(build)
    model_mod.fit(PAD, "cnd", build, release=True)
    return build
