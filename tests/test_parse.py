import pytest

from upvt.ngspice import parse_output


def output_point(pid, d_rise="2.1e-09", settle_high="0.999", settle_low="0.001",
                 status="ok", extra="", float_low="-0.04", float_high="1.05",
                 enabled_high="0.999", enabled_low="0.001"):
    return (f"begin {pid}\n{extra}"
            f"{pid} d_rise = {d_rise}\n{pid} d_fall = 2.2e-09\n"
            f"{pid} s_rise = 7.1e-10\n{pid} s_fall = 6.9e-10\n"
            f"{pid} e_rise = 2.3e-09\n{pid} e_fall = 2.5e-09\n"
            f"{pid} es_rise = 7.0e-10\n{pid} es_fall = 6.8e-10\n"
            f"{pid} settle_high = {settle_high}\n{pid} settle_low = {settle_low}\n"
            f"{pid} settle_enabled_high = {enabled_high}\n"
            f"{pid} settle_enabled_low = {enabled_low}\n"
            f"{pid} float_low = {float_low}\n{pid} float_high = {float_high}\n"
            f"{pid} status = {status}\nend {pid}\n")


def disable_point(pid, drop_high="1.0", drop_low="1.0", x_low="1.3e-09"):
    return (f"begin {pid}\n{pid} steps = 337\n{pid} x_high = 1.1e-09\n"
            f"{pid} drop_high = {drop_high}\n{pid} steps_low = 375\n"
            f"{pid} x_low = {x_low}\n{pid} drop_low = {drop_low}\n"
            f"{pid} status = ok\nend {pid}\n")


def pincap_point(pid, hiz="1e-09"):
    return (f"begin {pid}\n{pid} c_rise = 6.1e-13\n{pid} c_fall = 6.0e-13\n"
            f"{pid} hiz_current = {hiz}\n{pid} status = ok\nend {pid}\n")


def one(text, deck="output"):
    return parse_output(text, 1, deck)[0]


def test_good_point_and_kit_warnings():
    text = ("Warning: Model issue on line 1787 :\nunrecognized parameter (tref) - ignored\n"
            "Note: No compatibility mode selected!\n" + output_point(0))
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


@pytest.mark.parametrize("high, low, status", [
    ("0.98", "0.001", "ok"), ("0.9799", "0.001", "window"),
    ("0.999", "0.02", "ok"), ("0.999", "0.0201", "window"),
])
def test_enable_settle_limits(high, low, status):
    assert one(output_point(0, enabled_high=high, enabled_low=low))["status"] == status


@pytest.mark.parametrize("low, high, status", [
    ("0.1", "0.9", "ok"), ("0.1001", "0.9", "failed"), ("0.1", "0.8999", "failed"),
])
def test_pad_must_float_at_its_level_while_disabled(low, high, status):
    record = one(output_point(0, float_low=low, float_high=high))
    assert record["status"] == status
    if status == "failed":
        assert "float_" in record["message"]


@pytest.mark.parametrize("high, low, status", [
    ("0.9", "0.9", "ok"), ("0.8999", "1.0", "window"), ("1.0", "0.8999", "window"),
])
def test_disable_current_must_have_fallen(high, low, status):
    assert one(disable_point(0, high, low), "disable")["status"] == status


def test_disable_without_its_low_side_fails():
    record = one(disable_point(0).replace("0 x_low = 1.3e-09\n", ""), "disable")
    assert record["status"] == "failed" and "x_low missing" in record["message"]


def test_an_incomplete_edge_is_widened_before_a_float_limit_fails_it():
    record = one(output_point(0, settle_low="0.3", float_low="0.31"))
    assert record["status"] == "window"
    assert "settle_low" in record["message"] and "float_low" in record["message"]


def test_a_transient_stopped_on_a_tiny_timestep_is_stalled_not_failed():
    text = output_point(0, status="short", extra="doAnalyses: TRAN:  Timestep too small; "
                        "time = 6.10356e-08, timestep = 1.6e-22\n")
    record = one(text)
    assert record["status"] == "stalled" and "Timestep too small" in record["message"]
    assert one(output_point(0, status="short"))["status"] == "failed"
    assert one("Error: RHS invalid\n" + text)["status"] == "failed"


