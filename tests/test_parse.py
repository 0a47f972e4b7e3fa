import pytest

from upvt.ngspice import parse_output


def output_point(pid, d_rise="2.1e-09", settle_high="0.999", settle_low="0.001",
                 status="ok", extra=""):
    return (f"begin {pid}\n{extra}"
            f"{pid} d_rise = {d_rise}\n{pid} d_fall = 2.2e-09\n"
            f"{pid} s_rise = 7.1e-10\n{pid} s_fall = 6.9e-10\n"
            f"{pid} settle_high = {settle_high}\n{pid} settle_low = {settle_low}\n"
            f"{pid} status = {status}\nend {pid}\n")


def pincap_point(pid, hiz="1e-09"):
    return (f"begin {pid}\n{pid} c_rise = 6.1e-13\n{pid} c_fall = 6.0e-13\n"
            f"{pid} hiz_current = {hiz}\n{pid} status = ok\nend {pid}\n")


def one(text, deck="output"):
    return parse_output(text, 1, deck)[0]


def test_good_point_and_kit_warnings():
    text = ("Warning: Model issue on line 1787 :\nunrecognized parameter (tref) - ignored\n"
            "Note: Starting dynamic gmin stepping\n" + output_point(0))
    record = one(text)
    assert record["status"] == "ok"
    assert record["measures"]["d_rise"] == pytest.approx(2.1e-9)


@pytest.mark.parametrize("text, reason", [
    (output_point(0).replace("end 0\n", ""), "no end line"),
    (output_point(0).replace("begin 0\n", ""), "no begin line"),
    (output_point(0, d_rise="0"), "d_rise is zero"),
    (output_point(0, d_rise="nan"), "d_rise is not finite"),
    (output_point(0, d_rise="inf"), "d_rise is not finite"),
    (output_point(0, d_rise="-1e-12"), "d_rise is negative"),
    (output_point(0, d_rise=""), "d_rise unreadable"),
    (output_point(0, d_rise="2.1e-09x"), "d_rise unreadable"),
    (output_point(0).replace("0 d_rise = 2.1e-09\n", ""), "d_rise missing"),
    (output_point(0, status="notran"), "status notran"),
    (output_point(0).replace("0 status = ok\n", ""), "status missing"),
    (output_point(0, extra="Error: measure  d_rise  trig(TARG) : out of interval\n"),
     "ngspice: Error"),
    (output_point(0, extra="Warning: singular matrix:  check node xdut.n1\n"), "singular"),
    (output_point(0, extra="doAnalyses: TRAN:  Timestep too small\n"), "Timestep too small"),
])
def test_failed_points(text, reason):
    record = one(text)
    assert record["status"] == "failed"
    assert reason in record["message"]


def test_error_outside_any_point_fails_every_point():
    text = "Error: RHS invalid\n" + output_point(0) + output_point(1)
    records = parse_output(text, 2, "output")
    assert all(r["status"] == "failed" for r in records.values())


def test_error_is_kept_with_its_own_point():
    text = output_point(0) + output_point(1, extra="Error: measure failed\n")
    records = parse_output(text, 2, "output")
    assert records[0]["status"] == "ok"
    assert records[1]["status"] == "failed"


@pytest.mark.parametrize("high, low, status", [
    ("0.98", "0.001", "ok"), ("0.9799", "0.001", "window"),
    ("0.999", "0.02", "ok"), ("0.999", "0.0201", "window"),
])
def test_settle_limits(high, low, status):
    assert one(output_point(0, settle_high=high, settle_low=low))["status"] == status


@pytest.mark.parametrize("hiz, status", [("9.99e-06", "ok"), ("1.001e-05", "failed"),
                                         ("-3e-06", "ok")])
def test_high_impedance_limit(hiz, status):
    assert one(pincap_point(0, hiz), "pincap")["status"] == status


def test_empty_output_fails():
    assert one("")["status"] == "failed"
