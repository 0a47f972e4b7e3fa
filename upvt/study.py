import json
import re
import resource
import sys
from pathlib import Path

from . import corner as corner_mod, decks, extract, keys, kit, ngspice, pads, sample

PINCAP_MEASURES = ["c_rise", "c_fall"]


class StudyError(Exception):
    pass


def with_overrides(base, overrides):
    """An option line with key=value items replaced or added: 'trtol=3' on sign-off's set."""
    words = base.split()
    for item in filter(None, overrides.split()):
        key, sep, _ = item.partition("=")
        if not sep:
            raise StudyError(f"option override {item!r} is not key=value")
        matches = [k for k, w in enumerate(words) if w.partition("=")[0] == key]
        if matches:
            words[matches[0]] = item
        else:
            words.append(item)
    return " ".join(words)


def study_points(description, which="all", templates=None):
    """The fixed list: smallest and largest load, both index transitions, both temperature
    ends, and the VCCD and VDDIO box ends crossed, for every mode of every arc class; the
    pad capacitance at the four PVT points. CI runs the first output point alone. With
    templates, only the points that render those deck templates."""
    box = description["box"]
    supplies = [(box["vccd"][0], box["vddio"][1]), (box["vccd"][1], box["vddio"][0])]
    pvts = [(v, io, t) for v, io in supplies for t in box["temp"]]
    capacitance_pvts = pvts
    if templates is not None:
        unknown = sorted(set(templates) - set(decks.template_hashes(description)))
        if unknown:
            raise StudyError(f"--decks names {', '.join(unknown)}, which the pad's modes do "
                             f"not render")
        capacitance = {description["pincap"]["deck"], description["inputcap"]["deck"]}
        if not capacitance <= set(templates):
            capacitance_pvts = []
    output = []
    for arc_class in description["arc_class"]:
        for mode in arc_class["modes"]:
            if templates is not None and \
                    pads.template_for(description, arc_class, mode) not in templates:
                continue
            index = pads.index_of(arc_class, mode)
            transitions, loads = index["transition_ns"], index["load_pf"] or [None]
            for pvt in pvts:
                for t in (transitions[0], transitions[-1]):
                    for c in sorted({loads[0], loads[-1]}, key=lambda x: x or 0.0):
                        output.append((arc_class, pads.parse_mode(mode), (pvt, t, c)))
    if which == "ci":
        return output[:1], []
    return output, capacitance_pvts


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_set(description, options, output, pvts, workers, run_root, cache, net, label):
    """Measures at every study point with one option set, the transients simulated and
    their CPU seconds."""
    values, runs, start = {}, 0, children_cpu()
    arc_classes = {}
    for arc_class, mode, key in output:
        arc_classes.setdefault(arc_class["name"], (arc_class, []))[1].append((mode, key))
    for arc_class, requests in arc_classes.values():
        results, failed, counts = sample.run_tables(description, arc_class, requests, workers,
                                                    run_root, cache, net, label=label,
                                                    options=options)
        runs += counts["simulated"]
        if failed:
            raise StudyError(f"a study point failed with '{options}': {failed[0]['message']} "
                             f"at {failed[0]['point']}")
        for (mode, (pvt, t, c)), measures in results.items():
            for name in measures.keys():
                values[(arc_class["name"], mode, corner_mod.text_of(pvt), t, c, name)] = \
                    measures[name] / 1e9
    if pvts:
        caps, failed, counts = sample.run_pincap(description, pvts, workers, run_root, cache,
                                                 net, label=label, options=options)
        runs += counts["simulated"]
        if failed:
            raise StudyError(f"a pad capacitance point failed with '{options}': "
                             f"{failed[0]['message']}")
        for pvt, measures in caps.items():
            for name in PINCAP_MEASURES:
                values[("pincap", "", corner_mod.text_of(pvt), 0, 0, name)] = measures[name]
        inputs, failed, counts = sample.run_inputcap(description, pvts, workers, run_root,
                                                     cache, net, label=label, options=options)
        runs += counts["simulated"]
        if failed:
            raise StudyError(f"an input capacitance point failed with '{options}': "
                             f"{failed[0]['message']}")
        for pvt, pins in inputs.items():
            for pin, measures in pins.items():
                for name, value in measures.items():
                    values[(pin, "", corner_mod.text_of(pvt), 0, 0, name)] = value
    return values, runs, children_cpu() - start


