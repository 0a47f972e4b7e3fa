import pytest

from upvt.corner import CornerError, parse, text_of

BOX = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.63], "temp": [-40.0, 125.0]}


def test_example_corner():
    corner = parse("vccd=1.62,vddio=2.97,temp=-40", BOX)
    assert corner.point() == (1.62, 2.97, -40.0)
    assert corner.tag() == "vccd_1.62_vddio_2.97_temp_-40"


def test_order_and_spaces_do_not_matter():
    assert parse(" temp=25 , vddio=3.3,vccd=1.8", BOX).point() == (1.8, 3.3, 25.0)


def test_box_edges_are_inside():
    assert parse("vccd=1.98,vddio=3.63,temp=125", BOX).temp == 125.0


@pytest.mark.parametrize("text", [
    "vccd=1.6199,vddio=3.3,temp=25", "vccd=1.9801,vddio=3.3,temp=25",
    "vccd=1.8,vddio=2.9699,temp=25", "vccd=1.8,vddio=3.6301,temp=25",
    "vccd=1.8,vddio=3.3,temp=-40.01", "vccd=1.8,vddio=3.3,temp=125.01",
])
def test_just_outside_the_box(text):
    with pytest.raises(CornerError, match="outside the fitted box"):
        parse(text, BOX)


@pytest.mark.parametrize("text", [
    "", "vccd=1.8,vddio=3.3", "vccd=1.8,vddio=3.3,temp=25,temp=30",
    "vccd=1.8,vddio=3.3,tmp=25", "vccd=1.8;vddio=3.3;temp=25", "vccd=1.8,vddio=3.3,temp=",
    "vccd=1.8,vddio=3.3v,temp=25", "vccd=nan,vddio=3.3,temp=25",
    "vccd=inf,vddio=3.3,temp=25", "vccd=1.8,vddio=3.3,temp=25C", "1.8,3.3,25",
])
def test_garbled_corners_fail(text):
    with pytest.raises(CornerError):
        parse(text, BOX)


def test_text_round_trip():
    point = (1.7123, 3.0411, -12.5)
    assert parse(text_of(point), BOX).point() == point
