import json

import numpy as np
import pytest

from upvt import netlist, predict

PAD = "sky130_fd_io__top_gpiov2"
KEY = f"arc:{PAD}:out_pad:dm=110,slow=0"


@pytest.fixture
def build(tmp_path):
    from upvt import kit
    net = tmp_path / "netlist" / f"{PAD}.sp"
    net.parent.mkdir()
    block = netlist.read_subcircuits(kit.kit_spice().read_text())[PAD.lower()]
    net.write_text("\n".join(block) + "\n")
    axes = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}
    grid = np.ones((2, 3, 2, 2, 6))
    tables = [{"arc": "out_pad", "mode": "dm=110,slow=0", "quantity": q,
               "transition_ns": [0.05, 1.5], "load_pf": [1, 3.5, 7.5, 15, 30, 50],
               "domain": "plain", "values": (grid * (k + 1)).tolist()}
              for k, q in enumerate(["cell_rise", "cell_fall", "rise_transition",
                                     "fall_transition"])]
    model = {"pad": PAD, "model": "cnd", "axes": axes,
             "box": {"vccd": [1.62, 1.98], "vddio": [2.97, 3.63], "temp": [-40, 125]},
             "netlist_hash": netlist.file_hash(net), "tables": tables,
             "pincap": {"values": np.full((2, 3, 2), 0.6).tolist()}}
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / f"{PAD}.cnd.json").write_text(json.dumps(model))
    return tmp_path


def test_arcs_are_written_with_their_when(build):
    corner, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert left_out == []
    assert 'when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";' in text
    assert "capacitance : 0.600000;" in text
    assert 'operating_conditions ("tt_0C_1v7_3v00")' in text


def test_an_arc_whose_last_check_missed_is_left_out(build):
    (build / "check").mkdir()
    (build / "check" / f"{PAD}.json").write_text(json.dumps(
        {"arcs": {KEY: {"verdict": "miss", "worst_pct": 7.5}}}))
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build)
    assert "timing ()" not in text
    assert left_out and KEY in left_out[0]
    _, text, left_out = predict.library_text(PAD, "vccd=1.7,vddio=3.0,temp=0", build,
                                             exclude_misses=False)
    assert "timing ()" in text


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
