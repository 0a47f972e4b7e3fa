import tomllib
from pathlib import Path

from . import kit, paths

MODE_KEYS = {"dm": None, "slow": "SLOW", "oe_n": "OE_N", "inp_dis": "INP_DIS",
             "vtrip_sel": "VTRIP_SEL"}


class PadError(Exception):
    pass


def load(pad, pad_dir=None):
    kit.check_pad(pad)
    path = Path(pad_dir or paths.project_root() / "pads") / f"{pad}.toml"
    if not path.is_file():
        raise PadError(f"pad {pad} is in the kit but has no description at {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if data.get("pad") != pad:
        raise PadError(f"{path} describes {data.get('pad')!r}, not {pad!r}")
    return data


def parse_mode(text):
    """'dm=110,slow=0' -> {'dm': '110', 'slow': '0'}"""
    mode = {}
    for part in filter(None, (p.strip() for p in text.split(","))):
        key, sep, value = part.partition("=")
        key = key.strip().lower()
        value = value.strip()
        if not sep or key not in MODE_KEYS:
            raise PadError(f"mode item {part!r} is not one of {sorted(MODE_KEYS)}=VALUE")
        if key == "dm":
            if len(value) != 3 or set(value) - {"0", "1"}:
                raise PadError(f"dm={value!r} is not a three-bit code")
        elif value not in ("0", "1"):
            raise PadError(f"{key}={value!r} is not 0 or 1")
        mode[key] = value
    return mode


def mode_name(mode):
    return ",".join(f"{k}={mode[k]}" for k in MODE_KEYS if k in mode)


def mode_pin_levels(description, mode):
    """Logic level of every mode pin for a mode: 1 or 0."""
    levels = dict(description["mode_pins"])
    for key, value in mode.items():
        if key == "dm":
            for bit, char in zip((2, 1, 0), value):
                levels[f"DM[{bit}]"] = int(char)
        else:
            levels[MODE_KEYS[key]] = int(value)
    return levels


def expand_modes(text):
    """'dm=110,dm=111,slow=0,slow=1' -> product of the values given per key. Products
    separated by ';' join in the order given, each mode once."""
    if ";" in text:
        modes = {}
        for part in filter(None, (p.strip() for p in text.split(";"))):
            for mode in expand_modes(part):
                modes.setdefault(mode_name(mode), mode)
        return list(modes.values())
    values = {}
    for part in filter(None, (p.strip() for p in text.split(","))):
        item = parse_mode(part)
        for key, value in item.items():
            values.setdefault(key, [])
            if value not in values[key]:
                values[key].append(value)
    modes = [{}]
    for key in MODE_KEYS:
        if key in values:
            modes = [dict(m, **{key: v}) for m in modes for v in values[key]]
    return modes


def edge_kinds(description, mode):
    dm = mode.get("dm")
    if dm is None:
        levels = mode_pin_levels(description, mode)
        dm = "".join(str(levels[f"DM[{b}]"]) for b in (2, 1, 0))
    return description["edges"][dm]


def arc_modes(description, arc_class, modes):
    """Modes in which an arc class exists, among those asked for."""
    listed = {mode_name(parse_mode(m)) for m in arc_class["modes"]}
    kept = []
    for mode in modes:
        full = dict(parse_mode(arc_class["modes"][0]), **mode)
        kinds = edge_kinds(description, full)
        if kinds["rise"] in arc_class["edges"] and kinds["fall"] in arc_class["edges"]:
            if mode_name(full) not in listed:
                raise PadError(f"mode {mode_name(full)} is not among the modes of "
                               f"{arc_class['name']} in the pad description")
            kept.append(full)
    return kept


def index_of(arc_class, mode):
    """Transition and load index of an arc class in a mode: the class's own, or the mode's
    entry under index where the class gives one."""
    name = mode_name(parse_mode(mode) if isinstance(mode, str) else mode)
    listed = {mode_name(parse_mode(m)) for m in arc_class["modes"]}
    given = {}
    for key, value in arc_class.get("index", {}).items():
        key_name = mode_name(parse_mode(key))
        if key_name not in listed:
            raise PadError(f"{arc_class['name']} gives an index for {key}, which is not one "
                           f"of its modes")
        given[key_name] = value
    own = dict(given.get(name, {}))
    unknown = set(own) - {"transition_ns", "load_pf"}
    if unknown:
        raise PadError(f"{arc_class['name']} index for {name} names {sorted(unknown)}")
    index = {"transition_ns": list(map(float, own.get("transition_ns",
                                                      arc_class["transition_ns"]))),
             "load_pf": list(map(float, own.get("load_pf", arc_class["load_pf"])))}
    for axis, values in index.items():
        if axis == "load_pf" and not values and arc_class["deck"] == "disable":
            continue
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise PadError(f"{arc_class['name']} {axis} for {name} is not two or more "
                           f"increasing values: {values}")
    return index


# QUANTITIES AND TEMPLATES PER MODE

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# The side of a Liberty table, and by default the PAD edge whose driver it times. A
# disable's rise is PAD leaving low, so an arc class of disables maps cell_rise to the fall
# side's driver in its edge_of.
QUANTITY_SIDE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall",
                 "fall_transition": "fall"}


