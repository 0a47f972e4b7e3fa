import hashlib
import json
import math
import statistics
import sys
from pathlib import Path

from . import corner as corner_mod, extract, grid as grid_mod, identify, kit, liberty
from . import model as model_mod
from . import netlist, ngspice, pads, pending, predict, sample
from .surrogate import Multilinear

# The bound on delay and slew against direct runs: 5% or 2 ps, whichever is larger.
BOUND_PCT = 5.0
BOUND_PS = 2.0
# The bound on the median error against the kit's tables follows the netlist that the model
# was fitted on.
KIT_MEDIAN_PCT = {"extracted": 10.0, "plain": 25.0}

SAYS = "accuracy miss"


class CheckError(Exception):
    pass


def interpolate(index_1, index_2, values, x, y):
    """A table at (transition, load); a table without a load index ignores the load."""
    if not index_2:
        return float(Multilinear([index_1], values)((x,)))
    return float(Multilinear([index_1, index_2], values)((x, y)))


def error_of(predicted, direct):
    """Relative error and excess over the bound, both signed by predicted - direct."""
    difference = predicted - direct
    allowed = max(BOUND_PCT / 100.0 * abs(direct), BOUND_PS / 1000.0)
    return difference / abs(direct), abs(difference) / allowed


def midpoints(values):
    return [0.5 * (a + b) for a, b in zip(values[:-1], values[1:])]


def find_arc(arcs, pin, related_pin, timing_type, when):
    key = (pin, related_pin, timing_type, liberty.literals(when))
    if key not in arcs:
        raise CheckError(f"written Liberty has no {timing_type} arc {related_pin} to {pin} "
                         f"when {when}")
    return arcs[key]


# KIT COMPARISON

def kit_bound(provenance):
    """The kit median bound of the netlist a model records."""
    kind = provenance.get("netlist_kind")
    if kind not in KIT_MEDIAN_PCT:
        raise CheckError(f"the model records netlist kind {kind!r}, which has no kit median "
                         f"bound")
    return KIT_MEDIAN_PCT[kind]


def inside(value, index):
    return index[0] - 1e-12 <= value <= index[-1] + 1e-12


