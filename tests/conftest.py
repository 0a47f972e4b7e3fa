import json
from pathlib import Path

import numpy as np
import pytest

from upvt import corner as corner_mod, extract, model as model_mod, netlist, ngspice, pads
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
    record = {"inputs": extract.inputs_key(description, "extracted"),
              "netlist": netlist.body_hash(path)}
    extract.record_path(PAD, build).write_text(json.dumps(record))
    return path


def sample_data(build, scale=1.0):
    """A sample of the pad description's grid, as upvt sample writes it, from a formula.
    Each mode has its own scale, so that pooling modes changes the values."""
    description = pads.load(PAD)
    net = record_extraction(build)
    axes = {a: list(map(float, description["grid"][a])) for a in corner_mod.AXES}
    tables = []
    for arc_class in description["arc_class"]:
        measures = list(arc_class["measures"].values())
        for number, mode_text in enumerate(arc_class["modes"]):
            mode = pads.parse_mode(mode_text)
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
            tables.append({"arc": arc_class["name"], "mode": pads.mode_name(mode),
                           "key": ngspice.table_key(template, description, mode, net, window),
                           "transition_ns": transitions, "load_pf": loads, "runs": runs})
    spec = description["pincap"]
    runs = [{"pvt": [v, io, t], "measures": {"c_rise": 0.6 + 0.01 * t / 100, "c_fall": 0.59}}
            for v in axes["vccd"] for io in axes["vddio"] for t in axes["temp"]]
    pincap = {"pin": spec["pin"], "mode": pads.mode_name(pads.parse_mode(spec["mode"])),
              "key": ngspice.table_key(spec["deck"], description,
                                       pads.parse_mode(spec["mode"]), net,
                                       windows.pincap_identity(spec)), "runs": runs}
    inputs = description["inputcap"]
    runs = [{"pvt": [v, io, t],
             "measures": {pin: {"c_rise": 0.011 + 0.001 * n + 1e-5 * t, "c_fall": 0.011}
                          for n, pin in enumerate(inputs["pins"])}}
            for v in axes["vccd"] for io in axes["vddio"] for t in axes["temp"]]
    inputcap = {"pins": inputs["pins"], "mode": pads.mode_name(pads.parse_mode(inputs["mode"])),
                "key": ngspice.table_key(inputs["deck"], description,
                                         pads.parse_mode(inputs["mode"]), net,
                                         windows.inputcap_identity(inputs)), "runs": runs}
    provenance = model_mod.provenance_fields(description, net, version=False)
    provenance["ngspice"] = "ngspice-45"
    data = {"pad": PAD, "grid": axes, "tables": tables, "pincap": pincap,
            "inputcap": inputcap, "provenance": provenance, "failures": []}
    path = Path(build) / "samples" / PAD / "points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return data


@pytest.fixture
def fitted(tmp_path, monkeypatch):
    """A build folder with a fitted model, and the committed model moved into tmp_path."""
    release = tmp_path / "models"
    monkeypatch.setattr(model_mod, "release_path",
                        lambda pad, process, name="cnd": release / f"{pad}.{process}.{name}.json")
    build = tmp_path / "build"
    sample_data(build)
    model_mod.fit(PAD, "cnd", build, release=True)
    return build
