import copy
import json
import os
from pathlib import Path

import numpy as np
import pytest

from upvt import configs, extract, keys, kit, netlist, pads, reduce

CASES = Path(__file__).parent / "cases"
PAD = "sky130_fd_io__top_gpiov2"
SMALL = CASES / "reduce_small.sp"
SWAP = [{"model": "sky130_fd_pr__esd_nfet_g5v0d10v5", "below_w": 17.495,
         "replacement": "sky130_fd_pr__nfet_g5v0d10v5"}]


# CORRECTIONS

@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    description = pads.load(PAD)
    plain, changes = netlist.prepare(PAD, folder, description=description)
    match = netlist.prepare_match(PAD, folder, description=description)
    return plain.read_text(), match.read_text(), changes


def subckt_text(text, name):
    blocks = netlist.read_subcircuits(text)
    return "\n".join(blocks[name.lower()])


def test_the_matching_schematic_takes_the_match_corrections_only(prepared):
    _, match, _ = prepared
    buffer = subckt_text(match, "sky130_fd_io__gpio_ovtv2_buf_localesd")
    assert "Xggnfet6_q0_net16" in buffer and "Xggnfet1_q0_net16" in buffer
    clamp = subckt_text(match, "sky130_fd_io__signal_5_sym_hv_local_5term")
    assert "sky130_fd_pr__esd_nfet_g5v0d10v5" in clamp and "w=5.57" in clamp
    assert "sky130_fd_pr__nfet_g5v0d10v5 " not in clamp
    straps = pads.load(PAD)["correction"][-1]["sizes"]
    assert match.count("__drawn_") > len(straps) / 2


def test_the_plain_schematic_takes_the_model_swap_only(prepared):
    plain, _, changes = prepared
    clamp = subckt_text(plain, "sky130_fd_io__signal_5_sym_hv_local_5term")
    assert "sky130_fd_pr__nfet_g5v0d10v5" in clamp and "w=5.4 " in clamp
    assert "_net16" not in subckt_text(plain, "sky130_fd_io__gpio_ovtv2_buf_localesd")
    assert "__drawn_" not in plain
    assert [(name, instance) for name, instance, _ in changes] == \
        [("sky130_fd_io__signal_5_sym_hv_local_5term", "XI1")]


def test_a_strap_size_reaches_its_own_path_alone(prepared):
    _, match, _ = prepared
    sizes = pads.load(PAD)["correction"][-1]["sizes"]
    path = "Xopath_q0/Xodrvr_q0/Xodrvr_q0/Xres_q0/XI28/RI1"
    assert sizes[path] == 1.32
    blocks = netlist.read_subcircuits(match)
    parent = PAD.lower()
    for instance in path.split("/")[:-1]:
        line = next(l for l in blocks[parent] if l.split()[0] == instance)
        parent = netlist.instance_master(line)
        assert "__drawn_" in parent
    line = next(l for l in blocks[parent] if l.split()[0] == "RI1")
    assert "W=1.32" in line


def with_correction(item):
    description = copy.deepcopy(pads.load(PAD))
    description["correction"] = [item]
    return description


@pytest.mark.parametrize("item, message", [
    ({"name": "x", "takes": "match", "kind": "net", "evidence": "e",
      "subckt": "sky130_fd_io__gpio_ovtv2_buf_localesd", "instances": ["Xnokit"],
      "port": "net16"}, "instance Xnokit"),
    ({"name": "x", "takes": "match", "kind": "size", "evidence": "e",
      "subckt": "nokit_cell", "instances": ["XI1"], "w": 1.0}, "subcircuit nokit_cell"),
    ({"name": "x", "takes": "match", "kind": "drawn", "evidence": "e",
      "sizes": {"Xopath_q0/Xnokit/RI1": 0.3}}, "instance Xnokit"),
    ({"name": "x", "takes": "match", "kind": "net", "evidence": "e",
      "subckt": "sky130_fd_io__gpio_ovtv2_buf_localesd", "instances": ["Xggnfet6_q0"],
      "port": "nokit"}, "no port nokit"),
])
def test_a_correction_naming_what_the_netlist_lacks_fails(tmp_path, item, message):
    with pytest.raises(kit.KitError, match=message):
        netlist.prepare_match(PAD, tmp_path, description=with_correction(item))


@pytest.mark.parametrize("change, message", [
    ({"kind": "rename"}, "kind 'rename'"),
    ({"takes": "both"}, "takes 'both'"),
    ({"evidence": None}, "lacks evidence"),
])
def test_a_garbled_correction_fails(tmp_path, change, message):
    item = {"name": "x", "takes": "match", "kind": "size", "evidence": "e",
            "subckt": "sky130_fd_io__signal_5_sym_hv_local_5term", "instances": ["XI1"],
            "w": 5.57}
    item.update(change)
    item = {k: v for k, v in item.items() if v is not None}
    with pytest.raises(kit.KitError, match=message):
        netlist.prepare_match(PAD, tmp_path, description=with_correction(item))


