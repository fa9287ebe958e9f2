# ------------------------------------------------------------------------------
# tuning.py   ring tuning curves, window and lock band
# ------------------------------------------------------------------------------

import re
import resource
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import DECKS, ROOT, SimulationError
from benches.stimulus import code_bits


REFERENCE        = 250e6
BANDS            = range(8)
WINDOW_EDGE      = 0.15
VCTRL_POINTS     = 3
LOCK_RATIO       = 20
OSC_DECK         = DECKS / "osc.sp"
FILTER           = ROOT / "circuits" / "lfilt.sp"
FILTER_NETWORK   = ("r_zero", "c_int", "c_ripple")

# The mended ring at ss, band 7, is within 30 ppm of its final frequency
# 1.5 ns after enable, and 1 ns windows at the shared 2 ps step scatter by
# about 50 ppm (ring convergence test).
OSC_SETTLE       = 1.5e-9
OSC_WINDOW       = 1.0e-9

MIN_EDGES        = 3
BAND_SPACING_MAX = 1.35     # a band over the one below, above the 1.26 step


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


# ------------------------------------------------------------------------------
# Lock band
# ------------------------------------------------------------------------------

def lock_band(curves, target, vdd):
    """The band whose mid-window frequency is nearest the target, as the search keeps it."""
    middle = vdd / 2
    distance = {band: abs(np.interp(middle, *curve) - target) for band, curve in curves.items()}
    band = min(distance, key=lambda key: (distance[key], key))
    vctrl, frequency = curves[band]
    if not frequency[0] <= target <= frequency[-1]:
        raise SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window")
    return band, float(np.interp(target, frequency, vctrl))