def kit_comparison(description, ours_text, kit_path, bound):
    """Our written tables against the kit's at the nominal corner, both ways: the kit's
    table read at our index points, and ours read at the kit's own points inside our
    index. The kit indexes total load, so its index is shifted by its PAD capacitance. The
    gate takes the larger of the two medians."""
    ours, _ = liberty.read_tables(ours_text)
    kit_arcs, kit_caps = liberty.read_tables(kit.require(kit_path).read_text())
    entries, unmatched, reverse = [], [], []
    for (pin, related, timing_type, when), tables in ours.items():
        kit_tables = kit_arcs.get((pin, related, timing_type, when))
        if kit_tables is None:
            unmatched.append(f"{related}->{pin} {timing_type} {' & '.join(sorted(when))}")
            continue
        if pin not in kit_caps:
            raise CheckError(f"the kit Liberty gives no capacitance for {pin}")
        shift = kit_caps[pin]
        for quantity, (index_1, index_2, values) in tables.items():
            if quantity not in kit_tables:
                unmatched.append(f"{related}->{pin} {quantity}")
                continue
            k1, k2, kv = kit_tables[quantity]
            arc = f"{related}->{pin} {timing_type} {' & '.join(sorted(when))}"
            mode = mode_of_when(when, arc)
            # A table without a load index holds PAD, so it meets the kit at no external load.
            for i, transition in enumerate(index_1):
                for j, load in enumerate(index_2 or [0.0]):
                    ours_value = float(values[i, j] if index_2 else values[i])
                    reference = interpolate(k1, k2, kv, transition, load + shift)
                    entries.append({"arc": arc, "mode": mode, "quantity": quantity,
                                    "transition": transition, "load": load,
                                    "ours": ours_value, "kit": reference,
                                    "error": ours_value / reference - 1.0})
            kit_loads = [c - shift for c in k2] if index_2 else [0.0]
            for i, transition in enumerate(k1):
                if not inside(transition, index_1):
                    continue
                for j, load in enumerate(kit_loads):
                    if index_2 and not inside(load, index_2):
                        continue
                    reference = float(kv[i, j]) if index_2 else \
                        interpolate(k1, k2, kv, transition, shift)
                    ours_value = interpolate(index_1, index_2, values, transition, load)
                    reverse.append({"arc": arc, "mode": mode, "quantity": quantity,
                                    "transition": transition, "load": load,
                                    "ours": ours_value, "kit": reference,
                                    "error": ours_value / reference - 1.0})
    if not reverse:
        raise CheckError("no point of the kit's index lies inside the written tables' index")
    by_mode = mode_medians(entries, reverse, bound)
    left_out = sorted(m for m, medians in by_mode.items() if medians["verdict"] == "miss")
    written = [e for e in entries if e["mode"] not in left_out]
    written_reverse = [e for e in reverse if e["mode"] not in left_out]
    # With every mode past the bound nothing is written, so the gate takes them all and
    # misses.
    if not written or not written_reverse:
        written, written_reverse = entries, reverse
    at_ours, _ = median_verdict([e["error"] for e in written], bound)
    at_kit, _ = median_verdict([e["error"] for e in written_reverse], bound)
    median = max(at_ours, at_kit)
    verdict = "pass" if median <= bound else "miss"
    by_arc = {}
    for name, group in (("at_ours_pct", entries), ("at_kit_pct", reverse)):
        errors = {}
        for e in group:
            errors.setdefault(e["arc"], []).append(abs(e["error"]))
        for arc, values in errors.items():
            by_arc.setdefault(arc, {})[name] = 100.0 * statistics.median(values)
    split = {}
    for kind, names in (("delays", ("cell_rise", "cell_fall")),
                        ("slews", ("rise_transition", "fall_transition"))):
        errors = [e["error"] for e in written if e["quantity"] in names]
        if errors:
            split[kind] = statistics.median(abs(e) for e in errors) * 100.0
    return {"median_pct": median, "bound_pct": bound, "entries": entries,
            "unmatched": unmatched, "verdict": verdict, "median_by_kind_pct": split,
            "median_at_ours_pct": at_ours, "median_at_kit_pct": at_kit,
            "kit_points": reverse, "by_arc": by_arc, "by_mode": by_mode,
            "modes_left_out": left_out, "written_entries": len(written),
            "written_kit_points": len(written_reverse)}


def mode_of_when(when, arc):
    """The mode name of a compared arc from the DM and SLOW literals of its `when`."""
    levels = {}
    for literal in when:
        name = literal.lstrip("!")
        if name in ("DM[2]", "DM[1]", "DM[0]", "SLOW"):
            levels[name] = "0" if literal.startswith("!") else "1"
    if len(levels) != 4:
        raise CheckError(f"the arc {arc!r} names no whole DM code and SLOW level in its when")
    return f"dm={levels['DM[2]']}{levels['DM[1]']}{levels['DM[0]']},slow={levels['SLOW']}"


def mode_medians(entries, reverse, bound):
    """Each mode's kit median both ways and its verdict on the larger. A mode with no kit
    point inside its index is judged at our points alone."""
    groups = {}
    for name, group in (("at_ours_pct", entries), ("at_kit_pct", reverse)):
        for e in group:
            groups.setdefault(e["mode"], {}).setdefault(name, []).append(
                abs(e["error"]))
    found = {}
    for mode, errors in sorted(groups.items()):
        medians = {k: 100.0 * statistics.median(v) for k, v in errors.items()}
        medians["median_pct"] = max(medians.values())
        medians["verdict"] = "pass" if medians["median_pct"] <= bound else "miss"
        found[mode] = medians
    return found


def mode_key(pad, mode):
    return f"mode:{pad}:{mode}"


