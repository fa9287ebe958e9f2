# ------------------------------------------------------------------------------
# loop.py   closed loop: settling runs, transistor cycles, whole loop
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from benches import behavioural, measure, mismatch, spice
from benches.settings import (SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS, TRANSISTOR_SOLVER,
                              WRITE_SETTINGS)
from benches.spice import ROOT, SimulationError
from benches.steps import pump
from benches.steps.pll_runs import (CLOSED_CYCLES, CYCLES_ENABLE, DELAY_CODE, LOCK_PUMP_CODE,
                                    LOGIC_LEAD, LOOP_MARGIN, NOT_REACHED, OPEN_CYCLES, PERIOD,
                                    PIN_PULSE, PUMP_SEEDS, RELEASE_TIME, STEP_TIME, CpuClock,
                                    Curves, FewEdges, check_restart, check_start, correct_drift,
                                    cycles_lines, fitted_line, line_curve, local_lock,
                                    parameter_lines, read_cycles, restart_edges, run_deck,
                                    run_lines, swap_block, worse)
from benches.steps.tuning import (BANDS, LOCK_RATIO, REFERENCE, WINDOW_EDGE, lock_band,
                                  tuning_curve, window)
from benches.stimulus import (clock_edges, code_bits, delay_bits, driven, static_controls,
                              step_edges, tile_load)
from model import search as band_search
from model import transient
from model.checks import ModelError

RATIOS            = range(10, 21, 2)
PHASE_STEP        = 100e-12


# settling runs
SETTLE_STOP       = 500e-9
SETTLE_START      = 2.0e-9
REF_EDGE          = 20e-12
FB_EDGE           = 10e-12
FB_WIDTH          = 60e-12
RELEASE_DELAY     = 15e-12
# Between the paced windows around the detector's edges nothing switches.
SETTLE_MAX_STEP   = 100e-12
PACE_STEP         = 10e-12
PACE_WIDE         = (150e-12, 300e-12)
PACE_NARROW       = (40e-12, 130e-12)
PACE_FALL         = (10e-12, 40e-12)
PACE_WIDE_CYCLES  = 30
SETTLED_CYCLES    = 20          # the static phase error's window

# The ring is within 30 ppm of its rate 1.5 ns after enable, and no figure
# reads an fb edge before the first, a reference period after the release.
LOOP_RELEASE      = 1.0e-9
REF_OFFSET        = 20e-12

# whole transistor loop
LOCK_CURVE_POINTS = 9
LOOP_STOP         = 500e-9
FILTER            = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


# ------------------------------------------------------------------------------
# Bookkeeping
# ------------------------------------------------------------------------------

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
# Transistor PLL, open or closed for a few cycles
# ------------------------------------------------------------------------------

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


USAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
         "iterations": "Transient iterations"}


def step_usage(log):
    """Time points, rejected points and iterations from rusage all."""
    usage = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
        if match is None:
            raise measure.MeasurementError(f"the settling run's log gives no '{label}'")
        usage[key] = int(match.group(1))
    return usage


def settle_run(ctx, cells, ratio, lock, kvco, delay, ref_delay, folder):
    lines, release, first_ref = settle_lines(ratio, lock, kvco, delay, ref_delay, ctx.vdd)
    run_deck("loop_settle.sp", "loop_settle.inc", ctx, cells, folder, lines)
    first_moved = math.ceil((STEP_TIME - first_ref) / PERIOD)
    result = settle_figures(folder, ctx.vdd, release, first_moved)
    result["usage"] = step_usage((Path(folder) / "loop_settle.log").read_text())
    return result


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
        print(f"* settling run N {ratio} steps: {run['usage']['points']} time points, "
              f"{run['usage']['rejected']} rejected, {run['usage']['iterations']} iterations")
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
