from pathlib import Path


def write(path, out):
    lines = [f"# Accuracy of {out['pad']}", "",
             f"Held-out corners (seed {out['seed']}): " + "; ".join(out["holdout"]) + ".", "",
             "| arc | entries | worst error | verdict |", "|---|---|---|---|"]
    for key, arc in sorted(out["arcs"].items()):
        lines.append(f"| {key} | {arc['points']} | {arc['worst_pct']:.2f}% | {arc['verdict']} |")
    lines += ["", "Grids that identification reached, per mode and capacitance deck. "
              "Intermediate points are the simulated points off the fitted grid.", "",
              "| unit | grid | rounds | grid points | intermediate points | transients | "
              "full grid | fixed grid | worst at the last round | stopped by |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in out["identification"]:
        stopped = row["stopped"]
        if stopped == "budget":
            stopped = f"budget, {row['next_points']} more points for the next round"
        lines.append(f"| {row['unit']} | {row['grid']} | {row['rounds']} | "
                     f"{row['grid_points']} | {row['intermediate_points']} | "
                     f"{row['transients']} | {row['full_grid_transients']:,} | "
                     f"{row['fixed_grid_transients']:,} | {row['worst_pct']:.2f}% | "
                     f"{stopped} |")
    cost = out.get("break_even")
    lines.append("")
    if cost is None:
        lines.append("The model does not record its sample's transients in all, so no "
                     "break-even is given.")
    else:
        lines.append(f"The sample took {cost['transients']:,} transients in all, the cost of "
                     f"{cost['corners']:.1f} direct corners of {cost['corner_transients']} "
                     f"transients each.")
    kit = out["kit"]
    lines += ["", f"Median error against the kit's tables at the nominal corner: "
              f"{kit['median_pct']:.2f}%, the larger of {kit['median_at_ours_pct']:.2f}% over "
              f"{len(kit['entries'])} entries with the kit's tables read at our index points "
              f"and {kit['median_at_kit_pct']:.2f}% over {len(kit['kit_points'])} with ours "
              f"read at the kit's (bound {kit['bound_pct']:g}%): {kit['verdict']}.", "",
              "| arc | at our points | at the kit's points |", "|---|---|---|"]
    for arc, medians in sorted(kit["by_arc"].items()):
        cells = [f"{medians[k]:.2f}%" if k in medians else "none inside our index"
                 for k in ("at_ours_pct", "at_kit_pct")]
        lines.append(f"| {arc} | {cells[0]} | {cells[1]} |")
    lines.append("")
    if out.get("families"):
        lines += ["Model families on the held-out entries, in the form of Table 1 of \"Power "
                  "Models for Semi-autonomous RTL Macros\" (StdDev with 1/(N-1)):", "",
                  "| mode | model | AvgErr | StdDev | N |", "|---|---|---|---|---|"]
        lines += [f"| {r['stream']} | {r['family']} | {r['avg_err_pct']:.2f}% | "
                  f"{r['std_dev_pct']:.2f}% | {r['n']} |" for r in out["families"]]
        lines.append("")
    if out["misses"]:
        lines += ["Misses:", ""] + [f"- {m}" for m in out["misses"]] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
