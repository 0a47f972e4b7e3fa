import copy
import math
import os
import random
import stat
import tomllib
from pathlib import Path

import pytest

from upvt import decks, keys, kit, netlist, ngspice, pads, sample, windows

CASES = Path(__file__).parent / "cases"
PAD = "sky130_fd_io__top_gpiov2"
STUB = CASES / "stub_gpiov2.sp"
WINDOW = {"deck": "output", "stub": True}


def points(description):
    arc_class = description["arc_class"][0]
    mode = pads.parse_mode(arc_class["modes"][0])
    good = sample.table_point(description, arc_class, mode, (1.8, 3.3, 25.0), 0.05, 1.0)
    failed_op = dict(good, vddio=-1e4)
    rejected_tran = dict(good, cload=2e-12, tstop=-1e-9)
    return [good, failed_op, rejected_tran]


# FAILED POINTS

def test_failed_operating_point_and_rejected_tran_fail(tmp_path):
    description = pads.load(PAD)
    batch = points(description)
    cache = ngspice.Cache(tmp_path / "cache")
    records = ngspice.run_points("output", description, batch, STUB, 1, tmp_path / "runs",
                                 cache, WINDOW)
    assert records[0]["status"] == "ok", records[0].get("message")
    assert records[0]["measures"]["d_rise"] > 0
    assert records[1]["status"] == "failed"
    assert records[2]["status"] == "failed"
    cached = list((tmp_path / "cache").rglob("*.json"))
    assert len(cached) == 1

    again = ngspice.run_points("output", description, batch, STUB, 1, tmp_path / "runs", cache,
                               WINDOW)
    assert again[0].get("cached") is True
    assert again[1]["status"] == "failed" and not again[1].get("cached")


def test_step_limit_fails_a_point_and_the_chunk_goes_on(tmp_path):
    description = pads.load(PAD)
    good = points(description)[0]
    stalled = dict(good, cload=3e-12, steps=30)
    records = ngspice.run_points("output", description, [stalled, good], STUB, 1,
                                 tmp_path / "runs", ngspice.Cache(tmp_path / "cache"), WINDOW)
    assert records[0]["status"] == "failed"
    assert "step limit reached: 30 accepted time points" in records[0]["message"]
    assert 0 < records[0]["measures"]["reached"] < good["tstop"]
    assert records[1]["status"] == "ok", records[1].get("message")
    assert records[0]["run"] == records[1]["run"]
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 1


FAKE = """#!/bin/sh
# Stands in for ngspice: the first call dies inside its second point, later calls run.
count=$(cat "{counter}" 2>/dev/null || echo 0)
echo $((count + 1)) > "{counter}"
total=$(grep -c '^let p_id\\[' deck.sp)
good() {{
  echo "begin $1"
  for name in d_rise d_fall s_rise s_fall e_rise e_fall es_rise es_fall; do
    echo "$1 $name = 2e-09"
  done
  echo "$1 settle_high = 0.999"; echo "$1 settle_low = 0.001"
  echo "$1 settle_enabled_high = 0.999"; echo "$1 settle_enabled_low = 0.001"
  echo "$1 float_low = 0.01"; echo "$1 float_high = 0.99"
  echo "$1 status = ok"; echo "end $1"
}}
if [ "$count" = 0 ]; then
  good 0
  echo "begin 1"
  printf ' Reference value :  3.25000e-09\\r'
  exit 139
fi
i=0
while [ $i -lt $total ]; do good $i; i=$((i + 1)); done
"""


