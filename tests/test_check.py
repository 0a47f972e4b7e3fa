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
          index_1("0.05, 0.3");
          index_2("1.0, 3.0");
          values("2.2358, 2.6", "2.4, 2.8");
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
    entry = next(e for e in comparison["entries"] if (e["transition"], e["load"]) == (0.05, 1.0))
    # 1 pF outside plus the kit's PAD capacitance is 2.117215 pF of total load.
    # Along the load: (2.117215 - 1.49751) / (3.46242 - 1.49751) = 0.315386
    # Row 0.01 ns: 3.2670386 + 0.315386 * 0.4517138 = 3.409503
    # Row 0.26 ns: 3.3683603 + 0.315386 * 0.4522626 = 3.510997
    # Along the transition (0.05 - 0.01) / 0.25 = 0.16: 3.409503 + 0.16 * 0.101494 = 3.425742
    assert entry["kit"] == pytest.approx(3.425742, abs=2e-6)
    assert entry["error"] == pytest.approx(2.2358 / 3.425742 - 1.0, rel=1e-5)
    assert comparison["verdict"] == "miss"

    # The other way, only the kit's point at 0.26 ns and 3.46242 pF total, 2.345205 pF
    # outside, lies inside our index. Ours there, by hand weights:
    s, u = (0.26 - 0.05) / 0.25, (2.345205 - 1.0) / 2.0
    ours = (1 - s) * (1 - u) * 2.2358 + (1 - s) * u * 2.6 + s * (1 - u) * 2.4 + s * u * 2.8
    [back] = comparison["kit_points"]
    assert (back["transition"], back["kit"]) == (0.26, 3.8206229)
    assert back["load"] == pytest.approx(2.345205, abs=1e-6)
    assert back["ours"] == pytest.approx(ours, rel=1e-9)
    assert comparison["median_at_kit_pct"] == pytest.approx(100 * abs(ours / 3.8206229 - 1))


@pytest.mark.parametrize("rows, larger", [
    # The kit read at our points is 3.4257, 3.8856 and 3.5272, 3.9877. The kit's point
    # inside our index reads our second row mostly.
    (("3.4257, 3.8856", "2.0, 2.2"), "at_kit"),
    (("2.0, 2.2", "3.5272, 3.9877"), "at_ours")])
def test_the_kit_median_is_the_larger_of_both_ways_in_both_orders(tmp_path, rows, larger):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(KIT_TABLE)
    ours = OURS_TABLE.replace('values("2.2358, 2.6", "2.4, 2.8")',
                              f'values("{rows[0]}", "{rows[1]}")')
    comparison = check.kit_comparison(pads.load(PAD), ours, kit_path, 25.0)
    at_ours, at_kit = comparison["median_at_ours_pct"], comparison["median_at_kit_pct"]
    assert (at_kit > at_ours) is (larger == "at_kit")
    assert comparison["median_pct"] == max(at_ours, at_kit)
    arc = next(iter(comparison["by_arc"].values()))
    assert arc["at_ours_pct"] == pytest.approx(at_ours)
    assert arc["at_kit_pct"] == pytest.approx(at_kit)


# Two modes on the kit's own index, shifted by its PAD capacitance, so that both ways
# compare the same four points and each error is the scale of its mode.
TWO_MODES_TIMING = """
      timing () {{
        related_pin : "OUT";
        timing_type : combinational;
        when : "{when}";
        cell_rise ("t") {{
          index_1("0.01, 0.26");
          index_2("{loads}");
          values("{a:.7f}, {b:.7f}", "{c:.7f}, {d:.7f}");
        }}
      }}"""
KIT_VALUES = (3.2670386, 3.7187524, 3.3683603, 3.8206229)


