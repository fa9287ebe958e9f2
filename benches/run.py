# ------------------------------------------------------------------------------
# run.py   command benches of the sign-off
# ------------------------------------------------------------------------------

import argparse
import sys

from benches import loop, measure, oscillator
from benches.context import Context
from benches.spice import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(description="PLL benches: osc, drift, loop.")
    parser.add_argument("bench", choices=["osc", "drift", "loop"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models")
    args = parser.parse_args(argv)

    try:
        ctx = Context(args.corner, args.temp, args.workdir)
        if args.bench == "osc":
            figures = oscillator.oscillator(ctx)
        elif args.bench == "drift":
            figures = oscillator.held_band_margin(ctx)
        else:
            blocks = [name for name in args.behavioural.split(",") if name]
            figures = loop.loop(ctx, blocks)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
