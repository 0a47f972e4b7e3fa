import json
import statistics
import sys
from pathlib import Path

from . import corner as corner_mod, kit, liberty, model as model_mod, ngspice, pads
from . import pending, predict, sample
from .surrogate import Multilinear

# The bound on delay and slew against direct runs: 5% or 2 ps, whichever is larger.
BOUND_PCT = 5.0
BOUND_PS = 2.0
# The bound on the median error against the kit's tables for plain netlists.
KIT_MEDIAN_PCT = 25.0

MEASURES = sample.QUANTITIES
SAYS = "accuracy miss"


class CheckError(Exception):
    pass


def interpolate(index_1, index_2, values, x, y):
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

def kit_comparison(description, ours_text, kit_path):
    ours, _ = liberty.read_tables(ours_text)
    kit_arcs, kit_caps = liberty.read_tables(kit.require(kit_path).read_text())
    entries, unmatched = [], []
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
            for i, transition in enumerate(index_1):
                for j, load in enumerate(index_2):
                    reference = interpolate(k1, k2, kv, transition, load + shift)
                    entries.append({"arc": f"{related}->{pin}", "quantity": quantity,
                                    "transition": transition, "load": load,
                                    "ours": float(values[i, j]), "kit": reference,
                                    "error": float(values[i, j]) / reference - 1.0})
    median, verdict = median_verdict([e["error"] for e in entries])
    split = {}
    for kind, names in (("delays", ("cell_rise", "cell_fall")),
                        ("slews", ("rise_transition", "fall_transition"))):
        errors = [e["error"] for e in entries if e["quantity"] in names]
        if errors:
            split[kind] = statistics.median(abs(e) for e in errors) * 100.0
    return {"median_pct": median, "bound_pct": KIT_MEDIAN_PCT, "entries": entries,
            "unmatched": unmatched, "verdict": verdict, "median_by_kind_pct": split}


def median_verdict(errors):
    if not errors:
        raise CheckError("no table of the written library matched the kit's")
    median = statistics.median(abs(e) for e in errors) * 100.0
    return median, "pass" if median <= KIT_MEDIAN_PCT else "miss"


# HELD-OUT CORNERS

def holdout_check(description, pad, corners, build, workers, cache, net):
    """Direct runs at every held-out corner, on the index points and at the midpoint of every
    table cell, against the Liberty that predict's path writes from the corner's text."""
    written = {}
    for pvt in corners:
        _, lib_text, _ = predict.library_text(pad, corner_mod.text_of(pvt), build,
                                              exclude_misses=False)
        written[pvt] = liberty.read_tables(lib_text)[0]
    results = []
    run_root = Path(build) / "runs" / pad / "check"
    for arc_class in description["arc_class"]:
        for mode_text in arc_class["modes"]:
            mode = pads.parse_mode(mode_text)
            when = liberty.when_of(description, mode_text)
            transitions = list(map(float, arc_class["transition_ns"]))
            loads = list(map(float, arc_class["load_pf"]))
            keys = (sample.table_keys(corners, transitions, loads) +
                    sample.table_keys(corners, midpoints(transitions), midpoints(loads)))
            direct, failed = sample.run_tables(description, arc_class, mode, keys, workers,
                                               run_root, cache, net, label="holdout")
            if failed:
                raise CheckError(f"direct runs failed: {failed[0]['message']} at "
                                 f"{failed[0]['point']} ({len(failed)} points, first in "
                                 f"{failed[0]['run']})")
            key = predict.arc_key(pad, arc_class["name"], pads.mode_name(mode))
            for (pvt, transition, load), measures in direct.items():
                tables = find_arc(written[pvt], arc_class["pin"], arc_class["related_pin"],
                                  arc_class["timing_type"], when)
                for quantity, measure in MEASURES.items():
                    index_1, index_2, values = tables[quantity]
                    predicted = interpolate(index_1, index_2, values, transition, load)
                    relative, excess = error_of(predicted, measures[measure])
                    results.append({"arc": key, "corner": corner_mod.text_of(pvt),
                                    "quantity": quantity, "transition": transition,
                                    "load": load,
                                    "on_index": transition in transitions and load in loads,
                                    "predicted": predicted, "direct": measures[measure],
                                    "error_pct": 100.0 * relative, "excess": excess})
    return results


def summarise(results, excluded):
    arcs = {}
    for item in results:
        arc = arcs.setdefault(item["arc"], {"worst_pct": 0.0, "worst_excess": 0.0,
                                            "worst_at": None, "points": 0})
        arc["points"] += 1
        if item["excess"] > arc["worst_excess"]:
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


def main(pad, holdout, seed, report, workers=None, build="build"):
    try:
        description = pads.load(pad)
        model_mod.load(pad, "cnd", build)
        net = Path(build) / "netlist" / f"{pad}.sp"
        cache = ngspice.Cache(Path(build) / "cache")
        workers = workers or sample.default_workers()
        nominal = corner_mod.text_of(tuple(description["nominal"][a] for a in corner_mod.AXES))
        _, nominal_text, _ = predict.library_text(pad, nominal, build, exclude_misses=False)
        kit_path = kit.kit_liberty(pad, description["process"], description["kit_corner"])
        comparison = kit_comparison(description, nominal_text, kit_path)
        corners = sample.holdout_corners(description, holdout, seed)
        if not corners:
            raise CheckError("--holdout must name at least one corner")
        results = holdout_check(description, pad, corners, build, workers, cache, net)
    except (CheckError, corner_mod.CornerError, model_mod.ModelError, liberty.LibertyError,
            kit.KitError, pads.PadError, ngspice.RunError) as error:
        print(f"upvt check: {error}", file=sys.stderr)
        return 2

    excluded = pending.arc_rows()
    arcs = summarise(results, excluded)
    misses, notes = [], []
    for key, arc in sorted(arcs.items()):
        at = arc["worst_at"]
        print(f"upvt check: {key} worst {arc['worst_pct']:.2f}% over {arc['points']} "
              f"entries; largest against the bound: {at['quantity']} at {at['corner']}, "
              f"{at['transition']:g} ns, {at['load']:g} pF, table {at['predicted']:.4f} ns, "
              f"ngspice {at['direct']:.4f} ns: {arc['verdict']}")
        if arc["verdict"] == "miss":
            ok, message = excused(key, arc, excluded)
            (notes if ok else misses).append(message)
    print(f"upvt check: kit median {comparison['median_pct']:.2f}% over "
          f"{len(comparison['entries'])} entries (bound {KIT_MEDIAN_PCT:g}%): "
          f"{comparison['verdict']}")
    for kind, value in comparison["median_by_kind_pct"].items():
        print(f"upvt check: kit median of {kind} {value:.2f}% (reported)")
    for item in comparison["unmatched"]:
        print(f"upvt check: no kit table for {item}")
    if comparison["verdict"] == "miss":
        misses.append(f"kit median {comparison['median_pct']:.2f}% against "
                      f"{KIT_MEDIAN_PCT:g}%")

    out = {"pad": pad, "seed": seed, "holdout": [corner_mod.text_of(c) for c in corners],
           "arcs": arcs, "results": results, "kit": comparison,
           "misses": misses, "excused": notes}
    path = Path(build) / "check" / f"{pad}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1))
    if report:
        from . import report as report_mod
        report_mod.write(report, out)
    for note in notes:
        print(f"upvt check: {note}")
    if misses:
        for miss in misses:
            print(f"upvt check: {SAYS}: {miss}")
        return 1
    print("upvt check: pass")
    return 0
