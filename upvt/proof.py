import json
import math
import shutil
import sys
from pathlib import Path

from . import corner as corner_mod, extract, grid as grid_mod, kit, model as model_mod, ngspice
from . import pads, sample

# A fresh run must equal the committed value within this fraction.
LIMIT = 1e-3


class ProofError(Exception):
    pass


def difference(fresh, committed):
    if committed == 0:
        raise ProofError("a committed value is zero")
    return fresh / committed - 1.0


def proof_entries(model, per_table=2, modes=None):
    """Grid entries per table: the last grid point on every axis at the first transition
    and the smallest load, and with two a table, the first grid point on every axis at the
    last transition and the largest load. With modes, only the tables of those modes."""
    if per_table not in (1, 2):
        raise ProofError(f"the proof takes 1 or 2 entries a table, not {per_table}")
    absent = [m for m in modes or [] if m not in {t["mode"] for t in model["tables"]}]
    if absent:
        raise ProofError(f"the committed model holds no table of {', '.join(absent)}")
    entries, seen = [], set()
    for table in model["tables"]:
        name = (table["arc"], table["mode"])
        if name in seen or (modes is not None and table["mode"] not in modes):
            continue
        seen.add(name)
        lines = model["grids"][table["mode"]]
        hot = tuple(lines[a][-1] for a in corner_mod.AXES)
        cold = tuple(lines[a][0] for a in corner_mod.AXES)
        loads = table["load_pf"] or [None]
        entries.append((table["arc"], table["mode"], hot, table["transition_ns"][0],
                        loads[0]))
        if per_table == 2:
            entries.append((table["arc"], table["mode"], cold, table["transition_ns"][-1],
                            loads[-1]))
    return entries


def rebuilt_entries(model, modes=None):
    """One entry a table that the sub-grid left out, so rebuilt from the anchors: the first
    grid point that is no anchor, the last transition and the left-out load nearest the
    middle of the index in log load."""
    found = []
    for table in model["tables"]:
        if modes is not None and table["mode"] not in modes:
            continue
        subgrid = model["identification"][table["mode"]].get("subgrid")
        loads = table["load_pf"]
        if not model_mod.thinned(subgrid, loads):
            continue
        left_out = [c for c in loads if c not in subgrid["loads"]]
        if not left_out:
            continue
        anchors = {tuple(p) for p in subgrid["anchors"]}
        pvt = next((p for p in grid_mod.points(model["grids"][table["mode"]])
                    if p not in anchors), None)
        if pvt is None:
            continue
        middle = math.sqrt(loads[0] * loads[-1])
        load = min(left_out, key=lambda c: (abs(math.log(c / middle)), c))
        entry = (table["arc"], table["mode"], pvt, table["transition_ns"][-1], load)
        if entry not in found:
            found.append(entry)
    return found


def committed_value(model, arc, mode, quantity, pvt, transition, load):
    table = next(t for t in model["tables"] if (t["arc"], t["mode"], t["quantity"]) ==
                 (arc, mode, quantity))
    values = grid_mod.value_at(model["grids"][mode], table["values"], pvt)
    index = (table["transition_ns"].index(transition),)
    if table["load_pf"]:
        index += (table["load_pf"].index(load),)
    return float(values[index])


SUMMARY_FIELDS = ("digest", "holdout", "entries", "misses", "arcs", "kit_median_pct",
                  "kit_bound_pct", "summary_digest")


def check_summary(path, model):
    """The committed whole-table check of the committed model: unedited, on this model, at
    16 corners or more, with a verdict on every table and no miss that pending does not
    exclude."""
    from .check import CheckError, excused, kit_bound, summary_digest
    from .pending import arc_rows
    if not path.is_file():
        raise ProofError(f"no committed check summary at {path}; run "
                         f"'upvt check --holdout 16 --release' and commit it")
    try:
        summary = json.loads(path.read_text())
        missing = [k for k in SUMMARY_FIELDS if k not in summary]
    except (json.JSONDecodeError, TypeError, UnicodeDecodeError) as error:
        raise ProofError(f"check summary {path} is garbled: {error}")
    if missing:
        raise ProofError(f"check summary {path} is garbled: it lacks {', '.join(missing)}")
    if summary_digest(summary) != summary["summary_digest"]:
        raise ProofError(f"check summary {path} was edited after 'upvt check' wrote it")
    if summary["digest"] != model["digest"]:
        raise ProofError(f"check summary {path} was made on another model (digest "
                         f"{str(summary['digest'])[:12]}, the committed model has "
                         f"{model['digest'][:12]})")
    try:
        bound = kit_bound(model["provenance"])
    except CheckError as error:
        raise ProofError(str(error))
    if summary["kit_bound_pct"] != bound:
        raise ProofError(f"check summary {path} judged the kit median against "
                         f"{summary['kit_bound_pct']}%, and the model's "
                         f"{model['provenance']['netlist_kind']} netlist has {bound:g}%")
    if not summary["kit_median_pct"] <= bound:
        raise ProofError(f"check summary {path} records a kit median of "
                         f"{summary['kit_median_pct']}%, past the {bound:g}% of the model's "
                         f"{model['provenance']['netlist_kind']} netlist")
    corners, entries = summary["holdout"], summary["entries"]
    if entries not in ("all", "release") or len(corners) < 16:
        raise ProofError(f"check summary {path} covers {len(corners)} corners and {entries} "
                         f"entries, not the release entries at 16 corners")
    tables = {f"arc:{model['pad']}:{t['arc']}:{t['mode']}" for t in model["tables"]}
    unchecked = sorted(tables - set(summary["arcs"]))
    if unchecked:
        raise ProofError(f"check summary {path} has no verdict on {', '.join(unchecked)}")
    excluded = arc_rows()
    misses = list(summary["misses"])
    for key, arc in summary["arcs"].items():
        if arc.get("verdict") != "pass" and not excused(key, arc, excluded)[0]:
            misses.append(f"{key} {arc.get('verdict')} at {arc.get('worst_pct')}% worst")
    if misses:
        raise ProofError(f"check summary {path} records misses: {'; '.join(misses)}")
    return summary


