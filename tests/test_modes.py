import copy
import math
from pathlib import Path

import pytest

from upvt import decide, keys as key_module, ngspice, pads, sample

CASES = Path(__file__).parent / "cases"
PAD = "sky130_fd_io__top_gpiov2"
STUB = CASES / "stub_modes.sp"
PVT = (1.8, 3.3, 25.0)
CODES = ["010", "011", "100", "101", "110", "111"]


def all_modes():
    return decide.every_mode(pads.load(PAD))


def arc(description, name):
    return next(c for c in description["arc_class"] if c["name"] == name)


# QUANTITIES PER MODE

@pytest.mark.parametrize("code, rise, fall", [("010", True, True), ("100", False, True),
                                              ("101", True, False), ("110", True, True)])
def test_a_released_edge_drops_its_quantities(code, rise, fall):
    description = all_modes()
    name = "out_enable" if code in ("100", "101") else "out_pad"
    measures = pads.mode_measures(description, arc(description, name), f"dm={code},slow=0")
    assert ("cell_rise" in measures) == rise and ("rise_transition" in measures) == rise
    assert ("cell_fall" in measures) == fall and ("fall_transition" in measures) == fall


def test_a_disable_rise_belongs_to_the_low_side_driver():
    # dm=100 drives only low, and PAD leaving low for Z is Liberty's disable rise.
    description = all_modes()
    oe = arc(description, "oe_disable")
    assert pads.mode_measures(description, oe, "dm=100,slow=0") == {"cell_rise": "x_low"}
    assert pads.mode_measures(description, oe, "dm=101,slow=0") == {"cell_fall": "x_high"}


def test_an_edge_of_that_is_neither_side_fails():
    description = all_modes()
    broken = dict(arc(description, "oe_disable"), edge_of={"cell_rise": "low"})
    with pytest.raises(pads.PadError, match="not rise or fall"):
        pads.mode_measures(description, broken, "dm=110,slow=0")


@pytest.mark.parametrize("name, code, timing_type, sense", [
    ("out_enable", "100", "three_state_enable_fall", "negative_unate"),
    ("out_enable", "101", "three_state_enable_rise", "positive_unate"),
    ("out_disable", "100", "three_state_disable_rise", "positive_unate"),
    ("out_disable", "101", "three_state_disable_fall", "negative_unate"),
    ("oe_enable", "100", "three_state_enable_fall", "negative_unate"),
    ("oe_disable", "101", "three_state_disable_fall", "positive_unate"),
    ("oe_enable", "010", "three_state_enable", "negative_unate"),
    ("out_pad", "011", "combinational", "positive_unate")])
def test_timing_type_and_sense_per_mode_as_the_kit_writes_them(name, code, timing_type,
                                                               sense):
    description = all_modes()
    assert pads.timing_of(description, arc(description, name), f"dm={code},slow=1") == \
        (timing_type, sense)


def test_a_sense_per_side_on_a_two_sided_arc_fails():
    description = all_modes()
    both = dict(arc(description, "out_pad"),
                timing_sense={"rise": "positive_unate", "fall": "negative_unate"})
    with pytest.raises(pads.PadError, match="two senses"):
        pads.timing_of(description, both, "dm=110,slow=0")


# TEMPLATES

@pytest.mark.parametrize("code, output, disable", [
    ("010", "output_pulled", "disable"), ("011", "output_pulled", "disable"),
    ("100", "output_pulled", "disable_one"), ("101", "output_pulled", "disable_one"),
    ("110", "output", "disable"), ("111", "output", "disable")])
def test_template_follows_the_edge_kinds(code, output, disable):
    description = all_modes()
    mode = f"dm={code},slow=0"
    assert pads.template_for(description, arc(description, "oe_enable"), mode) == output
    assert pads.template_for(description, arc(description, "oe_disable"), mode) == disable
    if code in ("100", "101"):
        assert pads.template_for(description, arc(description, "out_disable"), mode) == \
            "disable_one"


def test_a_mixed_mode_runs_one_transient_per_kind():
    description = all_modes()
    points = sample.entry_points(description, arc(description, "out_pad"),
                                 pads.parse_mode("dm=010,slow=0"), (PVT, 0.05, 10.0))
    by_kind = {p["kind"]: p for _, p in points}
    assert sorted(by_kind) == ["driven", "pulled"]
    assert (by_kind["driven"]["rise"], by_kind["driven"]["fall"]) == (0, 1)
    assert (by_kind["pulled"]["rise"], by_kind["pulled"]["fall"]) == (1, 0)
    # The pulled transient times the rise, and its fall phases last as a driven edge needs.
    assert by_kind["pulled"]["half_rise"] > 10 * by_kind["pulled"]["half_fall"]
    assert by_kind["pulled"]["half_fall"] == by_kind["driven"]["half_fall"]
    assert by_kind["driven"]["half_rise"] == by_kind["driven"]["half_fall"]
    assert by_kind["pulled"]["tmax"] > by_kind["driven"]["tmax"]


