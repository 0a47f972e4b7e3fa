import json
import math
import os
import re
import shutil
import subprocess
import time
from functools import lru_cache
from pathlib import Path

from . import decks, keys as keys_module

BEGIN = re.compile(r"^begin\s+(\d+)\s*$")
END = re.compile(r"^end\s+(\d+)\s*$")
VALUE = re.compile(r"^(\d+)\s+(\w+)\s*=\s*(.*?)\s*$")
PROGRESS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
# Messages that void a point. Warnings (the kit's metal resistors carry 'tref', which
# ngspice ignores) and notes do not, unless they report a singular matrix or one of the
# operating point's fallbacks below.
ERROR = re.compile(r"error|abort|timestep too small|singular|no convergence|fatal",
                   re.IGNORECASE)
REMARK = re.compile(r"^(warning|note)\b(?!.*singular)", re.IGNORECASE)
# ngspice 45 notes each gmin stepping, source stepping and transient op that it starts,
# and whether it completed or failed. A stepping that completed ends at full sources and
# nominal gmin, so it is a DC solution, and every point of the pad takes dynamic gmin
# stepping. A stepping that failed, or a transient op, fails the point: a transient op
# leaves a state that need not be DC, and one on the pad ran for 1,035 s.
FALLBACK = re.compile(r"stepping failed|transient op\b", re.IGNORECASE)
# With gminsteps 1, ngspice's gmin stepping is a dynamic stepping followed, when that
# fails, by true gmin stepping. Only the next stepping line of the same point, when it is
# a completed true gmin stepping, clears a failed dynamic one.
DYNAMIC_FAILED = re.compile(r"dynamic gmin stepping failed", re.IGNORECASE)
TRUE_COMPLETED = re.compile(r"true gmin stepping completed", re.IGNORECASE)
STEPPING = re.compile(r"stepping (completed|failed)", re.IGNORECASE)
# Statuses that earn one rerun at twice the window.
RETRIED = ("window", "stalled")

# Values a deck prints beside its measures, for the record only.
RECORDED = ("steps", "reached")


class RunError(Exception):
    pass


# KEY PARTS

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


class Cache:
    def __init__(self, root="build/cache"):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        """An ok record, or None. An unreadable entry is a miss and is simulated again."""
        path = self.path(key)
        if path.is_file():
            try:
                record = json.loads(path.read_text())
            except (json.JSONDecodeError, UnicodeDecodeError):
                return None
            if isinstance(record, dict) and record.get("status") == "ok":
                return record
        return None

    def put(self, key, record):
        if record["status"] != "ok":
            return
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        # Write beside the entry and rename, so that a killed run leaves no cut-off entry.
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(record, sort_keys=True))
        temporary.replace(path)


# OUTPUT PARSING

def passes(value, sense, limit):
    if sense == ">=":
        return value >= limit
    if sense == "<=":
        return value <= limit
    raise ValueError(f"unknown sense {sense!r}")


