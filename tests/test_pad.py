import json

import pytest

from upvt import cli, kit, liberty, model, pads

PAD = "sky130_fd_io__top_gpiov2"


def test_pad_names_come_from_the_kit():
    names = kit.pad_names()
    assert PAD in names
    assert "sky130_fd_io__top_xres4v2" in names


def test_unknown_pad_fails_with_a_clear_message(capsys):
    assert cli.main(["sample", "--pad", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    with pytest.raises(kit.KitError, match="not in the kit's netlists"):
        pads.load("nokit")


def test_missing_kit_files_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.pad_names()
    with pytest.raises(kit.KitError):
        kit.kit_liberty(PAD)
    with pytest.raises(kit.KitError):
        kit.lef_area(PAD)


def test_area_comes_from_the_kit_lef():
    assert kit.lef_area(PAD) == pytest.approx(80.0 * 200.0)


@pytest.mark.parametrize("text", ["dm=11", "dm=112", "slow=2", "speed=1", "dm"])
def test_garbled_modes_fail(text):
    with pytest.raises(pads.PadError):
        pads.parse_mode(text)


def test_modes_expand_per_pin():
    modes = pads.expand_modes("dm=110,dm=001,slow=0,slow=1")
    assert len(modes) == 4
    description = pads.load(PAD)
    arc_class = description["arc_class"][0]
    # dm=001 has no driver, so out_pad drops it; dm=010 is not described yet.
    kept = pads.arc_modes(description, arc_class, modes)
    assert [pads.mode_name(m) for m in kept] == ["dm=110,slow=0", "dm=110,slow=1"]
    with pytest.raises(pads.PadError, match="dm=010,slow=0 is not among the modes"):
        pads.arc_modes(description, arc_class, pads.expand_modes("dm=110,dm=010,slow=0"))


def test_products_of_modes_join_in_order():
    modes = pads.expand_modes("dm=110,slow=0;dm=111,slow=0,slow=1;dm=110,slow=0")
    assert [pads.mode_name(m) for m in modes] == ["dm=110,slow=0", "dm=111,slow=0",
                                                  "dm=111,slow=1"]


def test_the_specification_modes_sample_the_output_modes_and_name_the_input_ones():
    from upvt import sample
    kept, inputs = sample.requested_modes(pads.load(PAD), "dm=110,dm=001,slow=0,slow=1")
    assert [pads.mode_name(m) for m in kept] == ["dm=110,slow=0", "dm=110,slow=1"]
    assert inputs == ["dm=001,slow=0", "dm=001,slow=1"]
    with pytest.raises(pads.PadError, match="dm=000,slow=0 has no arc"):
        sample.requested_modes(pads.load(PAD), "dm=000,slow=0")


# THREE STATE AND WHEN

def logic_value(expression, levels):
    text = expression
    for name in sorted(levels, key=len, reverse=True):
        text = text.replace(name, str(levels[name]))
    return bool(eval(text.replace("!", " not ").replace("&", " and ").replace("|", " or ")))


@pytest.mark.parametrize("dm", ["000", "001", "010", "011", "100", "101", "110", "111"])
@pytest.mark.parametrize("out", [0, 1])
def test_three_state_covers_the_levels_a_mode_does_not_drive(dm, out):
    description = pads.load(PAD)
    expression = liberty.three_state(description)
    undriven = description["edges"][dm]["rise" if out else "fall"] == "released"
    levels = {f"DM[{b}]": int(c) for b, c in zip((2, 1, 0), dm)}
    assert logic_value(expression, dict(levels, OE_N=0, OUT=out)) is undriven
    assert logic_value(expression, dict(levels, OE_N=1, OUT=out)) is True


def test_when_names_the_mode_pins():
    description = pads.load(PAD)
    assert liberty.when_of(description, "dm=110,slow=0") == \
        "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
    assert liberty.when_of(description, "dm=111,slow=0", "OE_N") == \
        "DM[2] & DM[1] & DM[0] & !SLOW"
    assert liberty.literals("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )") == \
        liberty.literals("!SLOW & !DM[0] & DM[1] & DM[2] & !OE_N")
    with pytest.raises(liberty.LibertyError):
        liberty.literals("OE_N | DM[2]")


def test_a_missing_or_garbled_sample_is_not_fitted(tmp_path):
    folder = tmp_path / "samples" / PAD
    folder.mkdir(parents=True)
    (folder / "points.json").write_text(json.dumps({"tables": []}))
    with pytest.raises(model.ModelError, match="lack units"):
        model.load_samples(PAD, tmp_path)
    (folder / "points.json").write_text("{")
    with pytest.raises(model.ModelError, match="not readable JSON"):
        model.load_samples(PAD, tmp_path)
    with pytest.raises(model.ModelError, match="no samples"):
        model.load_samples("other", tmp_path)


# WINDOWS AND INDEX PER MODE

@pytest.mark.parametrize("dm", ["010", "011"])
def test_a_mixed_mode_takes_the_slower_window_and_the_finer_step(dm):
    from upvt import decks, windows
    description = pads.load(PAD)
    point = {"mode": f"dm={dm},slow=0", "vccd": 1.8, "vddio": 3.3, "temp": 25.0,
             "cload": 10e-12,
             "tramp": windows.full_swing(0.05, decks.slew_band(description))}
    mixed = windows.output_window(description, point)
    driven = windows.output_window(description, dict(point, mode="dm=110,slow=0"))
    pulled = windows.output_window(description, dict(point, mode="dm=111,slow=0"))
    assert mixed["half"] == pulled["half"] > driven["half"]
    assert mixed["tmax"] == driven["tmax"] < pulled["tmax"]


def test_index_per_mode_and_a_garbled_one():
    description = pads.load(PAD)
    arc_class = description["arc_class"][0]
    assert pads.index_of(arc_class, "dm=111,slow=0")["load_pf"] == [1.0, 50.0]
    assert pads.index_of(arc_class, "dm=110,slow=0")["load_pf"] == \
        list(map(float, arc_class["load_pf"]))
    garbled = dict(arc_class, index={"dm=111,slow=0": {"loads": [1.0]}})
    with pytest.raises(pads.PadError, match="loads"):
        pads.index_of(garbled, "dm=111,slow=0")


def test_an_index_for_a_mode_the_class_lacks_or_out_of_order_fails():
    description = pads.load(PAD)
    arc_class = description["arc_class"][0]
    stray = dict(arc_class, index={"dm=010,slow=0": {"load_pf": [1.0, 50.0]}})
    with pytest.raises(pads.PadError, match="not one of its modes"):
        pads.index_of(stray, "dm=110,slow=0")
    for loads in ([50.0, 1.0], [1.0], []):
        bad = dict(arc_class, index={"dm=111,slow=0": {"load_pf": loads}})
        with pytest.raises(pads.PadError, match="increasing"):
            pads.index_of(bad, "dm=111,slow=0")


def test_an_input_pin_the_deck_does_not_ramp_fails():
    from upvt import sample
    description = pads.load(PAD)
    garbled = dict(description, inputcap=dict(description["inputcap"],
                                              pins=["OUT", "HLD_OVR"]))
    with pytest.raises(pads.PadError, match="HLD_OVR"):
        sample.inputcap_point(garbled, (1.8, 3.3, 25.0))