def two_modes(loads, scales):
    groups = "".join(TWO_MODES_TIMING.format(
        when=when, loads=loads, **dict(zip("abcd", (v * scale for v in KIT_VALUES))))
        for when, scale in zip(("!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW",
                                "!OE_N & !DM[2] & DM[1] & DM[0] & !SLOW"), scales))
    return ("library (x) {\n cell (sky130_fd_io__top_gpiov2) {\n  pin (PAD) {\n"
            "   direction : inout;\n   capacitance : 1.117215;\n" + groups + "\n  }\n }\n}\n")


@pytest.mark.parametrize("scales, left_out, median", [
    ((1.05, 1.1001), ["dm=011,slow=0"], 5.0),
    ((1.1001, 1.05), ["dm=110,slow=0"], 5.0),
    ((1.05, 1.0999), [], 7.495)])
def test_a_mode_just_past_the_kit_median_is_left_out(tmp_path, scales, left_out, median):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(two_modes("1.49751, 3.46242", (1.0, 1.0)))
    ours = two_modes("0.380295, 2.345205", scales)
    comparison = check.kit_comparison(pads.load(PAD), ours, kit_path, 10.0)
    assert comparison["modes_left_out"] == left_out
    assert comparison["median_pct"] == pytest.approx(median, abs=1e-3)
    assert comparison["verdict"] == "pass"
    for mode, medians in comparison["by_mode"].items():
        scale = scales[0] if mode == "dm=110,slow=0" else scales[1]
        assert medians["at_ours_pct"] == pytest.approx(100 * (scale - 1), abs=1e-3)
        assert medians["at_kit_pct"] == pytest.approx(100 * (scale - 1), abs=1e-3)
        assert (medians["verdict"] == "miss") is (mode in left_out)
    assert comparison["written_entries"] == 4 * (2 - len(left_out))


def test_every_mode_past_the_kit_median_misses(tmp_path):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(two_modes("1.49751, 3.46242", (1.0, 1.0)))
    ours = two_modes("0.380295, 2.345205", (1.2, 0.85))
    comparison = check.kit_comparison(pads.load(PAD), ours, kit_path, 10.0)
    assert comparison["modes_left_out"] == ["dm=011,slow=0", "dm=110,slow=0"]
    assert comparison["verdict"] == "miss"
    assert comparison["median_pct"] == pytest.approx(17.5, abs=1e-3)


@pytest.mark.parametrize("row, ok", [
    (None, False),
    ("measured kit median 10.01% at our points and 9.80% at the kit's", True),
    ("measured kit median 10.01% at our points", False),
    ("measured kit median 12.00% at our points and 9.80% at the kit's", False),
    ("measured kit median 10.51% at our points and 9.80% at the kit's", True),
    ("measured kit median 10.52% at our points and 9.80% at the kit's", False),
    ("measured kit median 10.01% at our points and 9.29% at the kit's", False)])
def test_a_mode_left_out_stands_only_with_both_medians(row, ok):
    medians = {"at_ours_pct": 10.01, "at_kit_pct": 9.8, "median_pct": 10.01}
    key = check.mode_key(PAD, "dm=011,slow=0")
    rows = {} if row is None else {key: row}
    assert check.mode_excused(PAD, "dm=011,slow=0", medians, rows)[0] is ok


@pytest.mark.parametrize("when, mode", [
    ("!DM[2] & !OE_N & !SLOW & DM[0] & DM[1]", "dm=011,slow=0"),
    ("DM[0] & DM[1] & DM[2] & SLOW", "dm=111,slow=1")])
def test_the_mode_of_a_compared_arc(when, mode):
    from upvt import liberty
    assert check.mode_of_when(liberty.literals(when), "arc") == mode


@pytest.mark.parametrize("when", ["!OE_N & DM[1] & DM[0] & !SLOW", "OE_N"])
def test_an_arc_without_a_whole_mode_fails(when):
    from upvt import liberty
    with pytest.raises(check.CheckError, match="no whole DM code"):
        check.mode_of_when(liberty.literals(when), "arc")


def test_a_kit_table_without_a_point_inside_our_index_fails(tmp_path):
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(KIT_TABLE.replace('index_1("0.01, 0.26")', 'index_1("0.01, 0.02")'))
    with pytest.raises(check.CheckError, match="kit's index"):
        check.kit_comparison(pads.load(PAD), OURS_TABLE, kit_path, 25.0)


