import numpy as np
import pytest

from upvt import check, corner as corner_mod, pads, sample
from upvt.check import error_of, excused, interpolate, median_verdict, summarise

PAD = "sky130_fd_io__top_gpiov2"


# BOUNDS

@pytest.mark.parametrize("predicted, direct, passes", [
    (1.0499, 1.0, True), (1.0501, 1.0, False),     # 5% of 1 ns is 50 ps
    (0.9501, 1.0, True), (0.9499, 1.0, False),
    (0.0219, 0.020, True), (0.0221, 0.020, False),  # 2 ps beats 5% of 20 ps
])
def test_bound_is_five_percent_or_two_ps(predicted, direct, passes):
    assert (error_of(predicted, direct)[1] <= 1.0) is passes


def test_error_sign_follows_predicted_minus_direct():
    assert error_of(1.1, 1.0)[0] == pytest.approx(0.1)
    assert error_of(0.9, 1.0)[0] == pytest.approx(-0.1)


@pytest.mark.parametrize("kind, median, verdict", [
    ("plain", 24.99, "pass"), ("plain", 25.0, "pass"), ("plain", 25.01, "miss"),
    ("extracted", 9.99, "pass"), ("extracted", 10.0, "pass"), ("extracted", 10.01, "miss")])
def test_kit_median_bound_follows_the_netlist(kind, median, verdict):
    errors = [median / 100.0] * 3 + [0.0, 1.0]
    bound = check.kit_bound({"netlist_kind": kind})
    assert median_verdict(errors, bound)[1] == verdict


@pytest.mark.parametrize("provenance", [{}, {"netlist_kind": "nokit"}])
def test_a_model_without_a_known_netlist_has_no_kit_bound(provenance):
    with pytest.raises(check.CheckError, match="no kit median bound"):
        check.kit_bound(provenance)


def test_kit_median_of_nothing_fails():
    with pytest.raises(check.CheckError):
        median_verdict([], 10.0)


# WORST PER ARC

def result(arc, excess, error_pct):
    return {"arc": arc, "excess": excess, "error_pct": error_pct, "corner": "c",
            "quantity": "cell_rise", "transition": 0.05, "load": 1.0, "predicted": 1.0,
            "direct": 1.0}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_found_in_either_order(order):
    items = [result("a", 0.4, 2.0), result("a", 1.2, -6.0)]
    if order:
        items.reverse()
    arcs = summarise(items, {})
    assert arcs["a"]["worst_excess"] == pytest.approx(1.2)
    assert arcs["a"]["worst_pct"] == pytest.approx(6.0)
    assert arcs["a"]["verdict"] == "miss"


def test_exclusion_row_must_state_the_measured_error():
    arc = {"worst_pct": 6.2}
    assert excused("k", arc, {"k": "measured 6.2% worst at held-out corners"})[0]
    assert not excused("k", arc, {"k": "measured 7.0% worst"})[0]
    assert not excused("k", arc, {"k": "measured, no figure"})[0]
    assert not excused("k", arc, {})[0]


# INTERPOLATION

def test_bilinear_off_grid_and_in_last_interval():
    index_1 = [0.05, 0.5, 1.5]
    index_2 = [1.0, 3.5, 7.5, 15.0]
    values = np.array([[1.0, 1.3, 1.9, 2.6], [1.1, 1.45, 2.0, 2.8], [1.25, 1.5, 2.2, 3.1]])
    # last interval of both axes: t = 1.0 lies halfway in [0.5, 1.5], c = 10 is 2.5/7.5
    # of [7.5, 15]. Rows at c: 2.0 + 0.8 / 3 and 2.2 + 0.9 / 3, halfway is 2.4
    assert interpolate(index_1, index_2, values, 1.0, 10.0) == pytest.approx(
        0.5 * (2.0 + 0.8 / 3) + 0.5 * (2.2 + 0.9 / 3))
    # first interval of both axes, a quarter and a fifth of the way
    t = 0.05 + 0.25 * 0.45
    c = 1.0 + 0.2 * 2.5
    low = 1.0 + 0.2 * 0.3
    high = 1.1 + 0.2 * 0.35
    assert interpolate(index_1, index_2, values, t, c) == pytest.approx(low + 0.25 * (high - low))


# KIT COMPARISON

KIT_TABLE = """
library (kit) {
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout;
      capacitance : 1.117215;
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise ("del_1_7_7") {
          index_1("0.01, 0.26");
          index_2("1.49751, 3.46242");
          values("3.2670386, 3.7187524", "3.3683603, 3.8206229");
        }
      }
    }
  }
}
"""

OURS_TABLE = """
library (ours) {
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout;
      capacitance : 0.61;
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise ("t") {
          index_1("0.05");
          index_2("1.0");
          values("2.2358");
        }
      }
    }
  }
}
"""


def test_kit_entry_against_hand_calculation(tmp_path):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(KIT_TABLE)
    comparison = check.kit_comparison(pads.load(PAD), OURS_TABLE, kit_path, 25.0)
    [entry] = comparison["entries"]
    # 1 pF outside plus the kit's PAD capacitance is 2.117215 pF of total load.
    # Along the load: (2.117215 - 1.49751) / (3.46242 - 1.49751) = 0.315386
    # Row 0.01 ns: 3.2670386 + 0.315386 * 0.4517138 = 3.409503
    # Row 0.26 ns: 3.3683603 + 0.315386 * 0.4522626 = 3.510997
    # Along the transition (0.05 - 0.01) / 0.25 = 0.16: 3.409503 + 0.16 * 0.101494 = 3.425742
    assert entry["kit"] == pytest.approx(3.425742, abs=2e-6)
    assert entry["error"] == pytest.approx(2.2358 / 3.425742 - 1.0, rel=1e-5)
    assert comparison["median_pct"] == pytest.approx(34.73, abs=0.01)
    assert comparison["verdict"] == "miss"


