import hashlib
import re
from pathlib import Path

from . import kit

# An instance whose model has no bin at its width is replaced by a device of the same
# W and L that has one. The entry names the model, the width limit and the stand-in.
SUBSTITUTIONS = [
    {
        "model": "sky130_fd_pr__esd_nfet_g5v0d10v5",
        "below_w": 17.495,
        "replacement": "sky130_fd_pr__nfet_g5v0d10v5",
        "reason": "the model's only bin starts at W = 17.495 um; ngspice stops with "
                  "'could not find a valid modelname'",
    },
]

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


def substitute(line):
    if line[:1].lower() != "x":
        return line, None
    for rule in SUBSTITUTIONS:
        if re.search(rf"\b{rule['model']}\b", line, re.IGNORECASE):
            width = WIDTH.search(line)
            if width and float(width.group(1)) < rule["below_w"]:
                new = re.sub(rf"\b{rule['model']}\b", rule["replacement"], line,
                             flags=re.IGNORECASE)
                return new, rule
    return line, None


def prepare(pad, out_dir="build/netlist", source=None):
    source = kit.require(source or kit.kit_spice())
    blocks = read_subcircuits(source.read_text())
    names = closure(blocks, pad)
    body, changes = [], []
    for name in reversed(names):
        for line in blocks[name]:
            new, rule = substitute(line)
            if rule:
                changes.append((name, line.split()[0], rule))
            body.append(new)
        body.append("")
    header = [f"* {pad} prepared by upvt.netlist from {source}",
              f"* {len(names)} subcircuits reachable from {pad}"]
    for name, instance, rule in changes:
        header.append(f"* substitution: {name}/{instance} {rule['model']} -> "
                      f"{rule['replacement']} ({rule['reason']})")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{pad}.sp"
    text = "\n".join(header + [""] + body) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path, changes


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
