# ------------------------------------------------------------------------------
# model_bench.py   block figures into the phase-domain model
# ------------------------------------------------------------------------------

import copy
import math
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.measure import MeasurementError
from benches.settings import SHUNT, TRANSISTOR_MAX_STEP, TRANSISTOR_OPTIONS
from benches.spice import DECKS
from benches.steps import delay_line, noise, tuning
from benches.steps.model_parts import (ACCEPTED_PUMP_CODES, FILTER_HOLD, JITTER_RATIO,
                                       RATIOS, WORKERS, Cpu, Parts, bit_params, code_names,
                                       lock_points, loop_jobs, loop_report, loop_results,
                                       nearest_code, run_deck, search_settings)
from benches.steps.tuning import OSC_SETTLE, OSC_WINDOW, REFERENCE
from model.lock import cold_lock, ratio_change
from model.noise import LABEL, SOURCES, NoiseSources, jitter_ps, phase_noise, supply_jitter_ps
from model.transient import NotSettled, Pll


REFERENCE_FLOOR = -150.0    # dBc/Hz
# The reference delay line adds its own edge jitter, largest at its longest
# code.
LINE_NOISE_CODE = 31
JITTER_BAND     = (10e3, 100e6)


# Codes the register accepts, the same set as the 8-bit mask of the same
# name in rtl/pll_ctrl.sv. The model's rows are the worst over these codes.
ALL_PUMP_CODES      = tuple(range(8))
# The rejected codes run only at the points that hold the datasheet's
# reasons for rejecting them: code 0 where the bandwidth is least, codes 2
# and above where it is greatest.
REJECTED_CODE_POINTS = {("ss", 0.0): (0,), ("ff", 100.0): (2, 3, 4, 5, 6, 7)}


# supply tone of the specification's stretch row, taken as its amplitude
SUPPLY_RIPPLE    = 10e-3     # V
SUPPLY_FREQUENCY = 1e6       # Hz
SUPPLY_STEP      = 10e-3     # V, each side of vdd for the ring's gain


# ------------------------------------------------------------------------------
# Supply paths
# ------------------------------------------------------------------------------

def supply_gain(f_low, f_high, step):
    """Ring gain from the supply, Hz/V, from runs at vdd minus and plus step."""
    step = measure._scalar("supply step", step, positive=True)
    f_low = measure._scalar("frequency below", f_low, positive=True)
    f_high = measure._scalar("frequency above", f_high, positive=True)
    return (f_high - f_low) / (2 * step)


def supply_point(ctx, folder, band, vctrl, step):
    """Ring frequency at vdd plus step with vctrl held, read as a curve point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "supply_osc_settings.inc").write_text(f".param vdd_step={step:.6g}\n")
    tuning.run_osc(ctx, folder, band, vctrl, OSC_SETTLE + OSC_WINDOW, TRANSISTOR_MAX_STEP,
                       TRANSISTOR_OPTIONS, deck=DECKS / "supply_osc.sp")
    return tuning.read_point(folder, ctx.vdd + step)[0]


def read_supply_transfer(path, frequency):
    """vctrl over the supply at the ripple frequency, from the one-point AC table."""
    table = measure.read_table(path, ["to_vctrl_real", "to_vctrl_imag"])
    if "frequency" not in table:
        raise MeasurementError(f"{path} does not start with a frequency column")
    if table["frequency"].size != 1:
        raise MeasurementError(f"{path} holds {table['frequency'].size} frequencies, one expected")
    if abs(table["frequency"][0] / frequency - 1) > 1e-6:
        raise MeasurementError(f"{path} is at {table['frequency'][0]:.6g} Hz, "
                               f"not {frequency:.6g} Hz")
    return complex(table["to_vctrl_real"][0], table["to_vctrl_imag"][0])


def supply_to_vctrl(ctx, folder, vlock, band, code):
    log = run_deck(ctx, "supply_ac", folder, [
        f".param vlock={vlock:.6g} l_hold={FILTER_HOLD:g}",
        bit_params("b", band),
        bit_params("icp", code),
        f".csparam f_ripple={SUPPLY_FREQUENCY:g}",
        f".options {SHUNT}",
    ])
    held = spice.parse_figures(log, ["v(vctrl)"])["v(vctrl)"]
    if abs(held - vlock) > 1e-3:
        raise MeasurementError(f"the supply deck held vctrl at {held:.4f} V, not {vlock:.4f} V")
    return read_supply_transfer(Path(folder) / "supply_ac.txt", SUPPLY_FREQUENCY)


def supply_jobs(ctx, pool, parts, lock, codes):
    """The ring's two stepped runs and an AC run for each code, started on the pool."""
    folder = ctx.workdir / "supply"
    return {
        "low":      parts.submit(pool, "supply", supply_point, ctx, folder / "below", lock["band"],
                                 lock["vctrl"], -SUPPLY_STEP),
        "high":     parts.submit(pool, "supply", supply_point, ctx, folder / "above", lock["band"],
                                 lock["vctrl"], SUPPLY_STEP),
        "to_vctrl": {code: parts.submit(pool, "supply", supply_to_vctrl, ctx, folder / f"ac_code{code}",
                                        lock["vctrl"], lock["band"], code) for code in codes},
    }