def mode_excused(pad, mode, medians, excluded):
    """A mode that misses the kit median stands only where signoff/pending names it with
    both of its medians."""
    key = mode_key(pad, mode)
    measured = [medians[k] for k in ("at_ours_pct", "at_kit_pct") if k in medians]
    if key not in excluded:
        return False, (f"{mode} misses the kit median with {medians['median_pct']:.2f}% and "
                       f"no row {key}")
    stated = [float(w.rstrip("%,;")) for w in excluded[key].split()
              if w.rstrip(",;").endswith("%")
              and w.rstrip("%,;").replace(".", "", 1).isdigit()]
    if len(stated) < len(measured) or \
            any(abs(s - m) > 0.5 for s, m in zip(stated, measured)):
        return False, (f"{key} states {stated or 'no median'}, measured "
                       f"{', '.join(f'{m:.2f}%' for m in measured)}")
    return True, (f"{mode} misses the kit median with {medians['median_pct']:.2f}%, left out "
                  f"of the written library in signoff/pending")


def median_verdict(errors, bound):
    if not errors:
        raise CheckError("no table of the written library matched the kit's")
    median = statistics.median(abs(e) for e in errors) * 100.0
    return median, "pass" if median <= bound else "miss"


# HELD-OUT CORNERS

def entry_keys(corners, transitions, loads, entries):
    """Table entries to simulate at each held-out corner: every index point and the centre
    of every table cell, or CI's fixed subset of both ends of the load index at the first
    transition, the last transition at the largest load, and the centre of the first cell."""
    if entries == "all":
        return (sample.table_keys(corners, transitions, loads) +
                sample.table_keys(corners, midpoints(transitions), midpoints(loads)))
    if entries == "fixed":
        if not loads:
            chosen = [(transitions[0], None), (midpoints(transitions)[0], None)]
        else:
            chosen = [(transitions[0], loads[0]), (transitions[0], loads[-1]),
                      (transitions[-1], loads[-1]),
                      (midpoints(transitions)[0], midpoints(loads)[0])]
        return [(tuple(pvt), t, c) for pvt in corners for t, c in chosen]
    if entries == "release":
        whole = entry_keys(corners[:WHOLE_CORNERS], transitions, loads, "all")
        chosen = [(t, c) for t in (transitions[0], transitions[-1])
                  for c in ((loads[0], loads[-1]) if loads else (None,))]
        chosen.append((widest_centre(transitions), widest_centre(loads) if loads else None))
        return whole + [(tuple(pvt), t, c) for pvt in corners[WHOLE_CORNERS:]
                        for t, c in chosen]
    raise CheckError(f"entries {entries!r} is not 'all', 'release' or 'fixed'")


# The release check takes whole tables at its first corners and, at the others, the ends
# of every table with the centre of its widest interval.
WHOLE_CORNERS = 4


def widest_centre(values):
    """The centre of an index's widest interval, the first of equal ones."""
    if len(values) < 2:
        raise CheckError(f"index {values} has no interval")
    widths = [b - a for a, b in zip(values[:-1], values[1:])]
    at = widths.index(max(widths))
    return 0.5 * (values[at] + values[at + 1])


def lattice_points(model):
    """Every grid and intermediate point that identification reached for any unit of a
    model."""
    found = set()
    for name, record in model["identification"].items():
        grids = [r["lines"] for r in record.get("rounds", [])] + [model["grids"][name]]
        for lines in grids:
            found |= set(identify.points_of(lines)) | set(identify.round_points(lines))
    return found


def refuse_lattice(corners, model):
    reached = {tuple(round(v, 6) for v in p) for p in lattice_points(model)}
    for corner in corners:
        if tuple(round(v, 6) for v in corner) in reached:
            raise CheckError(f"held-out corner {corner_mod.text_of(corner)} is a grid or "
                             f"intermediate point of the model's identification")


# HELD-OUT RECORDS
# The release's direct runs are committed one record per entry, and a check reads a record
# only where its table key, corner, transition and load are those asked for and it was run
# on the same text of the netlist of record.

def holdout_path(pad, process):
    return model_mod.release_path(pad, process).with_name(f"{pad}.{process}.holdout.json")


