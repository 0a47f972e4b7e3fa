import argparse
import sys

from . import kit, pads

DEFAULT_PAD = "sky130_fd_io__top_gpiov2"


def build_parser():
    parser = argparse.ArgumentParser(prog="upvt", description="sky130_fd_io pad Liberty "
                                     "over VCCD, VDDIO and temperature")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract the kit layout through signoff "
                                  "extract and reduce it for ngspice")
    extract.add_argument("--pad", default=DEFAULT_PAD)

    sample = commands.add_parser("sample", help="simulate the pad on the PVT grid")
    sample.add_argument("--pad", default=DEFAULT_PAD)
    sample.add_argument("--modes", default=None,
                        help="values per mode pin, e.g. dm=110,slow=0, products joined by ';' "
                             "(default: every described mode)")
    sample.add_argument("--budget", type=int, default=None,
                        help="distinct PVT points at most, intermediate points included "
                             "(default: identify every mode to its share)")
    sample.add_argument("--workers", type=int, default=None,
                        help="ngspice processes at once (default: the CPUs available)")
    sample.add_argument("--resimulate", action="store_true",
                        help="simulate every table, also those the committed model holds "
                             "under the same key")

    fit = commands.add_parser("fit", help="fit the surrogate to the samples")
    fit.add_argument("--pad", default=DEFAULT_PAD)
    fit.add_argument("--model", default="cnd", choices=["cnd", "bb", "lin"],
                     help="cnd: a surface per mode; bb: modes pooled; lin: a constant per mode")
    fit.add_argument("--release", action="store_true",
                     help="also write the committed model, models/PAD.PROCESS.MODEL.json")
    fit.add_argument("--from-release", action="store_true",
                     help="take the grid values from the committed model, not the samples")

    predict = commands.add_parser("predict", help="write Liberty at a corner")
    predict.add_argument("--pad", default=DEFAULT_PAD)
    predict.add_argument("--corner", required=True, help="vccd=V,vddio=V,temp=C")
    predict.add_argument("--out", default="build/lib/")

    check = commands.add_parser("check", help="held-out corners and the kit comparison")
    check.add_argument("--pad", default=DEFAULT_PAD)
    check.add_argument("--holdout", type=int, default=2, help="held-out corners (default 2)")
    check.add_argument("--seed", type=int, default=2000, help="held-out draw (default 2000)")
    check.add_argument("--entries", default="all", choices=["all", "release", "fixed"],
                       help="whole tables; the release's whole tables at the first 4 "
                            "corners and ends and widest centre at the rest; or CI's fixed "
                            "subset of each table")
    check.add_argument("--report", default=None, help="markdown summary to write")
    check.add_argument("--release", action="store_true",
                       help="check the committed model and write its committed summary")
    check.add_argument("--modes", default="all", choices=["all", "ci"],
                       help="every described mode, or the pad's ci_modes")
    check.add_argument("--workers", type=int, default=None)
    check.add_argument("--families", action="store_true",
                       help="also print AvgErr and StdDev of bb, lin and cnd per mode")

    proof = commands.add_parser("proof", help="prove the committed model against the "
                                "checkout and fresh ngspice runs")
    proof.add_argument("--pad", default=DEFAULT_PAD)
    proof.add_argument("--workers", type=int, default=None)
    proof.add_argument("--per-table", type=int, default=2, choices=[1, 2],
                       help="grid entries simulated a table (default 2; CI takes 1)")
    proof.add_argument("--modes", default="all", choices=["all", "ci"],
                       help="every mode of the committed model, or the pad's ci_modes")

    options = commands.add_parser("options", help="the option study: the decks' options "
                                  "against sign-off's")
    options.add_argument("--pad", default=DEFAULT_PAD)
    options.add_argument("--points", default="all", choices=["all", "ci"],
                         help="the whole fixed list, or CI's one point")
    options.add_argument("--candidates", default=None,
                         help="option sets to compare, separated by ';' (default: the decks')")
    options.add_argument("--release", action="store_true",
                         help="write the committed study record beside the committed model")
    options.add_argument("--decks", default=None,
                         help="only the points that render these deck templates, separated "
                              "by ','; with --release they join the committed study")
    options.add_argument("--workers", type=int, default=None)

    sweep = commands.add_parser("sweep", help="dense sweeps for the PVT grid and the index")
    sweep.add_argument("--pad", default=DEFAULT_PAD)
    sweep.add_argument("kind", choices=["grid", "index"])
    sweep.add_argument("--workers", type=int, default=None)

    decide = commands.add_parser("decide", help="the decision run: every built mode's "
                                 "nominal tables against the kit on one netlist")
    decide.add_argument("--pad", default=DEFAULT_PAD)
    decide.add_argument("--netlist", required=True, choices=["plain", "extracted"])
    decide.add_argument("--workers", type=int, default=None)

    commands.add_parser("pending", help="print signoff/pending; fail on a missed accuracy "
                        "check")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "extract":
            from . import extract
            return extract.main(args.pad, args.build)
        if args.command == "sample":
            from . import identify, sample
            path, out, units = sample.sample(args.pad, args.modes, args.budget, args.workers,
                                             args.build, args.resimulate)
            for unit in units:
                print(f"upvt sample: {identify.summary(unit)}")
            counts = out["transients"]
            print(f"upvt sample: {out['points_used']} PVT points"
                  + (f" of the budget's {args.budget}" if args.budget is not None else "")
                  + f"; {counts['simulated']} transients simulated, {counts['cached']} read "
                  f"from the cache, {counts['release']} entries taken from the committed "
                  f"model; written to {path}")
            return 0
        if args.command == "fit":
            from . import model
            path = model.fit(args.pad, args.model, args.build, args.release,
                             args.from_release)
            print(f"upvt fit: {path}")
            if args.release:
                process = pads.load(args.pad)["process"]
                print(f"upvt fit: {model.release_path(args.pad, process, args.model)}")
            return 0
        if args.command == "predict":
            from . import predict
            return predict.main(args.pad, args.corner, args.out, args.build)
        if args.command == "check":
            from . import check
            return check.main(args.pad, args.holdout, args.seed, args.report, args.workers,
                              args.build, args.entries, args.release, args.families,
                              args.modes)
        if args.command == "proof":
            from . import proof
            return proof.main(args.pad, args.build, args.workers, args.per_table, args.modes)
        if args.command == "options":
            from . import study
            return study.main(args.pad, args.points, args.candidates, args.workers,
                              args.build, args.release, args.decks)
        if args.command == "sweep":
            from . import sweep
            return sweep.main(args.pad, args.kind, args.workers, args.build)
        if args.command == "decide":
            from . import decide
            return decide.main(args.pad, args.netlist, None, args.workers, args.build)
        if args.command == "pending":
            from . import pending
            return pending.main()
    except (kit.KitError, pads.PadError) as error:
        print(f"upvt {args.command}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        from . import corner, extract, model, ngspice, sample
        if isinstance(error, (model.ModelError, sample.SampleError, ngspice.RunError,
                              corner.CornerError, extract.ExtractError)):
            print(f"upvt {args.command}: {error}", file=sys.stderr)
            return 2
        raise
    return 2


if __name__ == "__main__":
    sys.exit(main())
