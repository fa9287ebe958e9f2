# ------------------------------------------------------------------------------
# oscillator.py   tuning curves, band summary and temperature drift
# ------------------------------------------------------------------------------

import re

import numpy as np

from benches import measure, spice
from benches.settings import SHUNT, WRITE_SETTINGS
from benches.spice import SimulationError
from benches.stimulus import code_bits, driven, step_edges, tile_load

REFERENCE = 250e6
BANDS = range(8)
WINDOW_EDGE = 0.15
VCTRL_POINTS = 3
LOCK_RATIO = 20
OSC_SETTLE = 0.6e-9
OSC_STOP = 3.6e-9
OSC_MAX_STEP = 2e-12


def window(vdd, points=VCTRL_POINTS):
    return np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, points)


def oscillator_deck(ctx, band, vctrl_values, stop=OSC_STOP):
    vdd = ctx.vdd
    lines = [f"oscillator band {band}", ctx.preamble(),
             f"Vpll vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    for name, level in code_bits(band, ["b0", "b1", "b2"]).items():
        lines.append(driven(name, vdd, level))
    lines.append(driven("en", vdd, edges=step_edges([(0, 0), (50e-12, 1)])))
    lines.append(driven("div_rst", vdd, 0))
    lines += [
        f"Vtune tune 0 {vctrl_values[0]:.4g}",
        "Rtune tune vctrl 1k",
        "Ctune vctrl 0 1p",
        "Xvco vctrl b0 b1 b2 en tap vdd 0 vco",
        "Xobuf tap clk_out clk_div vdd 0 obuf",
        "Xdiv2 clk_div div_rst half vdd 0 div2",
        "Cw_tap tap 0 {wire_cap}",
        "Cw_div clk_div 0 {wire_cap}",
        "Chalf half 0 1f",
        tile_load("clk_out"),
        f".options method=trap {SHUNT}",
        ".control",
        *WRITE_SETTINGS,
        "save v(clk_out)",
    ]
    for index, value in enumerate(vctrl_values):
        lines += [
            f"alter vtune dc = {value:.5g}",
            f"tran 1p {stop:.4g} 0 {OSC_MAX_STEP:.4g}",
            f"wrdata curve_{index}.txt v(clk_out)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_edges_after(path, vdd, settle):
    table = measure.read_table(path, ["v(clk_out)"])
    time, wave = table["time"], table["v(clk_out)"]
    keep = time >= settle
    return (measure.crossings(time[keep], wave[keep], vdd / 2, "rise"),
            measure.crossings(time[keep], wave[keep], vdd / 2, "fall"))


def tuning_curve(ctx, band, vctrl_values, label="osc"):
    folder = ctx.workdir / f"{label}_band{band}"
    spice.run(oscillator_deck(ctx, band, vctrl_values), folder, f"band{band}")
    frequencies, duties = [], []
    for index, vctrl in enumerate(vctrl_values):
        rises, falls = clock_edges_after(folder / f"curve_{index}.txt", ctx.vdd, OSC_SETTLE)

        # A slow point gets one longer run, sized from the edges it did show,
        # before it counts as stopped.
        if len(rises) < 4:
            stop = 4 * OSC_STOP
            if len(rises) >= 2:
                stop = min(stop, OSC_SETTLE + 5 * (rises[-1] - rises[0]) / (len(rises) - 1))
            slow = folder / f"slow_{index}"
            spice.run(oscillator_deck(ctx, band, [vctrl], stop), slow, f"band{band}")
            rises, falls = clock_edges_after(slow / "curve_0.txt", ctx.vdd, OSC_SETTLE)
        if len(rises) < 4:
            raise SimulationError(f"band {band} at vctrl {vctrl:.3f} V does not oscillate")

        frequencies.append((len(rises) - 1) / (rises[-1] - rises[0]))
        duties.append(measure.duty_cycle(rises, falls))
    return np.array(frequencies), np.array(duties)


def oscillator(ctx):
    vctrl = window(ctx.vdd)
    curves, duties = {}, []
    for band in BANDS:
        frequency, duty = tuning_curve(ctx, band, vctrl)
        curves[band] = (vctrl, frequency)
        duties.append(duty)
        print(f"* band {band}: " + " ".join(f"{value / 1e9:.3f}" for value in frequency) + " GHz")
    summary = measure.band_summary(curves)
    band, _ = lock_band(curves, LOCK_RATIO * REFERENCE, ctx.vdd)
    kvco = measure.kvco(*curves[band], LOCK_RATIO * REFERENCE)
    duty = np.concatenate(duties)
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
    }


def lock_band(curves, target, vdd):
    """The band whose mid-window frequency is nearest the target, as the search keeps it."""
    middle = vdd / 2
    distance = {band: abs(np.interp(middle, *curve) - target) for band, curve in curves.items()}
    band = min(distance, key=lambda key: (distance[key], key))
    vctrl, frequency = curves[band]
    if not frequency[0] <= target <= frequency[-1]:
        raise SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window")
    return band, float(np.interp(target, frequency, vctrl))


def held_band_margin(ctx):
    """Least margin by which a band chosen at one end of the temperature range
    still reaches its target inside the window at the other, over every N."""
    vctrl = np.array([WINDOW_EDGE, ctx.vdd / 2, ctx.vdd - WINDOW_EDGE])
    header = ctx.header
    curves = {}
    for temp in (0, 100):
        ctx.header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.MULTILINE)
        curves[temp] = {band: tuning_curve(ctx, band, vctrl, f"drift_t{temp}")[0] for band in BANDS}
    ctx.header = header

    margins = []
    for ratio in range(10, 21, 2):
        target = ratio * REFERENCE
        for chosen, running in ((0, 100), (100, 0)):
            band = min(BANDS, key=lambda key: (abs(curves[chosen][key][1] - target), key))
            low, _, high = curves[running][band]
            margin = min(target - low, high - target) / target * 100
            print(f"* N {ratio}: band {band} chosen at {chosen} C, "
                  f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz at {running} C, margin {margin:.1f} %")
            margins.append(margin)
    return {"held_band_margin_pct": min(margins)}


def osc_bench(ctx, args):
    return oscillator(ctx)


def drift_bench(ctx, args):
    return held_band_margin(ctx)
