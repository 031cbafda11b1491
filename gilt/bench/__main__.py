"""Run one bench: under signoff from its environment, or locally with --corner and --temp."""

import argparse
import sys

from gilt import bench
from gilt.amp.check import CheckError
from gilt.bench.measure import MeasureError
from gilt.benchpost import PostError
from gilt.spice import SpiceError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(bench.BENCHES))
    parser.add_argument("--corner", help="run locally at this corner")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--seed", type=int, help="with --corner: draw mismatch from this seed")
    parser.add_argument("--dc", type=float, default=0.0, help="chop only: differential DC input (V)")
    parser.add_argument("--out", default="build/bench")
    args = parser.parse_args(argv)
    if args.dc and args.name != "chop":
        parser.error("--dc is taken by the chop bench only")
    try:
        if args.corner:
            suffix = ("" if args.seed is None else f"_seed{args.seed}") + (f"_dc{args.dc:g}" if args.dc else "")
            context = bench.local(args.corner, args.temp, f"{args.out}/{args.name}_{args.corner}_{args.temp:g}{suffix}",
                                  seed=args.seed)
        else:
            context = bench.from_environment()
        figures, notes = bench.BENCHES[args.name](context, dc=args.dc) if args.dc else bench.BENCHES[args.name](context)
        print("\n".join(bench.report(figures, notes)))
    except (bench.BenchError, CheckError, MeasureError, PostError, SpiceError) as error:
        print(f"{args.name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