def parse_output(text, count, deck, returncode=0, points=None):
    """Records for points 0..count-1 from one ngspice run's merged output. A split deck's
    required measures follow each point's flags, so it needs the points."""
    if "flags" in decks.DECKS[deck] and (points is None or len(points) != count):
        raise RunError(f"the {deck} deck's output cannot be read without its points")
    raw = {k: {"values": {}, "errors": [], "fallbacks": [], "recovered": [], "pending": None,
               "begun": False, "ended": False, "progress": None}
           for k in range(count)}
    current = None
    chunk_errors = []
    for line in text.replace("\r", "\n").splitlines():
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
        match = PROGRESS.search(line)
        if match:
            if current is not None and current in raw:
                raw[current]["progress"] = match.group(1)
            continue
        if current is not None and current in raw and STEPPING.search(line):
            pending = raw[current]["pending"]
            raw[current]["pending"] = None
            if pending is not None and TRUE_COMPLETED.search(line):
                raw[current]["fallbacks"].remove(pending)
                raw[current]["recovered"].append(pending)
                continue
            if DYNAMIC_FAILED.search(line):
                raw[current]["pending"] = line
        if FALLBACK.search(line):
            if current is not None and current in raw:
                raw[current]["fallbacks"].append(line)
            else:
                chunk_errors.append(line)
            continue
        if ERROR.search(line) and not REMARK.match(line):
            if current is not None and current in raw:
                raw[current]["errors"].append(line)
            else:
                chunk_errors.append(line)

    records = {}
    for k, item in raw.items():
        spec = decks.point_spec(deck, points[k] if points is not None else None)
        problems = []
        if chunk_errors:
            problems.append("ngspice error outside any point: " + " | ".join(chunk_errors[:3]))
        if not item["begun"]:
            problems.append("no begin line")
        if not item["ended"]:
            reached = f", last time reached {item['progress']} s" if item["progress"] else ""
            problems.append("no end line" + (f" (ngspice exit {returncode})" if returncode
                                             else "") + reached)
        status = item["values"].pop("status", None)
        if status == "steps":
            # A deck with a second transient prints its own count, which is the one that
            # stopped.
            values = item["values"]
            steps = values.get("steps_low", values.get("steps", "?"))
            reached = values.get("reached_low", values.get("reached", "?"))
            problems.append(f"step limit reached: {steps} accepted time points, stopped at "
                            f"{reached} s")
        elif status != "ok":
            problems.append(f"status {status or 'missing'}")
        fallbacks = item["fallbacks"]
        if fallbacks:
            tried = fallbacks[0] + (f" ... {fallbacks[-1]}" if len(fallbacks) > 1 else "")
            problems.append("operating point needed a fallback: " + tried)
        if item["errors"]:
            problems.append("ngspice: " + " | ".join(item["errors"][:3]))
        measures = {}
        for name, text_value in item["values"].items():
            try:
                measures[name] = float(text_value)
            except ValueError:
                problems.append(f"{name} unreadable: {text_value!r}")
        for name, value in measures.items():
            if not math.isfinite(value):
                problems.append(f"{name} is not finite: {value}")
        for name in spec["measures"]:
            if name not in measures:
                if not any(p.startswith(f"{name} unreadable") for p in problems):
                    problems.append(f"{name} missing")
            elif measures[name] == 0.0:
                problems.append(f"{name} is zero")
            elif name in spec["positive"] and measures[name] < 0.0:
                problems.append(f"{name} is negative: {measures[name]:.4g}")
        beyond = []
        for name, (sense, limit) in spec["limits"].items():
            if name not in measures:
                problems.append(f"{name} missing")
            elif not passes(measures[name], sense, limit):
                beyond.append(f"{name} = {measures[name]:.4g}, limit {sense} {limit:g}")
        incomplete = []
        for name, (sense, limit) in spec["settle"].items():
            if name not in measures:
                problems.append(f"{name} missing")
            elif not passes(measures[name], sense, limit):
                incomplete.append(f"{name} = {measures[name]:.4g}")
        # An edge left incomplete also moves the levels read after it, so a wider window
        # is tried before a limit fails the point.
        record = {"measures": measures, "begun": item["begun"], "ended": item["ended"],
                  "operating_point_failed": bool(fallbacks)}
        if item["recovered"]:
            record["recovered"] = item["recovered"]
        # A wider window cannot mend the operating point, so a fallback is never stalled.
        stalled = status == "short" and not fallbacks and \
            any("timestep too small" in e.lower() for e in item["errors"])
        if problems and stalled and not chunk_errors:
            record.update(status="stalled", message="; ".join(problems))
        elif problems:
            record.update(status="failed", message="; ".join(problems))
        elif incomplete:
            record.update(status="window", message="edge incomplete: " +
                          ", ".join(incomplete + beyond))
        elif beyond:
            record.update(status="failed", message="; ".join(beyond))
        else:
            record.update(status="ok")
        records[k] = record
    return records


# RUNS

def start_chunk(deck, description, points, netlist, folder, options=None):
    text = decks.render(deck, description, points, netlist, options=options)
    return start_deck(text, folder)


