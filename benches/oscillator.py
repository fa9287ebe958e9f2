# ------------------------------------------------------------------------------
# oscillator.py   tuning curves, band summary and temperature drift
# ------------------------------------------------------------------------------

import re
import resource
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import ROOT, SimulationError
from benches.stimulus import code_bits

REFERENCE        = 250e6
BANDS            = range(8)
WINDOW_EDGE      = 0.15
VCTRL_POINTS     = 3
LOCK_RATIO       = 20
OSC_DECK         = Path(__file__).resolve().parent / "osc.sp"
FILTER           = ROOT / "circuits" / "lfilt.sp"
FILTER_NETWORK   = ("r_zero", "c_int", "c_ripple")

# The mended ring at ss, band 7, is within 30 ppm of its final frequency
# 1.5 ns after enable, and 1 ns windows at the shared 2 ps step scatter by
# about 50 ppm (ring convergence test).
OSC_SETTLE       = 1.5e-9
OSC_WINDOW       = 1.0e-9
SETTLE_WINDOW    = 3.0e-9
MIN_EDGES        = 3
BAND_SPACING_MAX = 1.35     # a band over the one below, above the 1.26 step

# band limits of the architecture, section 4
BAND7_TOP_MIN    = 5.5e9
BAND0_LOW_MAX    = 2.25e9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def filter_network(path=FILTER):
    """The loop filter's passive values, as expressions of its schematic."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: loop filter schematic not found")
    text = path.read_text()
    values = {}
    for name in FILTER_NETWORK:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\{{[^{{}}\n]+\}})\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{path}: {len(found)} lines set {name}, one needed")
        values[name] = found[0]
    return values


def run_osc(ctx, folder, band, vtune, stop, max_step, options="", deck=OSC_DECK, network=False):
    """Fill the oscillator deck through its include, run it, return its CPU seconds.
    With network, vctrl sits behind the loop filter's own network instead of
    the 1 kOhm and 1 pF source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = code_bits(band, ["b0", "b1", "b2"])

    # The deck parses both sources, so the network's values are always set.
    values = filter_network()
    (folder / "osc_settings.inc").write_text("\n".join([
        f".param b0={bits['b0']} b1={bits['b1']} b2={bits['b2']}",
        f".param vtune={vtune:.6g}",
        f".param filter_source={int(bool(network))}",
        *(f".param {name} = {value}" for name, value in values.items()),
        f".param tstop={stop:.6g} tmax={max_step:.6g}",
        f".options method=trap {SHUNT} {options}",
    ]) + "\n")
    title, _, body = Path(deck).read_text().partition("\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(title + "\n" + ctx.preamble() + body, folder, Path(deck).stem,
              solver=TRANSISTOR_SOLVER)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


# ------------------------------------------------------------------------------
# Window measurements
# ------------------------------------------------------------------------------

def window_frequencies(rises, start, width, count):
    """Mean frequency of the rising edges inside each of count consecutive windows."""
    try:
        rises = np.asarray(rises, dtype=float)
        start, width = float(start), float(width)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError("edges, start and width must be numeric") from error
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise measure.MeasurementError("rising edges must be finite and strictly increasing")
    if not (np.isfinite(start) and np.isfinite(width) and width > 0):
        raise measure.MeasurementError(f"window start {start:g} s and width {width:g} s are not valid")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise measure.MeasurementError(f"window count must be a whole number of at least 1, not {count!r}")

    frequencies = []
    for index in range(count):
        low, high = start + index * width, start + (index + 1) * width
        inside = rises[(rises >= low) & (rises < high)]
        if inside.size < 3:
            raise measure.MeasurementError(
                f"{inside.size} rising edges between {low * 1e9:.3f} and {high * 1e9:.3f} ns, at least 3 needed")

        # A window past the record's last edge would read the edges it has.
        if rises[-1] < high - 2 * (inside[-1] - inside[0]) / (inside.size - 1):
            raise measure.MeasurementError(f"the record ends before the window at {high * 1e9:.3f} ns")

        # The period is the slope of a line through every edge. Each edge sits
        # a few tenths of a picosecond off, in a pattern that beats between the
        # period and the time step, and the fit averages it where the two end
        # edges alone would not.
        index = np.arange(inside.size)
        period = np.polyfit(index, inside - inside[0], 1)[0]
        frequencies.append(1 / period)
    return np.array(frequencies)


