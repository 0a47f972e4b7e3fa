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
    kept = pads.arc_modes(description, arc_class, modes)
    assert [m["dm"] for m in kept] == ["110", "110"]


# THREE STATE AND WHEN

def logic_value(expression, levels):
    text = expression
    for name in sorted(levels, key=len, reverse=True):
        text = text.replace(name, str(levels[name]))
    return bool(eval(text.replace("!", " not ").replace("&", " and ").replace("|", " or ")))


@pytest.mark.parametrize("dm, driven", [("000", False), ("001", False), ("010", True),
                                        ("011", True), ("100", True), ("101", True),
                                        ("110", True), ("111", True)])
def test_three_state_covers_modes_without_a_driver(dm, driven):
    expression = liberty.three_state(pads.load(PAD))
    levels = {f"DM[{b}]": int(c) for b, c in zip((2, 1, 0), dm)}
    assert logic_value(expression, dict(levels, OE_N=0)) is (not driven)
    assert logic_value(expression, dict(levels, OE_N=1)) is True


def test_when_names_the_mode_pins():
    description = pads.load(PAD)
    assert liberty.when_of(description, "dm=110,slow=0") == \
        "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
    assert liberty.literals("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )") == \
        liberty.literals("!SLOW & !DM[0] & DM[1] & DM[2] & !OE_N")
    with pytest.raises(liberty.LibertyError):
        liberty.literals("OE_N | DM[2]")


def test_sample_with_failed_points_is_not_fitted(tmp_path):
    folder = tmp_path / "samples" / PAD
    folder.mkdir(parents=True)
    (folder / "points.json").write_text(json.dumps({"failures": [{"point": [1.8, 3.3, 25]}]}))
    with pytest.raises(model.ModelError, match="failed points"):
        model.load_samples(PAD, tmp_path)
    with pytest.raises(model.ModelError, match="no samples"):
        model.load_samples("other", tmp_path)
