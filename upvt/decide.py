import copy
import json
import resource
import statistics
import sys
from pathlib import Path

import numpy as np

from . import check, corner as corner_mod, decks, kit, liberty, netlist, ngspice, pads
from . import sample

# Output codes with a driver, each at both SLOW levels.
CODES = ["010", "011", "100", "101", "110", "111"]
def every_mode(description):
    """The pad description with every built output mode: each code with a driver at both
    SLOW levels, the OE_N arcs of all of them, and the arc classes on OUT of the codes that
    release an edge, as the kit writes them. Every table takes its class's whole index."""
    description = copy.deepcopy(description)
    modes = [f"dm={c},slow={s}" for c in CODES for s in (0, 1)]
    classes = {c["name"]: c for c in description["arc_class"]}
    classes["out_pad"]["modes"] = [m for m in modes if m[3:6] not in ("100", "101")]
    for name in ("oe_enable", "oe_disable"):
        classes[name]["modes"] = modes
        classes[name]["edges"] = ["driven", "pulled", "released"]
    for name in classes:
        classes[name].pop("index", None)
    released = [m for m in modes if m[3:6] in ("100", "101")]
    sense = {"rise": "positive_unate", "fall": "negative_unate"}
    description["arc_class"] += [
        dict(classes["out_pad"], name="out_enable", timing_type="three_state_enable",
             timing_sense=sense, edges=["driven", "released"], modes=released),
        dict(classes["oe_disable"], name="out_disable", related_pin="OUT", trigger="OUT",
             timing_sense=sense, edges=["driven", "released"], modes=released),
    ]
    return description


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_kind(description, arc_class, mode):
    """The cost class of a table's transients: driven, pulled, mixed or disable."""
    if arc_class["deck"] == "disable":
        return "disable"
    kinds = {pads.edge_kinds(description, mode)[e] for e in ("rise", "fall")} - {"released"}
    return "mixed" if len(kinds) == 2 else kinds.pop()


# NOMINAL TABLES

def nominal_tables(description, net, workers, run_root, cache, label):
    """Every table of every mode at the nominal corner, and CPU seconds per deck kind."""
    pvt = tuple(description["nominal"][a] for a in corner_mod.AXES)
    tables, cost, failures = [], {}, []
    for arc_class in description["arc_class"]:
        by_kind = {}
        for text in arc_class["modes"]:
            mode = pads.parse_mode(text)
            by_kind.setdefault(deck_kind(description, arc_class, mode), []).append(mode)
        for kind, modes in sorted(by_kind.items()):
            requests = []
            for mode in modes:
                index = pads.index_of(arc_class, mode)
                requests += [(mode, key) for key in sample.table_keys(
                    [pvt], index["transition_ns"], index["load_pf"])]
            start = children_cpu()
            results, failed, counts = sample.run_tables(description, arc_class, requests,
                                                        workers, run_root, cache, net,
                                                        label=f"{label}_{kind}")
            spent = cost.setdefault(kind, {"cpu_s": 0.0, "transients": 0})
            spent["cpu_s"] += children_cpu() - start
            spent["transients"] += counts["simulated"]
            failures += [dict(f, arc=arc_class["name"]) for f in failed]
            for mode in modes:
                name = pads.mode_name(mode)
                index = pads.index_of(arc_class, mode)
                transitions, loads = index["transition_ns"], index["load_pf"]
                for quantity, measure in pads.mode_measures(description, arc_class,
                                                            mode).items():
                    shape = (len(transitions),) + ((len(loads),) if loads else ())
                    values = np.full(shape, np.nan)
                    for i, t in enumerate(transitions):
                        for j, c in enumerate(loads or [None]):
                            found = results.get((name, (pvt, t, c)))
                            if found is not None:
                                values[(i, j) if loads else (i,)] = found[measure]
                    tables.append({"arc": arc_class["name"], "mode": name,
                                   "quantity": quantity, "transition_ns": transitions,
                                   "load_pf": loads, "values": values})
    for name, spec, run in (("pincap", description["pincap"], sample.run_pincap),
                            ("inputcap", description["inputcap"], sample.run_inputcap)):
        start = children_cpu()
        values, failed, counts = run(description, [pvt], workers, run_root, cache, net,
                                     label=label)
        cost[name] = {"cpu_s": children_cpu() - start, "transients": counts["simulated"]}
        failures += [dict(f, arc=name) for f in failed]
        if name == "pincap":
            pad_cap = values.get(pvt)
        else:
            input_caps = values.get(pvt)
    return tables, pad_cap, input_caps, cost, failures