def window_values(frequencies):
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError("frequencies must be numeric") from error
    if values.ndim != 1 or values.size < 2:
        raise measure.MeasurementError("at least two window frequencies are needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError("window frequencies must be finite and positive")
    return values


def settle_ppm(frequencies):
    """Change of the last window's frequency against the one before, in ppm."""
    values = window_values(frequencies)
    return float((values[-1] - values[-2]) / values[-2] * 1e6)


def wander_ppm(frequencies):
    """Half the spread of the window frequencies over their mean, in ppm."""
    values = window_values(frequencies)
    return float((values.max() - values.min()) / 2 / values.mean() * 1e6)


def window(vdd, points=VCTRL_POINTS):
    return np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, points)


# ------------------------------------------------------------------------------
# Curve points
# ------------------------------------------------------------------------------

def read_point(folder, vdd, settle=OSC_SETTLE):
    """Frequency and duty cycle at clk_out from the settle time to the record's end."""
    table = measure.read_table(Path(folder) / "osc.txt", ["v(clk_out)"])
    time, wave = table["time"], table["v(clk_out)"]
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    inside = rises[rises >= settle]
    if inside.size < MIN_EDGES:
        raise measure.MeasurementError(
            f"{folder}: {inside.size} rising edges after {settle * 1e9:.2f} ns, {MIN_EDGES} needed")
    frequency = window_frequencies(rises, settle, time[-1] - settle, 1)[0]
    duty = measure.duty_cycle(inside, falls[falls > inside[0]])
    return frequency, duty


def point_folder(ctx, label, band, index):
    return ctx.workdir / f"{label}_band{band}" / f"point_{index}"


def curve_point(ctx, folder, band, vctrl, expected=None):
    """One curve point, read once the ring has settled, with its CPU seconds.
    A lower bound on the frequency, where one is known, sizes the window."""
    stop = OSC_SETTLE + OSC_WINDOW
    if expected:
        stop = OSC_SETTLE + max(OSC_WINDOW, 1.02 * MIN_EDGES / expected)
    cpu = run_osc(ctx, folder, band, vctrl, stop, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS)
    try:
        frequency, duty = read_point(folder, ctx.vdd)
    except measure.MeasurementError:
        frequency = None

    # A slow point gets one longer run, sized from the edges it did show,
    # before it counts as stopped.
    if frequency is None:
        table = measure.read_table(folder / "osc.txt", ["v(clk_out)"])
        rises = measure.crossings(table["time"], table["v(clk_out)"], ctx.vdd / 2, "rise")
        rises = rises[rises >= OSC_SETTLE / 2]
        stop = OSC_SETTLE + 4 * OSC_WINDOW
        if rises.size >= 2:
            stop = min(stop, OSC_SETTLE + (MIN_EDGES + 1) * (rises[-1] - rises[0]) / (rises.size - 1))
        cpu += run_osc(ctx, folder / "slow", band, vctrl, stop, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS)
        try:
            frequency, duty = read_point(folder / "slow", ctx.vdd)
        except measure.MeasurementError as error:
            raise SimulationError(f"band {band} at vctrl {vctrl:.3f} V does not oscillate ({error})")
    return frequency, duty, cpu


def tuning_curve(ctx, band, vctrl_values, label="osc"):
    frequencies, duties = [], []
    for index, vctrl in enumerate(vctrl_values):
        frequency, duty, _ = curve_point(ctx, point_folder(ctx, label, band, index), band, vctrl)
        frequencies.append(frequency)
        duties.append(duty)
    return np.array(frequencies), np.array(duties)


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


def lock_band(curves, target, vdd):
    """The band whose mid-window frequency is nearest the target, as the search keeps it."""
    middle = vdd / 2
    distance = {band: abs(np.interp(middle, *curve) - target) for band, curve in curves.items()}
    band = min(distance, key=lambda key: (distance[key], key))
    vctrl, frequency = curves[band]
    if not frequency[0] <= target <= frequency[-1]:
        raise SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window")
    return band, float(np.interp(target, frequency, vctrl))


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
