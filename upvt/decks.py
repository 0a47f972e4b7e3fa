import functools
import hashlib
import math
import re
import textwrap
from pathlib import Path

from . import kit, liberty, pads, paths

# Simulator options of sign-off's arcs decks, and the set our decks run. The decks may
# differ from sign-off's set only where doc/option_study.rst shows every measure within
# STUDY_LIMIT of it.
SIGNOFF_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-10"
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.7 abstol=3.3e-10"
STUDY_LIMIT = 1e-3

# Newton, then gmin and source stepping, and no transient op: a zero optran step leaves it
# out, so the operating point ends by iteration counts, and a transient op on the pad once
# ran for 1,035 s without ending.
OPERATING_POINT = "optran 1 1 1 0 0 0"

# Required measures, those that must be positive, the settle checks of a complete edge,
# limits that fail a point outright, and the per-point vectors. PAD held at either rail with
# the driver off may draw leakage only; 10 uA is far below any driver's current and far
# above the pad's leakage.
# Pins of the input capacitance deck, in the deck's slot order, by their tags.
INPUT_TAGS = ["out", "oe_n", "dm2", "dm1", "dm0", "slow", "inp_dis", "vtrip_sel"]

DECKS = {
    "output": {
        "measures": ["d_rise", "d_fall", "s_rise", "s_fall",
                     "e_rise", "e_fall", "es_rise", "es_fall"],
        "positive": ["d_rise", "d_fall", "s_rise", "s_fall",
                     "e_rise", "e_fall", "es_rise", "es_fall"],
        "settle": {"settle_high": (">=", 0.98), "settle_low": ("<=", 0.02),
                   "settle_enabled_high": (">=", 0.98), "settle_enabled_low": ("<=", 0.02)},
        "limits": {"float_low": ("<=", 0.1), "float_high": (">=", 0.9)},
        "vectors": ["id", "vccd", "vddio", "temp", "cload", "tramp", "tstart", "half",
                    "quiet", "tstop", "tmax", "steps"],
        "drive": ["OUT", "OE_N", "PAD"],
    },
    "disable": {
        "measures": ["x_high", "x_low"],
        "positive": ["x_high", "x_low"],
        "settle": {"drop_high": (">=", 0.9), "drop_low": (">=", 0.9)},
        "limits": {},
        "vectors": ["id", "vccd", "vddio", "temp", "tramp", "tstart", "tstop", "tmax",
                    "steps", "held"],
        "drive": ["OUT", "OE_N", "PAD"],
    },
    # A split deck measures, at each point, only the sides that the point's flags name.
    "output_pulled": {
        "measures": [],
        "positive": ["d_rise", "d_fall", "s_rise", "s_fall",
                     "e_rise", "e_fall", "es_rise", "es_fall"],
        "settle": {},
        "limits": {},
        "flags": {
            "rise": {"measures": ["d_rise", "s_rise", "e_rise", "es_rise"],
                     "settle": {"settle_high": (">=", 0.98),
                                "settle_enabled_high": (">=", 0.98)}},
            "fall": {"measures": ["d_fall", "s_fall", "e_fall", "es_fall"],
                     "settle": {"settle_low": ("<=", 0.02),
                                "settle_enabled_low": ("<=", 0.02)}},
        },
        "vectors": ["id", "vccd", "vddio", "temp", "cload", "tramp", "tstart", "half_rise",
                    "half_fall", "quiet", "tstop", "tmax", "steps", "rise", "fall"],
        "drive": ["OUT", "OE_N", "PAD"],
    },
    "disable_one": {
        "measures": [],
        "positive": ["x_high", "x_low"],
        "settle": {},
        "limits": {},
        "flags": {
            "high": {"measures": ["x_high"], "settle": {"drop_high": (">=", 0.9)}},
            "low": {"measures": ["x_low"], "settle": {"drop_low": (">=", 0.9)}},
        },
        "vectors": ["id", "vccd", "vddio", "temp", "tramp", "tstart", "tstop", "tmax",
                    "steps", "held", "high", "by_out"],
        "drive": ["OUT", "OE_N", "PAD"],
    },
    "inputcap": {
        "measures": [f"c_{tag}_{edge}" for tag in INPUT_TAGS for edge in ("rise", "fall")],
        "positive": [f"c_{tag}_{edge}" for tag in INPUT_TAGS for edge in ("rise", "fall")],
        "settle": {},
        "limits": {},
        "vectors": ["id", "vccd", "vddio", "temp", "tramp", "slot", "tstop", "tmax", "steps"],
        "drive": ["OUT", "OE_N", "DM[2]", "DM[1]", "DM[0]", "SLOW", "INP_DIS", "VTRIP_SEL",
                  "PAD"],
    },
    # One point a session: the operating point must be the session's first analysis.
    "op": {
        "measures": ["pad_level"],
        "positive": ["pad_level"],
        "settle": {},
        "limits": {"pad_level": (">=", 0.9)},
        "vectors": ["id", "vccd", "vddio", "temp"],
        "drive": ["OUT", "PAD"],
    },
    "pincap": {
        "measures": ["c_rise", "c_fall"],
        "positive": ["c_rise", "c_fall"],
        "settle": {},
        "limits": {"hiz_current": ("<=", 1e-5)},
        "vectors": ["id", "vccd", "vddio", "temp", "tramp", "half", "tstop", "tmax", "steps"],
        "drive": ["OUT", "PAD"],
    },
}