# REDUCTION

def small():
    return reduce.read(SMALL.read_text())


def junction_per_node(circuit):
    """m-weighted drain and source area and perimeter at every node, per model and W."""
    totals = {}
    for device in circuit.devices:
        if not device.is_mos():
            continue
        d, _, s, _ = device.nodes
        for node, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            key = (node, device.model, device.params["w"])
            a, p = totals.get(key, (0.0, 0.0))
            totals[key] = (a + device.m * device.params[area],
                           p + device.m * device.params[perimeter])
    return totals


def laplacian(capacitors, nodes):
    index = {n: k for k, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (a, b), value in capacitors.items():
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return matrix


def test_counts_before_and_after():
    circuit, before, after, swapped = reduce.reduce(SMALL.read_text(), SWAP)
    assert (before["transistors"], before["instances"], before["capacitors"]) == (5, 5, 9)
    assert (after["transistors"], after["instances"], after["merged"]) == (5, 4, 1)
    assert after["eliminated"] == 2
    assert after["capacitors"] == 4
    assert swapped == ["X4"]
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]


def test_transistors_merge_across_a_swapped_drain_and_keep_their_junctions():
    circuit = small()
    before = junction_per_node(circuit)
    reduce.merge_transistors(circuit)
    merged = [d for d in circuit.devices if d.is_mos() and d.m > 1]
    assert len(merged) == 1 and merged[0].params["w"] == 1.0
    after = junction_per_node(circuit)
    assert after.keys() == before.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-12)


def test_transistors_of_other_widths_stay_apart():
    circuit = reduce.merge_transistors(small())
    widths = sorted(d.params["w"] for d in circuit.devices if d.model.endswith("nfet_01v8"))
    assert widths == [0.5, 0.65]


def test_capacitors_sum_per_node_pair_and_drop_self_and_zero():
    circuit = reduce.drop_capacitors(small())
    assert circuit.capacitors[("A", "Y")] == pytest.approx(0.75e-15)
    assert ("Y", "Y") not in circuit.capacitors and ("A", "VSS") not in circuit.capacitors
    assert circuit.capacitors[("VSS", "n1")] == pytest.approx(0.3e-12)


def test_elimination_keeps_the_capacitance_seen_from_every_other_node():
    circuit = reduce.drop_capacitors(small())
    floating = reduce.capacitor_only_nodes(circuit)
    assert floating == ["m1", "m2"]
    nodes = sorted({n for pair in circuit.capacitors for n in pair})
    full = laplacian(circuit.capacitors, nodes)
    kept = [k for k, n in enumerate(nodes) if n not in floating]
    gone = [k for k, n in enumerate(nodes) if n in floating]
    inner = full[np.ix_(gone, gone)]
    # m2 hangs on m1 alone, so the inner block is singular; its charge-free part is m1's.
    schur = full[np.ix_(kept, kept)] - full[np.ix_(kept, gone)] @ np.linalg.pinv(inner) @ \
        full[np.ix_(gone, kept)]
    reduce.eliminate(circuit)
    assert set(reduce.capacitor_only_nodes(circuit)) == set()
    reduced = laplacian(circuit.capacitors, [nodes[k] for k in kept])
    assert reduced == pytest.approx(schur, abs=1e-24)
    assert circuit.capacitors[("VSS", "Y")] == pytest.approx(0.5e-15)
    assert circuit.capacitors[("A", "Y")] == pytest.approx(1.25e-15)


def test_the_model_swap_takes_only_devices_below_the_bin():
    circuit = small()
    circuit.devices[4].params["w"] = 20.0
    assert reduce.swap_models(circuit, SWAP) == []
    circuit.devices[4].params["w"] = 5.57
    assert reduce.swap_models(circuit, SWAP) == ["X4"]
    assert circuit.devices[4].model == "sky130_fd_pr__nfet_g5v0d10v5"


