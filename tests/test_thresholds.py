import re
from pathlib import Path

import pytest

from upvt import decks, keys, kit, liberty, ngspice, pads, windows

CASES = Path(__file__).parent / "cases"
PAD = "sky130_fd_io__top_gpiov2"
STUB = CASES / "stub_gpiov2.sp"
MODE = "dm=110,slow=0"
TIMED = ["output", "output_pulled", "disable", "disable_one"]


def kit_header_file(tmp_path, monkeypatch, changes=None, drop=()):
    """The real kit header in a library of its own, with attributes changed or dropped, put
    where the decks look for the kit Liberty."""
    description = pads.load(PAD)
    real = kit.kit_liberty(PAD, description["process"], description["kit_corner"])
    text = real.read_text()
    text = text[:text.index("\tcell (")] + "}\n"
    for name, value in (changes or {}).items():
        text, count = re.subn(rf"^(\s*){name}\s*:[^;]*;", rf"\g<1>{name} : {value};", text,
                              flags=re.MULTILINE)
        assert count == 1, name
    for name in drop:
        text, count = re.subn(rf"^\s*{name}\s*:[^;]*;\n", "", text, flags=re.MULTILINE)
        assert count == 1, name
    path = tmp_path / f"{PAD}_header.lib"
    path.write_text(text)
    monkeypatch.setattr(kit, "kit_liberty", lambda *args: path)
    return path


def key_text(deck):
    return decks.render(deck, pads.load(PAD), [], STUB, for_key=True)


def output_key(description):
    return keys.table_key("output", description, pads.parse_mode(MODE), STUB,
                             windows.output_identity(description, MODE))


def swing(description):
    return windows.full_swing(0.05, decks.slew_band(description))


# KIT HEADER

def test_the_real_header_renders_its_own_thresholds():
    text = key_text("output")
    for line in ["let in_rise = vc * 0.5", "let in_fall = vc * 0.5",
                 "let pad_rise = vio * 0.5", "let pad_fall = vio * 0.5",
                 "let lower_rise = vio * 0.2", "let upper_rise = vio * 0.8",
                 "let lower_fall = vio * 0.2", "let upper_fall = vio * 0.8",
                 "let s_rise = s_rise / 1\n"]:
        assert line in text
    assert swing(pads.load(PAD)) == pytest.approx(0.05e-9 / 0.6)


def test_another_header_moves_the_measures_the_key_and_the_ramp(tmp_path, monkeypatch):
    description = pads.load(PAD)
    texts = {deck: key_text(deck) for deck in TIMED}
    key, ramp = output_key(description), swing(description)

    delay = {f"{kind}_threshold_pct_{edge}": percent for kind in ("input", "output")
             for edge, percent in (("rise", 40), ("fall", 60))}
    slew = {f"slew_{side}_threshold_pct_{edge}": percent for edge in ("rise", "fall")
            for side, percent in (("lower", 10), ("upper", 90))}
    kit_header_file(tmp_path, monkeypatch, {**delay, **slew})

    text = key_text("output")
    for line in ["let in_rise = vc * 0.4", "let in_fall = vc * 0.6",
                 "let pad_rise = vio * 0.4", "let pad_fall = vio * 0.6",
                 "let lower_rise = vio * 0.1", "let upper_fall = vio * 0.9"]:
        assert line in text
    assert "meas tran e_rise TRIG v(oe_n) VAL=$&in_fall FALL=1" in text
    assert "let in_rise = vc * 0.4" in key_text("disable")
    assert "let in_fall = vc * 0.6" in key_text("disable_one")
    assert all(key_text(deck) != texts[deck] for deck in TIMED)
    assert output_key(description) != key
    assert swing(description) == pytest.approx(0.05e-9 / 0.8) != ramp


def test_slews_are_echoed_over_the_slew_derate(tmp_path, monkeypatch):
    ramp = swing(pads.load(PAD))
    kit_header_file(tmp_path, monkeypatch, {"slew_derate_from_library": 0.5})
    for deck, measures in [("output", ["s_rise", "s_fall", "es_rise", "es_fall"]),
                           ("output_pulled", ["s_rise", "s_fall", "es_rise", "es_fall"])]:
        text = key_text(deck)
        for name in measures:
            assert f"let {name} = {name} / 0.5\n" in text
    assert swing(pads.load(PAD)) == pytest.approx(ramp / 2)


# BROKEN HEADERS

def test_a_header_without_a_threshold_fails(tmp_path, monkeypatch):
    kit_header_file(tmp_path, monkeypatch, drop=["slew_upper_threshold_pct_fall"])
    with pytest.raises(liberty.LibertyError, match="slew_upper_threshold_pct_fall"):
        key_text("output")


@pytest.mark.parametrize("value", ["5o", "half", "nan"])
def test_a_garbled_threshold_fails(tmp_path, monkeypatch, value):
    kit_header_file(tmp_path, monkeypatch, {"input_threshold_pct_rise": value})
    with pytest.raises(liberty.LibertyError, match="not a number"):
        key_text("output")


# HEADER READER

def test_header_reader_agrees_with_the_liberty_parser():
    from liberty.parser import parse_liberty
    description = pads.load(PAD)
    path = kit.kit_liberty(PAD, description["process"], description["kit_corner"])
    ours = liberty.kit_header(path)
    parsed = parse_liberty(liberty.header_text(path))
    assert len(ours) == 15
    for name, value in ours.items():
        assert liberty.format_attribute(name, value) == \
            liberty.format_attribute(name, parsed.get(name)), name


def test_header_reader_keeps_to_the_library_group():
    text = ('library (x) {\n  time_unit : "1ns" ;\n  operating_conditions (tt) {\n'
            '    voltage_unit : "9V" ;\n  }\n  capacitive_load_unit (1.0, \\\n  "pf") ;\n'
            '  voltage_unit : "1V" ;\n}\n')
    found = liberty.library_attributes(text)
    assert found["time_unit"] == "1ns" and found["voltage_unit"] == "1V"
    assert found["capacitive_load_unit"] == [1.0, "pf"]
