# ------------------------------------------------------------------------------
# standby.py   held-voltage droop, restart phase and model relock
# ------------------------------------------------------------------------------

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, mismatch, refdel_bench, spice, state
from benches.context import Context
from benches.loop import RETRY_OPTIONS, parameter_lines, worse
from benches.measure import MeasurementError
from benches.model_bench import (PUMP_CODES, WORKERS, Bands, Cpu, candidate_bands, detector,
                                 dividers, filter_at, planned_points, pump_currents)
from benches.oscillator import BANDS, REFERENCE
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER
from benches.spice import ROOT, SimulationError
from benches.stimulus import DELAY_BITS, clock_edges, code_bits, delay_bits, driven, step_edges
from model.lock import relock
from model.transient import NotSettled, Pll

PERIOD       = 1 / REFERENCE
RATIOS       = (10, 20)
NOT_REACHED  = 1e6

# hold deck
SEEDS         = (1, 2, 3, 4)
ENTRY         = 10e-9       # hold rises
HOLD_TIME     = 10e-6
OPEN_SETTLE   = 5e-9        # held voltage read this long after hold rises
BEFORE_GUARD  = 0.5e-9      # vctrl read this long before hold rises
RELEASE_GUARD = 1e-9        # held voltage read this long before hold falls
SETTLED       = (60e-9, 80e-9)
SETTLED_DRIFT = 0.05e-3     # vctrl change between the last two 20 ns windows
HOLD_FIRST    = 10e-12
# Nothing switches over the 10 us between the hold edges, whose PWL corners
# are breakpoints that shorten the step where they fall.
HOLD_MAX_STEP = 10e-9

# restart deck, standby from the start, wake on the second falling edge and
# release on the first rising edge after WAKE_CYCLES periods
FIRST_RISE    = 0.5e-9
WAKE          = FIRST_RISE + 1.5 * PERIOD
WAKE_CYCLES   = 6
RELEASE_EDGE  = WAKE + (WAKE_CYCLES + 0.5) * PERIOD
# The ring stays stopped until the release, so the run up to half a nanosecond
# before it holds no edge a row reads. It runs as its own deck at a coarse
# step, and its node voltages start the run that releases the ring.
SPLIT         = RELEASE_EDGE - 0.5e-9
STOPPED_STEP  = 50e-12
# At that step the delay line's edge stopped on a timestep too small, so the
# step is held short from each pin edge while the edge runs through the line
# and the flops.
PACE_STEP     = 10e-12
PACE_SPAN     = 0.7e-9
START_EDGE    = 20e-12
CLAMP_END     = 1e-9
# With hold open the follower drives vctrl to the held voltage less its
# offset, at most about 22 mV at 3 sigma. When cold, the stopped part's
# operating point can fall back on the pseudo-transient with vctrl near vss,
# which then shares charge with the held node when hold closes. A start this
# far from the held voltage is run again with vctrl clamped as well.
START_LIMIT   = 0.1
RESTART_TRACES = ["v(ref)", "v(refd)", "v(fb)", "v(clk_out)", "v(div_hold)", "v(osc_on)",
                  "v(hold)", "v(vctrl)", "v(xlfilt.held)", "v(up)", "v(dn)", "v(early)",
                  "v(pfd_rst)"]
OFFSET_GUARD  = 0.1e-9      # follower offset read this long before hold falls
# A test restart ends once the first fb edge, at most this long after its
# pin edge, and the sampler's reading have passed. A calibrated restart runs
# to the third fb edge, so that the first three comparisons are read.
RESTART_MARGIN = 0.8e-9
TEST_STOP      = RELEASE_EDGE + PERIOD + RESTART_MARGIN
FULL_STOP      = RELEASE_EDGE + 3 * PERIOD + RESTART_MARGIN
SAMPLER_READ   = 0.15e-9    # sampler output read this long after the first fb edge
SAMPLER_GUARD  = 5e-12      # a reading is judged only this far from the edge
FIRST_PULSES   = 3
# The reference delay line's code, the mid code for the test restart that
# measures the restart delay
CODE_BITS      = DELAY_BITS
TEST_CODE      = 16
# The second fb edge must follow the first by one reference period, less the
# drift that the held-voltage error gives, to within this.
INTERVAL_LIMIT = 5e-12
# A control edge may land this far from its logic delay, the kit driver's own
# delay on its load against the reference driver's.
DRIVER_SKEW    = 15e-12

# restart seeds, the worst drawn follower offsets of a fixed pool
SEED_POOL      = range(1, 3001)
SEEDS_EACH_WAY = 1
SIGMA_REACHED  = 3.0
# Each half of the follower is a unity-gain pair with a mirror load, and the
# two halves share the output about equally. Offset of follow against held
# for a unit delvtrand on each device. A positive delvtrand lowers the
# threshold's magnitude in this kit's model, as the simulated offsets show.
FOLLOWER_WEIGHTS = {"Nfon1": 0.5, "Nfon2": -0.5, "Nfolb": 0.5, "Nfola": -0.5,
                    "Nfop2": 0.5, "Nfop1": -0.5, "Nfoma": 0.5, "Nfomb": -0.5}

# logic delays, corner of the flow for each SPICE corner
DELAY_FILE    = ROOT / "benches" / "logic_delays.json"
CONTROLS      = ("hold", "osc_en", "div_rst", "cp_en")
FLOW_CORNERS  = {"ss": ("slow",), "ff": ("fast",), "tt": ("slow", "fast")}
LONGEST_DELAY = 1e-9

# model relock
LEAD_IN         = 50
RELOCK_START    = WAKE_CYCLES * PERIOD   # the release is the next rising edge
RELOCK_CYCLES   = 250
STATIC_BOUND    = 15e-12    # the static phase error row's bound

