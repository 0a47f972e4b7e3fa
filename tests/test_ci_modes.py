import copy
import itertools
import re

import pytest

from upvt import check, configs, decide, extract, model as model_mod, pads, paths, proof

PAD = "sky130_fd_io__top_gpiov2"
HELD = ["dm=011,slow=0", "dm=110,slow=0", "dm=111,slow=0", "dm=111,slow=1"]


def committed_modes():
    model = model_mod.load_release(PAD, pads.load(PAD))
    return model_mod.held_modes(model_mod.held_tables(model))


def described(ci_modes):
    description = copy.deepcopy(pads.load(PAD))
    description["ci_modes"] = ci_modes
    return description


# TRANSIENT KINDS

def test_slow_sets_a_driven_mode_apart_and_not_a_pulled_one():
    description = decide.every_mode(pads.load(PAD))
    out_pad = next(c for c in description["arc_class"] if c["name"] == "out_pad")
    kind = lambda text: pads.transient_kind(description, out_pad, text)
    assert kind("dm=111,slow=0") == kind("dm=111,slow=1")
    assert kind("dm=110,slow=0") != kind("dm=110,slow=1")
    assert kind("dm=010,slow=0") != kind("dm=110,slow=0")


# THE PAD'S CI MODES

def test_the_pad_description_runs_one_mode_of_each_kind_of_transient_in_ci():
    assert pads.ci_modes(pads.load(PAD), committed_modes()) == ["dm=110,slow=0",
                                                                 "dm=111,slow=0",
                                                                 "dm=011,slow=0"]


def test_ci_modes_cover_the_modes_held_and_not_every_described_mode():
    description = pads.load(PAD)
    assert pads.ci_modes(description, HELD) == ["dm=110,slow=0", "dm=111,slow=0",
                                                "dm=011,slow=0"]
    with pytest.raises(pads.PadError, match=re.escape("dm=110,slow=1")):
        pads.ci_modes(description)


@pytest.mark.parametrize("ci_modes, message", [
    (None, "no ci_modes"),
    ([], "no ci_modes"),
    ("dm=110,slow=0", "no ci_modes"),
    (["dm=110,slow=0", "dm=110,slow=0", "dm=111,slow=0"], "twice"),
    (["dm=110,slow=0", "dm=111,slow=0", "dm=010,slow=0"], "no arc class describes"),
    (["dm=110,slow=0", "dm=11x"], "three-bit"),
])
def test_a_missing_or_garbled_ci_list_fails(ci_modes, message):
    with pytest.raises(pads.PadError, match=message):
        pads.ci_modes(described(ci_modes))


@pytest.mark.parametrize("ci_modes, left", [
    (["dm=110,slow=0", "dm=011,slow=0"], "dm=111,slow=0"),
    (["dm=111,slow=1", "dm=011,slow=0"], "dm=110,slow=0"),
    (["dm=110,slow=0", "dm=111,slow=0"], "dm=011,slow=0"),
])
def test_a_ci_list_that_leaves_out_a_kind_of_transient_fails(ci_modes, left):
    with pytest.raises(pads.PadError, match=re.escape(left)):
        pads.ci_modes(described(ci_modes))


def test_one_pulled_mode_stands_for_both_slow_levels():
    assert pads.ci_modes(described(["dm=111,slow=1", "dm=110,slow=0", "dm=011,slow=0"]),
                         HELD) == ["dm=111,slow=1", "dm=110,slow=0", "dm=011,slow=0"]


def test_a_driven_slow_1_mode_needs_its_own_ci_mode():
    description = described(["dm=110,slow=0", "dm=111,slow=0", "dm=011,slow=0"])
    assert all("dm=110,slow=1" in c["modes"] for c in description["arc_class"])
    with pytest.raises(pads.PadError, match=re.escape("dm=110,slow=1")):
        pads.ci_modes(description)
    description["ci_modes"].append("dm=110,slow=1")
    assert len(pads.ci_modes(description)) == 4


# PROOF AND CHECK OVER THE CI MODES

def test_the_proof_takes_only_the_tables_of_the_modes_given():
    lines = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.63], "temp": [-40.0, 125.0]}
    model = {"grids": {m: lines for m in HELD},
             "tables": [{"arc": arc, "mode": mode, "transition_ns": [0.05, 1.5],
                         "load_pf": [1.0, 50.0]}
                        for arc in ("out_pad", "oe_disable")
                        for mode in ("dm=110,slow=0", "dm=111,slow=0", "dm=111,slow=1")]}
    every = proof.proof_entries(model, 1)
    some = proof.proof_entries(model, 1, ["dm=111,slow=1"])
    assert len(every) == 6
    assert [(arc, mode) for arc, mode, *_ in some] == [("out_pad", "dm=111,slow=1"),
                                                       ("oe_disable", "dm=111,slow=1")]


def test_the_proof_of_a_mode_the_model_lacks_fails():
    model = {"grids": {"dm=110,slow=0": {"vccd": [1.62], "vddio": [2.97], "temp": [-40.0]}},
             "tables": [{"arc": "out_pad", "mode": "dm=110,slow=0", "transition_ns": [0.05],
                         "load_pf": [1.0]}]}
    with pytest.raises(proof.ProofError, match="dm=111,slow=0"):
        proof.proof_entries(model, 1, ["dm=110,slow=0", "dm=111,slow=0"])


