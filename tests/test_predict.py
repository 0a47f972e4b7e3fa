import json

import pytest

from upvt import netlist, predict

PAD = "sky130_fd_io__top_gpiov2"
KEY = f"arc:{PAD}:out_pad:dm=110,slow=0"


@pytest.fixture
def build(fitted):
    return fitted


def test_arcs_are_written_with_their_when(build):
    corner, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert left_out == []
    assert 'when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";' in text
    # Pad capacitance is the mean of c_rise (0.6 + 1e-4 * temp) and c_fall (0.59) at 0 C.
    assert "capacitance : 0.595000;" in text
    assert 'operating_conditions ("tt_0C_1v7_3v00")' in text


def test_an_arc_whose_last_check_missed_is_left_out(build):
    (build / "check").mkdir()
    (build / "check" / f"{PAD}.json").write_text(json.dumps(
        {"arcs": {KEY: {"verdict": "miss", "worst_pct": 7.5}}}))
    when = 'when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"'
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert when not in text and "timing ()" in text
    assert left_out == [f"{KEY} (last check: 7.50% worst)"]
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build,
                                             exclude_misses=False)
    assert when in text


def test_corner_outside_the_box_is_refused(build, capsys):
    assert predict.main(PAD, "vccd=1.7,vddio=3.0,temp=126", build / "lib", build) == 2
    assert "outside the fitted box" in capsys.readouterr().err


def test_pin_directions_come_from_pininfo(build, tmp_path):
    directions = netlist.pin_directions(build / "netlist" / f"{PAD}.sp", PAD)
    assert directions["PAD"] == "inout" and directions["OUT"] == "input"
    assert directions["IN"] == "output"
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(f".subckt {PAD} PAD\n*.PININFO PAD:X\n.ends\n")
    with pytest.raises(Exception, match="unreadable PININFO"):
        netlist.pin_directions(garbled, PAD)
    garbled.write_text(f".subckt {PAD} PAD\n.ends\n")
    with pytest.raises(Exception, match="no PININFO"):
        netlist.pin_directions(garbled, PAD)


def test_predict_needs_no_ngspice(build, monkeypatch, tmp_path):
    from upvt import model, ngspice

    def absent():
        raise ngspice.RunError("ngspice is not on PATH")
    monkeypatch.setattr(ngspice, "ngspice_version", absent)
    (build / "model" / f"{PAD}.tt.cnd.json").unlink()
    assert predict.main(PAD, "vccd=1.62,vddio=2.97,temp=-40", tmp_path / "lib", build) == 0
    written = tmp_path / "lib" / f"{PAD}__vccd_1.62_vddio_2.97_temp_-40.lib"
    assert "value digest" in written.read_text().splitlines()[0]
    assert model.release_path(PAD, "tt").name in written.read_text().splitlines()[0]


def test_enable_and_disable_arcs_are_written_per_mode(build):
    from upvt import liberty
    _, text, _ = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    arcs, caps = liberty.read_tables(text)
    for dm, slow in (("!DM[0]", "!SLOW"), ("!DM[0]", "SLOW"), ("DM[0]", "!SLOW"),
                     ("DM[0]", "SLOW")):
        when = liberty.literals(f"DM[2] & DM[1] & {dm} & {slow}")
        enable = arcs[("PAD", "OE_N", "three_state_enable", when)]
        disable = arcs[("PAD", "OE_N", "three_state_disable", when)]
        assert set(enable) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
        assert set(disable) == {"cell_rise", "cell_fall"}
        index_1, index_2, values = disable["cell_rise"]
        assert index_1 == [0.05, 1.5] and index_2 == [] and values.shape == (2,)
    assert text.count("rise_transition (scalar)") == 5
    weak = arcs[("PAD", "OUT", "combinational",
                 liberty.literals("!OE_N & DM[2] & DM[1] & DM[0] & !SLOW"))]
    assert weak["cell_rise"][1] == [1.0, 50.0]


def test_input_pins_carry_their_capacitance(build):
    from upvt import liberty
    _, text, _ = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    _, caps = liberty.read_tables(text)
    # The test sample gives pin n 0.011 + 0.001 n + 1e-5 * temp rising and 0.011 falling.
    assert caps["OUT"] == pytest.approx(0.011)
    assert caps["VTRIP_SEL"] == pytest.approx(0.011 + 0.0035)
    assert caps["DM[2]"] == pytest.approx(0.011 + 0.001)


def test_a_mode_whose_kit_median_missed_is_left_out_whole(build, monkeypatch):
    from upvt import pending
    monkeypatch.setattr(pending, "mode_rows", lambda path=None: {
        f"mode:{PAD}:dm=110,slow=0": "measured kit median 10.01% at our points and 9.2% at "
                                     "the kit's"})
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert "DM[2] & DM[1] & !DM[0] & !SLOW" not in text and "timing ()" in text
    assert left_out == [f"mode:{PAD}:dm=110,slow=0 (signoff/pending)"]


def test_a_mode_whose_last_check_missed_the_kit_median_is_left_out(build):
    (build / "check").mkdir()
    (build / "check" / f"{PAD}.json").write_text(json.dumps({"arcs": {}, "kit": {"by_mode": {
        "dm=110,slow=0": {"verdict": "miss", "median_pct": 10.01},
        "dm=111,slow=0": {"verdict": "pass", "median_pct": 9.99}}}}))
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert left_out == ["dm=110,slow=0 (last check: kit median 10.01%)"]
    assert "DM[2] & DM[1] & DM[0] & !SLOW" in text