def start_deck(text, folder):
    """ngspice on a deck's text in a fresh run folder, one thread, its output beside it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    command = ["ngspice", "-b", "deck.sp"]
    if shutil.which("stdbuf"):
        # Line-buffered stdout keeps ngspice's stderr messages beside the point they belong to.
        command = ["stdbuf", "-oL", "-eL"] + command
    # HOME is the run folder, so that no user's .spiceinit changes what ngspice reads.
    with open(folder / "ngspice.out", "w") as out:
        proc = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1",
                                         HOME=str(folder.resolve())))
    return proc


# A chunk holds at most this many points, so that an interrupted sample keeps the chunks
# that ended, at the cost of one model load (15 to 35 s) per chunk.
CHUNK_POINTS = 16

# A point costs its window over its largest step. A median output point needs about 550
# such steps for 20 to 120 s of CPU, so a model load of 15 to 35 s counts as 200 steps.
LOAD_STEPS = 200


def point_steps(point):
    """Estimated cost of a point: the steps its window takes at its largest step. A
    negative window costs nothing, since ngspice rejects its transient at once."""
    try:
        steps = float(point["tstop"]) / float(point["tmax"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        steps = math.nan
    if not math.isfinite(steps):
        raise RunError(f"point has no window to cost it by: tstop {point.get('tstop')!r}, "
                       f"tmax {point.get('tmax')!r}")
    return max(steps, 0.0)


def split(jobs, parts):
    """(index, point) pairs in `parts` chunks of at most CHUNK_POINTS, balanced by estimated
    cost. Points go longest first, each to the cheapest chunk with room. Chunks come
    costliest first, so that they start first, and each keeps its points in index order."""
    costs = [point_steps(point) for _, point in jobs]
    parts = min(len(jobs), max(1, parts, math.ceil(len(jobs) / CHUNK_POINTS)))
    totals = [float(LOAD_STEPS)] * parts
    members = [[] for _ in range(parts)]
    for j in sorted(range(len(jobs)), key=lambda j: -costs[j]):
        chunk = min((c for c in range(parts) if len(members[c]) < CHUNK_POINTS),
                    key=lambda c: (totals[c], len(members[c])))
        members[chunk].append(j)
        totals[chunk] += costs[j]
    order = sorted(range(parts), key=lambda c: -totals[c])
    return [[jobs[j] for j in sorted(members[c])] for c in order if members[c]]


def run_chunks(deck, description, jobs, netlist, workers, run_root, label, options=None,
               on_record=None):
    """Run chunks of (index, point) pairs, at most `workers` ngspice processes at once.

    A process that ends inside a point (a crash, an abort) fails that point, and the points
    it never began run on in a fresh process. So do the points after one whose operating
    point failed, since ngspice keeps what its stepping left for the next point's operating
    point. on_record(index, record) is called as each chunk ends. Returns {index: record}."""
    # Run folders carry the process id, so that two upvt runs sharing a build never empty
    # each other's folders.
    queue = [(f"{label}_{deck}_{n}_{os.getpid()}", chunk) for n, chunk in enumerate(jobs)]
    running, records = [], {}
    while queue or running:
        while queue and len(running) < max(1, workers):
            name, chunk = queue.pop(0)
            folder = Path(run_root) / name
            proc = start_chunk(deck, description, [p for _, p in chunk], netlist, folder,
                               options)
            running.append((name, chunk, folder, proc))
        finished = None
        while finished is None:
            for item in running:
                if item[3].poll() is not None:
                    finished = item
                    break
            else:
                time.sleep(0.2)
        running.remove(finished)
        name, chunk, folder, proc = finished
        text = (folder / "ngspice.out").read_text(errors="replace")
        parsed = parse_output(text, len(chunk), deck, proc.returncode,
                              [p for _, p in chunk])
        rest = []
        for j, (k, point) in enumerate(chunk):
            record = parsed[j]
            earlier = [parsed[i] for i in range(j)]
            if (not record["begun"] and any(r["begun"] for r in earlier)) or \
                    any(r["operating_point_failed"] for r in earlier):
                rest.append((k, point))
                continue
            record["point"] = point
            record["run"] = str(folder)
            records[k] = record
            if on_record is not None:
                on_record(k, record)
        if rest:
            queue.insert(0, (f"{name}r", rest))
    return records


def chunk_count(count, workers):
    """Chunks for count points: whole waves of the workers, each chunk within CHUNK_POINTS.
    One chunk past a whole wave would run alone at the end while the other workers idle."""
    workers = max(1, workers)
    return workers * math.ceil(math.ceil(count / CHUNK_POINTS) / workers)


def run_points(deck, description, points, netlist, workers, run_root, cache, window,
               widen=None, label="grid", options=None):
    """Simulate points (dicts with a "mode") of one deck, all modes in the same processes;
    returns a record per point, in order.

    widen(point) gives the point with twice the window, for one rerun of an edge that did
    not complete in its window, or of a transient that ngspice stopped with "Timestep too
    small". The wider window moves every edge after the first, so the rerun does not meet
    the same instant again."""
    points = list(points)
    keys = keys_module.keys_of(deck, description, points, netlist, window, options)
    records = [None] * len(points)
    todo, first = [], {}
    for k, key in enumerate(keys):
        hit = cache.get(key) if cache is not None else None
        if hit is not None:
            records[k] = dict(hit, cached=True)
        elif key in first:
            continue
        else:
            first[key] = k
            todo.append(k)

    # Each ok record is cached as its chunk ends, under the key of its first window.
    def keep(k, record):
        if cache is not None:
            cache.put(keys[k], record)

    for attempt in (1, 2):
        if not todo:
            break
        jobs = split([(k, points[k]) for k in todo], chunk_count(len(todo), workers))
        done = run_chunks(deck, description, jobs, netlist, workers, run_root,
                          f"{label}_{attempt}", options, on_record=keep)
        retry = []
        for k in todo:
            record = done[k]
            if record["status"] in RETRIED and attempt == 1 and widen is not None:
                retry.append(k)
                points[k] = widen(points[k])
                continue
            if record["status"] in RETRIED:
                record["status"] = "failed"
            records[k] = record
        todo = retry
    # A point asked for twice in one call, as a SLOW=1 transient that runs as the SLOW=0
    # one, runs once and counts as read from the cache the second time.
    for k, key in enumerate(keys):
        if records[k] is None:
            records[k] = dict(records[first[key]], cached=True)
    return records


def default_workers():
    """CPUs this process may run on, so that taskset narrows the runs too, and no more than
    a cgroup CPU quota allows."""
    try:
        count = len(os.sched_getaffinity(0))
    except AttributeError:
        count = os.cpu_count() or 1
    quota = cgroup_cpus()
    if quota is not None:
        count = min(count, quota)
    return max(1, count)


def cgroup_cpus(path="/sys/fs/cgroup/cpu.max"):
    """Whole CPUs of a cgroup v2 quota ('max 100000' is none), rounded up."""
    try:
        words = Path(path).read_text().split()
    except OSError:
        return None
    if len(words) != 2 or words[0] == "max":
        return None
    quota, period = int(words[0]), int(words[1])
    return max(1, -(-quota // period))
