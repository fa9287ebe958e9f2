# ------------------------------------------------------------------------------
# convergence.py   ring frequency and pump currents against run length
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import measure, spice
from benches.context import Context
from benches.spice import SimulationError
from benches.steps import pump, tuning

DECK    = spice.DECKS / "ring_convergence.sp"
WIDTH   = 10e-9
START   = 2e-9
WINDOWS = 3
STEPS   = (4e-12, 2e-12, 1e-12, 0.5e-12)
RELTOLS = ("", "1e-4")
# corner, band and vctrl: the slowest corner's lock band, and tt near 5 GHz
CASES   = {"ss": ("ss", 7, 0.284), "tt": ("tt", 6, 0.360)}
# Band-capacitor nodes saved beside the clock, whose window means show a
# state that still moves after enable.
NODES   = ["v(xvco.r1c7)", "v(xvco.r2c7)", "v(xvco.r1c1)", "v(xvco.r2c1)", "v(xvco.vbp)", "v(xvco.vbn)"]


def window_means(time, value, start, width, count):
    means = []
    for index in range(count):
        low, high = start + index * width, start + (index + 1) * width
        inside = (time >= low) & (time < high)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasurementError(f"no samples between {low:g} and {high:g} s")
        segment = time[inside]
        means.append(float(np.trapezoid(value[inside], segment) / (segment[-1] - segment[0])))
    return np.array(means)


def run_case(ctx, folder, band, vctrl, stop, step, reltol, start, count, reread=False):
    options = f"reltol={reltol}" if reltol else ""
    cpu = float("nan") if reread else tuning.run_osc(ctx, folder, band, vctrl, stop, step, options, DECK)
    table = measure.read_table(folder / "osc.txt", ["v(clk_out)"] + NODES)
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{folder} ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    rises = measure.crossings(time, table["v(clk_out)"], ctx.vdd / 2, "rise")
    frequencies = tuning.window_frequencies(rises, start, WIDTH, count)
    nodes = {name: window_means(time, table[name], start, WIDTH, count) for name in NODES}
    return frequencies, nodes, cpu


# ------------------------------------------------------------------------------
# Pump deck length
# ------------------------------------------------------------------------------

PUMP_CORNERS = ("tt", "ss", "ff")
PUMP_CODE    = 1                  # the loop's code, the smallest current
PUMP_SEEDS   = range(1, 21)
PUMP_LIMIT   = 1e-3               # of each current and of the worst seed's mismatch


def pump_points(vdd):
    return [0.15, vdd / 2, vdd - 0.15]


def cached_run(deck_text, workdir, name="deck", timeout=3600):
    """A deck already run to its end in workdir, as written, is read again."""
    deck, log = Path(workdir) / f"{name}.sp", Path(workdir) / f"{name}.log"
    if deck.is_file() and log.is_file() and deck.read_text() == deck_text:
        text = log.read_text()
        spice.check_log(text, deck)
        return text
    return SPICE_RUN(deck_text, workdir, name, timeout)


SPICE_RUN = spice.run


def pump_case(corner, folder, cells, wire_cap, timing, temp=None):
    """Currents of every seed at three points with one deck timing."""
    circuits = sorted((spice.ROOT / "circuits").glob("*.sp"))
    if cells is not None:
        circuits = [cells if path.name == "cp.sp" else path for path in circuits]
    preamble = spice.block_preamble(corner, temp, wire_cap=wire_cap, circuits=circuits)
    vdd = spice.corners()[corner]["vdd"]
    return pump.measure(preamble, folder, pump_points(vdd), PUMP_CODE, list(PUMP_SEEDS),
                        timing=timing)


def pump_compare(reference, shorter):
    """Largest change of a current, and of the worst seed's mismatch."""
    pairs = {(row["seed"], row["vctrl"]): row for row in reference}
    current = max(abs(row[key] / pairs[(row["seed"], row["vctrl"])][key] - 1)
                  for row in shorter for key in ("up_a", "dn_a"))
    worst = {name: pump.summary(rows) for name, rows in (("reference", reference), ("shorter", shorter))}
    change = worst["shorter"]["worst_mismatch"] - worst["reference"]["worst_mismatch"]
    return {"current": current, "mismatch": change,
            "mismatch_share": abs(change / worst["reference"]["worst_mismatch"]),
            "worst": (worst["reference"]["worst_seed"], worst["shorter"]["worst_seed"]),
            "worst_mismatch": worst["reference"]["worst_mismatch"]}