def test_the_canonical_text_ignores_element_order():
    lines = reduce.logical_lines(SMALL.read_text())
    shuffled = lines[:1] + list(reversed(lines[1:-1])) + lines[-1:]
    one = reduce.reduce(SMALL.read_text(), SWAP)[0]
    two = reduce.reduce("\n".join(shuffled), SWAP)[0]
    assert reduce.canonical(one) == reduce.canonical(two)


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nL1 A 0 1n\n.ends\n", "unknown element"),
    (".subckt cell A\nC1 A 0 1.2.3f\n.ends\n", "unreadable number"),
    (".subckt cell A\nC1 A 0 1f\n", "cut off"),
    ("C1 A 0 1f\n", "outside the subcircuit"),
    (".subckt cell A\nC1 A 0 -1f\n.ends\n", "negative"),
    (".subckt a A\n.ends\n.subckt b B\n.ends\n", "more than one"),
    ("", "no .subckt"),
])
def test_a_garbled_or_truncated_netlist_fails(text, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.read(text)


def test_a_netlist_cut_inside_its_devices_fails():
    text = SMALL.read_text()
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(text[: text.index("C4")], SWAP)


@pytest.mark.parametrize("text, value", [("10m", 0.01), ("0.17722p", 0.17722e-12),
                                         ("1meg", 1e6), ("2.5", 2.5), ("3e-15", 3e-15)])
def test_numbers_take_spice_suffixes(text, value):
    assert reduce.number(text) == pytest.approx(value)


# INPUTS KEY AND NETLIST OF RECORD

def extracted_description():
    return dict(copy.deepcopy(pads.load(PAD)), netlist="extracted")


def plain_description():
    return dict(copy.deepcopy(pads.load(PAD)), netlist="plain")


def test_the_inputs_key_follows_what_the_netlist_is_made_from():
    plain = plain_description()
    extracted = extracted_description()
    assert keys.inputs_key(plain) != keys.inputs_key(extracted)
    moved = copy.deepcopy(extracted)
    moved["correction"][1]["w"] = 5.6
    assert keys.inputs_key(moved) != keys.inputs_key(extracted)
    swap = copy.deepcopy(plain)
    swap["correction"][2]["below_w"] = 18.0
    assert keys.inputs_key(swap) != keys.inputs_key(plain)


def test_the_inputs_key_holds_the_layout_closure():
    fields = keys.inputs(extracted_description())
    names = list(fields["layout"])
    assert f"libs.ref/sky130_fd_io/mag/{PAD}.mag" in names
    assert len(names) > 50
    assert fields["reducer"] == reduce.VERSION


def test_a_missing_layout_cell_fails(tmp_path):
    (tmp_path / "top.mag").write_text("magic\nuse nokit_cell nokit_cell_0\n")
    with pytest.raises(extract.ExtractError, match="nokit_cell"):
        keys.mag_closure("top", str(tmp_path))


def test_an_unknown_netlist_kind_fails():
    with pytest.raises(pads.PadError, match="nokit"):
        keys.inputs(dict(pads.load(PAD), netlist="nokit"))


def recorded(tmp_path, description):
    """A reduced netlist and its record as upvt extract leaves them."""
    circuit = reduce.reduce(SMALL.read_text(), SWAP)[0]
    path = reduce.write(circuit, extract.extracted_path(PAD, tmp_path), ["test"])
    record = {"inputs": keys.inputs_key(description), "netlist": netlist.body_hash(path)}
    extract.record_path(PAD, tmp_path).write_text(json.dumps(record))
    return path


def test_the_netlist_of_record_is_the_extraction_that_the_checkout_asks_for(tmp_path):
    description = extracted_description()
    with pytest.raises(extract.ExtractError, match="run upvt extract"):
        extract.of_record(PAD, tmp_path, description)
    path = recorded(tmp_path, description)
    assert extract.of_record(PAD, tmp_path, description) == path
    moved = copy.deepcopy(description)
    moved["correction"][1]["w"] = 5.6
    with pytest.raises(extract.ExtractError, match="other inputs"):
        extract.of_record(PAD, tmp_path, moved)
    path.write_text(path.read_text().replace("C0 ", "C00 "))
    with pytest.raises(extract.ExtractError, match="edited"):
        extract.of_record(PAD, tmp_path, description)


def test_sample_runs_the_extraction_when_the_netlist_is_missing(tmp_path, monkeypatch,
                                                                capsys):
    from upvt import sample
    description = extracted_description()
    ran = []

    def extraction(pad, build):
        ran.append(pad)
        return recorded(build, description), {}

    monkeypatch.setattr(extract, "extract", extraction)
    path = sample.netlist_of_record(PAD, tmp_path, description)
    assert ran == [PAD] and path == extract.extracted_path(PAD, tmp_path)
    assert "running upvt extract" in capsys.readouterr().out
    assert sample.netlist_of_record(PAD, tmp_path, description) == path
    assert ran == [PAD]


def test_the_plain_netlist_of_record_is_the_prepared_schematic(tmp_path):
    path = extract.of_record(PAD, tmp_path, plain_description())
    assert path == tmp_path / "netlist" / f"{PAD}.sp"


# SIGN-OFF'S EXTRACTION

def fake_signoff(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "signoff").write_text("#!/bin/sh\n" + script)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "gpiov2.toml").write_text("")
    monkeypatch.setattr(extract.paths, "project_root", lambda: root)
    return root