def read_records(path, net):
    """{(arc, mode, key, corner, transition, load): measures} from a committed file, or
    nothing where there is none or it was run on another netlist text."""
    if not path.is_file():
        return {}
    data = model_mod.json_object(path, "held-out records")
    if "records" not in data or "netlist" not in data:
        raise CheckError(f"held-out records {path} are garbled: they lack records or netlist")
    if data["netlist"] != netlist.body_hash(net):
        return {}
    found = {}
    for record in data["records"]:
        try:
            key = (record["arc"], record["mode"], record["key"], tuple(record["corner"]),
                   record["transition"], record["load"])
            found[key] = {k: float(v) for k, v in record["measures"].items()}
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"held-out records {path} hold a garbled record: {error}")
    return found


def merged_records(earlier, used):
    """The records a release check writes: its own, and the earlier ones of the same tables
    under the same keys, so that a check on fewer entries keeps whole tables that a later
    check reads."""
    tables = {record[:3] for record in used}
    kept = {k: v for k, v in earlier.items() if k[:3] in tables}
    return {**kept, **used}


def write_records(path, records, net, command):
    rows = [{"arc": arc, "mode": mode, "key": key, "corner": list(corner),
             "transition": transition, "load": load, "measures": measures}
            for (arc, mode, key, corner, transition, load), measures in sorted(
                records.items(), key=repr)]
    path.write_text(json.dumps({"generator": f"generated by '{command}' from ngspice runs; "
                                             f"do not edit",
                                "netlist": netlist.body_hash(net),
                                "ngspice": ngspice.ngspice_version(), "records": rows},
                               separators=(",", ":")) + "\n")


def holdout_check(description, pad, corners, build, workers, cache, net, entries="all",
                  committed=False, modes=None, records=None):
    """Direct runs at every held-out corner against the Liberty that predict's path writes
    from the corner's text, in every mode of the model or in those given. Entries found in
    records are read, the rest simulated. Returns the results, the counts and the records of
    every entry."""
    written, model = {}, None
    for pvt in corners:
        _, lib_text, _ = predict.library_text(pad, corner_mod.text_of(pvt), build,
                                              exclude_misses=False, committed=committed)
        written[pvt] = liberty.read_tables(lib_text)[0]
    model = model_mod.load(pad, None, build, committed)
    refuse_lattice(corners, model)
    held = model_mod.held_tables(model)
    table_keys = model_mod.rendered_keys(description, held, net)["tables"]
    records = dict(records or {})
    used = {}
    results = []
    counts = {"simulated": 0, "cached": 0, "read": 0}
    run_root = Path(build) / "runs" / pad / "check"
    for arc_class in description["arc_class"]:
        requests, indices, direct = [], {}, {}
        for mode in map(pads.parse_mode, arc_class["modes"]):
            name = pads.mode_name(mode)
            if f"{arc_class['name']}:{name}" not in held or \
                    (modes is not None and name not in modes):
                continue
            index = pads.index_of(arc_class, mode)
            indices[name] = index
            key = table_keys[f"{arc_class['name']}:{name}"]
            for entry in entry_keys(corners, index["transition_ns"], index["load_pf"],
                                    entries):
                record = (arc_class["name"], name, key) + entry
                if record in records:
                    direct[(name, entry)] = records[record]
                    counts["read"] += 1
                else:
                    requests.append((mode, entry))
        # Held-out runs keep SLOW=1 on every edge, so they measure the tables that the
        # sample took at SLOW=0 for the kinds SLOW does not act on.
        if requests:
            ran, failed, done = sample.run_tables(description, arc_class, requests, workers,
                                                  run_root, cache, net, label="holdout",
                                                  collapse=False)
            for name in ("simulated", "cached"):
                counts[name] += done[name]
            if failed:
                raise CheckError(f"direct runs failed: {failed[0]['message']} at "
                                 f"{failed[0]['point']} ({len(failed)} points, first in "
                                 f"{failed[0]['run']})")
            direct.update(ran)
        for (mode_text, (pvt, transition, load)), measures in direct.items():
            used[(arc_class["name"], mode_text, table_keys[f"{arc_class['name']}:{mode_text}"],
                  pvt, transition, load)] = measures
            transitions = indices[mode_text]["transition_ns"]
            loads = indices[mode_text]["load_pf"]
            key = predict.arc_key(pad, arc_class["name"], mode_text)
            when = liberty.when_of(description, mode_text, arc_class["related_pin"])
            timing_type, _ = pads.timing_of(description, arc_class, mode_text)
            tables = find_arc(written[pvt], arc_class["pin"], arc_class["related_pin"],
                              timing_type, when)
            for quantity, measure in pads.mode_measures(description, arc_class,
                                                        mode_text).items():
                index_1, index_2, values = tables[quantity]
                predicted = interpolate(index_1, index_2, values, transition, load)
                relative, excess = error_of(predicted, measures[measure])
                results.append({"arc": key, "corner": corner_mod.text_of(pvt),
                                "quantity": quantity, "transition": transition,
                                "load": load,
                                "on_index": transition in transitions and
                                (load in loads if loads else load is None),
                                "predicted": predicted, "direct": measures[measure],
                                "error_pct": 100.0 * relative, "excess": excess})
    return results, counts, used