def compare(reference, trial):
    """Largest relative difference per measure, and where it falls."""
    if set(reference) != set(trial):
        raise StudyError("the two option sets measured different points")
    worst = {}
    for key, value in reference.items():
        if value == 0:
            raise StudyError(f"{key} is zero with sign-off's options")
        difference = trial[key] / value - 1.0
        name = key[-1]
        if name not in worst or abs(difference) > abs(worst[name][0]):
            worst[name] = (difference, key)
    return worst


def judge(worst, limit=None):
    """The largest difference over every measure, and whether the set agrees."""
    limit = decks.STUDY_LIMIT if limit is None else limit
    if not worst:
        raise StudyError("no measure was compared")
    largest = max(abs(d) for d, _ in worst.values())
    return largest, "agrees" if largest <= limit else "differs"


def summary_path(pad, process):
    from .model import release_path
    return release_path(pad, process).with_name(f"{pad}.{process}.options.json")


def write_summary(description, record, runs, templates=None):
    """The committed record of the whole study: the netlist, decks and option set it
    cleared. A study of some templates joins the committed record, which must hold every
    other template at the checkout's content."""
    path = summary_path(description["pad"], description["process"])
    own = next(r for r in record if r["options"] == decks.OPTIONS)
    current = decks.template_hashes(description)
    sets = [{k: r[k] for k in ("options", "largest_pct", "verdict", "cpu_s")} for r in record]
    command = "upvt options --points all --release"
    largest, verdict = own["largest_pct"], own["verdict"]
    generators = [command]
    if templates is not None:
        earlier = check_summary(description, templates)
        command = f"upvt options --points all --decks {','.join(sorted(templates))} --release"
        generators = earlier.get("commands") or re.findall(r"'([^']+)'", earlier["generator"])
        generators = generators + [command]
        largest = max(largest, earlier["largest_pct"])
        verdict = "agrees" if own["verdict"] == earlier["verdict"] == "agrees" else "differs"
        runs += earlier["transients"]
        sets = earlier["sets"] + sets
    summary = {"generator": "generated by " + " and ".join(f"'{c}'" for c in generators),
               "commands": generators,
               "netlist_kind": description.get("netlist", "plain"),
               "netlist_inputs": keys.inputs_key(description),
               "decks": current,
               "reference": decks.SIGNOFF_OPTIONS, "options": decks.OPTIONS,
               "largest_pct": round(largest, 4), "verdict": verdict,
               "limit_pct": 100 * decks.STUDY_LIMIT, "transients": runs, "sets": sets}
    path.write_text(json.dumps(summary, indent=1) + "\n")
    return path