@pytest.mark.parametrize("garble", ['values("3.2670386, 3.7187524")',
                                    'values("3.2670386, x", "3.3683603, 3.8206229")'])
def test_a_garbled_kit_table_fails(tmp_path, garble):
    from upvt import liberty
    kit_path = tmp_path / "kit.lib"
    kit_path.write_text(KIT_TABLE.replace(
        'values("3.2670386, 3.7187524", "3.3683603, 3.8206229")', garble))
    with pytest.raises((check.CheckError, liberty.LibertyError)):
        check.kit_comparison(pads.load(PAD), OURS_TABLE, kit_path, 25.0)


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

def test_holdout_corners_are_fixed_and_off_every_reachable_line():
    from upvt import identify
    description = pads.load(PAD)
    first = sample.holdout_corners(description, 4, 2000)
    assert first == sample.holdout_corners(description, 4, 2000)
    assert first != sample.holdout_corners(description, 4, 2001)
    box = description["box"]
    lines = identify.lattice(box, identify.rules(description)["depth"])
    for corner in first:
        for value, axis in zip(corner, ("vccd", "vddio", "temp")):
            step = lines[axis][1] - lines[axis][0]
            assert min(abs(value - line) for line in lines[axis]) >= 0.25 * step - 1e-9
            assert box[axis][0] < value < box[axis][1]
    # The corner of the first release lay on a cell centre of the nested lines.
    assert (1.8, 3.0525, 63.125) not in first


@pytest.mark.parametrize("offset, clear", [(0.2499, False), (0.2501, True),
                                           (0.7501, False), (0.7499, True)])
def test_a_corner_just_past_the_clearance(offset, clear):
    from upvt import identify
    box = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.63], "temp": [-40.0, 125.0]}
    step = (125.0 + 40.0) / 16
    point = (1.62 + 0.0225 * 0.5, 2.97 + 0.04125 * 0.5, -40.0 + step * (3 + offset))
    assert identify.off_lattice(point, box, 4, 0.25) is clear
    swapped = (1.62 + 0.0225 * (3 + offset), point[1], -40.0 + step * 0.5)
    assert identify.off_lattice(swapped, box, 4, 0.25) is clear


def test_a_corner_on_the_identified_lattice_is_refused(fitted):
    from upvt import model as model_mod
    model = model_mod.load(PAD, None, fitted)
    with pytest.raises(check.CheckError, match="intermediate point"):
        check.refuse_lattice([(1.8, 3.135, 42.5)], model)
    with pytest.raises(check.CheckError, match="grid or intermediate"):
        check.refuse_lattice([(1.62, 3.3, 42.5)], model)
    check.refuse_lattice([(1.81, 3.14, 40.0)], model)


# HELD-OUT RECORDS

def test_held_out_records_are_read_entry_by_entry(tmp_path):
    from upvt import netlist
    net = tmp_path / "net.sp"
    net.write_text(".subckt x a\nR1 a 0 1\n.ends\n")
    path = tmp_path / "holdout.json"
    entry = ("out_pad", "dm=110,slow=0", "k" * 64, (1.81, 3.14, 40.0), 0.05, 1.0)
    check.write_records(path, {entry: {"d_rise": 3.2}}, net, "upvt check --release")
    found = check.read_records(path, net)
    assert found == {entry: {"d_rise": 3.2}}
    # A record of another load is another entry, so a changed index runs again.
    assert entry[:5] + (3.5,) not in found
    net.write_text(".subckt x a\nR1 a 0 2\n.ends\n")
    assert check.read_records(path, net) == {}
    assert check.read_records(tmp_path / "absent.json", net) == {}


