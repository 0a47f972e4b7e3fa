from . import decks, pads

# The first window comes from the pad description's rough edge estimate, scaled for
# supply and temperature with margin. An edge that misses its window is rerun at twice it.
MARGIN = 1.5

# Quiet phases (a disable, or OUT switching while disabled) last the ramp and this long.
QUIET_NS = 5.0

# The disable deck holds PAD this share of VDDIO away from the rail the driver drives.
HELD = 0.1

# A point may accept at most this many time points, a multiple of its window over its
# largest step with a floor. A transient that stalls on a tiny step reaches the limit and
# fails, and the process goes on with the next point.
STEP_FACTOR = 40
STEP_FLOOR = 20000


def step_limit(tstop, tmax):
    return int(max(STEP_FLOOR, STEP_FACTOR * tstop / tmax))


def mode_kinds(description, mode):
    """Edge kinds of a mode that a transient times; a released edge has no window."""
    kinds = pads.edge_kinds(description, pads.as_mode(mode))
    return sorted({kinds["rise"], kinds["fall"]} - {"released"})


def estimate_of(description, mode, kind):
    """The rough edge estimate of a kind in a mode. SLOW=1 takes the kind's own slow entry
    where the pad description gives one."""
    estimates = description["estimate"]
    slow = pads.as_mode(mode).get("slow") == "1"
    return estimates[f"{kind}_slow"] if slow and f"{kind}_slow" in estimates else \
        estimates[kind]


def output_identity(description, mode):
    """What an output point's window depends on beyond the point's own values."""
    return {"deck": "output", "margin": MARGIN, "quiet_ns": QUIET_NS,
            "estimate": {k: estimate_of(description, mode, k)
                         for k in mode_kinds(description, mode)}}


def disable_identity(description, mode):
    return {"deck": "disable", "quiet_ns": QUIET_NS, "held": HELD}


# Each input pin's slot holds the ramp and this long for the pad to settle.
SLOT_SETTLE_NS = 4.0


def inputcap_identity(spec):
    return {"deck": "inputcap", "ramp_ns": spec["ramp_ns"], "settle_ns": SLOT_SETTLE_NS}


def inputcap_window(point, ramp_ns, factor=1.0):
    """The deck gives each pin two slots after a 1 ns start and a 0.5 ns lead."""
    ramp = ramp_ns * 1e-9
    slot = factor * (0.5e-9 + ramp + SLOT_SETTLE_NS * 1e-9)
    tstop = 1e-9 + 2 * len(decks.INPUT_TAGS) * slot + 0.5e-9
    return dict(point, tramp=ramp, slot=slot, tstop=tstop, tmax=50e-12,
                steps=step_limit(tstop, 50e-12))


def pincap_identity(spec):
    return {"deck": "pincap", "ramp_ns": spec["ramp_ns"]}


def identity(description, deck):
    """Window identity of a deck's tables, per mode. A SLOW=1 table also holds the kinds
    whose transients run at SLOW=0."""
    def slow(mode, fields):
        if pads.as_mode(mode).get("slow") == "1":
            return dict(fields, slow_free=sorted(description.get("slow_free", [])))
        return fields
    if deck in ("output", "output_pulled"):
        return lambda mode: slow(mode, dict(output_identity(description, mode), deck=deck))
    if deck in ("disable", "disable_one"):
        return lambda mode: slow(mode, dict(disable_identity(description, mode), deck=deck))
    raise ValueError(f"deck {deck!r} has no window rule")


def edge_estimate(estimate, point):
    delay_a, delay_b = estimate["delay_ns"]
    slew_a, slew_b = estimate["slew_ns"]
    load = point["cload"] * 1e12
    scale = (3.3 / point["vddio"]) ** 1.5 * (1.0 + 0.002 * max(0.0, point["temp"] - 25.0))
    delay = (delay_a + delay_b * load) * scale * 1e-9
    slew = (slew_a + slew_b * load) * scale * 1e-9
    return delay, slew


def kind_window(description, point, kind):
    """Phase length and largest step that an edge of one kind needs at a point."""
    estimate = estimate_of(description, point["mode"], kind)
    delay, slew = edge_estimate(estimate, point)
    half = point["tramp"] + MARGIN * (delay + 3.0 * slew) + 0.5e-9
    return half, min(max(slew / 8.0, 20e-12), estimate["tmax_ns"] * 1e-9)


def output_window(description, point, factor=1.0):
    """Every edge phase lasts as long as the mode's slowest edge needs, and the largest
    step follows its fastest edge."""
    ramp = point["tramp"]
    halves, steps = zip(*(kind_window(description, point, kind)
                          for kind in mode_kinds(description, point["mode"])))
    half = factor * max(halves)
    quiet = factor * (ramp + QUIET_NS * 1e-9)
    start = 0.5e-9
    tstop = start + 4.0 * half + 4.0 * quiet
    tmax = min(steps)
    return dict(point, tstart=start, half=half, quiet=quiet, tstop=tstop, tmax=tmax,
                steps=step_limit(tstop, tmax))


def split_window(description, point, factor=1.0):
    """A split output transient times the edges of one kind. Their phases last as that kind
    needs, with its largest step. The other side's phases last as the mode's fastest kind
    needs, since the rail reset sets PAD before every timed edge."""
    ramp = point["tramp"]
    own_half, step = kind_window(description, point, point["kind"])
    fastest = min(kind_window(description, point, k)[0]
                  for k in mode_kinds(description, point["mode"]))
    sides = {side: factor * (own_half if point[side] else fastest) for side in ("rise", "fall")}
    quiet = factor * (ramp + QUIET_NS * 1e-9)
    start = 0.5e-9
    tstop = start + 2.0 * sides["rise"] + 2.0 * sides["fall"] + 4.0 * quiet
    return dict(point, tstart=start, half_rise=sides["rise"], half_fall=sides["fall"],
                quiet=quiet, tstop=tstop, tmax=step, steps=step_limit(tstop, step))


def disable_window(point, factor=1.0):
    ramp = point["tramp"]
    quiet = factor * (ramp + QUIET_NS * 1e-9)
    start = 1e-9
    tstop = start + quiet
    return dict(point, tstart=start, quiet=quiet, tstop=tstop, tmax=50e-12, held=HELD,
                steps=step_limit(tstop, 50e-12))


def pincap_window(point, ramp_ns, factor=1.0):
    ramp = ramp_ns * 1e-9
    half = factor * 5e-9
    tstop = 1e-9 + 2.0 * ramp + 2.0 * half
    return dict(point, tramp=ramp, half=half, tstop=tstop, tmax=50e-12,
                steps=step_limit(tstop, 50e-12))


def full_swing(transition_ns, band):
    """The full swing of a straight ramp that crosses the share band of its swing in
    transition_ns."""
    return transition_ns * 1e-9 / band