def prove(pad, build="build", workers=None, per_table=2, which="all"):
    description = pads.load(pad)
    pads.mode_choice(which)
    path = model_mod.release_path(pad, description["process"])
    model = model_mod.read(path)
    print(f"upvt proof: {path.name} reads, value digest {model['digest'][:12]} recomputed")
    held = model_mod.held_tables(model)
    modes = pads.selected_modes(description, which, model_mod.held_modes(held))

    net = extract.of_record(pad, build, description)
    current = model_mod.current_provenance(description, net, held)
    committed = model["provenance"]
    changed = model_mod.stale_fields(committed, current) + sorted(
        k for k in ("tables", "pincap", "inputcap") if committed.get(k) != current[k])
    if current["key"] != committed.get("key") or changed:
        raise ProofError(f"{model_mod.STALE} (provenance differs in: "
                         f"{', '.join(changed) or 'key'})")
    print(f"upvt proof: provenance key {current['key'][:12]} and every table key equal the "
          f"checkout's")
    if current["netlist"] != committed.get("netlist"):
        print(f"upvt proof: note: the text of {net} differs from the one the model was fitted "
              f"on while its inputs are the same, as a new Magic can make it; the "
              f"re-simulation below decides")
    if current["ngspice"] != committed.get("ngspice"):
        print(f"upvt proof: note: the model was made with {committed.get('ngspice')}, this "
              f"machine has {current['ngspice']}; the re-simulation below decides")

    from .study import StudyError, check_summary as option_study
    try:
        cleared = option_study(description)
    except StudyError as error:
        raise ProofError(str(error))
    print(f"upvt proof: option set '{cleared['options']}' cleared on the netlist of record "
          f"within {cleared['largest_pct']:.4f}% (limit {cleared['limit_pct']:g}%)")

    summary = check_summary(model_mod.summary_path(pad, description["process"]), model)
    print(f"upvt proof: check summary on this model: {len(summary['holdout'])} corners, "
          f"kit median {summary['kit_median_pct']:.2f}%")

    if modes is not None:
        print(f"upvt proof: CI modes {'; '.join(modes)}")
    fresh, transients = simulate(description, model, net, build, workers, per_table, modes)
    worst, lines, failures = judge(model, fresh, per_table, modes)
    for line in lines:
        print(f"upvt proof: {line}")
    print(f"upvt proof: {transients} transients, largest difference {100 * worst:.4f}% "
          f"(limit {100 * LIMIT:g}%)")
    if failures:
        raise ProofError("committed values differ from ngspice by more than "
                         f"{100 * LIMIT:g}%: " + "; ".join(failures))


def simulate(description, model, net, build, workers=None, per_table=2, modes=None):
    """Fresh measures at the proof entries: {(table, quantity, pvt, transition, load):
    value}, with the pad capacitance under the table name 'pincap'."""
    workers = workers or ngspice.default_workers()
    run_root = Path(build) / "runs" / description["pad"] / "proof"
    arc_classes = {c["name"]: c for c in description["arc_class"]}
    fresh, transients = {}, 0
    by_arc = {}
    for arc, mode, pvt, transition, load in proof_entries(model, per_table, modes) + \
            rebuilt_entries(model, modes):
        by_arc.setdefault(arc, []).append((pads.parse_mode(mode), (pvt, transition, load)))
    # The build's cache is not read, since the proof is a fresh run by definition. Arc
    # classes of one deck share a cache of this run only, so a transient runs once.
    fresh_cache = run_root / "fresh"
    if fresh_cache.exists():
        shutil.rmtree(fresh_cache)
    cache = ngspice.Cache(fresh_cache)
    for arc, requests in by_arc.items():
        results, failed, counts = sample.run_tables(description, arc_classes[arc], requests,
                                                    workers, run_root, cache, net,
                                                    label="proof")
        transients += counts["simulated"]
        if failed:
            raise ProofError(f"proof run failed: {failed[0]['message']}")
        for (mode, (pvt, transition, load)), measures in results.items():
            for quantity, measure in pads.mode_measures(description, arc_classes[arc],
                                                        mode).items():
                fresh[(f"{arc}:{mode}", quantity, pvt, transition, load)] = measures[measure]
    pvts = pincap_entries(model, "pincap", per_table)
    caps, failed, counts = sample.run_pincap(description, pvts, workers, run_root, None, net,
                                             label="proof")
    transients += counts["simulated"]
    if failed:
        raise ProofError(f"proof run failed: {failed[0]['message']}")
    for pvt in pvts:
        for measure in ("c_rise", "c_fall"):
            fresh[("pincap", measure, pvt, None, None)] = caps[pvt][measure]
    pvts = pincap_entries(model, "inputcap", per_table)
    inputs, failed, counts = sample.run_inputcap(description, pvts, workers, run_root, None,
                                                 net, label="proof")
    transients += counts["simulated"]
    if failed:
        raise ProofError(f"proof run failed: {failed[0]['message']}")
    for pvt in pvts:
        for pin, measures in inputs[pvt].items():
            for measure, value in measures.items():
                fresh[(f"inputcap:{pin}", measure, pvt, None, None)] = value
    return fresh, transients