# drift of the restart delay
DRIFT_TEMPS     = (0, 100)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(ctx, name, cells, folder, lines, solver=TRANSISTOR_SOLVER):
    """Fill a plain deck through its include and run it, once more with
    tighter tolerances after a timestep too small, as the loop decks do."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / f"{name}.inc"
    text = [f"* {name}.inc   generated by benches/standby.py for one run", *lines]
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    deck = title + "\n" + ctx.preamble(cells) + body
    include.write_text("\n".join(text) + "\n")
    try:
        return spice.run(deck, folder, name, solver=solver)
    except SimulationError as error:
        if "timestep too small" not in str(error):
            raise
        print(f"* {folder.name}: timestep too small, run again with {RETRY_OPTIONS}")
        include.write_text("\n".join(text + [f".options {RETRY_OPTIONS}"]) + "\n")
        return spice.run(deck, folder, name, solver=solver)


def run_lines(stop, max_step, first_step=1e-12):
    return [f".param stop_time  = {stop:.9g}", f".param max_step   = {max_step:.9g}",
            f".param first_step = {first_step:.9g}",
            ".csparam stop_time = {stop_time}", ".csparam max_step = {max_step}",
            ".csparam first_step = {first_step}",
            f".options method=trap {SHUNT} {TRANSISTOR_OPTIONS}"]


def static_codes(levels, vdd):
    return [driven(name, vdd, level) for name, level in levels.items()]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def hold_figures(time, held, vctrl, entry, wake):
    """Droop of the held voltage over standby and the vctrl error once the
    filter has settled after the release."""
    time = measure._increasing("time", time, minimum=2)
    held = measure._series("held", held, minimum=2)
    vctrl = measure._series("vctrl", vctrl, minimum=2)
    measure._same_length(time=time, held=held, vctrl=vctrl)
    entry, wake = measure._scalar("entry", entry), measure._scalar("wake", wake)
    if not (time[0] < entry - BEFORE_GUARD and entry + OPEN_SETTLE < wake - RELEASE_GUARD):
        raise MeasurementError("the hold edges leave no room to read the voltages")
    if time[-1] < wake + SETTLED[1]:
        raise MeasurementError(f"the record ends {(time[-1] - wake) * 1e9:.1f} ns after the "
                               f"release, {SETTLED[1] * 1e9:.0f} ns needed")

    before = float(np.interp(entry - BEFORE_GUARD, time, vctrl))
    opened = float(np.interp(entry + OPEN_SETTLE, time, held))
    released = float(np.interp(wake - RELEASE_GUARD, time, held))
    width = SETTLED[1] - SETTLED[0]
    settled = measure.window_mean(time, vctrl, wake + SETTLED[0], wake + SETTLED[1])
    earlier = measure.window_mean(time, vctrl, wake + SETTLED[0] - width, wake + SETTLED[0])
    if abs(settled - earlier) > SETTLED_DRIFT:
        raise MeasurementError(f"vctrl still moves by {(settled - earlier) * 1e3:.3f} mV "
                               f"in the last {2 * width * 1e9:.0f} ns after the release")
    return {"before": before, "opened": opened, "released": released, "settled": settled,
            "droop": released - opened, "release_error": settled - before}


def read_hold(path, vdd, entry, wake):
    table = measure.read_table(path, ["v(vctrl)", "v(xlfilt.held)", "v(hold)"])
    time = table["time"]
    rises = measure.crossings(time, table["v(hold)"], vdd / 2, "rise")
    falls = measure.crossings(time, table["v(hold)"], vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise MeasurementError(f"{path}: hold rises {rises.size} and falls {falls.size} times, "
                               f"once each expected")
    if abs(rises[0] - entry) > 0.1e-9 or abs(falls[0] - wake) > 0.1e-9:
        raise MeasurementError(f"{path}: hold moves at {rises[0]:.4g} and {falls[0]:.4g} s, "
                               f"not at {entry:.4g} and {wake:.4g} s")
    return hold_figures(time, table["v(xlfilt.held)"], table["v(vctrl)"], entry, wake)


def release_edges(ref_edges, fb_edges, clock_edges, release, n_ratio, period):
    """The edge lists of a wake, checked, and the ref edges before the release."""
    reference = measure._increasing("reference edges", ref_edges)
    release = measure._scalar("release", release)
    measure._count("n_ratio", n_ratio, 1)
    measure._scalar("period", period, positive=True)
    # A ring that never started leaves no edges, which is a failed wake.
    feedback = np.asarray(fb_edges, dtype=float)
    if feedback.size:
        feedback = measure._increasing("feedback edges", feedback)
    clock = np.asarray(clock_edges, dtype=float)
    if clock.size:
        clock = measure._increasing("clock edges", clock)

    releasing = reference[reference < release]
    if releasing.size == 0:
        raise MeasurementError("no ref edge comes before the release")
    return reference, feedback, clock, releasing


def restart_figures(ref_edges, fb_edges, clock_edges, release, n_ratio, period, drift=0.0,
                    limit=INTERVAL_LIMIT, detector_edges=None, fb_needed=2):
    """Phase of the first fb edge after the release against the detector's
    reference edge one period after the releasing pin edge, its delay from
    that pin edge, and the check of the second fb edge. The detector's edge
    is the pin edge itself where no delayed edges are given. A wrong count or
    a missing edge comes back as a reason, not an error. An interval off by
    more than limit, which the ring's settling after enable and the curve's
    interpolation can also give, comes back as a note."""
    reference, feedback, clock, releasing = release_edges(ref_edges, fb_edges, clock_edges,
                                                         release, n_ratio, period)
    release = float(release)
    drift = measure._scalar("drift", drift)
    measure._count("fb_needed", fb_needed, 1)
    expected = releasing[-1] + period
    following = reference[np.abs(reference - expected) < period / 4]
    if following.size != 1:
        raise MeasurementError("no ref edge follows the releasing edge one period later")
    if detector_edges is None:
        compared = following
    else:
        delayed = measure._increasing("detector edges", detector_edges)
        compared = delayed[(delayed >= following[0]) & (delayed < following[0] + period / 2)]
        if compared.size != 1:
            raise MeasurementError(f"{compared.size} detector reference edges within half a "
                                   f"period after the pin edge, one expected")

    result = {"phase": math.nan, "interval_error": math.nan, "counts": [], "reason": None,
              "note": None, "first_clock": math.nan, "pin_delay": math.nan,
              "line_delay": float(compared[0] - following[0]), "compared": float(compared[0])}
    after = feedback[feedback > release]
    if after.size < fb_needed or not np.any(clock > release):
        result["reason"] = (f"{after.size} fb edges and {np.count_nonzero(clock > release)} "
                            f"clock edges after the release, {fb_needed} fb edges needed")
        return result
    first = after[0]
    result["counts"] = [int(np.count_nonzero((clock > release) & (clock <= first)))]
    result["first_clock"] = float(clock[clock > release][0] - release)
    result["phase"] = float(first - compared[0])
    result["pin_delay"] = float(first - following[0])
    if abs(result["phase"]) >= period / 2:
        result["reason"] = (f"the first fb edge falls {result['phase'] * 1e12:.1f} ps from its "
                            f"ref edge, outside half a period")
        return result
    if fb_needed < 2:
        return result
    second = after[1]
    result["counts"].append(int(np.count_nonzero((clock > first) & (clock <= second))))
    result["interval_error"] = float(second - first - (period + drift))
    if result["counts"][1] != n_ratio:
        result["reason"] = f"the second fb edge follows {result['counts'][1]} clock edges, not {n_ratio}"
    elif abs(result["interval_error"]) > limit:
        result["note"] = (f"the second fb edge is {result['interval_error'] * 1e12:+.2f} ps "
                          f"from one period after the first, beyond {limit * 1e12:g} ps")
    return result


def pulse_widths(time, wave, vdd, after, count=FIRST_PULSES):
    """Widths of the first count high pulses that rise after a time."""
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    widths = []
    for rise in rises[rises > after][:count]:
        ending = falls[falls > rise]
        if ending.size == 0:
            raise MeasurementError(f"a pulse rising at {rise * 1e9:.4f} ns never falls")
        widths.append(float(ending[0] - rise))
    return widths


def read_restart(path, vdd, n_ratio, drift, wake=WAKE, release_edge=RELEASE_EDGE, fb_needed=2):
    """Restart figures of one run, read at the detector's inputs, with the
    follower's offset as hold falls, what is left of it as the ring starts,
    the sampler's reading, the first up and dn pulses, and the control edges'
    delays from their reference edges."""
    table = measure.read_table(path, RESTART_TRACES)
    time = table["time"]
    edges = {name: measure.crossings(time, table[f"v({name})"], vdd / 2, "rise")
             for name in ("ref", "refd", "fb", "clk_out", "osc_on")}
    falls = {name: measure.crossings(time, table[f"v({name})"], vdd / 2, "fall")
             for name in ("ref", "div_hold", "hold", "pfd_rst")}
    for name, found in (("div_hold falls", falls["div_hold"]), ("hold falls", falls["hold"]),
                        ("osc_on rises", edges["osc_on"]), ("pfd_rst falls", falls["pfd_rst"])):
        if found.size != 1:
            raise MeasurementError(f"{path}: {name} {found.size} times, once expected")
    release, started, closed = falls["div_hold"][0], edges["osc_on"][0], falls["hold"][0]
    armed = falls["pfd_rst"][0]
    if not time[0] < closed - OFFSET_GUARD:
        raise MeasurementError(f"{path}: hold falls at the start of the record")

    result = restart_figures(edges["ref"], edges["fb"], edges["clk_out"], release, n_ratio,
                             PERIOD, drift, detector_edges=edges["refd"], fb_needed=fb_needed)
    result["release"] = float(release)
    offset = table["v(vctrl)"] - table["v(xlfilt.held)"]
    result["offset"] = float(np.interp(closed - OFFSET_GUARD, time, offset))
    result["residual"] = float(np.interp(started, time, offset))
    # The pin is quiet at the wake edge, so hold is read against its nominal
    # time plus the kit driver's delay that the releasing pin edge shows.
    driver = nearest(edges["ref"], release_edge) - release_edge
    result["delays"] = {
        "hold":    float(closed - wake - driver),
        "osc_en":  float(started - nearest(edges["ref"], release_edge)),
        "div_rst": float(release - nearest(edges["ref"], release_edge))}

    # The detector arms after the delayed edge of the releasing pin edge and
    # before the next, so that it first compares the next with the first fb edge.
    delayed = edges["refd"]
    before = delayed[delayed < armed]
    result["armed_after"] = float(armed - before[-1]) if before.size else math.nan
    result["arm_edge"] = int(before.size > 0 and math.isfinite(result["compared"])
                             and abs(before[-1] - (result["compared"] - PERIOD)) < PERIOD / 4
                             and armed < result["compared"])

    # sampler, read just after the first fb edge
    after = edges["fb"][edges["fb"] > release]
    result["early"] = None
    if after.size:
        level = float(np.interp(after[0] + SAMPLER_READ, time, table["v(early)"]))
        result["early"] = level > vdd / 2
    result["up_widths"] = pulse_widths(time, table["v(up)"], vdd, armed)
    result["dn_widths"] = pulse_widths(time, table["v(dn)"], vdd, armed)
    return result


def nearest(edges, time):
    """The one edge within a quarter period of a nominal time."""
    edges = np.asarray(edges, dtype=float)
    close = edges[np.abs(edges - time) < PERIOD / 4]
    if close.size != 1:
        raise MeasurementError(f"{close.size} reference edges near {time * 1e9:.3f} ns, "
                               f"one expected")
    return float(close[0])


def worst_relock(times):
    """The longest relock, None for one that never settled winning."""
    if not times:
        raise MeasurementError("no relock times given")
    if any(time is None for time in times.values()):
        return next(key for key, time in times.items() if time is None), None
    key = max(times, key=lambda name: (times[name], name))
    return key, times[key]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def hold_lines(lock, vdd):
    wake = ENTRY + HOLD_TIME
    levels = {**code_bits(lock["band"], ["b0", "b1", "b2"]),
              **code_bits(lock["code"], ["icp0", "icp1", "icp2"]),
              "cp_en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": 0, "osc_en": 0}
    return (parameter_lines({"vlock": lock["vctrl"]})
            + static_codes(levels, vdd)
            + [driven("hold", vdd, edges=step_edges([(0.0, 0), (ENTRY, 1), (wake, 0)]))]
            + run_lines(wake + SETTLED[1], HOLD_MAX_STEP, HOLD_FIRST))


def hold_run(ctx, lock, seed, folder):
    cells = ctx.cells if seed is None else mismatch.apply(ctx.cells, "lfilt", seed)
    run_deck(ctx, "standby_hold", cells, folder, hold_lines(lock, ctx.vdd))
    return read_hold(Path(folder) / "standby_hold.txt", ctx.vdd, ENTRY, ENTRY + HOLD_TIME)


def restart_controls(lock, ratio, code, delays, vdd, stop, start=0.0):
    """Codes and kit drivers of a restart, with start as time zero."""
    levels = {**code_bits(lock["band"], ["b0", "b1", "b2"]),
              **code_bits(lock["code"], ["icp0", "icp1", "icp2"]),
              **code_bits(ratio // 2, ["m0", "m1", "m2", "m3"]),
              **delay_bits(code),
              "cp_en": 0, "preset": 0}
    # Each control leaves its kit driver the logic's delay after the
    # reference edge that launches it, ref going through the same driver.
    # osc_en and div_rst leave on the falling edge before the rising edge on
    # which the IP's flops take them.
    launch = RELEASE_EDGE - PERIOD / 2
    hold = WAKE + delays["hold"]["fall"]
    begin = launch + delays["osc_en"]["rise"]
    release = launch + delays["div_rst"]["fall"]
    waves = {"hold":    step_edges([(0.0, 1), (hold, 0)]),
             "osc_en":  step_edges([(0.0, 0), (begin, 1)]),
             "div_rst": step_edges([(0.0, 1), (release, 0)]),
             "ref":     reference_points(stop)}
    return (static_codes(levels, vdd)
            + [driven(name, vdd, edges=state.shifted(points, start))
               for name, points in waves.items()])


def reference_points(stop):
    """The reference at the pin: one period at the start, whose edge clocks
    the IP's flops with the standby levels, as the running reference does,
    since the operating point leaves their latches undecided, then quiet,
    then from the period before the release on. The quiet pin holds no edge
    that a row reads."""
    first = clock_edges(START_EDGE + PERIOD, PERIOD, START_EDGE)
    return first + clock_edges(stop, PERIOD, RELEASE_EDGE - PERIOD)[1:]


def pace_lines(points, until):
    """Breakpoints every PACE_STEP from each pin edge for PACE_SPAN, so that
    the stopped part's coarse step stays short while an edge runs through
    the delay line and the flops. pace drives nothing."""
    times = sorted({round(time + offset, 15) for time, _ in points[1:]
                    for offset in np.arange(0.0, PACE_SPAN, PACE_STEP) if time + offset < until})
    pwl = " ".join(f"{time:.12g} 0" for time in [0.0, *times])
    return [f"Vpace pace 0 PWL({pwl})", "Rpace pace 0 1k"]


def stopped_lines(lock, ratio, code, vheld, delays, vdd, stop, clamp_vctrl=False):
    # A pseudo-transient operating point sets no .ic, so the held node is
    # also clamped to its value for the first nanosecond, with hold open.
    clamps = ([f"Bclamp_{node.replace('.', '_')} 0 {node} i = {{100m}}*v(clamp)*({{vheld}} - v({node}))"
               for node in ("vctrl", "xlfilt.middle")] if clamp_vctrl else [])
    return (parameter_lines({"vheld": vheld, "stopped_part": 1})
            + [".ic v(xlfilt.held)={vheld}",
               f"Vclamp clamp 0 PWL(0 1 {CLAMP_END:.6g} 1 {CLAMP_END + 20e-12:.6g} 0)",
               "Bclamp 0 xlfilt.held i = {100m}*v(clamp)*({vheld} - v(xlfilt.held))"]
            + clamps
            + restart_controls(lock, ratio, code, delays, vdd, stop)
            + pace_lines(reference_points(stop), SPLIT)
            + run_lines(SPLIT, STOPPED_STEP))


def started_lines(lock, ratio, code, voltages, delays, vdd, stop):
    return (parameter_lines({"stopped_part": 0})
            + state.ic_lines(voltages)
            + restart_controls(lock, ratio, code, delays, vdd, stop, SPLIT)
            + run_lines(stop - SPLIT, TRANSISTOR_MAX_STEP))


def restart_parts(ctx, cells, lock, ratio, code, vheld, delays, folder, stop):
    """The stopped part at a coarse step, then the started part from its
    node voltages, joined into one record of the whole restart."""
    folder = Path(folder)
    stopped, started = folder / "stopped", folder / "started"
    run_deck(ctx, "standby_restart", cells, stopped,
             stopped_lines(lock, ratio, code, vheld, delays, ctx.vdd, stop))
    start = start_error(stopped / "standby_restart.txt", vheld)
    if abs(start) > START_LIMIT:
        print(f"* {folder.name}: vctrl started {start * 1e3:+.1f} mV from the held voltage, "
              f"stopped part run again with vctrl clamped for {CLAMP_END * 1e9:g} ns")
        run_deck(ctx, "standby_restart", cells, stopped,
                 stopped_lines(lock, ratio, code, vheld, delays, ctx.vdd, stop, clamp_vctrl=True))
        start = start_error(stopped / "standby_restart.txt", vheld)
        if abs(start) > START_LIMIT:
            raise MeasurementError(f"{folder.name}: vctrl started {start * 1e3:+.1f} mV from the "
                                   f"held voltage with the clamp")
    raw = stopped / "standby_stopped.raw"
    end, voltages = state.read_final_voltages(raw)
    if abs(end - SPLIT) > 1e-15:
        raise MeasurementError(f"{raw} ends at {end * 1e9:.6f} ns, not at {SPLIT * 1e9:.6f} ns")
    raw.unlink()
    run_deck(ctx, "standby_restart", cells, started,
             started_lines(lock, ratio, code, voltages, delays, ctx.vdd, stop))
    joined = state.join_tables(measure.read_table(stopped / "standby_restart.txt", RESTART_TRACES),
                               measure.read_table(started / "standby_restart.txt", RESTART_TRACES),
                               SPLIT)
    state.write_table(folder / "standby_restart.txt", joined, RESTART_TRACES)
    return voltages


def start_error(path, vheld):
    """vctrl less the held voltage at the start of the stopped part."""
    table = measure.read_table(path, ["v(vctrl)"])
    return float(measure._series("vctrl", table["v(vctrl)"], minimum=1)[0]) - vheld


def failed_restart(reason):
    return {"phase": math.nan, "interval_error": math.nan, "counts": [], "note": None,
            "first_clock": math.nan, "release": math.nan, "offset": math.nan,
            "residual": math.nan, "delays": {}, "pin_delay": math.nan, "line_delay": math.nan,
            "early": None, "up_widths": [], "dn_widths": [], "arm_edge": 0,
            "armed_after": math.nan, "reason": reason}


def restart_run(ctx, lock, ratio, error, seed, delays, folder, code, test=False):
    """One restart from standby at one follower seed and delay code. A test
    restart ends once the first fb edge and the sampler's reading have
    passed. A run that fails or cannot be read comes back with its reason,
    as a wake that did not count."""
    cells = ctx.cells if seed is None else mismatch.apply(ctx.cells, "lfilt", seed)
    # A fast ring brings the second fb edge early by the period times the
    # relative frequency error.
    drift = -PERIOD * lock["kvco"] * error / (ratio * REFERENCE)
    stop = TEST_STOP if test else FULL_STOP
    try:
        restart_parts(ctx, cells, lock, ratio, code, lock["vctrl"] + error, delays, folder, stop)
        result = read_restart(Path(folder) / "standby_restart.txt", ctx.vdd, ratio, drift,
                              fb_needed=1 if test else 2)
    except (SimulationError, MeasurementError) as problem:
        return failed_restart(f"no restart measured, {problem}")
    result["code"] = code
    # osc_en and div_rst come from the IP's flops, hold from the logic
    measured, wanted = result["delays"]["hold"], delays["hold"]["fall"]
    if abs(measured - wanted) > DRIVER_SKEW and not result["note"]:
        result["note"] = (f"hold came {measured * 1e12:.1f} ps after its reference edge, "
                          f"{wanted * 1e12:.1f} ps wanted")
    return result


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def line_delays(ctx, folder):
    """Rising delay of the reference delay line at each code, in the loads
    that the detector and the restart block put on it."""
    runs, _ = refdel_bench.run_curve(ctx, folder, switched=False)
    rise, _ = refdel_bench.edge_delays(runs["curve"], ctx.vdd)
    return [float(delay) for delay in rise]


def calibrate(pin_delay, line_delays, bits=CODE_BITS):
    """The logic's binary search over test restarts: for each bit from the
    highest, the trial code keeps the bit unless the first fb edge comes
    before the delayed reference edge. Each reading is the sign of the
    restart delay from the pin less the line's delay at the trial code."""
    pin_delay = measure._scalar("pin delay", pin_delay)
    if len(line_delays) != 1 << bits:
        raise MeasurementError(f"{len(line_delays)} line delays, {1 << bits} expected")
    code, readings = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        early = pin_delay < measure._scalar(f"line delay {trial}", line_delays[trial])
        readings.append((trial, early))
        if not early:
            code = trial
    at_limit = len({early for _, early in readings}) == 1
    return code, readings, at_limit