def library_text(description, tables, pad_cap, input_caps, net, schematic):
    corner = corner_mod.parse(corner_mod.text_of(tuple(description["nominal"][a]
                                                       for a in corner_mod.AXES)))
    header = liberty.kit_header(kit.kit_liberty(description["pad"], description["process"],
                                                description["kit_corner"]))
    ports = decks.subckt_ports(net, description["pad"])
    caps = {pin: 0.5 * (v["c_rise"] + v["c_fall"]) for pin, v in input_caps.items()}
    return liberty.write(description, corner, tables,
                         0.5 * (pad_cap["c_rise"] + pad_cap["c_fall"]), header,
                         kit.lef_area(description["pad"]), ports,
                         netlist.pin_directions(schematic, description["pad"]),
                         "the decision run's direct ngspice runs", (), caps)


# MEDIANS

def medians(entries, key):
    groups = {}
    for entry in entries:
        groups.setdefault(key(entry), []).append(abs(entry["error"]))
    return {name: {"median_pct": 100.0 * statistics.median(v), "entries": len(v)}
            for name, v in sorted(groups.items())}


def kind_of(quantity):
    return "delay" if quantity.startswith("cell_") else "slew"


def arc_mode(entry):
    return entry["arc"]


def released_arcs(description):
    """(related pin, when literals) of every arc the pad description releases."""
    found = set()
    for arc_class in description["arc_class"]:
        for mode in arc_class["modes"]:
            when = liberty.when_of(description, mode, arc_class["related_pin"])
            found.add((arc_class["related_pin"], " & ".join(sorted(liberty.literals(when)))))
    return found


def is_released(entry, released):
    related = entry["arc"].split("->", 1)[0]
    literals = entry["arc"].split(" ", 2)[2]
    return (related, literals) in released


def summary(comparison, released):
    """Medians over the written library (the released modes), per arc and mode, per kind,
    and for the disable arcs apart."""
    entries = comparison["entries"]
    written = [e for e in entries if is_released(e, released)]
    disable = [e for e in entries if "three_state_disable" in e["arc"]]
    out = {
        "written_pct": 100.0 * statistics.median(abs(e["error"]) for e in written)
        if written else None,
        "written_entries": len(written),
        "all_pct": comparison["median_pct"], "all_entries": len(entries),
        "by_arc": medians(entries, arc_mode),
        "by_kind": medians(entries, lambda e: kind_of(e["quantity"])),
        "written_by_kind": medians(written, lambda e: kind_of(e["quantity"])),
        "disable": medians(disable, lambda e: "disable"),
        "written_without_disable_pct": 100.0 * statistics.median(
            abs(e["error"]) for e in written if "three_state_disable" not in e["arc"])
        if written else None,
        "unmatched": comparison["unmatched"],
    }
    return out


def netlist_of(pad, name, build):
    """The plain schematic, or the extraction that upvt extract left."""
    from . import extract
    if name == "plain":
        return netlist.prepare(pad, Path(build) / "netlist")[0]
    return extract.of_record(pad, build, dict(pads.load(pad), netlist=name))


def run(pad, name, net=None, workers=None, build="build"):
    """The decision run on one netlist."""
    net = net or netlist_of(pad, name, build)
    released = released_arcs(pads.load(pad))
    description = every_mode(pads.load(pad))
    workers = workers or ngspice.default_workers()
    kit_path = kit.kit_liberty(pad, description["process"], description["kit_corner"])
    schematic, _ = netlist.prepare(pad, Path(build) / "netlist")
    cache = ngspice.Cache(Path(build) / "decision" / "cache")
    run_root = Path(build) / "runs" / pad / "decision"
    tables, pad_cap, input_caps, cost, failures = nominal_tables(
        description, net, workers, run_root, cache, name)
    out = {"pad": pad, "name": name, "netlist": str(net), "cost": cost,
           "failures": failures}
    if failures:
        return out
    text = library_text(description, tables, pad_cap, input_caps, net, schematic)
    lib = Path(build) / "decision" / f"{pad}__{name}.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(text)
    comparison = check.kit_comparison(description, text, kit_path,
                                      check.KIT_MEDIAN_PCT["extracted"])
    out.update(pad_cap_pf=pad_cap, input_caps_pf=input_caps,
               medians=summary(comparison, released), entries=comparison["entries"])
    return out


def main(pad, name, net=None, workers=None, build="build"):
    from . import extract
    try:
        out = run(pad, name, net, workers, build)
    except (kit.KitError, pads.PadError, ngspice.RunError,
            liberty.LibertyError, check.CheckError, extract.ExtractError) as error:
        print(f"upvt decide: {error}", file=sys.stderr)
        return 2
    path = Path(build) / "decision" / f"{pad}.{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1, default=float))
    if out["failures"]:
        print(f"upvt decide: {name}: {len(out['failures'])} failed points, first "
              f"{out['failures'][0]}")
        return 1
    m = out["medians"]
    bound = check.KIT_MEDIAN_PCT["extracted"]
    meets = "meets" if m["written_pct"] <= bound else "misses"
    print(f"upvt decide: {name}: written library median {m['written_pct']:.2f}% over "
          f"{m['written_entries']} entries, every mode {m['all_pct']:.2f}%; it {meets} the "
          f"{bound:g}% that the switch needs")
    print(f"upvt decide: {path}")
    return 0
