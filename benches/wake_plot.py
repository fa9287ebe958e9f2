# ------------------------------------------------------------------------------
# wake_plot.py   generates doc/plots/wake_transient.png from a wake run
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

WINDOW = (-30e-9, 30e-9)    # vctrl around the release, the wake edge inside


def wake_transient(folder, target):
    record = json.loads((folder / "wake_record.json").read_text())
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.8, 4.6), dpi=100)
    for ratio, run in sorted(record["runs"].items(), key=lambda item: int(item[0])):
        if not run["transistor_ps"]:
            raise measure.MeasurementError(f"N {ratio} has no phase errors")
        cycles = np.arange(len(run["transistor_ps"]))
        line, = top.plot(cycles, run["transistor_ps"], marker="o", markersize=3,
                         label=f"N = {ratio}, transistors")
        if run["model_ps"]:
            top.plot(cycles, run["model_ps"], linestyle="--", color=line.get_color(),
                     label=f"N = {ratio}, model")

        table = measure.read_table(folder / f"wake_n{ratio}" / "wake.txt", ["v(xpll.vctrl)"])
        release = run["times_ns"]["release"] * 1e-9
        time = table["time"]
        inside = (time > release + WINDOW[0]) & (time < release + WINDOW[1])
        bottom.plot((time[inside] - release) * 1e9,
                    (table["v(xpll.vctrl)"][inside] - run["vctrl_lock"]) * 1e3,
                    linewidth=0.7, color=line.get_color(), label=f"N = {ratio}")
        hold = (run["times_ns"]["hold_close"] * 1e-9 - release) * 1e9
        bottom.axvline(hold, color=line.get_color(), linestyle=":", linewidth=0.8)
    top.set_xlabel("fb cycle after the release")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Wake bench, pll_ctrl in the loop, {record['label']}", fontsize=8)
    top.legend(fontsize=6)
    top.grid(alpha=0.3)
    bottom.axvline(0.0, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("time from the release (ns), dotted where hold closes")
    bottom.set_ylabel("vctrl less lock (mV)")
    bottom.legend(fontsize=6)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake plot from a wake bench run folder.")
    parser.add_argument("folder", help="run folder of the wake bench")
    parser.add_argument("--out", default="doc/plots/wake_transient.png")
    args = parser.parse_args(argv)
    try:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        wake_transient(Path(args.folder), Path(args.out))
    except (OSError, KeyError, ValueError, measure.MeasurementError) as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