def check_summary(description, studied=()):
    """The decks' option set was cleared by a whole study on the netlist of record. The
    templates studied are left out of the comparison, for a study that joins them."""
    path = summary_path(description["pad"], description["process"])
    if not path.is_file():
        raise StudyError(f"no committed option study at {path}; run upvt options --points "
                         f"all --release")
    try:
        summary = json.loads(path.read_text())
        fields = (summary["options"], summary["netlist_inputs"], dict(summary["decks"]),
                  summary["verdict"], summary["largest_pct"], summary["limit_pct"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, UnicodeDecodeError) as error:
        raise StudyError(f"option study {path} is garbled: {error!r}")
    options, inputs, templates, verdict, largest, limit = fields
    if options != decks.OPTIONS:
        raise StudyError(f"option study {path} cleared '{options}', the decks run "
                         f"'{decks.OPTIONS}'; rerun upvt options --points all --release")
    if inputs != keys.inputs_key(description):
        raise StudyError(f"option study {path} ran on another netlist than the netlist of "
                         f"record; rerun upvt options --points all --release")
    current = decks.template_hashes(description)
    if studied:
        templates = {d: h for d, h in templates.items() if d not in studied}
        current = {d: h for d, h in current.items() if d not in studied}
    if templates != current:
        changed = sorted(d for d in set(templates) | set(current)
                         if templates.get(d) != current.get(d))
        raise StudyError(f"option study {path} ran other decks than the checkout's "
                         f"({', '.join(changed)}); rerun upvt options --points all --release")
    if verdict != "agrees" or not largest <= limit or limit != 100 * decks.STUDY_LIMIT:
        raise StudyError(f"option study {path} records {largest}% against {limit}%: the "
                         f"decks' set does not clear it")
    return summary


def main(pad, which="all", candidates=None, workers=None, build="build", release=False,
         templates=None):
    try:
        templates = None if templates is None else \
            [t for t in (w.strip() for w in templates.split(",")) if t]
        description = pads.load(pad)
        net = extract.of_record(pad, build, description)
        cache = ngspice.Cache(Path(build) / "cache")
        workers = workers or ngspice.default_workers()
        run_root = Path(build) / "runs" / pad / "options"
        sets = [decks.OPTIONS] if candidates is None else \
            [with_overrides(decks.SIGNOFF_OPTIONS, c) for c in candidates.split(";")]
        if release and (which != "all" or decks.OPTIONS not in sets):
            raise StudyError("--release needs the whole list (--points all) and the decks' "
                             "set among the candidates")
        if templates is not None and release:
            check_summary(description, templates)
        output, pvts = study_points(description, which, templates)
        if not output and not pvts:
            raise StudyError("no study point renders the decks named")
        reference, runs, reference_cpu = run_set(description, decks.SIGNOFF_OPTIONS, output,
                                                 pvts, workers, run_root, cache, net, "signoff")
        results = []
        for n, options in enumerate(sets):
            trial, count, cpu = run_set(description, options, output, pvts, workers, run_root,
                                        cache, net, f"set{n}")
            runs += count
            results.append((options, compare(reference, trial), cpu))
    except (StudyError, kit.KitError, pads.PadError, ngspice.RunError,
            extract.ExtractError) as error:
        print(f"upvt options: {error}", file=sys.stderr)
        return 2

    print(f"upvt options: {len(output)} output points and {len(pvts)} pad capacitance "
          f"points per set, {runs} transients simulated")
    print(f"upvt options: reference, sign-off's set: {decks.SIGNOFF_OPTIONS}, "
          f"{reference_cpu:.0f} CPU s")
    record, agreeing = [], []
    for options, worst, cpu in results:
        largest, verdict = judge(worst)
        print(f"upvt options: set '{options}', {cpu:.0f} CPU s: largest difference "
              f"{100 * largest:.4f}% (limit {100 * decks.STUDY_LIMIT:g}%): {verdict}")
        for name, (difference, key) in sorted(worst.items()):
            load = "PAD held" if key[4] is None else f"{key[4]:g} pF"
            print(f"upvt options:   {name} {100 * difference:+.4f}% at {key[0]} {key[1]} "
                  f"{key[2]} {key[3]:g} ns {load}")
        record.append({"options": options, "cpu_s": round(cpu, 1),
                       "largest_pct": 100 * largest, "verdict": verdict,
                       "worst": {name: {"pct": 100 * d, "at": list(key)}
                                 for name, (d, key) in worst.items()}})
        if verdict == "agrees":
            agreeing.append(options)
    out = Path(build) / "options" / f"study_{which}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"reference": decks.SIGNOFF_OPTIONS,
                               "reference_cpu_s": round(reference_cpu, 1), "points": which,
                               "transients": runs, "sets": record}, indent=1))
    if release:
        try:
            print(f"upvt options: {write_summary(description, record, runs, templates)}")
        except StudyError as error:
            print(f"upvt options: {error}", file=sys.stderr)
            return 2
    if decks.OPTIONS not in agreeing and decks.OPTIONS != decks.SIGNOFF_OPTIONS and \
            any(r["options"] == decks.OPTIONS for r in record):
        print(f"upvt options: the decks' set '{decks.OPTIONS}' differs from sign-off's by more "
              f"than {100 * decks.STUDY_LIMIT:g}%", file=sys.stderr)
        return 1
    print("upvt options: pass" if candidates is None else f"upvt options: written to {out}")
    return 0