# MODEL FAMILIES

def family_errors(pad, results, checked, build="build"):
    """Relative errors of every held-out entry under each model family fitted to the grid
    values of the checked model, per mode: the streams of Table 1 of "Power Models for
    Semi-autonomous RTL Macros"."""
    from .families import FAMILIES
    if checked["model"] != "cnd":
        raise model_mod.ModelError(f"the families are fitted to a cnd model's grid values, "
                                   f"and the checked model is {checked['model']}")
    data = model_mod.samples_from_model(checked, pads.load(pad))
    errors = {}
    for family in FAMILIES:
        model = model_mod.fit(pad, family, build, write_files=False, data=data,
                              say=lambda line: None)
        looked_up = {}
        for item in results:
            corner = corner_mod.parse(item["corner"], model["box"])
            if item["corner"] not in looked_up:
                looked_up[item["corner"]] = model_mod.lookup(model, corner)[0]
            _, _, arc, mode = item["arc"].split(":", 3)
            table = next(t for t in looked_up[item["corner"]] if (t["arc"], t["mode"],
                         t["quantity"]) == (arc, mode, item["quantity"]))
            predicted = interpolate(table["transition_ns"], table["load_pf"], table["values"],
                                    item["transition"], item["load"])
            errors.setdefault((mode, family), []).append(predicted / item["direct"] - 1.0)
    return errors


def family_table(errors):
    from .families import FAMILIES, table_one
    modes = sorted({mode for mode, _ in errors})
    return table_one([(mode, family, errors[(mode, family)]) for mode in modes
                      for family in FAMILIES])


# The first release's fixed grid, 2 x 5 x 5 with whole tables at every point.
FIXED_GRID_POINTS = 50


def identification_rows(model, description=None):
    """Per unit of the model, the rounds identification ran, the grid it fitted, its
    grid points, the simulated points off that grid, and the transients that its values
    took, in this sample or from the committed model. With the pad description, also the
    transients of the full grid and of the first release's fixed grid."""
    rows = []
    for name, record in model["identification"].items():
        lines = model["grids"].get(name)
        fields = ("rounds", "points", "transients", "stopped", "next_points")
        if not isinstance(lines, dict) or any(a not in lines for a in corner_mod.AXES) or \
                not isinstance(record, dict) or any(k not in record for k in fields) or \
                not record["rounds"]:
            raise CheckError(f"the model's identification of {name} is garbled: it needs "
                             f"its grid lines and {', '.join(fields)} with one round or more")
        grid_points = len(grid_mod.points(lines))
        last = record["rounds"][-1]
        rows.append({"unit": name, "rounds": len(record["rounds"]),
                     "grid": grid_mod.shape_text(lines),
                     "grid_points": grid_points,
                     "intermediate_points": record["points"] - grid_points,
                     "transients": record["transients"], "worst_pct": last["worst_pct"],
                     "stopped": record["stopped"], "next_points": record["next_points"],
                     "subgrid": (record.get("subgrid") or {}).get("loads")})
        if description is not None:
            depth = identify.rules(description)["depth"]
            whole = sample.point_transients(description, [name])
            # A grid line is never closer than two lattice steps, so the full grid has
            # 2 ** (depth - 1) + 1 lines an axis.
            rows[-1].update(point_transients=whole,
                            full_grid_transients=whole * (2 ** (depth - 1) + 1) ** 3,
                            fixed_grid_transients=whole * FIXED_GRID_POINTS)
    return rows