def pump_main(args):
    timings = {"reference": pump.REFERENCE_TIMING, "shorter": pump.TIMING}
    if args.pump_first:
        timings["first"] = pump.FIRST_TIMING
    for text in args.pump_timing or []:
        timing = pump.Timing(*(float(value) * 1e-6 for value in text.split(",")))
        timings[f"try_{text.replace(',', '_')}"] = timing
    cells = Path(args.pump_cells).resolve() if args.pump_cells else None
    wire_cap = spice.WIRE_CAP * args.wire_scale
    failed = False
    spice.run = cached_run
    for corner in args.pump_corner or PUMP_CORNERS:
        rows, minutes = {}, {}
        for name, timing in timings.items():
            clock = spice_minutes()
            try:
                label = corner if args.pump_temp is None else f"{corner}_t{args.pump_temp:g}"
                rows[name] = pump_case(corner, Path(args.workdir) / "pump" / label / name, cells,
                                       wire_cap, timing, args.pump_temp)
            except SimulationError as error:
                # A deck that fails is reported, and fails the check if it is the pump's own.
                if name in ("reference", "shorter"):
                    raise
                rows[name] = error
            minutes[name] = spice_minutes() - clock
        temp = spice.corners()[corner]["temp"] if args.pump_temp is None else args.pump_temp
        print(f"pump {corner}, {temp:g} C: code {PUMP_CODE}, {len(PUMP_SEEDS)} seeds at "
              + ", ".join(f"{value:.3f}" for value in pump_points(spice.corners()[corner]["vdd"]))
              + f" V, {cells.name if cells else 'circuits/cp.sp'}, schematic")
        for name, timing in timings.items():
            print(f"  {name:<10} ramp {timing.ramp * 1e6:g} us, step {timing.step * 1e6:g} us, "
                  f"window {timing.window * 1e6:g} us, "
                  f"{'one bias' if timing.shared_bias else 'a bias a seed'}: cpu_min = {minutes[name]:.2f}")
            if name == "reference":
                continue
            if isinstance(rows[name], Exception):
                print(f"    failed: {rows[name]}")
                continue
            result = pump_compare(rows["reference"], rows[name])
            passed = (result["current"] <= PUMP_LIMIT and result["mismatch_share"] <= PUMP_LIMIT
                      and result["worst"][0] == result["worst"][1])
            if name == "shorter":
                failed |= not passed
            print(f"    largest current change {result['current'] * 100:.4f} %")
            print(f"    worst seed {result['worst'][0]} then {result['worst'][1]}, mismatch "
                  f"{result['worst_mismatch'] * 100:+.4f} %, change {result['mismatch'] * 100:+.5f} points "
                  f"({result['mismatch_share'] * 100:.3f} % of it)")
            print(f"    {'within' if passed else 'outside'} {PUMP_LIMIT * 100:g} %")
        sys.stdout.flush()
    return 1 if failed else 0


def spice_minutes():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring frequency in 10 ns windows against step and reltol, "
                                                 "or pump currents against the pump deck's length.")
    parser.add_argument("--pump", action="store_true", help="the pump deck's timing against the first deck's")
    parser.add_argument("--pump-corner", action="append", choices=PUMP_CORNERS)
    parser.add_argument("--pump-cells", help="a pump netlist in place of circuits/cp.sp")
    parser.add_argument("--pump-temp", type=float, help="temperature, the corner's own if not given")
    parser.add_argument("--pump-first", action="store_true",
                        help="the first deck too, one bias for every pump")
    parser.add_argument("--pump-timing", action="append",
                        help="another ramp,step,window in us to compare, beside the deck's own")
    parser.add_argument("--wire-scale", type=float, default=2.0)
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="corner and band to run, every case if not given")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    parser.add_argument("--start", type=float, default=START, help="first window's start, s")
    parser.add_argument("--steps", default=",".join(f"{step:g}" for step in STEPS))
    parser.add_argument("--reltols", default=",".join(value or "default" for value in RELTOLS))
    parser.add_argument("--workdir", default="build/convergence")
    parser.add_argument("--reread", action="store_true", help="measure the records of an earlier run")
    args = parser.parse_args(argv)
    if args.pump:
        try:
            return pump_main(args)
        except (SimulationError, measure.MeasurementError) as error:
            print(f"convergence: {error}", file=sys.stderr)
            return 1

    steps = [float(value) for value in args.steps.split(",")]
    reltols = ["" if value == "default" else value for value in args.reltols.split(",")]
    stop = args.start + args.windows * WIDTH
    try:
        for case in args.case or sorted(CASES):
            corner, band, vctrl = CASES[case]
            ctx = Context(corner, None, Path(args.workdir) / case)
            print(f"* {ctx.corner}, {ctx.temp:g} C, band {band}, vctrl {vctrl:.3f} V, "
                  f"windows of {WIDTH * 1e9:g} ns from {args.start * 1e9:g} ns, schematic")
            for reltol in reltols:
                for step in steps:
                    label = f"step{step * 1e12:g}p_reltol{reltol or 'default'}"
                    frequencies, nodes, cpu = run_case(ctx, ctx.workdir / label, band, vctrl,
                                                       stop, step, reltol, args.start, args.windows,
                                                       args.reread)
                    report(f"{case} {label}", frequencies, nodes, cpu)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


def report(label, frequencies, nodes, cpu):
    print(f"case {label}: cpu_min = {cpu / 60:.2f}")
    print("  frequency_ghz   " + " ".join(f"{value / 1e9:.6f}" for value in frequencies))
    print("  step_ppm        " + " ".join(
        f"{value:+.1f}" for value in np.diff(frequencies) / frequencies[:-1] * 1e6))
    print(f"  wander_ppm      {tuning.wander_ppm(frequencies[1:]):.1f} after the first window")
    for name, means in nodes.items():
        print(f"  {name:<15} " + " ".join(f"{value * 1e3:.2f}" for value in means) + " mV")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
