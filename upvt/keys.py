import hashlib
import json
import re
from functools import lru_cache
from pathlib import Path

from . import configs, decks, kit, netlist as netlist_mod, pads, reduce
from .configs import ExtractError

# The parser version is in every table key. Bump it when a record already read as ok
# would read otherwise.
PARSER_VERSION = "4"
WINDOW_RULE = "3"


# TABLE AND POINT KEYS

# '.lib FILE SECTION' names a file, '.lib SECTION' opens a section.
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+[\"']?([^\"'\s]+)"
                     r"|^\s*\.lib\s+[\"']?([^\"'\s]+)[\"']?\s+\w+", re.IGNORECASE)


def included_files(top):
    seen, stack = [], [Path(top).resolve()]
    while stack:
        path = stack.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise kit.KitError(f"model file missing: {path}")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                name = match.group(1) or match.group(2)
                stack.append((path.parent / name).resolve())
    return sorted(seen)


@lru_cache(maxsize=None)
def models_hash(top):
    """Contents of every file the model library includes, under kit-relative names."""
    digest = hashlib.sha256()
    for path in included_files(top):
        digest.update(kit.relative_name(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def table_identity(deck, description, mode, netlist, window, options=None):
    """What ngspice reads for one table (arc class and mode), apart from the point values.
    window holds what the windows of its points depend on beyond their own values. The
    netlist stands by the key of what it is made from, and only its ports are read, so the
    schematic serves where the extraction is not at hand."""
    text = decks.render(deck, description, [], netlist, options=options, for_key=True)
    return {
        "deck": hashlib.sha256(text.encode()).hexdigest(),
        "mode": pads.mode_name(mode),
        "levels": pads.mode_pin_levels(description, mode),
        "window_rule": WINDOW_RULE,
        "window": window,
        "parser": PARSER_VERSION,
        "netlist": inputs_key(description),
        "models": models_hash(str(kit.model_lib())),
    }


def table_key(deck, description, mode, netlist, window, options=None):
    identity = table_identity(deck, description, mode, netlist, window, options)
    return hashlib.sha256(json.dumps(identity, sort_keys=True).encode()).hexdigest()


# Point fields that only bound the run. The window itself is part of the key.
DERIVED = ("steps", "attempt")


def point_key(table, point, netlist_text):
    """The cache key of a point: its table, its own values and the text of the netlist
    simulated, which the table key stands in for by its inputs."""
    own = {k: point[k] for k in sorted(point) if k not in DERIVED}
    return hashlib.sha256(json.dumps({"table": table, "point": own, "netlist": netlist_text},
                                     sort_keys=True).encode()).hexdigest()


def keys_of(deck, description, points, netlist, window, options=None):
    tables = {}
    keys = []
    text = netlist_mod.body_hash(netlist)
    for point in points:
        mode = point["mode"]
        if mode not in tables:
            identity = window(mode) if callable(window) else window
            tables[mode] = table_key(deck, description, pads.parse_mode(mode), netlist,
                                     identity, options)
        keys.append(point_key(tables[mode], point, text))
    return keys


# NETLIST INPUTS

USE = re.compile(r"^use\s+(\S+)\s+\S", re.MULTILINE)


@lru_cache(maxsize=None)
def mag_closure(top, folder):
    """The .mag files of a layout: the top cell and every cell it uses, below it."""
    found, stack = {}, [top]
    while stack:
        name = stack.pop()
        if name in found:
            continue
        path = Path(folder) / f"{name}.mag"
        if not path.is_file():
            raise ExtractError(f"layout cell {name} has no {path}")
        found[name] = path
        stack.extend(USE.findall(path.read_text(errors="replace")))
    return [found[n] for n in sorted(found)]


def tech_files():
    magic = kit.pdk_root() / "libs.tech" / "magic"
    return [kit.require(magic / f"{kit.pdk_root().name}.magicrc"),
            kit.require(magic / f"{kit.pdk_root().name}.tech")]


@lru_cache(maxsize=None)
def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_hashes(files):
    return {kit.relative_name(f): file_hash(str(f)) for f in files}


# INPUTS KEY
# predict checks a key of inputs only, so that a machine without sign-off or Magic still
# writes Liberty from the committed model. The reduced netlist itself is compared by sample,
# the proof and CI.

def effect(corrections):
    """Corrections as the netlist sees them: their names and evidence are words only."""
    return [{k: v for k, v in c.items() if k not in ("name", "evidence")} for c in corrections]


def inputs(description, kind=None):
    """What the netlist of record is made from: for the plain schematic the kit SPICE and
    the simulation corrections, for the extraction also the layout, Magic's tech files, the
    match corrections, the reducer and the extraction settings."""
    pad = description["pad"]
    kind = kind or description.get("netlist", "plain")
    fields = {"kind": kind,
              "spice": file_hashes([kit.require(kit.kit_spice())]),
              "corrections": effect(netlist_mod.corrections(description, "simulation"))}
    if kind == "plain":
        return fields
    if kind != "extracted":
        raise pads.PadError(f"{pad} names netlist {kind!r}, not plain or extracted")
    fields.update(layout=file_hashes(mag_closure(pad, str(kit.io_dir() / "mag"))),
                  tech=file_hashes(tech_files()),
                  match=effect(netlist_mod.corrections(description, "match")),
                  reducer=reduce.VERSION,
                  settings={k: v for k, v in configs.settings(description).items()
                            if k in ("parasitics", "joined")})
    return fields


def inputs_key(description, kind=None):
    return inputs_key_of(json.dumps(description, sort_keys=True), kind)


# Every table key of a pad reads the same inputs, and hashing the layout closure takes a
# tenth of a second, so the key is kept per description text.
@lru_cache(maxsize=None)
def inputs_key_of(description_text, kind):
    fields = inputs(json.loads(description_text), kind)
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()
