# ------------------------------------------------------------------------------
# plots.py   datasheet plots from bench run folders
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import loop, measure, oscillator


def tuning_curves(folder, vdd, target):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    vctrl = oscillator.window(vdd)
    for band in oscillator.BANDS:
        frequency = []
        for index in range(len(vctrl)):
            rises, _ = oscillator.clock_edges_after(folder / f"osc_band{band}" / f"curve_{index}.txt",
                                               vdd, oscillator.OSC_SETTLE)
            if len(rises) < 4:
                slow = folder / f"osc_band{band}" / f"slow_{index}" / "curve_0.txt"
                rises, _ = oscillator.clock_edges_after(slow, vdd, oscillator.OSC_SETTLE)
            frequency.append((len(rises) - 1) / (rises[-1] - rises[0]))
        axis.plot(vctrl, np.array(frequency) / 1e9, marker="o", markersize=3, label=f"band {band}")
    axis.axhspan(2.5, 5.0, color="0.92", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator tuning, tt, 25 °C, schematic")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock_transient(folder, vdd, target):
    table = measure.read_table(folder / "loop" / "loop.txt", ["v(ref)", "v(fb)", "v(xpll.vctrl)"])
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > loop.RELEASE_TIME + loop.PERIOD / 2]
    phase = measure.phase_errors(ref, fb, loop.PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(phase["time"] * 1e9, phase["error"] * 1e12, marker=".", markersize=3)
    top.axvline(loop.STEP_TIME * 1e9, color="0.5", linestyle="--")
    top.set_ylabel("phase error (ps)")
    top.set_title("Lock after a 100 ps reference step, schematic, N = 20")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, table["v(xpll.vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots from the osc and loop run folders.")
    parser.add_argument("--osc", help="run folder of the osc bench")
    parser.add_argument("--loop", help="run folder of the loop bench")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.osc:
            tuning_curves(Path(args.osc), args.vdd, out / "tuning_curves.png")
        if args.loop:
            lock_transient(Path(args.loop), args.vdd, out / "lock_transient.png")
    except (OSError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