def fake_ngspice(script, tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(script.format(counter=tmp_path / "calls"))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_a_crashed_process_fails_its_point_and_the_rest_run_afresh(tmp_path, monkeypatch):
    fake_ngspice(FAKE, tmp_path, monkeypatch)
    description = pads.load(PAD)
    good = points(description)[0]
    batch = [dict(good, cload=c * 1e-12) for c in (1, 2, 3, 4)]
    records = ngspice.run_points("output", description, batch, STUB, 1, tmp_path / "runs",
                                 None, WINDOW)
    assert [r["status"] for r in records] == ["ok", "failed", "ok", "ok"]
    assert "no end line (ngspice exit 139), last time reached 3.25000e-09" in \
        records[1]["message"]
    assert records[2]["run"] == records[3]["run"] != records[0]["run"]
    assert (tmp_path / "calls").read_text().strip() == "2"


# OPERATING POINT

def test_a_node_held_only_by_capacitors_fails_every_point_it_reaches(tmp_path):
    # ngspice finds no DC level for the node, its gmin and source stepping fail, and the
    # decks leave out the transient op. A later point of the same process would start from
    # what the stepping left and pass, so each runs again in a fresh process and fails.
    floating = tmp_path / "floating_gpiov2.sp"
    floating.write_text(STUB.read_text().replace(
        ".ENDS", "Cfloat_top VDDIO float 1p\nCfloat_bottom float 0 1p\n.ENDS", 1))
    description = pads.load(PAD)
    good = points(description)[0]
    batch = [dict(good, cload=c * 1e-12) for c in (1, 2, 3)]
    records = ngspice.run_points("output", description, batch, floating, 1,
                                 tmp_path / "runs", None, WINDOW)
    assert [r["status"] for r in records] == ["failed"] * 3
    for record in records:
        assert "operating point needed a fallback" in record["message"]
        assert "stepping failed" in record["message"]
        assert "Transient op" not in record["message"]
    assert len({r["run"] for r in records}) == 3


# CHUNKS

def costed(steps):
    return {"tstop": steps * 20e-12, "tmax": 20e-12}


def chunk_costs(chunks):
    return [ngspice.LOAD_STEPS + sum(ngspice.point_steps(p) for _, p in chunk)
            for chunk in chunks]


def point_costs(chunks):
    return [sorted((round(ngspice.point_steps(p)) for _, p in chunk), reverse=True)
            for chunk in chunks]


# Steps of nominal output points, from 189 for a fast edge to 3738 for a pulled one.
UNEQUAL = [189, 551, 3738, 240, 551, 1200, 300, 2400, 189, 640, 900, 3738, 250, 420]


def test_chunks_take_the_same_costs_in_either_order_of_the_points():
    jobs = [(k, costed(s)) for k, s in enumerate(UNEQUAL)]
    forward = ngspice.split(jobs, 4)
    backward = ngspice.split(jobs[::-1], 4)
    assert point_costs(forward) == point_costs(backward)
    assert len(forward) == 4
    totals = chunk_costs(forward)
    assert totals == sorted(totals, reverse=True)
    assert max(totals) <= min(totals) + max(UNEQUAL)
    for chunk in forward:
        assert [k for k, _ in chunk] == sorted(k for k, _ in chunk)
    assert sorted(k for chunk in forward for k, _ in chunk) == list(range(len(UNEQUAL)))


@pytest.mark.parametrize("seed, count, workers", [(1, 250, 5), (2, 40, 1), (3, 33, 2),
                                                  (4, 7, 8), (5, 100, 3)])
def test_chunks_stay_within_their_size_and_one_point_of_each_other(seed, count, workers):
    rng = random.Random(seed)
    steps = [rng.choice([189, 551, 3738]) * rng.uniform(0.5, 2.0) for _ in range(count)]
    # The longest come last, as the pulled edges of a sample do.
    jobs = [(k, costed(s)) for k, s in enumerate(sorted(steps))]
    parts = ngspice.chunk_count(count, workers)
    chunks = ngspice.split(jobs, parts)
    assert len(chunks) == min(parts, count)
    assert all(0 < len(chunk) <= ngspice.CHUNK_POINTS for chunk in chunks)
    totals = chunk_costs(chunks)
    assert totals == sorted(totals, reverse=True)
    assert max(totals) <= min(totals) + max(steps) + 1e-6


@pytest.mark.parametrize("count, workers, parts", [(128, 8, 8), (129, 8, 16), (140, 8, 16),
                                                   (7, 8, 8), (33, 1, 3), (0, 4, 0),
                                                   (17, 2, 2), (33, 2, 4)])
def test_chunks_come_in_whole_waves_of_the_workers(count, workers, parts):
    assert ngspice.chunk_count(count, workers) == parts


def test_one_long_point_does_not_push_a_chunk_past_its_size():
    jobs = [(0, costed(1e6))] + [(k, costed(100)) for k in range(1, 41)]
    chunks = ngspice.split(jobs, 3)
    assert [len(chunk) for chunk in chunks] == [9, 16, 16]
    assert chunks[0][0] == jobs[0]


@pytest.mark.parametrize("garbled", [{"tmax": 2e-11}, {"tstop": 1e-8},
                                     {"tstop": 1e-8, "tmax": 0},
                                     {"tstop": "1e-8x", "tmax": 2e-11},
                                     {"tstop": None, "tmax": 2e-11}])
def test_a_point_without_a_window_cannot_be_costed(tmp_path, garbled):
    description = pads.load(PAD)
    point = {k: v for k, v in points(description)[0].items() if k not in ("tstop", "tmax")}
    with pytest.raises(ngspice.RunError, match="no window"):
        ngspice.run_points("output", description, [dict(point, **garbled)], STUB, 1,
                           tmp_path / "runs", None, WINDOW)
    assert not (tmp_path / "runs").exists()


ECHO_LOAD = """#!/bin/sh
# Stands in for ngspice: every point runs and reports its own load as d_rise.
sed -n 's/^let p_cload\\[\\([0-9]*\\)\\] = \\(.*\\)$/\\1 \\2/p' deck.sp |
while read id load; do
  echo "begin $id"; echo "$id d_rise = $load"
  for name in d_fall s_rise s_fall e_rise e_fall es_rise es_fall; do
    echo "$id $name = 2e-09"
  done
  echo "$id settle_high = 0.999"; echo "$id settle_low = 0.001"
  echo "$id settle_enabled_high = 0.999"; echo "$id settle_enabled_low = 0.001"
  echo "$id float_low = 0.01"; echo "$id float_high = 0.99"
  echo "$id status = ok"; echo "end $id"
done
"""


def test_balanced_chunks_keep_each_record_with_its_point(tmp_path, monkeypatch):
    fake_ngspice(ECHO_LOAD, tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "CHUNK_POINTS", 2)
    description = pads.load(PAD)
    good = points(description)[0]
    batch = [dict(good, cload=n * 1e-12, tstop=good["tstop"] * scale)
             for n, scale in enumerate((1, 8, 2, 7, 3, 6), 1)]
    cache = ngspice.Cache(tmp_path / "cache")
    records = ngspice.run_points("output", description, batch, STUB, 2, tmp_path / "runs",
                                 cache, WINDOW)
    assert [r["measures"]["d_rise"] for r in records] == \
        pytest.approx([p["cload"] for p in batch])
    assert [r["point"] for r in records] == batch
    # Six points of at most two a chunk need three chunks, and two workers take four.
    assert len({r["run"] for r in records}) == 4
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 6


def test_one_point_makes_one_chunk_and_none_makes_none(tmp_path):
    jobs = [(0, costed(551))]
    assert ngspice.split(jobs, 5) == [jobs]
    assert ngspice.split([], 5) == []
    assert ngspice.run_points("output", pads.load(PAD), [], STUB, 5, tmp_path / "runs", None,
                              WINDOW) == []


# DISABLE RULE

def stub_disable(stub, runs):
    """The nominal disable at 0.05 ns of the first disable mode, on a stub netlist."""
    description = pads.load(PAD)
    arc_class = next(c for c in description["arc_class"] if c["deck"] == "disable")
    mode = pads.parse_mode(arc_class["modes"][0])
    point = sample.table_point(description, arc_class, mode, (1.8, 3.3, 25.0), 0.05, None)
    record = ngspice.run_points("disable", description, [point], stub, 1, runs, None,
                                WINDOW)[0]
    assert record["status"] == "ok", record.get("message")
    return record["measures"]


@pytest.mark.parametrize("stub, ohms", [(STUB, 200), (CASES / "stub_coupled.sp", 5000)])
def test_disable_delay_on_the_stub_is_its_rc_times_ln2(tmp_path, stub, ohms):
    # The stub's driver current is halfway when its delayed OE_N crosses half of VCCD.
    # For an input edge much faster than the 1 kOhm, 1 pF delay that is RC ln 2 after
    # OE_N's own midpoint, 0.693 ns, on either side. The coupled stub's 66 uA driver also
    # sees a pulse of about 100 uA within the first 0.3 ns, which the last crossing skips.
    measures = stub_disable(stub, tmp_path / "runs")
    assert measures["x_high"] == pytest.approx(1e-9 * math.log(2), rel=0.03)
    assert measures["x_low"] == pytest.approx(1e-9 * math.log(2), rel=0.03)
    assert measures["i_on_high"] == pytest.approx(0.1 * 3.3 / ohms, rel=0.01)
    assert measures["i_on_low"] == pytest.approx(-0.1 * 3.3 / ohms, rel=0.01)


def test_a_coupled_pulse_crosses_halfway_before_the_pulled_driver_turns_off(tmp_path,
                                                                             monkeypatch):
    # A copy of the deck that times the first crossing reads the pulse on both sides.
    stub = CASES / "stub_coupled.sp"
    measures = stub_disable(stub, tmp_path / "runs")
    first = tmp_path / "disable_first.sp"
    text = decks.template_path("disable").read_text()
    assert text.count("CROSS=LAST") == 2
    first.write_text(text.replace("CROSS=LAST", "CROSS=1"))
    template = decks.template_path
    monkeypatch.setattr(decks, "template_path",
                        lambda deck: first if deck == "disable" else template(deck))
    early = stub_disable(stub, tmp_path / "first")
    assert early["x_high"] < 0.5 * measures["x_high"]
    assert early["x_low"] < 0.5 * measures["x_low"]


# DECKS

@pytest.mark.parametrize("deck", sorted(set(decks.DECKS) - {"op"}))
def test_decks_save_every_step_from_time_zero(deck):
    # The step limit counts saved time points: a tran with a start time or interp would
    # let a stalled transient run on uncounted.
    text = decks.template_text(deck)
    assert "interp" not in text.lower()
    trans = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert trans and all(words[3] == "0" for words in trans)
    assert "stop after $&ns" in text


@pytest.mark.parametrize("deck", sorted(decks.DECKS))
def test_every_deck_but_the_operating_point_check_leaves_out_the_transient_op(deck):
    text = decks.template_text(deck)
    assert ("{{operating_point}}" in text) is (deck != "op")
    rendered = decks.render(deck, pads.load(PAD), [], STUB)
    assert ("optran 1 1 1 0 0 0" in rendered) is (deck != "op")


# KEYS

def key(description, net, mode="dm=110,slow=0", options=None):
    window = windows.output_identity(description, mode)
    return keys.table_key("output", description, pads.parse_mode(mode), net, window, options)


@pytest.fixture
def prepared(tmp_path):
    net, _ = netlist.prepare(PAD, tmp_path / "first" / "netlist")
    return net


def test_key_stays_across_kit_roots_and_build_folders(tmp_path, monkeypatch, prepared):
    description = pads.load(PAD)
    first = key(description, prepared)
    other, _ = netlist.prepare(PAD, tmp_path / "second" / "netlist")
    link = tmp_path / "kits"
    link.mkdir()
    (link / "sky130A").symlink_to(kit.pdk_root())
    monkeypatch.setenv("PDK_ROOT", str(link))
    keys.models_hash.cache_clear()
    assert key(description, other) == first
    keys.models_hash.cache_clear()


def test_key_moves_with_what_ngspice_reads(prepared):
    description = pads.load(PAD)
    first = key(description, prepared)
    assert key(description, prepared, options=decks.OPTIONS + " gmin=1e-13") != first
    assert key(description, prepared, mode="dm=111,slow=0") != first
    changed = dict(description, static=dict(description["static"], HLD_OVR="vccd"))
    assert key(changed, prepared) != first
    defaults = dict(description, mode_pins=dict(description["mode_pins"], VTRIP_SEL=1))
    assert key(defaults, prepared) != first
    swap = copy.deepcopy(description)
    swap["correction"][2]["below_w"] = 18.0
    assert key(swap, prepared) != first
    plain = dict(description, netlist="plain")
    assert key(plain, prepared) != first


def test_the_cache_key_moves_with_the_netlist_text_and_the_table_key_does_not(prepared):
    description = pads.load(PAD)
    point = points(description)[0]
    first = keys.keys_of("output", description, [point], prepared, WINDOW)
    table = key(description, prepared)
    prepared.write_text(prepared.read_text().replace("w=5.4", "w=5.5", 1))
    assert keys.keys_of("output", description, [point], prepared, WINDOW) != first
    assert key(description, prepared) == table


def test_point_key_holds_the_window_and_ignores_the_limit():
    point = {"vccd": 1.8, "vddio": 3.3, "temp": 25.0, "cload": 1e-12, "tramp": 1e-10,
             "tstop": 1e-8, "tmax": 2e-11}
    same = keys.point_key("t", point, "n")
    assert same == keys.point_key("t", dict(point, steps=9, attempt=2), "n")
    assert same != keys.point_key("t", dict(point, temp=25.1), "n")
    assert same != keys.point_key("t", dict(point, tmax=1.9e-11), "n")
    assert same != keys.point_key("u", point, "n")
    assert same != keys.point_key("t", point, "m")


def test_key_moves_with_the_edge_estimate_of_its_own_edge_kinds(prepared):
    description = pads.load(PAD)
    first = key(description, prepared)
    pulled_first = key(description, prepared, mode="dm=111,slow=0")
    estimate = dict(description["estimate"])
    estimate["driven"] = dict(estimate["driven"], delay_ns=[2.5, 0.08])
    slower = dict(description, estimate=estimate)
    assert key(slower, prepared) != first
    assert key(slower, prepared, mode="dm=111,slow=0") == pulled_first


def test_key_moves_with_model_file_contents_not_their_place(tmp_path, monkeypatch, prepared):
    # Copy the kit files that the key of a plain netlist reads into a second, real kit
    # root. The key must not move with the root, and must move when one model file's
    # contents change.
    description = dict(pads.load(PAD), netlist="plain")
    first = key(description, prepared)
    root = tmp_path / "kits" / "sky130A"
    files = keys.included_files(str(kit.model_lib()))
    copies = [root / kit.relative_name(path) for path in files]
    header = kit.kit_liberty(PAD, description["process"], description["kit_corner"])
    for path in files + [kit.kit_spice(), kit.kit_cdl(), header]:
        target = root / kit.relative_name(path)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(Path(path).read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    keys.models_hash.cache_clear()
    try:
        assert key(description, prepared) == first
        last = copies[-1]
        last.write_text(last.read_text() + "\n* edited\n")
        keys.models_hash.cache_clear()
        assert key(description, prepared) != first
    finally:
        keys.models_hash.cache_clear()


# THE STALLED POINT

def test_stalled_point_ends_or_fails_without_holding_up_its_chunk(tmp_path):
    case = tomllib.loads((CASES / "stalled_point.toml").read_text())
    description = pads.load(case["pad"])
    arc_class = next(c for c in description["arc_class"] if c["name"] == case["arc"])
    mode = pads.parse_mode(case["mode"])
    pvt = (case["vccd"], case["vddio"], case["temp"])
    requests = [(mode, (pvt, case["transition_ns"], case["load_pf"])),
                (mode, ((1.8, 3.3, 25.0), case["transition_ns"], case["load_pf"]))]
    net, _ = netlist.prepare(case["pad"], tmp_path / "netlist")
    results, failed, counts = sample.run_tables(description, arc_class, requests, 1,
                                                tmp_path / "runs", None, net)
    assert counts["simulated"] == 2
    nominal = (case["mode"], requests[1][1])
    assert nominal in results, failed
    for failure in failed:
        assert "step limit reached" in failure["message"], failure["message"]


# WORKERS

@pytest.mark.parametrize("text, cpus", [("max 100000", None), ("200000 100000", 2),
                                        ("150000 100000", 2), ("50000 100000", 1)])
def test_cgroup_quota_bounds_the_workers(tmp_path, text, cpus):
    path = tmp_path / "cpu.max"
    path.write_text(text + "\n")
    assert ngspice.cgroup_cpus(path) == cpus
    assert ngspice.cgroup_cpus(tmp_path / "absent") is None


# DISABLE AGAINST A PULL RESISTOR

PULL_DECK = {"measures": ["p_high", "p_low"], "positive": ["p_high", "p_low"], "settle": {},
             "limits": {}, "drive": ["OUT", "OE_N", "PAD"],
             "vectors": ["id", "vccd", "vddio", "temp", "cload", "tramp", "tstart", "tstop",
                         "tmax", "steps"]}


def test_disable_rule_agrees_with_a_pull_resistor_run(tmp_path, monkeypatch):
    # A second simulation of the same disables: 300 Ohm to the far rail and 1 pF on PAD,
    # beside PAD's own 0.6 pF,
    # timed to PAD moving 10% of VDDIO. Less the resistor's own RC share, each side must
    # meet the driver current rule within 10%, and nearer than the other side's figure.
    template = decks.template_path
    monkeypatch.setattr(decks, "template_path", lambda deck: CASES / "disable_pull.sp"
                        if deck == "disable_pull" else template(deck))
    monkeypatch.setitem(decks.DECKS, "disable_pull", PULL_DECK)
    description = pads.load(PAD)
    arc_class = next(c for c in description["arc_class"] if c["deck"] == "disable")
    mode = pads.parse_mode("dm=110,slow=0")
    net, _ = netlist.prepare(PAD, tmp_path / "netlist")
    point = sample.table_point(description, arc_class, mode, (1.8, 3.3, 25.0), 0.05, None)
    rule = ngspice.run_points("disable", description, [point], net, 1, tmp_path / "runs",
                              None, {"deck": "disable"})[0]
    pulled = ngspice.run_points("disable_pull", description,
                                [dict(point, deck="disable_pull", cload=1e-12)], net, 1,
                                tmp_path / "runs", None, {"deck": "disable_pull"})[0]
    assert rule["status"] == "ok" and pulled["status"] == "ok", pulled.get("message")
    x, p = rule["measures"], pulled["measures"]
    tau = 300.0 * (1e-12 + 0.6e-12)
    vio = 3.3
    high = p["p_high"] - tau * math.log(p["v_start_high"] / (p["v_start_high"] - 0.1 * vio))
    low = p["p_low"] - tau * math.log((vio - p["v_start_low"]) /
                                      (vio - p["v_start_low"] - 0.1 * vio))
    assert high == pytest.approx(x["x_high"], rel=0.1)
    assert low == pytest.approx(x["x_low"], rel=0.1)
    assert abs(high - x["x_high"]) + abs(low - x["x_low"]) < \
        abs(high - x["x_low"]) + abs(low - x["x_high"])


# Output of a good point after its begin line, for the stand-ins below.
GOOD_POINT = """for name in d_rise d_fall s_rise s_fall e_rise e_fall es_rise es_fall; do
  echo "0 $name = 2e-09"
done
echo "0 settle_high = 0.999"; echo "0 settle_low = 0.001"
echo "0 settle_enabled_high = 0.999"; echo "0 settle_enabled_low = 0.001"
echo "0 float_low = 0.01"; echo "0 float_high = 0.99"
echo "0 status = ok"; echo "end 0"
"""


STALLING = """#!/bin/sh
# Stands in for ngspice: the first call stops its point on a tiny timestep, later calls run.
count=$(cat "{counter}" 2>/dev/null || echo 0)
echo $((count + 1)) > "{counter}"
echo "begin 0"
if [ "$count" = 0 ]; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 6.1e-08, timestep = 1.6e-22"
  echo "0 steps = 5046"; echo "0 reached = 6.1e-08"; echo "0 status = short"; echo "end 0"
  exit 0
fi
""" + GOOD_POINT


def test_a_stalled_transient_runs_once_more_at_twice_the_window(tmp_path, monkeypatch):
    fake_ngspice(STALLING, tmp_path, monkeypatch)
    description = pads.load(PAD)
    good = points(description)[0]
    wider = []
    record = ngspice.run_points("output", description, [good], STUB, 1, tmp_path / "runs", None,
                                WINDOW, widen=lambda p: wider.append(p) or dict(p, half=2.0))[0]
    assert record["status"] == "ok" and len(wider) == 1
    assert (tmp_path / "calls").read_text().strip() == "2"


ONE_POINT = """#!/bin/sh
# Stands in for ngspice: every call runs one good point and counts itself.
count=$(cat "{counter}" 2>/dev/null || echo 0)
echo $((count + 1)) > "{counter}"
echo "begin 0"
""" + GOOD_POINT


def test_points_are_cached_as_each_chunk_ends(tmp_path, monkeypatch):
    # One point a chunk and one worker: the first point must be in the cache before the
    # second chunk's process starts, so an interrupted sample keeps it.
    fake_ngspice(ONE_POINT, tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "CHUNK_POINTS", 1)
    description = pads.load(PAD)
    good = points(description)[0]
    batch = [dict(good, cload=c * 1e-12) for c in (1, 2, 3)]
    cache = ngspice.Cache(tmp_path / "cache")
    seen = []
    put = cache.put
    monkeypatch.setattr(cache, "put", lambda key, record: seen.append(
        (tmp_path / "calls").read_text().strip()) or put(key, record))
    records = ngspice.run_points("output", description, batch, STUB, 1, tmp_path / "runs",
                                 cache, WINDOW)
    assert [r["status"] for r in records] == ["ok", "ok", "ok"]
    assert seen == ["1", "2", "3"]
    again = ngspice.run_points("output", description, batch, STUB, 1, tmp_path / "runs",
                               cache, WINDOW)
    assert all(r["cached"] for r in again)


def test_a_point_asked_for_twice_runs_once(tmp_path, monkeypatch):
    fake_ngspice(ECHO_LOAD, tmp_path, monkeypatch)
    description = pads.load(PAD)
    good = points(description)[0]
    other = dict(good, cload=2e-12)
    records = ngspice.run_points("output", description, [good, other, dict(good)], STUB, 1,
                                 tmp_path / "runs", None, WINDOW)
    assert [r["measures"]["d_rise"] for r in records] == pytest.approx([1e-12, 2e-12, 1e-12])
    assert sample.count_runs(records) == {"simulated": 2, "cached": 1}
