# ------------------------------------------------------------------------------
# oscillator.py   tuning curves, band summary and temperature drift
# ------------------------------------------------------------------------------

import re

import numpy as np

from benches import measure
from benches.settings import TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS
from benches.steps.tuning import (BANDS, BAND_SPACING_MAX, LOCK_RATIO, OSC_SETTLE, REFERENCE,
                                  WINDOW_EDGE, curve_point, lock_band, point_folder, run_osc,
                                  window, window_frequencies, window_values)


SETTLE_WINDOW    = 3.0e-9

# band limits of the architecture, section 4
BAND7_TOP_MIN    = 5.5e9
BAND0_LOW_MAX    = 2.25e9


# ------------------------------------------------------------------------------
# Window measurements
# ------------------------------------------------------------------------------

def settle_ppm(frequencies):
    """Change of the last window's frequency against the one before, in ppm."""
    values = window_values(frequencies)
    return float((values[-1] - values[-2]) / values[-2] * 1e6)


# ------------------------------------------------------------------------------
# Curve points
# ------------------------------------------------------------------------------

def settle_run(ctx, band, vctrl, label="settle"):
    """Frequency in two windows after the settle time, and CPU seconds.
    The ring's enable kicks vctrl, and the run holds vctrl on the loop
    filter's network so that the kick recovers as it does in the loop."""
    folder = ctx.workdir / f"{label}_band{band}"
    stop = OSC_SETTLE + 2 * SETTLE_WINDOW
    cpu = run_osc(ctx, folder, band, vctrl, stop, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, network=True)
    table = measure.read_table(folder / "osc.txt", ["v(clk_out)"])
    rises = measure.crossings(table["time"], table["v(clk_out)"], ctx.vdd / 2, "rise")
    return window_frequencies(rises, OSC_SETTLE, SETTLE_WINDOW, 2), cpu


# ------------------------------------------------------------------------------
# Osc bench
# ------------------------------------------------------------------------------

