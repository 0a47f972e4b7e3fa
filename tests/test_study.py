import pytest

from upvt import decks, pads, study

PAD = "sky130_fd_io__top_gpiov2"


def test_overrides_replace_and_add():
    base = "noinit klu method=gear reltol=1e-3 trtol=0.15"
    assert study.with_overrides(base, "trtol=3") == "noinit klu method=gear reltol=1e-3 trtol=3"
    assert study.with_overrides(base, "gmin=1e-13").endswith("trtol=0.15 gmin=1e-13")
    with pytest.raises(study.StudyError):
        study.with_overrides(base, "trtol")


def test_study_points_cover_both_ends_of_every_axis():
    description = pads.load(PAD)
    output, pvts = study.study_points(description)
    classes = {(c["name"], pads.mode_name(m)) for c, m, _ in output}
    assert len(classes) == 15 and len(pvts) == 4
    per_table = [[k for c, m, k in output if (c["name"], pads.mode_name(m)) == name]
                 for name in sorted(classes)]
    assert sorted(len(p) for p in per_table) == [8] * 5 + [16] * 10
    seen = {(pvt, t, c) for _, _, (pvt, t, c) in output if c is not None}
    assert {p[0] for p, _, _ in seen} == {1.62, 1.98}
    assert {p[1] for p, _, _ in seen} == {2.97, 3.63}
    assert {p[2] for p, _, _ in seen} == {-40.0, 125.0}
    assert {t for _, t, _ in seen} == {0.05, 1.5}
    assert {c for _, _, c in seen} == {1.0, 50.0}
    ci, none = study.study_points(description, "ci")
    assert ci == output[:1] and none == []


@pytest.mark.parametrize("order", [0, 1])
def test_compare_takes_the_largest_difference_either_way(order):
    reference = {("a", 1, "d_rise"): 1.0, ("b", 2, "d_rise"): 2.0, ("a", 1, "s_rise"): 1.0}
    trial = {("a", 1, "d_rise"): 1.0004, ("b", 2, "d_rise"): 1.9970, ("a", 1, "s_rise"): 1.0}
    if order:
        reference = dict(reversed(list(reference.items())))
    worst = study.compare(reference, trial)
    assert worst["d_rise"][0] == pytest.approx(-0.0015)
    assert worst["d_rise"][1] == ("b", 2, "d_rise")
    assert worst["s_rise"][0] == 0.0


def test_compare_refuses_unequal_points_and_a_zero():
    with pytest.raises(study.StudyError, match="different points"):
        study.compare({("a", "x"): 1.0}, {("b", "x"): 1.0})
    with pytest.raises(study.StudyError, match="zero"):
        study.compare({("a", "x"): 0.0}, {("a", "x"): 1.0})


def test_study_limit_is_a_tenth_of_a_percent():
    assert decks.STUDY_LIMIT == pytest.approx(1e-3)


@pytest.mark.parametrize("differences, verdict", [
    ((0.00099, -0.0002), "agrees"), ((-0.0002, 0.00099), "agrees"),
    ((0.00101, 0.0), "differs"), ((0.0, -0.00101), "differs"),
])
def test_a_set_agrees_only_within_the_limit(differences, verdict):
    worst = {name: (d, ("at",)) for name, d in zip(("d_rise", "s_fall"), differences)}
    assert study.judge(worst)[1] == verdict
    assert study.judge(worst)[0] == pytest.approx(max(abs(d) for d in differences))


def test_a_study_with_nothing_compared_fails():
    with pytest.raises(study.StudyError):
        study.judge({})


# COMMITTED STUDY

@pytest.fixture
def committed(tmp_path, monkeypatch):
    """A whole study's record as --release writes it, in tmp_path."""
    import json
    path = tmp_path / "options.json"
    monkeypatch.setattr(study, "summary_path", lambda pad, process: path)
    description = pads.load(PAD)
    record = [{"options": decks.OPTIONS, "cpu_s": 10.0, "largest_pct": 0.05,
               "verdict": "agrees"}]
    study.write_summary(description, record, 56)
    return path, json.loads(path.read_text())


def rewrite(path, summary, **change):
    import json
    path.write_text(json.dumps(dict(summary, **change)))


def test_the_committed_study_clears_the_decks_set(committed):
    assert study.check_summary(pads.load(PAD))["largest_pct"] == 0.05


@pytest.mark.parametrize("change, message", [
    ({"options": decks.SIGNOFF_OPTIONS + " gmin=1e-13"}, "the decks run"),
    ({"netlist_inputs": "0" * 64}, "another netlist"),
    ({"verdict": "differs"}, "does not clear"),
    ({"largest_pct": 0.1001}, "does not clear"),
    ({"limit_pct": 0.2}, "does not clear"),
])
def test_a_study_of_other_options_or_another_netlist_fails(committed, change, message):
    path, summary = committed
    rewrite(path, summary, **change)
    with pytest.raises(study.StudyError, match=message):
        study.check_summary(pads.load(PAD))


