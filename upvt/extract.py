import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import configs, corner as corner_mod, keys, kit, netlist, pads, paths, reduce
from .configs import ExtractError

MATCHED = re.compile(r"^wrote (\S+\.spice)\s*$", re.MULTILINE)


# PATHS

def extracted_path(pad, build="build"):
    return Path(build) / "netlist" / f"{pad}.extracted.sp"


def record_path(pad, build="build"):
    return Path(build) / "netlist" / f"{pad}.extracted.json"


def of_record(pad, build="build", description=None):
    """The netlist that the library is written from and sign-off simulates."""
    description = description or pads.load(pad)
    kind = description.get("netlist", "plain")
    if kind == "plain":
        return netlist.prepare(pad, Path(build) / "netlist", description=description)[0]
    path = extracted_path(pad, build)
    record = record_path(pad, build)
    if not path.is_file() or not record.is_file():
        raise ExtractError(f"no extracted netlist at {path}; run upvt extract")
    made = json.loads(record.read_text())
    if made.get("inputs") != keys.inputs_key(description, "extracted"):
        raise ExtractError(f"{path} was extracted from other inputs than the checkout's; run "
                           f"upvt extract")
    if made.get("netlist") != netlist.body_hash(path):
        raise ExtractError(f"{path} was edited after upvt extract wrote it")
    return path


# EXTRACTION

def ports_of(text, pad):
    for line in netlist.logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == pad.lower():
            return [w for w in words[2:] if "=" not in w]
    raise ExtractError(f"no .subckt {pad} line")


def run_signoff(description, pad, build):
    """signoff extract on the matching schematic. A failed match still leaves a netlist
    behind in some versions, so the old output goes first, and the run must end with exit
    0 and name the file it wrote."""
    config, _ = configs.signoff_config(description)
    root = paths.project_root()
    folder = root / "build" / "extracted"
    written = folder / f"{pad}.spice"
    for stale in (written, folder / f"{pad}.gds"):
        stale.unlink(missing_ok=True)
    if shutil.which("signoff") is None:
        raise ExtractError("signoff is not on PATH; the extraction needs signoff extract")
    out = subprocess.run(["signoff", "extract", str(config.relative_to(root)), pad], cwd=root,
                         capture_output=True, text=True, check=False)
    text = out.stdout + out.stderr
    match = MATCHED.search(text)
    if out.returncode != 0 or match is None:
        raise ExtractError(f"signoff extract exit {out.returncode}, no match: "
                           f"{text.strip()[-1500:]}")
    if (root / match.group(1)).resolve() != written.resolve() or not written.is_file():
        raise ExtractError(f"signoff extract wrote {match.group(1)}, not {written}")
    return written, text.strip().splitlines()[-1]


# OPERATING POINT

def operating_points(description, net, run_root):
    """The operating point of the pad at the nominal corner in every mode of its arc
    classes, each the first analysis of a session of its own, under sign-off's options and
    with ngspice's own fallbacks, as sign-off's decks start it. Returns the failures."""
    from . import decks, ngspice
    modes = sorted({pads.mode_name(pads.parse_mode(m)) for c in description["arc_class"]
                    for m in c["modes"]})
    nominal = description["nominal"]
    points = [dict({a: nominal[a] for a in corner_mod.AXES}, mode=mode, tstop=1.0, tmax=1.0)
              for mode in modes]
    records = ngspice.run_points("op", description, points, net, len(points), run_root, None,
                                 {"deck": "op"}, options=decks.SIGNOFF_OPTIONS)
    return modes, [f"{mode}: {r['message']}" for mode, r in zip(modes, records)
                   if r["status"] != "ok"]


def extract(pad, build="build"):
    description = pads.load(pad)
    schematic = configs.settings(description)["schematic"].replace("{cell}", pad)
    expected = paths.project_root() / schematic
    match = netlist.prepare_match(pad, expected.parent, description=description)
    if match.resolve() != expected.resolve():
        raise ExtractError(f"{description['signoff']} names schematic {schematic}, upvt "
                           f"writes {match}")
    written, verdict = run_signoff(description, pad, build)
    text = written.read_text()

    plain, _ = netlist.prepare(pad, Path(build) / "netlist", description=description)
    wanted = ports_of(plain.read_text(), pad)
    found = ports_of(text, pad)
    if found != wanted:
        raise ExtractError(f"the extracted ports differ from the schematic's: "
                           f"{sorted(set(found) ^ set(wanted)) or 'order'}")

    circuit, before, after, swapped = reduce.reduce(text, netlist.model_rules(description))
    if circuit.ports != wanted:
        raise ExtractError("the reduction changed the ports")
    header = [f"{pad} extracted by signoff extract from the kit layout and reduced by "
              f"upvt.reduce {reduce.VERSION}",
              f"match: {verdict}",
              f"before: {before['transistors']} transistors, {before['capacitors']} "
              f"capacitors, {before['nodes']} nodes",
              f"after: {after['instances']} transistor instances ({after['merged']} with m "
              f"above 1), {after['capacitors']} capacitors, {after['nodes']} nodes, "
              f"{after['eliminated']} capacitor-only nodes eliminated",
              f"model swaps: {', '.join(swapped) or 'none'}"]
    path = reduce.write(circuit, extracted_path(pad, build), header)
    record_path(pad, build).unlink(missing_ok=True)
    modes, failures = operating_points(description, path,
                                       Path(build) / "runs" / pad / "extract")
    if failures:
        raise ExtractError(f"the reduced netlist's operating point fails under sign-off's "
                           f"options: {'; '.join(failures)}")
    record = {"inputs": keys.inputs_key(description, "extracted"),
              "netlist": netlist.body_hash(path),
              "verdict": verdict, "before": before, "after": after, "swapped": swapped,
              "operating_point": f"converged in {', '.join(modes)} under sign-off's options"}
    record_path(pad, build).write_text(json.dumps(record, indent=1) + "\n")
    return path, record


def main(pad, build="build"):
    try:
        path, record = extract(pad, build)
    except (ExtractError, reduce.ReduceError, kit.KitError, pads.PadError) as error:
        print(f"upvt extract: {error}", file=sys.stderr)
        return 1
    before, after = record["before"], record["after"]
    print(f"upvt extract: {record['verdict']}")
    print(f"upvt extract: {before['transistors']} transistors, {before['capacitors']} "
          f"capacitors and {before['nodes']} nodes reduced to {after['instances']} "
          f"instances, {after['capacitors']} capacitors and {after['nodes']} nodes "
          f"({after['eliminated']} capacitor-only nodes eliminated)")
    print(f"upvt extract: operating point {record['operating_point']}")
    print(f"upvt extract: {path}")
    return 0
