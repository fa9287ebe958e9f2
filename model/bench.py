# ------------------------------------------------------------------------------
# bench.py   oscillator and closed-loop benches of the PLL
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from model import behavioural, measure, spice
from model.spice import ROOT, SimulationError

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
BANDS = range(8)
WINDOW_EDGE = 0.15
VCTRL_POINTS = 3
LOCK_CURVE_POINTS = 9
TILE_LOAD_WIRE = 10.4e-15
LOCK_RATIO = 20
# Code 1 (10 uA) at the measured Kvco/f of about 2 /V puts the crossover near
# 7 MHz with the filter's first-cut values, as the loop plan intends.
LOCK_PUMP_CODE = 1
PUMP_SEEDS = range(1, 21)
PHASE_STEP = 100e-12
STEP_TIME = 20e-9
RELEASE_TIME = 2.0e-9
LOOP_STOP = 500e-9
LOOP_MAX_STEP = 4e-12
LOOP_OPTIONS = ""

# A 1 TOhm shunt on every node lets source stepping find the operating point at
# ss and 0 C, where the stopped ring and the dynamic divider nodes float. It
# draws under a picoampere.
SHUNT = "rshunt=1e12"
OSC_SETTLE = 0.6e-9
OSC_STOP = 3.6e-9
OSC_MAX_STEP = 2e-12
DRIVER = "INVx2_ASAP7_75t_L"

# wrdata with named columns; nine printed digits can repeat a time stamp
# after a very short step, so it prints 15
WRITE_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
LOAD_CELL = "INVx8_ASAP7_75t_L"
FILTER = {"r_zero": 9e3, "c_int": 10e-12, "c_ripple": 0.5e-12}


# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

class Context:
    def __init__(self, corner=None, temp=None, workdir=None):
        given = spice.signoff_context()
        if given:
            self.corner = given["corner"]
            self.vdd = given["vdd"]
            self.temp = given["temp"]
            self.header = given["header"].read_text()
            self.cells = given["netlist"].read_text()
            self.workdir = given["workdir"]
        else:
            table = spice.corners()[corner]
            self.corner = corner
            self.vdd = table["vdd"]
            self.temp = table["temp"] if temp is None else temp
            self.header = spice.corner_header(corner, temp)
            blocks = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.name != "pll.sp"]
            self.cells = "\n".join(path.read_text() for path in blocks)
            label = corner if temp is None else f"{corner}_t{temp:g}"
            self.workdir = Path(workdir or ROOT / "build" / "bench" / label)
        self.workdir.mkdir(parents=True, exist_ok=True)

    def preamble(self, cells=None, extra=""):
        if not spice.KIT_CELLS.is_file():
            raise SimulationError(f"{spice.KIT_CELLS} is missing (make kit)")
        return "\n".join([
            self.header,
            f".param wire_cap={spice.WIRE_CAP:.4g}",
            self.cells if cells is None else cells,
            extra,
            f".include {ROOT / 'circuits' / 'pll.sp'}",
            f".include {spice.KIT_CELLS}",
        ]) + "\n"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def driven(port, vdd, level=None, edges=None):
    """A control or clock through a kit inverter, so the source is inverted."""
    # The kit inverter is the source impedance. A 100 ohm resistor before its
    # input left a node of almost no capacitance, and the ff loop stopped there
    # on a timestep too small.
    if edges is None:
        source = f"V{port}_source {port}_drive 0 {vdd - level * vdd:.4g}"
    else:
        points = " ".join(f"{time:.6g} {vdd - value * vdd:.4g}" for time, value in edges)
        source = f"V{port}_source {port}_drive 0 PWL({points})"
    return "\n".join([
        source,
        f"X{port}_driver 0 vdd_drive {port}_drive {port} {DRIVER}",
    ])


def static_controls(levels, vdd):
    """Static codes from two kit inverters, one for each level, as a register bank holds them."""
    lines = [driven("code_high", vdd, 1), driven("code_low", vdd, 0)]
    for name, level in levels.items():
        lines.append(f"R{name}_tie {'code_high' if level else 'code_low'} {name} 1")
    return lines


def step_edges(times, rise=20e-12):
    """PWL points of a 0/1 wave that changes at the given (time, level) pairs."""
    points = [(0.0, times[0][1])]
    level = times[0][1]
    for time, new in times[1:]:
        points += [(time, level), (time + rise, new)]
        level = new
    return points


def clock_edges(stop, period, delay, shift=0.0, shift_time=None, rise=20e-12):
    points = [(0.0, 0.0)]
    time = delay
    while time < stop:
        offset = shift if shift_time is not None and time >= shift_time else 0.0
        start = time + offset
        points += [(start, 0.0), (start + rise, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + rise, 0.0)]
        time += period
    return points


def code_bits(value, names):
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


def tile_load(node):
    return "\n".join([
        f"Xtile1 0 vdd_drive {node} tile1 {LOAD_CELL}",
        f"Xtile2 0 vdd_drive {node} tile2 {LOAD_CELL}",
        f"Ctile_wire {node} 0 {TILE_LOAD_WIRE:.4g}",
    ])


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Closed loop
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
    from model import mismatch, pump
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


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PLL benches: osc, drift, loop.")
    parser.add_argument("bench", choices=["osc", "drift", "loop"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by behavioural models")
    args = parser.parse_args(argv)

    try:
        ctx = Context(args.corner, args.temp, args.workdir)
        if args.bench == "osc":
            figures = oscillator(ctx)
        elif args.bench == "drift":
            figures = held_band_margin(ctx)
        else:
            blocks = [name for name in args.behavioural.split(",") if name]
            figures = loop(ctx, blocks)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
