import argparse
import datetime
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from upvt import check, decide, decks, extract, kit, liberty, ngspice, pads, sample

PAD = "sky130_fd_io__top_gpiov2"
ARC = "out_pad"
CODE = "dm=110"
TRANSITION_NS = 0.26
SERIES_OHMS = (180.0, 70.0)
PAIR_PF = (2.35, 14.46)
SWEEP_PF = (0.01, 0.38, 2.35, 14.46)
HEAVY_PF = 14.46
STUDY_TRTOL = "trtol=0.15"

# NETS OF THE OUTPUT STAGE
# Names as the reduced extraction flattens them. X1157 is the strong_slow leg's first poly
# resistor, between the leg's drains and the rest of Xres_q0 and Xresd_q0.
SERIES_AT = "X1157"
STRONG_SLOW = "xopath_q0_xodrvr_q0_xodrvr_q0_strong_slow_pad"
WEAK = "xopath_q0_xodrvr_q0_xodrvr_q0_weak_pad"
LEGS = {"main": "PAD", "slow": STRONG_SLOW, "weak": WEAK}
POLY = {"net34": "xopath_q0_xodrvr_q0_xodrvr_q0_xres_q0_net34",
        "net30": "xopath_q0_xodrvr_q0_xodrvr_q0_xres_q0_net30",
        "pad_r250": "xopath_q0_xodrvr_q0_xodrvr_q0_pad_r250"}
PROBES = {"pu_slow": "xopath_q0_pu_h_n[1]", "pd_slow": "xopath_q0_pd_h[1]",
          "pu_main2": "xopath_q0_pu_h_n[2]", "pu_main3": "xopath_q0_pu_h_n[3]",
          "pd_main2": "xopath_q0_pd_h[2]", "pd_main3": "xopath_q0_pd_h[3]",
          "nbias": "xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_nbias_out",
          "pbias": "xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_pbias_out",
          "slow_h": "xopath_q0_xopath_q0_slow_h"}

# Forced PAD levels of probe B, as shares of VDDIO: the slew band's ends and its middle.
FORCED = (0.2, 0.5, 0.8)


class ProbeError(Exception):
    pass


# NETLIST COPIES

def netlist_lines(source):
    lines = Path(source).read_text().splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise ProbeError(f"{source} holds {len(ends)} .ends lines, not one subcircuit")
    return lines, ends[0]


def single_line(lines, k):
    if k + 1 < len(lines) and lines[k + 1].startswith("+"):
        raise ProbeError(f"line {k + 1} continues on the next line: {lines[k]!r}")


def write_copy(path, source, note, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {note}\n* copied from {source}\n" + "\n".join(lines) + "\n")
    return path


def series_copy(source, path, ohms):
    """The netlist with an ideal resistor between X1157 and the node it meets toward PAD."""
    lines, _ = netlist_lines(source)
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [SERIES_AT]]
    if len(found) != 1:
        raise ProbeError(f"{source} holds {len(found)} instances {SERIES_AT}")
    k = found[0]
    single_line(lines, k)
    words = lines[k].split()
    if STRONG_SLOW not in words[1:3]:
        raise ProbeError(f"{SERIES_AT} does not end on {STRONG_SLOW}: {lines[k]}")
    at = 2 if words[1] == STRONG_SLOW else 1
    toward_pad = words[at]
    words[at] = "slow_path_series"
    lines[k] = " ".join(words)
    lines.insert(k + 1, f"Rslow_path_series slow_path_series {toward_pad} {ohms:g}")
    note = f"{ohms:g} Ohm in series with {SERIES_AT} on its {toward_pad} side"
    return write_copy(path, source, note, lines), toward_pad