@pytest.mark.parametrize("edit", ["changed", "missing", "extra"])
def test_a_study_of_other_decks_fails(committed, edit):
    path, summary = committed
    templates = dict(summary["decks"])
    if edit == "changed":
        templates["disable"] = "0" * 64
    elif edit == "missing":
        del templates["disable"]
    else:
        templates["output_pulled"] = "0" * 64
    rewrite(path, summary, decks=templates)
    with pytest.raises(study.StudyError, match=r"other decks than the checkout's \(\w+\)"):
        study.check_summary(pads.load(PAD))


def test_the_study_names_every_deck_that_its_points_render(committed):
    path, summary = committed
    assert sorted(summary["decks"]) == ["disable", "inputcap", "output", "output_pulled",
                                        "pincap"]


def test_a_study_just_within_its_limit_passes(committed):
    path, summary = committed
    rewrite(path, summary, largest_pct=0.1)
    assert study.check_summary(pads.load(PAD))


def test_a_missing_or_garbled_study_fails(committed):
    path, summary = committed
    path.write_text('{"options": ')
    with pytest.raises(study.StudyError, match="garbled"):
        study.check_summary(pads.load(PAD))
    for field in ("verdict", "decks"):
        rewrite(path, {k: v for k, v in summary.items() if k != field})
        with pytest.raises(study.StudyError, match="garbled"):
            study.check_summary(pads.load(PAD))
    for templates in (["disable", "output"], "disable", 7):
        rewrite(path, summary, decks=templates)
        with pytest.raises(study.StudyError, match="garbled"):
            study.check_summary(pads.load(PAD))
    path.unlink()
    with pytest.raises(study.StudyError, match="no committed option study"):
        study.check_summary(pads.load(PAD))


# A STUDY OF SOME DECKS

def with_two_kind_mode():
    """The pad description with dm=011 at SLOW=0 in every arc class, which renders the
    split output deck."""
    import copy
    description = copy.deepcopy(pads.load(PAD))
    for arc_class in description["arc_class"]:
        if "dm=011,slow=0" not in arc_class["modes"]:
            arc_class["modes"].append("dm=011,slow=0")
    return description


def test_a_study_of_some_decks_takes_only_their_points():
    description = with_two_kind_mode()
    output, pvts = study.study_points(description, "all", ["output_pulled"])
    assert {pads.mode_name(m) for _, m, _ in output} == {"dm=011,slow=0"}
    assert {c["name"] for c, _, _ in output} == {"out_pad", "oe_enable"} and pvts == []
    _, pvts = study.study_points(description, "all", ["pincap", "inputcap"])
    assert len(pvts) == 4
    with pytest.raises(study.StudyError, match="nokit"):
        study.study_points(description, "all", ["nokit"])


def test_a_study_of_one_new_deck_joins_the_committed_record(committed):
    import json
    path, summary = committed
    description = with_two_kind_mode()
    other = {"options": decks.OPTIONS, "cpu_s": 4.0, "largest_pct": 0.08, "verdict": "agrees"}
    study.write_summary(description, [other], 32, ["output_pulled"])
    joined = json.loads(path.read_text())
    assert joined["largest_pct"] == 0.08 and joined["transients"] == 56 + 32
    assert joined["commands"] == ["upvt options --points all --release",
                                  "upvt options --points all --decks output_pulled --release"]
    assert study.check_summary(description)["verdict"] == "agrees"


def test_a_record_with_only_its_generator_line_joins_by_its_command(committed):
    import json
    path, summary = committed
    rewrite(path, {k: v for k, v in summary.items() if k != "commands"})
    other = {"options": decks.OPTIONS, "cpu_s": 4.0, "largest_pct": 0.02, "verdict": "agrees"}
    study.write_summary(with_two_kind_mode(), [other], 32, ["output_pulled"])
    joined = json.loads(path.read_text())
    assert joined["commands"] == ["upvt options --points all --release",
                                  "upvt options --points all --decks output_pulled --release"]
    assert joined["generator"] == ("generated by 'upvt options --points all --release' and "
                                   "'upvt options --points all --decks output_pulled --release'")


@pytest.mark.parametrize("edit, largest, message", [
    ("disable", 0.05, "other decks than the checkout's"),
    (None, 0.1001, "does not clear")])
def test_a_joined_study_keeps_every_other_deck_and_the_limit(committed, edit, largest,
                                                             message):
    path, summary = committed
    description = with_two_kind_mode()
    if edit:
        rewrite(path, summary, decks=dict(summary["decks"], **{edit: "0" * 64}))
    other = {"options": decks.OPTIONS, "cpu_s": 4.0, "largest_pct": largest,
             "verdict": "agrees" if largest <= 0.1 else "differs"}
    if edit:
        with pytest.raises(study.StudyError, match=message):
            study.write_summary(description, [other], 32, ["output_pulled"])
        return
    study.write_summary(description, [other], 32, ["output_pulled"])
    with pytest.raises(study.StudyError, match=message):
        study.check_summary(description)
