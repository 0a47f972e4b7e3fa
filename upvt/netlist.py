import hashlib
import re
from pathlib import Path

from . import kit

WIDTH = re.compile(r"\bw\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_subcircuits(text):
    blocks = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if head == ".ends":
                current = None
    return blocks


def instance_master(line):
    words = [w for w in line.split() if "=" not in w]
    return words[-1].lower() if len(words) > 1 else None


def closure(blocks, top):
    top = top.lower()
    if top not in blocks:
        raise kit.KitError(f"subcircuit {top} is not in the kit SPICE")
    order, seen, stack = [], set(), [top]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        order.append(name)
        for line in blocks[name][1:]:
            if line[:1].lower() == "x":
                master = instance_master(line)
                if master in blocks and master not in seen:
                    stack.append(master)
    return order


def substitute(line, rules):
    """A model swap on one instance line: the first rule whose model the line names and
    whose width limit the line's W is under."""
    if line[:1].lower() != "x":
        return line, None
    for rule in rules:
        if re.search(rf"\b{rule['model']}\b", line, re.IGNORECASE):
            width = WIDTH.search(line)
            if width and float(width.group(1)) < rule["below_w"]:
                new = re.sub(rf"\b{rule['model']}\b", rule["replacement"], line,
                             flags=re.IGNORECASE)
                return new, rule
    return line, None


# CORRECTIONS
# A correction to the kit SPICE is data in the pad description. Those that take "match"
# make the schematic that sign-off matches against the kit layout, and those that take
# "simulation" apply to every netlist we simulate.

KINDS = {"net": ("subckt", "instances", "port"), "size": ("subckt", "instances"),
         "model": ("model", "below_w", "replacement"), "drawn": ("sizes",)}
TAKES = ("match", "simulation")


def corrections(description, takes=None):
    found = []
    for item in description.get("correction", []):
        kind = item.get("kind")
        if kind not in KINDS:
            raise kit.KitError(f"correction {item.get('name')!r} has kind {kind!r}, not one of "
                               f"{', '.join(KINDS)}")
        missing = [k for k in KINDS[kind] + ("name", "takes", "evidence") if k not in item]
        if missing:
            raise kit.KitError(f"correction {item.get('name')!r} lacks {', '.join(missing)}")
        if item["takes"] not in TAKES:
            raise kit.KitError(f"correction {item['name']} takes {item['takes']!r}, not one of "
                               f"{', '.join(TAKES)}")
        if takes is None or item["takes"] == takes:
            found.append(item)
    return found


def model_rules(description):
    return [c for c in corrections(description, "simulation") if c["kind"] == "model"]


def positional(line):
    return [w for w in line.split() if "=" not in w]


def find_instance(blocks, subckt, instance):
    subckt = subckt.lower()
    if subckt not in blocks:
        raise kit.KitError(f"a correction names subcircuit {subckt}, which the netlist lacks")
    for n, line in enumerate(blocks[subckt]):
        words = line.split()
        if words and words[0] == instance:
            return n
    raise kit.KitError(f"a correction names instance {instance}, which {subckt} lacks")


def subckt_port_names(blocks, name):
    return positional(blocks[name][0])[2:]


def set_size(line, w=None, l=None):
    for key, value in (("w", w), ("l", l)):
        if value is None:
            continue
        pattern = re.compile(rf"\b({key})\s*=\s*[^\s]+", re.IGNORECASE)
        if not pattern.search(line):
            raise kit.KitError(f"instance {line.split()[0]} has no {key.upper()} to correct")
        line = pattern.sub(lambda m: f"{m.group(1)}={value:g}", line, count=1)
    return line


def own_net(blocks, item):
    """The port of each instance named gets a net of its own, named after the instance."""
    for instance in item["instances"]:
        n = find_instance(blocks, item["subckt"], instance)
        line = blocks[item["subckt"].lower()][n]
        master = instance_master(line)
        if master not in blocks:
            raise kit.KitError(f"{instance} is an instance of {master}, which the netlist "
                               f"lacks")
        ports = subckt_port_names(blocks, master)
        if item["port"] not in ports:
            raise kit.KitError(f"{master} has no port {item['port']}")
        words = line.split()
        nodes = [k for k, w in enumerate(words) if "=" not in w][1:-1]
        words[nodes[ports.index(item["port"])]] = f"{instance}_{item['port']}"
        blocks[item["subckt"].lower()][n] = " ".join(words)


def resize(blocks, item):
    for instance in item["instances"]:
        n = find_instance(blocks, item["subckt"], instance)
        lines = blocks[item["subckt"].lower()]
        lines[n] = set_size(lines[n], item.get("w"), item.get("l"))


def drawn_sizes(blocks, top, item):
    """Sizes per flat instance path. Each subcircuit on a path is copied under a name of
    its own, so that the change reaches that one instance and no other."""
    copies = {}
    for path, size in sorted(item["sizes"].items()):
        parts = path.split("/")
        parent = top.lower()
        for depth, instance in enumerate(parts[:-1]):
            key = "/".join(parts[:depth + 1])
            if key not in copies:
                n = find_instance(blocks, parent, instance)
                master = instance_master(blocks[parent][n])
                if master not in blocks:
                    raise kit.KitError(f"path {path}: {instance} is an instance of {master}, "
                                       f"which the netlist lacks")
                name = f"{master}__drawn_{hashlib.sha256(key.encode()).hexdigest()[:8]}"
                body = list(blocks[master])
                body[0] = re.sub(r"^(\.subckt\s+)\S+", lambda m: m.group(1) + name, body[0],
                                 flags=re.IGNORECASE)
                blocks[name] = body
                words = blocks[parent][n].split()
                words[max(k for k, w in enumerate(words) if "=" not in w)] = name
                blocks[parent][n] = " ".join(words)
                copies[key] = name
            parent = copies[key]
        n = find_instance(blocks, parent, parts[-1])
        size = size if isinstance(size, dict) else {"w": size}
        unknown = set(size) - {"w", "l"}
        if unknown:
            raise kit.KitError(f"path {path}: size names {sorted(unknown)}, not w or l")
        blocks[parent][n] = set_size(blocks[parent][n], size.get("w"), size.get("l"))


def corrected(blocks, top, items):
    blocks = {k: list(v) for k, v in blocks.items()}
    for item in items:
        if item["kind"] == "net":
            own_net(blocks, item)
        elif item["kind"] == "size":
            resize(blocks, item)
        elif item["kind"] == "drawn":
            drawn_sizes(blocks, top, item)
    return blocks


# PREPARED NETLISTS

def closure_blocks(pad, source):
    blocks = read_subcircuits(kit.require(source).read_text())
    return {name: blocks[name] for name in closure(blocks, pad)}


def ordered(blocks, top):
    """Subcircuits below before those that use them, the pad last."""
    names = closure(blocks, top)
    return list(reversed(names))


def write_netlist(path, header, blocks, top, rules=()):
    body, changes = [], []
    for name in ordered(blocks, top):
        for line in blocks[name]:
            new, rule = substitute(line, rules)
            if rule:
                changes.append((name, line.split()[0], rule))
            body.append(new)
        body.append("")
    header = list(header)
    for name, instance, rule in changes:
        header.append(f"* model swap: {name}/{instance} {rule['model']} -> "
                      f"{rule['replacement']} ({rule['evidence']})")
    text = "\n".join(header + [""] + body) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return changes


def prepare(pad, out_dir="build/netlist", source=None, description=None):
    """The plain schematic: the kit SPICE from the pad down, with the simulation
    corrections."""
    from . import pads
    description = description or pads.load(pad)
    source = kit.require(source or kit.kit_spice())
    blocks = closure_blocks(pad, source)
    header = [f"* {pad} prepared by upvt.netlist from {source}",
              f"* {len(blocks)} subcircuits reachable from {pad}"]
    path = Path(out_dir) / f"{pad}.sp"
    changes = write_netlist(path, header, blocks, pad, model_rules(description))
    return path, changes


def prepare_match(pad, out_dir="build/netlist", source=None, description=None):
    """The schematic that sign-off matches against the kit layout: the kit SPICE with the
    match corrections and no others."""
    from . import pads
    description = description or pads.load(pad)
    source = kit.require(source or kit.kit_spice())
    items = corrections(description, "match")
    blocks = corrected(closure_blocks(pad, source), pad, items)
    header = [f"* {pad} matching schematic, prepared by upvt.netlist from {source}"]
    for item in items:
        header.append(f"* correction {item['name']} ({item['kind']}): {item['evidence']}")
    path = Path(out_dir) / f"{pad}.match.sp"
    write_netlist(path, header, blocks, pad)
    return path


def body(text):
    """The netlist without its leading comment lines, which name where it was made from."""
    lines = text.splitlines()
    while lines and (not lines[0].strip() or lines[0].lstrip().startswith("*")):
        lines.pop(0)
    return "\n".join(lines)


def body_hash(path):
    return hashlib.sha256(body(Path(path).read_text()).encode()).hexdigest()


PININFO = {"I": "input", "O": "output", "B": "inout"}


def pin_directions(path, top):
    """Directions from the kit's '*.PININFO NAME:I|O|B' lines of a subcircuit."""
    directions, inside = {}, False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == top.lower()
        elif inside and words[0].lower() == "*.pininfo":
            for item in words[1:]:
                name, _, kind = item.rpartition(":")
                if kind not in PININFO:
                    raise kit.KitError(f"unreadable PININFO item {item!r} in {path}")
                directions[name] = PININFO[kind]
        elif inside and words[0].lower() == ".ends":
            break
    if not directions:
        raise kit.KitError(f"{top} has no PININFO lines in {path}")
    return directions