def legs_copy(source, path, tie_off):
    """The netlist with a zero-volt source in the drain of each leg group, up and down,
    buffered copies of the probed nodes and, with tie_off, the gates of the main and weak
    legs on their bulk rail."""
    lines, end = netlist_lines(source)
    senses, tied = {}, 0
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet_" not in words[5]:
            continue
        leg = next((name for name, net in LEGS.items() if net in (words[1], words[3])), None)
        if leg is None:
            continue
        single_line(lines, k)
        side = "up" if "pfet" in words[5] else "down"
        at = 1 if words[1] == LEGS[leg] else 3
        words[at] = f"slow_path_{leg}_{side}"
        senses[f"{leg}_{side}"] = LEGS[leg]
        if tie_off and leg != "slow":
            if words[4] not in ("VDDIO", "VSSIO"):
                raise ProbeError(f"{words[0]} has bulk {words[4]}, not an I/O rail")
            words[2] = words[4]
            tied += 1
        lines[k] = " ".join(words)
    if sorted(senses) != sorted(f"{leg}_{side}" for leg in LEGS for side in ("up", "down")):
        raise ProbeError(f"leg groups found: {sorted(senses)}")
    text = "\n".join(lines)
    missing = [net for net in PROBES.values() if f" {net} " not in text]
    if missing:
        raise ProbeError(f"probed nets missing from {source}: {missing}")

    # Each source counts current toward PAD, so a pull-down reads negative. The sources sit
    # at the device terminals and so also carry the drains' junction and overlap charge.
    added = [f"Vslow_path_{name} slow_path_{name} {net} 0" for name, net in senses.items()]
    added += [f"Eslow_path_{name} slow_path_probe_{name} 0 {net} 0 1"
              for name, net in PROBES.items()]
    lines[end:end] = added
    note = "zero-volt sources in the leg drains" + \
        (", main and weak gates tied off" if tie_off else "")
    return write_copy(path, source, note, lines), sorted(senses), tied


# RUNS

class Bench:
    def __init__(self, scratch, build):
        self.description = pads.load(PAD)
        self.arc = next(c for c in self.description["arc_class"] if c["name"] == ARC)
        self.pvt = tuple(float(self.description["nominal"][a]) for a in ("vccd", "vddio", "temp"))
        self.record = extract.of_record(PAD, build, self.description)
        self.scratch = Path(scratch)
        self.runs = self.scratch / "runs"
        self.cache = ngspice.Cache(self.scratch / "cache")
        self.thresholds = decks.kit_thresholds(self.description)

    def measures(self, mode):
        return pads.mode_measures(self.description, self.arc, mode)

    def table(self, label, net, slow, load_pf, options=None):
        """One table entry through the product's own deck, window and measures, in ns."""
        mode = pads.parse_mode(f"{CODE},slow={slow}")
        key = (self.pvt, TRANSITION_NS, load_pf)
        results, failures, counts = sample.run_tables(
            self.description, self.arc, [(mode, key)], 1, self.runs, self.cache, net,
            label=label, options=options)
        if failures:
            raise ProbeError(f"{label}: {failures[0]['message']} ({failures[0]['run']})")
        values = results[(pads.mode_name(mode), key)]
        found = {q: values[m] for q, m in self.measures(mode).items()}
        return dict(found, simulated=counts["simulated"], cached=counts["cached"])

    def kit_values(self, slow, load_pf):
        """The kit's table at TRANSITION_NS and the external load plus its PAD capacitance."""
        path = kit.kit_liberty(PAD, self.description["process"], self.description["kit_corner"])
        arcs, caps = liberty.read_tables(path.read_text())
        when = liberty.when_of(self.description, f"{CODE},slow={slow}", self.arc["related_pin"])
        tables = arcs[(self.arc["pin"], self.arc["related_pin"], self.arc["timing_type"],
                       liberty.literals(when))]
        shift = caps[self.arc["pin"]]
        return {q: check.interpolate(k1, k2, kv, TRANSITION_NS, load_pf + shift)
                for q, (k1, k2, kv) in tables.items()}


def insert(text, found, lines, after=True):
    """Lines added beside the one deck line that found(stripped line) picks."""
    rows = text.split("\n")
    hits = [k for k, row in enumerate(rows) if found(row.strip())]
    if len(hits) != 1:
        raise ProbeError(f"the rendered deck has {len(hits)} lines where the probe goes")
    at = hits[0] + (1 if after else 0)
    rows[at:at] = lines
    return "\n".join(rows)


def run_deck(text, folder):
    """An extended deck, run to its end as the product runs a rendered one."""
    code = ngspice.start_deck(text, folder).wait()
    return (Path(folder) / "ngspice.out").read_text(errors="replace"), code


# PROBE B

