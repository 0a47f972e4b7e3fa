import json
import sys
from pathlib import Path

from . import corner as corner_mod, decks, kit, liberty, model as model_mod, netlist, pads
from . import paths, pending


def last_check(pad, model, build="build"):
    """The last check's record, where that check was made on this model."""
    path = Path(build) / "check" / f"{pad}.json"
    if not path.is_file():
        return {}
    data = json.loads(path.read_text())
    if data.get("model", {}).get("digest", model["digest"]) != model["digest"]:
        return {}
    return data


def verdicts(pad, model, build="build"):
    """The last check's verdicts, where that check was made on this model."""
    return last_check(pad, model, build).get("arcs", {})


def modes_left_out(pad, model, build="build"):
    """Modes off the written library: those signoff/pending names under mode:PAD:MODE, and
    those whose kit median the last check on this model found past its bound."""
    found = {}
    for key in pending.mode_rows():
        _, row_pad, mode = key.split(":", 2)
        if row_pad == pad:
            found[mode] = f"{key} (signoff/pending)"
    by_mode = last_check(pad, model, build).get("kit", {}).get("by_mode", {})
    for mode, medians in sorted(by_mode.items()):
        if medians.get("verdict") == "miss" and mode not in found:
            found[mode] = (f"{mode} (last check: kit median {medians['median_pct']:.2f}%)")
    return found


def arc_key(pad, arc, mode):
    return f"arc:{pad}:{arc}:{mode}"


def source_name(model):
    path = Path(model["path"]).resolve()
    for root in (paths.project_root().resolve(), Path.cwd().resolve()):
        if path.is_relative_to(root):
            path = path.relative_to(root)
            break
    return f"{path} (value digest {model['digest'][:12]})"


def library_text(pad, corner_text, build="build", exclude_misses=True, committed=False):
    """Liberty for a corner given as text; the path shared by predict and check."""
    description = pads.load(pad)
    model = model_mod.load(pad, None, build, committed)
    corner = corner_mod.parse(corner_text, model["box"])
    tables, cap, input_caps = model_mod.lookup(model, corner)
    left_out = []
    if exclude_misses:
        excluded = pending.arc_rows()
        latest = verdicts(pad, model, build)
        off_modes = modes_left_out(pad, model, build)
        kept = []
        for table in tables:
            key = arc_key(pad, table["arc"], table["mode"])
            if table["mode"] in off_modes:
                reason = off_modes[table["mode"]]
            elif key in excluded:
                reason = f"{key} (signoff/pending)"
            elif latest.get(key, {}).get("verdict") == "miss":
                reason = f"{key} (last check: {latest[key]['worst_pct']:.2f}% worst)"
            else:
                kept.append(table)
                continue
            if reason not in left_out:
                left_out.append(reason)
        tables = kept
    net = Path(build) / "netlist" / f"{pad}.sp"
    header = liberty.kit_header(kit.kit_liberty(pad, description["process"],
                                                description["kit_corner"]))
    text = liberty.write(description, corner, tables, cap, header,
                         kit.lef_area(pad), decks.subckt_ports(net, pad),
                         netlist.pin_directions(net, pad),
                         source_name(model), left_out, input_caps)
    return corner, text, left_out


def main(pad, corner_text, out, build="build"):
    try:
        corner, text, left_out = library_text(pad, corner_text, build)
    except (corner_mod.CornerError, model_mod.ModelError, liberty.LibertyError,
            kit.KitError, pads.PadError) as error:
        print(f"upvt predict: {error}", file=sys.stderr)
        return 2
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{pad}__{corner.tag()}.lib"
    path.write_text(text)
    for item in left_out:
        print(f"upvt predict: left out {item}")
    print(f"upvt predict: {path}")
    return 0