def test_kit_comparison_with_no_match_fails(tmp_path):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(KIT_TABLE.replace("!SLOW", "SLOW"))
    with pytest.raises(check.CheckError):
        check.kit_comparison(pads.load(PAD), OURS_TABLE, kit_path, 25.0)


def test_missing_kit_liberty_fails(tmp_path):
    from upvt import kit
    with pytest.raises(kit.KitError):
        check.kit_comparison(pads.load(PAD), OURS_TABLE, tmp_path / "absent.lib", 25.0)


# HELD-OUT CORNERS

def test_holdout_corners_are_fixed_and_off_every_grid_line():
    description = pads.load(PAD)
    first = sample.holdout_corners(description, 4, 2000)
    assert first == sample.holdout_corners(description, 4, 2000)
    assert first != sample.holdout_corners(description, 4, 2001)
    grid = description["grid"]
    for corner in first:
        for value, axis in zip(corner, ("vccd", "vddio", "temp")):
            assert all(value != line for line in grid[axis])
            assert grid[axis][0] < value < grid[axis][-1]
    centre = first[0]
    assert centre[0] == pytest.approx(1.8)


def test_midpoints():
    assert check.midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]


# FIXED SUBSET

def test_fixed_entries_per_table_and_corner():
    corners = [(1.8, 3.135, 42.5), (1.7, 3.5, 0.0)]
    transitions, loads = [0.05, 1.5], [1.0, 3.5, 7.5, 15.0, 30.0, 50.0]
    keys = check.entry_keys(corners, transitions, loads, "fixed")
    assert len(keys) == 8
    assert [(t, c) for _, t, c in keys[:4]] == [(0.05, 1.0), (0.05, 50.0), (1.5, 50.0),
                                                (0.775, 2.25)]
    assert {pvt for pvt, _, _ in keys} == set(corners)
    assert len(check.entry_keys(corners, transitions, loads, "all")) == 2 * (12 + 5)
    with pytest.raises(check.CheckError):
        check.entry_keys(corners, transitions, loads, "some")


def test_fixed_entries_of_a_table_without_a_load_index():
    keys = check.entry_keys([(1.8, 3.135, 42.5)], [0.05, 1.5], [], "fixed")
    assert keys == [((1.8, 3.135, 42.5), 0.05, None), ((1.8, 3.135, 42.5), 0.775, None)]
    assert len(check.entry_keys([(1.8, 3.135, 42.5)], [0.05, 1.5], [], "all")) == 3


def test_linear_off_grid_and_in_last_interval_without_a_load_index():
    index_1 = [0.05, 0.5, 1.5]
    values = np.array([1.2, 1.5, 2.1])
    # last interval: 1.25 lies three quarters into [0.5, 1.5]
    assert interpolate(index_1, [], values, 1.25, None) == pytest.approx(1.5 + 0.75 * 0.6)
    assert interpolate(index_1, [], values, 0.2, 7.0) == pytest.approx(1.2 + 0.15 / 0.45 * 0.3)


# MODEL FAMILIES

def test_family_errors_vanish_for_the_checked_family_only(fitted):
    from upvt import model as model_mod
    from conftest import PAD as pad
    model = model_mod.load(pad, None, fitted)
    text = "vccd=1.7,vddio=3.0,temp=0"
    tables, _, _ = model_mod.lookup(model, corner_mod.parse(text, model["box"]))
    results = []
    for mode in ("dm=110,slow=0", "dm=111,slow=1"):
        table = next(t for t in tables if (t["arc"], t["mode"], t["quantity"]) ==
                     ("out_pad", mode, "cell_rise"))
        for load in (1.0, 50.0):
            direct = interpolate(table["transition_ns"], table["load_pf"], table["values"],
                                 0.05, load)
            results.append({"arc": f"arc:{pad}:out_pad:{mode}", "corner": text,
                            "quantity": "cell_rise", "transition": 0.05, "load": load,
                            "direct": direct})
    errors = check.family_errors(pad, results, model, fitted)
    assert max(abs(e) for e in errors[("dm=111,slow=1", "cnd")]) < 1e-5
    # The test sample's modes are one, three and five times one surface, so the pooled
    # mean reads dm=111 at SLOW=1 low and dm=110 high.
    assert all(e < -0.2 for e in errors[("dm=111,slow=1", "bb")])
    assert all(e > 0.2 for e in errors[("dm=110,slow=0", "bb")])
    rows = check.family_table(errors)
    assert [(r["stream"], r["family"]) for r in rows][:3] == [
        ("dm=110,slow=0", "cnd"), ("dm=110,slow=0", "bb"), ("dm=110,slow=0", "lin")]
    assert all(r["n"] == 2 for r in rows)


def test_families_need_a_cnd_model(fitted):
    from upvt import model as model_mod
    from conftest import PAD as pad
    model = dict(model_mod.load(pad, None, fitted), model="bb")
    with pytest.raises(model_mod.ModelError, match="cnd model"):
        check.family_errors(pad, [], model, fitted)
