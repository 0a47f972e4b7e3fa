import argparse
import sys

from . import kit, pads

DEFAULT_PAD = "sky130_fd_io__top_gpiov2"


def build_parser():
    parser = argparse.ArgumentParser(prog="upvt", description="sky130_fd_io pad Liberty "
                                     "over VCCD, VDDIO and temperature")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)

    sample = commands.add_parser("sample", help="simulate the pad on the PVT grid")
    sample.add_argument("--pad", default=DEFAULT_PAD)
    sample.add_argument("--modes", default=None,
                        help="values per mode pin, e.g. dm=110,slow=0 (default: the pad's)")
    sample.add_argument("--budget", type=int, default=None, help="PVT points at most")
    sample.add_argument("--workers", type=int, default=None,
                        help="ngspice processes at once (default: the core count)")

    fit = commands.add_parser("fit", help="fit the surrogate to the samples")
    fit.add_argument("--pad", default=DEFAULT_PAD)
    fit.add_argument("--model", default="cnd", choices=["cnd"])

    predict = commands.add_parser("predict", help="write Liberty at a corner")
    predict.add_argument("--pad", default=DEFAULT_PAD)
    predict.add_argument("--corner", required=True, help="vccd=V,vddio=V,temp=C")
    predict.add_argument("--out", default="build/lib/")

    check = commands.add_parser("check", help="held-out corners and the kit comparison")
    check.add_argument("--pad", default=DEFAULT_PAD)
    check.add_argument("--holdout", type=int, default=2, help="held-out corners (default 2)")
    check.add_argument("--seed", type=int, default=2000, help="held-out draw (default 2000)")
    check.add_argument("--report", default=None, help="markdown summary to write")
    check.add_argument("--workers", type=int, default=None)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "sample":
            from . import sample
            path, out = sample.sample(args.pad, args.modes, args.budget, args.workers,
                                      args.build)
            if args.budget is not None and args.budget > len(out["grid_points"]):
                print(f"upvt sample: refinement is not built, so {len(out['grid_points'])} "
                      f"of the {args.budget} PVT points of the budget were used")
            print(f"upvt sample: {out['transients']} transients, "
                  f"{len(out['failures'])} failed, written to {path}")
            for failure in out["failures"]:
                print(f"  failed {failure}")
            return 1 if out["failures"] else 0
        if args.command == "fit":
            from . import model
            path = model.fit(args.pad, args.model, args.build)
            print(f"upvt fit: {path}")
            return 0
        if args.command == "predict":
            from . import predict
            return predict.main(args.pad, args.corner, args.out, args.build)
        if args.command == "check":
            from . import check
            return check.main(args.pad, args.holdout, args.seed, args.report, args.workers,
                              args.build)
    except (kit.KitError, pads.PadError) as error:
        print(f"upvt {args.command}: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
