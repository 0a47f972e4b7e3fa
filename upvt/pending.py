import re
import sys
from pathlib import Path

from . import paths


def rows(path=None):
    path = Path(path or paths.project_root() / "signoff" / "pending")
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def arc_rows(path=None):
    """Exclusion rows of arcs whose measured error misses: key 'arc:PAD:ARC:MODE'."""
    return {k: v for k, v in rows(path).items() if k.startswith("arc:")}


def mode_rows(path=None):
    """Rows of modes left out of the written library on the kit median: key
    'mode:PAD:MODE'."""
    return {k: v for k, v in rows(path).items() if k.startswith("mode:")}


# CI GATE
# An accuracy gate never stands on the list: a row that names one fails CI. An arc left
# out of the library stands under its own key with its measured error and does not.

ACCURACY = ("upvt:accuracy:", )
ARC = re.compile(r"^arc:[\w.]+:\w+:[\w=,]+$")
MODE = re.compile(r"^mode:[\w.]+:dm=[01]{3},slow=[01]$")
STATED_ERROR = re.compile(r"\b\d+(\.\d+)?%")


def gate(found):
    """Rows that fail CI, with the reason for each."""
    failing = []
    for key, reason in found.items():
        if key.startswith("arc:"):
            if not ARC.match(key):
                failing.append((key, "an exclusion key is arc:PAD:ARC:MODE"))
            elif not reason.startswith("measured") or not STATED_ERROR.search(reason):
                failing.append((key, "an exclusion row states its measured error"))
        elif key.startswith("mode:"):
            if not MODE.match(key):
                failing.append((key, "a mode row's key is mode:PAD:dm=CODE,slow=LEVEL"))
            elif not reason.startswith("measured") or len(STATED_ERROR.findall(reason)) < 2:
                failing.append((key, "a mode row states both of its measured kit medians"))
        elif key.startswith(ACCURACY):
            failing.append((key, "an accuracy check is missed"))
        elif reason.startswith("measured"):
            failing.append((key, "a measured miss stands outside an arc exclusion"))
    return failing


def main(path=None):
    path = Path(path or paths.project_root() / "signoff" / "pending")
    if not path.is_file():
        print(f"upvt pending: {path} is missing", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    failing = gate(rows(path))
    for key, why in failing:
        print(f"upvt pending: {key}: {why}")
    if failing:
        return 1
    print(f"upvt pending: {len(rows(path))} rows, none names a missed accuracy check")
    return 0