def forced_points(bench):
    nominal = dict(zip(("vccd", "vddio", "temp"), bench.pvt))
    return [dict(nominal, mode=f"{CODE},slow=1", out_level=level, pad_force=share)
            for level in (1, 0) for share in FORCED]


def probe_b(bench, net):
    """Operating points of the strong_slow leg alone with PAD forced."""
    points = forced_points(bench)
    text = decks.render("op", bench.description, points, net, options=decks.SIGNOFF_OPTIONS)
    text = insert(text, lambda row: row.startswith("Cload_pad "), ["Vslow_path_pad pad 0 0"])
    text = insert(text, lambda row: row == "let i = 0",
                  decks.point_vectors(["out_level", "pad_force"], points).split("\n"),
                  after=False)
    text = insert(text, lambda row: row.startswith("alter @vout[dc]"),
                  ["  let vo = p_out_level[i] * vc", "  alter @vout[dc] = $&vo",
                   "  let vp = p_pad_force[i] * vio", "  alter @vslow_path_pad[dc] = $&vp"])
    values = {"i_up": "i(v.xdut.vslow_path_slow_up)", "i_down": "i(v.xdut.vslow_path_slow_down)",
              "i_pad": "i(vslow_path_pad)", "v_pad": "v(pad)",
              "v_drain": f"v(xdut.{STRONG_SLOW})"}
    values.update({f"v_{name}": f"v(xdut.{net})" for name, net in POLY.items()})
    echoes = []
    for name, expression in values.items():
        echoes += [f"    let q_{name} = {expression}", f'    echo "$&pid {name} = $&q_{name}"']
    text = insert(text, lambda row: row == 'echo "$&pid status = ok"', echoes, after=False)
    out, code = run_deck(text, bench.runs / "probe_b")
    records = ngspice.parse_output(out, len(points), "op", code, points)
    rows = []
    for k, point in enumerate(points):
        record = records[k]
        # The op deck's own limit wants PAD high; a forced PAD fails it by design.
        if record["status"] != "ok" and not record["message"].startswith("pad_level ="):
            raise ProbeError(f"probe B point {k}: {record['message']}")
        m = record["measures"]
        vio = point["vddio"]
        current = m["i_up"] if point["out_level"] else -m["i_down"]
        drop = vio - m["v_drain"] if point["out_level"] else m["v_drain"]
        rows.append({
            "edge": "pull-up" if point["out_level"] else "pull-down",
            "pad_v": m["v_pad"], "current_ma": 1e3 * current,
            "device_ohm": drop / current,
            "poly_ohm": abs(m["v_drain"] - m["v_pad"]) / current,
            "x1157_ohm": abs(m["v_drain"] - m["v_net34"]) / current,
            "short_ohm": abs(m["v_net34"] - m["v_net30"]) / current,
            "x1158_ohm": abs(m["v_net30"] - m["v_pad_r250"]) / current,
            "x1153_ohm": abs(m["v_pad_r250"] - m["v_pad"]) / current,
            "other_ma": 1e3 * (abs(m["i_pad"]) - current)})
    return rows


# PROBE C

def crossing(times, wave, level, rising, after):
    ahead = times >= after
    above = wave >= level if rising else wave <= level
    hits = np.nonzero(ahead[1:] & above[1:] & ~above[:-1])[0]
    if not len(hits):
        raise ProbeError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                         f"after {after:.4g} s")
    k = hits[0]
    share = (level - wave[k]) / (wave[k + 1] - wave[k])
    return float(times[k] + share * (times[k + 1] - times[k]))


def charge(times, current, start, stop):
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, times, current), grid))