def as_mode(mode):
    return parse_mode(mode) if isinstance(mode, str) else mode


def quantity_edge(arc_class, quantity):
    edge = dict(QUANTITY_SIDE, **arc_class.get("edge_of", {}))[quantity]
    if edge not in ("rise", "fall"):
        raise PadError(f"{arc_class['name']} maps {quantity} to {edge!r}, not rise or fall")
    return edge


def mode_measures(description, arc_class, mode):
    """Deck measure per Liberty quantity of an arc class in one mode, in table order. A
    quantity whose PAD edge the mode releases has no measure."""
    kinds = edge_kinds(description, as_mode(mode))
    return {q: arc_class["measures"][q] for q in QUANTITIES
            if q in arc_class["measures"] and kinds[quantity_edge(arc_class, q)] != "released"}


def measured_edges(description, arc_class, mode):
    """PAD edges whose drivers the arc class times in a mode, rise before fall."""
    edges = {quantity_edge(arc_class, q) for q in mode_measures(description, arc_class, mode)}
    return [e for e in ("rise", "fall") if e in edges]


def template_for(description, arc_class, mode):
    """The deck template of an arc class in a mode. A mode whose two PAD edges are of one
    kind keeps the family's deck. A mode with two kinds or a released edge, and a disable
    triggered by OUT, take the family's split deck."""
    kinds = edge_kinds(description, as_mode(mode))
    family = arc_class["deck"]
    if family == "output":
        return "output" if kinds["rise"] == kinds["fall"] else "output_pulled"
    if family == "disable":
        if "released" in (kinds["rise"], kinds["fall"]) or \
                arc_class.get("trigger", "OE_N") != "OE_N":
            return "disable_one"
        return "disable"
    return family


def timing_of(description, arc_class, mode):
    """Liberty timing_type and timing_sense of an arc class in a mode. A three-state arc
    with one side takes the kit's _rise or _fall type, and an arc class may give its sense
    per side."""
    sides = {QUANTITY_SIDE[q] for q in mode_measures(description, arc_class, mode)}
    if not sides:
        raise PadError(f"{arc_class['name']} has no quantity in {mode_name(as_mode(mode))}")
    timing_type = arc_class["timing_type"]
    if timing_type.startswith("three_state") and len(sides) == 1:
        timing_type = f"{timing_type}_{next(iter(sides))}"
    sense = arc_class["timing_sense"]
    if isinstance(sense, dict):
        senses = {sense[s] for s in sides}
        if len(senses) != 1:
            raise PadError(f"{arc_class['name']} has two senses in "
                           f"{mode_name(as_mode(mode))}")
        sense = senses.pop()
    return timing_type, sense


# MODES THAT CI RUNS

def transient_kind(description, arc_class, mode):
    """What sets the transients of an arc class in a mode apart from another mode's: the
    template, the PAD edge kinds and, unless SLOW acts on none of the timed edges, SLOW."""
    mode = as_mode(mode)
    kinds = edge_kinds(description, mode)
    timed = {kinds[e] for e in measured_edges(description, arc_class, mode)}
    free = set(description.get("slow_free", []))
    slow = None if timed <= free else mode.get("slow", str(description["mode_pins"]["SLOW"]))
    return (template_for(description, arc_class, mode), kinds["rise"], kinds["fall"], slow)


def ci_modes(description, held=None):
    """The modes that CI proves, checks and signs off, in the order given. Each must be a
    described mode, and together they must run every kind of transient that the described
    modes run in every arc class, or that the modes held run where held names them."""
    given = description.get("ci_modes")
    if not isinstance(given, list) or not given:
        raise PadError(f"the description of {description.get('pad')} gives no ci_modes list")
    chosen = [mode_name(parse_mode(text)) for text in given]
    if len(set(chosen)) != len(chosen):
        raise PadError(f"ci_modes names a mode twice: {given}")
    described = {mode_name(parse_mode(m)) for c in description["arc_class"] for m in c["modes"]}
    unknown = [m for m in chosen if m not in described]
    if unknown:
        raise PadError(f"ci_modes names {', '.join(unknown)}, which no arc class describes")
    uncovered = []
    for arc_class in description["arc_class"]:
        modes = [mode_name(parse_mode(m)) for m in arc_class["modes"]]
        if held is not None:
            modes = [m for m in modes if m in held]
        covered = {transient_kind(description, arc_class, m) for m in modes if m in chosen}
        uncovered += [f"{arc_class['name']} {m}" for m in modes
                      if transient_kind(description, arc_class, m) not in covered]
    if uncovered:
        raise PadError(f"ci_modes runs no transient of the kind of {', '.join(uncovered)}")
    return chosen


def mode_choice(which):
    if which not in ("all", "ci"):
        raise PadError(f"modes {which!r} is not 'all' or 'ci'")
    return which


def selected_modes(description, which, held=None):
    """None for every mode, or the CI modes: what --modes all and ci select."""
    if mode_choice(which) == "all":
        return None
    return ci_modes(description, held)
