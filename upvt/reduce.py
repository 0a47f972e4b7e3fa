import hashlib
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# Bump on any change that can alter the reduced netlist, since it is part of the key.
VERSION = "1"

GROUND = "0"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ReduceError(f"unreadable number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    if not math.isfinite(value):
        raise ReduceError(f"number {text!r} is not finite")
    return value


def digits(value):
    return f"{value:.6g}"


@dataclass
class Device:
    """A transistor (4 nodes and junction parameters) or any other element kept as written."""
    name: str
    nodes: list
    model: str
    params: dict
    letter: str = "X"
    m: int = 1

    def is_mos(self):
        return self.letter == "X" and len(self.nodes) == 4 and all(k in self.params
                                                                   for k in ("w", "l"))


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    capacitor_lines: int = 0

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for pair in self.capacitors:
            found.update(pair)
        return found


# READING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def pair(a, b):
    return (a, b) if a <= b else (b, a)


def read(text, ground_names=(GROUND,)):
    """One flat .subckt with transistors (X, 4 nodes, w and l), other X and R devices, and
    capacitors. Anything else, or a netlist without its .ends, fails."""
    circuit, ended = None, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if circuit is not None:
                raise ReduceError("the netlist holds more than one subcircuit")
            circuit = Circuit(words[1], [w for w in words[2:] if "=" not in w])
            continue
        if head == ".ends":
            if circuit is None:
                raise ReduceError(".ends without .subckt")
            ended = True
            continue
        if head == ".end":
            continue
        if circuit is None or ended:
            raise ReduceError(f"element outside the subcircuit: {line[:60]!r}")
        letter = head[0].upper()
        if letter == "C":
            if len(words) != 4:
                raise ReduceError(f"capacitor line is not 'C a b value': {line[:60]!r}")
            a, b = (GROUND if w in ground_names else w for w in words[1:3])
            value = number(words[3])
            if value < 0:
                raise ReduceError(f"negative capacitor: {line[:60]!r}")
            key = pair(a, b)
            circuit.capacitor_lines += 1
            circuit.capacitors[key] = circuit.capacitors.get(key, 0.0) + value
        elif letter == "R" and len(words) == 4 and NUMBER.match(words[3]):
            a, b = (GROUND if w in ground_names else w for w in words[1:3])
            circuit.devices.append(Device(words[0], [a, b], "", {"r": number(words[3])},
                                          letter))
        elif letter in ("X", "R"):
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for item in (w for w in words[1:] if "=" in w):
                key, _, value = item.partition("=")
                params[key.lower()] = number(value)
            if len(positional) < 3:
                raise ReduceError(f"device without nodes and model: {line[:60]!r}")
            device = Device(words[0], positional[:-1], positional[-1], params, letter)
            if "m" in params:
                device.m = int(round(params.pop("m")))
            circuit.devices.append(device)
        else:
            raise ReduceError(f"unknown element {words[0]!r}")
    if circuit is None:
        raise ReduceError("no .subckt line")
    if not ended:
        raise ReduceError(f"{circuit.name} has no .ends: the netlist is cut off")
    return circuit


# CORRECTIONS

def swap_models(circuit, substitutions):
    """Each transistor whose model has no bin at its width takes a device of the same W
    and L that has one. Returns the names changed."""
    changed = []
    for device in circuit.devices:
        for rule in substitutions:
            if device.model.lower() == rule["model"].lower() and \
                    device.params.get("w", math.inf) < rule["below_w"]:
                device.model = rule["replacement"]
                changed.append(device.name)
    return changed


# EXACT REDUCTIONS

def merge_transistors(circuit):
    """One instance with m for transistors of equal drain, gate, source, bulk, model, W and
    L. Drain and source are oriented by name, and each junction value becomes the per-node
    sum over m, so that m times it is what the separate devices had at that node."""
    groups, others = {}, []
    for device in circuit.devices:
        if not device.is_mos():
            others.append(device)
            continue
        d, g, s, b = device.nodes
        params = dict(device.params)
        if s < d:
            d, s = s, d
            params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (d, g, s, b, device.model, rest)
        groups.setdefault(key, []).append((device, params))
    merged = []
    for (d, g, s, b, model, rest), members in groups.items():
        count = sum(device.m for device, _ in members)
        params = dict(rest)
        for name in JUNCTION:
            if any(name in p for _, p in members):
                params[name] = sum(device.m * p.get(name, 0.0) for device, p in members) / count
        merged.append(Device(members[0][0].name, [d, g, s, b], model, params, "X", count))
    circuit.devices = others + merged
    return circuit


def drop_capacitors(circuit):
    """Capacitors from a node to itself, or of value zero, carry nothing."""
    circuit.capacitors = {k: v for k, v in circuit.capacitors.items()
                          if k[0] != k[1] and v > 0.0}
    return circuit


# signoff extract ties each node that touches only capacitors to ground through 1e15 Ohm.
TIE_OHMS = 1e12


def is_tie(device):
    return device.letter == "R" and not device.model and GROUND in device.nodes and \
        device.params.get("r", 0.0) >= TIE_OHMS


def capacitor_only_nodes(circuit):
    """Nodes that touch capacitors alone, or capacitors and a high-value tie to ground: no
    other device terminal, no port, not ground."""
    held = set(circuit.ports) | {GROUND}
    for device in circuit.devices:
        if not is_tie(device):
            held.update(device.nodes)
    touched = {n for key in circuit.capacitors for n in key}
    return sorted(touched - held)


def drop_ties(circuit, nodes):
    """The ground ties of nodes that elimination removes. Returns how many went."""
    nodes = set(nodes)
    kept = [d for d in circuit.devices if not (is_tie(d) and set(d.nodes) - {GROUND} <= nodes)]
    dropped = len(circuit.devices) - len(kept)
    circuit.devices = kept
    return dropped


def eliminate(circuit):
    """Star-mesh elimination of every capacitor-only node, with its tie to ground where it
    has one. Such a node has no DC solution of its own. With no charge of its own it sits at
    the capacitive average of its neighbours, so each pair of neighbours i and j gains
    Ci Cj / sum C, which is exact."""
    links = {}
    for (a, b), value in circuit.capacitors.items():
        links.setdefault(a, {})[b] = value
        links.setdefault(b, {})[a] = value
    floating = set(capacitor_only_nodes(circuit))
    drop_ties(circuit, floating)
    # Fewest neighbours first keeps the mesh sparse. The result does not depend on order.
    while floating:
        node = min(floating, key=lambda n: (len(links.get(n, {})), n))
        floating.remove(node)
        neighbours = links.pop(node, {})
        for other in neighbours:
            del links[other][node]
        total = sum(neighbours.values())
        for (i, ci), (j, cj) in itertools.combinations(sorted(neighbours.items()), 2):
            added = ci * cj / total
            links[i][j] = links[i].get(j, 0.0) + added
            links[j][i] = links[j].get(i, 0.0) + added
    circuit.capacitors = {pair(a, b): v for a, others in links.items() for b, v in
                          others.items() if a < b}
    return circuit


# WRITING

def canonical(circuit):
    """The netlist text with devices and capacitors sorted and renamed by content and
    values at six significant digits, so that two equal circuits give equal text."""
    lines = [".subckt " + circuit.name + " " + " ".join(circuit.ports)]
    rows = []
    for device in circuit.devices:
        if device.letter == "R" and not device.model:
            rows.append(("R", " ".join(device.nodes), digits(device.params["r"]), ""))
            continue
        params = " ".join(f"{k}={digits(v)}" for k, v in sorted(device.params.items()))
        m = f" m={device.m}" if device.m != 1 else ""
        rows.append((device.letter, " ".join(device.nodes), device.model, params + m))
    rows.sort()
    for n, (letter, nodes, model, params) in enumerate(rows):
        lines.append(f"{letter}{n} {nodes} {model} {params}".rstrip())
    for n, ((a, b), value) in enumerate(sorted(circuit.capacitors.items())):
        lines.append(f"C{n} {a} {b} {digits(value)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def canonical_hash(circuit):
    return hashlib.sha256(canonical(circuit).encode()).hexdigest()


def write(circuit, path, header):
    """The reduced netlist with its header; long port lists wrap on continuation lines."""
    body = canonical(circuit).splitlines()
    first = body[0].split()
    wrapped, line = [], first[0] + " " + first[1]
    for word in first[2:]:
        if len(line) + len(word) > 90:
            wrapped.append(line)
            line = "+"
        line += " " + word
    wrapped.append(line)
    text = "\n".join([f"* {h}" for h in header] + wrapped + body[1:]) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def counts(circuit, raw=False):
    mos = [d for d in circuit.devices if d.is_mos()]
    return {"transistors": sum(d.m for d in mos), "instances": len(mos),
            "merged": sum(1 for d in mos if d.m > 1),
            "other_devices": len(circuit.devices) - len(mos),
            "capacitors": circuit.capacitor_lines if raw else len(circuit.capacitors),
            "nodes": len(circuit.nodes()),
            "capacitance_f": sum(circuit.capacitors.values())}


def reduce(text, substitutions, ground_names=(GROUND,)):
    """Parse, swap models, merge transistors and capacitors and eliminate capacitor-only
    nodes. Returns the circuit, the counts before and after, and the devices swapped."""
    circuit = read(text, ground_names)
    before = counts(circuit, raw=True)
    swapped = swap_models(circuit, substitutions)
    merge_transistors(circuit)
    drop_capacitors(circuit)
    floating = capacitor_only_nodes(circuit)
    ties = sum(1 for d in circuit.devices if is_tie(d) and set(d.nodes) - {GROUND} <=
               set(floating))
    eliminate(circuit)
    after = dict(counts(circuit), eliminated=len(floating), ties_dropped=ties)
    return circuit, before, after, swapped
