# ------------------------------------------------------------------------------
# pll_runs.py   transistor PLL decks, curves and open-loop correction
# ------------------------------------------------------------------------------

import math
import resource
import threading
from concurrent.futures import Future

import numpy as np

from benches import measure, spice
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import DECKS, ROOT, SimulationError
from benches.steps.tuning import LOCK_RATIO, REFERENCE
from benches.stimulus import clock_edges, code_bits, delay_bits, driven, step_edges


PERIOD            = 1 / REFERENCE

# Code 1 (10 uA) at the measured Kvco/f of about 2 /V puts the crossover near
# 7 MHz with the filter's first-cut values.
LOCK_PUMP_CODE    = 1
PUMP_SEEDS        = range(1, 21)

STEP_TIME         = 20e-9
NOT_REACHED       = 1e6

# curve points
CURVE_ENABLE      = 50e-12
CURVE_SETTLE      = 0.6e-9
CURVE_SPAN        = 1.0e-9
CURVE_EDGES       = 5
LOCAL_SPAN        = 15e-3
FIT_SPAN          = 50e-3

RETRY_OPTIONS     = "abstol=1e-13 chgtol=1e-16"

# transistor cycles
# With 1 TOhm on every node the open-loop deck at ff found no operating point
# by gmin or source stepping, and the restart block alone none at all. With
# 10 GOhm source stepping found it at tt and ff. It draws 70 pA at most,
# nothing next to the pump in a run of 13 ns.
CYCLES_SHUNT      = "rshunt=1e10"
START_TOLERANCE   = 1e-3        # V, the filter at t = 0 against vctrl_start
CYCLES_ENABLE     = 0.2e-9
CYCLES_RELEASE    = 2.0e-9      # the wake and power benches' release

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

RELEASE_TIME      = 2.0e-9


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


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(name, ctx, cells, open_loop=False):
    title, _, body = (DECKS / name).read_text().partition("\n")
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
    text = [f"* {include}   generated by benches/steps/pll_runs.py for one run", *lines]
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
# Judging
# ------------------------------------------------------------------------------

def worse(values):
    """The value farthest from zero, the first of equals."""
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------

def swap_block(top, block, name=None):
    out = []
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == block:
            line = line.rstrip()[: -len(block)] + (name or f"{block}_behavioural")
        out.append(line)
    return "\n".join(out) + ("\n" if top.endswith("\n") else "")