def supply_paths(jobs):
    f_low, f_high = jobs["low"].result(), jobs["high"].result()
    return {"f_low": f_low, "f_high": f_high, "kvdd": supply_gain(f_low, f_high, SUPPLY_STEP),
            "to_vctrl": {code: job.result() for code, job in jobs["to_vctrl"].items()}}


def supply_lines(supply, jitter, lock, code=None):
    to_vctrl = supply["to_vctrl"]
    label = "" if code is None else f"code {code}: "
    ripple_uv = abs(to_vctrl) * SUPPLY_RIPPLE * 1e6
    return [
        f"* supply at N {JITTER_RATIO}, band {lock['band']}, vctrl {lock['vctrl']:.4f} V held: "
        f"{supply['f_low'] / 1e9:.5f} GHz at -{SUPPLY_STEP * 1e3:g} mV, "
        f"{supply['f_high'] / 1e9:.5f} GHz at +{SUPPLY_STEP * 1e3:g} mV, "
        f"kvdd {supply['kvdd'] / 1e9:.4f} GHz/V",
        f"* {label}vctrl ripple {ripple_uv:.4g} uV at {np.degrees(np.angle(to_vctrl)):.1f} deg for "
        f"{SUPPLY_RIPPLE * 1e3:g} mV at {SUPPLY_FREQUENCY / 1e6:g} MHz, pump idle, "
        f"{abs(to_vctrl) * lock['kvco'] / 1e9:.4g} GHz/V through kvco",
        f"* supply jitter by path: ring {jitter['ring']:.4g} ps, pump and bias through vctrl "
        f"{jitter['vctrl']:.4g} ps ({100 * jitter['ring'] / jitter['worst']:.1f}% and "
        f"{100 * jitter['vctrl'] / jitter['worst']:.1f}% of their sum {jitter['worst']:.4g} ps), "
        f"{jitter['total']:.4g} ps with phase, loop rejection {jitter['rejection']:.4g}",
        "* supply jitter is the model's, from the ring's and the filter's supply gains on the "
        "schematic, as the rms of the periodic phase at 5 GHz",
    ]


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def pump_codes(corner, temp):
    """Codes whose pump decks run at a point, the accepted ones first."""
    rejected = REJECTED_CODE_POINTS.get((corner, float(temp)), ())
    return ACCEPTED_PUMP_CODES + tuple(code for code in rejected
                                       if code not in ACCEPTED_PUMP_CODES)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def model_bench(ctx, args):
    with ThreadPoolExecutor(WORKERS) as pool:
        return bench(ctx, pool)


