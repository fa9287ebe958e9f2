# ------------------------------------------------------------------------------
# loop.py   closed loop: settling runs, transistor cycles, whole loop
# ------------------------------------------------------------------------------

import math
import re
import resource
import threading
from concurrent.futures import Future

import numpy as np

from benches import behavioural, measure, mismatch, pump, spice
from benches.oscillator import LOCK_RATIO, REFERENCE, BANDS, WINDOW_EDGE, lock_band, tuning_curve, window
from benches.settings import (SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER,
                              WRITE_SETTINGS)
from benches.spice import ROOT, SimulationError
from benches.stimulus import (clock_edges, code_bits, delay_bits, driven, static_controls, step_edges,
                               tile_load)
from model import search as band_search
from model import transient
from model.checks import ModelError

PERIOD            = 1 / REFERENCE
RATIOS            = range(10, 21, 2)
# Code 1 (10 uA) at the measured Kvco/f of about 2 /V puts the crossover near
# 7 MHz with the filter's first-cut values.
LOCK_PUMP_CODE    = 1
PUMP_SEEDS        = range(1, 21)
PHASE_STEP        = 100e-12
STEP_TIME         = 20e-9
NOT_REACHED       = 1e6

# curve points
CURVE_ENABLE      = 50e-12
CURVE_SETTLE      = 0.6e-9
CURVE_SPAN        = 1.0e-9
CURVE_EDGES       = 5
LOCAL_SPAN        = 15e-3
FIT_SPAN          = 50e-3

# settling runs
SETTLE_STOP       = 500e-9
SETTLE_START      = 2.0e-9
REF_EDGE          = 20e-12
FB_EDGE           = 10e-12
FB_WIDTH          = 60e-12
RELEASE_DELAY     = 15e-12
# Between the paced windows around the detector's edges nothing switches.
SETTLE_MAX_STEP   = 100e-12
RETRY_OPTIONS     = "abstol=1e-13 chgtol=1e-16"
PACE_STEP         = 10e-12
PACE_WIDE         = (150e-12, 300e-12)
PACE_NARROW       = (40e-12, 130e-12)
PACE_FALL         = (10e-12, 40e-12)
PACE_WIDE_CYCLES  = 30
SETTLED_CYCLES    = 20          # the static phase error's window

# transistor cycles
# With 1 TOhm on every node the open-loop deck at ff found no operating point
# by gmin or source stepping, and the restart block alone none at all. With
# 10 GOhm source stepping found it at tt and ff. It draws 70 pA at most,
# nothing next to the pump in a run of 13 ns.
CYCLES_SHUNT      = "rshunt=1e10"
START_TOLERANCE   = 1e-3        # V, the filter at t = 0 against vctrl_start
CYCLES_ENABLE     = 0.2e-9
CYCLES_RELEASE    = 2.0e-9      # the wake and power benches' release
# The ring is within 30 ppm of its rate 1.5 ns after enable, and no figure
# reads an fb edge before the first, a reference period after the release.
LOOP_RELEASE      = 1.0e-9
CYCLES_MARGIN     = 0.6e-9      # the power bench's
# The first fb edge falls a period after the release plus up to a ring period
# and the divider's delay, 0.3 ns at most, and the last pump pulse ends 0.1 ns
# after its edges. Spur and power then still read eight whole periods.
LOOP_MARGIN       = 0.45e-9
# The restart block takes osc_en and div_rst on rising ref edges at the pin,
# so the ring's start and the release are each a short ref pulse, with the
# logic's level set this long before it. A pulse's delayed edge reaches refd
# up to 360 ps later, inside the pulse.
PIN_PULSE         = 0.4e-9
LOGIC_LEAD        = 0.15e-9
RETIME_LIMIT      = 0.2e-9      # pin edge to osc_on or div_hold, at most
# The loop aligns fb with refd whatever the code, so no figure depends on it.
DELAY_CODE        = 16
CLOSED_CYCLES     = 10
# Three fb edges give the drift over two cycles, about 0.03 ps of edge error.
OPEN_CYCLES       = 3
OPEN_RUNS         = 4
DRIFT_LIMIT       = 0.25e-12
REF_OFFSET        = 20e-12

# whole transistor loop
LOCK_CURVE_POINTS = 9
RELEASE_TIME      = 2.0e-9
LOOP_STOP         = 500e-9
FILTER            = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


# ------------------------------------------------------------------------------
# Bookkeeping
# ------------------------------------------------------------------------------

class CpuClock:
    """User and system time of every finished child process."""

    def __init__(self):
        self.start = self.seconds()

    @staticmethod
    def seconds():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def minutes(self):
        return (self.seconds() - self.start) / 60


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*", text)
    if match is None:
        raise measure.MeasurementError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower()
    scale = next((value for key, value in sorted(SUFFIXES.items(), key=lambda item: -len(item[0]))
                  if suffix.startswith(key)), 1.0 if not suffix else None)
    if scale is None:
        raise measure.MeasurementError(f"'{text}' has an unknown suffix")
    try:
        return float(match.group(1)) * scale
    except ValueError as error:
        raise measure.MeasurementError(f"'{text}' is not a SPICE number") from error


def filter_values(cells, header):
    """r_zero, c_int and c_ripple of lfilt at the corner's scales."""
    scales = {}
    for name in ("res_scale", "cap_scale"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.MULTILINE)
        if match is None:
            raise measure.MeasurementError(f"the corner header sets no {name}")
        scales[name] = spice_number(match.group(1))
    values = {}
    for name in ("r_zero", "c_int", "c_ripple"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([^*}}]+?)\s*\*\s*(res_scale|cap_scale)\s*\}}",
                          cells, re.MULTILINE)
        if match is None:
            raise measure.MeasurementError(f"lfilt sets no {name} as value*scale")
        values[name] = spice_number(match.group(1)) * scales[match.group(2)]
    return values


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(name, ctx, cells, open_loop=False):
    title, _, body = (ROOT / "benches" / name).read_text().partition("\n")
    if not open_loop:
        return title + "\n" + ctx.preamble(cells) + body
    top = open_subcircuit((ROOT / "circuits" / "pll.sp").read_text())
    body = swap_block(body, "pll", "pll_open")
    return title + "\n" + ctx.preamble(cells, top) + body