# OPERATING POINT
# Lines of ngspice 45 runs. A stepping that completed is a DC solution, as every point of
# the pad takes dynamic gmin stepping. One that failed, or a transient op, is not.

COMPLETED = [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    "Note: Starting spice3 gmin stepping",
    "Note: spice3 gmin stepping completed",
    "Note: Starting source stepping",
    "Note: Source stepping completed",
]

FALLBACKS = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: spice3 gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
]


@pytest.mark.parametrize("line", COMPLETED)
def test_a_stepping_that_completed_leaves_its_point_ok(line):
    assert one(output_point(0, extra=line + "\n"))["status"] == "ok"


@pytest.mark.parametrize("line", FALLBACKS)
def test_an_operating_point_fallback_fails_its_point(line):
    record = one(output_point(0, extra=line + "\n"))
    assert record["status"] == "failed"
    assert record["operating_point_failed"]
    assert line in record["message"]


@pytest.mark.parametrize("line", FALLBACKS)
def test_an_operating_point_fallback_outside_any_point_fails_the_chunk(line):
    records = parse_output(line + "\n" + output_point(0) + output_point(1), 2, "output")
    for record in records.values():
        assert record["status"] == "failed"
        assert "outside any point: " + line in record["message"]


def test_a_transient_op_that_ends_ok_still_fails():
    optran = "Note: Transient op started\nNote: Transient op finished successfully\n"
    record = one(output_point(0, extra=optran))
    assert record["status"] == "failed"
    assert "Note: Transient op started ... Note: Transient op finished successfully" in \
        record["message"]


# The low side of the disable deck at 1.8455 V, 3.1891 V and -33.3 C, in two sessions.
RECOVERED = ("Note: Starting dynamic gmin stepping\n"
             "Warning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\n"
             "Note: True gmin stepping completed\n")


def test_true_gmin_stepping_that_completes_a_failed_dynamic_one_leaves_its_point_ok():
    record = one(output_point(0, extra=RECOVERED))
    assert record["status"] == "ok", record.get("message")
    assert not record["operating_point_failed"]
    assert record["recovered"] == ["Warning: Dynamic gmin stepping failed"]


@pytest.mark.parametrize("after", [
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n",
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    "Note: Starting source stepping\nNote: Source stepping completed\n",
    "Note: Starting source stepping\nNote: Source stepping completed\n",
    "Note: Starting true gmin stepping\n",
    "",
])
def test_a_failed_dynamic_stepping_without_true_gmin_completing_next_fails(after):
    extra = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    record = one(output_point(0, extra=extra + after))
    assert record["status"] == "failed"
    assert record["operating_point_failed"]


def test_a_completed_true_gmin_stepping_before_the_failure_does_not_clear_it():
    extra = ("Note: True gmin stepping completed\n"
             "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    assert one(output_point(0, extra=extra))["status"] == "failed"


@pytest.mark.parametrize("first, second, status", [
    (RECOVERED, "Warning: Dynamic gmin stepping failed\n", "failed"),
    ("Warning: Dynamic gmin stepping failed\n", RECOVERED, "failed"),
    (RECOVERED, RECOVERED, "ok"),
])
def test_each_operating_point_of_a_point_is_judged_on_its_own(first, second, status):
    # The disable deck runs two transients a point, each from its own operating point.
    assert one(output_point(0, extra=first + second))["status"] == status


def test_a_completed_true_gmin_stepping_clears_only_its_own_point():
    text = (output_point(0, extra="Warning: Dynamic gmin stepping failed\n") +
            output_point(1, extra="Note: True gmin stepping completed\n"))
    records = parse_output(text, 2, "output")
    assert records[0]["status"] == "failed"
    assert records[1]["status"] == "ok"


def test_a_fallback_is_not_widened_as_a_stalled_transient():
    text = output_point(0, status="short", extra="Warning: source stepping failed\n"
                        "doAnalyses: TRAN:  Timestep too small; time = 6.1e-08\n")
    assert one(text)["status"] == "failed"


def test_a_tref_warning_inside_a_point_still_passes():
    text = output_point(0, extra="Warning: Model issue on line 1787 :\n"
                        "unrecognized parameter (tref) - ignored\n")
    assert one(text)["status"] == "ok"
