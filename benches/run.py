# ------------------------------------------------------------------------------
# run.py   command benches of the sign-off
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys

from benches import measure
from benches.context import Context
from benches.crossings import CROSSINGS
from benches.spice import SimulationError
from model.checks import ModelError

# bench name, module, function taking (ctx, args) and returning figures
BENCHES = {
    "osc":   ("benches.oscillator",  "osc_bench"),
    "drift": ("benches.oscillator",  "drift_bench"),
    "loop":  ("benches.loop",        "loop_bench"),
    "model": ("benches.model_bench", "model_bench"),
    "fits":  ("benches.fits",        "fits_bench"),
    "standby": ("benches.standby",   "standby_bench"),
    "restart_drift": ("benches.standby", "drift_bench"),
    "wake":    ("benches.wake",      "wake_bench"),
    "divider": ("benches.divider",   "divider_bench"),
    "ring_start": ("benches.divider", "ring_start_bench"),
    "logic": ("benches.logic",       "logic_bench"),
    "power": ("benches.power",       "power_bench"),
    "pfdcp": ("benches.pfdcp_bench", "pfdcp_bench"),
    "refdel": ("benches.refdel_bench", "refdel_bench"),
    "restart": ("benches.restart_bench", "restart_bench"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="PLL command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--crossing", choices=sorted(CROSSINGS),
                        help="a crossed condition of benches/crossings.py instead of --corner and --temp")
    parser.add_argument("--workdir")
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="wire load on every local net, in units of the 0.15 fF estimate")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models")
    parser.add_argument("--full", action="store_true",
                        help="loop: the whole 500 ns transistor loop instead of the two runs")
    args = parser.parse_args(argv)

    module, function = BENCHES[args.bench]
    try:
        bench = getattr(importlib.import_module(module), function)
        ctx = Context(args.corner, args.temp, args.workdir, args.wire_scale, args.crossing)
        figures = bench(ctx, args)
    except (SimulationError, measure.MeasurementError, ModelError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
