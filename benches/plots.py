# ------------------------------------------------------------------------------
# plots.py   datasheet plots from bench run folders
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import measure
from benches.steps import pll_runs, tuning


def tuning_curves(folder, vdd, target, label="tt, 25 °C"):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    vctrl = tuning.window(vdd)
    for band in tuning.BANDS:
        frequency = []
        for index in range(len(vctrl)):
            point = folder / f"osc_band{band}" / f"point_{index}"
            if (point / "slow").is_dir():
                point = point / "slow"
            frequency.append(tuning.read_point(point, vdd)[0])
        axis.plot(vctrl, np.array(frequency) / 1e9, marker="o", markersize=3, label=f"band {band}")
    axis.axhspan(2.5, 5.0, color="0.92", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, {label}, schematic")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock_transient(folder, vdd, target):
    # settling runs of the two-run bench, else the whole transistor loop
    runs = sorted(folder.glob("settle_n*/settle.txt"), key=lambda path: -int(path.parent.name[8:]))
    if runs:
        records = [(path, "v(vctrl)", f"N = {path.parent.name[8:]}", "v(refd)") for path in runs]
        title = "Settling after a 100 ps reference step, transistor detector and pump, schematic"
    else:
        records = [(folder / "loop" / "loop.txt", "v(xpll.vctrl)", "N = 20", "v(xpll.refd)")]
        title = "Lock after a 100 ps reference step, schematic, N = 20"

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    # the phase at the detector's inputs, against the delayed reference
    for path, vctrl, label, reference in records:
        table = measure.read_table(path, [reference, "v(fb)", vctrl])
        time = table["time"]
        ref = measure.crossings(time, table[reference], vdd / 2, "rise")
        fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
        ref = ref[ref > pll_runs.RELEASE_TIME + pll_runs.PERIOD / 2]
        phase = measure.phase_errors(ref, fb, pll_runs.PERIOD)
        top.plot(phase["time"] * 1e9, phase["error"] * 1e12, marker=".", markersize=3, label=label)
        bottom.plot(time * 1e9, table[vctrl] * 1e3, linewidth=0.6, label=label)
    top.axvline(pll_runs.STEP_TIME * 1e9, color="0.5", linestyle="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def phase_noise(frequency, levels, corner, target):
    """Output phase noise by source, levels in 1/Hz keyed by source."""
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for name, level in levels.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axis.semilogx(frequency, 10 * np.log10(level), label=name, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Phase noise at 5 GHz by source, {corner}, model estimate")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots from the osc and loop run folders.")
    parser.add_argument("--osc", help="run folder of the osc bench")
    parser.add_argument("--loop", help="run folder of the loop bench")
    parser.add_argument("--noise", help="run folder of the model bench")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--label", default="tt, 25 °C", help="corner and temperature of the osc run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.osc:
            tuning_curves(Path(args.osc), args.vdd, out / "tuning_curves.png", args.label)
        if args.loop:
            lock_transient(Path(args.loop), args.vdd, out / "lock_transient.png")
        if args.noise:
            record = json.loads((Path(args.noise) / "phase_noise.json").read_text())
            levels = {name: np.array(level) for name, level in record["levels"].items()}
            phase_noise(np.array(record["frequency"]), levels, record["corner"],
                        out / "phase_noise.png")
    except (OSError, KeyError, ValueError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
