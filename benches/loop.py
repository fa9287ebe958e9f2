# ------------------------------------------------------------------------------
# loop.py   closed loop on transistors, lock, phase error, spur
# ------------------------------------------------------------------------------

import resource

import numpy as np

from benches import behavioural, measure, mismatch, pump, spice
from benches.oscillator import LOCK_RATIO, REFERENCE, BANDS, lock_band, tuning_curve, window
from benches.settings import SHUNT, WRITE_SETTINGS
from benches.spice import ROOT, SimulationError
from benches.stimulus import clock_edges, code_bits, driven, static_controls, step_edges, tile_load

PERIOD = 1 / REFERENCE
LOCK_CURVE_POINTS = 9
# Code 1 (10 uA) at the measured Kvco/f of about 2 /V puts the crossover near
# 7 MHz with the filter's first-cut values.
LOCK_PUMP_CODE = 1
PUMP_SEEDS = range(1, 21)
PHASE_STEP = 100e-12
STEP_TIME = 20e-9
RELEASE_TIME = 2.0e-9
LOOP_STOP = 500e-9
LOOP_MAX_STEP = 4e-12
LOOP_OPTIONS = ""
FILTER = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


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
                "hold": 0, "preset": 0}
    lines = [f"closed loop band {band} N {LOCK_RATIO}", preamble,
             f"Vpll vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    lines += static_controls(controls, vdd)
    lines.append(driven("osc_en", vdd, edges=step_edges([(0, 0), (0.2e-9, 1)])))
    lines.append(driven("div_rst", vdd, edges=step_edges([(0, 1), (RELEASE_TIME + 0.1e-9, 0)])))
    lines.append(driven("cp_en", vdd, edges=step_edges([(0, 0), (RELEASE_TIME + 0.1e-9, 1)])))
    lines.append(driven("ref", vdd, edges=clock_edges(LOOP_STOP + PERIOD, PERIOD, RELEASE_TIME,
                                                      PHASE_STEP, STEP_TIME)))
    lines += [
        "Xpll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en div_rst clk_out fb vdd 0 pll",
        "Cw_fb fb 0 {wire_cap}",
        tile_load("clk_out"),
        f".ic v(xpll.vctrl)={vctrl_start:.5g} " + " ".join(
            f"v({node})={vctrl_start:.5g}" for node in filter_nodes(behavioural_blocks)),
        f".options method=trap {SHUNT} {LOOP_OPTIONS}",
        ".control",
        *WRITE_SETTINGS,
        "save v(ref) v(fb) v(clk_out) v(xpll.vctrl) i(vpll)",
        f"tran 1p {LOOP_STOP:.4g} 0 {LOOP_MAX_STEP:.4g}",
        "wrdata loop.txt v(ref) v(fb) v(clk_out) v(xpll.vctrl) i(vpll)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def swap_block(top, block):
    out = []
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == block:
            line = line.rstrip()[: -len(block)] + f"{block}_behavioural"
        out.append(line)
    return "\n".join(out)


def filter_nodes(behavioural_blocks):
    # Integrating capacitor of the filter, preset with vctrl.
    if "lfilt" in behavioural_blocks:
        return ["xpll.xlfilt.zero"]
    return ["xpll.xlfilt.held"]


def loop(ctx, behavioural_blocks=(), seeds=PUMP_SEEDS):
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, ctx.workdir / "loop", "loop", timeout=4 * 3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    figures = loop_figures(ctx.workdir / "loop" / "loop.txt", ctx.vdd)
    figures.update({
        "band": band, "vctrl_start_v": vctrl_start, "kvco_ghz_per_v": kvco / 1e9,
        "pump_seed": seed, "pump_mismatch_pct": 100 * by_seed[seed], "cpu_minutes": cpu / 60,
    })
    return figures


def loop_figures(path, vdd):
    table = measure.read_table(path, ["v(ref)", "v(fb)", "v(clk_out)", "i(vpll)"])
    time = table["time"]
    if time[-1] < LOOP_STOP * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before the run's end")
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    vco = measure.crossings(time, table["v(clk_out)"], vdd / 2, "rise")

    ref = ref[ref > RELEASE_TIME + PERIOD / 2]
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
    return loop(ctx, blocks)