def test_a_released_mode_runs_its_driven_edge_and_one_disable_per_trigger():
    description = all_modes()
    mode = pads.parse_mode("dm=100,slow=0")
    output = sample.entry_points(description, arc(description, "out_enable"), mode,
                                 (PVT, 0.05, 10.0))
    assert [(p["kind"], p["rise"], p["fall"]) for _, p in output] == [("driven", 0, 1)]
    for name, by_out in (("oe_disable", 0), ("out_disable", 1)):
        points = sample.entry_points(description, arc(description, name), mode,
                                     (PVT, 0.05, None))
        assert [(t, p["high"], p["low"], p["by_out"]) for t, p in points] == \
            [("disable_one", 0, 1, by_out)]


# SPLIT DECK OUTPUT

def flagged(rise, fall):
    return {"deck": "output_pulled", "rise": rise, "fall": fall}


def lines(measures, extra=()):
    out = ["begin 0"] + [f"0 {k} = {v}" for k, v in measures.items()] + list(extra)
    return "\n".join(out + ["0 status = ok", "end 0"])


FALL = {"d_fall": 2e-9, "s_fall": 1e-9, "e_fall": 2e-9, "es_fall": 1e-9,
        "settle_low": 0.001, "settle_enabled_low": 0.001}


def test_a_split_point_needs_only_its_flagged_side():
    record = ngspice.parse_output(lines(FALL), 1, "output_pulled", 0, [flagged(0, 1)])[0]
    assert record["status"] == "ok", record.get("message")


def test_a_split_point_missing_a_flagged_measure_fails():
    record = ngspice.parse_output(lines(FALL), 1, "output_pulled", 0, [flagged(1, 1)])[0]
    assert record["status"] == "failed" and "d_rise missing" in record["message"]


def test_a_split_edge_just_short_of_its_rail_is_rerun():
    text = lines(dict(FALL, settle_low=0.0201))
    record = ngspice.parse_output(text, 1, "output_pulled", 0, [flagged(0, 1)])[0]
    assert record["status"] == "window"
    text = lines(dict(FALL, settle_low=0.0199))
    assert ngspice.parse_output(text, 1, "output_pulled", 0, [flagged(0, 1)])[0]["status"] \
        == "ok"


@pytest.mark.parametrize("drop, status", [(0.8999, "window"), (0.9001, "ok")])
def test_a_one_sided_disable_needs_its_current_to_fall_by_90_percent(drop, status):
    text = lines({"x_high": 1e-9, "i_on_high": 1e-3, "drop_high": drop})
    point = {"deck": "disable_one", "high": 1, "low": 0}
    assert ngspice.parse_output(text, 1, "disable_one", 0, [point])[0]["status"] == status


def test_split_output_without_its_points_or_flags_fails():
    with pytest.raises(ngspice.RunError, match="without its points"):
        ngspice.parse_output(lines(FALL), 1, "output_pulled")
    with pytest.raises(ValueError, match="names none of its sides"):
        ngspice.parse_output(lines(FALL), 1, "output_pulled", 0, [flagged(0, 0)])


# STUB RUNS

def run(description, template, points, tmp_path):
    records = ngspice.run_points(template, description, points, STUB, 1, tmp_path / "runs",
                                 None, {"deck": template, "stub": True})
    for record in records:
        assert record["status"] == "ok", record.get("message")
    return [r["measures"] for r in records]


def test_a_released_rise_leaves_the_fall_to_start_from_vddio(tmp_path):
    # dm=100 on the stub: OUT reaches the legs through 1 kOhm and 1 pF, and the 200 Ohm
    # down leg discharges 10 pF from VDDIO, so each delay is ln 2 (1 ns + 2 ns) = 2.08 ns.
    description = all_modes()
    (template, point), = sample.entry_points(description, arc(description, "out_enable"),
                                             pads.parse_mode("dm=100,slow=0"),
                                             (PVT, 0.05, 10.0))
    measures, = run(description, template, [point], tmp_path)
    assert measures["d_fall"] == pytest.approx(math.log(2) * 3e-9, rel=0.03)
    assert measures["e_fall"] == pytest.approx(math.log(2) * 3e-9, rel=0.03)
    assert measures["s_fall"] == pytest.approx(math.log(4) * 2e-9, rel=0.03)
    assert "d_rise" not in measures