def point_spec(deck, point=None):
    """Required measures and settle checks of a deck at one point: a split deck's are
    those of the sides the point's flags name."""
    spec = DECKS[deck]
    if "flags" not in spec:
        return spec
    measures, settle = [], {}
    for flag, part in spec["flags"].items():
        if point is not None and point.get(flag):
            measures += part["measures"]
            settle.update(part["settle"])
    if not measures:
        raise ValueError(f"a point of the {deck} deck names none of its sides")
    return dict(spec, measures=measures, settle=settle)


def template_path(deck):
    return paths.project_root() / "decks" / f"{deck}.sp"


def template_text(deck):
    return template_path(deck).read_text()


def template_hashes(description):
    """The templates that a pad's described modes and capacitance decks render, by
    content."""
    names = {pads.template_for(description, c, m) for c in description["arc_class"]
             for m in c["modes"]}
    names |= {description["pincap"]["deck"], description["inputcap"]["deck"]}
    return {d: hashlib.sha256(template_text(d).encode()).hexdigest() for d in sorted(names)}


def subckt_ports(netlist, pad):
    from .netlist import logical_lines
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == pad.lower():
            return words[2:]
    raise kit.KitError(f"{pad} has no .subckt line in {netlist}")


def level_node(level):
    level = str(level)
    if level in ("0", "vccd", "vddio"):
        return level
    raise pads.PadError(f"level {level!r} is not 0, vccd or vddio")


def mode_tag(port):
    return re.sub(r"\W", "", port).lower()


def port_nodes(description):
    nodes = {}
    for port, level in description["supplies"].items():
        nodes[port] = level_node(level)
    for port, level in description["static"].items():
        nodes[port] = level_node(level)
    for port in description["mode_pins"]:
        nodes[port] = "mode_" + mode_tag(port)
    for port in description["open"]:
        nodes[port] = "open_" + re.sub(r"\W", "_", port).lower()
    for port in description["signals"]:
        nodes.setdefault(port, port.lower())
    return nodes


def dut_line(description, netlist, drive=()):
    ports = subckt_ports(netlist, description["pad"])
    nodes = port_nodes(description)
    for port in drive:
        nodes[port] = port.lower()
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise pads.PadError(f"pad description leaves ports unconnected: {missing}")
    words = ["Xdut"] + [nodes[p] for p in ports] + [description["pad"]]
    return "\n".join(textwrap.wrap(" ".join(words), 90, subsequent_indent="+ ",
                                    break_long_words=False, break_on_hyphens=False))


# MODE PINS
# Every mode pin has its own source, set per point, so that one deck serves every mode of
# an arc class and one ngspice process runs them all.

def mode_sources(description):
    return "\n".join(f"Vmode_{mode_tag(p)} mode_{mode_tag(p)} 0 0"
                     for p in description["mode_pins"])


def mode_alters(description):
    lines = []
    for port in description["mode_pins"]:
        tag = mode_tag(port)
        lines.append(f"  let m_{tag} = p_mode_{tag}[i] * vc")
        lines.append(f"  alter @vmode_{tag}[dc] = $&m_{tag}")
    return "\n".join(lines)


def mode_vectors(description):
    return [f"mode_{mode_tag(p)}" for p in description["mode_pins"]]


def with_mode_levels(description, point):
    levels = pads.mode_pin_levels(description, pads.parse_mode(point["mode"]))
    return dict(point, **{f"mode_{mode_tag(p)}": levels[p] for p in description["mode_pins"]})


def point_vectors(names, points):
    lines = [f"let p_count = {len(points)}"]
    for name in names:
        # A one-element vector is a scalar to ngspice and cannot be indexed, so pad by one.
        lines.append(f"let p_{name} = vector({len(points) + 1})")
        for k, point in enumerate(points):
            value = k if name == "id" else point[name]
            lines.append(f"let p_{name}[{k}] = {value:.6g}")
    return "\n".join(lines)