def break_even(model, description):
    """The sample's transients in all, and the direct corners over the same units and
    whole tables that they would pay for; None where the model does not record them."""
    used = model.get("sample", {}).get("transients_used")
    if used is None:
        return None
    corner = sample.point_transients(description, list(model["identification"]))
    return {"transients": used, "corner_transients": corner, "corners": used / corner}


def identification_text(row):
    rounds = "1 round" if row["rounds"] == 1 else f"{row['rounds']} rounds"
    text = (f"{row['unit']} on {row['grid']} lines after {rounds}, "
            f"{row['grid_points']} grid points and {row['intermediate_points']} intermediate "
            f"points, {row['transients']} transients, worst {row['worst_pct']:.2f}% at the "
            f"last round's intermediate points")
    if "full_grid_transients" in row:
        text += (f"; the full grid would take {row['full_grid_transients']:,} and the first "
                 f"release's fixed grid {row['fixed_grid_transients']:,}")
    if row.get("subgrid"):
        text += (f", off its anchors a sub-grid of {len(row['subgrid'])} loads "
                 f"({', '.join(f'{c:g}' for c in row['subgrid'])} pF)")
    if row["stopped"] == "budget":
        text += (f", stopped by the budget above its share; the next round needs "
                 f"{row['next_points']} more PVT points")
    elif row["stopped"] == "depth":
        text += ", stopped above its share at the finest spacing"
    return text


def summarise(results, excluded):
    arcs = {}
    for item in results:
        arc = arcs.setdefault(item["arc"], {"worst_pct": 0.0, "worst_excess": 0.0,
                                            "worst_at": None, "points": 0})
        arc["points"] += 1
        if not math.isfinite(item["excess"]) or not math.isfinite(item["error_pct"]):
            raise CheckError(f"{item['arc']} {item['quantity']} at {item['corner']}: the "
                             f"error is not finite (table {item['predicted']}, ngspice "
                             f"{item['direct']})")
        if arc["worst_at"] is None or item["excess"] > arc["worst_excess"]:
            arc["worst_excess"] = item["excess"]
            arc["worst_at"] = {k: item[k] for k in ("corner", "quantity", "transition", "load",
                                                     "predicted", "direct")}
        arc["worst_pct"] = max(arc["worst_pct"], abs(item["error_pct"]))
    for key, arc in arcs.items():
        arc["verdict"] = "pass" if arc["worst_excess"] <= 1.0 else "miss"
        if arc["verdict"] == "miss" and key in excluded:
            arc["excluded_by"] = excluded[key]
    return arcs


def excused(key, arc, excluded):
    """A miss stands only where signoff/pending names the arc and the error measured."""
    if key not in excluded:
        return False, f"{key} misses with {arc['worst_pct']:.2f}% worst and no exclusion row"
    stated = [float(w.rstrip("%")) for w in excluded[key].split() if w.endswith("%")
              and w.rstrip("%").replace(".", "", 1).isdigit()]
    if not stated or min(abs(s - arc["worst_pct"]) for s in stated) > 0.5:
        return False, (f"{key} exclusion row states {stated or 'no error'}, measured "
                       f"{arc['worst_pct']:.2f}%")
    return True, f"{key} misses with {arc['worst_pct']:.2f}% worst, excluded in signoff/pending"