def oscillator(ctx):
    vctrl = window(ctx.vdd)
    curves, duties, cpu = {}, {}, 0.0

    # Fastest band first, so that each slower band's window is sized from the
    # band above it instead of a second run.
    for band in sorted(BANDS, reverse=True):
        frequency, duty = [], []
        for index, value in enumerate(vctrl):
            expected = curves[band + 1][1][index] / BAND_SPACING_MAX if band + 1 in curves else None
            point = curve_point(ctx, point_folder(ctx, "osc", band, index), band, value, expected)
            frequency.append(point[0])
            duty.append(point[1])
            cpu += point[2]
        curves[band] = (vctrl, np.array(frequency))
        duties[band] = duty
    for band in BANDS:
        print(f"* band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in curves[band][1]) + " GHz")
    summary = measure.band_summary(curves)
    band, _ = lock_band(curves, LOCK_RATIO * REFERENCE, ctx.vdd)
    kvco = measure.kvco(*curves[band], LOCK_RATIO * REFERENCE)
    duty = np.array(list(duties.values()))

    # the lock band at mid-window, after the settle time
    windows, settle_cpu = settle_run(ctx, band, ctx.vdd / 2)
    cpu += settle_cpu
    print(f"* band {band} at {ctx.vdd / 2:.4f} V: " + " then ".join(
        f"{value / 1e9:.6f}" for value in windows) + f" GHz in {SETTLE_WINDOW * 1e9:g} ns windows "
        f"from {OSC_SETTLE * 1e9:g} ns, behind the loop filter's network")

    scale_low, scale_high = measure.coverage_scale(curves)
    print(f"* 2.5 to 5.0 GHz stay covered with 10% overlap for a common factor of "
          f"{scale_low:.3f} to {scale_high:.3f} on every band's frequency")

    band7_top = curves[7][1][-1]
    band0_low = curves[0][1][0]
    print(f"* band limits: band 7 top {band7_top / 1e9:.3f} GHz (above {BAND7_TOP_MIN / 1e9:g} at ss), "
          f"band 0 bottom {band0_low / 1e9:.3f} GHz (below {BAND0_LOW_MAX / 1e9:g} at ff)")
    print(f"* schematic, {ctx.corner}, {ctx.temp:g} C, maximum step {TRANSISTOR_MAX_STEP * 1e12:g} ps, "
          f"options '{TRANSISTOR_OPTIONS}'")
    return {
        "fmin_ghz": summary["fmin"] / 1e9,
        "fmax_ghz": summary["fmax"] / 1e9,
        "overlap_pct": summary["overlap_pct"],
        "span_ratio": summary["span_ratio"],
        "tuning_ratio_min": min(summary["ratios"].values()),
        "kvco_ghz_per_v": kvco / 1e9,
        "kvco_per_f": kvco / (LOCK_RATIO * REFERENCE),
        "duty_pct_min": 100 * duty.min(),
        "duty_pct_max": 100 * duty.max(),
        "lock_band": band,
        "settle_ppm": settle_ppm(windows),
        "band7_top_ghz": band7_top / 1e9,
        "band0_bottom_ghz": band0_low / 1e9,
        "coverage_scale_low": scale_low,
        "coverage_scale_high": scale_high,
        "cpu_minutes": cpu / 60,
    }


# ------------------------------------------------------------------------------
# Drift bench
# ------------------------------------------------------------------------------

def at_temperature(ctx, temp):
    ctx.header = re.sub(r"^\.temp .*$", f".temp {temp}", ctx.header, flags=re.MULTILINE)


def held_band_margin(ctx):
    """Least margin by which a band chosen at one end of the temperature range
    still reaches its target inside the window at the other, over every N."""
    header, cpu = ctx.header, 0.0
    edges = {"low": WINDOW_EDGE, "mid": ctx.vdd / 2, "high": ctx.vdd - WINDOW_EDGE}
    points = {}

    def frequency(temp, band, edge):
        nonlocal cpu
        if (temp, band, edge) not in points:
            expected = None
            if edge == "mid" and (temp, band + 1, "mid") in points:
                expected = points[(temp, band + 1, "mid")] / BAND_SPACING_MAX
            elif edge == "low":
                expected = frequency(temp, band, "mid") / 2
            at_temperature(ctx, temp)
            folder = ctx.workdir / f"drift_t{temp}_band{band}" / edge
            value, _, seconds = curve_point(ctx, folder, band, edges[edge], expected)
            points[(temp, band, edge)] = value
            cpu += seconds
        return points[(temp, band, edge)]

    # The middles decide the chosen bands, from the fastest band down to the
    # first below every target, and only the chosen bands need their window
    # ends at the other temperature.
    ratios = range(10, 21, 2)
    try:
        mids = {}
        for temp in (0, 100):
            mids[temp] = {}
            for band in sorted(BANDS, reverse=True):
                mids[temp][band] = frequency(temp, band, "mid")
                if mids[temp][band] < min(ratios) * REFERENCE:
                    break
        margins = []
        for ratio in ratios:
            target = ratio * REFERENCE
            for chosen, running in ((0, 100), (100, 0)):
                band = min(mids[chosen], key=lambda key: (abs(mids[chosen][key] - target), key))
                low, high = frequency(running, band, "low"), frequency(running, band, "high")
                margin = min(target - low, high - target) / target * 100
                print(f"* N {ratio}: band {band} chosen at {chosen} C, "
                      f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz at {running} C, margin {margin:.1f} %")
                margins.append(margin)
    finally:
        ctx.header = header
    print(f"* schematic, {ctx.corner}, {len(points)} points, maximum step {TRANSISTOR_MAX_STEP * 1e12:g} ps")
    return {"held_band_margin_pct": min(margins), "cpu_minutes": cpu / 60}


def osc_bench(ctx, args):
    return oscillator(ctx)


def drift_bench(ctx, args):
    return held_band_margin(ctx)