def open_subcircuit(top):
    """The PLL with its detector held in reset and no pump, as pll_open.
    The detector's pins keep their load on ref and fb, its outputs rest and
    the pump's static load on vctrl is a few fF beside the filter's."""
    lines, inside, found = [], False, set()
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "pll":
            inside = True
            line = line.replace(" pll ", " pll_open ", 1)
        elif inside and fields and fields[0].lower() == ".ends":
            inside = False
            line = ".ends pll_open"
        elif inside and fields and fields[0].lower().startswith("x") and fields[-1] in ("pfd", "cp"):
            found.add(fields[-1])
            if fields[-1] == "cp":
                continue
            # ref fb rst up upb dn dnb vdd vss: rst tied to the supply
            fields[3] = fields[-3]
            line = " ".join(fields)
        if inside or (fields and fields[0].lower() == ".ends"):
            lines.append(line)
    if found != {"pfd", "cp"} or not lines or lines[-1] != ".ends pll_open":
        raise SimulationError("circuits/pll.sp holds no pll with one pfd and one cp")
    return "\n".join(lines) + "\n"


def parameter_lines(values):
    width = max(len(name) for name in values)
    return [f".param {name:<{width}} = {value:.9g}" for name, value in values.items()]


def run_lines(stop, max_step, shunt=SHUNT):
    return [f".param stop_time = {stop:.9g}", f".param max_step  = {max_step:.9g}",
            ".csparam stop_time = {stop_time}", ".csparam max_step = {max_step}",
            f".options method=trap {shunt} {TRANSISTOR_OPTIONS}"]


def run_deck(name, include, ctx, cells, folder, lines, open_loop=False):
    folder.mkdir(parents=True, exist_ok=True)
    text = [f"* {include}   generated by benches/loop.py for one run", *lines]
    (folder / include).write_text("\n".join(text) + "\n")
    try:
        spice.run(deck_text(name, ctx, cells, open_loop), folder, name.removesuffix(".sp"),
                  solver=TRANSISTOR_SOLVER)
    except SimulationError as error:
        # The tt settling run at N = 20 stopped at a reference fall on a
        # timestep too small at the internal drain node of the kit inverter
        # that drives icp0, under trap and gear, at every maximum step and
        # with reltol 1e-4. Tighter current and charge tolerances carry it
        # through, so a run that stops this way is made once more with them.
        if "timestep too small" not in str(error):
            raise
        print(f"* {folder.name}: timestep too small, run again with {RETRY_OPTIONS}")
        text.append(f".options {RETRY_OPTIONS}")
        (folder / include).write_text("\n".join(text) + "\n")
        spice.run(deck_text(name, ctx, cells, open_loop), folder, name.removesuffix(".sp"),
                  solver=TRANSISTOR_SOLVER)


# ------------------------------------------------------------------------------
# Transistor PLL, open or closed for a few cycles
# ------------------------------------------------------------------------------

def reference_points(stop, enable, release, ref_first, rise=20e-12):
    """ref at the pin: a pulse that starts the ring, one that releases the
    dividers, and the periodic reference from ref_first on."""
    if not enable + PIN_PULSE + rise < release < release + PIN_PULSE + rise < ref_first:
        raise SimulationError(f"ref pulses at {enable * 1e9:.3f} and {release * 1e9:.3f} ns do not "
                              f"precede the first periodic edge at {ref_first * 1e9:.3f} ns")
    points = [(0.0, 0.0)]
    for start in (enable, release):
        points += [(start, 0.0), (start + rise, 1.0), (start + PIN_PULSE, 1.0),
                   (start + PIN_PULSE + rise, 0.0)]
    return points + clock_edges(stop, PERIOD, ref_first, rise=rise)[1:]


def restart_drivers(stop, release, ref_first, vdd, enable=CYCLES_ENABLE):
    """Kit drivers of ref and of the logic's osc_en and div_rst, each level
    set before the ref edge that retimes it."""
    return [driven("ref", vdd, edges=reference_points(stop, enable, release, ref_first)),
            driven("osc_en", vdd, edges=step_edges([(0.0, 0), (enable - LOGIC_LEAD, 1)])),
            driven("div_rst", vdd, edges=step_edges([(0.0, 1), (release - LOGIC_LEAD, 0)]))]


