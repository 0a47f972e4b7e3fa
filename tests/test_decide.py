import pytest

from upvt import decide, pads

PAD = "sky130_fd_io__top_gpiov2"


def entry(arc, quantity, error):
    return {"arc": arc, "quantity": quantity, "error": error}


OUT_110 = "OUT->PAD combinational !DM[0] & !OE_N & !SLOW & DM[1] & DM[2]"
OUT_010 = "OUT->PAD combinational !DM[0] & !DM[2] & !OE_N & !SLOW & DM[1]"
DISABLE_110 = "OE_N->PAD three_state_disable !DM[0] & !SLOW & DM[1] & DM[2]"


def test_every_built_mode_takes_each_code_with_a_driver_at_both_slow_levels():
    description = decide.every_mode(pads.load(PAD))
    classes = {c["name"]: c for c in description["arc_class"]}
    assert len(classes["oe_enable"]["modes"]) == 12
    assert all(m[3:6] in ("100", "101") for m in classes["out_enable"]["modes"])
    assert not any(m[3:6] in ("100", "101") for m in classes["out_pad"]["modes"])
    assert all("index" not in c for c in description["arc_class"])


@pytest.mark.parametrize("code, kind", [("110", "driven"), ("111", "pulled"),
                                        ("010", "mixed"), ("100", "driven")])
def test_deck_kind_follows_the_edge_kinds(code, kind):
    description = decide.every_mode(pads.load(PAD))
    out = next(c for c in description["arc_class"] if c["name"] == "oe_enable")
    disable = next(c for c in description["arc_class"] if c["name"] == "oe_disable")
    mode = pads.parse_mode(f"dm={code},slow=0")
    assert decide.deck_kind(description, out, mode) == kind
    assert decide.deck_kind(description, disable, mode) == "disable"


def test_the_written_library_is_the_released_modes_alone():
    released = decide.released_arcs(pads.load(PAD))
    assert decide.is_released(entry(OUT_110, "cell_rise", 0.1), released)
    assert not decide.is_released(entry(OUT_010, "cell_rise", 0.1), released)


@pytest.mark.parametrize("order", [1, -1])
def test_medians_split_the_written_library_the_disables_and_the_kinds(order):
    entries = [entry(OUT_110, "cell_rise", 0.02), entry(OUT_110, "rise_transition", -0.30),
               entry(DISABLE_110, "cell_rise", -0.50), entry(OUT_010, "cell_fall", 0.90)]
    comparison = {"entries": entries[::order], "median_pct": 40.0, "unmatched": []}
    out = decide.summary(comparison, decide.released_arcs(pads.load(PAD)))
    assert out["written_entries"] == 3
    assert out["written_pct"] == pytest.approx(30.0)
    assert out["written_without_disable_pct"] == pytest.approx(16.0)
    assert out["disable"]["disable"]["median_pct"] == pytest.approx(50.0)
    assert out["by_kind"]["delay"]["median_pct"] == pytest.approx(50.0)
    assert out["by_kind"]["slew"]["median_pct"] == pytest.approx(30.0)


def test_a_decision_with_no_written_entry_has_no_written_median():
    comparison = {"entries": [entry(OUT_010, "cell_fall", 0.9)], "median_pct": 90.0,
                  "unmatched": []}
    out = decide.summary(comparison, decide.released_arcs(pads.load(PAD)))
    assert out["written_pct"] is None and out["written_entries"] == 0


def test_a_decision_on_an_extraction_not_made_fails(tmp_path):
    from upvt import extract
    with pytest.raises(extract.ExtractError, match="run upvt extract"):
        decide.netlist_of(PAD, "extracted", tmp_path)