def probe_c(bench, net, senses):
    """Leg currents and bias nodes over the heavy SLOW=1 edges, from the table's own point."""
    mode = pads.parse_mode(f"{CODE},slow=1")
    template, point = sample.entry_points(bench.description, bench.arc, mode,
                                          (bench.pvt, TRANSITION_NS, HEAVY_PF))[0]
    text = decks.render(template, bench.description, [point], net)
    vectors = ["v(pad)", "v(out)"] + [f"i(v.xdut.vslow_path_{s})" for s in senses] + \
        [f"v(xdut.slow_path_probe_{p})" for p in PROBES]
    text = insert(text, lambda row: row.startswith("tran "),
                  ["  set wr_singlescale", "  set wr_vecnames",
                   f"  wrdata waves.txt {' '.join(vectors)}"])
    folder = bench.runs / "probe_c"
    out, code = run_deck(text, folder)
    record = ngspice.parse_output(out, 1, template, code, [point])[0]
    if record["status"] != "ok":
        raise ProbeError(f"probe C: {record['message']} ({folder})")
    data = np.loadtxt(folder / "waves.txt", skiprows=1)
    times, columns = data[:, 0], dict(zip(vectors, data[:, 1:].T))
    pad = columns["v(pad)"]
    vio = point["vddio"]
    measured = {q: 1e9 * record["measures"][m] for q, m in bench.measures(mode).items()}
    edges = {}
    for edge, rising, start in (("rise", True, point["tstart"]),
                                ("fall", False, point["tstart"] + point["half"])):
        lower = bench.thresholds[f"slew_lower_{edge}"] * vio
        upper = bench.thresholds[f"slew_upper_{edge}"] * vio
        middle = bench.thresholds[f"output_{edge}"] * vio
        first = crossing(times, pad, lower if rising else upper, rising, start)
        last = crossing(times, pad, upper if rising else lower, rising, start)
        half = crossing(times, pad, middle, rising, start)
        charges = {s: charge(times, columns[f"i(v.xdut.vslow_path_{s})"], first, last)
                   for s in senses}
        total = sum(charges.values())
        nodes = {p: [float(np.interp(t, times, columns[f"v(xdut.slow_path_probe_{p})"]))
                     for t in (start, first, half, last)] for p in PROBES}
        edges[edge] = {"window_ns": 1e9 * (last - first),
                       "mean_ma": {s: 1e3 * q / (last - first) for s, q in charges.items()},
                       "share": {s: q / total for s, q in charges.items()},
                       "charge_pc": 1e12 * total, "nodes_v": nodes}
    return {"measures": measured, "edges": edges, "run": str(folder)}


# JOBS

def timed(name, work):
    start = time.monotonic()
    try:
        return name, work(), time.monotonic() - start, None
    except (ProbeError, ngspice.RunError, pads.PadError, kit.KitError) as error:
        return name, None, time.monotonic() - start, str(error)


def plan(bench, nets):
    """Every ngspice process of the probes, the SLOW=1 transients first since they cost
    the most."""
    record, sensed, legs_off = nets["record"], nets["sensed"], nets["legs_off"]
    study = decks.OPTIONS.replace("trtol=0.7", STUDY_TRTOL)
    if study == decks.OPTIONS:
        raise ProbeError(f"the product's options carry no trtol=0.7: {decks.OPTIONS}")
    jobs = []
    for slow, loads in (("1", PAIR_PF), ("0", (HEAVY_PF,))):
        for load in loads:
            jobs.append((("base", slow, load), lambda s=slow, c=load: bench.table(
                f"base_s{s}_{c:g}", record, s, c)))
            for ohms in SERIES_OHMS:
                jobs.append(((f"r{ohms:g}", slow, load), lambda s=slow, c=load, r=ohms:
                             bench.table(f"r{r:g}_s{s}_{c:g}", nets[f"r{r:g}"], s, c)))
    for load in SWEEP_PF:
        if load not in PAIR_PF:
            jobs.append((("base", "1", load), lambda c=load: bench.table(
                f"base_s1_{c:g}", record, "1", c)))
    jobs.append((("trtol", "1", HEAVY_PF), lambda: bench.table(
        f"trtol_s1_{HEAVY_PF:g}", record, "1", HEAVY_PF, options=study)))
    jobs.append((("legs", "1", HEAVY_PF), lambda: probe_c(bench, sensed, nets["senses"])))
    jobs.sort(key=lambda job: job[0][1] != "1")
    jobs.append((("forced", "1", None), lambda: probe_b(bench, legs_off)))
    return jobs


# REPORT

QUANTITIES = ("rise_transition", "fall_transition", "cell_rise", "cell_fall")
SHORT = {"rise_transition": "slew rise", "fall_transition": "slew fall",
         "cell_rise": "delay rise", "cell_fall": "delay fall"}