# LIBERTY THRESHOLDS
# The decks cross and time every edge at the kit Liberty's thresholds, as fractions of the
# pin's own swing. Each deck field takes the kit header attribute beside it.
THRESHOLD_FIELDS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
DERATE_FIELD = "slew_derate"


def header_number(path, name, value):
    try:
        number = float(str(value).strip('"'))
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise liberty.LibertyError(f"{Path(path).name} gives {name} as {value}, not a number")
    return number


@functools.lru_cache(maxsize=None)
def header_thresholds(path):
    """The kit header's thresholds as fractions of the swing, and its slew derate."""
    header = liberty.kit_header(path)
    values = {}
    for field, name in THRESHOLD_FIELDS.items():
        percent = header_number(path, name, header[name])
        if not 0.0 < percent < 100.0:
            raise liberty.LibertyError(f"{Path(path).name} gives {name} as {percent:g}, "
                                       f"outside 0 to 100%")
        values[field] = percent / 100.0
    for edge in ("rise", "fall"):
        if values[f"slew_lower_{edge}"] >= values[f"slew_upper_{edge}"]:
            raise liberty.LibertyError(f"{Path(path).name} puts its lower {edge} slew "
                                       f"threshold at or above the upper one")
    derate = header_number(path, "slew_derate_from_library", header["slew_derate_from_library"])
    if derate <= 0.0:
        raise liberty.LibertyError(f"{Path(path).name} gives slew_derate_from_library as "
                                   f"{derate:g}, not a positive number")
    values[DERATE_FIELD] = derate
    return values


def kit_thresholds(description):
    return header_thresholds(kit.kit_liberty(description["pad"], description["process"],
                                             description["kit_corner"]))


def threshold_fields(description):
    return {field: f"{value:.6g}" for field, value in kit_thresholds(description).items()}


def slew_band(description):
    """The share of a ramp's full swing that one Liberty transition spans, which is the
    kit's slew band over its slew derate. One ramp length serves rising and falling inputs,
    so the kit must give both edges the same band."""
    values = kit_thresholds(description)
    rise = values["slew_upper_rise"] - values["slew_lower_rise"]
    fall = values["slew_upper_fall"] - values["slew_lower_fall"]
    if not math.isclose(rise, fall, rel_tol=1e-9):
        raise liberty.LibertyError(f"kit slew band is {rise:g} on a rise and {fall:g} on a "
                                   f"fall, and the decks ramp both edges alike")
    return rise / values[DERATE_FIELD]


# RENDERING
# The key text stands in kit-relative names for the model library and the netlist and a
# placeholder for the point vectors, so that it names what ngspice reads and not where.

KEY_POINTS = "* point vectors"


def render(deck, description, points, netlist, options=None, for_key=False):
    nominal = description["nominal"]
    if for_key:
        model_lib = "$PDK_ROOT/$PDK/" + kit.relative_name(kit.model_lib())
        # The netlist of record stands by the pad's name. Its kind and what it is made
        # from are in the table key beside the deck text.
        netlist_name = f"netlist/{description['pad']}"
        vectors = KEY_POINTS
    else:
        model_lib = str(kit.model_lib())
        netlist_name = str(Path(netlist).resolve())
        names = DECKS[deck]["vectors"] + mode_vectors(description)
        vectors = point_vectors(names, [with_mode_levels(description, p) for p in points])
    fields = {
        "model_lib": model_lib,
        "process": description["process"],
        "netlist": netlist_name,
        "options": options or OPTIONS,
        "operating_point": OPERATING_POINT,
        "supplies": "Vvccd vccd 0 {vccd}\nVvddio vddio 0 {vddio}".format(**nominal),
        "vccd": nominal["vccd"],
        "vddio": nominal["vddio"],
        "mode_sources": mode_sources(description),
        "dut": dut_line(description, netlist, DECKS[deck]["drive"]),
        "points": vectors,
        "alters": "  alter @vvccd[dc] = $&vc\n  alter @vvddio[dc] = $&vio",
        "mode_alters": mode_alters(description),
        **threshold_fields(description),
    }
    return fill(template_text(deck), fields)


FIELD = re.compile(r"\{\{(\w+)\}\}")


def fill(text, fields):
    def value(match):
        name = match.group(1)
        if name not in fields:
            raise KeyError(f"deck field {{{{{name}}}}} has no value")
        return str(fields[name])
    return FIELD.sub(value, text)
