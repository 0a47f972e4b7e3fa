import json
import math

import numpy as np
import pytest

from upvt import identify, model as model_mod, subgrid

from conftest import PAD, sample_data
from test_identify import BOX, RULES, Simulator

LINES = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}
TRANSITIONS = [0.05, 1.5]
LOADS = [1.0, 5.5, 11.25, 22.5, 50.0]
RULES_SUBGRID = dict(RULES, subgrid="rule", subgrid_pct=0.75)


def shape(pvt, transition, load):
    """A table whose PVT dependence differs at every corner and is not one factor."""
    vccd, vddio, temp = pvt
    return (0.5 + 0.2 * transition + 0.04 * load) * (1.0 + 0.3 * (1.98 - vccd)) * \
        (1.0 + 0.4 * (3.63 - vddio) + 0.001 * (temp + 40.0) * (1.0 + 0.01 * load))


def tables_of(function, points):
    return {p: np.array([[function(p, t, c) for c in LOADS] for t in TRANSITIONS])
            for p in points}


def anchored(function):
    return subgrid.Anchored(tables_of(function, subgrid.anchors(LINES)), TRANSITIONS, LOADS)


# RECONSTRUCTION

def test_the_anchors_are_the_box_corners():
    corners = subgrid.anchors(LINES)
    assert len(corners) == 8 and (1.98, 3.63, 125.0) in corners
    assert (1.62, 3.3, -40.0) not in corners


def test_reconstruction_against_a_hand_calculation():
    surface = anchored(shape)
    pvt = (1.7, 3.1, 100.0)      # off the anchors on every axis
    kept = [1.0, 11.25, 50.0]
    entries = {(t, c): shape(pvt, t, c) * (1.1 if c == 11.25 else 1.0)
               for t in TRANSITIONS for c in kept}
    rebuilt = subgrid.reconstruct(surface, pvt, kept, entries)

    # The anchor surface by hand: trilinear in logarithms over the box corners.
    s = [(1.7 - 1.62) / 0.36, (3.1 - 2.97) / 0.66, (100.0 + 40.0) / 165.0]
    transition, load = 1.5, 30.0  # a load in the last interval of the sub-grid
    total = 0.0
    for corner in subgrid.anchors(LINES):
        weight = 1.0
        for k, (low, value) in enumerate(zip((1.62, 2.97, -40.0), corner)):
            weight *= s[k] if value != low else 1.0 - s[k]
        total += weight * math.log(shape(corner, transition, load))
    at_load = math.exp(total)
    at_mid = anchored(shape)(pvt)[1, LOADS.index(11.25)]
    at_end = anchored(shape)(pvt)[1, LOADS.index(50.0)]
    ratio_mid = entries[(1.5, 11.25)] / at_mid
    ratio_end = entries[(1.5, 50.0)] / at_end
    u = (math.log(30.0) - math.log(11.25)) / (math.log(50.0) - math.log(11.25))
    expected = at_load * (ratio_mid + u * (ratio_end - ratio_mid))
    surface_30 = subgrid.Anchored(
        {p: np.array([[shape(p, t, c) for c in [1.0, 11.25, 30.0, 50.0]] for t in TRANSITIONS])
         for p in subgrid.anchors(LINES)}, TRANSITIONS, [1.0, 11.25, 30.0, 50.0])
    entries_30 = dict(entries)
    got = subgrid.reconstruct(surface_30, pvt, kept, entries_30)[1, 2]
    assert got == pytest.approx(expected, rel=1e-12)
    assert at_load == pytest.approx(surface_30(pvt)[1, 2], rel=1e-12)
    # the kept entries come back as given
    assert rebuilt[1, LOADS.index(11.25)] == pytest.approx(entries[(1.5, 11.25)], rel=1e-12)


def test_a_separable_table_is_rebuilt_exactly_from_the_load_ends():
    def separable(pvt, transition, load):
        vccd, vddio, temp = pvt
        return (0.5 + 0.2 * transition + 0.04 * load) * vccd * vddio * (1 + 0.002 * temp)
    pvt = (1.8, 3.3, 42.5)
    entries = {(t, c): separable(pvt, t, c) for t in TRANSITIONS for c in (1.0, 50.0)}
    rebuilt = subgrid.reconstruct(anchored(separable), pvt, [1.0, 50.0], entries)
    expected = tables_of(separable, [pvt])[pvt]
    assert np.allclose(rebuilt, expected, rtol=1e-12)


