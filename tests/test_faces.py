import json
import math

import numpy as np
import pytest

from upvt import grid as grid_mod, identify, model as model_mod, proof
from upvt.surrogate import Faced, Multilinear

from conftest import PAD, sample_data
from test_identify import BOX, ENTRIES, RULES, Simulator, base, bumped, hat, make_unit

COEFFICIENT = dict(RULES, coefficient=identify.COEFFICIENT_RULE)
VCCD = [1.62, 1.98]
BASE = {"vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 42.5, 125.0]}
CORNERS = {"vddio": [2.97, 3.63], "temp": [-40.0, 125.0]}


def plane(lines, function):
    return np.array([[function(d, t) for t in lines["temp"]] for d in lines["vddio"]])


def lower(d, t):
    return 1.0 + 0.4 * d + 0.003 * t + 0.02 * d * t + 0.1 * d * d


def upper(d, t):
    return 1.5 + 0.3 * d + 0.005 * t - 0.01 * d * t


def bilinear(x0, x1, y0, y1, f00, f01, f10, f11, x, y):
    """Interpolation by hand weights, extrapolating past the ends."""
    s, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - s) * (1 - u) * f00 + (1 - s) * u * f01 + s * (1 - u) * f10 + s * u * f11


# SURFACE

def test_faces_with_the_same_lines_are_the_trilinear_form():
    axes = [np.array(VCCD + [2.2]), np.array(BASE["vddio"]), np.array(BASE["temp"])]
    v, d, t = np.meshgrid(*axes, indexing="ij")
    values = 1.0 + 0.7 * v ** 2 + 3.1 / d + 0.004 * t + 0.01 * v * t * d
    assert len(np.unique(values)) == values.size
    faced = Faced(axes[0], [axes[1:]] * 3, [values[k] for k in range(3)])
    dense = Multilinear(axes, values)
    for point in [(1.70, 3.10, 0.0), (2.1, 3.55, 110.0), (1.5, 3.9, -60.0), (1.98, 3.3, 42.5)]:
        assert faced(point) == pytest.approx(dense(point), rel=1e-12)


@pytest.mark.parametrize("point", [(1.70, 3.10, 0.0),      # off the grid on every axis
                                   (1.95, 3.55, 110.0),    # last interval of every axis
                                   (1.80, 3.465, 83.75)])  # off the upper face's lines
def test_the_coefficient_interpolates_between_its_corners(point):
    values = [plane(BASE, lower), plane(CORNERS, upper)]
    assert len(np.unique(values[0])) == 9 and len(np.unique(values[1])) == 4
    vccd, d, t = point
    # lowest face by its own cell, the coefficient by the box corners
    i = 0 if d <= 3.3 else 1
    j = 0 if t <= 42.5 else 1
    dl, dh = BASE["vddio"][i:i + 2]
    tl, th = BASE["temp"][j:j + 2]
    face = bilinear(dl, dh, tl, th, lower(dl, tl), lower(dl, th), lower(dh, tl),
                    lower(dh, th), d, t)
    slopes = {(a, b): (upper(a, b) - lower(a, b)) / 0.36 for a in CORNERS["vddio"]
              for b in CORNERS["temp"]}
    slope = bilinear(2.97, 3.63, -40.0, 125.0, slopes[(2.97, -40.0)], slopes[(2.97, 125.0)],
                     slopes[(3.63, -40.0)], slopes[(3.63, 125.0)], d, t)
    expected = face + (vccd - 1.62) * slope
    surface = Faced(VCCD, [[BASE["vddio"], BASE["temp"]], [CORNERS["vddio"], CORNERS["temp"]]],
                    values)
    assert surface(point) == pytest.approx(expected, rel=1e-12)