def pincap_entries(model, name, per_table=2):
    """The last grid point of a capacitance deck's grid, and with two a table its first."""
    lines = model["grids"][name]
    return [tuple(lines[a][k] for a in corner_mod.AXES) for k in (-1, 0)[:per_table]]


def judge(model, fresh, per_table=2, modes=None):
    """Each fresh measure against its committed value: the largest difference, a line per
    entry and the lines past the limit. Every proof entry must have a fresh value."""
    quantities = {}
    for table in model["tables"]:
        quantities.setdefault((table["arc"], table["mode"]), []).append(table["quantity"])
    wanted = [(f"{arc}:{mode}", quantity, pvt, t, c)
              for arc, mode, pvt, t, c in proof_entries(model, per_table, modes)
              for quantity in quantities[(arc, mode)]]
    wanted += [("pincap", m, pvt, None, None)
               for pvt in pincap_entries(model, "pincap", per_table)
               for m in ("c_rise", "c_fall")]
    wanted += [(f"inputcap:{pin}", m, pvt, None, None)
               for pvt in pincap_entries(model, "inputcap", per_table)
               for pin in model["inputcap"]["pins"] for m in ("c_rise", "c_fall")]
    # A rebuilt entry answers to the surrogate's share, since at a grid point the PVT
    # surface adds nothing to the sub-grid's error.
    rebuilt = {(f"{arc}:{mode}", quantity, pvt, t, c)
               for arc, mode, pvt, t, c in rebuilt_entries(model, modes)
               for quantity in quantities[(arc, mode)]}
    wanted += sorted(rebuilt - set(wanted), key=repr)
    share = model["provenance"]["identification"]["share_pct"] / 100.0
    missing = [w for w in wanted if w not in fresh]
    if missing:
        raise ProofError(f"no fresh value for {len(missing)} proof entries, first {missing[0]}")
    worst, lines, failures = 0.0, [], []
    for key in wanted:
        table, quantity, pvt, transition, load = key
        if table == "pincap":
            value = float(grid_mod.value_at(model["grids"]["pincap"],
                                            model["pincap"][quantity], pvt))
            where, unit = f"pin capacitance {quantity} at {corner_mod.text_of(pvt)}", "pF"
        elif table.startswith("inputcap:"):
            pin = table.partition(":")[2]
            value = float(grid_mod.value_at(model["grids"]["inputcap"],
                                            model["inputcap"]["pins"][pin][quantity], pvt))
            where, unit = f"{pin} capacitance {quantity} at {corner_mod.text_of(pvt)}", "pF"
        else:
            arc, _, mode = table.partition(":")
            value = committed_value(model, arc, mode, quantity, pvt, transition, load)
            held = "PAD held" if load is None else f"{load:g} pF"
            where = (f"{arc} {mode} {quantity} at {corner_mod.text_of(pvt)}, "
                     f"{transition:g} ns, {held}")
            if key in rebuilt:
                where += ", rebuilt from the anchors"
            unit = "ns"
        error = difference(fresh[key], value)
        if not math.isfinite(error):
            raise ProofError(f"{where}: ngspice gave {fresh[key]}")
        line = (f"{where}: committed {value:.6g} {unit}, ngspice {fresh[key]:.6g} {unit} "
                f"({100 * error:+.4f}%)")
        lines.append(line)
        if key in rebuilt:
            if abs(error) > share:
                failures.append(line + f" past the {100 * share:g}% of a rebuilt entry")
            continue
        worst = max(worst, abs(error))
        if abs(error) > LIMIT:
            failures.append(line)
    return worst, lines, failures


def main(pad, build="build", workers=None, per_table=2, which="all"):
    try:
        prove(pad, build, workers, per_table, which)
    except (ProofError, model_mod.ModelError, kit.KitError, pads.PadError,
            ngspice.RunError, extract.ExtractError) as error:
        print(f"upvt proof: {error}", file=sys.stderr)
        return 1
    print("upvt proof: pass")
    return 0
