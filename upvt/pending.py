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