def test_the_surface_holds_its_values_on_every_face():
    faces = [BASE, CORNERS, {"vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}]
    values = [plane(BASE, lower), plane(CORNERS, upper), plane(faces[2], lambda d, t:
                                                              upper(d, t) + 0.2 * d)]
    surface = Faced(VCCD + [2.2], [[f["vddio"], f["temp"]] for f in faces], values)
    for vccd, face, function in zip(VCCD + [2.2], faces,
                                    [lower, upper, lambda d, t: upper(d, t) + 0.2 * d]):
        for d in face["vddio"]:
            for t in face["temp"]:
                assert surface((vccd, d, t)) == pytest.approx(function(d, t), rel=1e-12)


@pytest.mark.parametrize("across", ["vccd", "vddio", "temp"])
def test_the_surface_is_continuous_across_faces(across):
    faces = [BASE, CORNERS, {"vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}]
    values = [plane(BASE, lower), plane(CORNERS, upper),
              plane(faces[2], lambda d, t: upper(d, t) + 0.2 * d)]
    surface = Faced(VCCD + [2.2], [[f["vddio"], f["temp"]] for f in faces], values)
    at = {"vccd": (1.98, 3.2, 10.0), "vddio": (2.05, 3.3, 10.0), "temp": (2.05, 3.2, 42.5)}
    point = np.array(at[across])
    step = np.zeros(3)
    step[["vccd", "vddio", "temp"].index(across)] = 1e-9
    assert surface(tuple(point - step)) == pytest.approx(surface(tuple(point + step)),
                                                         abs=1e-7)


def test_the_edge_interval_extrapolates():
    values = [plane(BASE, lower), plane(CORNERS, upper)]
    surface = Faced(VCCD, [[BASE["vddio"], BASE["temp"]], [CORNERS["vddio"], CORNERS["temp"]]],
                    values)
    inside, outside = surface((1.98, 2.97, -40.0)), surface((2.34, 2.97, -40.0))
    assert outside - inside == pytest.approx(inside - surface((1.62, 2.97, -40.0)), rel=1e-12)


@pytest.mark.parametrize("faces, values", [(1, 2), (2, 1)])
def test_faces_and_values_must_match_the_vccd_lines(faces, values):
    with pytest.raises(ValueError, match="VCCD lines"):
        Faced(VCCD, [[BASE["vddio"], BASE["temp"]]] * faces, [plane(BASE, lower)] * values)


# GRID

def test_grid_points_face_by_face():
    grid = {"vccd": VCCD, **BASE, "faces": [CORNERS]}
    points = grid_mod.points(grid)
    assert len(points) == 9 + 4
    assert grid_mod.locate(grid, (1.98, 3.63, 125.0)) == (1, 1, 1)
    assert grid_mod.locate(grid, (1.98, 3.3, 125.0)) is None
    assert grid_mod.shape_text(grid) == "3 x 3 at 1.62 V, 2 x 2 at 1.98 V"


def test_a_grid_with_a_missing_face_is_refused():
    with pytest.raises(ValueError, match="upper faces"):
        grid_mod.points({"vccd": [1.62, 1.8, 1.98], **BASE, "faces": [CORNERS]})


def test_common_lines_are_held_by_every_face():
    faced = {"vccd": VCCD, **BASE, "faces": [CORNERS]}
    dense = {"vccd": VCCD, "vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}
    assert grid_mod.common_lines([faced, dense]) == {"vccd": VCCD, **CORNERS}


# IDENTIFICATION

def run(function, rules=COEFFICIENT, budget=None):
    units = [make_unit()]
    used = identify.identify(units, BOX, rules, budget, Simulator({units[0].name: function}))
    return units[0], used


def test_the_first_round_with_a_coefficient_grid_holds_29_points():
    # 6 + 4 grid points, 9 on the lowest face, 5 on the upper one and 5 VCCD midpoints;
    # every point below an upper-face midpoint is on the lowest face already.
    assert identify.first_round_points(BOX, COEFFICIENT) == 29
    assert identify.first_round_points(BOX, RULES) == 34


def test_a_smooth_vccd_difference_keeps_the_upper_face_on_its_corners():
    unit, used = run(bumped("vddio", 3.135, 0.05))
    dense, dense_used = run(bumped("vddio", 3.135, 0.05), RULES)
    lines = identify.final_lines(unit)
    assert unit.stopped == dense.stopped == "share"
    assert lines["faces"] == [CORNERS] and lines["vddio"] == [2.97, 3.135, 3.3, 3.465, 3.63]
    assert len(grid_mod.points(lines)) == 14 < len(identify.points_of(
        identify.final_lines(dense)))
    assert len(used) < len(dense_used)


def test_a_vccd_difference_that_bends_halves_the_upper_face():
    def bends(pvt, transition, load):
        return base(pvt, transition, load) * (
            1 + 0.05 * (pvt[0] - 1.62) / 0.36 * hat(pvt[2], -40.0, 42.5, 125.0))
    unit, _ = run(bends)
    assert [r["axis"] for r in unit.rounds] == ["face1:temp", None]
    lines = identify.final_lines(unit)
    assert lines["temp"] == [-40.0, 125.0]
    assert lines["faces"][0]["temp"] == [-40.0, 42.5, 125.0]
    # The upper face's midpoint error is its VCCD difference, not the lower face's error.
    assert unit.rounds[0]["rms_pct"]["temp"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [("face1:vddio", "temp"), ("temp", "face1:vddio")])
def test_the_larger_group_error_wins_in_both_orders(order):
    lines = identify.start_grid(BOX, COEFFICIENT)
    rms = {g: None for g in identify.groups_of(lines)}
    rms[order[0]], rms[order[1]] = 1.5, 0.7
    assert identify.worst_axis(rms, lines, BOX, 4) == order[0]


def test_an_upper_face_at_its_finest_spacing_stops_the_unit():
    lines = identify.start_grid(BOX, COEFFICIENT)
    rms = {g: 0.1 for g in identify.groups_of(lines)}
    rms["face1:vddio"] = 3.0
    assert identify.worst_axis(rms, lines, BOX, 1) is None
    assert identify.worst_axis(rms, lines, BOX, 2) == "face1:vddio"


def test_halving_vccd_gives_both_halves_the_interval_coefficient_grid():
    lines = identify.halved(identify.start_grid(BOX, COEFFICIENT), "vccd")
    assert lines["vccd"] == [1.62, 1.8, 1.98]
    assert lines["faces"] == [CORNERS, CORNERS]


def test_an_upper_face_finer_than_the_face_below_asks_for_the_point_below():
    lines = {"vccd": VCCD, "vddio": [2.97, 3.63], "temp": [-40.0, 125.0],
             "faces": [{"vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}]}
    points = identify.round_points(lines)
    assert points[(1.98, 3.135, -40.0)] == "face1:vddio"
    below = (1.62, 3.135, -40.0)
    assert below in points and below not in identify.intermediate_points(lines)


def test_a_missing_point_below_fails_the_round():
    unit = make_unit()
    lines = identify.start_grid(BOX, COEFFICIENT)
    points = identify.round_points(lines)
    for arc, spec in unit.arcs.items():
        for quantity in spec["quantities"]:
            unit.values[(arc, quantity)] = {
                (p, t, c): base(p, t, c) for p in list(identify.points_of(lines)) + list(points)
                for t, c in ENTRIES if p != (1.62, 2.97, 42.5)}
    with pytest.raises(identify.IdentifyError, match="below"):
        identify.round_errors(unit, lines, points)


def test_the_pad_description_names_the_coefficient_grid_only_when_it_is_asked_for():
    given = {"pad": "nokit", "identification": {"middle": ["vddio"], "share_pct": 2.0,
                                                "depth": 4}}
    assert "coefficient" not in identify.rules(given)
    given["identification"]["vccd_coefficient"] = True
    assert identify.rules(given)["coefficient"] == identify.COEFFICIENT_RULE
    given["identification"]["vccd_coefficient"] = "yes"
    with pytest.raises(ValueError, match="vccd_coefficient"):
        identify.rules(given)


# FIT AND LOOKUP

def faced_sample(build):
    """The conftest sample with dm=111 at SLOW=0 cut to a coefficient grid: the lowest face
    whole and the upper face on its corners. The formula is linear on every axis, so the
    surface holds it everywhere."""
    data = sample_data(build)
    unit = next(u for u in data["units"] if u["name"] == "dm=111,slow=0")
    lines = dict(unit["lines"], faces=[CORNERS])
    unit["lines"] = lines
    for group in unit["arcs"].values():
        group["runs"] = [r for r in group["runs"] if grid_mod.on_grid(lines, tuple(r["pvt"]))]
    path = build / "samples" / PAD / "points.json"
    path.write_text(json.dumps(data))
    return data


def test_a_model_on_a_coefficient_grid_is_fitted_written_and_looked_up(fitted):
    data = faced_sample(fitted)
    model_mod.fit(PAD, "cnd", fitted)
    model = model_mod.load(PAD, None, fitted)
    assert model["grids"]["dm=111,slow=0"]["faces"] == [CORNERS]
    table = next(t for t in model["tables"] if (t["arc"], t["mode"], t["quantity"]) ==
                 ("out_pad", "dm=111,slow=0", "cell_rise"))
    assert [np.shape(v) for v in table["values"]] == [(3, 2, 2, 2), (2, 2, 2, 2)]
    runs = next(u for u in data["units"] if u["name"] == "dm=111,slow=0")["arcs"]["out_pad"]
    for pvt in [(1.98, 3.63, 125.0), (1.62, 3.3, -40.0)]:
        run = next(r for r in runs["runs"] if tuple(r["pvt"]) == pvt and
                   r["transition"] == 1.5 and r["load"] == 50.0)
        value = proof.committed_value(model, "out_pad", "dm=111,slow=0", "cell_rise", pvt, 1.5,
                                      50.0)
        assert value == pytest.approx(run["measures"]["cell_rise"], rel=1e-6)

    # The conftest surface is linear on every axis, so a point off the upper face's lines
    # is exact too.
    from conftest import surface
    from upvt import corner as corner_mod
    corner = corner_mod.parse("vccd=1.9,vddio=3.2,temp=60", model["box"])
    tables, _, _ = model_mod.lookup(model, corner)
    looked = next(t for t in tables if (t["arc"], t["mode"], t["quantity"]) ==
                  ("out_pad", "dm=111,slow=0", "cell_rise"))
    run = runs["runs"][0]
    at = {a: [v] for a, v in zip(corner_mod.AXES, run["pvt"])}
    index = ([0.05, 1.5].index(run["transition"]), [1.0, 50.0].index(run["load"]))
    scale = run["measures"]["cell_rise"] / surface(at, [0.05, 1.5], [1.0, 50.0], 1.0)[
        (0, 0, 0) + index]
    axes = {"vccd": [1.9], "vddio": [3.2], "temp": [60.0]}
    expected = surface(axes, [0.05, 1.5], [1.0, 50.0], scale)[0, 0, 0]
    assert np.allclose(looked["values"], expected, rtol=1e-5)


def test_a_non_positive_value_on_an_upper_face_keeps_plain_values():
    grid = {"vccd": VCCD, **BASE, "faces": [CORNERS]}
    lower_face = plane(BASE, lambda d, t: math.exp(2.0 * d) * (1.0 + 0.001 * (t + 40.0)))[..., None]
    upper_face = plane(CORNERS, lambda d, t: 2.0 + 0.3 * d + 0.001 * t)[..., None]
    assert identify.domain_of(grid, [lower_face, upper_face]) == "log"
    upper_face[0, 0, 0] = -0.1
    assert identify.domain_of(grid, [lower_face, upper_face]) == "plain"