@pytest.mark.parametrize("damage", ["negative", "missing", "ends", "corners"])
def test_garbled_sub_grid_inputs_fail(damage):
    pvt = (1.8, 3.3, 42.5)
    entries = {(t, c): shape(pvt, t, c) for t in TRANSITIONS for c in (1.0, 50.0)}
    with pytest.raises(subgrid.SubgridError):
        if damage == "negative":
            tables = tables_of(shape, subgrid.anchors(LINES))
            tables[(1.62, 2.97, -40.0)][0, 0] = -0.1
            subgrid.Anchored(tables, TRANSITIONS, LOADS)
        elif damage == "missing":
            del entries[(0.05, 50.0)]
            subgrid.reconstruct(anchored(shape), pvt, [1.0, 50.0], entries)
        elif damage == "ends":
            subgrid.reconstruct(anchored(shape), pvt, [1.0, 22.5], entries)
        else:
            tables = tables_of(shape, subgrid.anchors(LINES)[:7])
            subgrid.Anchored(tables, TRANSITIONS, LOADS)


# IDENTIFICATION

def bent(amounts):
    """The shape, raised by a share at chosen loads at the points that are no anchors."""
    corners = set(subgrid.anchors(LINES))

    def value(pvt, transition, load):
        raise_by = amounts.get(load, 0.0) if pvt not in corners else 0.0
        return shape(pvt, transition, load) * (1.0 + raise_by)
    return value


def left_out(amounts, kept):
    points = subgrid.anchors(LINES) + [(1.62, 3.3, -40.0), (1.98, 3.3, 125.0)]
    tables = {"cell_rise": tables_of(bent(amounts), points)}
    return tables, subgrid.left_out_errors(tables, LINES, TRANSITIONS, LOADS, kept, 0.04)


@pytest.mark.parametrize("past, kept", [(1e-4, [1.0, 50.0]), (-1e-4, [1.0, 11.25, 50.0])])
def test_a_sub_grid_just_past_its_share_on_each_side(past, kept):
    # The shape's own ratio is close to flat in load, so the 1% bump at 11.25 pF is
    # nearly all of the left-out error.
    _, clean = left_out({}, [1.0, 50.0])
    tables, worst = left_out({11.25: 0.01}, [1.0, 50.0])
    assert clean[0] < 1e-3 and worst[4] == 11.25
    assert worst[0] == pytest.approx(0.01, abs=1.5e-3)
    found, rounds = subgrid.identify(tables, LINES, TRANSITIONS, LOADS, worst[0] + past, 0.04)
    assert found == kept
    assert rounds[0]["worst_pct"] == pytest.approx(100.0 * worst[0])


@pytest.mark.parametrize("amounts, load", [({5.5: 0.03, 22.5: 0.01}, 5.5),
                                           ({5.5: 0.01, 22.5: 0.03}, 22.5)])
def test_the_larger_left_out_error_joins_in_both_orders(amounts, load):
    tables, worst = left_out(amounts, [1.0, 50.0])
    assert worst[4] == load
    found, rounds = subgrid.identify(tables, LINES, TRANSITIONS, LOADS, 0.02, 0.04)
    assert rounds[1]["loads"] == sorted([1.0, 50.0, load])


def test_a_start_with_anchors_only_is_refused():
    tables = {"cell_rise": tables_of(shape, subgrid.anchors(LINES))}
    with pytest.raises(subgrid.SubgridError, match="besides the anchors"):
        subgrid.identify(tables, LINES, TRANSITIONS, LOADS, 0.01, 0.04)


# IN IDENTIFICATION

ENTRIES = [(t, c) for t in TRANSITIONS for c in LOADS]


def unit_of():
    return identify.Unit("dm=110,slow=0", {"out_pad": {
        "entries": list(ENTRIES), "floor": 0.04, "quantities": ["cell_rise", "rise_transition"]}})


def run(function, rules=RULES_SUBGRID):
    unit = unit_of()
    simulate = Simulator({unit.name: function})
    used = identify.identify([unit], BOX, rules, None, simulate)
    return unit, used, simulate


def test_points_off_the_anchors_simulate_the_sub_grid_only():
    unit, _, simulate = run(shape)
    assert unit.subgrid == [1.0, 50.0]
    lines = identify.final_lines(unit)
    for pvt in identify.points_of(lines):
        held = {(t, c) for p, t, c in unit.values[("out_pad", "cell_rise")] if p == pvt}
        if pvt in unit.corners:
            assert held == set(ENTRIES)
        elif pvt not in identify.points_of(identify.start_lines(BOX, RULES)):
            assert {c for _, c in held} <= {1.0, 50.0}
    # the first round's cell centres carry whole tables
    centres = unit.check_points(identify.start_lines(BOX, RULES))
    assert centres and all({(t, c) for p, t, c in unit.values[("out_pad", "cell_rise")]
                            if p == centre} == set(ENTRIES) for centre in centres)


def test_the_pvt_share_compounds_with_the_sub_grid_share():
    assert identify.pvt_share(RULES_SUBGRID) == pytest.approx(1.02 / 1.0075 - 1.0)
    assert identify.pvt_share(RULES_SUBGRID, thinned=False) == pytest.approx(0.02)
    assert identify.pvt_share(RULES) == pytest.approx(0.02)


