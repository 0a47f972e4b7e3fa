from . import decks

# The first window comes from the pad description's rough edge estimate, scaled for
# supply and temperature with margin. An edge that misses its window is rerun at twice it.
MARGIN = 1.5

# A point may accept at most this many time points, a multiple of its window over its
# largest step with a floor. A transient that stalls on a tiny step reaches the limit and
# fails, and the process goes on with the next point.
STEP_FACTOR = 40
STEP_FLOOR = 20000


def step_limit(tstop, tmax):
    return int(max(STEP_FLOOR, STEP_FACTOR * tstop / tmax))


def output_identity(arc_class):
    """What an output point's window depends on beyond the point's own values."""
    return {"deck": "output", "margin": MARGIN, "estimate": arc_class["estimate"]}


def pincap_identity(spec):
    return {"deck": "pincap", "ramp_ns": spec["ramp_ns"]}


def edge_estimate(arc_class, point):
    delay_a, delay_b = arc_class["estimate"]["delay_ns"]
    slew_a, slew_b = arc_class["estimate"]["slew_ns"]
    load = point["cload"] * 1e12
    scale = (3.3 / point["vddio"]) ** 1.5 * (1.0 + 0.002 * max(0.0, point["temp"] - 25.0))
    delay = (delay_a + delay_b * load) * scale * 1e-9
    slew = (slew_a + slew_b * load) * scale * 1e-9
    return delay, slew


def output_window(arc_class, point, factor=1.0):
    delay, slew = edge_estimate(arc_class, point)
    ramp = point["tramp"]
    half = factor * (ramp + MARGIN * (delay + 3.0 * slew) + 0.5e-9)
    start = 0.5e-9
    tstop = start + 2.0 * ramp + 2.0 * half
    tmax = min(max(slew / 8.0, 20e-12), 200e-12)
    return dict(point, tstart=start, half=half, tstop=tstop, tmax=tmax,
                steps=step_limit(tstop, tmax))


def pincap_window(point, ramp_ns, factor=1.0):
    ramp = ramp_ns * 1e-9
    half = factor * 5e-9
    tstop = 1e-9 + 2.0 * ramp + 2.0 * half
    return dict(point, tramp=ramp, half=half, tstop=tstop, tmax=50e-12,
                steps=step_limit(tstop, 50e-12))


def full_swing(transition_ns):
    return transition_ns * 1e-9 / decks.SLEW_BAND