def bench(ctx, pool):
    cpu = Cpu()
    parts = Parts()
    figures = {}
    ratios = tuple(range(RATIOS[0], RATIOS[-1] + 1, 2))
    accepted = ACCEPTED_PUMP_CODES

    # detector, divider, bands and lock points
    blocks = lock_points(ctx, pool, parts, ratios, every_band=True)
    reset, vmid, divider = blocks["reset"], blocks["vmid"], blocks["divider"]
    bands, locks, judged, cold = blocks["bands"], blocks["locks"], blocks["judged"], blocks["cold"]
    top = locks[JITTER_RATIO]
    tops = {band: judged[JITTER_RATIO, band] for band in blocks["choices"][JITTER_RATIO]}
    places = {band: band_context(ctx, band, top["band"]) for band in tops}

    # The ring's noise runs are the longest chain, so they start first.
    ring_jobs = {band: parts.submit(pool, "ring noise", noise.ring_phase_noise, places[band], band,
                                    lock["vctrl"]) for band, lock in tops.items()}
    codes = pump_codes(ctx.corner, ctx.temp)
    jobs = loop_jobs(ctx, pool, parts, blocks, codes, accepted[:1])
    pump_noise_jobs = {(code, band): parts.submit(pool, "pump noise", noise.pump_current_noise,
                                                  places[band], code, lock["vctrl"], reset["mean"])
                       for code in accepted for band, lock in tops.items()}
    divider_noise_job = parts.submit(pool, "divider noise", noise.divider_phase_noise, ctx)
    line_noise_job = parts.submit(pool, "delay line noise", delay_line.line_jitter, ctx,
                                  LINE_NOISE_CODE, ctx.workdir / "noise_refdel")
    # The AC deck holds the pump idle, and codes 1, 2 and 3 gave the same
    # transfer to four digits at ss and 0 C, so it runs at the first code.
    supply_job = {band: supply_jobs(places[band], pool, parts, lock, accepted[:1])
                  for band, lock in tops.items()}
    currents, fits = loop_results(jobs)

    # bandwidth and margin over the accepted codes and judged bands
    table, loop_figures = loop_report(blocks, currents, fits, codes, accepted)
    skipped = [code for code in ALL_PUMP_CODES if code not in codes]
    if skipped:
        print(f"* {code_names(skipped)} {'is' if len(skipped) == 1 else 'are'} rejected and "
              f"not run here, the rejected codes running at "
              + " and ".join(f"{code_names(rejected)} at {corner} and {temp:g} C"
                             for (corner, temp), rejected in REJECTED_CODE_POINTS.items()))
    first = accepted[0]
    top_key = (JITTER_RATIO, top["band"])
    figures.update({
        "vmid_v":            vmid,
        "reset_pulse_ps":    reset["mean"] * 1e12,
        "divider_delay_ps":  divider * 1e12,
        "r_zero_kohm":       fits[first]["r_zero"] / 1e3,
        "c_int_pf":          fits[first]["c_int"] * 1e12,
        "c_ripple_pf":       fits[first]["c_ripple"] * 1e12,
        "filter_misfit_pct": fits[first]["misfit"] * 100,
        "ip_up_ua":          currents[first][top_key]["up_a"] * 1e6,
        "ip_dn_ua":          currents[first][top_key]["dn_a"] * 1e6,
        **loop_figures,
    })

    # cold lock and ratio change at each accepted code, beside the noise runs
    fit = fits[accepted[0]]
    settings = {"r_zero": fit["r_zero"], "c_int": fit["c_int"], "c_ripple": fit["c_ripple"],
                **search_settings(ctx, vmid, reset, divider)}
    start = time.perf_counter()
    colds, hops = {}, {}
    for code in accepted:
        print(f"* code {code}:")
        colds[code] = cold_locks(bands, ratios, cold, currents[code], settings)
        hops[code] = ratio_hops(bands, ratios, cold, currents[code], settings)
    parts.seconds["cold lock and ratio change"] = time.perf_counter() - start
    figures["cold_lock_us"] = max(colds.values()) * 1e6
    if all(hop is not None for hop in hops.values()):
        figures["hop_settle_ns"] = max(hops.values()) * 1e9

    # supply tone at 5 GHz at each accepted code and band
    supplies, tones = {}, {}
    for band, lock in tops.items():
        supplies[band] = supply_paths(supply_job[band])
        for code in accepted:
            supply = supplies[band]
            to_vctrl = supply["to_vctrl"][nearest_code(code, list(supply["to_vctrl"]))]
            tones[code, band] = supply_jitter_ps(table[code][JITTER_RATIO, band]["loop"],
                                                 SUPPLY_RIPPLE, SUPPLY_FREQUENCY, supply["kvdd"],
                                                 to_vctrl)
            for line in supply_lines({**supply, "to_vctrl": to_vctrl}, tones[code, band], lock,
                                     code):
                print(line)
    figures["supply_jitter_ps"] = max(tone["total"] for tone in tones.values())

    # jitter at 5 GHz at each accepted code and band, the worst kept
    rings = {band: job.result()[:2] for band, job in ring_jobs.items()}
    divider_floor, _ = divider_noise_job.result()
    line_rising, _, _ = line_noise_job.result()
    line_floor = noise.sampled_floor(line_rising, REFERENCE)
    reference_floor = 10 * math.log10(10 ** (REFERENCE_FLOOR / 10) + 10 ** (line_floor / 10))
    figures["line_jitter_fs"] = line_rising * 1e15
    print(f"* reference floor {REFERENCE_FLOOR:g} dBc/Hz at the pin and the delay line's "
          f"{line_rising * 1e15:.1f} fs rms at code {LINE_NOISE_CODE}, {line_floor:.1f} dBc/Hz, "
          f"together {reference_floor:.2f} dBc/Hz at the detector")
    print(f"* block and noise runs {cpu.minutes():.2f} CPU minutes")
    jitters = {}
    for (code, band), job in pump_noise_jobs.items():
        frequency, pump_psd, _ = job.result()
        sources = NoiseSources(reference=reference_floor, pump=(frequency, pump_psd),
                               ring=rings[band], divider=divider_floor,
                               temperature=ctx.temp + 273.15)
        jitters[code, band] = jitter_by_source(sources, table[code][JITTER_RATIO, band]["loop"])
        print(f"* code {code}, N {JITTER_RATIO} band {band}: "
              f"jitter {jitters[code, band][0]['total']:.3f} ps")
    worst_code, worst_band = max(jitters, key=lambda key: jitters[key][0]["total"])
    jitter, spectra = jitters[worst_code, worst_band]
    print(f"* jitter by source at code {worst_code}, band {worst_band}, the worst: {LABEL}")
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = jitter[name]
    figures["jitter_ps"] = jitter["total"]
    share = (jitter["resistor"] ** 2 + jitter["pump"] ** 2) / jitter["total"] ** 2
    figures["jitter_resistor_pump_pct"] = 100 * share
    print(f"* filter resistor and pump carry {100 * share:.1f}% of the jitter power "
          f"({'more' if share > 1 / 3 else 'less'} than a third), "
          f"{jitter['total'] * share ** 0.5:.3f} ps rms together")
    print("* the detector's own timing noise is not estimated apart from the pump's")
    write_record(ctx.workdir / "phase_noise.json", {"corner": ctx.corner, "code": worst_code,
                                                     "band": worst_band, **spectra})

    record = {"corner": ctx.corner, "temp": ctx.temp, "vmid": vmid, "reset": reset,
              "divider_delay": divider, "accepted_codes": list(accepted), "filters": fits,
              "currents": {code: by_ratio(rows) for code, rows in currents.items()},
              "locks": locks, "judged": by_ratio(judged), "band_choices": blocks["choices"],
              "cold_search": cold,
              "loop": {code: by_ratio({key: {"bandwidth": row["bandwidth"], "margin": row["margin"]}
                                       for key, row in rows.items()})
                       for code, rows in table.items()},
              "points": {band: sorted(values.items()) for band, values in bands.points.items()},
              "supply": {band: {"f_low": supply["f_low"], "f_high": supply["f_high"],
                                "kvdd": supply["kvdd"],
                                "to_vctrl": {code: [value.real, value.imag]
                                             for code, value in supply["to_vctrl"].items()}}
                         for band, supply in supplies.items()}}
    write_record(ctx.workdir / "model_inputs.json", record)

    print(parts.line())
    figures["curve_points"] = bands.runs
    figures["cpu_minutes"] = cpu.minutes()
    return figures