def test_a_record_whose_index_changed_is_simulated_again(fitted, monkeypatch):
    from upvt import extract
    description = pads.load(PAD)
    net = extract.of_record(PAD, fitted, description)
    asked = []

    def direct_runs(description, arc_class, requests, *args, **kwargs):
        asked.extend((arc_class["name"],) + tuple(e) for _, e in requests)
        found = {}
        for mode, entry in requests:
            measures = pads.mode_measures(description, arc_class, mode).values()
            found[(pads.mode_name(mode), entry)] = {m: 1.0 for m in measures}
        return found, [], {"simulated": len(requests), "cached": 0}

    monkeypatch.setattr(sample, "run_tables", direct_runs)
    corner = [(1.81, 3.14, 40.0)]
    _, counts, used = check.holdout_check(description, PAD, corner, fitted, 1, None, net,
                                          "fixed", modes=["dm=110,slow=0"], records={})
    assert counts["read"] == 0 and counts["simulated"] == len(used) == len(asked)

    entry = next(k for k in sorted(used, key=repr) if k[0] == "out_pad")
    moved = dict(used)
    moved[entry[:5] + (entry[5] * 1.5,)] = moved.pop(entry)
    asked.clear()
    _, counts, again = check.holdout_check(description, PAD, corner, fitted, 1, None, net,
                                           "fixed", modes=["dm=110,slow=0"], records=moved)
    assert asked == [("out_pad",) + entry[3:]]
    assert counts["read"] == len(used) - 1 and counts["simulated"] == 1
    assert set(again) == set(used)


