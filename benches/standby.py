# ------------------------------------------------------------------------------
# standby.py   held-voltage droop, restart phase and model relock
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import measure, mismatch, spice
from benches.context import Context
from benches.measure import MeasurementError
from benches.settings import TRANSISTOR_MAX_STEP
from benches.spice import ROOT
from benches.steps.model_parts import WORKERS, Cpu, filter_at, pump_currents
from benches.steps.pll_runs import worse
from benches.steps.restarts import (CODE_BITS, CONTROLS, DELAY_FILE, FIRST_PULSES, FLOW_CORNERS,
                                    HOLD_MAX_STEP, HOLD_TIME, NOT_REACHED, PERIOD, RATIOS,
                                    RELEASE_EDGE, RELOCK_CYCLES, SEEDS, SPLIT, STOPPED_STEP,
                                    TEST_CODE, WAKE_CYCLES, calibrate, failed_restart, first_pulse,
                                    hold_run, line_delays, lock_points, read_delays, restart_run)
from benches.steps.tuning import REFERENCE
from model.lock import relock
from model.transient import NotSettled, Pll


SAMPLER_GUARD  = 5e-12      # a reading is judged only this far from the edge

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


# model relock
LEAD_IN         = 50
RELOCK_START    = WAKE_CYCLES * PERIOD   # the release is the next rising edge
STATIC_BOUND    = 15e-12    # the static phase error row's bound

# drift of the restart delay
DRIFT_TEMPS     = (0, 100)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def worst_relock(times):
    """The longest relock, None for one that never settled winning."""
    if not times:
        raise MeasurementError("no relock times given")
    if any(time is None for time in times.values()):
        return next(key for key, time in times.items() if time is None), None
    key = max(times, key=lambda name: (times[name], name))
    return key, times[key]


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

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

    # The test restarts and the line's curve set the codes of the restarts,
    # the longest chain, so they start first, then the held voltage at the
    # nominal follower and the seeds, then the pump and filter runs, which
    # feed only the model's relock. Test restarts are held only a few
    # periods and so start at the lock point, at the mid code, with the
    # nominal follower, whose offset has decayed to under a millivolt when
    # the ring starts. The restart delay from the pin does not depend on the
    # code.
    test_jobs = {ratio: pool.submit(restart_run, ctx, locks[ratio], ratio, 0.0, None, delays,
                                    workdir / f"test_n{ratio}", TEST_CODE, test=True)
                 for ratio in RATIOS}
    curve_job = pool.submit(line_delays, ctx, workdir / "refdel")
    cases = [None, *SEEDS]
    hold_jobs = {(ratio, seed): pool.submit(hold_run, ctx, locks[ratio], seed,
                                            workdir / f"hold_n{ratio}_{seed or 'nominal'}")
                 for ratio in RATIOS for seed in cases}
    top = locks[RATIOS[-1]]
    pump_job = pool.submit(pump_currents, ctx, workdir / "pump", locks)
    fit_job = pool.submit(filter_at, ctx, workdir / "lfilt_ac", top["vctrl"], top["band"],
                          top["code"])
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