def test_a_pulled_rise_and_a_driven_fall_run_apart(tmp_path):
    # dm=010: 5 kOhm pulls 1 pF up, ln 2 (1 ns + 5 ns) = 4.16 ns, and 200 Ohm pulls it
    # down, ln 2 (1 ns + 0.2 ns) = 0.83 ns.
    description = all_modes()
    parts = sample.entry_points(description, arc(description, "out_pad"),
                                pads.parse_mode("dm=010,slow=0"), (PVT, 0.05, 1.0))
    driven, pulled = run(description, "output_pulled", [p for _, p in parts], tmp_path)
    assert pulled["d_rise"] == pytest.approx(math.log(2) * 6e-9, rel=0.03)
    assert pulled["e_rise"] == pytest.approx(math.log(2) * 6e-9, rel=0.03)
    assert driven["d_fall"] == pytest.approx(math.log(2) * 1.2e-9, rel=0.03)
    assert "d_rise" not in driven and "d_fall" not in pulled


@pytest.mark.parametrize("code, side", [("100", "x_low"), ("101", "x_high")])
def test_a_disable_by_out_is_the_delay_of_out_reaching_the_legs(tmp_path, code, side):
    # The leg turns off when OUT's 1 kOhm, 1 pF delay crosses half of VCCD, RC ln 2 after
    # OUT's own midpoint, whichever way OUT moves.
    description = all_modes()
    mode = pads.parse_mode(f"dm={code},slow=0")
    (template, point), = sample.entry_points(description, arc(description, "out_disable"),
                                             mode, (PVT, 0.05, None))
    (oe_template, oe_point), = sample.entry_points(description, arc(description, "oe_disable"),
                                                   mode, (PVT, 0.05, None))
    by_out, by_oe = run(description, template, [point, oe_point], tmp_path)
    assert by_out[side] == pytest.approx(1e-9 * math.log(2), rel=0.03)
    assert by_oe[side] == pytest.approx(1e-9 * math.log(2), rel=0.03)
    assert set(by_out) & {"x_low", "x_high"} == {side}


# SLOW

@pytest.mark.parametrize("name, code, modes", [
    ("out_pad", "111", ["dm=111,slow=0"]),
    ("out_pad", "010", ["dm=010,slow=1", "dm=010,slow=0"]),
    ("oe_disable", "111", ["dm=111,slow=0"]),
    ("oe_disable", "011", ["dm=011,slow=1"]),
    ("out_pad", "110", ["dm=110,slow=1"])])
def test_only_transients_that_time_pulled_edges_alone_run_at_slow_0(name, code, modes):
    # In dm=010 the driven fall's transient comes before the pulled rise's.
    description = all_modes()
    load = None if name == "oe_disable" else 10.0
    mode = pads.parse_mode(f"dm={code},slow=1")
    points = sample.entry_points(description, arc(description, name), mode, (PVT, 0.05, load))
    assert [p["mode"] for _, p in points] == modes
    direct = sample.entry_points(description, arc(description, name), mode, (PVT, 0.05, load),
                                 collapse=False)
    assert {p["mode"] for _, p in direct} == {f"dm={code},slow=1"}


@pytest.mark.parametrize("code", ["111", "010"])
def test_a_collapsed_transient_is_the_slow_0_transient(code):
    # dm=010's pulled transient has fall phases sized for the driven fall, which SLOW=1
    # lengthens, so it must take the SLOW=0 entry's windows too.
    description = all_modes()
    out_pad = arc(description, "out_pad")
    slow = sample.entry_points(description, out_pad, pads.parse_mode(f"dm={code},slow=1"),
                               (PVT, 0.05, 10.0))[-1]
    fast = sample.entry_points(description, out_pad, pads.parse_mode(f"dm={code},slow=0"),
                               (PVT, 0.05, 10.0))[-1]
    keys = [key_module.keys_of(template, description, [point], STUB,
                            {"deck": template, "stub": True})[0]
            for template, point in (slow, fast)]
    assert keys[0] == keys[1]


@pytest.mark.parametrize("mode, kind, key", [
    ("dm=110,slow=1", "driven", "driven_slow"), ("dm=110,slow=0", "driven", "driven"),
    ("dm=111,slow=1", "pulled", "pulled")])
def test_slow_1_takes_its_own_estimate_where_one_is_given(mode, kind, key):
    from upvt import windows
    description = pads.load(PAD)
    assert windows.estimate_of(description, mode, kind) == description["estimate"][key]


# KEYS

def test_provenance_names_only_the_templates_its_modes_use(tmp_path):
    from upvt import model, netlist
    net, _ = netlist.prepare(PAD, tmp_path / "netlist")
    landed = model.provenance_fields(pads.load(PAD), net, version=False)["decks"]
    assert sorted(landed) == ["disable", "inputcap", "output", "output_pulled", "pincap"]
    every = model.provenance_fields(all_modes(), net, version=False)["decks"]
    assert sorted(every) == ["disable", "disable_one", "inputcap", "output",
                             "output_pulled", "pincap"]