def show(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(c)) for c in column) for column in zip(header, *rows)]
    for row in [header] + rows:
        print("  ".join(str(c).rjust(w) for c, w in zip(row, widths)))


def slope_ohm(low, high, quantity):
    """The resistance that a single-pole edge would need for the slope between two loads:
    ln 4 per RC for a 20 to 80% slew, ln 2 for a 50% delay."""
    factor = math.log(4.0) if "transition" in quantity else math.log(2.0)
    return 1e3 * (high[quantity] - low[quantity]) / (PAIR_PF[1] - PAIR_PF[0]) / factor


def report(bench, found):
    out = {"probe_a": [], "probe_d": [], "slopes": []}
    cases = ["base"] + [f"r{r:g}" for r in SERIES_OHMS]
    for slow, loads in (("1", PAIR_PF), ("0", (HEAVY_PF,))):
        for load in loads:
            kit_row = bench.kit_values(slow, load)
            for case in cases:
                ours = found.get((case, slow, load))
                if ours is None:
                    continue
                base = found.get(("base", slow, load))
                out["probe_a"].append({
                    "case": case, "slow": slow, "load_pf": load,
                    **{q: ours[q] for q in QUANTITIES},
                    **{f"{q}_kit_pct": 100.0 * (ours[q] / kit_row[q] - 1.0) for q in QUANTITIES},
                    **({f"{q}_base_pct": 100.0 * (ours[q] / base[q] - 1.0) for q in QUANTITIES}
                       if base else {})})
            out["probe_a"].append({"case": "kit", "slow": slow, "load_pf": load,
                                   **{q: kit_row[q] for q in QUANTITIES}})
    low_kit, high_kit = (bench.kit_values("1", c) for c in PAIR_PF)
    for case in cases + ["kit"]:
        low, high = (low_kit, high_kit) if case == "kit" else \
            (found.get((case, "1", PAIR_PF[0])), found.get((case, "1", PAIR_PF[1])))
        if low and high:
            out["slopes"].append({"case": case, **{q: slope_ohm(low, high, q)
                                                   for q in QUANTITIES}})
    for load in SWEEP_PF:
        ours = found.get(("base", "1", load))
        if ours is None:
            continue
        kit_row = bench.kit_values("1", load)
        out["probe_d"].append({"load_pf": load, **{q: ours[q] for q in QUANTITIES},
                               **{f"{q}_kit": kit_row[q] for q in QUANTITIES},
                               **{f"{q}_ratio": ours[q] / kit_row[q] for q in QUANTITIES}})
    base, study = found.get(("base", "1", HEAVY_PF)), found.get(("trtol", "1", HEAVY_PF))
    if base and study:
        out["probe_e"] = {q: {"product": base[q], "trtol_0.15": study[q],
                              "pct": 100.0 * (study[q] / base[q] - 1.0)} for q in QUANTITIES}
    legs = found.get(("legs", "1", HEAVY_PF))
    if legs:
        out["probe_c"] = dict(legs, against_base_pct={
            q: 100.0 * (legs["measures"][q] / base[q] - 1.0) for q in QUANTITIES} if base else {})
    if found.get(("forced", "1", None)):
        out["probe_b"] = found[("forced", "1", None)]
    return out