def main(pad, holdout, seed, report, workers=None, build="build", entries="all",
         release=False, families=False, which="all"):
    try:
        description = pads.load(pad)
        pads.mode_choice(which)
        if release and (entries not in ("all", "release") or which != "all"):
            raise CheckError("--release needs the release entries or whole tables of every "
                             "mode (--entries release or all, --modes all)")
        model = model_mod.load(pad, None, build, committed=release)
        modes = pads.selected_modes(description, which,
                                    model_mod.held_modes(model_mod.held_tables(model)))
        net = extract.of_record(pad, build, description)
        records_path = holdout_path(pad, description["process"])
        records = read_records(records_path, net)
        bound = kit_bound(model["provenance"])
        cache = ngspice.Cache(Path(build) / "cache")
        workers = workers or ngspice.default_workers()
        nominal = corner_mod.text_of(tuple(description["nominal"][a] for a in corner_mod.AXES))
        _, nominal_text, _ = predict.library_text(pad, nominal, build, exclude_misses=False,
                                                  committed=release)
        kit_path = kit.kit_liberty(pad, description["process"], description["kit_corner"])
        comparison = kit_comparison(description, nominal_text, kit_path, bound)
        corners = sample.holdout_corners(description, holdout, seed)
        if not corners:
            raise CheckError("--holdout must name at least one corner")
        results, counts, used = holdout_check(description, pad, corners, build, workers, cache,
                                              net, entries, release, modes, records)
    except (CheckError, corner_mod.CornerError, model_mod.ModelError, liberty.LibertyError,
            kit.KitError, pads.PadError, ngspice.RunError, extract.ExtractError) as error:
        print(f"upvt check: {error}", file=sys.stderr)
        return 2

    excluded = pending.arc_rows()
    try:
        arcs = summarise(results, excluded)
    except CheckError as error:
        print(f"upvt check: {error}", file=sys.stderr)
        return 2
    misses, notes = [], []
    print(f"upvt check: model {model['path']}, value digest {model['digest'][:12]}")
    print(f"upvt check: {counts['simulated']} transients simulated, {counts['cached']} read "
          f"from the cache, {counts['read']} entries read from {records_path.name}, "
          f"{len(corners)} held-out corners, {entries} entries, "
          f"{'every mode' if modes is None else 'CI modes ' + '; '.join(modes)}")
    identification = identification_rows(model, description)
    for row in identification:
        print(f"upvt check: identification of {identification_text(row)}")
    cost = break_even(model, description)
    if cost is None:
        print("upvt check: the model does not record its sample's transients in all, so no "
              "break-even is given")
    else:
        print(f"upvt check: the sample took {cost['transients']:,} transients in all, the cost "
              f"of {cost['corners']:.1f} direct corners of {cost['corner_transients']} "
              f"transients each")
    for key, arc in sorted(arcs.items()):
        at = arc["worst_at"]
        load = "PAD held" if at["load"] is None else f"{at['load']:g} pF"
        print(f"upvt check: {key} worst {arc['worst_pct']:.2f}% over {arc['points']} "
              f"entries; largest against the bound: {at['quantity']} at {at['corner']}, "
              f"{at['transition']:g} ns, {load}, table {at['predicted']:.4f} ns, "
              f"ngspice {at['direct']:.4f} ns: {arc['verdict']}")
        if arc["verdict"] == "miss":
            ok, message = excused(key, arc, excluded)
            (notes if ok else misses).append(message)
    print(f"upvt check: kit median {comparison['median_pct']:.2f}%, the larger of "
          f"{comparison['median_at_ours_pct']:.2f}% over {comparison['written_entries']} "
          f"entries at our index points and {comparison['median_at_kit_pct']:.2f}% over "
          f"{comparison['written_kit_points']} at the kit's, on the modes written (bound "
          f"{bound:g}%): {comparison['verdict']}")
    for arc, medians in sorted(comparison["by_arc"].items()):
        both = ", ".join(f"{medians[k]:.2f}% at {where} points" for k, where in
                         (("at_ours_pct", "our"), ("at_kit_pct", "the kit's")) if k in medians)
        print(f"upvt check: kit median of {arc}: {both} (reported)")
    mode_rows = pending.mode_rows()
    for mode, medians in comparison["by_mode"].items():
        print(f"upvt check: kit median of {mode} {medians['median_pct']:.2f}%, "
              f"{medians['at_ours_pct']:.2f}% at our points"
              + (f" and {medians['at_kit_pct']:.2f}% at the kit's" if "at_kit_pct" in medians
                 else ", no kit point inside its index")
              + f": {medians['verdict']}")
        if medians["verdict"] == "miss":
            ok, message = mode_excused(pad, mode, medians, mode_rows)
            (notes if ok else misses).append(message)
    for kind, value in comparison["median_by_kind_pct"].items():
        print(f"upvt check: kit median of {kind} {value:.2f}% (reported)")
    for item in comparison["unmatched"]:
        print(f"upvt check: no kit table for {item}")
    if comparison["verdict"] == "miss":
        misses.append(f"kit median {comparison['median_pct']:.2f}% against "
                      f"{bound:g}%")

    table = None
    if families:
        try:
            table = family_table(family_errors(pad, results, model, build))
        except (model_mod.ModelError, ValueError) as error:
            print(f"upvt check: model families: {error}", file=sys.stderr)
            return 2
        print("upvt check: model families on the held-out entries (reported, not a gate)")
        for row in table:
            print(f"upvt check:   {row['stream']:<16} {row['family']:<4} AvgErr "
                  f"{row['avg_err_pct']:6.2f}%  StdDev {row['std_dev_pct']:6.2f}%  "
                  f"N {row['n']}")

    out = {"pad": pad, "seed": seed, "entries": entries, "modes": modes or "all",
           "holdout": [corner_mod.text_of(c) for c in corners],
           "model": {"path": model["path"], "digest": model["digest"]},
           "transients": counts, "arcs": arcs, "results": results, "kit": comparison,
           "misses": misses, "excused": notes, "families": table,
           "identification": identification, "break_even": cost}
    path = Path(build) / "check" / f"{pad}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    if report:
        from . import report as report_mod
        report_mod.write(report, out)
    if release:
        write_summary(model_mod.summary_path(pad, description["process"]), out, holdout)
        write_records(records_path, merged_records(records, used), net,
                      f"upvt check --holdout {holdout} --seed {seed} --entries {entries} "
                      f"--release")
    for note in notes:
        print(f"upvt check: {note}")
    if misses:
        for miss in misses:
            print(f"upvt check: {SAYS}: {miss}")
        return 1
    print("upvt check: pass")
    return 0