def test_the_transients_of_one_entry_have_their_own_keys():
    description = all_modes()
    mode = pads.parse_mode("dm=100,slow=0")
    points = [p for name in ("oe_disable", "out_disable")
              for p in sample.entry_points(description, arc(description, name), mode,
                                           (PVT, 0.05, None))]
    points += sample.entry_points(description, arc(description, "out_pad"),
                                  pads.parse_mode("dm=010,slow=0"), (PVT, 0.05, 10.0))
    keys = {key_module.keys_of(t, description, [p], STUB, {"deck": t, "stub": True})[0]
            for t, p in points}
    assert len(keys) == 4


# WRITTEN LIBRARY

@pytest.fixture
def every_mode_description(monkeypatch):
    """pads.load gives the pad description with every mode."""
    description = all_modes()
    load = pads.load
    monkeypatch.setattr(pads, "load", lambda pad, pad_dir=None: copy.deepcopy(description)
                        if pad == PAD else load(pad, pad_dir))


@pytest.fixture
def every_mode(every_mode_description, fitted):
    """The library text at one corner of a model of every mode, fitted to formula
    values."""
    from upvt import predict
    _, text, left_out = predict.library_text(PAD, "vccd=1.8,vddio=3.3,temp=25", fitted)
    assert left_out == []
    return text


def timing_groups(text):
    groups = []
    for block in text.split("timing () {")[1:]:
        head = block.split("(\"", 1)[0]
        fields = dict(line.strip().rstrip(";").split(" : ", 1) for line in head.splitlines()
                      if " : " in line)
        tables = [line.strip().split(" (")[0] for line in block.splitlines()
                  if line.strip().endswith("{")]
        groups.append((fields, tables))
    return groups


def test_released_modes_are_written_as_the_kit_writes_them(every_mode):
    found = {(f["related_pin"].strip('"'), f["timing_type"], f["timing_sense"]): tables
             for f, tables in timing_groups(every_mode)
             if "DM[2] & !DM[1] & !DM[0] & !SLOW" in f["when"]}
    assert found == {
        ("OUT", "three_state_enable_fall", "negative_unate"): ["cell_fall", "fall_transition"],
        ("OUT", "three_state_disable_rise", "positive_unate"): ["cell_rise",
                                                               "rise_transition"],
        ("OE_N", "three_state_enable_fall", "negative_unate"): ["cell_fall",
                                                               "fall_transition"],
        ("OE_N", "three_state_disable_rise", "positive_unate"): ["cell_rise",
                                                                "rise_transition"]}
    out = [f["when"] for f, _ in timing_groups(every_mode)
           if f["related_pin"] == '"OUT"']
    assert all(w.startswith('"!OE_N & ') for w in out) and len(out) == 8 + 2 * 4


def test_a_two_kind_mode_is_written_as_the_hand_written_group(every_mode):
    sdf = "DM[2]==1'b0 & DM[1]==1'b1 & DM[0]==1'b1 & SLOW==1'b0"
    expected = [
        {"related_pin": '"OUT"', "timing_type": "combinational",
         "timing_sense": "positive_unate",
         "when": '"!OE_N & !DM[2] & DM[1] & DM[0] & !SLOW"',
         "sdf_cond": f"\"OE_N==1'b0 & {sdf}\""},
        {"related_pin": '"OE_N"', "timing_type": "three_state_enable",
         "timing_sense": "negative_unate", "when": '"!DM[2] & DM[1] & DM[0] & !SLOW"',
         "sdf_cond": f'"{sdf}"'},
        {"related_pin": '"OE_N"', "timing_type": "three_state_disable",
         "timing_sense": "positive_unate", "when": '"!DM[2] & DM[1] & DM[0] & !SLOW"',
         "sdf_cond": f'"{sdf}"'}]
    found = [fields for fields, _ in timing_groups(every_mode)
             if fields["when"].endswith('!DM[2] & DM[1] & DM[0] & !SLOW"')]
    assert found == expected


def test_opensta_reads_every_mode_without_a_warning(every_mode, tmp_path):
    import shutil
    import subprocess
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    lib = tmp_path / "every_mode.lib"
    lib.write_text(every_mode)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "warning" not in (out.stdout + out.stderr).lower(), out.stdout + out.stderr


def test_only_slow_1_tables_are_keyed_on_the_slow_free_kinds():
    from upvt import windows
    description = all_modes()
    other = dict(description, slow_free=[])
    for deck in ("output", "disable"):
        fast = [windows.identity(d, deck)("dm=111,slow=0") for d in (description, other)]
        slow = [windows.identity(d, deck)("dm=111,slow=1") for d in (description, other)]
        assert fast[0] == fast[1] and "slow_free" not in fast[0]
        assert slow[0] != slow[1]