def test_proof_and_check_take_all_or_ci_and_nothing_else(capsys):
    description = pads.load(PAD)
    assert pads.selected_modes(description, "all") is None
    assert pads.selected_modes(description, "ci", HELD) == pads.ci_modes(description, HELD)
    with pytest.raises(pads.PadError, match="'some'"):
        pads.selected_modes(description, "some")
    assert proof.main(PAD, which="some") == 1
    assert "'some'" in capsys.readouterr().err
    assert check.main(PAD, 1, 2000, None, which="some") == 2
    assert "'some'" in capsys.readouterr().err


def test_a_release_check_of_the_ci_modes_alone_fails(capsys, tmp_path):
    assert check.main(PAD, 16, 2000, None, build=str(tmp_path), release=True,
                      which="ci") == 2
    assert "--modes all" in capsys.readouterr().err


# SIGN-OFF CONFIGURATIONS

def holds(legal, dm, slow):
    """A legal expression of sign-off's configuration evaluated at one DM code and SLOW."""
    text = legal
    for bit in (2, 1, 0):
        text = text.replace(f"DM[{bit}]", dm[2 - bit])
    text = text.replace("SLOW", slow)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if re.search(r"[^01 ()a-z]", text) or set(re.findall(r"[a-z]+", text)) - {"not", "and",
                                                                              "or"}:
        raise ValueError(f"legal {legal!r} names more than DM and SLOW")
    return bool(eval(text.replace("1", "True").replace("0", "False")))


def legal_modes(name):
    config = configs.read_config(paths.project_root() / "signoff" / name)
    legal = config["library"]["legal"]
    return {f"dm={''.join(dm)},slow={slow}"
            for dm in itertools.product("01", repeat=3) for slow in "01"
            if holds(legal, "".join(dm), slow)}


def test_a_legal_naming_another_pin_fails():
    with pytest.raises(ValueError, match="more than DM"):
        holds("DM[2] & !OE_N", "110", "0")


@pytest.mark.parametrize("dm, slow, expected", [("110", "0", True), ("110", "1", False),
                                                ("111", "1", True), ("011", "1", False)])
def test_the_legal_evaluator_on_both_slow_levels(dm, slow, expected):
    assert holds("DM[2] & DM[1] & (DM[0] | !SLOW)", dm, slow) is expected


def written_modes():
    """The committed modes that the library writes: those signoff/pending does not leave
    out on the kit median."""
    from upvt import pending
    left_out = {key.split(":", 2)[2] for key in pending.mode_rows()}
    return set(committed_modes()) - left_out


def test_the_release_sign_off_holds_every_written_mode_legal_and_no_other():
    assert legal_modes("gpiov2.toml") == written_modes()


def test_ci_sign_off_holds_the_written_ci_modes_legal_and_no_other():
    assert legal_modes("gpiov2.ci.toml") == \
        set(pads.ci_modes(pads.load(PAD), committed_modes())) & written_modes()


def test_both_configurations_share_their_library_and_faults():
    release = configs.read_config(paths.project_root() / "signoff" / "gpiov2.toml")
    ci = configs.read_config(paths.project_root() / "signoff" / "gpiov2.ci.toml")
    assert {k: v for k, v in release["library"].items() if k != "legal"} == \
        {k: v for k, v in ci["library"].items() if k != "legal"}
    assert release["fault"] == ci["fault"] and release["corner"] == ci["corner"]
    assert all("--modes ci" in fault["command"] for fault in ci["fault"])


# INCLUDED CONFIGURATIONS

def write(root, name, text):
    path = root / "signoff" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_an_included_configuration_adds_up(tmp_path, monkeypatch):
    monkeypatch.setattr(extract.paths, "project_root", lambda: tmp_path)
    write(tmp_path, "base.toml", 'include = "signoff/limits.toml"\n[library]\ncells = ["a"]\n'
          '[[fault]]\nname = "one"\n')
    write(tmp_path, "limits.toml", 'kind = "models"\n')
    top = write(tmp_path, "top.toml", 'include = "signoff/base.toml"\n[library]\nlegal = "A"\n'
                '[[fault]]\nname = "two"\n')
    config = configs.read_config(top)
    assert config["kind"] == "models"
    assert config["library"] == {"cells": ["a"], "legal": "A"}
    assert [f["name"] for f in config["fault"]] == ["one", "two"]


@pytest.mark.parametrize("base, message", [
    ('[library]\nlegal = "B"\n', "library.legal"),
    ('name = "other"\n', "sets name"),
    ('include = "signoff/top.toml"\n', "includes itself"),
    (None, "no sign-off configuration"),
])
def test_an_include_that_sets_a_key_again_or_is_missing_fails(tmp_path, monkeypatch, base,
                                                              message):
    monkeypatch.setattr(extract.paths, "project_root", lambda: tmp_path)
    if base is not None:
        write(tmp_path, "base.toml", base)
    top = write(tmp_path, "top.toml", 'include = "signoff/base.toml"\nname = "x"\n'
                '[library]\nlegal = "A"\n')
    with pytest.raises(extract.ExtractError, match=message):
        configs.read_config(top)


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\n")
    with pytest.raises(extract.ExtractError, match="garbled"):
        configs.read_config(path)
