import tomllib

from . import paths


class ExtractError(Exception):
    pass


# SETTINGS

def signoff_config(description):
    path = paths.project_root() / description["signoff"]
    return path, read_config(path)


def read_config(path, seen=()):
    """A sign-off configuration with what it includes. Included files add up, as sign-off
    reads them: tables join key by key and lists of tables join end to end."""
    if not path.is_file():
        raise ExtractError(f"no sign-off configuration at {path}")
    if path in seen:
        raise ExtractError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ExtractError(f"{path} is garbled: {error}")
    include = config.pop("include", None)
    if include is None:
        return config
    merged = {}
    for name in [include] if isinstance(include, str) else include:
        add_config(merged, read_config(paths.project_root() / name, seen + (path,)), path)
    add_config(merged, config, path)
    return merged


def add_config(into, config, path):
    for key, value in config.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            twice = sorted(set(value) & set(into[key]))
            if twice:
                raise ExtractError(f"{path} sets {key}.{twice[0]} that an included file sets")
            into[key] = dict(into[key], **value)
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        else:
            raise ExtractError(f"{path} sets {key} that an included file sets")


def settings(description):
    """What the extraction is asked for, as the sign-off configuration gives it."""
    _, config = signoff_config(description)
    library = config.get("library", {})
    missing = [k for k in ("schematic", "layout", "parasitics", "joined") if k not in library]
    if missing:
        raise ExtractError(f"{description['signoff']} [library] lacks {', '.join(missing)}")
    # With a layout but no netlist, sign-off simulates its own unreduced extraction.
    if "netlist" not in library:
        raise ExtractError(f"{description['signoff']} [library] names a layout but no "
                           f"netlist, so sign-off would simulate its own extraction")
    return {k: library[k] for k in ("schematic", "layout", "mag_path", "parasitics", "joined")
            if k in library}