def sampler_word(early):
    return "unread" if early is None else "early" if early else "late"


def sampler_disagreements(restarts, guard=SAMPLER_GUARD):
    """Restarts whose sampler reading contradicts the measured side of the
    first fb edge, where that edge lies more than guard from the delayed
    reference edge. A reading that is missing counts against."""
    count = 0
    for restart in restarts:
        if restart["reason"] or not math.isfinite(restart["phase"]):
            continue
        if abs(restart["phase"]) <= guard:
            continue
        if restart["early"] is None or restart["early"] != (restart["phase"] < 0):
            count += 1
    return count


def first_pulse(restarts):
    """The widest of the first up and dn pulses after the release over the
    runs, a missing or failed run counting as a whole period."""
    widest = 0.0
    for restart in restarts:
        widths = restart["up_widths"] + restart["dn_widths"]
        if restart["reason"] or not widths:
            return PERIOD
        widest = max(widest, max(widths))
    return widest


# ------------------------------------------------------------------------------
# Logic delays
# ------------------------------------------------------------------------------

def read_delays(path, corner):
    """Clock-to-output delays of the logic's controls at one SPICE corner, in
    seconds, rise and fall: ss from the flow's slow corner, ff from its fast
    corner, tt the mean of the two."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from error
    if corner not in FLOW_CORNERS:
        raise MeasurementError(f"corner {corner} has no flow corner, only "
                               f"{', '.join(FLOW_CORNERS)}")
    if not isinstance(table, dict) or not isinstance(table.get("generated"), str):
        raise MeasurementError(f"{path} does not say what generated it")

    delays = {}
    for control in CONTROLS:
        delays[control] = {}
        for edge in ("rise", "fall"):
            values = []
            for flow_corner in FLOW_CORNERS[corner]:
                try:
                    value = table[flow_corner][control][f"{edge}_ns"]
                except (KeyError, TypeError) as error:
                    raise MeasurementError(f"{path} has no {flow_corner} {control} "
                                           f"{edge}_ns") from error
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise MeasurementError(f"{path}: {flow_corner} {control} {edge}_ns "
                                           f"is not a number")
                value = measure._scalar(f"{flow_corner} {control} {edge}_ns", value) * 1e-9
                if not 0 < value < LONGEST_DELAY:
                    raise MeasurementError(f"{path}: {flow_corner} {control} {edge}_ns of "
                                           f"{value * 1e9:g} lies outside 0 to "
                                           f"{LONGEST_DELAY * 1e9:g} ns")
                values.append(value)
            delays[control][edge] = float(np.mean(values))

    # The restart deck launches osc_en and div_rst on the falling edge
    # before the rising edge on which the IP's flops take them.
    for control, edge in (("osc_en", "rise"), ("div_rst", "fall")):
        try:
            launch = table["launching_edge"][control][edge]
        except (KeyError, TypeError) as error:
            raise MeasurementError(f"{path} has no launching edge of {control} {edge}") from error
        if launch != "fall":
            raise MeasurementError(f"{path}: {control} {edge} leaves on the {launch} edge, the "
                                   f"falling edge expected")
    return delays


# ------------------------------------------------------------------------------
# Follower seeds
# ------------------------------------------------------------------------------

def follower_offset(draws):
    """Offset of the follower's output against the held node for one draw
    of threshold offsets, by device name."""
    missing = [name for name in FOLLOWER_WEIGHTS if name not in draws]
    if missing:
        raise MeasurementError(f"no draw for {', '.join(missing)}")
    return float(sum(weight * measure._scalar(name, draws[name])
                     for name, weight in FOLLOWER_WEIGHTS.items()))


def follower_sigma(netlist, sigma_one_fin=mismatch.SIGMA_ONE_FIN):
    fins = {name: nfin for name, nfin, _ in mismatch.devices(netlist.splitlines(), "lfilt")}
    missing = [name for name in FOLLOWER_WEIGHTS if name not in fins]
    if missing:
        raise MeasurementError(f"lfilt has no {', '.join(missing)}")
    return math.sqrt(sum(weight ** 2 * sigma_one_fin ** 2 / fins[name]
                         for name, weight in FOLLOWER_WEIGHTS.items()))


def worst_offsets(offsets, each_way=SEEDS_EACH_WAY):
    """Seeds of the largest positive and the largest negative offsets,
    each_way of each, larger first and the lower seed first of equals."""
    measure._count("each_way", each_way, 1)
    values = {seed: measure._scalar(f"offset of seed {seed}", value)
              for seed, value in offsets.items()}
    high = sorted((seed for seed in values if values[seed] > 0),
                  key=lambda seed: (-values[seed], seed))
    low = sorted((seed for seed in values if values[seed] < 0),
                 key=lambda seed: (values[seed], seed))
    if len(high) < each_way or len(low) < each_way:
        raise MeasurementError(f"the pool holds {len(high)} positive and {len(low)} negative "
                               f"offsets, {each_way} of each needed")
    return high[:each_way] + low[:each_way]


def restart_seeds(netlist, pool=SEED_POOL, each_way=SEEDS_EACH_WAY):
    """Seeds of the worst drawn follower offsets in a fixed pool, from the
    drawn delvtrand values alone, and every offset of the pool."""
    offsets = {seed: follower_offset(mismatch.draws(netlist, "lfilt", seed)) for seed in pool}
    return worst_offsets(offsets, each_way), offsets


def worst_restart(restarts):
    """Key of the worst restart: the first that failed, else the largest
    phase magnitude, the first key of equals."""
    if not restarts:
        raise MeasurementError("no restarts given")
    failed = [key for key, restart in restarts.items() if restart["reason"]]
    if failed:
        return failed[0]
    return max(restarts, key=lambda key: abs(measure._scalar("phase", restarts[key]["phase"])))


# ------------------------------------------------------------------------------
# Model relock
# ------------------------------------------------------------------------------

def model_relock(curve, ratio, currents, settings, vctrl_error, phase, cycles=RELOCK_CYCLES):
    """Relock from the wake edge at the restart phase and at the phase
    moved by the static phase error's bound either way, the worst kept."""
    pll = Pll(curve, ratio, ip_up=currents["up_a"], ip_dn=currents["dn_a"], **settings)
    pll.start_locked()
    pll.run(LEAD_IN)
    times, notes = {}, []
    for shift in (0.0, STATIC_BOUND, -STATIC_BOUND):
        try:
            times[shift] = relock(pll, vctrl_error, phase + shift, start=RELOCK_START,
                                  cycles=cycles).time
        except NotSettled as error:
            times[shift] = None
            notes.append(f"restart phase {(phase + shift) * 1e12:+.1f} ps: {error}")
    return worst_relock(times), times, notes


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def standby_bench(ctx, args):
    with ThreadPoolExecutor(WORKERS) as pool:
        return bench(ctx, pool)