def test_a_unit_with_a_non_positive_value_keeps_every_load():
    def signed(pvt, transition, load):
        return shape(pvt, transition, load) - 0.9
    unit, _, _ = run(signed)
    assert unit.subgrid == LOADS
    assert unit.subgrid_rounds[-1]["whole"] == "a non-positive value"
    assert unit.share(RULES_SUBGRID) == pytest.approx(0.02)


@pytest.mark.parametrize("given", [0.0, 2.0, "0.5", True])
def test_a_sub_grid_share_outside_the_surrogate_share_is_refused(given):
    description = {"pad": "nokit", "identification": {"middle": ["vddio"], "share_pct": 2.0,
                                                      "depth": 4, "subgrid_pct": given}}
    with pytest.raises(ValueError, match="subgrid_pct"):
        identify.rules(description)


# FIT

def thinned_sample(build):
    """The conftest sample with dm=110 at SLOW=0 on a sub-grid of its load ends off the
    anchors."""
    data = sample_data(build)
    unit = next(u for u in data["units"] if u["name"] == "dm=110,slow=0")
    corners = subgrid.anchors(unit["lines"])
    unit["subgrid"] = {"loads": [1.0, 50.0], "anchors": [list(p) for p in corners],
                       "rounds": []}
    for group in unit["arcs"].values():
        if len(group["load_pf"]) > 2:
            group["runs"] = [r for r in group["runs"] if tuple(r["pvt"]) in corners or
                             r["load"] in (1.0, 50.0)]
    (build / "samples" / PAD / "points.json").write_text(json.dumps(data))
    return data


def test_a_fit_on_a_sub_grid_rebuilds_the_left_out_entries(fitted):
    full = model_mod.read(model_mod.release_path(PAD, "tt"))
    thinned_sample(fitted)
    model_mod.fit(PAD, "cnd", fitted, release=True)
    model = model_mod.read(model_mod.release_path(PAD, "tt"))
    name = "dm=110,slow=0"
    assert model["identification"][name]["subgrid"]["loads"] == [1.0, 50.0]
    before = next(t for t in full["tables"] if (t["arc"], t["mode"], t["quantity"]) ==
                  ("out_pad", name, "cell_rise"))
    after = next(t for t in model["tables"] if (t["arc"], t["mode"], t["quantity"]) ==
                 ("out_pad", name, "cell_rise"))
    # The conftest surface adds each axis, so the ratio is not flat in load and the
    # rebuilt entries differ from the simulated ones, by little.
    assert np.allclose(after["values"], before["values"], rtol=0.05)
    assert not np.allclose(after["values"], before["values"], rtol=1e-9)

    # rebuilt entries are never read back as simulated values
    grid = model["grids"][name]
    entries = dict(model_mod.table_entries(grid, after,
                                           model["identification"][name]["subgrid"]))
    assert ((1.62, 3.3, -40.0), 0.05, 11.25) not in entries
    assert ((1.62, 2.97, -40.0), 0.05, 11.25) in entries
    assert ((1.62, 3.3, -40.0), 0.05, 50.0) in entries

    (fitted / "samples").rename(fitted / "samples.away")
    model_mod.fit(PAD, "cnd", fitted, from_release=True)
    again = model_mod.read(fitted / "model" / f"{PAD}.tt.cnd.json")
    assert again["tables"] == model["tables"]


# PROOF

@pytest.mark.parametrize("factor, passes", [(1.0199, True), (1.0201, False),
                                            (0.9801, True), (0.9799, False), (0.5, False)])
def test_a_rebuilt_entry_answers_to_the_surrogate_share(fitted, factor, passes):
    from upvt import proof
    from test_model import fresh_values
    thinned_sample(fitted)
    model_mod.fit(PAD, "cnd", fitted, release=True)
    model = model_mod.read(model_mod.release_path(PAD, "tt"))
    rebuilt = proof.rebuilt_entries(model)
    # out_pad and oe_enable on dm=110 have nine loads; 7.5 pF is the left-out load
    # nearest the middle, 7.07 pF in log load.
    assert [(arc, mode) for arc, mode, _, _, _ in rebuilt] == [
        ("out_pad", "dm=110,slow=0"), ("oe_enable", "dm=110,slow=0")]
    assert all(entry[2:] == ((1.62, 2.97, 42.5), 1.5, 7.5) for entry in rebuilt)
    fresh = fresh_values(model)
    for arc, mode, pvt, t, c in rebuilt:
        for quantity in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            value = proof.committed_value(model, arc, mode, quantity, pvt, t, c)
            fresh[(f"{arc}:{mode}", quantity, pvt, t, c)] = value * (
                factor if (arc, quantity) == ("out_pad", "cell_fall") else 1.0)
    worst, lines, failures = proof.judge(model, fresh)
    assert (not failures) is passes
    assert worst == pytest.approx(0.0, abs=1e-12)
    assert any("rebuilt from the anchors" in line for line in lines)