def write_summary(path, out, holdout):
    """The committed record of a whole-table check on the committed model."""
    summary = {
        "generator": f"generated by 'upvt check --holdout {holdout} --seed {out['seed']} "
                     f"--release' on the committed model",
        "pad": out["pad"], "digest": out["model"]["digest"], "seed": out["seed"],
        "entries": out["entries"], "holdout": out["holdout"],
        "transients": out["transients"]["simulated"] + out["transients"]["cached"],
        "entries_read": out["transients"]["read"],
        "arcs": {key: {"worst_pct": round(arc["worst_pct"], 3), "points": arc["points"],
                       "verdict": arc["verdict"], "worst_at": arc["worst_at"]}
                 for key, arc in sorted(out["arcs"].items())},
        "kit_median_pct": round(out["kit"]["median_pct"], 3),
        "kit_bound_pct": out["kit"]["bound_pct"],
        "kit_median_by_kind_pct": {k: round(v, 3)
                                   for k, v in out["kit"]["median_by_kind_pct"].items()},
        "kit_median_at_ours_pct": round(out["kit"]["median_at_ours_pct"], 3),
        "kit_median_at_kit_pct": round(out["kit"]["median_at_kit_pct"], 3),
        "kit_median_by_arc_pct": {arc: {k: round(v, 3) for k, v in medians.items()}
                                  for arc, medians in sorted(out["kit"]["by_arc"].items())},
        "kit_median_by_mode_pct": {mode: {k: (round(v, 3) if k != "verdict" else v)
                                          for k, v in medians.items()}
                                   for mode, medians in out["kit"]["by_mode"].items()},
        "modes_left_out": out["kit"]["modes_left_out"],
        "misses": out["misses"], "excused": out["excused"],
    }
    summary["summary_digest"] = summary_digest(summary)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")


def summary_digest(summary):
    """Hash of a check summary but its own digest, so that an edit to it shows."""
    body = {k: v for k, v in summary.items() if k != "summary_digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True,
                                     separators=(",", ":")).encode()).hexdigest()