def drift_bench(ctx, args):
    """The restart delay from the ref pin to the first fb edge at 0 and
    100 C at one corner, from test restarts at the lock point, and the code
    the calibration picks at each end."""
    cpu = Cpu()
    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for temp in DRIFT_TEMPS:
            hot = Context(ctx.corner, temp, Path(ctx.workdir) / f"t{temp:g}",
                          ctx.wire_cap / spice.WIRE_CAP)
            delays = read_delays(DELAY_FILE, ctx.corner)
            _, locks, _, _, _ = lock_points(hot, pool)
            line = pool.submit(line_delays, hot, hot.workdir / "refdel")
            tests = {ratio: pool.submit(restart_run, hot, locks[ratio], ratio, 0.0, None, delays,
                                        hot.workdir / f"test_n{ratio}", TEST_CODE, test=True)
                     for ratio in RATIOS}
            for ratio, job in tests.items():
                test = job.result()
                if test["reason"]:
                    raise MeasurementError(f"{temp:g} C, N {ratio}: the test restart did not "
                                           f"count, {test['reason']}")
                code, _, at_limit = calibrate(test["pin_delay"], line.result())
                suffix = f"_n{ratio}_t{temp:g}"
                figures["restart_delay_ps" + suffix] = test["pin_delay"] * 1e12
                figures["restart_code" + suffix] = code
                print(f"* {ctx.corner}, {temp:g} C, N {ratio}: restart delay from the pin "
                      f"{test['pin_delay'] * 1e12:.1f} ps, code {code}"
                      + (", at an end of the line" if at_limit else ""))
    for ratio in RATIOS:
        figures[f"restart_drift_ps_n{ratio}"] = (figures[f"restart_delay_ps_n{ratio}_t{DRIFT_TEMPS[-1]:g}"]
                                                 - figures[f"restart_delay_ps_n{ratio}_t{DRIFT_TEMPS[0]:g}"])
    figures["cpu_minutes"] = cpu.minutes()
    print(f"* restart_delay_ps: test restarts of the standby bench (schematic, {ctx.corner}, "
          f"wire load {ctx.wire_cap * 1e15:.3g} fF), held node at the lock point, nominal "
          f"follower, code {TEST_CODE}, first fb edge against the ref pin edge a period after the "
          f"releasing edge; restart_drift_ps is {DRIFT_TEMPS[-1]:g} C less {DRIFT_TEMPS[0]:g} C")
    return figures