def test_identification_rows_count_the_points_off_the_grid(fitted):
    from upvt import model as model_mod
    rows = {r["unit"]: r for r in check.identification_rows(model_mod.load(PAD, None, fitted))}
    driven = rows["dm=110,slow=0"]
    assert driven["grid"] == "2 x 3 x 3" and driven["grid_points"] == 18
    # The sample records 34 distinct points for every unit.
    assert driven["intermediate_points"] == 34 - 18
    assert rows["dm=111,slow=0"]["grid_points"] == 12
    assert rows["dm=111,slow=0"]["intermediate_points"] == 22
    assert driven["rounds"] == 2 and driven["worst_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("damage", ["grid", "rounds", "empty"])
def test_garbled_identification_fails(fitted, damage):
    from upvt import model as model_mod
    model = model_mod.load(PAD, None, fitted)
    unit = "dm=111,slow=0"
    if damage == "grid":
        del model["grids"][unit]
    elif damage == "rounds":
        del model["identification"][unit]["rounds"]
    else:
        model["identification"][unit]["rounds"] = []
    with pytest.raises(check.CheckError, match=unit):
        check.identification_rows(model)


@pytest.mark.parametrize("text", ['{"records": [', '{"netlist": "x"}',
                                  '{"netlist": "N", "records": [{"arc": "out_pad"}]}'])
def test_garbled_held_out_records_fail(tmp_path, text):
    from upvt import model as model_mod, netlist
    net = tmp_path / "net.sp"
    net.write_text(".subckt x a\nR1 a 0 1\n.ends\n")
    path = tmp_path / "holdout.json"
    path.write_text(text.replace('"N"', '"' + netlist.body_hash(net) + '"'))
    with pytest.raises((check.CheckError, model_mod.ModelError)):
        check.read_records(path, net)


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


def test_release_entries_are_whole_at_four_corners_and_ends_and_widest_centre_after():
    corners = [(1.8, 3.3, float(t)) for t in range(6)]
    transitions, loads = [0.05, 1.5], [1.0, 3.5, 7.5, 15.0, 30.0, 50.0]
    keys = check.entry_keys(corners, transitions, loads, "release")
    whole = check.entry_keys(corners[:4], transitions, loads, "all")
    assert keys[:len(whole)] == whole
    rest = keys[len(whole):]
    assert [(t, c) for pvt, t, c in rest if pvt == corners[4]] == [
        (0.05, 1.0), (0.05, 50.0), (1.5, 1.0), (1.5, 50.0), (0.775, 40.0)]
    assert len(rest) == 2 * 5
    pulled = check.entry_keys(corners, transitions, [1.0, 50.0], "release")
    assert pulled[-1] == (corners[5], 0.775, 25.5)
    held = check.entry_keys(corners, [0.05, 0.5, 1.5], [], "release")
    assert held[-3:] == [(corners[5], 0.05, None), (corners[5], 1.5, None),
                         (corners[5], 1.0, None)]


@pytest.mark.parametrize("values, centre", [([1.0, 3.0, 4.0], 2.0), ([1.0, 2.0, 4.0], 3.0),
                                            ([1.0, 2.0, 3.0], 1.5)])
def test_widest_centre_in_both_orders_and_on_a_tie(values, centre):
    assert check.widest_centre(values) == centre


def test_widest_centre_of_one_point_fails():
    with pytest.raises(check.CheckError, match="no interval"):
        check.widest_centre([1.0])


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


def test_transients_of_a_whole_point_against_a_hand_count():
    description = pads.load(PAD)
    # dm=110: 2 transitions by 9 loads in the output deck, which the enables share, and
    # one disable transient per transition. dm=111 keeps two loads.
    assert sample.point_transients(description, ["dm=110,slow=0"]) == 2 * 9 + 2
    assert sample.point_transients(description, ["dm=111,slow=0"]) == 2 * 2 + 2
    # SLOW does not act on pulled edges, so dm=111 at SLOW=1 takes the SLOW=0 transients.
    assert sample.point_transients(description, ["dm=111,slow=0", "dm=111,slow=1"]) == 6
    assert sample.point_transients(description, ["dm=110,slow=1"]) == 20
    assert sample.point_transients(description, ["dm=110,slow=0", "dm=110,slow=1"]) == 40
    assert sample.point_transients(description, ["pincap", "inputcap"]) == 2


def test_the_count_against_the_full_and_fixed_grids(fitted):
    from upvt import model as model_mod
    description = pads.load(PAD)
    model = model_mod.load(PAD, None, fitted)
    rows = {r["unit"]: r for r in check.identification_rows(model, description)}
    assert rows["dm=110,slow=0"]["full_grid_transients"] == 20 * 9 ** 3 == 14580
    assert rows["dm=110,slow=0"]["fixed_grid_transients"] == 1000
    assert rows["pincap"]["fixed_grid_transients"] == 50


@pytest.mark.parametrize("used, corners", [(967, 967 / 28), (None, None)])
def test_the_break_even_in_direct_corners(used, corners):
    description = pads.load(PAD)
    model = {"identification": {name: {} for name in ("dm=110,slow=0", "dm=111,slow=0",
                                                      "dm=111,slow=1", "pincap", "inputcap")},
             "sample": {"transients_used": used}}
    cost = check.break_even(model, description)
    if corners is None:
        assert cost is None
    else:
        assert cost["corner_transients"] == 28
        assert cost["corners"] == pytest.approx(corners)


def test_a_release_check_keeps_earlier_records_of_the_tables_it_checked():
    corner = (1.8, 3.3, 25.0)
    earlier = {("out_pad", "dm=110,slow=0", "k1", corner, 0.05, 1.0): {"d_rise": 1.0},
               ("out_pad", "dm=110,slow=0", "k1", corner, 0.05, 3.5): {"d_rise": 1.1},
               ("out_pad", "dm=110,slow=0", "k0", corner, 0.05, 3.5): {"d_rise": 9.9},
               ("out_pad", "dm=111,slow=0", "k2", corner, 0.05, 1.0): {"d_rise": 2.0}}
    used = {("out_pad", "dm=110,slow=0", "k1", corner, 0.05, 1.0): {"d_rise": 1.01}}
    merged = check.merged_records(earlier, used)
    assert merged == {("out_pad", "dm=110,slow=0", "k1", corner, 0.05, 1.0): {"d_rise": 1.01},
                      ("out_pad", "dm=110,slow=0", "k1", corner, 0.05, 3.5): {"d_rise": 1.1}}
