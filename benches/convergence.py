# ------------------------------------------------------------------------------
# convergence.py   ring frequency against maximum step and reltol
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import measure, oscillator
from benches.context import Context
from benches.spice import SimulationError

DECK    = Path(__file__).resolve().parent / "ring_convergence.sp"
WIDTH   = 10e-9
START   = 2e-9
WINDOWS = 3
STEPS   = (4e-12, 2e-12, 1e-12, 0.5e-12)
RELTOLS = ("", "1e-4")
# corner, band and vctrl: the slowest corner's lock band, and tt near 5 GHz
CASES   = {"ss": ("ss", 7, 0.284), "tt": ("tt", 6, 0.360)}
# Band-capacitor nodes saved beside the clock, whose window means show a
# state that still moves after enable.
NODES   = ["v(xvco.r1c7)", "v(xvco.r2c7)", "v(xvco.r1c1)", "v(xvco.r2c1)", "v(xvco.vbp)", "v(xvco.vbn)"]


def window_means(time, value, start, width, count):
    means = []
    for index in range(count):
        low, high = start + index * width, start + (index + 1) * width
        inside = (time >= low) & (time < high)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasurementError(f"no samples between {low:g} and {high:g} s")
        segment = time[inside]
        means.append(float(np.trapezoid(value[inside], segment) / (segment[-1] - segment[0])))
    return np.array(means)


def run_case(ctx, folder, band, vctrl, stop, step, reltol, start, count, reread=False):
    options = f"reltol={reltol}" if reltol else ""
    cpu = float("nan") if reread else oscillator.run_osc(ctx, folder, band, vctrl, stop, step, options, DECK)
    table = measure.read_table(folder / "osc.txt", ["v(clk_out)"] + NODES)
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{folder} ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    rises = measure.crossings(time, table["v(clk_out)"], ctx.vdd / 2, "rise")
    frequencies = oscillator.window_frequencies(rises, start, WIDTH, count)
    nodes = {name: window_means(time, table[name], start, WIDTH, count) for name in NODES}
    return frequencies, nodes, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring frequency in 10 ns windows against step and reltol.")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="corner and band to run, every case if not given")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    parser.add_argument("--start", type=float, default=START, help="first window's start, s")
    parser.add_argument("--steps", default=",".join(f"{step:g}" for step in STEPS))
    parser.add_argument("--reltols", default=",".join(value or "default" for value in RELTOLS))
    parser.add_argument("--workdir", default="build/convergence")
    parser.add_argument("--reread", action="store_true", help="measure the records of an earlier run")
    args = parser.parse_args(argv)

    steps = [float(value) for value in args.steps.split(",")]
    reltols = ["" if value == "default" else value for value in args.reltols.split(",")]
    stop = args.start + args.windows * WIDTH
    try:
        for case in args.case or sorted(CASES):
            corner, band, vctrl = CASES[case]
            ctx = Context(corner, None, Path(args.workdir) / case)
            print(f"* {ctx.corner}, {ctx.temp:g} C, band {band}, vctrl {vctrl:.3f} V, "
                  f"windows of {WIDTH * 1e9:g} ns from {args.start * 1e9:g} ns, schematic")
            for reltol in reltols:
                for step in steps:
                    label = f"step{step * 1e12:g}p_reltol{reltol or 'default'}"
                    frequencies, nodes, cpu = run_case(ctx, ctx.workdir / label, band, vctrl,
                                                       stop, step, reltol, args.start, args.windows,
                                                       args.reread)
                    report(f"{case} {label}", frequencies, nodes, cpu)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


def report(label, frequencies, nodes, cpu):
    print(f"case {label}: cpu_min = {cpu / 60:.2f}")
    print("  frequency_ghz   " + " ".join(f"{value / 1e9:.6f}" for value in frequencies))
    print("  step_ppm        " + " ".join(
        f"{value:+.1f}" for value in np.diff(frequencies) / frequencies[:-1] * 1e6))
    print(f"  wander_ppm      {oscillator.wander_ppm(frequencies[1:]):.1f} after the first window")
    for name, means in nodes.items():
        print(f"  {name:<15} " + " ".join(f"{value * 1e3:.2f}" for value in means) + " mV")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