def lock_points(ctx, pool):
    """Band, lock vctrl and Kvco at each ratio, with the block figures the
    model needs, measured as the model bench measures them."""
    detector_job = pool.submit(detector, ctx, ctx.workdir / "pfd_reset", PUMP_CODES[0])
    divider_job = pool.submit(dividers, ctx, ctx.workdir / "divdelay")
    reset, vmid = detector_job.result()
    divider = divider_job.result()

    bands = Bands(ctx, pool, vmid)
    bands.measure({band: [vmid] for band in BANDS})
    mid = bands.mid()
    candidates = {ratio: candidate_bands(mid, ratio) for ratio in RATIOS}
    bands.measure(planned_points(RATIOS, candidates, mid, vmid, ctx.vdd))
    locks = {}
    for ratio in RATIOS:
        band = candidates[ratio][0]
        vctrl, kvco = bands.lock(band, ratio * REFERENCE)
        locks[ratio] = {"band": band, "code": PUMP_CODES[band], "vctrl": vctrl, "kvco": kvco}
    return bands, locks, reset, vmid, divider


def bench(ctx, pool):
    cpu = Cpu()
    workdir = ctx.workdir
    figures, notes = {}, []
    label = f"schematic, {ctx.corner}, {ctx.temp:g} C, wire load {ctx.wire_cap * 1e15:.3g} fF"

    # control delays and follower seeds, before any run
    delays = read_delays(DELAY_FILE, ctx.corner)
    seeds, offsets = restart_seeds(ctx.cells)
    sigma = follower_sigma(ctx.cells)
    reached = min(max(offsets[seed] for seed in seeds), -min(offsets[seed] for seed in seeds))
    reached /= sigma
    if reached < SIGMA_REACHED:
        raise MeasurementError(f"the worst drawn follower offset of one sign in seeds "
                               f"{SEED_POOL.start} to {SEED_POOL.stop - 1} is {reached:.2f} "
                               f"sigma, under {SIGMA_REACHED:g}")

    # lock points
    bands, locks, reset, vmid, divider = lock_points(ctx, pool)
    print(f"* reset pulse {reset['mean'] * 1e12:.2f} ps, vmid {vmid:.4f} V, "
          f"divider delay {divider * 1e12:.2f} ps")
    for ratio in RATIOS:
        lock = locks[ratio]
        print(f"* N {ratio}: band {lock['band']}, code {lock['code']}, vctrl {lock['vctrl']:.4f} V, "
              f"kvco {lock['kvco'] / 1e9:.3f} GHz/V")

    # held voltage, nominal and seeds, beside the pump and filter runs
    top = locks[RATIOS[-1]]
    pump_job = pool.submit(pump_currents, ctx, workdir / "pump", locks)
    fit_job = pool.submit(filter_at, ctx, workdir / "lfilt_ac", top["vctrl"], top["band"],
                          top["code"])
    curve_job = pool.submit(line_delays, ctx, workdir / "refdel")
    cases = [None, *SEEDS]
    hold_jobs = {(ratio, seed): pool.submit(hold_run, ctx, locks[ratio], seed,
                                            workdir / f"hold_n{ratio}_{seed or 'nominal'}")
                 for ratio in RATIOS for seed in cases}

    # Test restarts as the calibration makes them, held only a few periods
    # and so at the lock point, at the mid code, with the nominal follower,
    # whose offset has decayed to under a millivolt when the ring starts.
    # The restart delay from the pin does not depend on the code.
    test_jobs = {ratio: pool.submit(restart_run, ctx, locks[ratio], ratio, 0.0, None, delays,
                                    workdir / f"test_n{ratio}", TEST_CODE, test=True)
                 for ratio in RATIOS}
    holds = {key: job.result() for key, job in hold_jobs.items()}
    currents = pump_job.result()
    fit = fit_job.result()

    worst = {}
    for ratio in RATIOS:
        by_case = {seed or 0: holds[(ratio, seed)]["release_error"] for seed in cases}
        seed = measure.worst_seed(by_case) or None
        worst[ratio] = holds[(ratio, seed)]
        worst[ratio]["seed"] = seed
        for case in cases:
            hold = holds[(ratio, case)]
            print(f"* hold N {ratio}, {'seed ' + str(case) if case else 'nominal'}: "
                  f"droop {hold['droop'] * 1e3:+.4f} mV, release error "
                  f"{hold['release_error'] * 1e3:+.4f} mV")

    # the calibration's code at each N and seed from its test restart
    line = curve_job.result()
    print("* line delay by code: " + " ".join(f"{delay * 1e12:.1f}" for delay in line) + " ps")
    tests = {ratio: job.result() for ratio, job in test_jobs.items()}
    codes = {}
    for ratio, test in tests.items():
        words = f"* test restart N {ratio}, nominal follower, code {TEST_CODE}: "
        if test["reason"]:
            codes.update({(ratio, seed): None for seed in seeds})
            notes.append(f"N {ratio}: test restart did not count, {test['reason']}")
            print(words + test["reason"])
            continue
        code, readings, at_limit = calibrate(test["pin_delay"], line)
        codes.update({(ratio, seed): code for seed in seeds})
        test["calibration"] = (code, readings, at_limit)
        print(words + f"restart delay from the pin {test['pin_delay'] * 1e12:.1f} ps, line "
              f"{test['line_delay'] * 1e12:.1f} ps in the deck against "
              f"{line[TEST_CODE] * 1e12:.1f} ps in the line deck, sampler "
              f"{sampler_word(test['early'])}, readings "
              + " ".join(f"{trial}:{'early' if early else 'late'}" for trial, early in readings)
              + f", code {code}" + (", at an end of the line" if at_limit else ""))

    # restarts from standby at the worst release error with the calibrated code
    restart_jobs = {(ratio, seed): pool.submit(restart_run, ctx, locks[ratio], ratio,
                                               worst[ratio]["release_error"], seed, delays,
                                               workdir / f"restart_n{ratio}_{seed}",
                                               codes[(ratio, seed)])
                    for ratio in RATIOS for seed in seeds if codes[(ratio, seed)] is not None}
    restarts = {key: job.result() for key, job in restart_jobs.items()}
    for key in codes:
        if codes[key] is None:
            restarts[key] = failed_restart("no code, the test restart did not count")
    for (ratio, seed), restart in restarts.items():
        print(f"* restart N {ratio}, seed {seed}, drawn offset {offsets[seed] * 1e3:+.2f} mV, "
              f"code {codes[(ratio, seed)]}: " + restart_words(restart))

    # worst restart of each ratio
    chosen = {ratio: worst_restart({seed: restarts[(ratio, seed)] for seed in seeds})
              for ratio in RATIOS}
    for (ratio, seed), restart in restarts.items():
        if restart["reason"]:
            notes.append(f"N {ratio}, seed {seed}: wake did not count, {restart['reason']}")
        if restart["note"]:
            notes.append(f"N {ratio}, seed {seed}: {restart['note']}")
    disagreements = sampler_disagreements(list(tests.values()) + list(restarts.values()))

    # model relock from each ratio's worst restart
    settings = {"r_zero": fit["r_zero"], "c_int": fit["c_int"], "c_ripple": fit["c_ripple"],
                "f_ref": REFERENCE, "vdd": ctx.vdd, "vmid": vmid,
                "reset_width": reset["mean"], "divider_delay": divider}
    relocks = {}
    for ratio in RATIOS:
        restart = restarts[(ratio, chosen[ratio])]
        if restart["reason"]:
            relocks[ratio] = None
            notes.append(f"N {ratio}: relock not run, the worst restart did not count")
            continue
        (_, time), times, relock_notes = model_relock(
            bands.curve(locks[ratio]["band"]), ratio, currents[ratio], settings,
            worst[ratio]["release_error"], restart["phase"])
        relocks[ratio] = time
        notes += [f"N {ratio}: {note}" for note in relock_notes]
        print(f"* N {ratio}: model relock from seed {chosen[ratio]}, " + ", ".join(
            f"phase {(restart['phase'] + key) * 1e12:+.1f} ps "
            + ("not settled" if value is None else f"{value * 1e9:.1f} ns")
            for key, value in times.items()))

    # figures
    for ratio in RATIOS:
        lock, hold = locks[ratio], worst[ratio]
        restart = restarts[(ratio, chosen[ratio])]
        runs = [restarts[(ratio, seed)] for seed in seeds]
        droops = [holds[(ratio, case)]["droop"] for case in cases]
        failed = restart["reason"] is not None
        interval = restart["interval_error"]
        measured = [run for run in runs if math.isfinite(run["offset"])]
        suffix = f"_n{ratio}"
        figures.update({
            "droop_mv" + suffix:             worse(droops) * 1e3,
            "release_error_mv" + suffix:     hold["release_error"] * 1e3,
            "frequency_error_mhz" + suffix:  lock["kvco"] * hold["release_error"] / 1e6,
            "restart_phase_ps" + suffix:     NOT_REACHED if failed else restart["phase"] * 1e12,
            "fb_interval_error_ps" + suffix: interval * 1e12 if math.isfinite(interval) else NOT_REACHED,
            "relock_ns" + suffix:            (NOT_REACHED if failed or relocks[ratio] is None
                                              else relocks[ratio] * 1e9),
            "restart_seed" + suffix:         chosen[ratio],
            "restart_code" + suffix:         (codes[(ratio, chosen[ratio])]
                                              if codes[(ratio, chosen[ratio])] is not None
                                              else NOT_REACHED),
            "restart_delay_ps" + suffix:     (restart["pin_delay"] * 1e12
                                              if math.isfinite(restart["pin_delay"]) else NOT_REACHED),
            "first_pulse_ps" + suffix:       first_pulse(runs) * 1e12,
            "arm_edge" + suffix:             min(run["arm_edge"] for run in runs),
            "follower_offset_mv" + suffix:   (worse([run["offset"] for run in measured]) * 1e3
                                              if measured else NOT_REACHED),
            "offset_at_start_mv" + suffix:   (worse([run["residual"] for run in measured]) * 1e3
                                              if measured else NOT_REACHED),
            "worst_seed" + suffix:           hold["seed"] or 0,
            "vctrl_lock_v" + suffix:         lock["vctrl"],
            "kvco_ghz_per_v" + suffix:       lock["kvco"] / 1e9,
        })
    for name in ("droop_mv", "release_error_mv", "frequency_error_mhz", "restart_phase_ps",
                 "follower_offset_mv", "offset_at_start_mv"):
        figures[name] = worse([figures[f"{name}_n{ratio}"] for ratio in RATIOS])
    figures["relock_ns"] = max(figures[f"relock_ns_n{ratio}"] for ratio in RATIOS)
    figures["first_pulse_ps"] = max(figures[f"first_pulse_ps_n{ratio}"] for ratio in RATIOS)
    figures["arm_edge"] = min(figures[f"arm_edge_n{ratio}"] for ratio in RATIOS)
    figures["code_at_limit"] = sum(int(test.get("calibration", (0, [], True))[2])
                                   for test in tests.values())
    figures["sampler_disagreements"] = disagreements
    figures["cpu_minutes"] = cpu.minutes()

    flow = ("mean of the flow's slow and fast corners" if ctx.corner == "tt"
            else f"flow's {FLOW_CORNERS[ctx.corner][0]} corner")
    print(f"* droop_mv, release_error_mv: standby_hold deck on transistors ({label}), lfilt, cp, "
          f"bias and the stopped vco, hold high {HOLD_TIME * 1e6:g} us, nominal and lfilt "
          f"delvtrand seeds {', '.join(str(seed) for seed in SEEDS)} at sigma "
          f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin), maximum step "
          f"{HOLD_MAX_STEP * 1e9:g} ns between the hold edges' breakpoints; the worst seed by "
          f"the release error's magnitude is kept")
    print(f"* restart_phase_ps: standby_restart deck on transistors ({label}), lfilt holding "
          f"with bias and the pump disabled, refdel, restart, vco, obuf, div2, divm and pfd, "
          f"held node at the lock point plus the worst release error, hold falling on the wake "
          f"edge, osc_en and div_rst leaving the logic on the falling edge before the rising "
          f"edge {WAKE_CYCLES} periods later and taken by the IP's flops on it, the stopped ring "
          f"at a maximum step of {STOPPED_STEP * 1e12:g} ps up to "
          f"{(RELEASE_EDGE - SPLIT) * 1e9:g} ns before that edge and its node voltages carried "
          f"as .ic into the run from there at {TRANSISTOR_MAX_STEP * 1e12:g} ps to the third fb "
          f"edge; first fb edge against the delayed reference edge at the detector's input, "
          f"with the code that the calibration picks from that N and seed's test restart; "
          f"worst phase magnitude over N {' and '.join(str(ratio) for ratio in RATIOS)} and the "
          f"follower seeds")
    print(f"* restart_code: the logic's binary search over {CODE_BITS} bits, each reading the "
          f"side of the test restart's delay from the ref pin to the first fb edge (held node "
          f"at the lock point, nominal follower, code {TEST_CODE}, run to the first fb edge) "
          f"against the line's "
          f"delay at the trial code from the refdel deck in the PLL's loads; code_at_limit "
          f"counts searches whose readings all fell one way")
    print(f"* first_pulse_ps, arm_edge: the widest of the first {FIRST_PULSES} up and dn pulses "
          f"after the detector arms, and whether pfd_rst fell between the delayed edges of the "
          f"releasing and the next pin edge; sampler_disagreements counts readings that "
          f"contradict the side of the first fb edge beyond {SAMPLER_GUARD * 1e12:g} ps")
    count = "" if SEEDS_EACH_WAY == 1 else f" {SEEDS_EACH_WAY}"
    print(f"* follower seeds {', '.join(str(seed) for seed in seeds)}: the{count} largest "
          f"positive and the{count} largest negative follower offsets drawn "
          f"from the lfilt delvtrand values of seeds {SEED_POOL.start} to {SEED_POOL.stop - 1} "
          f"without simulating, sigma {mismatch.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin), offset "
          f"sigma {sigma * 1e3:.2f} mV, the worst of each sign at {reached:.2f} sigma or more")
    print(f"* control delays from {DELAY_FILE.relative_to(ROOT)}, written by flow/flow.py from "
          f"the routed logic, at the {flow}: " + ", ".join(f"{name} rise {delays[name]['rise'] * 1e12:.1f} ps fall "
                                  f"{delays[name]['fall'] * 1e12:.1f} ps" for name in CONTROLS)
          + "; cp_en stays low in the deck")
    print("* frequency_error_mhz: Kvco of the oscillator deck's curve at the lock point "
          "times the release error; worst_seed 0 is the nominal case")
    print(f"* relock_ns: phase-domain model from the wake edge, release {RELOCK_START * 1e9:g} ns "
          f"later at the next rising edge, worst restart phase of each N and "
          f"{STATIC_BOUND * 1e12:g} ps either way, worst of "
          f"N {' and '.join(str(ratio) for ratio in RATIOS)}")
    for note in notes:
        print(f"* {note}")
    return figures