@pytest.mark.parametrize("script, message", [
    ("echo 'FAIL  the layout does not match the schematic'; exit 1", "exit 1, no match"),
    ("exit 0", "exit 0, no match"),
    ("echo 'wrote build/extracted/other.spice'; exit 0", "wrote build/extracted/other"),
])
def test_a_failed_or_unclear_extraction_fails(tmp_path, monkeypatch, script, message):
    description = pads.load(PAD)
    fake_signoff(tmp_path, monkeypatch, script)
    with pytest.raises(extract.ExtractError, match=message):
        extract.run_signoff(description, PAD, "build")


def test_the_old_output_goes_before_each_run(tmp_path, monkeypatch):
    description = pads.load(PAD)
    root = fake_signoff(tmp_path, monkeypatch,
                        f"echo 'wrote build/extracted/{PAD}.spice'; exit 0")
    old = root / "build" / "extracted" / f"{PAD}.spice"
    old.parent.mkdir(parents=True)
    old.write_text("* left by a failed match\n")
    with pytest.raises(extract.ExtractError, match=f"wrote build/extracted/{PAD}"):
        extract.run_signoff(description, PAD, "build")
    assert not old.exists()


def test_ports_come_from_the_subcircuit_line():
    text = ".subckt pad A B\n+ C\nX1 A B C n m\n.ends\n"
    assert extract.ports_of(text, "pad") == ["A", "B", "C"]
    with pytest.raises(extract.ExtractError, match="no .subckt"):
        extract.ports_of(text, "nokit")


FIXTURES = Path(__file__).parent / "fixtures"


def test_every_floating_tie_of_signoffs_extraction_goes_with_its_node():
    text = (FIXTURES / "extracted_floating.spice").read_text()
    ties = sum(1 for line in text.splitlines() if line.startswith("Rfloat"))
    circuit, before, after, _ = reduce.reduce(text, [])
    assert ties == 150
    assert after["eliminated"] == ties and after["ties_dropped"] == ties
    assert not any(reduce.is_tie(d) for d in circuit.devices)
    assert reduce.capacitor_only_nodes(circuit) == []


@pytest.mark.parametrize("line, floating", [
    ("R9 m3 0 1e15", ["m3"]),
    ("R9 m3 0 1e11", []),
    ("R9 m3 A 1e15", []),
])
def test_only_a_high_value_tie_to_ground_marks_a_floating_node(line, floating):
    text = f".subckt cell A\nC1 A m3 1f\nC2 m3 0 1f\n{line}\n.ends\n"
    assert reduce.capacitor_only_nodes(reduce.read(text)) == floating


def test_a_tiny_pair_from_elimination_keeps_its_digits():
    text = ".subckt cell A B C\nC1 m A 50f\nC2 m B 0.01f\nC3 m C 0.002f\n.ends\n"
    circuit = reduce.eliminate(reduce.read(text))
    assert circuit.capacitors[("B", "C")] == pytest.approx(0.01e-15 * 0.002e-15 / 50.012e-15)
    assert "C2 B C 3.99904e-22" in reduce.canonical(circuit)


@pytest.mark.parametrize("drop, message", [("netlist", "no netlist"),
                                           ("parasitics", "lacks parasitics")])
def test_the_signoff_configuration_names_the_netlist_beside_the_layout(monkeypatch, drop,
                                                                       message):
    path, config = configs.signoff_config(pads.load(PAD))
    library = {k: v for k, v in config["library"].items() if k != drop}
    monkeypatch.setattr(configs, "signoff_config",
                        lambda description: (path, dict(config, library=library)))
    with pytest.raises(extract.ExtractError, match=message):
        configs.settings(pads.load(PAD))


# OPERATING POINT

STUB = CASES / "stub_gpiov2.sp"


def test_the_operating_point_check_passes_a_netlist_with_a_dc_solution(tmp_path):
    modes, failures = extract.operating_points(pads.load(PAD), STUB, tmp_path / "runs")
    assert modes == ["dm=011,slow=0", "dm=110,slow=0", "dm=110,slow=1", "dm=111,slow=0",
                     "dm=111,slow=1"]
    assert failures == []


def test_the_operating_point_check_fails_a_node_held_only_by_capacitors(tmp_path):
    floating = tmp_path / "floating_gpiov2.sp"
    floating.write_text(STUB.read_text().replace(
        ".ENDS", "Cfloat_top VDDIO float 1p\nCfloat_bottom float 0 1p\n.ENDS", 1))
    modes, failures = extract.operating_points(pads.load(PAD), floating, tmp_path / "runs")
    assert len(failures) == len(modes) == 5
    assert all("operating point needed a fallback" in f for f in failures)


def test_the_inputs_key_ignores_the_words_of_a_correction():
    description = extracted_description()
    reworded = copy.deepcopy(description)
    reworded["correction"][0]["evidence"] = "said another way"
    reworded["correction"][0]["name"] = "stub"
    assert keys.inputs_key(reworded) == keys.inputs_key(description)
