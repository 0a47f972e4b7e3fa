import re
import textwrap
from pathlib import Path

from . import kit, pads, paths

# Simulator options of sign-off's arcs decks, so that both measure the same circuit alike.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-10"

# Slew thresholds are 20 and 80%, so a ramp's full swing lasts the transition over 0.6.
SLEW_BAND = 0.6

# Required measures, the settle checks of a complete edge, limits that fail a point outright,
# and the per-point vectors. PAD held at either rail with the driver off may draw leakage
# only; 10 uA is far below any driver's current and far above the pad's leakage.
DECKS = {
    "output": {
        "measures": ["d_rise", "d_fall", "s_rise", "s_fall"],
        "settle": {"settle_high": (">=", 0.98), "settle_low": ("<=", 0.02)},
        "limits": {},
        "vectors": ["id", "vccd", "vddio", "temp", "cload", "tramp", "tstart", "half",
                    "tstop", "tmax"],
    },
    "pincap": {
        "measures": ["c_rise", "c_fall"],
        "settle": {},
        "limits": {"hiz_current": ("<=", 1e-5)},
        "vectors": ["id", "vccd", "vddio", "temp", "tramp", "half", "tstop", "tmax"],
    },
}


def template_path(deck):
    return paths.project_root() / "decks" / f"{deck}.sp"


def template_text(deck):
    return template_path(deck).read_text()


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


def port_nodes(description, mode):
    nodes = {}
    for port, level in description["supplies"].items():
        nodes[port] = level_node(level)
    for port, level in description["static"].items():
        nodes[port] = level_node(level)
    for port, value in pads.mode_pin_levels(description, mode).items():
        nodes[port] = "vccd" if value else "0"
    for port in description["open"]:
        nodes[port] = "open_" + re.sub(r"\W", "_", port).lower()
    for port in description["signals"]:
        nodes.setdefault(port, port.lower())
    return nodes


def dut_line(description, netlist, mode, drive=()):
    ports = subckt_ports(netlist, description["pad"])
    nodes = port_nodes(description, mode)
    for port in drive:
        nodes[port] = port.lower()
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise pads.PadError(f"pad description leaves ports unconnected: {missing}")
    words = ["Xdut"] + [nodes[p] for p in ports] + [description["pad"]]
    return "\n".join(textwrap.wrap(" ".join(words), 90, subsequent_indent="+ ",
                                    break_long_words=False, break_on_hyphens=False))


def point_vectors(names, points):
    lines = [f"let p_count = {len(points)}"]
    for name in names:
        # A one-element vector is a scalar to ngspice and cannot be indexed, so pad by one.
        lines.append(f"let p_{name} = vector({len(points) + 1})")
        for k, point in enumerate(points):
            value = k if name == "id" else point[name]
            lines.append(f"let p_{name}[{k}] = {value:.6g}")
    return "\n".join(lines)


def render(deck, description, mode, points, netlist, drive=("OUT", "PAD")):
    nominal = description["nominal"]
    fields = {
        "model_lib": str(kit.model_lib()),
        "process": description["process"],
        "netlist": str(Path(netlist).resolve()),
        "options": OPTIONS,
        "supplies": "Vvccd vccd 0 {vccd}\nVvddio vddio 0 {vddio}".format(**nominal),
        "vccd": nominal["vccd"],
        "vddio": nominal["vddio"],
        "dut": dut_line(description, netlist, mode, drive),
        "points": point_vectors(DECKS[deck]["vectors"], points),
        "alters": "  alter @vvccd[dc] = $&vc\n  alter @vvddio[dc] = $&vio",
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