def restart_words(restart):
    if not math.isfinite(restart["offset"]):
        return restart["reason"]
    words = (f"follower offset {restart['offset'] * 1e3:+.2f} mV as hold falls and "
             f"{restart['residual'] * 1e3:+.3f} mV as the ring starts, "
             + ", ".join(f"{name} {delay * 1e12:.1f} ps"
                         for name, delay in restart["delays"].items())
             + " after their reference edges, detector armed "
             f"{restart['armed_after'] * 1e12:.1f} ps after a delayed edge, ")
    if restart["reason"]:
        return words + restart["reason"]
    return (words + f"clock edges to the first and second fb edges "
            f"{' and '.join(str(count) for count in restart['counts'])}, first fb edge "
            f"{restart['phase'] * 1e12:+.1f} ps from the delayed ref edge and "
            f"{restart['pin_delay'] * 1e12:.1f} ps from the pin edge, line "
            f"{restart['line_delay'] * 1e12:.1f} ps, sampler {sampler_word(restart['early'])}, "
            f"first up pulses " + " ".join(f"{width * 1e12:.1f}" for width in restart["up_widths"])
            + " ps and dn pulses " + " ".join(f"{width * 1e12:.1f}" for width in restart["dn_widths"])
            + f" ps, first clock edge {restart['first_clock'] * 1e12:.1f} ps after the release")
