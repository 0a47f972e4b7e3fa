import hashlib
import json
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from . import decks, kit, netlist as netlist_mod

PARSER_VERSION = "2"
WINDOW_RULE = "1"

BEGIN = re.compile(r"^begin\s+(\d+)\s*$")
END = re.compile(r"^end\s+(\d+)\s*$")
VALUE = re.compile(r"^(\d+)\s+(\w+)\s*=\s*(.*?)\s*$")
# Messages that void a point. Warnings (the kit's metal resistors carry 'tref', which
# ngspice ignores) and notes do not, unless they report a singular matrix.
ERROR = re.compile(r"error|abort|timestep too small|singular|no convergence|fatal",
                   re.IGNORECASE)
REMARK = re.compile(r"^(warning|note)\b(?!.*singular)", re.IGNORECASE)


class RunError(Exception):
    pass


# CACHE KEY PARTS

@lru_cache(maxsize=None)
def ngspice_version():
    binary = shutil.which("ngspice")
    if binary is None:
        raise RunError("ngspice is not on PATH")
    out = subprocess.run([binary, "-v"], capture_output=True, text=True, check=False)
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise RunError(f"ngspice -v printed no version: {out.stdout!r}")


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
            raise RunError(f"model file missing: {path}")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                name = match.group(1) or match.group(2)
                stack.append((path.parent / name).resolve())
    return sorted(seen)


@lru_cache(maxsize=None)
def models_hash(top):
    digest = hashlib.sha256()
    for path in included_files(top):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def point_key(deck, point, netlist_hash):
    identity = {
        "template": hashlib.sha256(decks.template_text(deck).encode()).hexdigest(),
        "point": {k: point[k] for k in sorted(point) if k not in ("tstart", "half", "tstop",
                                                                 "tmax", "attempt")},
        "window_rule": WINDOW_RULE,
        "parser": PARSER_VERSION,
        "netlist": netlist_hash,
        "models": models_hash(str(kit.model_lib())),
        "ngspice": ngspice_version(),
    }
    return hashlib.sha256(json.dumps(identity, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, root="build/cache"):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if path.is_file():
            record = json.loads(path.read_text())
            if record.get("status") == "ok":
                return record
        return None

    def put(self, key, record):
        if record["status"] != "ok":
            return
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, sort_keys=True))


# OUTPUT PARSING

def passes(value, sense, limit):
    if sense == ">=":
        return value >= limit
    if sense == "<=":
        return value <= limit
    raise ValueError(f"unknown sense {sense!r}")


def parse_output(text, count, deck, returncode=0):
    """Records for points 0..count-1 from one ngspice run's merged output."""
    spec = decks.DECKS[deck]
    raw = {k: {"values": {}, "errors": [], "begun": False, "ended": False}
           for k in range(count)}
    current = None
    chunk_errors = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = BEGIN.match(line)
        if match:
            current = int(match.group(1))
            if current in raw:
                raw[current]["begun"] = True
            continue
        match = END.match(line)
        if match:
            if current is not None and current in raw and int(match.group(1)) == current:
                raw[current]["ended"] = True
            current = None
            continue
        match = VALUE.match(line)
        if match and int(match.group(1)) in raw:
            raw[int(match.group(1))]["values"][match.group(2)] = match.group(3)
            continue
        if ERROR.search(line) and not REMARK.match(line):
            if current is not None and current in raw:
                raw[current]["errors"].append(line)
            else:
                chunk_errors.append(line)

    records = {}
    for k, item in raw.items():
        problems = []
        if chunk_errors:
            problems.append("ngspice error outside any point: " + " | ".join(chunk_errors[:3]))
        if not item["begun"]:
            problems.append("no begin line")
        if not item["ended"]:
            problems.append("no end line" + (f" (ngspice exit {returncode})" if returncode else ""))
        status = item["values"].pop("status", None)
        if status != "ok":
            problems.append(f"status {status or 'missing'}")
        if item["errors"]:
            problems.append("ngspice: " + " | ".join(item["errors"][:3]))
        measures = {}
        for name, text_value in item["values"].items():
            try:
                measures[name] = float(text_value)
            except ValueError:
                problems.append(f"{name} unreadable: {text_value!r}")
        for name in spec["measures"]:
            if name not in measures:
                if not any(p.startswith(f"{name} unreadable") for p in problems):
                    problems.append(f"{name} missing")
            elif measures[name] == 0.0:
                problems.append(f"{name} is zero")
        for name, (sense, limit) in spec["limits"].items():
            if name not in measures:
                problems.append(f"{name} missing")
            elif not passes(measures[name], sense, limit):
                problems.append(f"{name} = {measures[name]:.4g}, limit {sense} {limit:g}")
        incomplete = []
        for name, (sense, limit) in spec["settle"].items():
            if name not in measures:
                problems.append(f"{name} missing")
            elif not passes(measures[name], sense, limit):
                incomplete.append(f"{name} = {measures[name]:.4g}")
        record = {"measures": measures}
        if problems:
            record.update(status="failed", message="; ".join(problems))
        elif incomplete:
            record.update(status="window", message="edge incomplete: " + ", ".join(incomplete))
        else:
            record.update(status="ok")
        records[k] = record
    return records