def band_context(ctx, band, first):
    """The context of a band's noise and supply runs. The pump noise and
    supply decks name their folders without the band, so each band after
    the first runs under a folder of its own."""
    if band == first:
        return ctx
    place = copy.copy(ctx)
    place.workdir = Path(ctx.workdir) / f"band{band}"
    place.workdir.mkdir(parents=True, exist_ok=True)
    return place


def by_ratio(rows):
    """Rows keyed by (ratio, band), nested by ratio then band for the record."""
    nested = {}
    for (ratio, band), row in rows.items():
        nested.setdefault(ratio, {})[band] = row
    return nested


def jitter_by_source(sources, loop):
    jitter = jitter_ps(sources, loop, f_low=JITTER_BAND[0], f_high=JITTER_BAND[1])
    grid = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 161)
    return jitter, {"frequency": grid, "levels": phase_noise(sources, loop, grid)}


def write_record(path, record):
    """Block figures of the run, for plots and reading; the bench never reads it."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        if isinstance(value, np.ndarray):
            return value.tolist()
        return value
    text = json.dumps({"generated": "by benches/model_bench.py, one run's record", **plain(record)},
                      indent=1)
    Path(path).write_text(text + "\n")


def ratio_hops(bands, ratios, cold, currents, settings, lead_in=50, cycles=500):
    """Worst settling to 100 ppm after a write to the neighbouring ratio,
    both ways, from lock in each band where the cold lock ends at both
    ratios. A write whose new ratio the cold lock never keeps in the band
    leaves the band, which is a search and not a ratio change. None when no
    pair shares a band or a change does not settle within the cycles."""
    worst = None
    for low, high in zip(ratios[:-1], ratios[1:]):
        ends = {ratio: sorted(set(cold[ratio].values())) for ratio in (low, high)}
        for start, end in ((low, high), (high, low)):
            for band in ends[start]:
                if band not in ends[end]:
                    print(f"* ratio change N {start} to {end} from band {band}: the cold lock at "
                          f"N {end} ends in band {', '.join(map(str, ends[end]))}, so the change "
                          f"is a search and is not modelled")
                    continue
                pll = Pll(bands.curve(band), start, ip_up=currents[start, band]["up_a"],
                          ip_dn=currents[start, band]["dn_a"], **settings)
                pll.start_locked()
                pll.run(lead_in)
                try:
                    time = ratio_change(pll, end, cycles=cycles).time
                except NotSettled:
                    print(f"* ratio change N {start} to {end} in band {band}: not within 100 ppm "
                          f"in {cycles} cycles")
                    return None
                print(f"* ratio change N {start} to {end} in band {band}: "
                      f"{time * 1e9:.1f} ns to 100 ppm")
                worst = time if worst is None else max(worst, time)
    if worst is None:
        print("* ratio change: no neighbouring ratios share a band where the cold lock ends")
    return worst


def cold_locks(bands, ratios, cold, currents, settings):
    """Worst cold lock over the ratios and the ring's starting phases, each
    with the pump current at the lock point of the band its search keeps,
    which must be the band that the search alone kept."""
    curves, measured = bands.model_curves()
    worst = 0.0
    for ratio in ratios:
        times = {}
        for phase, band in cold[ratio].items():
            if band not in measured:
                raise MeasurementError(f"N {ratio}: no measured curve for band {band}")
            result = cold_lock(curves, ratio, phases=(phase,), ip_up=currents[ratio, band]["up_a"],
                               ip_dn=currents[ratio, band]["dn_a"], **settings)
            if result.band != band:
                raise MeasurementError(f"N {ratio}, phase {phase:g}: the cold lock kept band "
                                       f"{result.band}, its search alone band {band}")
            times[phase] = (result.time, result.band)
        print(f"* N {ratio}: cold lock " + ", ".join(
            f"phase {phase:g} band {band} {time * 1e6:.3f} us" for phase, (time, band) in times.items()))
        worst = max(worst, max(time for time, _ in times.values()))
    return worst
