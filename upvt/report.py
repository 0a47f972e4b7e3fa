from pathlib import Path


def write(path, out):
    lines = [f"# Accuracy of {out['pad']}", "",
             f"Held-out corners (seed {out['seed']}): " + "; ".join(out["holdout"]) + ".", "",
             "| arc | entries | worst error | verdict |", "|---|---|---|---|"]
    for key, arc in sorted(out["arcs"].items()):
        lines.append(f"| {key} | {arc['points']} | {arc['worst_pct']:.2f}% | {arc['verdict']} |")
    kit = out["kit"]
    lines += ["", f"Median error against the kit's tables at the nominal corner: "
              f"{kit['median_pct']:.2f}% over {len(kit['entries'])} entries "
              f"(bound {kit['bound_pct']:g}%): {kit['verdict']}.", ""]
    if out["misses"]:
        lines += ["Misses:", ""] + [f"- {m}" for m in out["misses"]] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