def print_report(out):
    names = [SHORT[q] for q in QUANTITIES]
    show("A: dm=110, 0.26 ns, ns and against the kit", ["case", "SLOW", "pF"] + names,
         [[r["case"], r["slow"], f"{r['load_pf']:g}"] +
          [f"{r[q]:.3f}" + (f" ({r[q + '_kit_pct']:+.1f}%)" if q + "_kit_pct" in r else "")
           for q in QUANTITIES] for r in out["probe_a"]])
    show("A: slope resistance at SLOW=1, 2.35 to 14.46 pF, Ohm", ["case"] + names,
         [[r["case"]] + [f"{r[q]:.0f}" for q in QUANTITIES] for r in out["slopes"]])
    if "probe_b" in out:
        keys = ["pad_v", "current_ma", "device_ohm", "poly_ohm", "x1157_ohm", "short_ohm",
                "x1158_ohm", "x1153_ohm", "other_ma"]
        show("B: strong_slow leg alone, PAD forced", ["edge"] + keys,
             [[r["edge"]] + [f"{r[k]:.3f}" if k in ("pad_v", "current_ma", "other_ma")
                             else f"{r[k]:.1f}" for k in keys] for r in out["probe_b"]])
    if "probe_c" in out:
        c = out["probe_c"]
        show("C: measures against the baseline", ["quantity", "ns", "against base"],
             [[SHORT[q], f"{c['measures'][q]:.3f}",
               f"{c['against_base_pct'].get(q, math.nan):+.3f}%"] for q in QUANTITIES])
        for edge, e in c["edges"].items():
            show(f"C: {edge}, 20 to 80% window {e['window_ns']:.3f} ns, "
                 f"{e['charge_pc']:.2f} pC", ["leg", "mean mA", "share"],
                 [[s, f"{e['mean_ma'][s]:.3f}", f"{100 * e['share'][s]:.1f}%"]
                  for s in e["mean_ma"]])
            show(f"C: {edge}, node voltages at the input edge, 20, 50 and 80%",
                 ["node", "start", "20%", "50%", "80%"],
                 [[p] + [f"{v:.3f}" for v in values] for p, values in e["nodes_v"].items()])
    show("D: SLOW=1 against the kit", ["pF"] + [f"{n} ours/kit/ratio" for n in names],
         [[f"{r['load_pf']:g}"] + [f"{r[q]:.3f}/{r[q + '_kit']:.3f}/{r[q + '_ratio']:.3f}"
                                   for q in QUANTITIES] for r in out["probe_d"]])
    if "probe_e" in out:
        show("E: 14.46 pF, SLOW=1, trtol 0.15 against the product's 0.7",
             ["quantity", "product", "trtol 0.15", "difference"],
             [[SHORT[q], f"{v['product']:.4f}", f"{v['trtol_0.15']:.4f}", f"{v['pct']:+.3f}%"]
              for q, v in out["probe_e"].items()])


# MAIN

def main():
    parser = argparse.ArgumentParser(prog="python bench/slow_path.py")
    parser.add_argument("--scratch", default="build/scratch/slow_path")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    if args.workers > 4:
        parser.error("at most 4 ngspice processes at a time")

    bench = Bench(args.scratch, args.build)
    record = Path(bench.record)
    untouched = record.read_bytes()
    folder = bench.scratch / "netlist"
    nets = {"record": record}
    for ohms in SERIES_OHMS:
        nets[f"r{ohms:g}"], toward_pad = series_copy(record, folder / f"series_{ohms:g}.sp",
                                                     ohms)
    nets["sensed"], nets["senses"], _ = legs_copy(record, folder / "sensed.sp", False)
    nets["legs_off"], _, tied = legs_copy(record, folder / "legs_off.sp", True)
    print(f"{SERIES_AT} meets {toward_pad} toward PAD; {tied} main and weak instances tied off")

    start_cpu, start_wall = decide.children_cpu(), time.monotonic()
    found, spent, failed = {}, {}, {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for name, value, wall, error in pool.map(lambda job: timed(*job),
                                                  plan(bench, nets)):
            spent[" ".join(map(str, name))] = wall
            if error:
                failed[" ".join(map(str, name))] = error
                print(f"failed {name}: {error}", file=sys.stderr)
            else:
                found[name] = value
    cpu, wall = decide.children_cpu() - start_cpu, time.monotonic() - start_wall
    if record.read_bytes() != untouched:
        raise ProbeError(f"{record} changed during the probes")

    out = report(bench, found)
    out.update(date=datetime.date.today().isoformat(), command=" ".join(sys.argv),
               netlist=str(record), options=decks.OPTIONS, cpu_s=cpu, wall_s=wall,
               job_wall_s=spent, failures=failed,
               transients={"simulated": sum(v.get("simulated", 0) for v in found.values()
                                            if isinstance(v, dict)),
                           "cached": sum(v.get("cached", 0) for v in found.values()
                                         if isinstance(v, dict))})
    print_report(out)
    print(f"\nngspice CPU {cpu:.0f} s, wall {wall:.0f} s, {out['transients']['simulated']} "
          f"table transients simulated and {out['transients']['cached']} read from the cache")
    path = bench.scratch / "slow_path.json"
    path.write_text(json.dumps(out, indent=1, default=float))
    print(path)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
