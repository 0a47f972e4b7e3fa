import os
import re
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def io_dir():
    return pdk_root() / "libs.ref" / "sky130_fd_io"


def model_lib():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_spice():
    return io_dir() / "spice" / "sky130_fd_io.spice"


def kit_cdl():
    return io_dir() / "cdl" / "sky130_ef_io.cdl"


def kit_lef():
    return io_dir() / "lef" / "sky130_fd_io.lef"


def kit_liberty(pad, process="tt", corner_name="tt_025C_1v80_3v30"):
    lib_dir = io_dir() / "lib"
    short = corner_name.split("_", 1)[1]
    for name in (f"{pad}_{process}_{corner_name}.lib", f"{pad}_{corner_name}.lib",
                 f"{pad}_{process}_{process}_{short}.lib"):
        path = lib_dir / name
        if path.is_file():
            return path
    raise KitError(f"no shipped Liberty for {pad} at {corner_name} in {lib_dir}")


def relative_name(path):
    """A kit file's name below the kit root, so that keys do not move with PDK_ROOT."""
    path = Path(path).resolve()
    try:
        return path.relative_to(pdk_root().resolve()).as_posix()
    except ValueError:
        raise KitError(f"{path} lies outside the kit at {pdk_root()}")


def require(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# PAD NAMES

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
INSTANCE_MASTER = re.compile(r"\b(sky130_fd_io__top_\w+)")


def pad_names():
    """Pad names from the kit CDL's wrappers and the kit SPICE's top subcircuits."""
    names = set()
    spice = require(kit_spice())
    for line in spice.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower().startswith("sky130_fd_io__top_"):
            names.add(match.group(1))
    cdl = require(kit_cdl())
    for line in cdl.read_text().splitlines():
        if line.lstrip().startswith("*"):
            continue
        for match in INSTANCE_MASTER.finditer(line):
            names.add(match.group(1))
    return names


def check_pad(pad):
    names = pad_names()
    if pad not in names:
        raise KitError(f"pad {pad!r} is not in the kit's netlists "
                       f"({kit_spice().name}, {kit_cdl().name})")
    return pad


# LEF AREA

def lef_area(macro, lef=None):
    lef = require(lef or kit_lef())
    text = lef.read_text()
    start = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$", text, re.MULTILINE)
    if start is not None:
        end = re.compile(rf"^\s*END\s+{re.escape(macro)}\s*$", re.MULTILINE).search(
            text, start.end())
        body = text[start.end():end.start() if end else len(text)]
        size = re.search(r"^\s*SIZE\s+([-+.\deE]+)\s+BY\s+([-+.\deE]+)", body,
                         re.MULTILINE)
        if size is not None:
            return float(size.group(1)) * float(size.group(2))
    raise KitError(f"macro {macro} has no SIZE in {lef}")
