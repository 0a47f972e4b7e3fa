import os
from pathlib import Path


def project_root():
    """The folder that holds pads/, decks/ and signoff/: UPVT_ROOT, else the source tree
    beside the package, else the working folder (an installed package run from a clone)."""
    if os.environ.get("UPVT_ROOT"):
        return Path(os.environ["UPVT_ROOT"])
    beside = Path(__file__).resolve().parent.parent
    if (beside / "pads").is_dir():
        return beside
    return Path.cwd()