def cycles_lines(band, ratio, vctrl, stop, release, pump_on, ref_first, vdd, ref_shift=0.0):
    values = {**code_bits(band, ["bit_b0", "bit_b1", "bit_b2"]),
              **code_bits(ratio // 2, ["bit_m0", "bit_m1", "bit_m2", "bit_m3"]),
              **delay_bits(DELAY_CODE, "bit_"),
              "vctrl_start": vctrl, "release": release, "pump_on": pump_on}
    return (parameter_lines(values) + run_lines(stop, TRANSISTOR_MAX_STEP, CYCLES_SHUNT)
            + restart_drivers(stop + PERIOD, release, ref_first + ref_shift, vdd))


def check_start(table, vctrl, folder):
    """The operating point must leave the filter where the run put it: a
    pseudo-transient fallback starts from zero and ignores the .ic."""
    for name in ("v(xpll.vctrl)", "v(xpll.xlfilt.held)"):
        start = float(table[name][0])
        if abs(start - vctrl) > START_TOLERANCE:
            raise SimulationError(f"{folder.name}: the operating point left {name} at "
                                  f"{start:.4f} V against the run's {vctrl:.4f} V")


CYCLES_TRACES = ["v(ref)", "v(xpll.refd)", "v(fb)", "v(clk_out)", "v(xpll.osc_on)",
                 "v(xpll.div_hold)", "v(xpll.pfd_rst)", "v(xpll.vctrl)", "v(xpll.xlfilt.held)",
                 "i(vpll)"]


def restart_edges(time, waves, vdd):
    """Edges of a run through the restart block. ref is the delayed
    reference's periodic edges, from the first after the release pulse's,
    the detector's input that every phase figure reads. pin and delayed hold
    every rising edge at the ref pin and at refd."""
    edges = {name: measure.crossings(time, waves[name], vdd / 2, "rise")
             for name in ("pin", "delayed", "fb", "clk_out", "osc_on")}
    falls = {name: measure.crossings(time, waves[name], vdd / 2, "fall")
             for name in ("div_hold", "pfd_rst")}
    edges["release"] = float(falls["div_hold"][0]) if falls["div_hold"].size else math.nan
    edges["armed"] = float(falls["pfd_rst"][0]) if falls["pfd_rst"].size else math.nan
    edges["start"] = float(edges["osc_on"][0]) if edges["osc_on"].size else math.nan
    delayed = edges["delayed"]
    edges["ref"] = (delayed[delayed > edges["release"] + PERIOD / 2]
                    if math.isfinite(edges["release"]) else delayed[:0])
    return edges


def read_cycles(folder, vdd):
    table = measure.read_table(folder / "cycles.txt", CYCLES_TRACES)
    waves = {"pin": table["v(ref)"], "delayed": table["v(xpll.refd)"], "fb": table["v(fb)"],
             "clk_out": table["v(clk_out)"], "osc_on": table["v(xpll.osc_on)"],
             "div_hold": table["v(xpll.div_hold)"], "pfd_rst": table["v(xpll.pfd_rst)"]}
    return table, restart_edges(table["time"], waves, vdd)


def check_restart(edges, enable, release, armed=True):
    """The ring starts on the pin edge at enable, the dividers are released
    on the pin edge at release, and, where the detector is in the loop, it
    arms after the release pulse's delayed edge and before the first
    periodic one."""
    pin, delayed = edges["pin"], edges["delayed"]

    def pin_edge(time, name):
        near = pin[np.abs(pin - time) < PIN_PULSE / 2]
        if near.size != 1:
            raise SimulationError(f"{near.size} ref edges at the pin near the {name} pulse at "
                                  f"{time * 1e9:.3f} ns, one expected")
        return float(near[0])

    for name, time, retimed in (("enable", enable, edges["start"]),
                                ("release", release, edges["release"])):
        edge = pin_edge(time, name)
        if not math.isfinite(retimed) or not 0 < retimed - edge < RETIME_LIMIT:
            what = "osc_on rose" if name == "enable" else "div_hold fell"
            at = f"at {retimed * 1e9:.4f} ns" if math.isfinite(retimed) else "never"
            raise SimulationError(f"{what} {at}, not within {RETIME_LIMIT * 1e12:.0f} ps after the "
                                  f"{name} pulse's pin edge at {edge * 1e9:.4f} ns")
    if not armed:
        return
    edge = pin_edge(release, "release")
    following = delayed[(delayed > edge) & (delayed < edge + PIN_PULSE)]
    if following.size != 1:
        raise SimulationError(f"{following.size} delayed edges within the release pulse, one expected")
    if not edges["ref"].size:
        raise SimulationError("no periodic delayed reference edge after the release")
    first = float(edges["ref"][0])
    if not following[0] < edges["armed"] < first:
        at = f"at {edges['armed'] * 1e9:.4f} ns" if math.isfinite(edges["armed"]) else "never"
        raise SimulationError(f"pfd_rst fell {at}, not between the release pulse's delayed edge at "
                              f"{following[0] * 1e9:.4f} ns and the first periodic one at "
                              f"{first * 1e9:.4f} ns")


def curve_point(ctx, cells, band, vctrl, folder, expected=None):
    """Oscillator frequency at a fixed vctrl, read once the ring has started."""
    span = CURVE_SPAN if expected is None else max(CURVE_SPAN, CURVE_EDGES / expected)
    for attempt in range(2):
        values = {**code_bits(band, ["bit_b0", "bit_b1", "bit_b2"]),
                  "vctrl_start": vctrl, "enable": CURVE_ENABLE}
        run_deck("loop_curve.sp", "loop_curve.inc", ctx, cells, folder,
                 parameter_lines(values) + run_lines(CURVE_SETTLE + span, TRANSISTOR_MAX_STEP))
        table = measure.read_table(folder / "curve.txt", ["v(clk_out)"])
        rises = measure.crossings(table["time"], table["v(clk_out)"], ctx.vdd / 2, "rise")
        rises = rises[rises >= CURVE_SETTLE]
        if len(rises) >= 4:
            return (len(rises) - 1) / (rises[-1] - rises[0])

        # A slow point gets one longer run, sized from the edges it showed,
        # before it counts as stopped.
        span = 4 * span
        if len(rises) >= 2:
            span = min(span, (CURVE_EDGES + 1) * (rises[-1] - rises[0]) / (len(rises) - 1))
    raise SimulationError(f"band {band} at vctrl {vctrl:.3f} V does not oscillate")


class Curves:
    """Curve points of the transistor oscillator, each run once."""

    def __init__(self, ctx, cells, workdir):
        self.ctx, self.cells, self.workdir = ctx, cells, workdir
        self.points = {}
        self.lock = threading.Lock()

    def __call__(self, band, vctrl, expected=None):
        # A point asked for by two threads at once is run by the first.
        key = (band, round(float(vctrl), 6))
        with self.lock:
            future = self.points.get(key)
            owner = future is None
            if owner:
                future = self.points[key] = Future()
                folder = self.workdir / f"curve_b{band}_{len(self.points) - 1}"
        if owner:
            try:
                future.set_result(curve_point(self.ctx, self.cells, band, vctrl, folder, expected))
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def line(self, band, vctrl, expected, span=LOCAL_SPAN):
        """Local slope and frequency of a band around vctrl."""
        low, high = vctrl - span, vctrl + span
        f_low, f_high = self(band, low, expected), self(band, high, expected)
        slope = (f_high - f_low) / (high - low)
        if slope <= 0:
            raise SimulationError(f"band {band} does not rise with vctrl near {vctrl:.3f} V")
        return (f_low + f_high) / 2, slope


def lock_estimates(ctx, curves):
    """Band as the search keeps it and the lock vctrl from two curve points, every N."""
    vmid = ctx.vdd / 2

    def mid(band, expected=None):
        return curves(band, vmid, expected)

    estimates = {}
    for ratio in RATIOS:
        target = ratio * REFERENCE
        band = band_search.search(lambda code: band_search.fb_count(mid(code, target), ratio)).band
        edge = WINDOW_EDGE if target < mid(band) else ctx.vdd - WINDOW_EDGE
        f_edge = curves(band, edge, min(target, mid(band)) / 2)
        if not min(f_edge, mid(band)) <= target <= max(f_edge, mid(band)):
            raise SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz inside the window")
        points = sorted([(vmid, mid(band)), (edge, f_edge)], key=lambda point: point[1])
        vctrl = float(np.interp(target, [points[0][1], points[1][1]], [points[0][0], points[1][0]]))
        estimates[ratio] = {"band": band, "vctrl": vctrl}
    return estimates


def local_lock(curves, band, ratio, vctrl):
    """Lock vctrl and slope from two points around an estimate."""
    frequency, slope = curves.line(band, vctrl, ratio * REFERENCE)
    return vctrl + (ratio * REFERENCE - frequency) / slope, slope


# ------------------------------------------------------------------------------
# Open loop and drift correction
# ------------------------------------------------------------------------------

class FewEdges(measure.MeasurementError):
    pass


def open_run(ctx, cells, band, vctrl, folder, ratio=LOCK_RATIO, release=CYCLES_RELEASE):
    """Ring, buffer, dividers and filter in the loop's loads, with the
    detector held in reset and no pump."""
    stop = release + OPEN_CYCLES * PERIOD + LOOP_MARGIN
    run_deck("loop_cycles.sp", "loop_cycles.inc", ctx, cells, folder,
             cycles_lines(band, ratio, vctrl, stop, release, 2 * stop, release + PERIOD, ctx.vdd),
             open_loop=True)
    table, edges = read_cycles(folder, ctx.vdd)
    check_start(table, vctrl, folder)
    check_restart(edges, CYCLES_ENABLE, release, armed=False)
    fb = edges["fb"][edges["fb"] > edges["release"]][:OPEN_CYCLES]
    if len(fb) < 3:
        raise FewEdges(f"the open loop at {vctrl:.5f} V gave {len(fb)} fb edges in "
                       f"{OPEN_CYCLES} cycles")
    # from the source's periodic edges to refd, the detector's input
    ref = edges["ref"]
    sources = release + PERIOD + np.arange(len(ref)) * PERIOD
    return {
        "vctrl": vctrl,
        "drift": measure.drift_per_cycle(fb, PERIOD),
        "fb": fb,
        "ref_delay": float(np.mean(ref - sources)),
        "fb_delay": measure.fb_delays(fb, edges["clk_out"]),
    }


def correct_drift(ctx, cells, band, vctrl, slope, workdir, ratio=LOCK_RATIO, release=CYCLES_RELEASE):
    """Secant steps on vctrl until the open-loop fb drift is within its limit."""
    # drift per cycle falls by T kvco / f for each volt
    gain = -PERIOD * slope / (ratio * REFERENCE)
    runs = []
    for index in range(OPEN_RUNS):
        runs.append(open_run(ctx, cells, band, vctrl, workdir / f"open_{index}", ratio, release))
        drift = runs[-1]["drift"]
        print(f"* N {ratio} open loop {index}: vctrl {vctrl:.6f} V, drift {drift * 1e12:+.3f} ps a cycle")
        if abs(drift) < DRIFT_LIMIT:
            break
        if len(runs) >= 2 and runs[-1]["vctrl"] != runs[-2]["vctrl"]:
            gain = (runs[-1]["drift"] - runs[-2]["drift"]) / (runs[-1]["vctrl"] - runs[-2]["vctrl"])
        if gain >= 0:
            raise SimulationError(f"the open-loop drift at N {ratio} does not fall as vctrl rises")
        vctrl = vctrl - drift / gain
    return runs


def fitted_line(runs, slope, ratio=LOCK_RATIO):
    """Frequency against vctrl through the open-loop runs."""
    vctrl = np.array([run["vctrl"] for run in runs])
    frequency = ratio / (PERIOD + np.array([run["drift"] for run in runs]))
    if np.ptp(vctrl) > 0.2e-3:
        slope, intercept = np.polyfit(vctrl, frequency, 1)
    else:
        intercept = np.mean(frequency - slope * vctrl)
    return (ratio * REFERENCE - intercept) / slope, slope


def line_curve(lock, slope, ratio):
    vctrl = lock + np.array([-FIT_SPAN, 0.0, FIT_SPAN])
    return vctrl, ratio * REFERENCE + slope * (vctrl - lock)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settle_lines(ratio, lock, kvco, delay, ref_delay, vdd):
    """ref_delay runs from the source's edge to refd, the detector's input."""
    f_lock = ratio * REFERENCE

    # First fb edge on the second reference period, N oscillator periods and
    # the divider delay after a release half a period before a counted rise.
    first_fb = SETTLE_START + PERIOD
    release = first_fb - delay - (ratio + 0.5) / f_lock - RELEASE_DELAY
    cycles_start = -(first_fb - release - RELEASE_DELAY) * REFERENCE
    first_ref = first_fb - ref_delay

    points = clock_edges(SETTLE_STOP + PERIOD, PERIOD, first_ref, PHASE_STEP, STEP_TIME, REF_EDGE)
    pwl = " ".join(f"{time:.12g} {vdd * (1 - level):.6g}" for time, level in points)
    pace = " ".join(f"{time:.12g} {level:g}" for time, level in pace_points(points, release, ref_delay))
    values = {**delay_bits(DELAY_CODE, "bit_"),
              "n_ratio": ratio, "f_ref": REFERENCE, "f_lock": f_lock, "kvco": kvco,
              "vctrl_lock": lock, "vctrl_start": lock, "cycles_start": cycles_start,
              "release": release, "fb_edge": FB_EDGE, "fb_width": FB_WIDTH}
    lines = parameter_lines(values) + run_lines(SETTLE_STOP, SETTLE_MAX_STEP)
    return lines + [f"Vref_source refs 0 pwl({pwl})", f"Vpace pace 0 pwl({pace})"], release, first_ref


def pace_points(ref_points, release, ref_delay=0.0):
    """Breakpoints around the release and every edge at the detector's
    reference input, ref_delay after the source's, wide where the step moves
    fb away from it."""
    offsets = {"wide": np.arange(-PACE_WIDE[0], PACE_WIDE[1], PACE_STEP),
               "narrow": np.arange(-PACE_NARROW[0], PACE_NARROW[1], PACE_STEP),
               "fall": np.arange(-PACE_FALL[0], PACE_FALL[1], PACE_STEP)}
    times = list(release + offsets["wide"])
    for time, level in ref_points[1::2]:
        if level:
            window = "fall"
        elif STEP_TIME - PERIOD <= time <= STEP_TIME + PACE_WIDE_CYCLES * PERIOD:
            window = "wide"
        else:
            window = "narrow"
        times += list(time + ref_delay + offsets[window])
    # An edge's transit of the delay line at the coarse step stopped the ss
    # settling run on a timestep too small, so the step stays short from each
    # source edge until the delayed edge's window opens.
    for time, _ in ref_points[1::2]:
        times += list(time + np.arange(0.0, ref_delay, PACE_STEP))
    times = sorted(time for time in set(np.round(times, 15)) if time > 0)
    return [(0.0, 0)] + [(float(time), index % 2) for index, time in enumerate(times, start=1)]


def settle_figures(folder, vdd, release, first_moved):
    table = measure.read_table(folder / "settle.txt",
                               ["v(refd)", "v(fb)", "v(vctrl)", "v(xlfilt.held)", "v(up)", "v(dn)"])
    time = table["time"]
    if time[-1] < SETTLE_STOP * (1 - 1e-6):
        raise SimulationError(f"{folder} ends at {time[-1] * 1e9:.1f} ns, before the run's end")
    # phase at the detector's inputs
    ref = measure.crossings(time, table["v(refd)"], vdd / 2, "rise")
    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    phase = measure.phase_errors(ref, fb, PERIOD)

    # The behavioural divider counts exactly N, so the count is one fb edge a cycle.
    counts_ok = phase["count"] == 1
    result = {"time": time, "table": table, "phase": phase, "counts_ok": counts_ok,
              "first_moved": first_moved, "notes": [],
              "start_offset": start_offset(time, table["v(xlfilt.held)"], release)}
    try:
        result["lock"] = measure.lock_time(phase["time"], phase["error"], counts_ok, start=STEP_TIME)
    except measure.LockNotReached as error:
        result["lock"] = NOT_REACHED * 1e-9
        result["notes"].append(f"lock not reached: {error}")
    try:
        static = measure.static_phase_error(phase["error"][counts_ok])
        result["static"], result["drift"] = static["mean"], static["drift"]
    except measure.MeasurementError as error:
        result["static"] = result["drift"] = NOT_REACHED * 1e-12
        result["notes"].append(f"static phase error not measured: {error}")

    # reset pulse, the shorter of up and dn over the last 20 cycles
    tail = time[-1] - 20 * PERIOD
    up = measure.pulse_widths(time, table["v(up)"], vdd / 2, tail)
    dn = measure.pulse_widths(time, table["v(dn)"], vdd / 2, tail)
    result["reset_width"] = float(min(np.mean(up), np.mean(dn))) if up.size and dn.size else math.nan
    return result


def start_offset(time, held, release, settled_cycles=SETTLED_CYCLES):
    """Held node over the first cycle after the release less its mean over
    the run's last cycles, where the loop has settled."""
    time = measure._increasing("time", time, minimum=2)
    start = measure.window_mean(time, held, release, release + PERIOD)
    settled = measure.window_mean(time, held, time[-1] - settled_cycles * PERIOD, time[-1])
    return start - settled


def settle_run(ctx, cells, ratio, lock, kvco, delay, ref_delay, folder):
    lines, release, first_ref = settle_lines(ratio, lock, kvco, delay, ref_delay, ctx.vdd)
    run_deck("loop_settle.sp", "loop_settle.inc", ctx, cells, folder, lines)
    first_moved = math.ceil((STEP_TIME - first_ref) / PERIOD)
    return settle_figures(folder, ctx.vdd, release, first_moved)


# ------------------------------------------------------------------------------
# Model against the settling run
# ------------------------------------------------------------------------------

def model_comparison(run, curve, ratio, ip_up, ip_dn, passives, delay, vdd):
    phase, table, time = run["phase"], run["table"], run["time"]
    first = run["first_moved"]
    errors = phase["error"][first:]
    if np.any(~run["counts_ok"][first:]) or errors.size < 40:
        return NOT_REACHED, "model error not measured: the run missed or doubled an fb edge after the step"

    # run's state half a period before the first moved ref edge
    unmoved = phase["time"][first] - PHASE_STEP
    start = unmoved - PERIOD / 2
    vctrl = float(np.interp(start, time, table["v(vctrl)"]))
    held = float(np.interp(start, time, table["v(xlfilt.held)"]))
    reset_width = run["reset_width"] if math.isfinite(run["reset_width"]) else 0.0

    try:
        pll = transient.Pll(curve, ratio, ip_up, ip_dn, passives["r_zero"], passives["c_int"],
                            passives["c_ripple"], f_ref=REFERENCE, vdd=vdd, vmid=vdd / 2,
                            reset_width=reset_width, divider_delay=delay)
        pll.start_locked(vctrl=vctrl, phase_error=errors[0] + PHASE_STEP, v_int=held)
        model = transient.phase_step_response(pll, PHASE_STEP, errors.size)
    except ModelError as error:
        return NOT_REACHED, f"model error not measured: {error}"
    if np.any(np.isnan(model)):
        return NOT_REACHED, "model error not measured: the model missed an fb edge"
    return 100 * measure.step_response_error(errors, model, PHASE_STEP), None


# ------------------------------------------------------------------------------
# Ten cycles on transistors
# ------------------------------------------------------------------------------

def closed_run(ctx, cells, band, vctrl, ref_first, shift, folder, release=LOOP_RELEASE):
    stop = release + CLOSED_CYCLES * PERIOD + LOOP_MARGIN
    run_deck("loop_cycles.sp", "loop_cycles.inc", ctx, cells, folder,
             cycles_lines(band, LOCK_RATIO, vctrl, stop, release, release, ref_first, ctx.vdd, shift))
    table, edges = read_cycles(folder, ctx.vdd)
    check_start(table, vctrl, folder)
    check_restart(edges, CYCLES_ENABLE, release)
    return table, edges


def cycles_figures(table, edges, passives, vdd):
    time = table["time"]
    release = edges["release"]
    if not math.isfinite(release):
        raise SimulationError("div_hold never fell in the ten-cycle run")
    errors, counts = measure.count_errors(release, edges["fb"], edges["clk_out"], LOCK_RATIO,
                                          CLOSED_CYCLES)
    fb = edges["fb"][edges["fb"] > release][:CLOSED_CYCLES]
    delays = measure.fb_delays(fb, edges["clk_out"]) if fb.size else np.array([])
    pin = edges["pin"][edges["pin"] > release + PERIOD / 2]
    pin_to_fb = pin_delay(pin, fb)

    # net charge into the filter from the release to the run's end
    at = [release, time[-1]]
    held = np.interp(at, time, table["v(xpll.xlfilt.held)"])
    vctrl = np.interp(at, time, table["v(xpll.vctrl)"])
    charge = measure.filter_charge(passives["c_int"], passives["c_ripple"], held[0], held[1],
                                   vctrl[0], vctrl[1])

    # spur and power over whole periods from the second periodic refd edge
    ref = edges["ref"]
    start = ref[1] if ref.size > 1 else release + PERIOD
    periods = int((time[-1] - start) / PERIOD)
    clock = edges["clk_out"][edges["clk_out"] >= start]
    whole = min((len(clock) - 1) // LOCK_RATIO, periods) * LOCK_RATIO
    notes = []
    try:
        spur = measure.spur_dbc(clock[: whole + 1], REFERENCE)
    except measure.MeasurementError as error:
        spur = 0.0
        notes.append(f"spur not measured: {error}")
    power = measure.mean_power(time, -table["i(vpll)"], vdd, start, start + periods * PERIOD)
    return {"count_errors": errors, "counts": counts, "delays": delays, "charge": charge,
            "spur": spur, "power": power, "pin_to_fb": pin_to_fb, "notes": notes}


def pin_delay(pin, fb):
    """Mean delay from each periodic ref edge at the pin to the fb edge that
    follows it within a period."""
    pairs = [float(edge - pin[pin < edge][-1]) for edge in fb
             if np.any(pin < edge) and edge - pin[pin < edge][-1] < PERIOD]
    return float(np.mean(pairs)) if pairs else math.nan


# ------------------------------------------------------------------------------
# Two-run bench
# ------------------------------------------------------------------------------

def worse(values):
    """The value farthest from zero, the first of equals."""
    return max(values, key=abs)


def two_runs(ctx):
    clock = CpuClock()
    workdir = ctx.workdir
    notes = []
    passives = filter_values(ctx.cells, ctx.header)

    # bands and lock points of every N
    curves = Curves(ctx, ctx.cells, workdir / "curves")
    estimates = lock_estimates(ctx, curves)
    for ratio, estimate in estimates.items():
        print(f"* N {ratio}: band {estimate['band']}, lock near {estimate['vctrl']:.4f} V")
    low_ratio = min(estimates, key=lambda ratio: (estimates[ratio]["vctrl"], -ratio))
    ratios = [LOCK_RATIO] + ([low_ratio] if low_ratio != LOCK_RATIO else [])
    local = dict(zip(ratios, spice.side_by_side(
        lambda ratio=ratio: local_lock(curves, estimates[ratio]["band"], ratio,
                                       estimates[ratio]["vctrl"])
        for ratio in ratios)))

    # worst pump seed at each lock point
    points = [local[ratio][0] for ratio in ratios]
    records = pump.measure(ctx.preamble(), workdir / "pump", points, LOCK_PUMP_CODE, list(PUMP_SEEDS))
    seeds, pumps = {}, {}
    for index, ratio in enumerate(ratios):
        by_seed = {row["seed"]: row["mismatch"] for row in records if row["vctrl"] == points[index]}
        seeds[ratio] = measure.worst_seed(by_seed)
        pumps[ratio] = next(row for row in records
                            if row["vctrl"] == points[index] and row["seed"] == seeds[ratio])
        print(f"* N {ratio}: worst pump seed {seeds[ratio]}, mismatch "
              f"{100 * pumps[ratio]['mismatch']:+.2f} % at {points[index]:.4f} V")
    cells = {ratio: mismatch.apply(ctx.cells, "cp", seeds[ratio]) for ratio in ratios}
    before_open = clock.minutes()

    # open loop at N = 20 on transistors, vctrl corrected for drift
    band = estimates[LOCK_RATIO]["band"]
    vctrl, slope = local[LOCK_RATIO]
    try:
        runs = correct_drift(ctx, cells[LOCK_RATIO], band, vctrl, slope, workdir,
                             release=LOOP_RELEASE)
        final = runs[-1]
        delay = float(np.mean(final["fb_delay"]))
        lock20, slope20 = fitted_line(runs, slope)
    except FewEdges as error:
        # The ten-cycle runs then go ahead at the curve's lock point and count.
        notes.append(f"drift not measured: {error}")
        runs = []
        final = {"vctrl": vctrl, "drift": NOT_REACHED * 1e-12, "ref_delay": 0.0,
                 "fb": LOOP_RELEASE + PERIOD + np.arange(OPEN_CYCLES) * PERIOD}
        delay, lock20, slope20 = 0.0, vctrl, slope
    open_minutes = clock.minutes() - before_open

    # Both settling runs take the fb and ref delays of the last open-loop run
    # and N = 20 its lock point from the fitted line, so they wait for the
    # correction and then run beside the ten-cycle runs.
    fb = final["fb"]
    aligned = float(np.mean(fb - np.arange(len(fb)) * PERIOD))
    ref_first = aligned - final["ref_delay"]

    def settle(ratio):
        if ratio == LOCK_RATIO:
            lock, fit_slope = lock20, slope20
        else:
            lock, fit_slope = local[ratio]
        run = settle_run(ctx, cells[ratio], ratio, lock, fit_slope, delay, final["ref_delay"],
                         workdir / f"settle_n{ratio}")
        run["curve"] = line_curve(lock, fit_slope, ratio)
        return run

    def ten_cycles(name, shift):
        table, edges = closed_run(ctx, cells[LOCK_RATIO], band, final["vctrl"], ref_first, shift,
                                  workdir / f"cycles_{name}")
        return cycles_figures(table, edges, passives, ctx.vdd)

    # ten cycles early and late, then the settling runs
    shifts = {"early": -REF_OFFSET, "late": REF_OFFSET}
    results = spice.side_by_side(
        [lambda name=name, shift=shift: ten_cycles(name, shift) for name, shift in shifts.items()]
        + [lambda ratio=ratio: settle(ratio) for ratio in ratios])
    cycles = dict(zip(shifts, results[:len(shifts)]))
    settled = dict(zip(ratios, results[len(shifts):]))
    side_minutes = clock.minutes() - before_open - open_minutes
    for ratio in ratios:
        for note in settled[ratio]["notes"]:
            notes.append(f"N {ratio}: {note}")

    # model from the N = 20 run
    model_error, reason = model_comparison(
        settled[LOCK_RATIO], settled[LOCK_RATIO]["curve"], LOCK_RATIO, pumps[LOCK_RATIO]["up_a"],
        pumps[LOCK_RATIO]["dn_a"], passives, delay, ctx.vdd)
    if reason:
        notes.append(reason)

    for name in shifts:
        notes += [f"{name} run: {note}" for note in cycles[name]["notes"]]
        print(f"* {name} run counts: " + " ".join(str(count) for count in cycles[name]["counts"]))
    sign, difference = measure.correction_sign(cycles["early"]["charge"], cycles["late"]["charge"])
    count_errors = cycles["early"]["count_errors"] + cycles["late"]["count_errors"]
    delays = np.concatenate([cycles["early"]["delays"], cycles["late"]["delays"]])
    if count_errors:
        notes.append(f"{count_errors} cycles of the ten-cycle runs counted other than {LOCK_RATIO}")
    if sign < 0:
        notes.append("the early run's net charge does not exceed the late run's")

    # figures and the runs that made them
    worst = {key: worse([settled[ratio][key] for ratio in ratios]) for key in ("static", "drift", "start_offset")}
    lock_ns = max(settled[ratio]["lock"] for ratio in ratios) * 1e9
    label = f"{ctx.corner}, schematic"
    for ratio in ratios:
        run = settled[ratio]
        print(f"* settling run N {ratio}: band {estimates[ratio]['band']}, pump seed {seeds[ratio]}, "
              f"lock {run['lock'] * 1e9:.1f} ns, static {run['static'] * 1e12:+.2f} ps, "
              f"drift {run['drift'] * 1e12:+.2f} ps, start {run['start_offset'] * 1e3:+.3f} mV, {label}")
    print(f"* lock_ns, phase_error_ps, phase_drift_ps, start_offset_mv: worse of the settling runs at "
          f"N {' and '.join(str(ratio) for ratio in ratios)} (behavioural oscillator and dividers)")
    print(f"* start_offset_mv: held node over the first cycle after the release less its mean over "
          f"the run's last {SETTLED_CYCLES} cycles")
    print("* model_error_pct: model started from the N 20 settling run before its step")
    print(f"* drift_ps_per_cycle: open-loop transistor run {len(runs)} of {len(runs)} at N 20, band {band}, "
          "detector held in reset and no pump")
    print("* count_errors, correction_sign, charge_difference_fc, fb_delay_spread_ps, spur_dbc, "
          f"power_mw: transistor runs of {CLOSED_CYCLES} cycles at N 20, refd 20 ps early and late "
          "against fb at the detector's inputs")
    print(f"* ref_delay_ps: source edge to refd at delay code {DELAY_CODE}, open-loop run; "
          "ref_pin_to_fb_ps: ref pin to fb, mean of the early and late runs")
    print(f"* cpu minutes: curves and pump {before_open:.2f}, open-loop runs {open_minutes:.2f}, "
          f"ten-cycle and settling runs side by side {side_minutes:.2f}")
    for note in notes:
        print(f"* {note}")

    return {
        "lock_ns": lock_ns,
        "phase_error_ps": worst["static"] * 1e12,
        "phase_drift_ps": worst["drift"] * 1e12,
        "start_offset_mv": worst["start_offset"] * 1e3,
        "low_ratio": low_ratio,
        "model_error_pct": model_error,
        "drift_ps_per_cycle": final["drift"] * 1e12,
        "vctrl_lock_v": final["vctrl"],
        "kvco_ghz_per_v": slope20 / 1e9,
        "fb_delay_ps": delay * 1e12,
        "count_errors": count_errors,
        "correction_sign": sign,
        "charge_difference_fc": difference * 1e15,
        "fb_delay_spread_ps": measure.spread(delays) * 1e12 if delays.size >= 2 else NOT_REACHED,
        "ref_delay_ps": final["ref_delay"] * 1e12,
        "ref_pin_to_fb_ps": float(np.mean([cycles[name]["pin_to_fb"] for name in cycles])) * 1e12,
        "spur_dbc": max(cycles[name]["spur"] for name in cycles),
        "power_mw": max(cycles[name]["power"] for name in cycles) * 1e3,
        "band": band,
        "pump_seed": seeds[LOCK_RATIO],
        "pump_mismatch_pct": 100 * pumps[LOCK_RATIO]["mismatch"],
        "cpu_minutes": clock.minutes(),
    }


# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------

def loop_deck(ctx, cells, band, vctrl_start, behavioural_blocks, fit):
    vdd = ctx.vdd
    extra = ""
    top = (ROOT / "circuits" / "pll.sp").read_text()
    if behavioural_blocks:
        extra = behavioural.netlist(behavioural_blocks, vdd, fit)
        for block in behavioural_blocks:
            top = swap_block(top, block)
    preamble = ctx.preamble(cells, extra).replace(f".include {ROOT / 'circuits' / 'pll.sp'}", top)

    controls = {**code_bits(band, ["b0", "b1", "b2"]),
                **code_bits(LOCK_RATIO // 2, ["m0", "m1", "m2", "m3"]),
                **code_bits(LOCK_PUMP_CODE, ["icp0", "icp1", "icp2"]),
                **delay_bits(DELAY_CODE),
                "hold": 0, "preset": 0}
    lines = [f"closed loop band {band} N {LOCK_RATIO}", preamble,
             f"Vpll vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    lines += static_controls(controls, vdd)

    # The ring starts on a ref pulse at the pin, and the dividers are
    # released on the periodic reference's first edge.
    ref = clock_edges(LOOP_STOP + PERIOD, PERIOD, RELEASE_TIME, PHASE_STEP, STEP_TIME)
    pulse = [(0.0, 0.0), (CYCLES_ENABLE, 0.0), (CYCLES_ENABLE + 20e-12, 1.0),
             (CYCLES_ENABLE + PIN_PULSE, 1.0), (CYCLES_ENABLE + PIN_PULSE + 20e-12, 0.0)]
    lines.append(driven("osc_en", vdd, edges=step_edges([(0, 0), (CYCLES_ENABLE - LOGIC_LEAD, 1)])))
    lines.append(driven("div_rst", vdd, edges=step_edges([(0, 1), (RELEASE_TIME - LOGIC_LEAD, 0)])))
    lines.append(driven("cp_en", vdd, edges=step_edges([(0, 0), (RELEASE_TIME + 0.1e-9, 1)])))
    lines.append(driven("ref", vdd, edges=pulse + ref[1:]))
    lines += [
        "Xpll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en div_rst d0 d1 d2 d3 d4 "
        "clk_out fb early vdd 0 pll",
        "Cw_fb fb 0 {wire_cap}",
        "Cw_early early 0 {wire_cap}",
        tile_load("clk_out"),
        f".ic v(xpll.vctrl)={vctrl_start:.5g} " + " ".join(
            f"v({node})={vctrl_start:.5g}" for node in filter_nodes(behavioural_blocks)),
        f".options method=trap {SHUNT} {TRANSISTOR_OPTIONS}",
        ".control",
        *WRITE_SETTINGS,
        "save " + " ".join(LOOP_TRACES),
        f"tran 1p {LOOP_STOP:.4g} 0 {TRANSISTOR_MAX_STEP:.4g}",
        "wrdata loop.txt " + " ".join(LOOP_TRACES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LOOP_TRACES = ["v(ref)", "v(xpll.refd)", "v(fb)", "v(clk_out)", "v(xpll.osc_on)", "v(xpll.div_hold)",
               "v(xpll.pfd_rst)", "v(xpll.vctrl)", "i(vpll)"]


def swap_block(top, block, name=None):
    out = []
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == block:
            line = line.rstrip()[: -len(block)] + (name or f"{block}_behavioural")
        out.append(line)
    return "\n".join(out) + ("\n" if top.endswith("\n") else "")


def filter_nodes(behavioural_blocks):
    # Integrating capacitor of the filter, preset with vctrl.
    if "lfilt" in behavioural_blocks:
        return ["xpll.xlfilt.zero"]
    return ["xpll.xlfilt.held"]


def full_loop(ctx, behavioural_blocks=(), seeds=PUMP_SEEDS):
    clock = CpuClock()
    target = LOCK_RATIO * REFERENCE
    vmid = np.array([ctx.vdd / 2])

    # band as the search keeps it
    mid = {band: tuning_curve(ctx, band, vmid, "mid")[0][0] for band in BANDS}
    band = min(mid, key=lambda key: (abs(mid[key] - target), key))
    vctrl = window(ctx.vdd, LOCK_CURVE_POINTS)
    frequency, _ = tuning_curve(ctx, band, vctrl, "lock")
    curve = {band: (vctrl, frequency)}
    band, vctrl_start = lock_band(curve, target, ctx.vdd)
    kvco = measure.kvco(vctrl, frequency, target)

    # worst pump seed at the lock point
    records = pump.measure(ctx.preamble(), ctx.workdir / "pump", [vctrl_start], LOCK_PUMP_CODE, list(seeds))
    by_seed = {record["seed"]: record["mismatch"] for record in records}
    seed = measure.worst_seed(by_seed)
    cells = mismatch.apply(ctx.cells, "cp", seed)

    # transistor loop
    fit = {**FILTER, "nbias_volts": 0.0, "m": LOCK_RATIO // 2,
           "vctrl_points": vctrl, "frequency_points": frequency}
    deck = loop_deck(ctx, cells, band, vctrl_start, list(behavioural_blocks), fit)
    spice.run(deck, ctx.workdir / "loop", "loop", timeout=4 * 3600, solver=TRANSISTOR_SOLVER)

    figures = loop_figures(ctx.workdir / "loop" / "loop.txt", ctx.vdd)
    figures.update({
        "band": band, "vctrl_start_v": vctrl_start, "kvco_ghz_per_v": kvco / 1e9,
        "pump_seed": seed, "pump_mismatch_pct": 100 * by_seed[seed], "cpu_minutes": clock.minutes(),
    })
    return figures


def loop_figures(path, vdd):
    table = measure.read_table(path, LOOP_TRACES)
    time = table["time"]
    if time[-1] < LOOP_STOP * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before the run's end")
    waves = {"pin": table["v(ref)"], "delayed": table["v(xpll.refd)"], "fb": table["v(fb)"],
             "clk_out": table["v(clk_out)"], "osc_on": table["v(xpll.osc_on)"],
             "div_hold": table["v(xpll.div_hold)"], "pfd_rst": table["v(xpll.pfd_rst)"]}
    edges = restart_edges(time, waves, vdd)
    check_restart(edges, CYCLES_ENABLE, RELEASE_TIME)

    # phase at the detector's inputs
    ref, fb, vco = edges["ref"], edges["fb"], edges["clk_out"]
    phase = measure.phase_errors(ref, fb, PERIOD)
    ratio = measure.cycle_counts(fb, vco)
    ratio_ok = np.ones(len(phase["time"]), dtype=bool)
    for index, stamp in enumerate(phase["time"]):
        before = np.nonzero(fb < stamp + PERIOD / 2)[0]
        if len(before) < 2 or ratio[before[-1] - 1] != LOCK_RATIO:
            ratio_ok[index] = False
    counts_ok = (phase["count"] == 1) & ratio_ok

    lock = measure.lock_time(phase["time"], phase["error"], counts_ok, start=STEP_TIME)
    static = measure.static_phase_error(phase["error"][counts_ok])
    tail = LOOP_STOP - 50 * PERIOD
    late = vco[vco >= tail]
    whole = (len(late) - 1) // LOCK_RATIO * LOCK_RATIO
    spur = measure.spur_dbc(late[: whole + 1], REFERENCE)
    power = measure.mean_power(time, -table["i(vpll)"], vdd, tail, LOOP_STOP)
    return {
        "lock_ns": lock * 1e9,
        "phase_error_ps": static["mean"] * 1e12,
        "phase_drift_ps": static["drift"] * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
    }


def loop_bench(ctx, args):
    blocks = [name for name in args.behavioural.split(",") if name]
    if args.full or blocks:
        return full_loop(ctx, blocks)
    return two_runs(ctx)