# RUNS

def run_chunk(deck, description, mode, points, netlist, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = decks.render(deck, description, mode, points, netlist)
    (folder / "deck.sp").write_text(text)
    command = ["ngspice", "-b", "deck.sp"]
    if shutil.which("stdbuf"):
        # Line-buffered stdout keeps ngspice's stderr messages beside the point they belong to.
        command = ["stdbuf", "-oL", "-eL"] + command
    with open(folder / "ngspice.out", "w") as out:
        proc = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    return proc


def split(items, parts):
    parts = max(1, min(parts, len(items)))
    size, extra = divmod(len(items), parts)
    chunks, start = [], 0
    for k in range(parts):
        end = start + size + (1 if k < extra else 0)
        chunks.append(items[start:end])
        start = end
    return [c for c in chunks if c]


def run_points(deck, description, mode, points, netlist, workers, run_root, cache,
               widen=None, label="grid"):
    """Simulate points (dicts) of one deck and mode; returns a record per point, in order.

    widen(point) gives the point with twice the window, for one rerun of an edge that did
    not complete in its window."""
    netlist_hash = netlist_mod.file_hash(netlist)
    records = [None] * len(points)
    keys = [point_key(deck, p, netlist_hash) for p in points]
    todo = []
    for k, key in enumerate(keys):
        hit = cache.get(key)
        if hit is not None:
            records[k] = dict(hit, cached=True)
        else:
            todo.append(k)

    for attempt in (1, 2):
        if not todo:
            break
        batch = [points[k] for k in todo]
        chunks = split(list(zip(todo, batch)), workers)
        procs = []
        for n, chunk in enumerate(chunks):
            folder = Path(run_root) / f"{label}_{deck}_{pads_mode_tag(mode)}_{attempt}_{n}"
            procs.append((chunk, folder, run_chunk(deck, description, mode,
                                                  [p for _, p in chunk], netlist, folder)))
        retry = []
        for chunk, folder, proc in procs:
            proc.wait()
            text = (folder / "ngspice.out").read_text(errors="replace")
            parsed = parse_output(text, len(chunk), deck, proc.returncode)
            for j, (k, point) in enumerate(chunk):
                record = parsed[j]
                record["point"] = point
                record["run"] = str(folder)
                if record["status"] == "window" and attempt == 1 and widen is not None:
                    retry.append(k)
                    points[k] = widen(point)
                    continue
                if record["status"] == "window":
                    record["status"] = "failed"
                records[k] = record
                cache.put(keys[k], record)
        todo = retry
    return records


def pads_mode_tag(mode):
    return "_".join(f"{k}{v}" for k, v in mode.items()) or "default"
